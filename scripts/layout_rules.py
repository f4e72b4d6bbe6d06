#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py    LU.b and wide-metal spacing on GDS files
# ==============================================================================

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0

# rule, layer, space, wider than, parallel run above
SPACING_RULES = [
    ("M1.e",   "Metal1",    0.22, 0.30,  1.0),
    ("M1.f",   "Metal1",    0.60, 10.0, 10.0),
    ("M2.e",   "Metal2",    0.24, 0.39,  1.0),
    ("M2.f",   "Metal2",    0.60, 10.0, 10.0),
    ("M3.e",   "Metal3",    0.24, 0.39,  1.0),
    ("M3.f",   "Metal3",    0.60, 10.0, 10.0),
    ("M4.e",   "Metal4",    0.24, 0.39,  1.0),
    ("M4.f",   "Metal4",    0.60, 10.0, 10.0),
    ("M5.e",   "Metal5",    0.24, 0.39,  1.0),
    ("M5.f",   "Metal5",    0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.00, 5.00, 50.0),
]

LATCHUP_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Cont"]


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit layer table
# ------------------------------------------------------------------------------

def kit_layers(path):
    """Map 'Name.purpose' to (layer, datatype) from the kit's layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit layer table {path}: {error}")
    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        number = source.split("@")[0]
        try:
            layer, datatype = (int(part) for part in number.split("/"))
        except ValueError:
            continue
        table[name] = (layer, datatype)
    return table


def layer_numbers(table):
    numbers = {}
    for name in LATCHUP_LAYERS + sorted({rule[1] for rule in SPACING_RULES}):
        key = name if "." in name else f"{name}.drawing"
        if key not in table:
            raise RuleError(f"the kit layer table has no {key}")
        numbers[name] = table[key]
    return numbers


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Design:
    def __init__(self, path, numbers):
        if not os.path.isfile(path):
            raise RuleError(f"{path}: no such file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RuleError(f"{path}: cannot read: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        self.numbers = numbers
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = self.numbers[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return int(round(microns / self.dbu))

    def where(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})")


def latchup(design):
    activ = design.region("Activ")
    psd = design.region("pSD")
    nwell = design.region("NWell")
    outside_wells = kdb.Region(design.top.bbox()) - design.region("PWell.block") - nwell

    n_active = (activ - psd - design.region("nSD.block")) & outside_wells
    ties = ((activ & psd) & outside_wells).interacting(design.region("Cont"))

    # Grow the ties in 0.5 um octagon steps, so the reach is close to a circle
    reach = ties
    step = design.units(0.5)
    for _ in range(int(round(LATCHUP_DISTANCE / 0.5))):
        reach = reach.sized(step, 1)

    far = n_active - reach
    return [(LATCHUP_RULE, f"N+ active {design.where(piece.bbox())} lies more than "
             f"{LATCHUP_DISTANCE:g} um from a substrate tie") for piece in far.each()]


def wide_spacing(design, rule, layer, space, width, run):
    metal = design.region(layer)
    half = design.units(width / 2.0)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, design.units(space), False, kdb.Region.Euclidian, None,
        design.units(run) + 1, None)
    found = []
    for pair in pairs.each():
        distance = pair.distance() * design.dbu
        found.append((rule, f"{layer} space {distance:.3f} um at {design.where(pair.bbox())}, "
                      f"under {space:g} um beside a line wider than {width:g} um "
                      f"over a run above {run:g} um"))
    return found


def check(path, numbers):
    design = Design(path, numbers)
    violations = latchup(design)
    for rule in SPACING_RULES:
        violations += wide_spacing(design, *rule)
    return violations


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on GDS files")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--layers", help="kit layer properties file (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        if not args.gds:
            raise RuleError("no GDS file given")
        path = args.layers
        if path is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise RuleError("PDK_ROOT is not set")
            path = os.path.join(root, KIT_LAYERS)
        numbers = layer_numbers(kit_layers(path))

        total = 0
        for gds in args.gds:
            violations = check(gds, numbers)
            for rule, text in violations:
                print(f"{gds}: {rule}: {text}")
            print(f"{gds}: {len(violations)} violations")
            total += len(violations)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
