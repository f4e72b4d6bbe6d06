# ==============================================================================
# views.py    test-mode views stepped through the sampler
# ==============================================================================

import numpy as np

import hoonel_bench as bench
from hoonel_tester import (NODES, VIEWS, break_before_make, end_of_track_samples, read_views, replica_share,
                           switch_drive, view_errors, view_windows, window_means, worst)

# stimulus
# vin steps 30 mV above vcm and then ramps at 8 mV/ms. In a linear Q = 2 model,
# vin - n2, n2 - nbp and vin - nbp all stay about 5 mV or more at every sample from
# 1.5 to 5.5 ms for f0 from 35 to 110 Hz. A step alone holds that only up to
# 75 Hz, because the band-pass ringing takes n2 back to vin within a period.
STEP_AT = 0.1e-3
STEP_RISE = 10e-6
STEP = 30e-3
SLOPE = 8.0

# strobe, one view a sampler period
# The fixture's strobe repeats, so the record stops before the fifth rising edge
# at 5.7 ms.
STROBE_AT = 1.7e-3
STROBE_HIGH = 0.2e-3
STROBE_PERIOD = 1e-3
STROBE_EDGE = 1e-6
EDGES = STROBE_AT + STROBE_PERIOD * np.arange(len(VIEWS) - 1)
SETTLE = 0.5e-3
STOP = 5.6e-3

# step guard
# Larger steps across the fixture's 1 us strobe edges let the view ring of
# hoonel_ctrl settle in the wrong state or stop with 'timestep too small'
# (doc/notes/views-strobe-edge.md). The corners of an unconnected source hold
# the step to 50 ns there.
GUARD_STEP = 50e-9

SWITCHES = ("n2", "vin", "nbp", "irep")
VECTORS = {"samp": "v(samp)", "vin": "v(vin)", "n2": "v(xdut.n2)", "nbp": "v(xdut.nbp)", "iatb": "i(vatb)",
           "vdd": "v(vdd)",
           **{f"en_{switch}": f"v(xdut.en_{switch})" for switch in SWITCHES},
           **{f"en_{switch}_b": f"v(xdut.xmux.en_{switch}_b)" for switch in SWITCHES}}


def body():
    data = bench.data_files("views", ("tran",))["tran"]
    # trtol 1, because the flops of hoonel_ctrl flip between time points at the
    # default of 7 (doc/notes/ctrl-transient-tolerances.md)
    ramp_end = STEP + SLOPE * (STOP - STEP_AT - STEP_RISE)
    elements = "\n".join([f"Vsig src cm dc 0 PWL(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_RISE:g} {STEP:g} {STOP:g} {ramp_end:g})",
                          bench.step_guard(np.concatenate([EDGES, EDGES + STROBE_EDGE + STROBE_HIGH]),
                                           STROBE_EDGE, GUARD_STEP),
                          bench.reset_guard(),
                          ".option trtol=1"])
    names = " ".join(VECTORS.values())
    control = f"save {names}\ntran 20u {STOP:g} 0 50u\nwrdata {data} {names}"
    params = {"code": bench.NOMINAL_CODE, "sel": 0, "reset_hold": 0,
              "strobe_at": f"{STROBE_AT:g}", "strobe_high": f"{STROBE_HIGH:g}", "strobe_period": f"{STROBE_PERIOD:g}"}
    bench.run_from_start("views", params, control, elements=elements)

    t, record = read_views(data, VECTORS)
    windows = view_windows(EDGES, STROBE_HIGH, SETTLE, STEP_AT + SETTLE, STOP)

    # views at the sampler
    ts, vs = end_of_track_samples(t, record["samp"])
    nodes = {node: np.interp(ts, t, record[node]) for node in NODES}
    found = view_errors(ts, vs, nodes, windows)
    for view, (error, wrong) in found.items():
        bench.printed(f"view_{view}_err_mv", error * 1e3)
        bench.printed(f"view_{view}_wrong_mv", wrong * 1e3)
    bench.printed("view_err_mv", worst({view: error for view, (error, _) in found.items()})[1] * 1e3)
    margins = {view: wrong - error for view, (error, wrong) in found.items()}
    bench.printed("view_discrimination_mv", worst(margins, largest=False)[1] * 1e3)

    # replica current at atb, into the tester's source
    means = window_means(t, record["iatb"], windows)
    replica, other, ratio = replica_share(means)
    bench.printed("irep_replica_na", replica * 1e9)
    bench.printed("irep_other_max_na", other * 1e9)
    bench.printed("irep_ratio", ratio)

    # break before make on the mapped controller
    drives = {switch: switch_drive(record[f"en_{switch}"], record[f"en_{switch}_b"], record["vdd"])
              for switch in SWITCHES}
    bench.printed("bbm_gap_ns", break_before_make(t, drives, EDGES) * 1e9)


bench.main(body)
