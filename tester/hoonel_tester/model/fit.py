# ==============================================================================
# fit.py    model parameters from the block runs
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from ..checks import ascending, finite_array, finite_number, paired
from ..errors import MeasurementError
from ..sweep import golden_section
from ..wrdata import read_wrdata

TRANSFER_POINTS     = 21
SLOPE_SPAN          = 10e-3
RANGE_LIMITS        = (5e-3, 1.0)
TANH_RESIDUAL       = 0.1
CAPACITOR_ASYMMETRY = 1e-3
BUFFER_PHASE_BAND   = (100.0, 3e3)
NOISE_BAND          = (0.1, 1e3)

# block run files, one per analysis
BLOCK_RUNS = {
    "op":            ["v(bout)", "v(bin)"],
    "transfer_down": ["i(vout)"],
    "transfer_up":   ["i(vout)"],
    "ota_inp":       ["i(vout)", "i(vpa)"],
    "ota_out":       ["i(vout)"],
    "buffer":        ["v(bout)", "v(xbuf.drive)"],
    "buffer_zout":   ["v(bout)"],
    "caps_n1":       ["i(vc1)", "i(vc2)", "i(vcv)", "i(vcs)"],
    "caps_n2":       ["i(vc1)", "i(vc2)", "i(vcv)"],
    "caps_vin":      ["i(vc1)", "i(vc2)", "i(vcv)"],
    "ota_noise":     ["inoise_spectrum"],
    "buffer_noise":  ["inoise_spectrum"],
}


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OtaFit:
    gm: float               # S, small-signal at the zero crossing
    linear_range: float     # V, gm * linear_range is the largest output current
    offset: float           # V, input at the zero crossing
    go: float               # S, output conductance at the lowest AC point
    tau: float              # s, excess phase as a lag
    cin: float              # F, each input
    gin: float              # S, each input
    cout: float             # F
    noise_white: float      # V^2/Hz at the input
    noise_flicker: float    # V^2, density flicker/f


@dataclass(frozen=True)
class BufferFit:
    gain: float             # drive over input at DC
    tau: float              # s, closed-loop lag at the drive node
    offset: float           # V
    r_lowpass: float        # Ohm, rppd with the drive node's output resistance
    c_lowpass: float        # F, cap_cmim on out
    noise_white: float      # V^2/Hz at the input
    noise_flicker: float    # V^2


@dataclass(frozen=True)
class CapsFit:
    c1: float               # n1 to ground
    c2: float               # n2 to vin
    cff: float              # n1 to vin
    c12: float              # n1 to n2
    cp2: float              # n2 to ground
    csample: float          # ADC sampler


@dataclass(frozen=True)
class ModelParameters:
    ota: OtaFit
    buffer: BufferFit
    caps: CapsFit
    temp_c: float

    def sv_text(self, title):
        """Parameter include file for hoonel_model.sv."""
        rows = [
            ("KELVIN", self.temp_c + 273.15, "K"),
            ("OTA_GM", self.ota.gm, "S"),
            ("OTA_VL", self.ota.linear_range, "V"),
            ("OTA_OFFSET", self.ota.offset, "V"),
            ("OTA_GO", self.ota.go, "S"),
            ("OTA_TAU", self.ota.tau, "s"),
            ("OTA_CIN", self.ota.cin, "F"),
            ("OTA_GIN", self.ota.gin, "S"),
            ("OTA_COUT", self.ota.cout, "F"),
            ("OTA_WHITE", self.ota.noise_white, "V^2/Hz"),
            ("OTA_FLICKER", self.ota.noise_flicker, "V^2"),
            ("C1", self.caps.c1, "F"),
            ("C2", self.caps.c2, "F"),
            ("CFF", self.caps.cff, "F"),
            ("C12", self.caps.c12, "F"),
            ("CP2", self.caps.cp2, "F"),
            ("CSAMPLE", self.caps.csample, "F"),
            ("BUF_GAIN", self.buffer.gain, ""),
            ("BUF_TAU", self.buffer.tau, "s"),
            ("BUF_OFFSET", self.buffer.offset, "V"),
            ("BUF_R", self.buffer.r_lowpass, "Ohm"),
            ("BUF_C", self.buffer.c_lowpass, "F"),
            ("BUF_WHITE", self.buffer.noise_white, "V^2/Hz"),
            ("BUF_FLICKER", self.buffer.noise_flicker, "V^2"),
        ]
        rule = "// " + "=" * 78
        lines = [rule, f"// hoonel_model_parameters.svh    {title}", rule, ""]
        for name, value, unit in rows:
            value = finite_number(value, name)
            lines.append(f"localparam real {name:<12} = {value:.9e};" + (f"  // {unit}" if unit else ""))
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

def fit_transfer(vd, current):
    """(gm, linear range, offset) of I = gm Vl tanh((vd - offset)/Vl).

    gm is the slope at the zero crossing, from a cubic through the points
    within SLOPE_SPAN of it, and Vl the least-squares value over the sweep.
    """
    vd = finite_array(vd, "transfer input", min_length=TRANSFER_POINTS)
    current = finite_array(current, "transfer current", min_length=TRANSFER_POINTS)
    paired(vd, current, "transfer input", "transfer current")
    ascending(vd, "transfer input")

    # zero crossing
    rising = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasurementError(f"transfer crosses zero upwards {rising.size} times, one expected")
    index = int(rising[0])
    offset = vd[index] - current[index] * (vd[index + 1] - vd[index]) / (current[index + 1] - current[index])

    # slope at the crossing
    near = np.abs(vd - offset) <= SLOPE_SPAN
    if np.count_nonzero(near) < 5:
        raise MeasurementError(f"fewer than 5 transfer points within {SLOPE_SPAN * 1e3:g} mV of the crossing")
    cubic = np.polynomial.Polynomial.fit(vd[near] - offset, current[near], 3)
    gm = float(cubic.deriv()(0.0))
    if gm <= 0:
        raise MeasurementError(f"transfer slope {gm:g} S at the crossing is not positive")

    # linear range, golden section in log(Vl)
    def cost(log_range):
        span = math.exp(log_range)
        return float(np.sum((gm * span * np.tanh((vd - offset) / span) - current) ** 2))

    low, high = golden_section(cost, *(math.log(limit) for limit in RANGE_LIMITS), 100)
    linear_range = math.exp(0.5 * (low + high))
    if not RANGE_LIMITS[0] * 1.01 < linear_range < RANGE_LIMITS[1] * 0.99:
        raise MeasurementError(f"linear range {linear_range * 1e3:g} mV runs to the edge of its search")

    residual = math.sqrt(cost(math.log(linear_range)) / vd.size)
    if residual > TANH_RESIDUAL * gm * linear_range:
        raise MeasurementError(
            f"transfer is no tanh: rms residual {residual:g} A against {gm * linear_range:g} A full scale")
    return gm, linear_range, float(offset)


def value_at(freq, values, at_hz, name):
    """Complex value at at_hz, interpolated linearly in log frequency."""
    freq = finite_array(freq, f"{name} frequency", min_length=2)
    values = finite_array(values, name, min_length=2, dtype=complex)
    paired(freq, values, f"{name} frequency", name)
    ascending(freq, f"{name} frequency")
    at_hz = finite_number(at_hz, "frequency")
    if not freq[0] <= at_hz <= freq[-1] or freq[0] <= 0:
        raise MeasurementError(f"{at_hz:g} Hz lies outside the {name} sweep")
    position = np.log(at_hz)
    grid = np.log(freq)
    return complex(np.interp(position, grid, values.real) + 1j * np.interp(position, grid, values.imag))


def lag_tau(response, freq_hz):
    """Time constant of the first-order lag with the phase of response at freq_hz."""
    if response.real <= 0:
        raise MeasurementError(f"response at {freq_hz:g} Hz is more than 90 deg from its sign")
    return float(-math.atan2(response.imag, response.real) / (2 * math.pi * freq_hz))


def joined_transfer(down, up):
    """One ascending transfer from the two half sweeps that start at vd = 0."""
    vd = np.concatenate([finite_array(down[0], "transfer input")[::-1], finite_array(up[0], "transfer input")[1:]])
    current = np.concatenate([finite_array(down[1]["i(vout)"], "transfer current")[::-1],
                              finite_array(up[1]["i(vout)"], "transfer current")[1:]])
    return vd, current


def fit_ota(transfer, inputs, outputs, noise, at_hz):
    """OtaFit from the block runs, each a (scale, vectors) pair of read_wrdata.

    transfer is the (vd, current) pair of the DC sweep; the output conductance
    and the input admittance come from the AC runs at the sweep's lowest point
    and at at_hz.
    """
    gm, linear_range, offset = fit_transfer(*transfer)

    # transconductance phase and input admittance with inn at AC ground
    y21 = value_at(inputs[0], inputs[1]["i(vout)"], at_hz, "transconductance")
    tau = lag_tau(y21, at_hz)
    if tau < 0:
        raise MeasurementError(f"transconductance leads by {-tau:g} s at {at_hz:g} Hz; the model holds a lag only")
    omega = 2 * math.pi * at_hz
    y_in = -value_at(inputs[0], inputs[1]["i(vpa)"], at_hz, "input current")
    y_out = -value_at(outputs[0], outputs[1]["i(vout)"], at_hz, "output current")
    go = -finite_array(outputs[1]["i(vout)"], "output current", dtype=complex)[0].real

    white, flicker = fit_noise(noise[0], noise[1]["inoise_spectrum"])
    return OtaFit(gm=gm, linear_range=linear_range, offset=offset, go=go, tau=tau,
                  cin=y_in.imag / omega, gin=y_in.real, cout=y_out.imag / omega,
                  noise_white=white, noise_flicker=flicker)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def fit_noise(freq, density, band=NOISE_BAND):
    """(white, flicker) of density^2 = white + flicker/f, fitted in relative error over band."""
    freq = finite_array(freq, "noise frequency", min_length=2)
    density = finite_array(density, "noise density", min_length=2)
    paired(freq, density, "noise frequency", "noise density")
    ascending(freq, "noise frequency")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than 4 noise points between {band[0]:g} and {band[1]:g} Hz")
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise MeasurementError("noise density is zero inside the fit band")
    f = freq[inside]

    # each term must stay positive, so a negative one is dropped and the other refitted
    matrix = np.column_stack([1 / power, 1 / (f * power)])
    white, flicker = np.linalg.lstsq(matrix, np.ones(f.size), rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(np.sum(1 / (f * power)) / np.sum(1 / (f * power) ** 2))
    elif flicker < 0:
        white, flicker = float(np.sum(1 / power) / np.sum(1 / power ** 2)), 0.0
    return float(white), float(flicker)


# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

def fit_buffer(response, zout, noise, op, csample, band=BUFFER_PHASE_BAND):
    """BufferFit from the drive response, the output impedance and the operating point."""
    freq = finite_array(response[0], "buffer frequency", min_length=7)
    drive = finite_array(response[1]["v(xbuf.drive)"], "buffer drive", min_length=7, dtype=complex)
    paired(freq, drive, "buffer frequency", "buffer drive")
    ascending(freq, "buffer frequency")
    gain = float(drive[0].real)
    if not 0.9 < gain < 1.1:
        raise MeasurementError(f"buffer gain {gain:g} at {freq[0]:g} Hz is no follower")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than 3 buffer points between {band[0]:g} and {band[1]:g} Hz")
    taus = [lag_tau(value, f) for value, f in zip(drive[inside], freq[inside])]
    tau = float(np.median(taus))
    if tau < 0:
        raise MeasurementError(f"buffer drive leads by {-tau:g} s")

    # rppd and cap_cmim from the admittance at out, sampler in track
    admittance = 1 / value_at(zout[0], zout[1]["v(bout)"], band[0], "output impedance")
    r_lowpass = 1 / admittance.real
    c_lowpass = admittance.imag / (2 * math.pi * band[0]) - csample
    if r_lowpass <= 0 or c_lowpass <= 0:
        raise MeasurementError(f"output low-pass of {r_lowpass:g} Ohm and {c_lowpass:g} F is not physical")

    offset = float(op[1]["v(bout)"][0] - op[1]["v(bin)"][0])
    white, flicker = fit_noise(noise[0], noise[1]["inoise_spectrum"])
    return BufferFit(gain=gain, tau=tau, offset=offset, r_lowpass=float(r_lowpass),
                     c_lowpass=float(c_lowpass), noise_white=white, noise_flicker=flicker)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def capacitance_matrix(columns, freq_hz):
    """Maxwell matrix of (n1, n2, vin) from the port currents with one port driven at a time."""
    omega = 2 * math.pi * finite_number(freq_hz, "capacitor frequency")
    matrix = np.empty((3, 3))
    for column, currents in enumerate(columns):
        for row, name in enumerate(("i(vc1)", "i(vc2)", "i(vcv)")):
            value = finite_array(currents[name], name, dtype=complex)[0]
            matrix[row, column] = -value.imag / omega
    scale = np.max(np.abs(np.diag(matrix)))
    if not np.all(np.diag(matrix) > 0) or np.max(np.abs(matrix - matrix.T)) > CAPACITOR_ASYMMETRY * scale:
        raise MeasurementError(f"capacitor matrix is not symmetric and positive: {matrix.tolist()}")
    return matrix


def fit_caps(caps_n1, caps_n2, caps_vin):
    freqs = [finite_array(run[0], "capacitor frequency")[0] for run in (caps_n1, caps_n2, caps_vin)]
    if len(set(freqs)) != 1:
        raise MeasurementError(f"capacitor runs at different frequencies: {freqs}")
    matrix = capacitance_matrix([caps_n1[1], caps_n2[1], caps_vin[1]], freqs[0])
    sample = finite_array(caps_n1[1]["i(vcs)"], "i(vcs)", dtype=complex)[0]
    fit = CapsFit(c1=float(matrix[0].sum()), c2=float(-matrix[1, 2]), cff=float(-matrix[0, 2]),
                  c12=float(-matrix[0, 1]), cp2=float(matrix[1].sum()),
                  csample=float(-sample.imag / (2 * math.pi * freqs[0])))
    if min(fit.c1, fit.c2, fit.cff, fit.csample) <= 0:
        raise MeasurementError(f"capacitor fit is not physical: {fit}")
    return fit


# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------

def read_block_runs(files):
    """Every block run of BLOCK_RUNS as (scale, vectors); a missing or garbled one raises."""
    missing = sorted(set(BLOCK_RUNS) - set(files))
    if missing:
        raise MeasurementError(f"block runs missing: {', '.join(missing)}")
    return {kind: read_wrdata(files[kind], names) for kind, names in BLOCK_RUNS.items()}


def fit_blocks(files, temp_c, at_hz):
    """ModelParameters from the block run files, keyed as in BLOCK_RUNS."""
    runs = read_block_runs(files)
    caps = fit_caps(runs["caps_n1"], runs["caps_n2"], runs["caps_vin"])
    ota = fit_ota(joined_transfer(runs["transfer_down"], runs["transfer_up"]), runs["ota_inp"], runs["ota_out"],
                  runs["ota_noise"], at_hz)
    buffer = fit_buffer(runs["buffer"], runs["buffer_zout"], runs["buffer_noise"], runs["op"], caps.csample)
    return ModelParameters(ota=ota, buffer=buffer, caps=caps, temp_c=finite_number(temp_c, "temperature"))
