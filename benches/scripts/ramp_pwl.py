# ==============================================================================
# ramp_pwl.py    types out the fixture's Vdd source, a corner every 1 us
# ==============================================================================
# Rewrites the lines between the 'ramp_pwl.py begin' and 'end' markers of
# benches/fixture.inc: with ramp=1 a 100 us ramp from 0 to vdd, otherwise a DC
# source, because the ramp's breakpoints cost a transient time points even where
# the values do not move. After the ramp the source holds vdd with a corner
# every 2 us up to 1 ms, because the bias chain's cascode gates come up there and
# larger steps stopped the slow_cold start-up with 'timestep too small' at 154 us.

from pathlib import Path

from markers import rewrite

FIXTURE = Path(__file__).resolve().parent.parent / "fixture.inc"
BEGIN = "* ramp_pwl.py begin"
END = "* ramp_pwl.py end"
STEP_US, RAMP_US, PER_LINE = 1, 100, 6
HOLD_STEP_US, HOLD_US = 2, 1000


def source():
    points = ["0 0"] + [f"{t}u {{vdd*{t / RAMP_US:.2f}}}" for t in range(STEP_US, RAMP_US + 1, STEP_US)]
    points += [f"{t}u {{vdd}}" for t in range(RAMP_US + HOLD_STEP_US, HOLD_US + 1, HOLD_STEP_US)]
    lines = [".if (ramp == 1)", "Vdd    vdd  0    PWL("]
    lines += ["+ " + " ".join(points[i:i + PER_LINE]) for i in range(0, len(points), PER_LINE)]
    lines[-1] += ")"
    return lines + [".else", "Vdd    vdd  0    {vdd}", ".endif"]


def main():
    rewrite(FIXTURE, BEGIN, END, source())


if __name__ == "__main__":
    main()
