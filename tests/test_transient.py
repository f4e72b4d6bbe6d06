# ==============================================================================
# test_transient.py    end-of-track samples, settling and hum rejection
# ==============================================================================

import numpy as np
import pytest

from hoonel_tester import (MeasurementError, end_of_track_samples, hum_rejection_db, settle_time,
                           tone_amplitudes)

PERIOD, TRACK = 1e-3, 0.5e-3


# ------------------------------------------------------------------------------
# End-of-track samples
# ------------------------------------------------------------------------------

def test_end_of_track_instants_and_values():
    t = np.linspace(0.0, 10.3e-3, 1031)
    ends, values = end_of_track_samples(t, 2.0 * t + 0.1, delay=0.2e-3)
    assert ends == pytest.approx(0.7e-3 + 1e-3 * np.arange(10))
    assert values == pytest.approx(2.0 * ends + 0.1)


def test_end_of_track_between_time_points():
    t = np.array([0.0, 0.3e-3, 0.9e-3, 1.2e-3, 1.8e-3, 2.6e-3])
    v = np.array([0.0, 3.0, 9.0, 12.0, 18.0, 26.0])
    ends, values = end_of_track_samples(t, v)
    assert ends == pytest.approx([0.5e-3, 1.5e-3, 2.5e-3])
    assert values == pytest.approx([5.0, 15.0, 25.0])


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-4, 2e-4], [0.0, 0.0, 0.0]),
    ([0.0, 2e-3, 1e-3, 3e-3], [0.0, 0.0, 0.0, 0.0]),
    ([0.0, 1e-3, 2e-3, 3e-3], [0.0, np.nan, 0.0, 0.0]),
    ([0.0, 1e-3, 2e-3, 3e-3], [0.0, 0.0, 0.0]),
])
def test_end_of_track_bad_record_fails(t, v):
    with pytest.raises(MeasurementError):
        end_of_track_samples(t, v)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def start_up_record(stop=249.9e-3, step=5e-6):
    """Output settling with 20 ms, plus a 15 mV sampler dip at every track start."""
    t = np.arange(0.0, stop, step)
    phase = np.mod(t, PERIOD)
    dip = np.where(phase < TRACK, -15e-3 * np.exp(-phase / 62e-6), 0.0)
    return t, 0.6 + 50e-3 * np.exp(-t / 20e-3) + dip


def test_settle_from_end_of_track_samples():
    t, v = start_up_record()
    ts, vs = end_of_track_samples(t, v)
    residual = 50e-3 * np.exp(-ts[-1] / 20e-3)
    first_inside = 20e-3 * np.log(50e-3 / (2e-3 + residual))
    expected = ts[ts >= first_inside][0]
    assert settle_time(ts, vs) == pytest.approx(expected, abs=1e-9)
    assert settle_time(ts, vs) == pytest.approx(64.5e-3, abs=1e-9)


def test_raw_record_reads_the_dips():
    t, v = start_up_record()
    assert settle_time(t, v) > 240e-3


def test_settle_picks_first_sample_of_the_settled_stretch():
    ts = np.arange(10.0)
    vs = np.array([1.0, 0.5, 0.1, 0.003, 0.001, 0.0, 0.0005, -0.0015, 0.0, 0.0])
    assert settle_time(ts, vs) == 4.0
    assert settle_time(ts, -vs) == 4.0
    assert settle_time(ts, vs, tol=0.2) == 2.0


@pytest.mark.parametrize("ts, vs", [
    (np.arange(10.0), np.arange(10.0)),
    (np.arange(10.0), np.r_[np.zeros(8), 1.0, 1.0]),
    (np.arange(3.0), np.zeros(3)),
    (np.arange(6.0), [0.0, 0.0, np.nan, 0.0, 0.0, 0.0]),
    ([0.0, 1.0, 1.0, 2.0, 3.0, 4.0], np.zeros(6)),
])
def test_settle_bad_record_fails(ts, vs):
    with pytest.raises(MeasurementError):
        settle_time(ts, vs)


# ------------------------------------------------------------------------------
# Hum rejection
# ------------------------------------------------------------------------------

def sampled_record(tone_gain, hum_gain, tone_in=10e-3, hum_in=10e-3):
    ts = 0.5e-3 + 1e-3 * np.arange(250)
    vs = (0.45
          + tone_gain * tone_in * np.sin(2 * np.pi * 10 * ts + 0.3)
          + hum_gain * hum_in * np.sin(2 * np.pi * 50 * ts - 1.1)
          + 0.2e-3 * np.sin(2 * np.pi * 150 * ts + 0.5))
    return ts, vs


@pytest.mark.parametrize("tone_gain, hum_gain", [(0.98, 0.03), (0.03, 0.98)])
def test_hum_rejection_known_gains(tone_gain, hum_gain):
    ts, vs = sampled_record(tone_gain, hum_gain)
    rejection = hum_rejection_db(ts, vs, tone_in=10e-3, hum_in=10e-3, window=(0.15, 0.25))
    assert rejection == pytest.approx(20 * np.log10(tone_gain / hum_gain), abs=1e-6)


def test_hum_rejection_unequal_inputs():
    ts, vs = sampled_record(0.98, 0.03, tone_in=10e-3, hum_in=25e-3)
    rejection = hum_rejection_db(ts, vs, tone_in=10e-3, hum_in=25e-3, window=(0.15, 0.25))
    assert rejection == pytest.approx(20 * np.log10(0.98 / 0.03), abs=1e-6)


def test_tone_amplitudes_are_peak():
    ts, vs = sampled_record(0.98, 0.03)
    amplitudes = tone_amplitudes(ts, vs, [10.0, 50.0], (0.15, 0.25))
    assert amplitudes == pytest.approx([9.8e-3, 0.3e-3], rel=1e-6)


@pytest.mark.parametrize("window", [(0.15, 0.152), (0.2, 0.4), (0.25, 0.15)])
def test_hum_rejection_bad_window_fails(window):
    ts, vs = sampled_record(0.98, 0.03)
    with pytest.raises(MeasurementError):
        hum_rejection_db(ts, vs, tone_in=10e-3, hum_in=10e-3, window=window)


def test_hum_rejection_garbled_record_fails():
    ts, vs = sampled_record(0.98, 0.03)
    vs[200] = np.nan
    with pytest.raises(MeasurementError):
        hum_rejection_db(ts, vs, tone_in=10e-3, hum_in=10e-3, window=(0.15, 0.25))
