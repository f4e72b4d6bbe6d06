# ==============================================================================
# trim.py    trim search at 27 C, then notch figures at the corner
# ==============================================================================

import hoonel_bench as bench
from hoonel_tester import bandpass_peak_hz, notch_depth_db, notch_frequency_hz, passband_dev_db


def body():
    result = bench.trim_at_27c(sel=0)
    bench.printed("trim_code", result.code)
    bench.printed("trim_sweeps", result.sweeps)
    bench.printed("trim_monotonic", int(result.monotonic))

    # untrimmed error and trim range at 27 C
    # No row judges these on a mismatch sample, and each new code or setting
    # costs a starting operating point of its own, so samples leave them out.
    if not bench.mismatch_sample():
        untrimmed_and_range()

    # trimmed, at the corner's temperature
    for sel, target in bench.TARGET_HZ.items():
        responses = bench.node_sweep(f"trimmed_{target:.0f}", result.code, sel, ["out", "xdut.nbp"])
        notch = responses["out"]
        f0 = notch_frequency_hz(notch)
        bench.printed(f"f0_{target:.0f}_hz", f0)
        bench.printed(f"f0_err_{target:.0f}_pct", abs(100 * (f0 / target - 1)))
        bench.printed(f"depth_{target:.0f}_db", notch_depth_db(notch))
        bench.printed(f"bp_offset_{target:.0f}_pct", 100 * (bandpass_peak_hz(responses["xdut.nbp"]) / f0 - 1))
        if sel == 0:
            bench.printed("passband_dev_db", passband_dev_db(notch))


def untrimmed_and_range():
    nominal = {}
    for sel, target in bench.TARGET_HZ.items():
        sweep = bench.ac_sweep(f"untrimmed_{target:.0f}", bench.NOMINAL_CODE, sel, temp=27)
        nominal[sel] = notch_frequency_hz(sweep)
        bench.printed(f"f0_untrimmed_{target:.0f}_pct", 100 * (nominal[sel] / target - 1))
    for code, side in ((0, "low"), (31, "high")):
        f0 = notch_frequency_hz(bench.ac_sweep(f"range_code{code}", code, 0, temp=27))
        bench.printed(f"f0_code{code}_50_hz", f0)
        bench.printed(f"trim_span_{side}", f0 / nominal[0])


bench.main(body)
