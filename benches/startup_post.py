# ==============================================================================
# startup_post.py    settling time from end-of-track samples
# ==============================================================================

import os
from pathlib import Path

import hoonel_bench as bench
from hoonel_tester import end_of_track_samples, read_wrdata, settle_time


def body():
    time, vectors = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat", ["v(samp)"])
    ts, vs = end_of_track_samples(time, vectors["v(samp)"])
    bench.printed("settle_ms", 1e3 * settle_time(ts, vs, tol=2e-3))
    bench.printed("final_v", vs[-1])


bench.main(body)
