# ==============================================================================
# test_sweep.py    resonance fits, notch depth and pass band
# ==============================================================================

import numpy as np
import pytest

from hoonel_tester import (MeasurementError, Sweep, bandpass_peak_hz, gain_at, lowpass_pole_hz,
                           notch_depth_db, notch_fit, notch_frequency_hz, passband_dev_db,
                           resonance_hz)
from signals import (bandpass, between_points, grid, lowpass, notch, notch_sweep, qz_for_depth,
                     true_notch)

MID_GRID = between_points(170, 0.5)


# ------------------------------------------------------------------------------
# Notch
# ------------------------------------------------------------------------------

def test_35_db_notch_between_grid_points():
    qz = qz_for_depth(35.0)
    sweep = notch_sweep(MID_GRID, qz=qz)
    f_true, depth_true = true_notch(MID_GRID, 2.0, qz)

    coarse = 20 * np.log10(gain_at(sweep, 1.0) / sweep.magnitude.min())
    assert coarse < 33.0

    assert notch_depth_db(sweep) == pytest.approx(35.0, abs=0.2)
    assert notch_depth_db(sweep) == pytest.approx(depth_true, abs=0.01)
    assert notch_frequency_hz(sweep) == pytest.approx(MID_GRID, rel=5e-4)
    assert notch_frequency_hz(sweep) == pytest.approx(f_true, rel=1e-6)


def test_41_db_notch_does_not_read_35():
    sweep = notch_sweep(MID_GRID, qz=qz_for_depth(41.0))
    assert notch_depth_db(sweep) == pytest.approx(41.0, abs=0.2)


@pytest.mark.parametrize("fraction", [0.07, 0.31, 0.5, 0.77, 0.96])
@pytest.mark.parametrize("depth", [30.0, 45.0, 80.0])
def test_notch_anywhere_in_a_cell(fraction, depth):
    f0 = between_points(178, fraction)
    qz = qz_for_depth(depth)
    f_true, depth_true = true_notch(f0, 2.0, qz)
    sweep = notch_sweep(f0, qz=qz)
    assert notch_frequency_hz(sweep) == pytest.approx(f_true, rel=1e-6)
    assert notch_depth_db(sweep) == pytest.approx(depth_true, abs=0.05)


@pytest.mark.parametrize("extra_pole", [100.0, 20.0, 5.0])
def test_notch_with_parasitic_poles(extra_pole):
    def response(freq):
        s = 2j * np.pi * np.asarray(freq) / (2 * np.pi * MID_GRID)
        return (notch(freq, MID_GRID, 2.0, qz_for_depth(35.0)) / (1 + s / extra_pole) ** 2
                + 0.004 * s / (1 + s / 3.0))

    dense = np.linspace(MID_GRID * 0.97, MID_GRID * 1.03, 600001)
    index = int(np.argmin(np.abs(response(dense))))
    depth = 20 * np.log10(abs(response(1.0)) / abs(response(dense[index])))
    sweep = Sweep(grid(), response(grid()))
    assert notch_frequency_hz(sweep) == pytest.approx(dense[index], rel=1e-6)
    assert notch_depth_db(sweep) == pytest.approx(depth, abs=0.01)


def test_perfect_zero_reads_deep():
    frequency, deepest = notch_fit(notch_sweep(MID_GRID))
    assert frequency == pytest.approx(MID_GRID, rel=1e-7)
    assert deepest < 1e-5


def test_depth_reference_interpolated_off_grid():
    freq = grid(0.37, 1000.0)
    assert not np.any(np.isclose(freq, 1.0))
    gain = 0.5
    sweep = notch_sweep(MID_GRID, qz=qz_for_depth(35.0), freq=freq, gain=gain)
    assert gain_at(sweep, 1.0) == pytest.approx(gain * abs(notch(1.0, MID_GRID, 2.0,
                                                                 qz_for_depth(35.0))), rel=1e-6)
    assert notch_depth_db(sweep) == pytest.approx(35.0, abs=0.2)


def test_reference_outside_sweep_fails():
    sweep = notch_sweep(MID_GRID, qz=qz_for_depth(35.0), freq=grid(2.0, 1000.0))
    with pytest.raises(MeasurementError, match="outside"):
        notch_depth_db(sweep)


def test_notch_at_sweep_edge_fails():
    with pytest.raises(MeasurementError, match="edge"):
        notch_frequency_hz(notch_sweep(MID_GRID, freq=grid(60.0, 1000.0)))


# ------------------------------------------------------------------------------
# Band-pass and low-pass
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.8, 2.0, 20.0])
@pytest.mark.parametrize("fraction", [0.21, 0.5, 0.88])
def test_bandpass_peak_between_grid_points(q, fraction):
    f0 = between_points(170, fraction)
    freq = grid()
    sweep = Sweep(freq, 0.7 * bandpass(freq, f0, q))
    assert bandpass_peak_hz(sweep) == pytest.approx(f0, rel=1e-7)


@pytest.mark.parametrize("q", [0.5, 0.707, 2.0, 10.0])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lowpass_pole_between_grid_points(q, sign):
    f0 = between_points(177, 0.43)
    freq = grid()
    sweep = Sweep(freq, sign * 1.3 * lowpass(freq, f0, q))
    assert lowpass_pole_hz(sweep) == pytest.approx(f0, rel=1e-7)


def test_lowpass_needs_a_crossing():
    freq = grid(0.1, 10.0)
    with pytest.raises(MeasurementError, match="-90"):
        lowpass_pole_hz(Sweep(freq, lowpass(freq, 500.0)))


def test_unknown_kind_fails():
    with pytest.raises(MeasurementError, match="kind"):
        resonance_hz(notch_sweep(MID_GRID), "highpass")


@pytest.mark.parametrize("freq, response", [
    ([1.0, 2.0, 3.0, np.nan, 5.0, 6.0, 7.0], np.ones(7)),
    ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], [1, 1, 1, np.inf, 1, 1, 1]),
    ([1.0, 2.0, 3.0, 3.0, 5.0, 6.0, 7.0], np.ones(7)),
    ([1.0, 2.0, 3.0], np.ones(3)),
    ([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], np.ones(6)),
    ([], []),
])
def test_garbled_sweep_fails(freq, response):
    with pytest.raises(MeasurementError):
        Sweep(freq, response)


# ------------------------------------------------------------------------------
# Pass band
# ------------------------------------------------------------------------------

def shaped_sweep(low_band_db, high_band_db):
    """Flat 1.5 gain with a bump at 20 Hz, one at 200 Hz and a deep notch at 50 Hz."""
    freq = grid()
    log_f = np.log10(freq)
    shape_db = (low_band_db * np.exp(-((log_f - np.log10(20.0)) / 0.03) ** 2)
                + high_band_db * np.exp(-((log_f - np.log10(200.0)) / 0.03) ** 2))
    return Sweep(freq, 1.5 * 10 ** (shape_db / 20) * notch(freq, 50.0, 50.0, 1e4))


@pytest.mark.parametrize("low_db, high_db, worst", [
    (-0.3, 0.7, 0.7), (0.7, -0.3, 0.7), (-0.9, 0.2, 0.9), (0.2, -0.9, 0.9)])
@pytest.mark.parametrize("bands", [((0.5, 25.0), (120.0, 250.0)), ((120.0, 250.0), (0.5, 25.0))])
def test_passband_worst_of_both_bands(low_db, high_db, worst, bands):
    assert passband_dev_db(shaped_sweep(low_db, high_db), bands=bands) == pytest.approx(
        worst, abs=2e-3)


def test_passband_reads_band_edge():
    freq = grid()
    sweep = Sweep(freq, notch(freq, MID_GRID, 2.0))
    edge = 20 * np.log10(abs(notch(25.0, MID_GRID, 2.0)) / abs(notch(1.0, MID_GRID, 2.0)))
    assert passband_dev_db(sweep, bands=((0.5, 25.0),)) == pytest.approx(abs(edge), rel=1e-3)


def test_passband_band_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        passband_dev_db(notch_sweep(MID_GRID, freq=grid(1.0, 1000.0)))


@pytest.mark.parametrize("function", [notch_frequency_hz, notch_depth_db, bandpass_peak_hz,
                                      lowpass_pole_hz, passband_dev_db])
def test_no_sweep_fails(function):
    with pytest.raises(MeasurementError, match="Sweep"):
        function(None)
