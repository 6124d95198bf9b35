#!/usr/bin/env python3
# ------------------------------------------------------------------
# toml.py   TOML file to type-tagged JSON
# ------------------------------------------------------------------

import datetime
import json
import re
import sys
import tomllib


# ---- tagging -----------------------------------------------------

# float literal as written
class FloatText(str):
    pass


def tagged(value):
    if isinstance(value, FloatText):
        # underscores dropped, like str(int)
        return ["number", value.replace("_", "")]
    if isinstance(value, bool):
        return ["boolean", "1" if value else "0"]
    if isinstance(value, int):
        return ["number", str(value)]
    if isinstance(value, str):
        return ["string", value]
    if isinstance(value, list):
        return ["array", [tagged(item) for item in value]]
    if isinstance(value, dict):
        return ["table", {key: tagged(item) for key, item in value.items()}]
    if isinstance(value, (datetime.date, datetime.time)):
        return ["datetime", value.isoformat()]
    raise TypeError(f"no tag for a {type(value).__name__}")


# ---- errors ------------------------------------------------------

def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def syntax_error(path, error):
    # lines as tomllib counts them
    with open(path, encoding="utf-8", errors="replace", newline="") as handle:
        lines = handle.read().removesuffix("\n").split("\n")
    message = str(error)
    # line and column given
    found = re.fullmatch(r"(.*) \(at line (\d+), column (\d+)\)", message, re.S)
    if found:
        text, line, column = found.groups()
        line = int(line)
        text = f"{text} at column {column}"
    else:
        # end of document: last line
        text = re.sub(r" \(at end of document\)$", " at the end of the file", message)
        line = len(lines)
    if line <= len(lines):
        text = f"{text} in '{lines[line - 1].strip()}'"
    return f"{path}:{line}: {text[:1].lower()}{text[1:]}"


# ---- main --------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        fail("usage: toml.py FILE")
    path = arguments[0]
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle, parse_float=FloatText)
    except FileNotFoundError:
        fail(f"{path}: no such file")
    except OSError as error:
        fail(f"{path}: can't read: {error.strerror}")
    except UnicodeDecodeError as error:
        line = error.object.count(b"\n", 0, error.start) + 1
        fail(f"{path}:{line}: not UTF-8 text")
    except tomllib.TOMLDecodeError as error:
        fail(syntax_error(path, error))
    json.dump({key: tagged(value) for key, value in document.items()}, sys.stdout)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main(sys.argv[1:])
