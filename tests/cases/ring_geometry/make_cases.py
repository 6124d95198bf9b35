#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_cases.py   small ring layouts for the geometry bench
# ------------------------------------------------------------------

import os
import sys

import klayout.db as db


# ---- layers ------------------------------------------------------

DIFF       = (65, 20)
TAP        = (65, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
VIA3       = (70, 44)
MET4       = (71, 20)

# wire width and via inset, in nm
WIDTH = 300
INSET = 50


# ---- drawing -----------------------------------------------------

class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("brring8")
        self.stage = None

    def box(self, layer, left, bottom, right, top, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    # Stage with in and out pins on met2, one device and one well tap.
    def stage_cell(self):
        if self.stage is None:
            self.stage = self.layout.create_cell("brstage")
            for pin, left in (("in", 0), ("out", 1000)):
                self.box(MET2, left, 0, left + WIDTH, WIDTH, self.stage)
                self.box(MET2_PIN, left, 0, left + WIDTH, WIDTH, self.stage)
                self.label(MET2_LABEL, pin, left + WIDTH // 2, WIDTH // 2, self.stage)
            self.box(DIFF, 200, 600, 1100, 1000, self.stage)
            self.box(TAP, 200, 1200, 1100, 1500, self.stage)
        return self.stage

    def via2(self, x, y):
        self.box(VIA2, x + INSET, y + INSET, x + WIDTH - INSET, y + WIDTH - INSET)

    # Straight met3 wire from the out pin of one stage to the in pin of
    # the next, with via2 at both ends.
    def ring_wire(self, name, x, y, length):
        stage = self.stage_cell()
        self.place(stage, x - 1000, y)
        self.place(stage, x + length - WIDTH, y)
        self.box(MET3, x, y, x + length, y + WIDTH)
        self.via2(x, y)
        self.via2(x + length - WIDTH, y)
        if name:
            self.label(MET3_LABEL, name, x + length // 2, y + WIDTH // 2)

    # Guard ring drawn as four sides, with an optional gap in the right one.
    def guard_ring(self, left, bottom, right, top, gap=0):
        side = 500
        self.box(TAP, left - side, bottom - side, right + side, bottom)
        self.box(TAP, left - side, top, right + side, top + side)
        self.box(TAP, left - side, bottom, left, top)
        middle = (bottom + top) // 2
        self.box(TAP, right, bottom, right + side, middle)
        self.box(TAP, right, middle + gap, right + side, top)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# ---- cases -------------------------------------------------------

def two_nets(name, first, second, gap=0, outside=False):
    case = Case(name)
    (first_name, first_length), (second_name, second_length) = first, second
    case.ring_wire(first_name, 0, 0, first_length)
    case.ring_wire(second_name, 0, 4000, second_length)
    case.guard_ring(-2000, -1000, 13500, 6500, gap)
    if outside:
        case.place(case.stage_cell(), 16000, 0)
    return case


# Four ring nets of 10.00 to 10.30 um, for the phase weights of a
# ring with an even stage count above two.
def four_nets():
    case = Case("four_nets")
    for index in range(4):
        case.ring_wire(f"ring{index}", 0, index * 4000, 10000 + index * 100)
    case.guard_ring(-2000, -1000, 13500, 14500)
    return case


def shapes():
    case = Case("shapes")
    case.box(MET3, 0, 0, 5000, 300)
    case.box(MET3, 4700, 0, 5000, 3000)
    case.label(MET3_LABEL, "ring0", 2500, 150)
    case.box(MET3, 0, 5000, 300, 9000)
    case.box(MET3, 0, 5000, 6000, 5300)
    case.box(MET3, 5700, 5000, 6000, 9000)
    case.label(MET3_LABEL, "ring1", 3000, 5150)
    case.box(DIFF, 8000, 0, 9000, 1000)
    return case


def layers():
    case = Case("layers")
    case.ring_wire("ring0", 0, 0, 4000)
    case.box(VIA3, 3750, 50, 3950, 250)
    case.box(MET4, 3700, 0, 4000, 6000)
    case.ring_wire("ring1", 0, 8000, 9700)
    return case


def floating_label():
    case = Case("floating_label")
    case.ring_wire("ring0", 0, 0, 10000)
    case.label(MET3_LABEL, "ring1", 50000, 50000)
    return case


def two_pieces():
    case = Case("two_pieces")
    case.ring_wire("ring0", 0, 0, 10000)
    link = case.layout.create_cell("link")
    case.box(MET2, 0, 0, 2600, WIDTH, link)
    case.place(link, 3700, 4000)
    case.ring_wire("ring1", 0, 4000, 4000)
    case.ring_wire(None, 6000, 4000, 4000)
    return case


def short():
    case = Case("short")
    case.ring_wire("ring0", 0, 0, 10000)
    case.ring_wire("ring1", 0, 4000, 10400)
    case.box(MET3, 5000, 0, 5300, 4300)
    return case


def subcell_only():
    case = Case("subcell_only")
    case.ring_wire("ring0", 0, 0, 10000)
    case.place(case.stage_cell(), 0, 4000)
    case.label(MET2_LABEL, "ring1", 150, 4150)
    return case


def hole():
    case = Case("hole")
    case.ring_wire("ring0", 0, 0, 10000)
    case.box(MET3, 0, 4000, 4000, 4300)
    case.box(MET3, 0, 6000, 4000, 6300)
    case.box(MET3, 0, 4000, 300, 6300)
    case.box(MET3, 3700, 4000, 4000, 6300)
    case.label(MET3_LABEL, "ring1", 2000, 4150)
    return case


# A T: ring0's wire gets a 3.00 um stub up from its top edge, as a
# branch to a probe or a load would be drawn.
def branch():
    case = Case("branch")
    case.ring_wire("ring0", 0, 0, 10000)
    case.box(MET3, 5000, WIDTH, 5000 + WIDTH, WIDTH + 3000)
    case.ring_wire("ring1", 0, 6000, 10000)
    return case


def no_metal():
    case = Case("no_metal")
    case.box(DIFF, 0, 0, 1000, 1000)
    case.label(MET3_LABEL, "ring0", 500, 500)
    case.label(MET3_LABEL, "ring1", 500, 700)
    return case


def no_diff():
    case = Case("no_diff")
    case.box(MET3, 0, 0, 10000, 300)
    case.label(MET3_LABEL, "ring0", 5000, 150)
    case.box(MET3, 0, 4000, 10400, 4300)
    case.label(MET3_LABEL, "ring1", 5000, 4150)
    return case


def cases():
    return [
        two_nets("spread_4", ("ring0", 10000), ("ring1", 10400)),
        two_nets("spread_4_swapped", ("ring0", 10400), ("ring1", 10000)),
        two_nets("spread_5_1", ("ring0", 10000), ("ring1", 10510)),
        two_nets("guard_gap", ("ring0", 10000), ("ring1", 10400), gap=100),
        two_nets("guard_outside", ("ring0", 10000), ("ring1", 10400), outside=True),
        four_nets(),
        shapes(),
        layers(),
        floating_label(),
        two_pieces(),
        short(),
        subcell_only(),
        hole(),
        branch(),
        no_metal(),
        no_diff(),
    ]


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        print("make_cases.py: give an existing folder for the GDS cases", file=sys.stderr)
        sys.exit(1)
    for case in cases():
        case.write(sys.argv[1])
