# ==============================================================================
# func.py    whole-circuit transient: tone and mains interferer at the sampler
# ==============================================================================

from pathlib import Path

import hoonel_bench as bench
from hoonel_tester import end_of_track_samples, hum_rejection_db, read_wrdata

TONE_HZ = 10.0
HUM_HZ = 50.0
AMPLITUDE = 10e-3
# The window opens 60 ms (4.7 ring-down time constants of the Q = 2 notch) after
# the tones start, when their start-up transient lies 40 dB under the input.
STOP = 0.16
WINDOW = (0.06, 0.16)
# The sampler holds and resets from 50 ms, ten periods before the window opens.
# Until then it tracks out through its closed switch, the same load without the
# four edges a period that take four fifths of the time points.
SAMPLE_FROM = 0.05
# On a 20 ms record reltol 1e-3 moved no end-of-track sample by more than 1 uV
# from reltol 3e-4 (itself within 2 uV of the sign-off's 1e-4) and took a sixth
# fewer time points. A looser trtol (14) saved another tenth but stopped the
# start-up deck at the reset edge.
OPTIONS = ".option reltol=1e-3"


def body():
    result = bench.trim_at_27c(sel=0)
    bench.printed("trim_code", result.code)

    data = Path(bench.environment()["dir"]) / "func.dat"
    data.unlink(missing_ok=True)
    stimulus = (f"Vsig src mid dc 0 SIN(0 {AMPLITUDE} {TONE_HZ})\n"
                f"Vhum mid cm dc 0 SIN(0 {AMPLITUDE} {HUM_HZ})\n{OPTIONS}\n"
                f"{bench.reset_guard()}")

    # from the operating point, sampler tracking until SAMPLE_FROM, reset released at 20 us
    control = f"save v(samp) v(xdut.en_n2) v(xdut.en_vin)\ntran 20u {STOP} 0 50u\nwrdata {data} v(samp) v(xdut.en_n2) v(xdut.en_vin)"
    bench.run_from_start("func", {"code": result.code, "sel": 0, "reset_hold": 0, "sample_from": SAMPLE_FROM},
                         control, elements=stimulus)

    time, vectors = read_wrdata(data, ["v(samp)", "v(xdut.en_n2)", "v(xdut.en_vin)"])

    # the controller must hold NORMAL once reset is released
    settled = time > 50e-6
    bench.printed("en_n2_min_v", vectors["v(xdut.en_n2)"][settled].min())
    bench.printed("en_vin_max_v", vectors["v(xdut.en_vin)"][settled].max())
    ts, vs = end_of_track_samples(time, vectors["v(samp)"])
    bench.printed("samples", len(ts))
    bench.printed("hum_rejection_db", hum_rejection_db(ts, vs, TONE_HZ, HUM_HZ, tone_in=AMPLITUDE,
                                                       hum_in=AMPLITUDE, window=WINDOW))


bench.main(body)
