# ==============================================================================
# model.py    real-number model fitted to block runs, against the transistors
# ==============================================================================

import math
import sys
from pathlib import Path

import hoonel_bench as bench
from hoonel_tester import MeasurementError, fit_blocks, notch_frequency_hz, sndr_db
from hoonel_tester.model import transfer_sweep

sys.path.insert(0, str(bench.ROOT / "model"))
import icarus  # noqa: E402

VCM       = 0.45
TARGET_HZ = bench.TARGET_HZ[0]
RATE_HZ   = 1000.0
RECORD    = 2000

# tone and interferer, 20 mVpp each, recorded 2 s after 0.5 s of settling
TONE_HZ   = 10.0
HUM_HZ    = 50.0
AMPLITUDE = 10e-3
SETTLE    = 0.5
SEED      = 1

# Gaussian pulse for the notch frequency. At 2 ms wide its spectrum is 62 dB
# down at 300 Hz, so nothing folds back at the 1 kS/s sampler.
PULSE_AT        = 0.35
PULSE_WIDTH     = 2e-3
PULSE_AMPLITUDE = 1e-3
PULSE_BAND      = (2.0, 200.0)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_runs(code, temp):
    """Block decks at code and temp; returns the data files of every block run."""
    tag = f"model_{temp:g}c"
    files = bench.data_files(tag, ["op", "transfer_down", "transfer_up", "ota_inp", "ota_out", "buffer",
                                   "buffer_zout", "ota_noise", "buffer_noise", "caps_n1", "caps_n2", "caps_vin"])

    # Each transfer half starts from vd = 0, because at ss 0 C the bias chain
    # found no operating point at vd = -0.3 V from scratch.
    control = "\n".join([
        "op",
        f"wrdata {files['op']} v(bout) v(bin)",
        "dc vd 0 -0.3 -0.002",
        f"wrdata {files['transfer_down']} i(vout)",
        "dc vd 0 0.3 0.002",
        f"wrdata {files['transfer_up']} i(vout)",
        "alter vpa acmag=1",
        "ac dec 20 1 100k",
        f"wrdata {files['ota_inp']} i(vout) i(vpa)",
        "alter vpa acmag=0", "alter vout acmag=1",
        "ac dec 20 1 100k",
        f"wrdata {files['ota_out']} i(vout)",
        "alter vout acmag=0", "alter vbin acmag=1",
        "ac dec 20 1 1meg",
        f"wrdata {files['buffer']} v(bout) v(xbuf.drive)",
        "alter vbin acmag=0", "alter iprobe acmag=1",
        "ac dec 20 1 1meg",
        f"wrdata {files['buffer_zout']} v(bout)",
        "alter iprobe acmag=0",

        # input-referred noise, spectrum plot made just before the integrated one
        "alter rsense = 10meg", "alter vpa acmag=1",
        "noise v(out) vpa dec 10 0.1 100k", "setplot previous",
        f"wrdata {files['ota_noise']} inoise_spectrum",
        "alter vpa acmag=0", "alter vbin acmag=1",
        "noise v(bout) vbin dec 10 0.1 1meg", "setplot previous",
        f"wrdata {files['buffer_noise']} inoise_spectrum"])
    bench.run(f"{tag}_ota_buffer", deck(f"model block runs, unit OTA and buffer, {temp:g} C", "model_ota_buffer.sp",
                                        code, temp, control))

    # one port driven at a time, the sampler capacitor with the first
    lines = []
    for port, kind in (("vc1", "caps_n1"), ("vc2", "caps_n2"), ("vcv", "caps_vin")):
        sources = [port, "vcs"] if kind == "caps_n1" else [port]
        meters = " ".join(f"i({source})" for source in ["vc1", "vc2", "vcv"] + sources[1:])
        lines += [f"alter {source} acmag=1" for source in sources]
        lines += [f"ac lin 1 {TARGET_HZ:g} {TARGET_HZ:g}", f"wrdata {files[kind]} {meters}"]
        lines += [f"alter {source} acmag=0" for source in sources]
    bench.run(f"{tag}_caps", deck(f"model block runs, capacitors, {temp:g} C", "model_caps.sp", code, temp,
                                  "\n".join(lines)))
    return files


def deck(title, circuit, code, temp, control):
    env = bench.environment()
    return "\n".join([
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {bench.ROOT / 'benches' / circuit}",
        f".temp {temp:g}",
        f".param code={code} sel=0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        control, ".endc", ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def run_model(image, name, stop, arguments):
    try:
        return icarus.run_model(image, name, stop, VCM, arguments)
    except icarus.ModelRunError as error:
        raise bench.BenchError(str(error)) from None


def record_after(time, values, start):
    """RECORD samples from the first one after start."""
    later = time > start
    if later.sum() < RECORD:
        raise MeasurementError(f"model record holds {later.sum()} samples after {start:g} s, {RECORD} needed")
    return values[later][:RECORD]


def model_notch_hz(image):
    stop = PULSE_AT - 0.05 + (RECORD + 1) / RATE_HZ
    time, vin, sample = run_model(image, "pulse", stop, {
        "stimulus": "pulse", "pulse_at": PULSE_AT, "pulse_width": PULSE_WIDTH, "pulse_amplitude": PULSE_AMPLITUDE})
    start = PULSE_AT - 0.05
    sweep = transfer_sweep(record_after(time, vin, start), record_after(time, sample, start), RATE_HZ,
                           PULSE_BAND)
    return notch_frequency_hz(sweep)


def model_sndr_db(image):
    time, _, sample = run_model(image, "tones", SETTLE + (RECORD + 1) / RATE_HZ, {
        "stimulus": "tones", "tone_hz": TONE_HZ, "tone_amplitude": AMPLITUDE, "hum_hz": HUM_HZ,
        "hum_amplitude": AMPLITUDE, "noise": 1, "seed": SEED})
    return sndr_db(record_after(time, sample, SETTLE), RATE_HZ, TONE_HZ, exclude_hz=[HUM_HZ])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fitted(code, temp):
    """Model parameters from the block runs at code and temp, compiled for Icarus."""
    parameters = fit_blocks(block_runs(code, temp), temp, TARGET_HZ)
    print(f"source: block runs on the transistors at {temp:g} C, code {code}, fitted for the model")
    bench.printed(f"fit_{temp:g}c_gm_ns", parameters.ota.gm * 1e9)
    bench.printed(f"fit_{temp:g}c_linear_range_mv", parameters.ota.linear_range * 1e3)
    bench.printed(f"fit_{temp:g}c_go_ps", parameters.ota.go * 1e12)
    bench.printed(f"fit_{temp:g}c_tau_us", parameters.ota.tau * 1e6)
    bench.printed(f"fit_{temp:g}c_c1_pf", parameters.caps.c1 * 1e12)
    bench.printed(f"fit_{temp:g}c_c2_pf", parameters.caps.c2 * 1e12)
    bench.printed(f"fit_{temp:g}c_cff_pf", parameters.caps.cff * 1e12)
    bench.printed(f"fit_{temp:g}c_buffer_pole_hz",
                  1 / (2 * math.pi * parameters.buffer.r_lowpass
                       * (parameters.buffer.c_lowpass + parameters.caps.csample)))
    folder = Path(bench.environment()["dir"]) / f"model_{temp:g}c"
    folder.mkdir(exist_ok=True)
    (folder / icarus.PARAMETERS).write_text(parameters.sv_text(f"fitted at {temp:g} C, code {code}"))
    try:
        return icarus.compile_model(folder)
    except icarus.ModelRunError as error:
        raise bench.BenchError(str(error)) from None


def body():
    temp = float(bench.environment()["temp"])
    trim = bench.trim_at_27c(sel=0)
    bench.printed("trim_code", trim.code)

    # Transistors and model meet at the corner's own temperature. At 27 C the
    # trim search's sweep of the chosen code is that run already.
    if temp == 27.0:
        f0_transistors = trim.f0_hz
    else:
        f0_transistors = notch_frequency_hz(bench.ac_sweep(f"corner_{temp:g}c_code{trim.code}", trim.code, 0))
    print(f"source: transistors, whole circuit AC at out, code {trim.code}, {temp:g} C")
    bench.printed("f0_transistors_hz", f0_transistors)

    model = fitted(trim.code, temp)
    print(f"source: real-number model in Icarus, fitted at {temp:g} C")
    f0_model = model_notch_hz(model)
    bench.printed("f0_model_hz", f0_model)
    bench.printed("f0_agree_pct", 100 * abs(f0_model / f0_transistors - 1))

    print(f"source: real-number model in Icarus, fitted at {temp:g} C, "
          f"{2e3 * AMPLITUDE:g} mVpp {TONE_HZ:g} Hz tone and {HUM_HZ:g} Hz interferer")
    bench.printed("sndr_db", model_sndr_db(model))


bench.main(body)
