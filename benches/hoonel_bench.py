# ==============================================================================
# hoonel_bench.py    deck assembly and ngspice runs for command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tester"))

from hoonel_tester import MeasurementError, Sweep, read_wrdata  # noqa: E402

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|could not find|failed!", re.I | re.M)
TARGET_HZ = {0: 50.0, 1: 60.0}
NOMINAL_CODE = 15
AC_SWEEP = "dec 100 0.5 300"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    """The files that signoff hands a command bench."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "temp")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def db(ratio):
    import math
    return 20 * math.log10(ratio)


def printed(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, params, control, temp=None, elements=""):
    """A whole-circuit deck around the fixture, with the corner's header and cells."""
    env = environment()
    lines = [f"* {title}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {ROOT}/cells/hoonel_biquad.spice",
             f".include {ROOT}/cells/hoonel.spice",
             f".include {ROOT}/benches/fixture.inc"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [elements, ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, text):
    """Run a deck in the bench folder; any ngspice error stops the bench."""
    folder = Path(environment()["dir"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        raise BenchError(f"ngspice failed on {name}: {first.group(0) if first else f'exit {done.returncode}'}; see {folder}/{name}.log")
    return log


def ac_sweep(name, code, sel, node="out", temp=None, sweep=AC_SWEEP, source="ac 1", extra="", elements=""):
    """One AC sweep of the whole circuit in the NORMAL view, read back as a Sweep."""
    folder = Path(environment()["dir"])
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    stimulus = f"Vsig src cm dc 0 {source}\n{elements}"
    control = f"op\nac {sweep}\nwrdata {data} v({node})"
    run(name, deck(name, {"code": code, "sel": sel, **extra_params(extra)}, control, temp, stimulus))
    return Sweep.from_wrdata(data, f"v({node})")


def extra_params(extra):
    return dict(item.split("=") for item in extra.split()) if extra else {}


def node_sweep(name, code, sel, nodes, temp=None, sweep=AC_SWEEP, stimulus="Vsig src cm dc 0 ac 1"):
    """Complex responses of several nodes from one AC run."""
    folder = Path(environment()["dir"])
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    vectors = " ".join(f"v({node})" for node in nodes)
    control = f"op\nac {sweep}\nwrdata {data} {vectors}"
    run(name, deck(name, {"code": code, "sel": sel}, control, temp, stimulus))
    freq, found = read_wrdata(data, [f"v({node})" for node in nodes])
    return {node: Sweep(freq, found[f"v({node})"]) for node in nodes}


def trim_at_27c(sel=0):
    """Trim search on the notch at out, at 27 C on the corner's process and supply."""
    from hoonel_tester import trim_search
    counter = iter(range(1000))
    return trim_search(lambda code: ac_sweep(f"trim{next(counter):02d}_code{code}", code, sel, temp=27),
                       TARGET_HZ[sel], kind="notch", nominal=NOMINAL_CODE)


def main(body):
    """Run a bench body; a failed simulation or measurement exits non-zero."""
    try:
        body()
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
