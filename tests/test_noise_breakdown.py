# ==============================================================================
# test_noise_breakdown.py    raw reader and OTA device causes
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from noise_breakdown import classify, ota_causes, read_raw, subcircuits  # noqa: E402

# drawn-style OTA: devices renumbered, stack chains of two, drains and sources in either order
DRAWN = """
.subckt hoonel_ota inp inn out vbp vcp vcn vdd vss
X0 cs cs cs vdd sg13_lv_pmos w=8u l=0.13u
X1 na inp cs cs sg13_lv_pmos w=5u l=10u
X2 cs inp nx cs sg13_lv_pmos w=5u l=10u
X3 nb inn cs cs sg13_lv_pmos w=5u l=10u
X4 ny inn cs cs sg13_lv_pmos w=5u l=10u
X5 na na s1 vss sg13_lv_nmos w=0.7u l=0.13u
X6 vss na s1 vss sg13_lv_nmos w=0.7u l=0.13u
X7 ny na s2 vss sg13_lv_nmos w=0.7u l=0.13u
X8 s2 na vss vss sg13_lv_nmos w=0.7u l=0.13u
X9 nb nb s3 vss sg13_lv_nmos w=0.7u l=0.13u
X10 s3 nb vss vss sg13_lv_nmos w=0.7u l=0.13u
X11 nd vcn nx vss sg13_lv_nmos w=0.3u l=0.13u
X12 np nd vdd vdd sg13_lv_pmos w=1u l=40u
X13 nd vcp np vdd sg13_lv_pmos w=0.5u l=4u
X14 cs vbp vdd vdd sg13_lv_pmos w=0.5u l=40u
.ends
"""

SCHEMATIC = """
.subckt hoonel_ota inp inn out vbp vcp vcn vdd vss
XM3a     na     na    vss    hoonel_nstack  $ diode
XM3b1    ny     na    vss    hoonel_nstack
.ends hoonel_ota
"""


def causes_of(text, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return ota_causes(subcircuits(path)["hoonel_ota"])


def test_drawn_devices_by_nodes(tmp_path):
    causes = causes_of(DRAWN, tmp_path)
    assert causes["x0"] == "junction replica"
    assert causes["x1"] == causes["x3"] == "pair x3 path"
    assert causes["x2"] == causes["x4"] == "pair x1 path"
    assert causes["x5"] == causes["x6"] == causes["x9"] == causes["x10"] == "stack diode"
    assert causes["x7"] == causes["x8"] == "stack output"
    assert causes["x11"] == "nmos cascode"
    assert causes["x12"] == "pmos load mirror"
    assert causes["x13"] == "pmos cascode"
    assert causes["x14"] == "tail"


def test_schematic_stacks(tmp_path):
    causes = causes_of(SCHEMATIC, tmp_path)
    assert causes == {"xm3a": "stack diode", "xm3b1": "stack output"}


def test_paths_outside_the_loop(tmp_path):
    causes = causes_of(DRAWN, tmp_path)
    assert classify("xdut.xbuf.xlpr", causes) == "buffer low-pass rppd"
    assert classify("xdut.xbuf.xinp", causes) == "buffer"
    assert classify("xdut.xbq.xgb.x1", causes) == "band-pass tap"
    assert classify("xdut.xbq.xg1a.x12", causes) == "pmos load mirror"
    assert classify("xrs", causes) == "sampler and fixture"


def write_raw(path, names, vectors):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {vectors.shape[1]}", "Variables:"]
    header += [f"\t{number}\t{name}\tvoltage-density" for number, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + vectors.T.astype("<f8").tobytes())


def test_raw_reader(tmp_path):
    names = ["frequency", "onoise_n.xdut.xbuf.xr1.nr1_body 1/f noise", "onoise_spectrum"]
    vectors = np.array([[1.0, 10.0, 100.0], [1e-6, 2e-6, 3e-6], [4e-6, 5e-6, 6e-6]])
    write_raw(tmp_path / "noise.raw", names, vectors)
    found, values = read_raw(tmp_path / "noise.raw")
    assert found == names
    np.testing.assert_array_equal(values, vectors)


def test_raw_reader_short_file(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    write_raw(tmp_path / "noise.raw", names, np.ones((2, 3)))
    path = tmp_path / "noise.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        read_raw(path)
