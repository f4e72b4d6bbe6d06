# ==============================================================================
# signals.py    synthetic responses with known answers
# ==============================================================================

from pathlib import Path

import numpy as np

from hoonel_tester import Sweep

CASES = Path(__file__).resolve().parent / "cases"


def grid(start_hz=0.1, stop_hz=1000.0, per_decade=100):
    """Log grid exactly as ngspice 'ac dec' places it."""
    steps = int(round(np.log10(stop_hz / start_hz) * per_decade))
    return start_hz * 10 ** (np.arange(steps + 1) / per_decade)


def between_points(decade_position, fraction, per_decade=100):
    """Frequency a given fraction of a grid step above 10**(k/per_decade)."""
    return 10 ** ((decade_position + fraction) / per_decade)


def notch(freq, f0, q=2.0, qz=np.inf):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return (s ** 2 + s * w0 / qz + w0 ** 2) / (s ** 2 + s * w0 / q + w0 ** 2)


def bandpass(freq, f0, q=2.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


def lowpass(freq, f0, q=2.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def qz_for_depth(depth_db, q=2.0):
    """Zero Q that leaves |H(f0)| = depth_db below the DC gain."""
    return q * 10 ** (depth_db / 20)


def true_notch(f0, q, qz, ref_hz=1.0):
    """(frequency, depth in dB) of the deepest point from a dense evaluation."""
    dense = np.linspace(f0 * 0.98, f0 * 1.02, 400001)
    magnitude = np.abs(notch(dense, f0, q, qz))
    index = int(np.argmin(magnitude))
    depth = 20 * np.log10(abs(notch(ref_hz, f0, q, qz)) / magnitude[index])
    return dense[index], depth


def notch_sweep(f0, q=2.0, qz=np.inf, freq=None, gain=1.0):
    freq = grid() if freq is None else freq
    return Sweep(freq, gain * notch(freq, f0, q, qz))
