# ==============================================================================
# startup_post.py    settling time from end-of-track samples
# ==============================================================================

import os
from pathlib import Path

import numpy as np

import hoonel_bench as bench
from hoonel_tester import end_of_track_samples, read_wrdata, settle_time


# power-on reset released 20 us after the 100 us ramp, 10 ns edge
RESET_RELEASE = 120e-6


def body():
    time, vectors = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat",
                                ["v(samp)", "v(xdut.en_n2)", "v(xdut.xsettle.settle)"])
    ts, vs = end_of_track_samples(time, vectors["v(samp)"])
    bench.printed("settle_ms", 1e3 * settle_time(ts, vs, tol=2e-3))
    bench.printed("final_v", vs[-1])

    # the integrator hold must start with the supply and end inside the record
    held = vectors["v(xdut.xsettle.settle)"] > 0.5 * float(os.environ["SIGNOFF_VDD"])
    if not held.any() or held[-1]:
        raise bench.BenchError("the integrator hold did not start, or has not ended by the end of the record")
    bench.printed("hold_ms", 1e3 * time[np.nonzero(held)[0][-1] + 1])

    # A controller that leaves reset in no view lets out drift to a level of
    # its own, which still settles
    bench.printed("en_n2_min_v", vectors["v(xdut.en_n2)"][time > RESET_RELEASE + 30e-6].min())


bench.main(body)
