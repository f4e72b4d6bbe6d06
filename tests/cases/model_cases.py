# ==============================================================================
# model_cases.py    writes the model test cases beside it
# ==============================================================================

from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
RATE = 1000.0
SIZE = 2000

# tone, interferer and spurs: (Hz, peak V, phase)
TONE = (10.0, 10e-3, 0.3)
HUM = (50.0, 3e-3, -1.1)
SPURS = [(20.0, 60e-6, 0.2), (30.0, 50e-6, 1.0), (40.0, 40e-6, -0.5), (150.0, 40e-6, 2.0)]
NOISE = 5e-6

# the same off the bins, for a windowed measurement
TONE_OFF = (10.13, 10e-3, 0.3)
HUM_OFF = (50.27, 3e-3, -1.1)
SPURS_OFF = [(20.26, 60e-6, 0.2), (30.39, 50e-6, 1.0), (40.52, 40e-6, -0.5), (150.81, 40e-6, 2.0)]

# unit OTA transfer: gm, linear range, offset
TANH = (27e-9, 95e-3, 1.5e-3)


def record(tones, seed):
    time = 0.5e-3 + np.arange(SIZE) / RATE
    values = 0.45 + np.random.default_rng(seed).normal(0.0, NOISE, SIZE)
    for freq, amplitude, phase in tones:
        values += amplitude * np.sin(2 * np.pi * freq * time + phase)
    return time, values


def write(name, header, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (CASES / name).write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")


def main():
    write("model_record.txt", ["time", "sample"], record([TONE, HUM, *SPURS], seed=11))
    write("model_record_window.txt", ["time", "sample"], record([TONE_OFF, HUM_OFF, *SPURS_OFF], seed=12))

    vd = np.linspace(-0.3, 0.3, 301)
    gm, span, offset = TANH
    write("model_transfer.txt", ["v-sweep", "i(vout)"], [vd, gm * span * np.tanh((vd - offset) / span)])

    # one field of row 100 replaced, as a cut-off ngspice line would leave it
    lines = (CASES / "model_transfer.txt").read_text().splitlines()
    lines[100] = lines[100].split()[0] + " -1.2345678e-"
    (CASES / "model_transfer_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
