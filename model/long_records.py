# ==============================================================================
# long_records.py    model linearity and long spectrum, outside CI
# ==============================================================================

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tester"))

import icarus  # noqa: E402
from hoonel_tester import MeasurementError, sndr_db  # noqa: E402

VCM = 0.45
RATE_HZ = 1000.0
TONE_HZ = 10.0
HUM_HZ = 50.0
SETTLE = 0.5
SEED = 1

# tone and interferer of equal size, peak to peak
AMPLITUDES_MVPP = [2, 5, 10, 20, 50, 100, 200, 400]
SWEEP_RECORD = 2000

# 32 s puts both tones on bins of 1/32 Hz
LONG_RECORD = 32000
LONG_AMPLITUDE_MVPP = 20
BANDS_HZ = [(0.5, 2.0), (2.0, 8.0), (8.0, 30.0), (30.0, 120.0), (120.0, 250.0)]


def tones(image, name, amplitude_mvpp, noise, samples):
    """Record of the sampler after SETTLE, tone and interferer each amplitude_mvpp."""
    peak = amplitude_mvpp * 1e-3 / 2
    time, _, sample = icarus.run_model(image, name, SETTLE + (samples + 1) / RATE_HZ, VCM, {
        "stimulus": "tones", "tone_hz": TONE_HZ, "tone_amplitude": peak, "hum_hz": HUM_HZ,
        "hum_amplitude": peak, "noise": int(noise), "seed": SEED})
    later = sample[time > SETTLE]
    if later.size < samples:
        raise MeasurementError(f"{name}: {later.size} samples after {SETTLE} s, {samples} needed")
    return later[:samples]


def power_spectrum(record):
    """One-sided power a bin (V^2), mean removed, rectangular window."""
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2 * 2 / record.size ** 2
    spectrum[0] /= 2
    return np.arange(spectrum.size) * RATE_HZ / record.size, spectrum


def linearity(image):
    print("tone and interferer, each (mVpp) | SNDR with noise (dB) | SNDR without noise (dB) | tone out (mVrms)")
    rows = []
    for amplitude in AMPLITUDES_MVPP:
        noisy = tones(image, f"sweep_{amplitude}mvpp_noise", amplitude, True, SWEEP_RECORD)
        quiet = tones(image, f"sweep_{amplitude}mvpp_quiet", amplitude, False, SWEEP_RECORD)
        freq, power = power_spectrum(quiet)
        tone = np.sqrt(power[np.argmin(np.abs(freq - TONE_HZ))])
        row = (amplitude, sndr_db(noisy, RATE_HZ, TONE_HZ, exclude_hz=[HUM_HZ]),
               sndr_db(quiet, RATE_HZ, TONE_HZ, exclude_hz=[HUM_HZ]), 1e3 * tone)
        print("{:>6g} | {:7.2f} | {:7.2f} | {:8.4f}".format(*row), flush=True)
        rows.append(row)
    return rows


def long_spectrum(image):
    record = tones(image, "long", LONG_AMPLITUDE_MVPP, True, LONG_RECORD)
    freq, power = power_spectrum(record)
    resolution = RATE_HZ / LONG_RECORD
    signal = np.abs(freq - TONE_HZ) < resolution / 2
    hum = np.abs(freq - HUM_HZ) < resolution / 2
    inside = (freq >= 0.5) & (freq <= 250.0) & ~signal & ~hum

    print(f"long record: {LONG_RECORD} samples, {resolution * 1e3:g} mHz bins, "
          f"tone and interferer {LONG_AMPLITUDE_MVPP} mVpp each")
    print(f"sndr_db = {sndr_db(record, RATE_HZ, TONE_HZ, exclude_hz=[HUM_HZ]):.2f}")
    print(f"rest_uvrms = {1e6 * np.sqrt(power[inside].sum()):.2f}")
    for low, high in BANDS_HZ:
        band = inside & (freq >= low) & (freq < high)
        print(f"density_{low:g}_{high:g}hz_uv = {1e6 * np.sqrt(power[band].mean() / resolution):.3f}")

    # largest lines over the noise floor, by the median of the 200 bins around them
    floor = np.array([np.median(power[max(0, index - 100):index + 100]) for index in range(power.size)])
    lines = np.argsort(np.where(inside, power / floor, 0))[::-1][:5]
    for index in sorted(lines, key=lambda index: freq[index]):
        level = 10 * np.log10(power[index] / power[signal].sum())
        print(f"line {freq[index]:8.4f} Hz: {level:7.1f} dBc, {10 * np.log10(power[index] / floor[index]):5.1f} dB "
              "over the floor")


def main():
    parser = argparse.ArgumentParser(description="long model records from a fitted parameter file")
    parser.add_argument("parameters", type=Path, help="folder holding hoonel_model_parameters.svh")
    parser.add_argument("out", type=Path, help="work folder for the records")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.parameters / icarus.PARAMETERS, args.out / icarus.PARAMETERS)
    try:
        image = icarus.compile_model(args.out)
        print(f"model: {args.parameters / icarus.PARAMETERS}")
        linearity(image)
        long_spectrum(image)
    except (icarus.ModelRunError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
