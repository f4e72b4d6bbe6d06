# ==============================================================================
# ota_op.py    folding-node offsets of one loop OTA
# ==============================================================================

from pathlib import Path

import hoonel_bench as bench

OTA = "xdut.xbq.xg1a"
FIGURES = {"ota_nx_na_mv": ("nx", "na"), "ota_ny_nb_mv": ("ny", "nb")}


def body():
    dump = Path(bench.environment()["dir"]) / "ota_op.txt"
    dump.unlink(missing_ok=True)
    lets = [f"let {name} = 1e3*abs(v({OTA}.{fold}) - v({OTA}.{diode}))" for name, (fold, diode) in FIGURES.items()]
    control = "\n".join(["op", *lets, f"print {' '.join(FIGURES)} > {dump}"])
    bench.run_from_start("ota_op", {"code": bench.NOMINAL_CODE, "sel": 0}, control, elements="Vsig src cm dc 0")

    # node_voltages reads 'name = value' lines and fails on a missing or garbled dump
    found = bench.node_voltages(dump)
    for name in FIGURES:
        if name not in found:
            raise bench.BenchError(f"{name} missing from {dump}")
        bench.printed(name, found[name])


bench.main(body)
