# ==============================================================================
# icarus.py    compile and run the real-number model
# ==============================================================================

import subprocess
from pathlib import Path

from hoonel_tester import read_wrdata

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "hoonel_model.sv", MODEL / "hoonel_model_tb.sv"]
PARAMETERS = "hoonel_model_parameters.svh"


class ModelRunError(RuntimeError):
    pass


def compile_model(folder):
    """model.vvp in folder, built against the parameter file in that folder."""
    folder = Path(folder).resolve()
    if not (folder / PARAMETERS).is_file():
        raise ModelRunError(f"no {PARAMETERS} in {folder}")
    image = folder / "model.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise ModelRunError(f"iverilog failed on the model; see {folder}/compile.log")
    return image


def run_model(image, name, stop, vcm, arguments):
    """One run of the model; returns time, vin and the sampler value at every end of track."""
    image = Path(image).resolve()
    folder = image.parent
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    plusargs = [f"+out={record}", f"+stop={stop:g}", f"+vcm={vcm:g}",
                *(f"+{key}={value}" for key, value in arguments.items())]
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelRunError(f"model run {name} failed; see {folder}/{name}.log")
    time, vectors = read_wrdata(record, ["vin", "sample"])
    return time, vectors["vin"], vectors["sample"]
