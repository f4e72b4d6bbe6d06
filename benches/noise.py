# ==============================================================================
# noise.py    folded in-band output noise at the trimmed code
# ==============================================================================
# An estimate from .noise: the output density to 1 MHz with the ADC sampler
# attached, integrated over 0.5-250 Hz with the images that the 1 kS/s sampler
# folds into that band, divided by the 1 Hz gain. The code is the one the trim
# search finds at 27 C for the corner and seed, as in the psrr bench. Each deck
# starts from the computed operating point of hoonel_bench.start_point.
# With HOONEL_NOISE_DEVICES=1 in the environment (make noise-breakdown) the 50 Hz
# deck keeps every device's contribution and the bench prints them by cause.

import os

import hoonel_bench as bench
from hoonel_tester import Sweep, band_noise_vrms, folded_noise_vrms, gain_at, read_wrdata

BOLTZMANN = 1.380649e-23
# rppd check: a lone resistor fed by a noiseless current, density against 4kTR
RPPD_CHECK = "XRchk rchk 0 0 rppd w=0.5u l=20u\nIchk 0 rchk dc 1n ac 1"


def spectra(name, code, sel, devices=False):
    """1 Hz-normalised gain sweep, output noise density and the rppd check, from one deck."""
    files = bench.data_files(name, ("gain", "noise", "rppd", "rppd_op", "devices"))
    # the last argument of .noise keeps each device's spectrum in noise1
    keep = ["noise v(out) vsig dec 20 0.1 1meg 1", "setplot noise1", "set filetype=binary",
            f"write {files['devices']} all"] if devices else ["noise v(out) vsig dec 20 0.1 1meg", "setplot noise1"]
    control = "\n".join([
        "op", f"wrdata {files['rppd_op']} v(rchk)",
        "ac dec 20 0.5 10", f"wrdata {files['gain']} v(out)",
        *keep, f"wrdata {files['noise']} onoise_spectrum",
        "noise v(rchk) ichk dec 1 1k 10k", "setplot noise3", f"wrdata {files['rppd']} onoise_spectrum"])
    bench.run_from_start(name, {"code": code, "sel": sel}, control,
                         elements=f"Vsig src cm dc 0 ac 1\n{RPPD_CHECK}")
    return files


def body():
    print("estimate: output noise from .noise, plus the images that the 1 kS/s sampler folds in")
    code = bench.trim_at_27c(sel=0).code
    bench.printed("trim_code", code)
    devices = os.environ.get("HOONEL_NOISE_DEVICES") == "1"
    for sel, target in ((0, 50), (1, 60)):
        files = spectra(f"noise{target}", code, sel, devices and sel == 0)
        freq, gain = read_wrdata(files["gain"], ["v(out)"])
        reference = gain_at(Sweep(freq, gain["v(out)"]), 1.0)
        freq, density = read_wrdata(files["noise"], ["onoise_spectrum"])
        spectrum = density["onoise_spectrum"]
        bench.printed(f"noise_{target}_uv", 1e6 * folded_noise_vrms(freq, spectrum) / reference)
        bench.printed(f"noise_{target}_inband_uv", 1e6 * band_noise_vrms(freq, spectrum) / reference)
        if devices and sel == 0:
            from noise_breakdown import report
            report(files["devices"], bench.environment()["netlist"], reference, code)

    # rppd must make thermal noise in .noise: density squared over 4kTR, near 1
    _, density = read_wrdata(files["rppd"], ["onoise_spectrum"])
    _, level = read_wrdata(files["rppd_op"], ["v(rchk)"])
    ohms = float(level["v(rchk)"][0]) / 1e-9
    kelvin = float(bench.environment()["temp"]) + 273.15
    bench.printed("rppd_noise_ratio", float(density["onoise_spectrum"][0]) ** 2 / (4 * BOLTZMANN * kelvin * ohms))


bench.main(body)
