# ==============================================================================
# test_wrdata.py    ngspice wrdata reader on real and garbled files
# ==============================================================================

import numpy as np
import pytest

from hoonel_tester import MeasurementError, Sweep, read_wrdata, resonance_hz
from signals import CASES

L1, C1, R1, RS = 10.0, 1e-6, 1552.0, 28.6
F0 = 1 / (2 * np.pi * np.sqrt(L1 * C1))


def rlc_notch(freq):
    s = 2j * np.pi * freq
    branch = RS + s * L1 + 1 / (s * C1)
    return branch / (R1 + branch)


# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------

def test_complex_vectors_match_the_circuit():
    freq, vectors = read_wrdata(CASES / "rlc_ac.txt", ["v(a)", "bandpass", "v(c)"])
    assert freq.size == 301
    assert freq[0] == 1.0 and freq[-1] == pytest.approx(1000.0)
    assert all(np.iscomplexobj(vector) for vector in vectors.values())
    assert np.max(np.abs(vectors["v(a)"] - rlc_notch(freq))) < 1e-7
    assert np.max(np.abs(vectors["bandpass"] - (1 - rlc_notch(freq)))) < 1e-7


def test_names_ignore_case_and_accept_bare_nodes():
    _, upper = read_wrdata(CASES / "rlc_ac.txt", "V(A)")
    _, bare = read_wrdata(CASES / "rlc_ac.txt", ["a"])
    assert np.array_equal(upper["V(A)"], bare["a"])


def test_real_and_complex_columns_side_by_side():
    freq, vectors = read_wrdata(CASES / "rc_mixed.txt", ["v(out)", "gain"])
    assert np.iscomplexobj(vectors["v(out)"])
    assert not np.iscomplexobj(vectors["gain"])
    assert vectors["gain"] == pytest.approx(20 * np.log10(np.abs(vectors["v(out)"])), abs=1e-7)
    assert freq.size == 7


@pytest.mark.parametrize("name, kind", [("v(a)", "notch"), ("bandpass", "bandpass"),
                                        ("v(c)", "lowpass")])
def test_rlc_resonance_from_ngspice(name, kind):
    sweep = Sweep.from_wrdata(CASES / "rlc_ac.txt", name)
    assert resonance_hz(sweep, kind) == pytest.approx(F0, rel=1e-6)


def test_cut_of_the_file_still_fits():
    sweep = Sweep.from_wrdata(CASES / "rlc_cut.txt", "v(a)")
    assert resonance_hz(sweep, "notch") == pytest.approx(F0, rel=1e-6)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "header_only.txt",
                                  "garbled_short.txt", "garbled_text.txt", "garbled_nan.txt"])
def test_bad_files_fail(case):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / case, ["v(a)"])


def test_missing_name_fails():
    with pytest.raises(MeasurementError, match="no vector"):
        read_wrdata(CASES / "rlc_ac.txt", ["v(b)"])


def test_descending_frequency_fails_as_a_sweep():
    read_wrdata(CASES / "garbled_order.txt", ["v(a)"])
    with pytest.raises(MeasurementError, match="ascending"):
        Sweep.from_wrdata(CASES / "garbled_order.txt", "v(a)")


def test_real_vector_is_no_sweep():
    with pytest.raises(MeasurementError, match="complex"):
        Sweep.from_wrdata(CASES / "rc_mixed.txt", "gain")


def test_repeated_scale_fails(tmp_path):
    path = tmp_path / "multiscale.txt"
    path.write_text(" frequency v(out) v(out) frequency v(in) v(in)\n"
                    " 1.0 1.0 0.0 1.0 1.0 0.0\n")
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        read_wrdata(path, ["v(in)"])


def test_headerless_file_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 1.0 1.0 0.0\n 2.0 1.0 0.0\n")
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(path, ["v(out)"])
