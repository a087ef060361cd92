# ----------------------------------------------------------------------------
# make_rule_cases.py    writes the layout rule cases beside it
# ----------------------------------------------------------------------------

# The rule tests run this into a temporary folder, so no GDS is kept in the
# repository. By hand: python3 tests/cases/make_rule_cases.py FOLDER

from pathlib import Path

import sys

import klayout.db as db

HERE = Path(".")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

ACTIV     = (1,   0)
PSD       = (14,  0)
NWELL     = (31,  0)
IND       = (27,  0)
METAL1    = (8,   0)
METAL2    = (10,  0)
METAL3    = (30,  0)
METAL4    = (50,  0)
METAL5    = (67,  0)
TOPMETAL2 = (134, 0)

METALN = [METAL2, METAL3, METAL4, METAL5]


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    # Timestamps are left out so that a rerun leaves unchanged cases alone.
    def write(self, name):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(HERE / name), options)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def tie(case, cell, x, y):
    case.box(cell, ACTIV, x, y, x + 2, y + 2)
    case.box(cell, PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)


def n_active(case, cell, x, y, width=2, height=2):
    case.box(cell, ACTIV, x, y, x + width, y + height)


# wide line at x 0, neighbour to its right over the given run
def line_pair(case, cell, layer, width, gap, run, length=None, neighbour=0.2):
    length = length or run + 4
    case.box(cell, layer, 0, 0, width, length)
    case.box(cell, layer, width + gap, 2, width + gap + neighbour, 2 + run)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def clean():
    case = Case()
    top = case.cell("clean")
    tie(case, top, 0, 0)
    n_active(case, top, 12, 0)
    line_pair(case, top, METAL1, 0.5, 0.25, 2)
    for column, layer in enumerate(METALN):
        x = 5 * column
        case.box(top, layer, x, 20, x + 0.5, 30)
        case.box(top, layer, x + 0.74, 20, x + 0.94, 30)
    wire = case.cell("clean_wire")
    case.box(wire, TOPMETAL2, 0, 0, 6, 60)
    top.insert(db.DCellInstArray(wire.cell_index(), db.DTrans(40, 0)))
    top.insert(db.DCellInstArray(wire.cell_index(), db.DTrans(51, 0)))
    case.write("clean.gds")


def latchup():
    case = Case()

    # distance from the tie edge to the N+ edge
    for name, gap in (("lu_far", 25), ("lu_near", 15)):
        top = case.cell(name)
        tie(case, top, 0, 0)
        n_active(case, top, 2 + gap, 0)

    # N+ in an n-well is a well tap, P+ in an n-well is no tie
    top = case.cell("lu_well")
    tie(case, top, 0, 0)
    case.box(top, NWELL, 29, -3, 41, 5)
    n_active(case, top, 32, 0)
    n_active(case, top, 36, 0)
    n_active(case, top, 0, 27)
    case.box(top, NWELL, 4, 24, 10, 32)
    case.box(top, ACTIV, 6, 27, 8, 29)
    case.box(top, PSD, 5.8, 26.8, 8.2, 29.2)

    # only the far end of a long strip is out of reach
    top = case.cell("lu_strip")
    tie(case, top, 0, 0)
    n_active(case, top, 3, 0, width=40)

    case.write("lu.gds")


def metal1():
    case = Case()
    for name, width, gap in (("m1_close", 0.5, 0.2), ("m1_legal", 0.5, 0.25),
                             ("m1_narrow", 0.2, 0.2)):
        top = case.cell(name)
        tie(case, top, -10, 0)
        line_pair(case, top, METAL1, width, gap, 2)

    # two wide lines placed as instances, 0.2 um apart
    wire = case.cell("m1_wire")
    case.box(wire, METAL1, 0, 0, 0.5, 2)
    top = case.cell("m1_wide_pair")
    tie(case, top, -10, 0)
    top.insert(db.DCellInstArray(wire.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(wire.cell_index(), db.DTrans(0.7, 0)))

    # two abutting 0.2 um lines merge into one 0.4 um line
    strip = case.cell("m1_strip")
    case.box(strip, METAL1, 0, 0, 0.2, 4)
    top = case.cell("m1_abutted")
    tie(case, top, -10, 0)
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(0.2, 0)))
    case.box(top, METAL1, 0.6, 1, 0.8, 3)

    case.write("metal1.gds")


def metal3():
    case = Case()
    cases = (
        ("m3_run_short",     0.5,  0.2,  0.9),
        ("m3_run_long",      0.5,  0.2,  1.1),
        ("m3_at_width",      0.39, 0.2,  2.0),
        ("m3_over_width",    0.4,  0.2,  2.0),
        ("m3_10um_short",   12.0,  0.4,  9.9),
        ("m3_10um_long",    12.0,  0.4, 10.1),
        ("m3_10um_close",   12.0,  0.2, 10.1),
    )
    for name, width, gap, run in cases:
        top = case.cell(name)
        tie(case, top, -10, 0)
        line_pair(case, top, METAL3, width, gap, run)
    case.write("metal3.gds")


def topmetal2():
    case = Case()
    for name, run in (("tm2_short", 49), ("tm2_long", 51), ("tm2_inductor", 51)):
        top = case.cell(name)
        tie(case, top, -10, 0)
        line_pair(case, top, TOPMETAL2, 6, 4, run, neighbour=2)
        if name == "tm2_inductor":
            case.box(top, IND, -1, -1, 7, 56)
    case.write("topmetal2.gds")


# one violation of every figure, each metal in its own column
def every_rule():
    case = Case()
    top = case.cell("every_rule")
    tie(case, top, 0, -40)
    n_active(case, top, 27, -40)
    layers = [METAL1] + METALN
    for column, layer in enumerate(layers):
        x = 40 * column
        wide_gap = 0.2
        case.box(top, layer, x, 0, x + 0.5, 4)
        case.box(top, layer, x + 0.5 + wide_gap, 1, x + 0.9, 3)
        case.box(top, layer, x, 10, x + 12, 24)
        case.box(top, layer, x + 12.4, 11, x + 12.6, 23)
    case.box(top, TOPMETAL2, 0, 40, 6, 100)
    case.box(top, TOPMETAL2, 10, 42, 12, 96)
    case.write("every_rule.gds")


def no_active():
    case = Case()
    top = case.cell("no_active")
    line_pair(case, top, METAL1, 0.5, 0.2, 2)
    case.write("no_active.gds")


def garbled():
    (HERE / "garbled.gds").write_text("HEADER 600\nBGNLIB\nthis is a text file\n")


def write_cases(folder):
    global HERE
    HERE = Path(folder)
    HERE.mkdir(parents=True, exist_ok=True)
    clean()
    latchup()
    metal1()
    metal3()
    topmetal2()
    every_rule()
    no_active()
    garbled()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    write_cases(sys.argv[1])
