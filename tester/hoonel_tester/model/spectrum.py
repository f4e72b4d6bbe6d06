# ==============================================================================
# spectrum.py    SNDR and transfer of sampled records
# ==============================================================================

import numpy as np

from ..checks import finite_array, finite_number, interval
from ..errors import MeasurementError
from ..sweep import Sweep

# window coefficients and the half width of the main lobe in bins
WINDOWS = {
    "rect": ((1.0,), 0),
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 4),
}
COHERENCE = 1e-6


def _window(name, size):
    if name not in WINDOWS:
        raise MeasurementError(f"unknown window {name!r} ({', '.join(WINDOWS)})")
    coefficients, half_width = WINDOWS[name]
    phase = 2 * np.pi * np.arange(size) / size
    shape = sum((-1) ** order * value * np.cos(order * phase) for order, value in enumerate(coefficients))
    return shape, half_width


def sndr_db(samples, rate_hz, tone_hz, band=(0.5, 250.0), exclude_hz=(), window="rect"):
    """Tone power over every other in-band bin, in dB.

    The record's mean is removed first. With the rectangular window the tone and
    every excluded frequency must sit exactly on a bin (coherent record). With a
    window, each of them and DC take their whole main lobe. Excluded bins and
    DC count neither as signal nor as noise.
    """
    samples = finite_array(samples, "record", min_length=64)
    rate_hz = finite_number(rate_hz, "sample rate")
    tone_hz = finite_number(tone_hz, "tone frequency")
    low, high = interval(band, "band", "band edge")
    excluded = [finite_number(freq, "excluded frequency") for freq in exclude_hz]
    if rate_hz <= 0:
        raise MeasurementError(f"sample rate {rate_hz:g} Hz is not above 0")
    size = samples.size
    resolution = rate_hz / size
    if not low <= tone_hz <= high or high > rate_hz / 2:
        raise MeasurementError(f"tone {tone_hz:g} Hz or band {low:g} to {high:g} Hz does not fit the record")

    shape, half_width = _window(window, size)
    spectrum = np.fft.rfft((samples - samples.mean()) * shape)
    power = np.abs(spectrum) ** 2
    power[1:(size + 1) // 2] *= 2
    freq = np.arange(power.size) * resolution

    def lobe(freq_hz):
        position = freq_hz / resolution
        center = int(round(position))
        if half_width == 0 and abs(position - center) > COHERENCE:
            raise MeasurementError(f"{freq_hz:g} Hz is {position:.4f} bins, not on a bin: record is not coherent")
        bins = np.arange(center - half_width, center + half_width + 1)
        return bins[(bins >= 0) & (bins < power.size)]

    # tone, excluded lobes and in-band bins
    signal = np.zeros(power.size, bool)
    signal[lobe(tone_hz)] = True
    dropped = np.zeros(power.size, bool)
    for freq_hz in [0.0, *excluded]:
        dropped[lobe(freq_hz)] = True
    if np.any(signal & dropped):
        raise MeasurementError(f"tone {tone_hz:g} Hz overlaps DC or an excluded frequency")
    margin = 1e-9 * resolution
    inside = (freq >= low - margin) & (freq <= high + margin)

    tone_power = power[signal].sum()
    rest = power[inside & ~signal & ~dropped].sum()
    if tone_power <= 0 or rest <= 0:
        raise MeasurementError(f"tone power {tone_power:g} or noise power {rest:g} is zero, SNDR not finite")
    return float(10 * np.log10(tone_power / rest))


def transfer_sweep(inputs, outputs, rate_hz, band):
    """Sweep of DFT(outputs)/DFT(inputs) over band, for records whose responses die out inside.

    Both records are taken at the same instants. Each must start and end at rest
    (its first value), so the ratio of the DFTs is the sampled frequency response.
    """
    inputs = finite_array(inputs, "input record", min_length=64)
    outputs = finite_array(outputs, "output record", min_length=64)
    if inputs.size != outputs.size:
        raise MeasurementError(f"input record has {inputs.size} samples but output record {outputs.size}")
    rate_hz = finite_number(rate_hz, "sample rate")
    low, high = interval(band, "band", "band edge")
    if rate_hz <= 0 or high > rate_hz / 2:
        raise MeasurementError(f"band {low:g} to {high:g} Hz does not fit a {rate_hz:g} Hz record")

    stimulus = np.fft.rfft(inputs - inputs[0])
    response = np.fft.rfft(outputs - outputs[0])
    freq = np.arange(stimulus.size) * rate_hz / inputs.size
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 7:
        raise MeasurementError(f"fewer than 7 bins between {low:g} and {high:g} Hz")
    level = np.abs(stimulus[inside])
    if np.min(level) < 1e-6 * np.max(np.abs(stimulus)):
        raise MeasurementError("stimulus has no energy at some bins of the band")
    return Sweep(freq[inside], response[inside] / stimulus[inside])
