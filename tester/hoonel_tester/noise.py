# ==============================================================================
# noise.py    in-band and sampler-folded output noise
# ==============================================================================

import numpy as np

from .checks import ascending, finite_array, finite_number, paired
from .errors import MeasurementError


class _PowerIntegral:
    """Integral of S^2 interpolated in log-log per grid cell, zero beyond the grid.

    A cell with a zero end is interpolated linearly instead.
    """

    def __init__(self, freq, power):
        self.freq, self.power = freq, power
        low, high = freq[:-1], freq[1:]
        self.positive = (power[:-1] > 0) & (power[1:] > 0)
        self.exponent = np.zeros(low.size)
        self.exponent[self.positive] = (
            np.log(power[1:][self.positive] / power[:-1][self.positive])
            / np.log(high[self.positive] / low[self.positive]))
        cells = np.arange(low.size)
        self.totals = np.concatenate([[0.0], np.cumsum(self._partial(cells, high))])

    def _partial(self, cells, stops):
        """Integral from the low end of each cell up to stop."""
        low, high = self.freq[cells], self.freq[cells + 1]
        power_low, power_high = self.power[cells], self.power[cells + 1]
        slope = self.exponent[cells] + 1
        positive = self.positive[cells]
        result = np.empty(cells.size)

        # power law cells
        flat = positive & (np.abs(slope) < 1e-9)
        law = positive & ~flat
        result[law] = (power_low[law] * low[law] / slope[law]
                       * ((stops[law] / low[law]) ** slope[law] - 1))
        result[flat] = power_low[flat] * low[flat] * np.log(stops[flat] / low[flat])

        # linear cells
        line = ~positive
        span = stops[line] - low[line]
        gradient = (power_high[line] - power_low[line]) / (high[line] - low[line])
        result[line] = power_low[line] * span + 0.5 * gradient * span ** 2
        return result

    def cumulative(self, points):
        points = np.clip(points, self.freq[0], self.freq[-1])
        cells = np.clip(np.searchsorted(self.freq, points, side="right") - 1,
                        0, self.freq.size - 2)
        return self.totals[cells] + self._partial(cells, points)

    def __call__(self, starts, stops):
        return self.cumulative(np.asarray(stops, float)) - self.cumulative(np.asarray(starts, float))


def _spectrum(freq, density):
    freq = finite_array(freq, "noise frequency", min_length=2)
    density = finite_array(density, "noise density", min_length=2)
    paired(freq, density, "noise frequency", "noise density")
    ascending(freq, "noise frequency")
    if freq[0] <= 0:
        raise MeasurementError(f"noise frequency starts at {freq[0]!r} Hz, not above 0")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")
    return freq, density ** 2


def _band(band, freq):
    try:
        low, high = (finite_number(edge, "band edge") for edge in band)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"band {band!r} is not a pair of edges") from error
    if not 0 < low < high:
        raise MeasurementError(f"band {band!r} has its edges out of order")
    if low < freq[0] or high > freq[-1]:
        raise MeasurementError(
            f"band {low:g} to {high:g} Hz lies outside the grid ({freq[0]:g} to {freq[-1]:g} Hz)")
    return low, high


def band_noise_vrms(freq, density, band=(0.5, 250.0)):
    """rms over the band of a density in V/sqrt(Hz), without folding."""
    freq, power = _spectrum(freq, density)
    low, high = _band(band, freq)
    return float(np.sqrt(_PowerIntegral(freq, power)([low], [high])[0]))


def folded_noise_vrms(freq, density, fs=1000.0, band=(0.5, 250.0)):
    """rms in the band after sampling at fs, images folded in.

    Image k (k >= 1) is counted while k*fs - band top lies on the grid.  It
    adds S^2 over k*fs - top to k*fs - bottom and over k*fs + bottom to
    k*fs + top, where the part above the grid is taken as zero.
    """
    freq, power = _spectrum(freq, density)
    fs = finite_number(fs, "sample rate")
    low, high = _band(band, freq)
    if fs <= 0 or high > fs / 2:
        raise MeasurementError(f"band top {high:g} Hz is above half the sample rate {fs:g} Hz")
    integrate = _PowerIntegral(freq, power)

    total = integrate([low], [high])[0]
    images = np.arange(1, int(np.floor((freq[-1] + high) / fs)) + 1)
    images = images[images * fs - high >= freq[0]]
    if images.size:
        centres = images * fs
        total += np.sum(integrate(centres - high, centres - low))
        total += np.sum(integrate(centres + low, centres + high))
    return float(np.sqrt(total))
