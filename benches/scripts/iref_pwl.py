# ==============================================================================
# iref_pwl.py    types out the fixture's reference-current source
# ==============================================================================
# Rewrites the lines between the 'iref_pwl.py begin' and 'end' markers of
# benches/fixture.inc. A reference current that arrives after the supply gets
# its own ramp of iref_ramp with a corner every hundredth of it, then a corner
# every 2 us for 900 us more while the bias chain comes up, as the supply has in
# ramp_pwl.py. A step onto iref 10 ms after the supply stopped the tt start-up
# with 'timestep too small' at node iref.

from pathlib import Path

from markers import rewrite

FIXTURE = Path(__file__).resolve().parent.parent / "fixture.inc"
BEGIN = "* iref_pwl.py begin"
END = "* iref_pwl.py end"
RAMP_POINTS, PER_LINE = 100, 6
HOLD_STEP_US, HOLD_US = 2, 900
CURRENT = "{iref_on*10n*(temper+273.15)/300.15}"


def source():
    points = ["0 0", "{iref_at} 0"]
    points += [f"{{iref_at+{k / RAMP_POINTS:.2f}*iref_ramp}} {k / RAMP_POINTS:.2f}" for k in range(1, RAMP_POINTS + 1)]
    points += [f"{{iref_at+iref_ramp+{t}u}} 1" for t in range(HOLD_STEP_US, HOLD_US + 1, HOLD_STEP_US)]
    lines = [".if (iref_at == 0)",
             f"Biref  vdd  iref I = {CURRENT} * v(rampn)",
             ".elseif (iref_at < 0)",
             f"Biref  vdd  iref I = {CURRENT} * v(scale)",
             ".else",
             "Viref  irefn 0   PWL("]
    lines += ["+ " + " ".join(points[i:i + PER_LINE]) for i in range(0, len(points), PER_LINE)]
    lines[-1] += ")"
    return lines + [f"Biref  vdd  iref I = {CURRENT} * v(irefn) * v(rampn)", ".endif"]


def main():
    rewrite(FIXTURE, BEGIN, END, source())


if __name__ == "__main__":
    main()
