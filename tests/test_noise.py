# ==============================================================================
# test_noise.py    in-band and folded noise against closed forms
# ==============================================================================

import numpy as np
import pytest

from hoonel_tester import MeasurementError, band_noise_vrms, folded_noise_vrms

FREQ = np.logspace(-1, 6, 701)
LOW, HIGH, FS = 0.5, 250.0, 1000.0


def pole_power(start, stop, density, pole_hz):
    """Integral of density^2 / (1 + (f/pole)^2), zero above the grid top."""
    start = np.minimum(start, FREQ[-1])
    stop = np.minimum(stop, FREQ[-1])
    return density ** 2 * pole_hz * (np.arctan(stop / pole_hz) - np.arctan(start / pole_hz))


def test_white_density_folds_every_image():
    density = 100e-9
    images = np.arange(1, 1001)
    lower = np.count_nonzero(images * FS - HIGH >= FREQ[0])
    upper = np.count_nonzero(images * FS + HIGH <= FREQ[-1])
    expected = density * np.sqrt((HIGH - LOW) * (1 + lower + upper))
    assert lower == 1000 and upper == 999
    assert folded_noise_vrms(FREQ, np.full(FREQ.size, density)) == pytest.approx(expected, rel=1e-9)
    assert folded_noise_vrms(FREQ, np.full(FREQ.size, density)) == pytest.approx(
        density * np.sqrt(2 * FREQ[-1] * (HIGH - LOW) / FS), rel=1e-3)


def test_white_density_in_band():
    assert band_noise_vrms(FREQ, np.full(FREQ.size, 100e-9)) == pytest.approx(
        100e-9 * np.sqrt(HIGH - LOW), rel=1e-12)


@pytest.mark.parametrize("pole_hz", [300.0, 2600.0, 40e3])
def test_single_pole_density(pole_hz):
    density = 400e-9
    spectrum = density / np.sqrt(1 + (FREQ / pole_hz) ** 2)
    centres = FS * np.arange(1, 1001)
    power = (pole_power(LOW, HIGH, density, pole_hz)
             + np.sum(pole_power(centres - HIGH, centres - LOW, density, pole_hz))
             + np.sum(pole_power(centres + LOW, centres + HIGH, density, pole_hz)))
    assert folded_noise_vrms(FREQ, spectrum) == pytest.approx(np.sqrt(power), rel=1e-3)
    assert band_noise_vrms(FREQ, spectrum) == pytest.approx(
        np.sqrt(pole_power(LOW, HIGH, density, pole_hz)), rel=1e-4)


def test_folding_ignores_the_gap_between_band_and_first_image():
    spectrum = np.where((FREQ > 300.0) & (FREQ < 700.0), 1e-3, 1e-9)
    assert folded_noise_vrms(FREQ, spectrum) < 1e-5


@pytest.mark.parametrize("freq, density, band", [
    (FREQ, np.r_[np.full(700, 1e-7), np.nan], (LOW, HIGH)),
    (FREQ, np.full(700, 1e-7), (LOW, HIGH)),
    (FREQ[::-1], np.full(701, 1e-7), (LOW, HIGH)),
    (FREQ, -np.full(701, 1e-7), (LOW, HIGH)),
    (FREQ[100:], np.full(601, 1e-7), (LOW, HIGH)),
    (FREQ, np.full(701, 1e-7), (LOW, 600.0)),
    ([], [], (LOW, HIGH)),
])
def test_bad_noise_input_fails(freq, density, band):
    with pytest.raises(MeasurementError):
        folded_noise_vrms(freq, density, band=band)
