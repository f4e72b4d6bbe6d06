# ==============================================================================
# caps_units.py    types out the C1 and C2 unit lines of hoonel_caps
# ==============================================================================
# Rewrites the lines between the 'caps_units.py begin' and 'end' markers of
# cells/hoonel_caps.spice. The unit count follows the rows of
# layout/hoonel_caps.tcl, whose columns hold half C1 and half C2, so the
# schematic and the drawn array cannot part.

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CELL = ROOT / "cells" / "hoonel_caps.spice"
LAYOUT = ROOT / "layout" / "hoonel_caps.tcl"
BEGIN = "* caps_units.py begin"
END = "* caps_units.py end"
UNIT = "cap_cmim w=74u l=74u"


def units():
    """Units a capacitor: rows times the columns of one capacitor."""
    text = LAYOUT.read_text()
    rows = int(re.search(r"^set rows\s+(\d+)", text, re.M).group(1))
    columns = re.search(r"^set columns\s+\{([^}]*)\}", text, re.M).group(1).split()
    if columns.count("C1") != columns.count("C2"):
        raise SystemExit(f"{LAYOUT}: columns {columns} hold unequal C1 and C2")
    return rows * columns.count("C1")


def lines(count):
    farads = 1.5e-15 * 74 * 74 * count
    text = [f"* C1, n1 to ground, {count} units",
            f"XC1_1  n1   vss  {UNIT}  $ 74 um square: 8.2 pF a unit, inside the 5625 um2 MIM.g limit; "
            f"{count} units ({farads * 1e12:.0f} pF) keep the folded noise under the limit at fast_hot"]
    text += [f"XC1_{k:<3}n1   vss  {UNIT}" for k in range(2, count + 1)]
    text += ["", f"* C2, n2 to vin, {count} units, bottom plates on the driven side",
             f"XC2_1  n2   vin  {UNIT}  $ equal to C1 for Q = w0 C2/gQ = 2"]
    text += [f"XC2_{k:<3}n2   vin  {UNIT}" for k in range(2, count + 1)]
    return text


def main():
    text = CELL.read_text().splitlines()
    first, last = text.index(BEGIN), text.index(END)
    CELL.write_text("\n".join(text[:first + 1] + lines(units()) + text[last:]) + "\n")


if __name__ == "__main__":
    main()
