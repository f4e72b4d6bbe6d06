# ==============================================================================
# startup_order_post.py    hold and settling for each order of iref
# ==============================================================================

import os
from pathlib import Path

import numpy as np

import hoonel_bench as bench
from hoonel_tester import MeasurementError, end_of_track_samples, read_wrdata, settle_time


VECTORS = ["v(samp)", "v(out)", "v(vin)", "v(xdut.n2)", "v(xdut.xsettle.settle)", "v(xdut.en_n2)"]
# power-on reset released 20 us after the 100 us ramp
RESET_RELEASE = 120e-6


def body():
    # iref_on and iref_at as the fixture defaults them
    iref_on = float(os.environ.get("SIGNOFF_IREF_ON", "1")) != 0
    arrival = max(float(os.environ.get("SIGNOFF_IREF_AT", "0")), 0.0)
    time, vectors = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup_order.dat", VECTORS)

    # hold
    held = vectors["v(xdut.xsettle.settle)"] > 0.5 * float(os.environ["SIGNOFF_VDD"])
    if not held.any():
        raise bench.BenchError("the integrator hold did not start with the supply")
    first = np.nonzero(held)[0][0]
    if iref_on:
        if held[-1]:
            raise bench.BenchError("iref is on, and the hold has not ended by the end of the record")
        end = time[np.nonzero(held)[0][-1] + 1]
        if end < arrival:
            raise bench.BenchError(f"the hold ended at {1e3 * end:.3f} ms, before iref arrived")
        bench.printed("hold_ms", 1e3 * end)
        bench.printed("hold_after_iref_ms", 1e3 * (end - arrival))
    elif not held[first:].all():
        raise bench.BenchError("iref is absent, and the hold ended at "
                               f"{1e3 * time[first + np.nonzero(~held[first:])[0][0]]:.3f} ms")
    bench.printed("hold_ended", float(not held[-1]))

    # settling
    # With iref absent out need not settle, so a record that never settles is
    # printed as settled = 0 there and fails only where iref is on.
    ts, vs = end_of_track_samples(time, vectors["v(samp)"])
    try:
        settled = settle_time(ts, vs, tol=2e-3)
    except MeasurementError:
        if iref_on:
            raise
        settled = None
    bench.printed("settled", float(settled is not None))
    if settled is not None:
        bench.printed("settle_ms", 1e3 * settled)
    if iref_on:
        bench.printed("settle_after_iref_ms", 1e3 * (settled - arrival))
    bench.printed("final_v", vs[-1])

    # out and n2 against vin at the last end of track
    # Read out at an end of track, because at each start of track out shares
    # its charge with the sampler's capacitor, just reset to vss.
    vin, out, n2 = (np.interp(ts[-1], time, vectors[name]) for name in ("v(vin)", "v(out)", "v(xdut.n2)"))
    bench.printed("vin_v", vin)
    bench.printed("out_vin_mv", 1e3 * (out - vin))
    bench.printed("n2_vin_mv", 1e3 * (n2 - vin))

    # n2 view on the test bus after the reset release
    bench.printed("en_n2_min_v", vectors["v(xdut.en_n2)"][time > RESET_RELEASE + 30e-6].min())


bench.main(body)
