#!/usr/bin/env python3
# ------------------------------------------------------------------
# ring_geometry.py   wire lengths and guard ring of the folded ring
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import klayout.db as db


# ---- layers ------------------------------------------------------

# conductor stack, bottom to top, each via between its neighbours
STACK = [
    ("li",   67, 20),
    ("mcon", 67, 44),
    ("met1", 68, 20),
    ("via",  68, 44),
    ("met2", 69, 20),
    ("via2", 69, 44),
    ("met3", 70, 20),
    ("via3", 70, 44),
    ("met4", 71, 20),
    ("via4", 71, 44),
    ("met5", 72, 20),
]
CONDUCTORS = ["li", "met1", "met2", "met3", "met4", "met5"]
ROUTING    = ["met1", "met2", "met3", "met4", "met5"]
LABELS     = [5, 16, 20]
DIFF       = (65, 20)
TAP        = (65, 44)


class Failure(Exception):
    pass


# ---- arguments ---------------------------------------------------

class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


def arguments(argv):
    parser = Arguments(prog="ring_geometry.py")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--nets", default=",".join(f"ring{index}" for index in range(8)))
    parser.add_argument("--extracted")
    options = parser.parse_args(argv)

    names = [name.strip() for name in options.nets.split(",")]
    if "" in names:
        raise Failure(f"empty net name in --nets '{options.nets}'")
    for name in names:
        if names.count(name) > 1:
            raise Failure(f"net {name} is given twice in --nets")
    if len(names) < 2:
        raise Failure(f"a spread needs at least two nets, --nets gives {len(names)}")
    options.names = names
    return options


# ---- layout ------------------------------------------------------

def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Failure(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise Failure(f"cannot read GDS {path}: {reason}")

    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise Failure(f"GDS {path} has {len(tops)} top cells ({' '.join(tops)}), give one with --cell")
        cell_name = tops[0]
    top = layout.cell(cell_name)
    if top is None:
        raise Failure(f"no cell {cell_name} in GDS {path}")

    # required layers
    if not any(layout.find_layer(number, 20) is not None for number in range(68, 73)):
        raise Failure(f"GDS {path} has no metal layer (met1 68/20 to met5 72/20)")
    diff = layout.find_layer(*DIFF)
    if diff is None or top.begin_shapes_rec(diff).at_end():
        raise Failure(f"cell {cell_name} has no diff shape (65/20), so there is nothing for a guard ring to enclose")
    return layout, top


# ---- nets --------------------------------------------------------

def extract(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, number, purpose in STACK:
        index = layout.find_layer(number, purpose)
        # An absent layer stays in the stack as an empty one, so that its
        # neighbours are never joined directly.
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower[0]], layers[upper[0]])

    # label texts
    for name, number, _ in STACK:
        if name not in CONDUCTORS:
            continue
        for purpose in LABELS:
            index = layout.find_layer(number, purpose)
            if index is not None:
                texts = extractor.make_text_layer(index, f"{name}.{purpose}")
                extractor.connect(layers[name], texts)

    extractor.extract_netlist()
    return extractor, layers


def top_labels(layout, top):
    labels = {}
    for name, number, _ in STACK:
        if name not in CONDUCTORS:
            continue
        for purpose in LABELS:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                labels.setdefault(shape.text_string, f"{name} {number}/{purpose} at {shape.text_pos.to_dtype(layout.dbu)}")
    return labels


def ring_nets(extractor, layout, top, names):
    circuit = extractor.netlist().circuit_by_name(top.name)

    # A net with several labels is named with all of them, comma separated.
    by_label = {}
    for net in circuit.each_net() if circuit else []:
        for label in net.name.split(","):
            by_label.setdefault(label, []).append(net)

    labels = top_labels(layout, top)
    nets = {}
    for name in names:
        found = by_label.get(name, [])
        if not found and name in labels:
            raise Failure(f"label {name} ({labels[name]}) sits on no shape")
        if not found:
            raise Failure(f"no label {name} on li or met1 to met5 in cell {top.name}")
        if len(found) > 1:
            raise Failure(f"label {name} names {len(found)} unconnected nets")
        nets[name] = found[0]

    # shorts
    for position, first in enumerate(names):
        for second in names[position + 1:]:
            if nets[first].cluster_id == nets[second].cluster_id:
                raise Failure(f"{first} and {second} are one net (short)")
    return nets


# ---- routing -----------------------------------------------------

def pieces(extractor, layers, net, dbu):
    sheet = db.Layout()
    sheet.dbu = dbu
    cell = sheet.create_cell("piece")
    for name, number, purpose in STACK:
        cell.shapes(sheet.layer(number, purpose)).insert(extractor.shapes_of_net(net, layers[name], False))

    local = db.LayoutToNetlist(db.RecursiveShapeIterator(sheet, cell, []))
    local_layers = {name: local.make_layer(sheet.find_layer(number, purpose), name) for name, number, purpose in STACK}
    for name in local_layers:
        local.connect(local_layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        local.connect(local_layers[lower[0]], local_layers[upper[0]])
    local.extract_netlist()

    # A piece holding only vias joins subcell layers and is no routing.
    circuit = local.netlist().circuit_by_name("piece")
    count = 0
    for piece in circuit.each_net() if circuit else []:
        if any(not local.shapes_of_net(piece, local_layers[name], False).is_empty() for name in CONDUCTORS):
            count += 1
    return count


def routed_length(extractor, layers, net, name, dbu):
    total = 0.0
    shapes = 0
    for layer in ROUTING:
        for polygon in extractor.shapes_of_net(net, layers[layer], False).merged().each():
            shapes += 1
            where = polygon.bbox().to_dtype(dbu)
            if polygon.holes():
                raise Failure(f"{name} on {layer} has a polygon with a hole at {where}")

            # centre line of a constant-width path: P = 2 S + 2 w, A = w S
            area = polygon.area()
            perimeter = polygon.perimeter()
            discriminant = perimeter * perimeter / 4 - 4 * area
            if discriminant < 0:
                raise Failure(f"{name} on {layer} has a polygon at {where} that is no wire (P^2/4 < 4 A)")
            total += (perimeter / 2 + math.sqrt(discriminant)) / 2
    if not shapes:
        raise Failure(f"{name} has no routing on met1 to met5 in the top cell")
    return total * dbu


# ---- guard ring --------------------------------------------------

def guard_ring(layout, top):
    tap = layout.find_layer(*TAP)
    if tap is None:
        return 0, "no tap layer (65/44)"
    own = top.begin_shapes_rec(tap)
    own.max_depth = 0
    ring = db.Region(own).merged()
    if ring.is_empty():
        return 0, f"no tap in cell {top.name} itself"
    if ring.count() != 1:
        return 0, f"the tap in cell {top.name} is {ring.count()} pieces"
    outline = next(ring.each())
    if outline.holes() != 1:
        return 0, f"the tap in cell {top.name} has {outline.holes()} holes"
    hole = db.Region(db.Polygon(list(outline.each_point_hole(0))))

    # devices
    devices = db.Region(top.begin_shapes_rec(layout.find_layer(*DIFF)))
    below = top.begin_shapes_rec(tap)
    below.min_depth = 1
    devices += db.Region(below)
    outside = (devices - hole).merged()
    if not outside.is_empty():
        return 0, f"{outside.count()} device shapes lie outside the guard ring, first at {outside.bbox().to_dtype(layout.dbu)}"
    return 1, ""


# ---- extracted netlist -------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# SPICE reads any f after the digits as femto, so 1e-15F is 1e-30 farad.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


def capacitors(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise Failure(f"cannot read extracted netlist {path}: {error.strerror}")

    # joined cards
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not cards:
                raise Failure(f"{path}:{number}: continuation line with no card before it")
            cards[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append([number, line])

    # Only the plain form C name node node value is read. Keyword values
    # (c=, value=) and trailing parameters such as m= fail rather than
    # being summed wrongly.
    found = []
    for number, card in cards:
        if card[0] not in "Cc":
            continue
        words = card.split()
        if len(words) != 4:
            raise Failure(f"{path}:{number}: cannot parse '{card}' (expected a name, two nodes and a value)")
        if "=" in words[3]:
            raise Failure(f"{path}:{number}: keyword value '{words[3]}' of {words[0]} is not read, give the plain value")
        value = VALUE.fullmatch(words[3])
        if not value:
            raise Failure(f"{path}:{number}: cannot parse value '{words[3]}' of {words[0]}")
        farads = float(value[1]) * SCALES.get((value[2] or "").lower(), 1.0)
        found.append((number, words[0], words[1].lower(), words[2].lower(), farads))
    return found


def capacitances(found, names, path):
    wanted = {name.lower(): name for name in names}
    totals = {}
    for _, _, first, second, farads in found:
        for node in sorted({first, second}):
            if node in wanted:
                totals[wanted[node]] = totals.get(wanted[node], 0.0) + farads

    for name in names:
        if name not in totals:
            raise Failure(f"no capacitor on ring net {name} in {path}")
    return totals


# ---- phase -------------------------------------------------------

INDEX = r"(0|[1-9][0-9]*)"

# net pattern, offset from its index to the ring net it follows,
# inverted, share of the challenges in which it follows
FOLLOWERS = [
    (re.compile(f"ring{INDEX}"),       0, False, 1.0),
    (re.compile(r"load([1-9][0-9]*)"), 0, False, 1.0),
    (re.compile(f"xb{INDEX}_mid"),     0, True,  1.0),
    (re.compile(f"xs{INDEX}_in[ab]"), -1, False, 0.5),
    (re.compile(f"xs{INDEX}_f[ab]"),   0, False, 0.5),
]
STATIC_INDEXED = [re.compile(f"c{INDEX}"), re.compile(f"cb{INDEX}"), re.compile(f"xs{INDEX}_x[ab]")]
STATIC         = {"vdd", "vss", "0", "rst"}
STATIC_PREFIX  = ("dummy", "xds", "xdb", "net_")


def ring_indices(names):
    expected = [f"ring{index}" for index in range(len(names))]
    if sorted(name.lower() for name in names) != sorted(expected):
        raise Failure(f"--nets must name ring0 to ring{len(names) - 1} for the phase weights")

    # An odd ring has no latched state, so opposite levels are undefined.
    if len(names) % 2:
        raise Failure(f"a ring of {len(names)} stages has no latched state for the phase weights")
    return {name: int(name[4:]) for name in names}


# Weight of a coupling capacitor between ring net own and net node:
# 2 to a net at the opposite level, 0 at the same level, 1 when static.
def weight(node, own, count):
    if node in STATIC or node.startswith(STATIC_PREFIX):
        return 1.0
    for pattern in STATIC_INDEXED:
        match = pattern.fullmatch(node)
        if match and int(match[1]) < count:
            return 1.0

    followed = None
    if node == "resp":
        followed = (0, False, 1.0)
    for pattern, offset, inverted, share in FOLLOWERS:
        match = pattern.fullmatch(node)
        if match and int(match[1]) < count:
            followed = ((int(match[1]) + offset) % count, inverted, share)
    if followed is None:
        return None
    index, inverted, share = followed
    opposite = ((index - own) % 2 == 1) != inverted
    return share * (2.0 if opposite else 0.0) + (1.0 - share)


def phase_capacitances(found, names, path):
    indices = ring_indices(names)
    wanted = {name.lower(): name for name in names}
    totals = {name: 0.0 for name in names}
    for number, capacitor, first, second, farads in found:
        for own, other in ((first, second), (second, first)):
            if own not in wanted or own == other:
                continue
            factor = weight(other, indices[wanted[own]], len(names))
            if factor is None:
                raise Failure(f"{path}:{number}: phase of net {other} next to ring net {wanted[own]} is unknown ({capacitor})")
            totals[wanted[own]] += factor * farads
    return totals


# ---- main --------------------------------------------------------

def spread(values):
    longest = max(values, key=values.get)
    shortest = min(values, key=values.get)
    return longest, shortest


def measure(options):
    layout, top = read_layout(options.gds, options.cell)
    extractor, layers = extract(layout, top)
    nets = ring_nets(extractor, layout, top, options.names)

    lengths = {}
    for name in options.names:
        count = pieces(extractor, layers, nets[name], layout.dbu)
        if count > 1:
            raise Failure(f"{name} has {count} separate pieces of top-cell routing")
        lengths[name] = routed_length(extractor, layers, nets[name], name, layout.dbu)
    longest, shortest = spread(lengths)
    if lengths[shortest] <= 0:
        raise Failure(f"{shortest} has zero routed length")

    closed, reason = guard_ring(layout, top)
    loads = None
    if options.extracted:
        found = capacitors(options.extracted)
        loads = capacitances(found, options.names, options.extracted)
        phases = phase_capacitances(found, options.names, options.extracted)

    # figures
    lines = [f"{name}_length_um = {lengths[name]:.3f}" for name in options.names]
    lines.append(f"ring_wire_spread_pct = {(lengths[longest] - lengths[shortest]) / lengths[shortest] * 100:.3f}")
    lines.append(f"# longest {longest}, shortest {shortest}")
    lines.append(f"guard_ring_closed = {closed}")
    if reason:
        lines.append(f"# guard ring open: {reason}")
    if loads is not None:
        lines += [f"{name}_cap_ff = {loads[name] * 1e15:.4f}" for name in options.names]
        most, least = spread(loads)
        lines.append(f"ring_cap_spread_ff = {(loads[most] - loads[least]) * 1e15:.4f}")
        lines.append(f"# most {most}, least {least}")
        lines += [f"{name}_phase_cap_ff = {phases[name] * 1e15:.4f}" for name in options.names]
        most, least = spread(phases)
        lines.append(f"ring_phase_spread_ff = {(phases[most] - phases[least]) * 1e15:.4f}")
        lines.append(f"# phase most {most}, least {least}")
    return lines


def main(argv):
    try:
        lines = measure(arguments(argv))
    except Failure as failure:
        print(f"ring_geometry: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
