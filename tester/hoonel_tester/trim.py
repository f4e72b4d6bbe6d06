# ==============================================================================
# trim.py    trim code search on fitted resonances
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from .checks import finite_number
from .errors import MeasurementError
from .sweep import Sweep, resonance_hz


@dataclass
class TrimResult:
    code: int
    target_hz: float
    f0_by_code: dict = field(default_factory=dict)
    sweeps: int = 0
    monotonic: bool = True

    @property
    def f0_hz(self):
        return self.f0_by_code[self.code]

    @property
    def error_pct(self):
        return 100.0 * (self.f0_hz - self.target_hz) / self.target_hz


def pick_code(f0_by_code, target_hz):
    """Measured code nearest the target in |f0 - target|, ties to the lower code."""
    target_hz = finite_number(target_hz, "target frequency")
    if not f0_by_code:
        raise MeasurementError("no measured codes to pick from")
    ranked = []
    for code, f0 in dict(f0_by_code).items():
        f0 = finite_number(f0, f"f0 of code {code}")
        ranked.append((abs(f0 - target_hz), int(code)))
    return min(ranked)[1]


def _measure_f0(measure, code, kind):
    try:
        sweep = measure(code)
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"sweep at code {code} failed: {error}") from error
    if not isinstance(sweep, Sweep):
        raise MeasurementError(
            f"sweep at code {code} returned {type(sweep).__name__}, not a Sweep")
    try:
        return resonance_hz(sweep, kind)
    except MeasurementError as error:
        raise MeasurementError(f"sweep at code {code}: {error}") from error


def _predict(f0_by_code, target_hz, base, codes):
    """Code predicted from the measured codes nearest the target.

    One point assumes f0 proportional to base + code; two or more use the
    secant through the two measured codes nearest the target.
    """
    nearest = sorted(f0_by_code, key=lambda code: (abs(f0_by_code[code] - target_hz), code))
    first = nearest[0]
    if len(nearest) == 1:
        estimate = target_hz / f0_by_code[first] * (base + first) - base
    else:
        second = nearest[1]
        slope = (f0_by_code[second] - f0_by_code[first]) / (second - first)
        if slope == 0:
            return None
        estimate = first + (target_hz - f0_by_code[first]) / slope
    return min(codes, key=lambda code: (abs(code - estimate), code))


def backward_steps(f0_by_code):
    """Adjacent measured code pairs whose f0 steps against the overall slope."""
    ordered = sorted(f0_by_code)
    if len(ordered) < 2:
        return []
    overall = np.sign(f0_by_code[ordered[-1]] - f0_by_code[ordered[0]])
    return [(low, high) for low, high in zip(ordered, ordered[1:])
            if np.sign(f0_by_code[high] - f0_by_code[low]) != overall]


# The most significant bit's carry switches every other unit of the DAC at
# once, so its step can go backwards by several design steps under mismatch.
# A local best up to CARRY_REACH codes away from it can hide a better code
# beyond it, so both codes of the carry are measured there.
MAJOR_CARRY = 16
CARRY_REACH = 6


def trim_search(measure, target_hz, kind="notch", nominal=15, base=88, codes=range(32),
                carry=MAJOR_CARRY, reach=CARRY_REACH):
    """Find the trim code whose fitted resonance lies nearest target_hz.

    measure(code) returns a Sweep.  The search starts at the nominal code,
    jumps to the predicted code and then measures neighbours until the
    chosen code has measured neighbours on both sides (or sits at an end
    of the range), so it is the nearest measured code and a local best.
    Where the chosen code lies within reach codes of the major carry, both
    codes of the carry are measured as well.  Where the measured codes do
    not step in one direction, a local best says nothing of the others, so
    every code is measured, the global best is taken and the result is
    marked not monotonic.
    """
    target_hz = finite_number(target_hz, "target frequency")
    if target_hz <= 0:
        raise MeasurementError(f"target frequency {target_hz} Hz is not above 0")
    try:
        codes = sorted({int(code) for code in codes})
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"code range {codes!r} is not a set of integers") from error
    if not codes:
        raise MeasurementError("empty code range")
    if nominal not in codes:
        raise MeasurementError(f"nominal code {nominal} is outside the code range")
    position = {code: index for index, code in enumerate(codes)}

    result = TrimResult(code=nominal, target_hz=target_hz)

    def take(code):
        result.f0_by_code[code] = _measure_f0(measure, code, kind)
        result.sweeps += 1

    take(nominal)
    while result.sweeps <= len(codes):
        chosen = pick_code(result.f0_by_code, target_hz)
        index = position[chosen]
        neighbours = [codes[i] for i in (index - 1, index + 1) if 0 <= i < len(codes)]
        missing = [code for code in neighbours if code not in result.f0_by_code]
        if not missing and (backward_steps(result.f0_by_code)
                            or not _bracketed(result.f0_by_code, neighbours, target_hz)):
            result.monotonic = False
            for code in codes:
                if code not in result.f0_by_code:
                    take(code)
            result.code = pick_code(result.f0_by_code, target_hz)
            return result
        if not missing:
            hidden = [code for code in _carry_codes(position, carry, reach, chosen)
                      if code not in result.f0_by_code]
            if not hidden:
                result.code = chosen
                return result
            take(hidden[0])
            continue

        # predicted code first, then the neighbour on the target side
        predicted = _predict(result.f0_by_code, target_hz, base, codes)
        if predicted is not None and predicted not in result.f0_by_code:
            take(predicted)
            continue
        slope = _local_slope(result.f0_by_code, chosen)
        above = (target_hz > result.f0_by_code[chosen]) == (slope >= 0)
        missing.sort(key=lambda code: (code > chosen) != above)
        take(missing[0])

    raise MeasurementError("trim search did not settle on a code")


def _carry_codes(position, carry, reach, chosen):
    """Both codes of the major carry, where it lies within reach of the chosen code."""
    if carry is None or carry not in position or carry - 1 not in position:
        return []
    if min(abs(carry - chosen), abs(carry - 1 - chosen)) > reach:
        return []
    return [carry - 1, carry]


def _bracketed(f0_by_code, neighbours, target_hz):
    """A best code of a monotonic DAC has the target between its neighbours' f0.

    At an end of the range the chosen code is nearer the target than its one
    neighbour, which a monotonic DAC allows wherever the target lies.
    """
    if len(neighbours) < 2:
        return True
    low, high = sorted(f0_by_code[code] for code in neighbours)
    return low <= target_hz <= high


def _local_slope(f0_by_code, chosen):
    others = [code for code in f0_by_code if code != chosen]
    if not others:
        return 1.0
    other = min(others, key=lambda code: (abs(code - chosen), code))
    return float(np.sign(f0_by_code[other] - f0_by_code[chosen]) * np.sign(other - chosen))
