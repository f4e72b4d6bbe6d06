# ==============================================================================
# noise_breakdown.py    folded output noise by device and cause
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tester"))

from hoonel_tester import folded_noise_vrms  # noqa: E402

DEVICE = re.compile(r"^onoise_(?:n\.)?(.+?)\.n?(sg13_lv_nmos|sg13_lv_pmos|r\w+)(_.*)?$")
INSTANCE = re.compile(r"^\s*([xX]\S+)\s+(.*)$")


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and real vectors of a binary ngspice raw file of one plot."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.startswith("\t"):
            names.append(line.split("\t")[2])
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables")
    values = np.frombuffer(data[marker + 8:marker + 8 + 8 * count * points], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path}: {values.size} values for {count} x {points}")
    return names, values.reshape(points, count).T


# ------------------------------------------------------------------------------
# Netlist classes
# ------------------------------------------------------------------------------

def subcircuits(netlist):
    """Instances of every subcircuit: {name: [(instance, nodes, model, params)]}."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found, current = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "items": []}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            found[current]["items"].append((head, [w.lower() for w in plain[:-1]], plain[-1].lower(), params))
    return found


def ota_causes(cell):
    """Cause of each device of hoonel_ota, drawn or schematic, from its nodes."""
    causes, links = {}, {}
    for name, nodes, model, _ in cell["items"]:
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if model == "hoonel_nstack":
            causes[name] = "stack diode" if drain == gate else "stack output"
        elif model == "sg13_lv_nmos" and gate in ("na", "nb"):
            links[name] = (gate, {drain, source} - {"vss"})
        elif model == "sg13_lv_nmos":
            causes[name] = "nmos cascode"
        elif gate in ("inp", "inn"):
            causes[name] = "pair x3 path" if {drain, source} & {"na", "nb"} else "pair x1 path"
        else:
            causes[name] = {"nd": "pmos load mirror", "vcp": "pmos cascode", "vbp": "tail"}.get(gate, "junction replica")

    # stack devices of a drawn cell: a series chain is a diode when its top is its gate
    chains = {name: {name} for name in links}
    for first in links:
        for second in links:
            shared = links[first][1] & links[second][1] - {"na", "nb", "nx", "ny"}
            if first < second and shared and chains[first] is not chains[second]:
                merged = chains[first] | chains[second]
                for member in merged:
                    chains[member] = merged
    for name, (gate, _) in links.items():
        tops = set().union(*(links[member][1] for member in chains[name])) & {"na", "nb", "nx", "ny"}
        causes[name] = "stack diode" if tops == {gate} else "stack output"
    return causes


def classify(path, causes):
    """Cause of the device at a dotted instance path."""
    names = path.lower().split(".")
    if "xbuf" in names:
        return "buffer low-pass rppd" if "xlpr" in names else "buffer"
    if "xbias" in names:
        return "bias chain"
    if {"xsettle", "xmux", "xctrl"} & set(names):
        return "hold, mux and control"
    if "xbq" not in names:
        return "sampler and fixture"
    ota = next((name for name in names if name in ("xg1a", "xg1b", "xg2a", "xg2b", "xgq", "xgb", "xgl")), None)
    if ota is None:
        return "capacitors and wiring"
    if ota in ("xgb", "xgl"):
        return "band-pass tap"
    return causes.get(names[names.index(ota) + 1], "ota other")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def device_powers(raw, reference):
    """Folded in-band power in uV2 of each device, total and flicker, over the 1 Hz gain."""
    names, vectors = read_raw(raw)
    freq = vectors[names.index("frequency")]
    totals, flickers = {}, {}
    for name, vector in zip(names, vectors):
        match = DEVICE.match(name)
        if not match:
            continue
        path, suffix = match.group(1), match.group(3) or ""
        power = (1e6 * folded_noise_vrms(freq, np.abs(vector)) / reference) ** 2
        if not suffix:
            totals[path] = totals.get(path, 0.0) + power
        elif suffix.startswith("_flicker") or "1/f" in suffix:
            flickers[path] = flickers.get(path, 0.0) + power
    spectrum = vectors[names.index("onoise_spectrum")]
    whole = (1e6 * folded_noise_vrms(freq, spectrum) / reference) ** 2
    return totals, flickers, whole


def report(raw, netlist, reference, code):
    totals, flickers, whole = device_powers(raw, reference)
    causes = ota_causes(subcircuits(netlist)["hoonel_ota"])
    groups = {}
    for path, power in totals.items():
        cause = classify(path, causes)
        flicker = min(flickers.get(path, 0.0), power)
        for kind, part in (("flicker", flicker), ("white", power - flicker)):
            groups[(cause, kind)] = groups.get((cause, kind), 0.0) + part
    lines = [f"breakdown: code {code}, folded {whole:.1f} uV2 ({np.sqrt(whole):.2f} uVrms), "
             f"device sum {sum(totals.values()):.1f} uV2",
             f"breakdown: {'cause':<24} {'kind':<8} {'uV2':>8} {'share':>7}"]
    for (cause, kind), power in sorted(groups.items(), key=lambda entry: -entry[1]):
        if power >= 0.001 * whole:
            lines.append(f"breakdown: {cause:<24} {kind:<8} {power:8.1f} {100 * power / whole:6.1f} %")
    print("\n".join(lines), flush=True)
    table = Path(raw).with_name("noise_devices.csv")
    table.write_text("device,cause,total_uv2,flicker_uv2\n" + "".join(
        f"{path},{classify(path, causes)},{power:.4g},{flickers.get(path, 0.0):.4g}\n"
        for path, power in sorted(totals.items(), key=lambda entry: -entry[1])))


if __name__ == "__main__":
    report(sys.argv[1], sys.argv[2], float(sys.argv[3]), sys.argv[4])
