# ----------------------------------------------------------------------------
# rules.py    latch-up and wide-metal spacing counts of a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# layer/datatype as in the PDK's libs.tech/klayout/tech/sg13g2.lyp
LAYERS = {
    "Activ":       (1,   0),
    "nSD.block":   (7,  21),
    "pSD":         (14,  0),
    "NWell":       (31,  0),
    "PWell.block": (46, 21),
    "DigiSub":     (60,  0),
    "IND":         (27,  0),
    "Metal1":      (8,   0),
    "Metal2":      (10,  0),
    "Metal3":      (30,  0),
    "Metal4":      (50,  0),
    "Metal5":      (67,  0),
    "TopMetal2":   (134, 0),
}

# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

# um, as in tech/drc/rule_decks/sg13g2_tech_default.json of the PDK
LU_B_DISTANCE = 20.0

# a line wider than width, over a run longer than run, needs space
#     figure                       rule      layer        width       run   space
WIDE_RULES = [
    ("m1_wide_space_violations",  "M1.e",   "Metal1",     0.30,       1.0,  0.22),
    ("m1_10um_space_violations",  "M1.f",   "Metal1",    10.0,       10.0,  0.60),
    ("m2_wide_space_violations",  "M2.e",   "Metal2",     0.39,       1.0,  0.24),
    ("m2_10um_space_violations",  "M2.f",   "Metal2",    10.0,       10.0,  0.60),
    ("m3_wide_space_violations",  "M3.e",   "Metal3",     0.39,       1.0,  0.24),
    ("m3_10um_space_violations",  "M3.f",   "Metal3",    10.0,       10.0,  0.60),
    ("m4_wide_space_violations",  "M4.e",   "Metal4",     0.39,       1.0,  0.24),
    ("m4_10um_space_violations",  "M4.f",   "Metal4",    10.0,       10.0,  0.60),
    ("m5_wide_space_violations",  "M5.e",   "Metal5",     0.39,       1.0,  0.24),
    ("m5_10um_space_violations",  "M5.f",   "Metal5",    10.0,       10.0,  0.60),
    ("tm2_wide_space_violations", "TM2.bR", "TopMetal2",  5.0,       50.0,  5.00),
]

# TM2.bR is not checked inside IND, as in the PDK deck
EXCLUDED = {"TM2.bR": "IND"}

# segments of the polygon standing in for a circle of growth
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

class FlatLayout:
    def __init__(self, path, top_name):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no such layout file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}")
        self.top = self.layout.cell(top_name)
        if self.top is None:
            raise RuleError(f"{path} holds no cell named {top_name}")
        self.dbu = self.layout.dbu

    def units(self, microns):
        return int(round(microns / self.dbu))

    # Regions are kept flat because deep mode spreads its work over the
    # DeepShapeStore threads, and checks must run on one thread here.
    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def circle(radius):
    # Vertices sit outside the radius so that every edge of the polygon is
    # tangent to the circle, to avoid flagging N+ exactly at the limit.
    corner = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * (step + 0.5) / CIRCLE_POINTS
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def lu_b_violations(flat):
    active = flat.region("Activ")
    if active.is_empty():
        raise RuleError(f"no Activ {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]} under "
                        f"{flat.top.name}, LU.b cannot run")
    psd = flat.region("pSD")

    # The PDK deck cuts a 1 nm ring along the DigiSub outline out of the
    # substrate, so the same ring is removed here.
    digisub = flat.region("DigiSub")
    digisub_edge = digisub - digisub.sized(-max(1, flat.units(0.001)))
    well = flat.region("NWell") + flat.region("PWell.block") + digisub_edge

    # N+ devices and substrate ties
    n_active = (active - (psd + flat.region("nSD.block"))) - well
    ties = (active & psd) - well

    reach = ties.minkowski_sum(circle(flat.units(LU_B_DISTANCE))).merged()
    far = (n_active - reach).merged()
    return far.count()


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_space_violations(flat, rule, layer, width, run, space):
    metal = flat.region(layer)
    if metal.is_empty():
        return 0
    source = metal
    if rule in EXCLUDED:
        source = metal - flat.region(EXCLUDED[rule])

    # wide part by opening, so a line of exactly the width drops out
    half = flat.units(width / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Shielding stays off because every edge of the wide part lies on an
    # edge of the metal, which would otherwise hide a wide neighbour.
    pairs = metal.separation_check(
        wide, flat.units(space), False, db.Metrics.Projection, None,
        flat.units(run) + 1, None, False)

    # both lines wide gives two pairs for one gap
    markers = pairs.polygons().merged()
    return markers.count()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure(arguments):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--require-zero", action="store_true",
                        help="exit 1 when any count is above zero")
    options = parser.parse_args(arguments)

    flat = FlatLayout(options.gds, options.top)
    figures = {"lu_b_violations": lu_b_violations(flat)}
    for name, rule, layer, width, run, space in WIDE_RULES:
        figures[name] = wide_space_violations(flat, rule, layer, width, run, space)
    return figures, options.require_zero


def main():
    try:
        figures, require_zero = measure(sys.argv[1:])
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, count in figures.items():
        print(f"{name} = {count}")

    violated = [name for name, count in figures.items() if count > 0]
    if require_zero and violated:
        print(f"rules.py: error: violations in {' '.join(violated)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
