// ==============================================================================
// hoonel_model_tb.sv    stimulus and sampler record for the model
// ==============================================================================

`timescale 1ns / 1ps

module hoonel_model_tb;

    localparam real STEP = 10e-6;
    localparam real PI   = 3.14159265358979;

    real   vin, vcm, n1, n2, nbp, drive, out, sample;
    logic  sampled;
    logic  noise_on;
    int    seed;
    int    file;
    string stimulus, path;
    real   stop, now;
    real   tone_hz, tone_amplitude, hum_hz, hum_amplitude;
    real   pulse_at, pulse_width, pulse_amplitude;
    int    noise_flag;

    hoonel_model #(.STEP(STEP)) dut (
        .vin(vin), .vcm(vcm), .noise_on(noise_on), .seed(seed),
        .n1(n1), .n2(n2), .nbp(nbp), .drive(drive), .out(out),
        .sample(sample), .sampled(sampled)
    );

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus=tones|pulse");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no +stop=SECONDS");
        if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "no +vcm=VOLTS");
        if (!$value$plusargs("noise=%d", noise_flag)) noise_flag = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noise_on = noise_flag != 0;

        if (stimulus == "tones") begin
            if (!$value$plusargs("tone_hz=%f", tone_hz) || !$value$plusargs("tone_amplitude=%f", tone_amplitude)
                    || !$value$plusargs("hum_hz=%f", hum_hz) || !$value$plusargs("hum_amplitude=%f", hum_amplitude))
                $fatal(1, "tones need +tone_hz, +tone_amplitude, +hum_hz and +hum_amplitude");
        end else if (stimulus == "pulse") begin
            if (!$value$plusargs("pulse_at=%f", pulse_at) || !$value$plusargs("pulse_width=%f", pulse_width)
                    || !$value$plusargs("pulse_amplitude=%f", pulse_amplitude))
                $fatal(1, "a pulse needs +pulse_at, +pulse_width and +pulse_amplitude");
        end else
            $fatal(1, "unknown stimulus %s", stimulus);

        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot open %s", path);
        $fdisplay(file, " time vin sample");
        vin = vcm;
    end

    // ------------------------------------------------------------------------
    // Input, updated half a step off the model's own steps
    // ------------------------------------------------------------------------

    initial begin
        #(STEP * 0.5e9);
        forever begin
            now = $realtime * 1e-9;
            if (stimulus == "tones")
                vin = vcm + tone_amplitude * $sin(2 * PI * tone_hz * now)
                          + hum_amplitude * $sin(2 * PI * hum_hz * now);
            else
                vin = vcm + pulse_amplitude * $exp(-0.5 * ((now - pulse_at) / pulse_width) ** 2);
            if (now > stop) begin
                $fclose(file);
                $finish;
            end
            #(STEP * 1e9);
        end
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    always @(posedge sampled)
        $fdisplay(file, "%.9e %.12e %.12e", $realtime * 1e-9, vin, sample);

endmodule
