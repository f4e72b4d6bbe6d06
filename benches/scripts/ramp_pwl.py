# ==============================================================================
# ramp_pwl.py    types out the fixture's Vdd source, a corner every 1 us
# ==============================================================================
# Rewrites the lines between the 'ramp_pwl.py begin' and 'end' markers of
# benches/fixture.inc: with ramp=1 a 100 us ramp from 0 to vdd, otherwise vdd.

from pathlib import Path

FIXTURE = Path(__file__).resolve().parent.parent / "fixture.inc"
BEGIN = "* ramp_pwl.py begin"
END = "* ramp_pwl.py end"
STEP_US, RAMP_US, PER_LINE = 1, 100, 6


def source():
    points = ["0 {vdd*(1-ramp)}"] + [
        f"{t}u {{vdd*(1-ramp*{(RAMP_US - t) / RAMP_US:.2f})}}" for t in range(STEP_US, RAMP_US + 1, STEP_US)]
    lines = ["Vdd    vdd  0    PWL("] + ["+ " + " ".join(points[i:i + PER_LINE]) for i in range(0, len(points), PER_LINE)]
    lines[-1] += ")"
    return lines


def main():
    text = FIXTURE.read_text().splitlines()
    first, last = text.index(BEGIN), text.index(END)
    FIXTURE.write_text("\n".join(text[:first + 1] + source() + text[last:]) + "\n")


if __name__ == "__main__":
    main()
