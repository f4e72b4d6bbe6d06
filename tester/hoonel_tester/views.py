# ==============================================================================
# views.py    test-mode views at the sampler and atb
# ==============================================================================

import numpy as np

from .checks import ascending, finite_array, finite_number, paired
from .errors import MeasurementError
from .wrdata import read_wrdata

VIEWS = ("normal", "bypass", "bandpass", "replica", "normal2")
SOURCE = {"normal": "n2", "bypass": "vin", "bandpass": "nbp", "replica": "n2", "normal2": "n2"}
SWITCHES = {"normal": ("n2",), "bypass": ("vin",), "bandpass": ("nbp",), "replica": ("n2", "irep"),
            "normal2": ("n2",)}
NODES = ("n2", "vin", "nbp")
DRIVEN = 0.5


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_views(path, vectors):
    """Time and vectors of one view run; vectors maps record keys to wrdata names."""
    if not vectors:
        raise MeasurementError("no vectors requested from the view record")
    t, found = read_wrdata(path, list(vectors.values()))
    t = finite_array(t, "time", min_length=2)
    ascending(t, "time", strict=False)
    return t, {key: found[name] for key, name in vectors.items()}


def switch_drive(gate, inverted, vdd):
    """Drive of a transmission gate as a fraction of vdd, from whichever gate is nearer to on."""
    gate = finite_array(gate, "switch gate")
    inverted = finite_array(inverted, "inverted switch gate")
    vdd = finite_array(vdd, "vdd")
    paired(gate, inverted, "switch gate", "inverted switch gate")
    paired(gate, vdd, "switch gate", "vdd")
    if np.any(vdd <= 0):
        raise MeasurementError("vdd is not above 0 throughout the record")
    return np.maximum(gate, vdd - inverted) / vdd


# ------------------------------------------------------------------------------
# Settled windows
# ------------------------------------------------------------------------------

def view_windows(edges, high, settle, first_start, stop):
    """Settled stretch (start, stop) of each view, in s.

    View k > 0 closes its gates high after rising strobe edge k - 1 and is
    taken as settled settle later, until the next rising edge or stop.  The
    first view runs from first_start to the first edge.
    """
    edges = finite_array(edges, "strobe edges", min_length=len(VIEWS) - 1)
    if edges.size != len(VIEWS) - 1:
        raise MeasurementError(f"{edges.size} strobe edges given, the view ring needs {len(VIEWS) - 1}")
    ascending(edges, "strobe edges")
    high = finite_number(high, "strobe high time")
    settle = finite_number(settle, "settling time")
    if high <= 0 or settle < 0:
        raise MeasurementError(f"strobe high time {high:g} s or settling time {settle:g} s out of range")
    starts = [finite_number(first_start, "first window start")] + list(edges + high + settle)
    stops = list(edges) + [finite_number(stop, "record stop")]

    windows = {}
    for view, start, end in zip(VIEWS, starts, stops):
        if not start < end:
            raise MeasurementError(f"{view} view has no settled stretch ({start:g} to {end:g} s)")
        windows[view] = (float(start), float(end))
    return windows


# ------------------------------------------------------------------------------
# Views at the sampler
# ------------------------------------------------------------------------------

def view_errors(ts, vs, nodes, windows):
    """Each view's largest distance to its own node and smallest to another, in V.

    ts and vs are the sampler's end-of-track samples and nodes maps n2, vin
    and nbp to their values at ts.  Returns view -> (error, nearest wrong).
    """
    ts = finite_array(ts, "sample time")
    vs = finite_array(vs, "sample value")
    paired(ts, vs, "sample time", "sample value")
    missing = [node for node in NODES if node not in nodes]
    if missing:
        raise MeasurementError(f"no values for node {', '.join(missing)}")
    levels = {}
    for node in NODES:
        levels[node] = finite_array(nodes[node], f"node {node}")
        paired(ts, levels[node], "sample time", f"node {node}")

    found = {}
    for view in VIEWS:
        if view not in windows:
            raise MeasurementError(f"no settled window for the {view} view")
        start, stop = windows[view]
        inside = (ts >= start) & (ts <= stop)
        if not np.any(inside):
            raise MeasurementError(f"no sample in the settled {view} view ({start:g} to {stop:g} s)")
        own = SOURCE[view]
        error = np.max(np.abs(vs[inside] - levels[own][inside]))
        wrong = min(np.min(np.abs(vs[inside] - levels[node][inside])) for node in NODES if node != own)
        found[view] = (float(error), float(wrong))
    return found


def worst(figures, largest=True):
    """(name, value) of the largest, or smallest, of a name -> value mapping."""
    if not figures:
        raise MeasurementError("no figures to pick the worst from")
    values = {name: finite_number(value, f"figure {name}") for name, value in figures.items()}
    pick = max if largest else min
    name = pick(values, key=values.get)
    return name, values[name]


# ------------------------------------------------------------------------------
# Current at atb
# ------------------------------------------------------------------------------

def window_means(t, x, windows):
    """Time-weighted mean of x over each window; the record must cover every window."""
    t = finite_array(t, "time", min_length=2)
    x = finite_array(x, "signal", min_length=2)
    paired(t, x, "time", "signal")
    ascending(t, "time", strict=False)

    means = {}
    for name, (start, stop) in windows.items():
        if start < t[0] or stop > t[-1]:
            raise MeasurementError(f"record {t[0]:g} to {t[-1]:g} s does not cover {name} ({start:g} to {stop:g} s)")
        inner = t[(t > start) & (t < stop)]
        if inner.size < 2:
            raise MeasurementError(f"{name}: {inner.size} time points inside {start:g} to {stop:g} s")
        grid = np.concatenate(([start], inner, [stop]))
        values = np.interp(grid, t, x)
        means[name] = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))
    return means


def replica_share(means):
    """(replica current, largest magnitude in another view, their ratio) from view means."""
    if "replica" not in means or len(means) < 2:
        raise MeasurementError("replica share needs the replica view and at least one other")
    replica = finite_number(means["replica"], "replica current")
    if replica == 0:
        raise MeasurementError("no current at atb in the replica view")
    other = max(abs(finite_number(value, f"{view} current")) for view, value in means.items() if view != "replica")
    return replica, other, other / replica


# ------------------------------------------------------------------------------
# Break before make
# ------------------------------------------------------------------------------

def _crossings(t, drive, rising):
    """Interpolated times at which drive passes DRIVEN upwards (or downwards)."""
    above = drive >= DRIVEN
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (DRIVEN - drive[index]) / (drive[index + 1] - drive[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def break_before_make(t, drives, edges):
    """Smallest gap in s, over the rising strobe edges, between break and make.

    Break is the last switch of the old view letting go after the edge. Make
    is the first switch of the new view driven after the break. A switch of
    the new view alone that is still driven at the break counts from its
    last rise before it, which makes the gap negative.
    """
    t = finite_array(t, "time", min_length=2)
    ascending(t, "time", strict=False)
    edges = finite_array(edges, "strobe edges")
    if edges.size != len(VIEWS) - 1:
        raise MeasurementError(f"{edges.size} strobe edges given, the view ring needs {len(VIEWS) - 1}")
    ascending(edges, "strobe edges")
    levels = {}
    for switch in {name for names in SWITCHES.values() for name in names}:
        if switch not in drives:
            raise MeasurementError(f"no drive for switch {switch}")
        levels[switch] = finite_array(drives[switch], f"drive of {switch}")
        paired(t, levels[switch], "time", f"drive of {switch}")

    gaps = []
    bounds = np.concatenate(([t[0]], edges, [t[-1]]))
    for number, edge in enumerate(edges):
        old, new = VIEWS[number], VIEWS[number + 1]
        low, high = bounds[number], bounds[number + 2]

        releases = []
        for switch in SWITCHES[old]:
            if np.interp(edge, t, levels[switch]) < DRIVEN:
                raise MeasurementError(f"switch {switch} of the {old} view is not driven at the strobe edge at {edge:g} s")
            falls = _crossings(t, levels[switch], rising=False)
            falls = falls[(falls >= edge) & (falls < high)]
            if falls.size == 0:
                raise MeasurementError(f"switch {switch} never lets go after the strobe edge at {edge:g} s")
            releases.append(falls[0])
        release = max(releases)

        makes = []
        for switch in SWITCHES[new]:
            rises = _crossings(t, levels[switch], rising=True)
            if switch not in SWITCHES[old] and np.interp(release, t, levels[switch]) >= DRIVEN:
                before = rises[(rises >= low) & (rises <= release)]
                makes.append(before[-1] if before.size else low)
            else:
                after = rises[(rises > release) & (rises < high)]
                if after.size == 0:
                    raise MeasurementError(f"switch {switch} of the {new} view is never driven after {edge:g} s")
                makes.append(after[0])
        gaps.append(min(makes) - release)
    return float(min(gaps))
