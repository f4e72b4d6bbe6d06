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
# fixture.inc releases rst_n 20 us into a deck without a supply ramp
RESET_RELEASE = 20e-6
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


def mismatch_sample():
    """True in a run on a mismatch sample, where signoff sets a seed."""
    return bool(os.environ.get("SIGNOFF_SEED"))


def db(ratio):
    import math
    return 20 * math.log10(ratio)


def printed(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, params, control, temp=None, elements="", start=None, options=""):
    """A whole-circuit deck around the fixture, with the corner's header and cells.

    start names a .nodeset file for the operating point; without it the deck takes
    the fixture's few nodesets (benches/nodeset.inc)."""
    env = environment()
    lines = [f"* {title}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {ROOT}/cells/hoonel_biquad.spice",
             f".include {ROOT}/cells/hoonel.spice",
             f".include {ROOT}/benches/fixture.inc",
             f".include {start or ROOT / 'benches' / 'nodeset.inc'}"]
    if options:
        lines.append(f".option {options}")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [elements, ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def data_files(name, kinds):
    """Paths name_KIND.dat in the bench folder, old copies removed, so no stale file is read."""
    folder = Path(environment()["dir"])
    files = {kind: folder / f"{name}_{kind}.dat" for kind in kinds}
    for path in files.values():
        path.unlink(missing_ok=True)
    return files


def run(name, text):
    """Run a deck in the bench folder; any ngspice error stops the bench."""
    log, error = attempt(name, text)
    if error:
        raise BenchError(error)
    return log


def attempt(name, text):
    """Run a deck once; returns the log and the first error, or None."""
    folder = Path(environment()["dir"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        return log, f"ngspice failed on {name}: {first.group(0) if first else f'exit {done.returncode}'}; see {folder}/{name}.log"
    return log, None


# ------------------------------------------------------------------------------
# Operating point starts
# ------------------------------------------------------------------------------
# From the fixture's few nodesets, Newton runs into NaN on about half the tt
# mismatch samples (doc/notes/mismatch-operating-point.md). The same circuit with
# 1 GOhm from tbus to vss, so that the closed n2 gate carries 0.45 nA, converged on
# every sample tried. Each measured deck therefore starts from .nodeset lines on
# every node, taken from the operating point of that bled copy at the same corner,
# sample, code, setting and temperature. The bleed is in the starting deck only;
# no figure is read from it.

# Tried in turn, in every deck. The starting deck only gives the measured deck its
# starting point, which then converges by Newton in a few iterations, so it runs
# at looser tolerances: at ss, 1.08 V, code 25 the strict deck lost its start
# through every fallback where the loose one converged in 35 s, and on tt
# mismatch samples 1, 3 and 6 the loose decks converged in 32 to 38 s
# (scratch starting decks, doc/notes/sample-start-operating-point.md).
#
# The first attempt is source stepping alone, with gmin stepping and the
# transient fallback switched off by 'optran 1 0 1 0 0 0', on the KLU solver. It
# finds the start in 80 to 400 iterations at tt and fast_hot (4 to 5 s, most of
# it the netlist expansion) and lands within 12 uV of the gmin-stepped start.
# At ss, 1.08 V, 0 C it stalls with the supply a few mV above zero: there the
# default solver spent 300 to 400 s refactoring before it gave up, KLU fails in
# 5 to 9 s. After two failures in a run the starts go straight to gmin stepping
# on the default solver; a single failure on a tt sample (code 16 of sample 1,
# for example) no longer sends every later start of that run to gmin stepping
# (doc/notes/signoff-time.md).
SOURCE_STEPPING_FAILURES = 2
START_ATTEMPTS = (("optran 1 0 1 0 0 0", "klu"), ("", "noopiter"), ("", ""))
START_TOLERANCES = "reltol=1e-3 abstol=1e-12 vntol=1e-5"
MEASURED_OPTIONS = ("", "noopiter")
BLEED = "Rstart tbus vss 1g noisy=0"
# The settle timer's node t reaches a rail only through the timer devices in
# triode, so during gmin or source stepping it wandered, flipped the hold
# switches part way and lost the start: slow_cold at code 0 failed every
# attempt, and 1 MOhm to vdd still left code 25 in gmin stepping for minutes.
# The starting deck ties t to vdd, where the timer holds it at the operating
# point anyway; the measured deck has no tie.
TIMER_TIE = "Vtimer xdut.xsettle.t vdd 0"
NODE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
_starts = {}
_source_stepping_failures = 0


def bled_top():
    """cells/hoonel.spice with the starting bleed on tbus, written to the bench folder."""
    path = Path(environment()["dir"]) / "hoonel_start.spice"
    if not path.exists():
        text = (ROOT / "cells" / "hoonel.spice").read_text()
        if text.count(".ends hoonel\n") != 1:
            raise BenchError("cells/hoonel.spice has no single '.ends hoonel' line for the starting bleed")
        path.write_text(text.replace(".ends hoonel\n", f"{BLEED}\n.ends hoonel\n"))
    return path


def node_voltages(path):
    """Node voltages from 'print all', device-internal nodes and branches left out."""
    found = {}
    text = path.read_text() if path.exists() else ""
    for line in text.splitlines():
        if not line.strip():
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line in {path}: {line!r}")
        if "#" not in match.group(1):
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError(f"no node voltages in {path}")
    return found


def start_point(code, sel, temp=None):
    """.nodeset file for a deck at code, sel and temp (the corner's temperature if None)."""
    key = (int(code), int(sel), float(environment()["temp"] if temp is None else temp))
    if key in _starts:
        return _starts[key]
    folder = Path(environment()["dir"])
    tag = f"start_c{key[0]}_s{key[1]}_t{key[2]:g}"
    dump = folder / f"{tag}.txt"
    errors = []
    global _source_stepping_failures
    for number, (command, options) in enumerate(START_ATTEMPTS):
        if number == 0 and _source_stepping_failures >= SOURCE_STEPPING_FAILURES:
            continue
        dump.unlink(missing_ok=True)
        text = deck(tag, {"code": key[0], "sel": key[1]}, f"{command}\nop\nset width=400\nprint all > {dump}".strip(),
                    key[2], f"Vsig src cm dc 0\n{TIMER_TIE}", options=f"{options} {START_TOLERANCES}".strip())
        top = f".include {ROOT}/cells/hoonel.spice\n"
        if top not in text:
            raise BenchError(f"starting deck {tag} has no '{top.strip()}' line to swap for the bled copy")
        text = text.replace(top, f".include {bled_top()}\n")
        log, error = attempt(f"{tag}_try{number}", text)
        if error is None:
            path = folder / f"{tag}.inc"
            path.write_text("".join(f".nodeset v({node})={value:.7g}\n" for node, value in node_voltages(dump).items()))
            _starts[key] = path
            return path
        errors.append(error)
        if number == 0:
            _source_stepping_failures += 1
    raise BenchError(f"no operating point start at code {key[0]}, sel60 {key[1]}, {key[2]:g} C: " + " | ".join(errors))


def run_from_start(name, params, control, temp=None, elements=""):
    """A measured deck from its computed start; once more with noopiter if Newton fails."""
    start = start_point(params["code"], params["sel"], temp)
    log, error = attempt(name, deck(name, params, control, temp, elements, start))
    if error is None:
        return log
    return run(f"{name}_{MEASURED_OPTIONS[1]}", deck(name, params, control, temp, elements, start, MEASURED_OPTIONS[1]))


def ac_sweep(name, code, sel, node="out", temp=None, sweep=AC_SWEEP, source="ac 1", extra="", elements=""):
    """One AC sweep of the whole circuit in the NORMAL view, read back as a Sweep."""
    folder = Path(environment()["dir"])
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    stimulus = f"Vsig src cm dc 0 {source}\n{elements}"
    control = f"op\nac {sweep}\nwrdata {data} v({node})"
    run_from_start(name, {"code": code, "sel": sel, **extra_params(extra)}, control, temp, stimulus)
    return Sweep.from_wrdata(data, f"v({node})")


def step_guard(starts, span, step, name="guard"):
    """Unconnected PWL source with a corner every step over span after each start.

    Its corners are breakpoints, so ngspice cannot step across a fast edge of the
    controller's pins and settle a partly open latch on the wrong side
    (doc/notes/views-strobe-edge.md, doc/notes/func-reset-edge.md)."""
    count = int(round(span / step))
    corners = [0.0] + sorted(start + step * number for start in starts for number in range(count + 1))
    points = [f"{time:.9g} {1e-3 * (number % 2):g}" for number, time in enumerate(corners)]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return f"V{name} {name} 0 PWL(\n+ " + "\n+ ".join(lines) + ")"


def reset_guard():
    """2 ns steps across the fixture's reset release, where 'timestep too small'
    stopped the func and views decks at slow_cold (doc/notes/func-reset-edge.md)."""
    return step_guard([RESET_RELEASE - 50e-9], span=150e-9, step=2e-9, name="resetguard")


def extra_params(extra):
    return dict(item.split("=") for item in extra.split()) if extra else {}


def node_sweep(name, code, sel, nodes, temp=None, sweep=AC_SWEEP, stimulus="Vsig src cm dc 0 ac 1"):
    """Complex responses of several nodes from one AC run."""
    folder = Path(environment()["dir"])
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    vectors = " ".join(f"v({node})" for node in nodes)
    control = f"op\nac {sweep}\nwrdata {data} {vectors}"
    run_from_start(name, {"code": code, "sel": sel}, control, temp, stimulus)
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
