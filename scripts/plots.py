#!/usr/bin/env python3
# ==============================================================================
# plots.py    generates the datasheet PNGs in doc/plots
# ==============================================================================

import argparse
import io
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tester"))

from hoonel_tester import MeasurementError, Sweep, end_of_track_samples, gain_at, read_wrdata  # noqa: E402
from results_table import RunError, bench_source  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#1f4e9c", "slow_cold": "#2a9d8f", "fast_hot": "#c0392b"}
SETTINGS = (50, 60)
DRAWN_CELLS = ("hoonel_ota", "hoonel_caps")
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
DPI = 120


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def printed(folder):
    """The name = value lines that a command bench printed into command.log."""
    path = folder / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror or error})") from error
    values = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: {line!r} holds no number") from None
    return values


def figure(values, name, folder):
    if name not in values:
        raise PlotError(f"{folder / 'command.log'}: no figure {name}")
    return values[name]


def netlist_source(run, bench):
    try:
        source = bench_source(run, bench)
    except RunError as error:
        raise PlotError(str(error)) from error
    return source.replace("extracted core", "extracted core (hoonel_ota, hoonel_caps), other blocks schematic")


def sweep(path, name="v(out)"):
    try:
        return Sweep.from_wrdata(path, name)
    except MeasurementError as error:
        raise PlotError(str(error)) from error


def limit(limits, row, bound):
    for entry in limits.get("spec", []):
        if entry.get("name") == row:
            if bound not in entry:
                raise PlotError(f"row {row} has no {bound} limit")
            return float(entry[bound])
    raise PlotError(f"no row {row} in the limits")


# ------------------------------------------------------------------------------
# Data of each plot
# ------------------------------------------------------------------------------

def notch_data(run):
    data = {}
    for corner in CORNERS:
        folder = corner_folder(run, "trim", corner)
        values = printed(folder)
        for target in SETTINGS:
            response = sweep(folder / f"trimmed_{target}.dat")
            reference = gain_at(response, 1.0)
            data[corner, target] = {
                "freq": response.freq,
                "gain_db": 20 * np.log10(response.magnitude / reference),
                "code": int(figure(values, "trim_code", folder)),
                "f0": figure(values, f"f0_{target}_hz", folder),
                "depth": figure(values, f"depth_{target}_db", folder),
            }
    return data, netlist_source(run, "trim")


def stimulus(deck, name):
    """Peak amplitude and frequency of a SIN source of the func deck."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise PlotError(f"{deck}: cannot read ({error.strerror or error})") from error
    match = re.search(rf"^{name}\s.*SIN\(\s*0\s+(\S+)\s+(\S+)\s*\)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PlotError(f"{deck}: no SIN source {name}")
    return float(match[1]), float(match[2])


def transient_data(run):
    data = {}
    for corner in CORNERS:
        folder = corner_folder(run, "func", corner)
        values = printed(folder)
        try:
            time, vectors = read_wrdata(folder / "func.dat", ["v(samp)"])
            times, samples = end_of_track_samples(time, vectors["v(samp)"])
        except MeasurementError as error:
            raise PlotError(str(error)) from error
        data[corner] = {
            "time": time,
            "samp": vectors["v(samp)"],
            "times": times,
            "samples": samples,
            "code": int(figure(values, "trim_code", folder)),
            "rejection": figure(values, "hum_rejection_db", folder),
            "tone": stimulus(folder / "func.sp", "Vsig"),
            "hum": stimulus(folder / "func.sp", "Vhum"),
        }
    return data, netlist_source(run, "func")


def noise_data(run):
    data = {}
    for corner in CORNERS:
        folder = corner_folder(run, "noise", corner)
        values = printed(folder)
        for target in SETTINGS:
            try:
                freq, vectors = read_wrdata(folder / f"noise{target}_noise.dat", ["onoise_spectrum"])
            except MeasurementError as error:
                raise PlotError(str(error)) from error
            data[corner, target] = {
                "freq": freq,
                "density": vectors["onoise_spectrum"],
                "noise": figure(values, f"noise_{target}_uv", folder),
            }
    return data, netlist_source(run, "noise")


def rejection_data(run):
    data = {}
    for corner in CORNERS:
        folder = corner_folder(run, "psrr", corner)
        values = printed(folder)
        for target in SETTINGS:
            signal = sweep(folder / f"psrr{target}_signal.dat")
            reference = gain_at(signal, 1.0)
            entry = {"psrr": figure(values, f"psrr_{target}_db", folder)}
            for source in ("vdd", "vcm"):
                response = sweep(folder / f"psrr{target}_{source}.dat")
                if response.freq.shape != signal.freq.shape or np.any(response.freq != signal.freq):
                    raise PlotError(f"{folder}: psrr{target}_{source}.dat and the signal sweep differ in frequency")
                if np.any(response.magnitude == 0):
                    raise PlotError(f"{folder}: psrr{target}_{source}.dat holds a zero response")
                entry[source] = (response.freq, 20 * np.log10(reference / response.magnitude))
            data[corner, target] = entry
    return data, netlist_source(run, "psrr")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(fig, path, title):
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)

    # a palette of 128 colours keeps every PNG well under 100 kB
    picture = Image.open(buffer).convert("RGB").quantize(colors=128)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", title)
    text.add_text("Software", "scripts/plots.py")
    picture.save(path, optimize=True, pnginfo=text)
    print(f"plots.py: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_notch(data, source, label, out):
    fig, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True, layout="constrained")
    for axis, target in zip(axes, SETTINGS):
        for corner in CORNERS:
            entry = data[corner, target]
            axis.semilogx(entry["freq"], entry["gain_db"], color=COLOURS[corner], linewidth=1.2,
                          label=f"{corner}, code {entry['code']}: {entry['f0']:.2f} Hz, "
                                f"{entry['depth']:.1f} dB deep")
        axis.set_title(f"{target} Hz setting")
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(0.5, 300)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="lower left", fontsize=8)
    axes[0].set_ylabel("gain over the 1 Hz gain (dB)")
    title = f"Trimmed notch at out, {label}\n{source}"
    fig.suptitle(title, fontsize=10)
    save(fig, out / "notch.png", title)


def plot_transient(data, source, label, out):
    tone_amplitude, tone_freq = data["tt"]["tone"]
    hum_amplitude, hum_freq = data["tt"]["hum"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(10, 6.4), height_ratios=(3, 2), layout="constrained")
    for corner in CORNERS:
        entry = data[corner]
        top.plot(1e3 * entry["times"], 1e3 * entry["samples"], color=COLOURS[corner], linewidth=1,
                 marker=".", markersize=3,
                 label=f"{corner}, code {entry['code']}: tone over interferer {entry['rejection']:.1f} dB")
    top.set_xlabel("time (ms)")
    top.set_ylabel("v(samp) at end of track (mV)")
    top.set_xlim(0, 1e3 * data["tt"]["time"][-1])
    top.grid(True, alpha=0.3)
    top.legend(loc="lower left", fontsize=8)

    # two sampler periods of the raw record at tt
    entry = data["tt"]
    start = entry["times"][len(entry["times"]) // 2] - 1e-3
    window = (entry["time"] >= start) & (entry["time"] <= start + 2e-3)
    bottom.plot(1e3 * entry["time"][window], 1e3 * entry["samp"][window], color=COLOURS["tt"], linewidth=1)
    marks = (entry["times"] >= start) & (entry["times"] <= start + 2e-3)
    bottom.plot(1e3 * entry["times"][marks], 1e3 * entry["samples"][marks], "o", color="black",
                markersize=4, label="end of track")
    bottom.set_xlabel("time (ms)")
    bottom.set_ylabel("v(samp), tt (mV)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="center right", fontsize=8)

    title = (f"Whole circuit in transient at the ADC sampler, {label}\n"
             f"{1e3 * tone_amplitude:g} mV {tone_freq:g} Hz tone and {1e3 * hum_amplitude:g} mV "
             f"{hum_freq:g} Hz interferer (peak), {source}")
    fig.suptitle(title, fontsize=10)
    save(fig, out / "transient.png", title)


def plot_noise(data, source, label, out):
    fig, axis = plt.subplots(figsize=(10, 4.6), layout="constrained")
    for corner in CORNERS:
        for target, style in ((50, "-"), (60, ":")):
            entry = data[corner, target]
            axis.loglog(entry["freq"], 1e9 * entry["density"], style, color=COLOURS[corner], linewidth=1.2,
                        label=f"{corner}, {target} Hz setting: {entry['noise']:.1f} uVrms")
    axis.axvspan(0.5, 250, color="0.9", zorder=0, label="0.5 to 250 Hz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/rtHz)")
    axis.set_xlim(data["tt", 50]["freq"][0], data["tt", 50]["freq"][-1])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8, ncol=2, title="folded 0.5 to 250 Hz noise over the 1 Hz gain",
                title_fontsize=8)
    title = f"Output noise density at out from .noise, ADC sampler attached, {label}\n{source}"
    fig.suptitle(title, fontsize=10)
    save(fig, out / "noise.png", title)


def plot_rejection(data, source, label, limits, out):
    fig, axes = plt.subplots(1, 2, figsize=(10, 4.4), layout="constrained")
    for axis, kind in zip(axes, ("vdd", "vcm")):
        for corner in CORNERS:
            for target, style in ((50, "-"), (60, ":")):
                freq, rejection = data[corner, target][kind]
                text = f"{corner}, {target} Hz setting"
                if kind == "vdd":
                    text += f": {data[corner, target]['psrr']:.1f} dB at {target} Hz"
                axis.semilogx(freq, rejection, style, color=COLOURS[corner], linewidth=1.2, label=text)
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(freq[0], freq[-1])
        axis.grid(True, which="both", alpha=0.3)
    axes[0].axhline(limit(limits, "psrr_50_corners", "min"), color="black", linestyle="--", linewidth=0.8,
                    label="limit at 50 and 60 Hz")
    axes[0].set_ylabel("1 Hz signal gain over vdd-to-out gain (dB)")
    axes[0].set_title("supply (vdd)")
    axes[0].legend(loc="lower right", fontsize=7)
    axes[1].set_ylabel("1 Hz signal gain over vcm-to-out gain (dB)")
    axes[1].set_title("reference (vcm)")
    axes[1].legend(loc="upper left", fontsize=7)
    title = f"Supply and vcm rejection at out, trimmed code, {label}\n{source}"
    fig.suptitle(title, fontsize=10)
    save(fig, out / "rejection.png", title)


def render(path, layers, pixels):
    """The top cell of a GDS as RGB pixels, the drawn box with a margin and the cell box in um."""
    import klayout.db as kdb
    import klayout.lay as lay

    if not path.is_file():
        raise PlotError(f"{path}: no GDS, run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(path), True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise PlotError(f"{path}: no single drawn top cell")
    view.load_layer_props(str(layers))
    view.max_hier()
    cell = tops[0].dbbox()
    margin = 0.02 * max(cell.width(), cell.height())
    box = kdb.DBox(cell.left - margin, cell.bottom - margin, cell.right + margin, cell.top + margin)
    height = int(round(pixels * box.height() / box.width()))
    buffer = view.get_pixels_with_options(pixels, height, 1, 2, 0, box)
    picture = image.imread(io.BytesIO(buffer.to_png_data()), format="png")
    return tops[0].name, picture, box, cell


def layout_data(layout):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PlotError("PDK_ROOT is not set")
    layers = Path(pdk) / KIT_LAYERS
    if not layers.is_file():
        raise PlotError(f"{layers}: no KLayout layer properties")
    return [render(layout / f"{cell}.gds", layers, 900) for cell in DRAWN_CELLS]


def plot_layout(pictures, layout, out):
    fig, axes = plt.subplots(1, 2, figsize=(10, 5.4), width_ratios=(1, 1.25), layout="constrained")
    for axis, (name, picture, box, cell) in zip(axes, pictures):
        axis.imshow(picture, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
        axis.set_title(f"{name}, {cell.width():.1f} x {cell.height():.1f} um", fontsize=9)
        axis.set_xlabel("x (um)")
        axis.set_ylabel("y (um)")
    title = f"Drawn core, KLayout view of {layout}/hoonel_ota.gds and hoonel_caps.gds (make layout)"
    fig.suptitle(title, fontsize=10)
    save(fig, out / "layout.png", title)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("run", type=Path, help="run folder of signoff/hoonel.toml")
    parser.add_argument("--name", default="", help="run name for the titles, r14 for example")
    parser.add_argument("--layout", type=Path, default=Path("build/layout"))
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "hoonel.limits.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()

    label = f"sign-off run {args.name}" if args.name else f"sign-off run in {args.run}"
    try:
        if not (args.run / "report.json").is_file():
            raise PlotError(f"{args.run}: no report.json, not a sign-off run folder")
        with open(args.limits, "rb") as handle:
            limits = tomllib.load(handle)

        # every file is read before the first PNG is written
        notch = notch_data(args.run)
        transient = transient_data(args.run)
        noise = noise_data(args.run)
        rejection = rejection_data(args.run)
        pictures = layout_data(args.layout)

        args.out.mkdir(parents=True, exist_ok=True)
        plot_notch(*notch, label, args.out)
        plot_transient(*transient, label, args.out)
        plot_noise(*noise, label, args.out)
        plot_rejection(*rejection, label, limits, args.out)
        plot_layout(pictures, args.layout, args.out)
    except (PlotError, MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
