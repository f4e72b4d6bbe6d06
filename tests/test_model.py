# ==============================================================================
# test_model.py    model fits, SNDR and model transfer
# ==============================================================================

import math

import numpy as np
import pytest

from hoonel_tester import MeasurementError, notch_frequency_hz, read_wrdata
from hoonel_tester.model import (BLOCK_RUNS, capacitance_matrix, fit_noise, fit_transfer, joined_transfer,
                                 read_block_runs, sndr_db, transfer_sweep)
from signals import CASES

RATE = 1000.0


def case_record(name):
    _, vectors = read_wrdata(CASES / name, ["sample"])
    return vectors["sample"]


def expected_sndr_db(noise_share):
    """SNDR of the case records: 10 mV tone over four spurs and white noise of 5 uV."""
    spurs = (60e-6 ** 2 + 50e-6 ** 2 + 40e-6 ** 2 + 40e-6 ** 2) / 2
    return 10 * math.log10((10e-3 ** 2 / 2) / (spurs + 5e-6 ** 2 * noise_share))


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_sndr_coherent_record():
    # 498 of the 1000 one-sided bins hold in-band noise, 500 less the tone and the interferer
    samples = case_record("model_record.txt")
    assert sndr_db(samples, RATE, 10.0, exclude_hz=[50.0]) == pytest.approx(expected_sndr_db(0.498), abs=0.05)


def test_sndr_counts_the_interferer_unless_excluded():
    samples = case_record("model_record.txt")
    with_hum = 10 * math.log10((10e-3 ** 2 / 2) / (3e-3 ** 2 / 2))
    assert sndr_db(samples, RATE, 10.0) == pytest.approx(with_hum, abs=0.05)


def test_sndr_windowed_record():
    # DC, tone and interferer lobes take 22 of the 500 in-band bins
    samples = case_record("model_record_window.txt")
    assert sndr_db(samples, RATE, 10.13, exclude_hz=[50.27], window="blackman-harris") == pytest.approx(
        expected_sndr_db(0.478), abs=0.1)


def test_sndr_off_bin_record_needs_a_window():
    samples = case_record("model_record_window.txt")
    with pytest.raises(MeasurementError):
        sndr_db(samples, RATE, 10.13, exclude_hz=[50.27])


@pytest.mark.parametrize("change", ["nan", "short", "tone_outside"])
def test_sndr_bad_record_fails(change):
    samples = case_record("model_record.txt")
    tone = 10.0
    if change == "nan":
        samples[17] = np.nan
    elif change == "short":
        samples = samples[:20]
    else:
        tone = 300.0
    with pytest.raises(MeasurementError):
        sndr_db(samples, RATE, tone, exclude_hz=[50.0])


# ------------------------------------------------------------------------------
# OTA transfer
# ------------------------------------------------------------------------------

def test_tanh_fit_known_parameters():
    vd, vectors = read_wrdata(CASES / "model_transfer.txt", ["i(vout)"])
    gm, linear_range, offset = fit_transfer(vd, vectors["i(vout)"])
    assert gm == pytest.approx(27e-9, rel=1e-3)
    assert linear_range == pytest.approx(95e-3, rel=1e-3)
    assert offset == pytest.approx(1.5e-3, abs=1e-6)


def test_tanh_fit_rejects_a_line():
    vd = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(MeasurementError):
        fit_transfer(vd, 27e-9 * vd)


def test_tanh_fit_rejects_a_falling_transfer():
    vd, vectors = read_wrdata(CASES / "model_transfer.txt", ["i(vout)"])
    with pytest.raises(MeasurementError):
        fit_transfer(vd, -vectors["i(vout)"])


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_files(tmp_path):
    """A well-formed file for every block run, three rows of its vectors."""
    files = {}
    for kind, names in BLOCK_RUNS.items():
        rows = [" ".join(f"{row + column:.6e}" for column in range(len(names) + 1)) for row in range(1, 4)]
        files[kind] = tmp_path / f"{kind}.dat"
        files[kind].write_text(" ".join(["scale", *names]) + "\n" + "\n".join(rows) + "\n")
    return files


def test_block_runs_read(tmp_path):
    runs = read_block_runs(block_files(tmp_path))
    assert set(runs) == set(BLOCK_RUNS)
    assert runs["ota_inp"][1]["i(vpa)"] == pytest.approx([3.0, 4.0, 5.0])


@pytest.mark.parametrize("content", [None, "", (CASES / "model_transfer_garbled.txt").read_text()])
def test_missing_or_garbled_block_run_fails(tmp_path, content):
    files = block_files(tmp_path)
    files["transfer_up"].unlink()
    if content is not None:
        files["transfer_up"].write_text(content)
    with pytest.raises(MeasurementError):
        read_block_runs(files)


def test_block_run_without_its_vector_fails(tmp_path):
    files = block_files(tmp_path)
    files["ota_inp"] = CASES / "model_transfer.txt"
    with pytest.raises(MeasurementError, match="i\\(vpa\\)"):
        read_block_runs(files)


def test_block_run_left_out_fails(tmp_path):
    files = block_files(tmp_path)
    del files["buffer_zout"]
    with pytest.raises(MeasurementError, match="buffer_zout"):
        read_block_runs(files)


def test_transfer_halves_join_and_fit():
    vd, vectors = read_wrdata(CASES / "model_transfer.txt", ["i(vout)"])
    current = vectors["i(vout)"]
    down = (vd[150::-1], {"i(vout)": current[150::-1]})
    up = (vd[150:], {"i(vout)": current[150:]})
    joined = joined_transfer(down, up)
    assert joined[0] == pytest.approx(vd) and joined[1] == pytest.approx(current)
    assert fit_transfer(*joined)[1] == pytest.approx(95e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# Noise and capacitors
# ------------------------------------------------------------------------------

def test_noise_fit_white_and_flicker():
    freq = 0.1 * 10 ** (np.arange(61) / 10)
    density = np.sqrt(6e-12 + 1.2e-10 / freq)
    white, flicker = fit_noise(freq, density)
    assert white == pytest.approx(6e-12, rel=1e-6)
    assert flicker == pytest.approx(1.2e-10, rel=1e-6)


def test_capacitance_matrix_from_port_currents():
    c1, c2, cff, c12 = 198e-12, 197e-12, 1.5e-12, 0.05e-12
    maxwell = np.array([[c1 + cff + c12, -c12, -cff],
                        [-c12, c2 + c12, -c2],
                        [-cff, -c2, c2 + cff + 0.2e-12]])
    omega = 2 * np.pi * 50.0
    columns = [{name: np.array([-1j * omega * maxwell[row, column]])
                for row, name in enumerate(("i(vc1)", "i(vc2)", "i(vcv)"))} for column in range(3)]
    assert capacitance_matrix(columns, 50.0) == pytest.approx(maxwell, rel=1e-12)
    columns[0]["i(vcv)"] = columns[0]["i(vcv)"] * 3
    with pytest.raises(MeasurementError):
        capacitance_matrix(columns, 50.0)


# ------------------------------------------------------------------------------
# Model transfer from a pulse record
# ------------------------------------------------------------------------------

def test_transfer_of_a_fir_notch():
    # three taps with both zeros on the unit circle at 50 Hz
    taps = np.array([1.0, -2 * np.cos(2 * np.pi * 50.0 / RATE), 1.0])
    pulse = np.exp(-0.5 * ((np.arange(2000) - 50) / 2.0) ** 2)
    response = np.convolve(pulse, taps)[:2000]
    sweep = transfer_sweep(pulse, response, RATE, (20.0, 120.0))
    assert notch_frequency_hz(sweep) == pytest.approx(50.0, abs=1e-3)
    assert sweep.freq[0] == pytest.approx(20.0) and sweep.freq[-1] == pytest.approx(120.0)


def test_transfer_needs_matching_records():
    pulse = np.exp(-0.5 * ((np.arange(2000) - 50) / 2.0) ** 2)
    with pytest.raises(MeasurementError):
        transfer_sweep(pulse, pulse[:1999], RATE, (20.0, 120.0))
