#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   compile and run the brctl testbenches
# ------------------------------------------------------------------

set -eu

cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "tb/run.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

work=$(mktemp -d "${TMPDIR:-/tmp}/brctl_tb.XXXXXX")
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

# ---- each testbench ----------------------------------------------

# A testbench passes only when it compiles, vvp exits with 0, no line
# says FAIL and its closing line is printed, so a bench that stops
# early is caught.
for bench in tb/*_tb.v; do
    [ -e "$bench" ] || continue
    name=$(basename "$bench" .v)
    log="$work/$name.log"

    if iverilog -g2012 -I tb -o "$work/$name.vvp" "$bench" rtl/brctl.v >"$log" 2>&1 \
        && vvp -n "$work/$name.vvp" >>"$log" 2>&1 \
        && grep -q '^brctl tb complete' "$log" \
        && ! grep -q 'FAIL' "$log"; then
        echo "PASS $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name"
        sed 's/^/    /' "$log" | tail -n 20 >&2
        failed=$((failed + 1))
    fi
done

# ---- summary -----------------------------------------------------

echo "$passed passed, $failed failed"

if [ "$failed" -ne 0 ] || [ "$passed" -eq 0 ]; then
    exit 1
fi
