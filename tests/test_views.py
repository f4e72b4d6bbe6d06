# ==============================================================================
# test_views.py    view windows, view errors, atb current and break before make
# ==============================================================================

import numpy as np
import pytest

from hoonel_tester import (NODES, VIEWS, MeasurementError, break_before_make, read_views, replica_share,
                           switch_drive, view_errors, view_windows, window_means, worst)

EDGES = 1.7e-3 + 2e-3 * np.arange(4)
HIGH, SETTLE, STOP = 0.2e-3, 0.5e-3, 8.8e-3
SHOWN = {"normal": "n2", "bypass": "vin", "bandpass": "nbp", "replica": "n2", "normal2": "n2"}


def levels(ts):
    """n2, vin and nbp 10 mV apart or more, drifting slowly."""
    return {"n2": 0.470 + 1.0 * ts, "vin": 0.480 + 1.0 * ts, "nbp": 0.455 - 0.5 * ts}


def sampled(shown=SHOWN, offset=1.5e-3):
    """End-of-track samples of out while each view shows the given node."""
    ts = 0.5e-3 + 1e-3 * np.arange(9)
    nodes = levels(ts)
    windows = view_windows(EDGES, HIGH, SETTLE, 0.6e-3, STOP)
    vs = np.full(ts.size, np.nan)
    for view, (start, stop) in windows.items():
        inside = (ts >= start) & (ts <= stop)
        vs[inside] = nodes[shown[view]][inside] + offset
    held = np.isnan(vs)
    vs[held] = 0.3
    return ts, vs, nodes, windows


# ------------------------------------------------------------------------------
# Settled windows
# ------------------------------------------------------------------------------

def test_windows_follow_the_strobe():
    windows = view_windows(EDGES, HIGH, SETTLE, 0.6e-3, STOP)
    assert list(windows) == list(VIEWS)
    assert windows["normal"] == pytest.approx((0.6e-3, 1.7e-3))
    assert windows["bypass"] == pytest.approx((2.4e-3, 3.7e-3))
    assert windows["replica"] == pytest.approx((6.4e-3, 7.7e-3))
    assert windows["normal2"] == pytest.approx((8.4e-3, 8.8e-3))


@pytest.mark.parametrize("edges, first, stop", [
    (EDGES[:3], 0.6e-3, STOP),
    (EDGES[::-1], 0.6e-3, STOP),
    (EDGES, 1.8e-3, STOP),
    (EDGES, 0.6e-3, 8.3e-3),
    ([1.7e-3, np.nan, 5.7e-3, 7.7e-3], 0.6e-3, STOP),
])
def test_bad_schedule_fails(edges, first, stop):
    with pytest.raises(MeasurementError):
        view_windows(edges, HIGH, SETTLE, first, stop)


# ------------------------------------------------------------------------------
# Views at the sampler
# ------------------------------------------------------------------------------

def test_view_errors_known_offset():
    ts, vs, nodes, windows = sampled()
    found = view_errors(ts, vs, nodes, windows)
    assert list(found) == list(VIEWS)
    for view, (error, wrong) in found.items():
        assert error == pytest.approx(1.5e-3, abs=1e-9)
    # normal at 1.5 ms: vin is 10 mV above n2, the sample 1.5 mV above n2
    assert found["normal"][1] == pytest.approx(8.5e-3, abs=1e-9)
    # bandpass at 4.5 ms: n2 is 21.75 mV above nbp
    assert found["bandpass"][1] == pytest.approx(21.75e-3 - 1.5e-3, abs=1e-9)


def test_doubled_offset_doubles_the_error():
    ts, vs, nodes, windows = sampled(offset=3e-3)
    found = view_errors(ts, vs, nodes, windows)
    assert max(error for error, _ in found.values()) == pytest.approx(3e-3, abs=1e-9)


def test_swapped_views_lose_their_margin():
    swapped = dict(SHOWN, bypass="nbp", bandpass="vin")
    ts, vs, nodes, windows = sampled(swapped)
    found = view_errors(ts, vs, nodes, windows)
    margins = {view: wrong - error for view, (error, wrong) in found.items()}
    assert margins["bypass"] < 0 and margins["bandpass"] < 0
    assert margins["normal"] > 0 and margins["replica"] > 0
    assert worst(margins, largest=False)[0] in ("bypass", "bandpass")


def test_view_without_sample_fails():
    ts, vs, nodes, windows = sampled()
    windows["replica"] = (6.6e-3, 7.4e-3)
    with pytest.raises(MeasurementError, match="replica"):
        view_errors(ts, vs, nodes, windows)


def test_missing_node_fails():
    ts, vs, nodes, windows = sampled()
    del nodes["nbp"]
    with pytest.raises(MeasurementError, match="nbp"):
        view_errors(ts, vs, nodes, windows)


def test_garbled_sample_fails():
    ts, vs, nodes, windows = sampled()
    vs[3] = np.nan
    with pytest.raises(MeasurementError):
        view_errors(ts, vs, nodes, windows)


@pytest.mark.parametrize("figures, largest, expected", [
    ({"normal": 1.0e-3, "bypass": 2.5e-3}, True, ("bypass", 2.5e-3)),
    ({"bypass": 2.5e-3, "normal": 1.0e-3}, True, ("bypass", 2.5e-3)),
    ({"normal": 1.0e-3, "bypass": -2.5e-3}, False, ("bypass", -2.5e-3)),
    ({"bypass": -2.5e-3, "normal": 1.0e-3}, False, ("bypass", -2.5e-3)),
])
def test_worst_in_both_orders(figures, largest, expected):
    assert worst(figures, largest) == expected


@pytest.mark.parametrize("figures", [{}, {"normal": np.nan}, {"normal": "high"}])
def test_worst_of_nothing_fails(figures):
    with pytest.raises(MeasurementError):
        worst(figures)


# ------------------------------------------------------------------------------
# Current at atb
# ------------------------------------------------------------------------------

def test_window_means_on_an_uneven_grid():
    t = np.array([0.0, 0.1, 0.15, 0.4, 0.7, 1.0])
    x = 2.0 * t + 1.0
    means = window_means(t, x, {"a": (0.05, 0.45), "b": (0.3, 0.95)})
    assert means["a"] == pytest.approx(2.0 * 0.25 + 1.0, abs=1e-12)
    assert means["b"] == pytest.approx(2.0 * 0.625 + 1.0, abs=1e-12)


@pytest.mark.parametrize("others, largest", [((0.02e-9, -0.03e-9), 0.03e-9), ((-0.03e-9, 0.02e-9), 0.03e-9)])
def test_replica_share_in_both_orders(others, largest):
    means = {"normal": others[0], "bypass": others[1], "replica": 0.8e-9}
    replica, other, ratio = replica_share(means)
    assert replica == 0.8e-9
    assert other == pytest.approx(largest)
    assert ratio == pytest.approx(largest / 0.8e-9)


@pytest.mark.parametrize("means", [{"normal": 0.0, "replica": 0.0}, {"replica": 0.8e-9},
                                   {"normal": 0.0, "bypass": 0.0}, {"normal": np.nan, "replica": 0.8e-9}])
def test_replica_share_bad_input_fails(means):
    with pytest.raises(MeasurementError):
        replica_share(means)


def test_window_beyond_the_record_fails():
    t = np.linspace(0.0, 8e-3, 801)
    with pytest.raises(MeasurementError, match="cover"):
        window_means(t, np.zeros_like(t), view_windows(EDGES, HIGH, SETTLE, 0.6e-3, STOP))


# ------------------------------------------------------------------------------
# Break before make
# ------------------------------------------------------------------------------

def switched(breaks, makes, extra=()):
    """Drives of the four switches for given break and make delays after each edge."""
    t = np.unique(np.concatenate([np.linspace(0.0, STOP, 8801)]
                                 + [time + np.linspace(-5e-9, 5e-9, 11) for time in extra]
                                 + [edge + np.linspace(-5e-9, 5e-9, 11) for edge in EDGES + breaks]
                                 + [edge + np.linspace(-5e-9, 5e-9, 11) for edge in EDGES + makes]))
    on = {switch: np.zeros(t.size) for switch in ("n2", "vin", "nbp", "irep")}
    spans = {"n2": [(0.0, EDGES[0] + breaks[0]), (EDGES[2] + makes[2], EDGES[3] + breaks[3]), (EDGES[3] + makes[3], STOP)],
             "vin": [(EDGES[0] + makes[0], EDGES[1] + breaks[1])],
             "nbp": [(EDGES[1] + makes[1], EDGES[2] + breaks[2])],
             "irep": [(EDGES[2] + makes[2], EDGES[3] + breaks[3])]}
    for switch, pieces in spans.items():
        for start, stop in pieces:
            rise = np.clip((t - start) / 2e-9 + 0.5, 0.0, 1.0) if start > 0 else np.ones(t.size)
            fall = np.clip((stop - t) / 2e-9 + 0.5, 0.0, 1.0)
            on[switch] = np.maximum(on[switch], np.minimum(rise, fall))
    return t, on


@pytest.mark.parametrize("makes", [
    np.array([200e-6, 200e-6, 150e-6, 200e-6]),
    np.array([150e-6, 200e-6, 200e-6, 200e-6]),
])
def test_gap_is_the_smallest_edge(makes):
    breaks = np.array([40e-9, 40e-9, 40e-9, 40e-9])
    t, drives = switched(breaks, makes)
    assert break_before_make(t, drives, EDGES) == pytest.approx(150e-6 - 40e-9, abs=1e-11)


def test_last_release_of_the_replica_view_counts():
    t, drives = switched(np.full(4, 40e-9), np.full(4, 200e-6), extra=[EDGES[3] + 90e-6])
    held = np.clip((EDGES[3] + 90e-6 - t) / 2e-9 + 0.5, 0.0, 1.0)
    drives["irep"] = np.where(t > EDGES[3], held, drives["irep"])
    assert break_before_make(t, drives, EDGES) == pytest.approx(110e-6, abs=1e-9)


def test_first_make_of_the_replica_view_counts():
    t, drives = switched(np.full(4, 40e-9), np.array([300e-6, 300e-6, 150e-6, 300e-6]), extra=[EDGES[2] + 250e-6])
    late = np.clip((t - (EDGES[2] + 250e-6)) / 2e-9 + 0.5, 0.0, 1.0)
    drives["irep"] = np.where((t > EDGES[2]) & (t < EDGES[3]), late, drives["irep"])
    assert break_before_make(t, drives, EDGES) == pytest.approx(150e-6 - 40e-9, abs=1e-9)


def test_overlap_gives_a_negative_gap():
    t, drives = switched(np.full(4, 40e-9), np.full(4, 200e-6), extra=[EDGES[1] - 100e-6])
    early = (t >= EDGES[1] - 100e-6) & (t <= EDGES[1] + 200e-6)
    drives["nbp"] = np.where(early, np.clip((t - (EDGES[1] - 100e-6)) / 2e-9 + 0.5, 0.0, 1.0), drives["nbp"])
    assert break_before_make(t, drives, EDGES) == pytest.approx(-100e-6 - 40e-9, abs=1e-9)


def test_switch_that_never_lets_go_fails():
    t, drives = switched(np.full(4, 40e-9), np.full(4, 200e-6))
    drives["vin"] = np.where(t >= EDGES[0] + 200e-6, 1.0, drives["vin"])
    with pytest.raises(MeasurementError, match="vin"):
        break_before_make(t, drives, EDGES)


def test_missing_drive_fails():
    t, drives = switched(np.full(4, 40e-9), np.full(4, 200e-6))
    del drives["irep"]
    with pytest.raises(MeasurementError, match="irep"):
        break_before_make(t, drives, EDGES)


def test_switch_drive_takes_the_stronger_gate():
    vdd = np.full(3, 1.2)
    drive = switch_drive([0.0, 1.2, 0.3], [0.6, 1.2, 1.2], vdd)
    assert drive == pytest.approx([0.5, 1.0, 0.25])


@pytest.mark.parametrize("gate, inverted, vdd", [
    ([0.0, 1.2], [1.2], [1.2, 1.2]),
    ([0.0, 1.2], [1.2, 0.0], [1.2, 0.0]),
    ([0.0, np.nan], [1.2, 0.0], [1.2, 1.2]),
])
def test_switch_drive_bad_input_fails(gate, inverted, vdd):
    with pytest.raises(MeasurementError):
        switch_drive(gate, inverted, vdd)


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

def write_record(path, rows):
    path.write_text(" time v(samp) i(vatb)\n" + "".join(f" {row}\n" for row in rows))
    return path


def test_record_by_key(tmp_path):
    path = write_record(tmp_path / "views.dat", ["0.0 0.45 1e-12", "1e-3 0.46 8e-10"])
    t, record = read_views(path, {"samp": "v(samp)", "iatb": "i(vatb)"})
    assert t == pytest.approx([0.0, 1e-3])
    assert record["samp"] == pytest.approx([0.45, 0.46])
    assert record["iatb"] == pytest.approx([1e-12, 8e-10])


@pytest.mark.parametrize("rows", [[], ["0.0 0.45 1e-12", "1e-3 0.46"], ["0.0 0.45 1e-12", "1e-3 high 8e-10"],
                                  ["0.0 0.45 1e-12", "1e-3 nan 8e-10"], ["1e-3 0.45 1e-12", "0.0 0.46 8e-10"]])
def test_garbled_record_fails(tmp_path, rows):
    path = write_record(tmp_path / "views.dat", rows)
    with pytest.raises(MeasurementError):
        read_views(path, {"samp": "v(samp)", "iatb": "i(vatb)"})


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_views(tmp_path / "absent.dat", {"samp": "v(samp)"})
    path = write_record(tmp_path / "views.dat", ["0.0 0.45 1e-12", "1e-3 0.46 8e-10"])
    with pytest.raises(MeasurementError, match="no vector"):
        read_views(path, {"n2": "v(xdut.n2)"})


def test_nodes_are_the_three_sources():
    assert set(NODES) == set(SHOWN.values())
