// ==============================================================================
// hoonel_model.sv    real-number model of the notch biquad and buffer
// ==============================================================================

`timescale 1ns / 1ps

module hoonel_model #(
    parameter real STEP = 10e-6     // s, fixed time step
) (
    input  real  vin,
    input  real  vcm,
    input  logic noise_on,
    input  int   seed,
    output real  n1,
    output real  n2,
    output real  nbp,
    output real  drive,
    output real  out,
    output real  sample,
    output logic sampled
);

    // fitted at the corner: OTA_*, C*, BUF_*, KELVIN
    `include "hoonel_model_parameters.svh"

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Units and nodes
    // ------------------------------------------------------------------------

    // loop units g2 (vin - n2 into n1), g1 (n1 into n2), gQ, and the tap gb, gL
    localparam int G2A = 0, G2B = 1, G1A = 2, G1B = 3, GQ = 4, GB = 5, GL = 6, UNITS = 7;

    // OTA pins on each node: outputs and inputs, wire load of nbp from hoonel_biquad
    localparam real CN1  = C1 + CFF + C12 + 2 * OTA_COUT + 2 * OTA_CIN;
    localparam real CN2  = C2 + C12 + CP2 + 3 * OTA_COUT + 4 * OTA_CIN;
    localparam real CNBP = 20e-15 + 2 * OTA_COUT + OTA_CIN;
    localparam real GN1  = 2 * OTA_GO + 2 * OTA_GIN;
    localparam real GN2  = 3 * OTA_GO + 4 * OTA_GIN;
    localparam real GNBP = 2 * OTA_GO + OTA_GIN;

    // ------------------------------------------------------------------------
    // Sampler and noise timing
    // ------------------------------------------------------------------------

    // 1 ms period, track for the first half, as the fixture's ADC sampler
    localparam int SAMPLE_STEPS = int'(1e-3 / STEP);
    localparam int TRACK_STEPS  = SAMPLE_STEPS / 2;

    // Noise is drawn every NOISE_HOLD steps and held in between, which keeps its
    // density within 0.3 dB of flat up to the 2.6 kHz output pole.
    localparam int  NOISE_HOLD = 5;
    localparam real NOISE_STEP = NOISE_HOLD * STEP;

    // flicker as a sum of first-order sections, two a decade from 0.05 Hz
    localparam int  SECTIONS     = 10;
    localparam real SECTION_LOW  = 0.05;
    localparam real SECTION_STEP = 3.16227766;

    // noise sources: OTA units on n1, n2, nbp, and the buffer input
    localparam int SRC_N1 = 0, SRC_N2 = 1, SRC_NBP = 2, SRC_BUF = 3, SOURCES = 4;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real vd       [UNITS];
    real itrans   [UNITS];
    real noise    [SOURCES];
    real white    [SOURCES];
    real flicker  [SOURCES];
    real section  [SOURCES * SECTIONS];
    real decay    [SECTIONS];
    real vin_last, dvin, i1, i2, ibp, q1, q2, det;
    real spare;
    bit  have_spare;
    integer state;
    int  steps, unit, source, k;

    // ------------------------------------------------------------------------
    // Unit OTA, large-signal transfer
    // ------------------------------------------------------------------------

    function automatic real unit_current(real input_voltage);
        return OTA_GM * OTA_VL * $tanh((input_voltage - OTA_OFFSET) / OTA_VL);
    endfunction

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------

    // Box-Muller, the second value kept for the next call
    function automatic real gauss();
        real u1, u2, radius;
        if (have_spare) begin
            have_spare = 0;
            return spare;
        end
        u1 = ($unsigned($random(state)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(state)) + 0.5) / 4294967296.0;
        radius = $sqrt(-2.0 * $ln(u1));
        spare = radius * $sin(2 * PI * u2);
        have_spare = 1;
        return radius * $cos(2 * PI * u2);
    endfunction

    // Each section is an AR(1) sequence of variance flicker * ln(SECTION_STEP), so
    // the sections sum to a density of flicker/f between their corners. White
    // noise held for NOISE_STEP has variance white / (2 NOISE_STEP).
    function automatic real held_white(real density);
        return $sqrt(density / (2 * NOISE_STEP));
    endfunction

    function automatic real section_sigma(real flicker_density);
        return $sqrt(flicker_density * $ln(SECTION_STEP));
    endfunction

    task automatic draw_noise();
        real value;
        for (source = 0; source < SOURCES; source++) begin
            value = white[source] * gauss();
            for (k = 0; k < SECTIONS; k++) begin
                section[source * SECTIONS + k] = decay[k] * section[source * SECTIONS + k]
                    + $sqrt(1 - decay[k] * decay[k]) * flicker[source] * gauss();
                value += section[source * SECTIONS + k];
            end
            noise[source] = value;
        end
    endtask

    initial begin
        n1 = vcm; n2 = vcm; nbp = vcm; drive = vcm; out = vcm; sample = vcm;
        sampled = 0;
        vin_last = vcm;
        steps = 0;
        have_spare = 0;
        for (unit = 0; unit < UNITS; unit++) itrans[unit] = 0;
        for (source = 0; source < SOURCES; source++) noise[source] = 0;
        for (k = 0; k < SOURCES * SECTIONS; k++) section[k] = 0;
        for (k = 0; k < SECTIONS; k++)
            decay[k] = $exp(-2 * PI * SECTION_LOW * SECTION_STEP ** k * NOISE_STEP);

        // input-referred OTA noise as a current through gm, summed over the units of a node
        white[SRC_N1]    = OTA_GM * held_white(2 * OTA_WHITE);
        white[SRC_N2]    = OTA_GM * held_white(3 * OTA_WHITE);
        white[SRC_NBP]   = OTA_GM * held_white(2 * OTA_WHITE);
        white[SRC_BUF]   = held_white(BUF_WHITE);
        flicker[SRC_N1]  = OTA_GM * section_sigma(2 * OTA_FLICKER);
        flicker[SRC_N2]  = OTA_GM * section_sigma(3 * OTA_FLICKER);
        flicker[SRC_NBP] = OTA_GM * section_sigma(2 * OTA_FLICKER);
        flicker[SRC_BUF] = section_sigma(BUF_FLICKER);
    end

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------

    always #(STEP * 1e9) begin
        if (steps == 0) state = seed;
        if (noise_on && steps % NOISE_HOLD == 0) draw_noise();

        // unit inputs
        vd[G2A] = vin - n2;
        vd[G2B] = vin - n2;
        vd[G1A] = n1 - vcm;
        vd[G1B] = n1 - vcm;
        vd[GQ]  = vcm - n2;
        vd[GB]  = vin - n2;
        vd[GL]  = vcm - nbp;

        // transconductance behind the excess-phase lag
        for (unit = 0; unit < UNITS; unit++)
            itrans[unit] += (unit_current(vd[unit]) - itrans[unit]) * STEP / (OTA_TAU + STEP);

        // node currents
        i1  = itrans[G2A] + itrans[G2B] - GN1 * (n1 - vcm) + noise[SRC_N1];
        i2  = itrans[G1A] + itrans[G1B] + itrans[GQ] - GN2 * (n2 - vcm) + noise[SRC_N2];
        ibp = itrans[GB] + itrans[GL] - GNBP * (nbp - vcm) + noise[SRC_NBP];

        // integrators on C1 and C2, with vin fed through Cff and C2
        //   CN1 dn1 - C12 dn2 = i1 dt + CFF dvin
        //   CN2 dn2 - C12 dn1 = i2 dt + C2 dvin
        dvin = vin - vin_last;
        vin_last = vin;
        q1 = i1 * STEP + CFF * dvin;
        q2 = i2 * STEP + C2 * dvin;
        det = CN1 * CN2 - C12 * C12;
        n1 += (CN2 * q1 + C12 * q2) / det;
        n2 += (CN1 * q2 + C12 * q1) / det;

        // Band-pass tap. gL loads nbp as a conductance gm, so the step is taken
        // backward in that conductance, because CNBP / gm is near one step.
        nbp += ibp * STEP / (CNBP + (OTA_GM + GNBP) * STEP);

        // buffer: closed-loop lag at the drive node, then rppd into cap_cmim
        drive += (BUF_GAIN * (n2 + BUF_OFFSET + noise[SRC_BUF]) - drive) * STEP / (BUF_TAU + STEP);

        // sampler: the capacitor comes back from reset at vss and shares charge with out
        steps++;
        if (steps % SAMPLE_STEPS == 1) out = out * BUF_C / (BUF_C + CSAMPLE);
        if (steps % SAMPLE_STEPS >= 1 && steps % SAMPLE_STEPS <= TRACK_STEPS)
            out += (drive - out) * (1 - $exp(-STEP / (BUF_R * (BUF_C + CSAMPLE))));
        else
            out += (drive - out) * (1 - $exp(-STEP / (BUF_R * BUF_C)));

        // hold at the end of track, with the sampling capacitor's kT/C
        sampled = 0;
        if (steps % SAMPLE_STEPS == TRACK_STEPS) begin
            sample = out + (noise_on ? $sqrt(BOLTZMANN * KELVIN / CSAMPLE) * gauss() : 0.0);
            sampled = 1;
        end
    end

endmodule
