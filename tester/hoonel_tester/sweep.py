# ==============================================================================
# sweep.py    AC sweeps and their resonance fits
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .checks import ascending, finite_array, finite_number, interval, paired
from .errors import MeasurementError
from .wrdata import read_wrdata

FIT_POINTS = 7
LOWPASS_POINTS = 6
SEARCH_POINTS = 2001


@dataclass(frozen=True)
class Sweep:
    """Frequency in Hz, strictly ascending, and the complex response."""

    freq: np.ndarray
    response: np.ndarray

    def __post_init__(self):
        freq = finite_array(self.freq, "sweep frequency", min_length=FIT_POINTS)
        response = finite_array(self.response, "sweep response", min_length=FIT_POINTS,
                                dtype=complex)
        paired(freq, response, "sweep frequency", "sweep response")
        ascending(freq, "sweep frequency")
        if freq[0] <= 0:
            raise MeasurementError(f"sweep frequency starts at {freq[0]!r} Hz, not above 0")
        if not np.any(response != 0):
            raise MeasurementError("sweep response is zero everywhere")
        object.__setattr__(self, "freq", freq)
        object.__setattr__(self, "response", response)

    @classmethod
    def from_wrdata(cls, path, name):
        freq, vectors = read_wrdata(path, [name])
        response = vectors[name]
        if not np.iscomplexobj(response):
            raise MeasurementError(f"{path}: {name!r} has one column, a complex AC vector is needed")
        return cls(freq, response)

    @property
    def magnitude(self):
        return np.abs(self.response)


def _checked(sweep):
    if not isinstance(sweep, Sweep):
        raise MeasurementError(f"expected a Sweep, got {type(sweep).__name__}")
    return sweep


# ------------------------------------------------------------------------------
# Gain at a frequency
# ------------------------------------------------------------------------------

def gain_at(sweep, freq_hz):
    """|H| at freq_hz, interpolated in log-log between the two grid points around it."""
    sweep = _checked(sweep)
    freq_hz = finite_number(freq_hz, "frequency")
    freq = sweep.freq
    if not freq[0] <= freq_hz <= freq[-1]:
        raise MeasurementError(
            f"{freq_hz} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    magnitude = sweep.magnitude
    upper = int(np.searchsorted(freq, freq_hz))
    if freq[upper] == freq_hz:
        value = magnitude[upper]
    else:
        lower = upper - 1
        if magnitude[lower] <= 0 or magnitude[upper] <= 0:
            raise MeasurementError(f"zero response next to {freq_hz} Hz, no log interpolation")
        weight = np.log(freq_hz / freq[lower]) / np.log(freq[upper] / freq[lower])
        value = np.exp((1 - weight) * np.log(magnitude[lower]) + weight * np.log(magnitude[upper]))
    if value <= 0:
        raise MeasurementError(f"zero response at {freq_hz} Hz")
    return float(value)


def gain_db(sweep, freq_hz):
    return 20 * np.log10(gain_at(sweep, freq_hz))


# ------------------------------------------------------------------------------
# Local rational model
# ------------------------------------------------------------------------------

def _window(size, center, points):
    if size < points:
        raise MeasurementError(f"sweep has {size} points, a fit needs {points}")
    start = min(max(center - points // 2, 0), size - points)
    return slice(start, start + points)


def _local_model(freq, response, window):
    """Fit H ~ (n0 + n1 u + n2 u^2) / (1 + d1 u + d2 u^2) by linear least squares.

    u is the frequency offset from the window centre scaled to about +-1.
    A biquad is exactly of this form in f, so its fit is exact.
    """
    f = freq[window]
    h = response[window]
    center = 0.5 * (f[0] + f[-1])
    half = 0.5 * (f[-1] - f[0])
    u = (f - center) / half
    matrix = np.column_stack([np.ones_like(u), u, u ** 2, -h * u, -h * u ** 2]).astype(complex)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, h, rcond=None)
    if rank < matrix.shape[1] or not np.all(np.isfinite(coefficients)):
        raise MeasurementError("resonance fit is singular")
    n0, n1, n2, d1, d2 = coefficients

    def model(freq_hz):
        x = (np.asarray(freq_hz) - center) / half
        return (n0 + n1 * x + n2 * x ** 2) / (1 + d1 * x + d2 * x ** 2)

    return model


def golden_section(cost, low, high, iterations):
    """Bracket of a minimum of cost between low and high after golden-section steps."""
    ratio = (np.sqrt(5) - 1) / 2
    first, second = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(iterations):
        if cost(first) < cost(second):
            high, second = second, first
            first = high - ratio * (high - low)
        else:
            low, first = first, second
            second = low + ratio * (high - low)
    return low, high


def _extremum(model, low, high, largest):
    """Frequency of the smallest (or largest) |model| between low and high."""
    sign = -1.0 if largest else 1.0

    def cost(freq_hz):
        return sign * np.abs(model(freq_hz))

    grid = np.linspace(low, high, SEARCH_POINTS)
    best = int(np.argmin(cost(grid)))
    if best in (0, SEARCH_POINTS - 1):
        raise MeasurementError(
            f"fitted extremum runs to the edge of the fit window ({low:g} to {high:g} Hz)")

    # golden section on the bracketing cells
    a, b = golden_section(cost, grid[best - 1], grid[best + 1], 80)
    freq_hz = 0.5 * (a + b)
    return float(freq_hz), float(np.abs(model(freq_hz)))


def _resonance_fit(sweep, largest):
    sweep = _checked(sweep)
    magnitude = sweep.magnitude
    coarse = int(np.argmax(magnitude) if largest else np.argmin(magnitude))
    if coarse in (0, magnitude.size - 1):
        what = "peak" if largest else "notch"
        raise MeasurementError(
            f"{what} at the sweep edge ({sweep.freq[coarse]:g} Hz), resonance not inside")
    window = _window(magnitude.size, coarse, FIT_POINTS)
    model = _local_model(sweep.freq, sweep.response, window)
    return _extremum(model, sweep.freq[coarse - 1], sweep.freq[coarse + 1], largest)


# ------------------------------------------------------------------------------
# Notch
# ------------------------------------------------------------------------------

def notch_fit(sweep):
    """(frequency in Hz, |H|) of the deepest point of the fitted notch."""
    return _resonance_fit(sweep, largest=False)


def notch_frequency_hz(sweep):
    return notch_fit(sweep)[0]


def notch_depth_db(sweep, ref_hz=1.0):
    """Deepest fitted notch point below the gain at ref_hz, in dB (positive)."""
    _, deepest = notch_fit(sweep)
    if deepest <= 0:
        raise MeasurementError("fitted notch reaches zero, depth not finite")
    return float(20 * np.log10(gain_at(sweep, ref_hz) / deepest))


# ------------------------------------------------------------------------------
# Band-pass and low-pass
# ------------------------------------------------------------------------------

def bandpass_peak_hz(sweep):
    return _resonance_fit(sweep, largest=True)[0]


def lowpass_pole_hz(sweep):
    """First frequency where the phase is 90 deg behind its DC value.

    DC is taken as the sign of Re(H) at the first sweep point, and the
    crossing of Re(1/H) through zero is read from a quadratic fit.
    """
    sweep = _checked(sweep)
    first = sweep.response[0]
    if abs(first.real) <= abs(first.imag):
        raise MeasurementError(
            f"phase at {sweep.freq[0]:g} Hz is over 45 deg from DC, sweep starts too high")
    real = np.real(np.sign(first.real) / sweep.response)
    below = np.nonzero((real[:-1] > 0) & (real[1:] <= 0))[0]
    if below.size == 0:
        raise MeasurementError("phase never passes -90 deg relative to DC in the sweep")
    index = int(below[0])
    if real[index + 1] == 0:
        return float(sweep.freq[index + 1])

    window = _window(real.size, index + 1, LOWPASS_POINTS)
    f = sweep.freq[window]
    center = 0.5 * (sweep.freq[index] + sweep.freq[index + 1])
    half = 0.5 * (f[-1] - f[0])
    polynomial = np.polynomial.Polynomial.fit((f - center) / half, real[window], 2,
                                              domain=[-1, 1], window=[-1, 1])
    low = (sweep.freq[index] - center) / half
    high = (sweep.freq[index + 1] - center) / half
    roots = [r.real for r in polynomial.roots()
             if abs(r.imag) < 1e-12 and low <= r.real <= high]
    if len(roots) != 1:
        raise MeasurementError(
            f"low-pass fit finds {len(roots)} crossings between "
            f"{sweep.freq[index]:g} and {sweep.freq[index + 1]:g} Hz")
    return float(center + roots[0] * half)


RESONANCE = {
    "notch": notch_frequency_hz,
    "bandpass": bandpass_peak_hz,
    "lowpass": lowpass_pole_hz,
}


def resonance_hz(sweep, kind="notch"):
    if kind not in RESONANCE:
        raise MeasurementError(f"unknown response kind {kind!r} (notch, bandpass or lowpass)")
    return RESONANCE[kind](_checked(sweep))


# ------------------------------------------------------------------------------
# Pass band
# ------------------------------------------------------------------------------

def passband_dev_db(sweep, bands=((0.5, 25.0), (120.0, 250.0)), ref_hz=1.0):
    """Largest |gain - gain at ref_hz| in dB over the bands, edges included."""
    reference = gain_db(sweep, ref_hz)
    bands = list(bands)
    if not bands:
        raise MeasurementError("no pass bands given")
    worst = 0.0
    for band in bands:
        low, high = interval(band, "pass band", "band edge")
        inside = sweep.freq[(sweep.freq > low) & (sweep.freq < high)]
        for freq_hz in [low, *inside, high]:
            worst = max(worst, abs(gain_db(sweep, freq_hz) - reference))
    return float(worst)
