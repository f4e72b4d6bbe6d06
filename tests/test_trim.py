# ==============================================================================
# test_trim.py    trim search and code pick
# ==============================================================================

import numpy as np
import pytest

from hoonel_tester import MeasurementError, Sweep, pick_code, trim_search
from signals import bandpass, grid, lowpass, notch, qz_for_depth

FREQ = grid()
RESPONSE = {
    "notch": lambda f0: notch(FREQ, f0, 2.0, qz_for_depth(38.0)),
    "bandpass": lambda f0: bandpass(FREQ, f0, 2.0),
    "lowpass": lambda f0: lowpass(FREQ, f0, 2.0),
}


def plant(scale=1.07, base=88, nominal_total=103):
    return lambda code: 50.0 * scale * (base + code) / nominal_total


class Bench:
    """Counts sweeps and returns the response of the plant at each code."""

    def __init__(self, f0_of_code, kind="notch"):
        self.f0_of_code = f0_of_code
        self.kind = kind
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return Sweep(FREQ, RESPONSE[self.kind](self.f0_of_code(code)))


def best_code(f0_of_code, target_hz, codes=range(32)):
    return min(codes, key=lambda code: (abs(f0_of_code(code) - target_hz), code))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_search_on_the_plant():
    bench = Bench(plant())
    result = trim_search(bench, 50.0)
    assert result.code == 8
    assert result.f0_hz == pytest.approx(50.0 * 1.07 * 96 / 103, rel=1e-6)
    assert result.error_pct == pytest.approx(100 * (1.07 * 96 / 103 - 1), rel=1e-5)
    assert 15 in result.f0_by_code and 7 in result.f0_by_code and 9 in result.f0_by_code
    assert result.sweeps == len(bench.codes) == len(set(bench.codes))
    assert 3 <= result.sweeps <= 6


@pytest.mark.parametrize("kind", ["notch", "bandpass", "lowpass"])
@pytest.mark.parametrize("target", [50.0, 60.0])
def test_search_every_kind(kind, target):
    f0_of_code = plant(scale=1.07 * target / 50.0)
    result = trim_search(Bench(f0_of_code, kind), target, kind=kind)
    assert result.code == best_code(f0_of_code, target)
    for code, f0 in result.f0_by_code.items():
        assert f0 == pytest.approx(f0_of_code(code), rel=1e-6)


@pytest.mark.parametrize("scale", np.linspace(0.88, 1.14, 27))
def test_search_matches_brute_force(scale):
    f0_of_code = plant(scale)
    result = trim_search(Bench(f0_of_code), 50.0)
    assert result.code == best_code(f0_of_code, 50.0)
    assert result.sweeps <= 6


def test_search_with_offset_plant():
    f0_of_code = lambda code: 38.0 + 0.9 * code
    result = trim_search(Bench(f0_of_code), 50.0)
    assert result.code == best_code(f0_of_code, 50.0) == 13
    assert result.sweeps <= 6


@pytest.mark.parametrize("scale, code", [(0.70, 31), (1.40, 0)])
def test_search_stops_at_range_end(scale, code):
    result = trim_search(Bench(plant(scale)), 50.0)
    assert result.code == code
    assert result.sweeps <= 4


def test_best_at_range_end_inside_the_range():
    # the target lies between codes 0 and 1, nearer code 0
    f0_of_code = plant(scale=49.9 / (50.0 * 88 / 103))
    assert f0_of_code(0) < 50.0 < f0_of_code(1)
    result = trim_search(Bench(f0_of_code), 50.0)
    assert result.code == 0
    assert result.monotonic
    assert result.sweeps <= 4


def test_search_with_the_other_dac():
    f0_of_code = plant(scale=0.95, base=97, nominal_total=111)
    result = trim_search(Bench(f0_of_code), 50.0, nominal=14, base=97)
    assert result.code == best_code(f0_of_code, 50.0)
    assert result.sweeps <= 6


# ------------------------------------------------------------------------------
# Codes that do not step in one direction
# ------------------------------------------------------------------------------

def carry_plant(drop=0.057, scale=1.05, carry=16):
    """A DAC whose major carry into code carry steps backwards by drop of its current."""
    return lambda code: plant(scale)(code) * (1 - drop if code >= carry else 1.0)


def test_search_through_a_backward_carry():
    # the best code lies just above the carry, the search walks into it from below
    f0_of_code = carry_plant(scale=0.985)
    assert f0_of_code(16) < f0_of_code(15)
    result = trim_search(Bench(f0_of_code), 50.0)
    assert not result.monotonic
    assert result.sweeps == 32
    assert result.code == best_code(f0_of_code, 50.0)


@pytest.mark.parametrize("nominal", [8, 11, 15, 20])
def test_step_back_below_the_target(nominal):
    # code 11 sits 2 % high between two codes 2 % low, code 13 is 0.2 % low
    def f0_of_code(code):
        return 44.0 + 0.5 * code if code <= 10 else 50.99 if code == 11 else 48.9 + 1.0 * (code - 12)

    bench = Bench(f0_of_code)
    result = trim_search(bench, 50.0, nominal=nominal)
    assert result.code == best_code(f0_of_code, 50.0) == 13
    if 11 in bench.codes and 12 in bench.codes:
        assert not result.monotonic


@pytest.mark.parametrize("scale", np.linspace(0.88, 1.14, 14))
def test_backward_carry_gives_best_or_says_so(scale):
    f0_of_code = carry_plant(scale=scale)
    result = trim_search(Bench(f0_of_code), 50.0)
    assert result.code == best_code(f0_of_code, 50.0) or not result.monotonic


def test_local_best_below_a_backward_carry():
    # code 11 is bracketed and 0.04 % off, code 17 beyond the carry 0.01 % off
    f0_of_code = carry_plant(scale=1.04)
    bench = Bench(f0_of_code)
    result = trim_search(bench, 50.0)
    assert 15 in bench.codes and 16 in bench.codes
    assert not result.monotonic
    assert result.code == best_code(f0_of_code, 50.0) == 17


def test_carry_out_of_reach_is_not_measured():
    # the best code 4 lies 11 codes below the carry, which no backward step of the plant reaches
    f0_of_code = plant(scale=50.0 / (50.0 * 92 / 103))
    bench = Bench(f0_of_code)
    result = trim_search(bench, 50.0)
    assert result.code == 4
    assert 16 not in bench.codes
    assert result.monotonic


def test_monotonic_plant_is_marked_monotonic():
    result = trim_search(Bench(plant()), 50.0)
    assert result.monotonic
    assert result.sweeps <= 6


def test_backward_steps_both_orders():
    from hoonel_tester.trim import backward_steps
    rising = {14: 49.0, 15: 49.5, 16: 49.2, 17: 49.8}
    falling = {code: 100.0 - f0 for code, f0 in rising.items()}
    assert backward_steps(rising) == [(15, 16)]
    assert backward_steps(dict(reversed(list(rising.items())))) == [(15, 16)]
    assert backward_steps(falling) == [(15, 16)]
    assert backward_steps({14: 49.0, 15: 49.5, 16: 50.1}) == []


# ------------------------------------------------------------------------------
# Failing sweeps
# ------------------------------------------------------------------------------

def test_measure_that_raises_fails():
    def measure(code):
        raise FileNotFoundError(f"no sweep for code {code}")

    with pytest.raises(MeasurementError, match="code 15"):
        trim_search(measure, 50.0)


def test_missing_sweep_after_nominal_fails():
    bench = Bench(plant())

    def measure(code):
        if code != 15:
            raise MeasurementError(f"sweep file for code {code} is missing")
        return bench(code)

    with pytest.raises(MeasurementError, match="missing"):
        trim_search(measure, 50.0)


def test_missing_sweep_file_fails(tmp_path):
    def measure(code):
        return Sweep.from_wrdata(tmp_path / f"trim_{code}.txt", "v(out)")

    with pytest.raises(MeasurementError, match="cannot read"):
        trim_search(measure, 50.0)


def test_no_sweep_returned_fails():
    with pytest.raises(MeasurementError, match="not a Sweep"):
        trim_search(lambda code: None, 50.0)


def test_garbled_sweep_fails():
    def measure(code):
        response = notch(FREQ, plant()(code), 2.0, 60.0)
        response[120] = np.nan
        return Sweep(FREQ, response)

    with pytest.raises(MeasurementError, match="NaN"):
        trim_search(measure, 50.0)


def test_notch_off_the_sweep_fails():
    with pytest.raises(MeasurementError, match="edge"):
        trim_search(lambda code: Sweep(FREQ[:150], notch(FREQ[:150], 50.0)), 50.0)


# ------------------------------------------------------------------------------
# Code pick
# ------------------------------------------------------------------------------

def test_pick_independent_of_order():
    f0_by_code = {code: 50.0 * 1.07 * (88 + code) / 103 for code in range(32)}
    ascending = dict(sorted(f0_by_code.items()))
    descending = dict(sorted(f0_by_code.items(), reverse=True))
    assert pick_code(ascending, 50.0) == pick_code(descending, 50.0) == 8
    assert pick_code(ascending, 55.0) == pick_code(descending, 55.0) == 18


def test_pick_ties_to_lower_code():
    assert pick_code({4: 49.0, 5: 51.0}, 50.0) == 4
    assert pick_code({5: 51.0, 4: 49.0}, 50.0) == 4


def test_pick_unequal_both_orders():
    assert pick_code({3: 49.2, 4: 50.5}, 50.0) == 4
    assert pick_code({4: 50.5, 3: 49.2}, 50.0) == 4
    assert pick_code({3: 49.6, 4: 50.5}, 50.0) == 3
    assert pick_code({4: 50.5, 3: 49.6}, 50.0) == 3


@pytest.mark.parametrize("f0_by_code", [{}, {3: np.nan, 4: 50.0}, {3: "fifty"}])
def test_pick_bad_input_fails(f0_by_code):
    with pytest.raises(MeasurementError):
        pick_code(f0_by_code, 50.0)
