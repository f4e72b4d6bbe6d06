# ==============================================================================
# psrr.py    supply and vcm rejection at the trimmed code
# ==============================================================================

import hoonel_bench as bench
from hoonel_tester import Sweep, gain_at, read_wrdata

SWEEP = "dec 40 1 200k"


def responses(name, code, sel):
    """Signal, vdd and vcm transfers to out from one deck, one source at a time."""
    files = bench.data_files(name, ("signal", "vdd", "vcm"))
    control = "\n".join([
        "op",
        f"ac {SWEEP}", f"wrdata {files['signal']} v(out)",
        "alter vsig ac = 0", "alter vdd ac = 1",
        f"ac {SWEEP}", f"wrdata {files['vdd']} v(out)",
        "alter vdd ac = 0", "alter vcm ac = 1",
        f"ac {SWEEP}", f"wrdata {files['vcm']} v(out)"])
    bench.run_from_start(name, {"code": code, "sel": sel}, control, elements="Vsig src cm dc 0 ac 1")
    found = {}
    for source, path in files.items():
        freq, vectors = read_wrdata(path, ["v(out)"])
        found[source] = Sweep(freq, vectors["v(out)"])
    return found


def rejection_db(signal, other, freq_hz):
    return bench.db(gain_at(signal, 1.0) / gain_at(other, freq_hz))


def body():
    code = bench.trim_at_27c(sel=0).code
    bench.printed("trim_code", code)

    at50 = responses("psrr50", code, 0)
    bench.printed("psrr_50_db", rejection_db(at50["signal"], at50["vdd"], 50.0))
    bench.printed("psrr_100k_db", rejection_db(at50["signal"], at50["vdd"], 1e5))
    bench.printed("vcm_50_db", rejection_db(at50["signal"], at50["vcm"], 50.0))

    at60 = responses("psrr60", code, 1)
    bench.printed("psrr_60_db", rejection_db(at60["signal"], at60["vdd"], 60.0))
    bench.printed("vcm_60_db", rejection_db(at60["signal"], at60["vcm"], 60.0))


bench.main(body)
