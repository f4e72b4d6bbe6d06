# ==============================================================================
# transient.py    sampled settling and hum rejection
# ==============================================================================

import numpy as np

from .checks import ascending, finite_array, finite_number, interval, paired
from .errors import MeasurementError

SETTLE_CONFIRM = 3


# ------------------------------------------------------------------------------
# End-of-track samples
# ------------------------------------------------------------------------------

def end_of_track_samples(t, v, period=1e-3, track=0.5e-3, delay=0.0):
    """Times and values of v at the end of every track phase inside the record.

    Track phase n runs from delay + n*period for track seconds.  The value
    is interpolated linearly at exactly the end instant, so the bench must
    open the sampler after that instant, not on it.
    """
    t = finite_array(t, "time", min_length=2)
    v = finite_array(v, "signal", min_length=2)
    paired(t, v, "time", "signal")
    ascending(t, "time", strict=False)
    period = finite_number(period, "period")
    track = finite_number(track, "track time")
    delay = finite_number(delay, "delay")
    if period <= 0 or not 0 < track <= period:
        raise MeasurementError(f"track {track} s and period {period} s do not form a sampler clock")

    first = max(0, int(np.ceil((t[0] - delay - track) / period - 1e-9)))
    last = int(np.floor((t[-1] - delay - track) / period + 1e-9))
    if last - first + 1 < 2:
        raise MeasurementError(
            f"record {t[0]:g} to {t[-1]:g} s holds fewer than two end-of-track instants")
    ends = delay + track + period * np.arange(first, last + 1)
    ends = ends[(ends >= t[0]) & (ends <= t[-1])]
    if ends.size < 2:
        raise MeasurementError("record holds fewer than two end-of-track instants")
    return ends, np.interp(ends, t, v)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(ts, vs, tol=2e-3):
    """Time of the first sample from which every sample stays within tol of the last.

    At least SETTLE_CONFIRM samples, the last included, must lie in the
    settled stretch, or the record is taken as never settling.
    """
    ts = finite_array(ts, "sample time", min_length=SETTLE_CONFIRM + 1)
    vs = finite_array(vs, "sample value", min_length=SETTLE_CONFIRM + 1)
    paired(ts, vs, "sample time", "sample value")
    ascending(ts, "sample time")
    tol = finite_number(tol, "tolerance")
    if tol <= 0:
        raise MeasurementError(f"tolerance {tol} is not above 0")

    outside = np.nonzero(np.abs(vs - vs[-1]) > tol)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if vs.size - first < SETTLE_CONFIRM:
        raise MeasurementError(
            f"record never settles within {tol:g}: last departure at {ts[first - 1]:g} s")
    return float(ts[first])


# ------------------------------------------------------------------------------
# Hum rejection
# ------------------------------------------------------------------------------

def tone_amplitudes(ts, vs, freqs_hz, window):
    """Peak amplitudes of the given tones from one least-squares fit with DC."""
    ts = finite_array(ts, "sample time", min_length=2)
    vs = finite_array(vs, "sample value", min_length=2)
    paired(ts, vs, "sample time", "sample value")
    ascending(ts, "sample time")
    start, stop = interval(window, "window", "window edge")
    freqs_hz = [finite_number(freq, "tone frequency") for freq in freqs_hz]

    inside = (ts >= start) & (ts <= stop)
    columns = 1 + 2 * len(freqs_hz)
    if np.count_nonzero(inside) < 2 * columns:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s holds {np.count_nonzero(inside)} samples, "
            f"at least {2 * columns} needed")
    if ts[inside][0] - start > 0.05 * (stop - start) or stop - ts[inside][-1] > 0.05 * (stop - start):
        raise MeasurementError(f"record does not cover the window {start:g} to {stop:g} s")

    t = ts[inside]
    basis = [np.ones_like(t)]
    for freq in freqs_hz:
        basis += [np.sin(2 * np.pi * freq * t), np.cos(2 * np.pi * freq * t)]
    matrix = np.column_stack(basis)
    if np.linalg.cond(matrix) > 1e8:
        raise MeasurementError("tone fit is singular: window too short for the tones")
    coefficients, *_ = np.linalg.lstsq(matrix, vs[inside], rcond=None)
    sine, cosine = coefficients[1::2], coefficients[2::2]
    return np.hypot(sine, cosine)


def hum_rejection_db(ts, vs, tone_hz=10.0, hum_hz=50.0, *, tone_in, hum_in, window):
    """20 log10(tone gain / hum gain); tone_in and hum_in are peak input amplitudes."""
    tone_in = finite_number(tone_in, "tone input amplitude")
    hum_in = finite_number(hum_in, "hum input amplitude")
    if tone_in <= 0 or hum_in <= 0:
        raise MeasurementError("input amplitudes must be above 0")
    tone_out, hum_out = tone_amplitudes(ts, vs, [tone_hz, hum_hz], window)
    if tone_out == 0 or hum_out == 0:
        raise MeasurementError("a fitted tone amplitude is zero, rejection not finite")
    return float(20 * np.log10((tone_out / tone_in) / (hum_out / hum_in)))
