# ==============================================================================
# noise_post.py    folded in-band noise from the .noise spectra
# ==============================================================================

import math
import os
from pathlib import Path

import hoonel_bench as bench
from hoonel_tester import Sweep, band_noise_vrms, folded_noise_vrms, gain_at, read_wrdata

BOLTZMANN = 1.380649e-23


def body():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print("estimate: output noise from .noise, plus the images that the 1 kS/s sampler folds in")
    for target in (50, 60):
        freq, gain = read_wrdata(folder / f"gain{target}.dat", ["v(out)"])
        reference = gain_at(Sweep(freq, gain["v(out)"]), 1.0)
        freq, density = read_wrdata(folder / f"noise{target}.dat", ["onoise_spectrum"])
        spectrum = density["onoise_spectrum"]
        bench.printed(f"noise_{target}_uv", 1e6 * folded_noise_vrms(freq, spectrum) / reference)
        bench.printed(f"noise_{target}_inband_uv", 1e6 * band_noise_vrms(freq, spectrum) / reference)

    # rppd must make thermal noise in .noise
    _, density = read_wrdata(folder / "rppd.dat", ["onoise_spectrum"])
    _, level = read_wrdata(folder / "rppd_op.dat", ["v(rchk)"])
    ohms = float(level["v(rchk)"][0]) / 1e-9
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    bench.printed("rppd_noise_ratio", float(density["onoise_spectrum"][0]) ** 2 / (4 * BOLTZMANN * kelvin * ohms))


bench.main(body)
