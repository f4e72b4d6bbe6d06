# Hoonel

Hoonel is a 50/60 Hz mains notch for the ECG channel of a wearable SoC on IHP SG13G2. A gm-C Tow-Thomas biquad of weak-inversion recycling folded cascode OTAs sits between the instrumentation amplifier and a 10-bit SAR ADC, passes 0.5 to 250 Hz, notches 50 or 60 Hz after a 5-bit trim and draws 0.23 uW from 1.2 V. A test mode puts the notch node, the input or a band-pass node on the output and a replica tail current on the test bus. The datasheet is doc/datasheet.rst and the review table doc/design_review.rst.

```
             iref  trim[4:0] sel60          rst_n strobe
               |       |       |               |     |
           +---v-------v-------v---+        +--v-----v--+
           |  hoonel_bias          |        |hoonel_ctrl|
           +--+------+------+------+        +-----+-----+
        vbp,vcp,vcn  |      irep ----------+      | en_*
              |      |                     |      v
  vin ---+----v------v--------------+      +-> hoonel_tgmux --> atb
         | hoonel_biquad: 5 OTAs,   | n2 ------> |
         | C1, C2, Cff, tap of 2    | nbp -----> |
         +--------------------------+----------> | (vin)
                                                 | tbus
                                                 v
                                           hoonel_buffer --> out (ADC sampler, 2 pF)
```

## Results

Each figure below comes from sign-off run r11 (`signoff run signoff/hoonel.toml -j 8`, 2026-12-25) on the schematic netlists, with every analog block as transistors and the controller as the kit's standard cells. No layout is drawn yet, so no figure is extracted. The bench that made each figure is named beside it. The corners are tt (27 C, 1.2 V), slow_cold (ss, 0 C, 1.08 V) and fast_hot (ff, 70 C, 1.32 V), and ten fixed-seed mismatch samples at tt. Rows that the specification judges on the mismatch samples give no plain tt value; the rows named _corners judge the same figures at the three corners. Stretch rows are printed and gate nothing. Rows listed in signoff/pending are not met at every corner or not built.

| row | figure (bench.figure) | limit | tt | worst (where) | source | status | run |
|---|---|---|---|---|---|---|---|
| depth_50 | trim.depth_50_db | >= 30 dB | (samples only) | 60.0 (tt sample 5) | schematic | met on the schematic | r11 |
| depth_60 | trim.depth_60_db | >= 30 dB | (samples only) | 56.7 (tt sample 5) | schematic | met on the schematic | r11 |
| depth_50_typ | trim.depth_50_db | >= 40 dB | 74.8 | 74.8 (tt) | schematic | met on the schematic (stretch) | r11 |
| depth_60_typ | trim.depth_60_db | >= 40 dB | 64.3 | 64.3 (tt) | schematic | met on the schematic (stretch) | r11 |
| f0_50 | trim.f0_err_50_pct | <= 2.5 % | (samples only) | 0.64 (tt sample 6) | schematic | met on the schematic | r11 |
| f0_60 | trim.f0_err_60_pct | <= 2.5 % | (samples only) | 0.722 (tt sample 4) | schematic | met on the schematic | r11 |
| f0_50_untrimmed | trim.f0_untrimmed_50_pct | >= -25 and <= 25 % | 0.0734 | 23.1 (fast_hot) | schematic | met on the schematic (stretch) | r11 |
| f0_60_untrimmed | trim.f0_untrimmed_60_pct | >= -25 and <= 25 % | 0.0378 | 22.7 (fast_hot) | schematic | met on the schematic (stretch) | r11 |
| passband_50 | trim.passband_dev_db | <= 1 dB | 0.44 | 0.44 (tt) | schematic | met on the schematic | r11 |
| psrr_50 | psrr.psrr_50_db | >= 36 dB | (samples only) | 68.7 (tt sample 5) | schematic | met on the schematic | r11 |
| psrr_60 | psrr.psrr_60_db | >= 36 dB | (samples only) | 69.2 (tt sample 5) | schematic | met on the schematic | r11 |
| psrr_100k | psrr.psrr_100k_db | >= 20 dB | 70.1 | 68.7 (fast_hot) | schematic | met on the schematic (stretch) | r11 |
| noise_50 | noise.noise_50_uv | <= 50 uVrms | 46.6 | 52.3 (fast_hot) | schematic | missed on the schematic | r11 |
| noise_60 | noise.noise_60_uv | <= 50 uVrms | 46.6 | 52.1 (fast_hot) | schematic | missed on the schematic | r11 |
| power | power.power_uw | <= 1 uW | 0.234 | 0.234 (tt) | schematic | met on the schematic | r11 |
| function_typ | func.hum_rejection_db | >= 20 dB | 30.3 | 30.3 (tt) | schematic | met on the schematic | r11 |
| function | func.hum_rejection_db | >= 16 dB | 30.3 | 11.0 (fast_hot) | schematic | missed on the schematic | r11 |
| buffer_pm | stab.buffer_pm_deg | >= 50 deg | 72.3 / 72.3 | 69.5 (fast_hot cload=0.2p) | schematic | met on the schematic | r11 |
| startup | startup.settle_ms | <= 200 ms | 99.5 | 132.5 (slow_cold) | schematic | met on the schematic | r11 |
| sndr | model.sndr_db | >= 32 dB | - | - | - | not measured | r11 |
| model_f0 | model.f0_agree_pct | <= 2 % | - | - | - | not measured | r11 |
| logic_bench | logic.failures | <= 0 | 0 | 0 (tt) | RTL in Icarus | met | r11 |
| logic_reset | logic.reset_unknown_outputs | <= 0 | 0 | 0 (tt) | RTL in Icarus | met | r11 |
| flow_drc | flow.route_violations | <= 0 | - | - | - | not measured | r11 |
| flow_setup | flow.setup_slack_ns | >= 0 ns | - | - | - | not measured | r11 |
| flow_hold | flow.hold_slack_ns | >= 0 ns | - | - | - | not measured | r11 |
| trim_span_low | trim.trim_span_low | <= 0.856 | 0.846 | 0.854 (slow_cold) | schematic | met on the schematic | r11 |
| trim_span_high | trim.trim_span_high | >= 1.149 | 1.16 | 1.16 (slow_cold) | schematic | met on the schematic | r11 |
| f0_50_corners | trim.f0_err_50_pct | <= 2.5 % | 0.0734 | 8.23 (fast_hot) | schematic | missed on the schematic | r11 |
| f0_60_corners | trim.f0_err_60_pct | <= 2.5 % | 0.0378 | 7.47 (fast_hot) | schematic | missed on the schematic | r11 |
| depth_50_corners | trim.depth_50_db | >= 30 dB | 74.8 | 45.1 (fast_hot) | schematic | met on the schematic | r11 |
| depth_60_corners | trim.depth_60_db | >= 30 dB | 64.3 | 48.1 (fast_hot) | schematic | met on the schematic | r11 |
| psrr_50_corners | psrr.psrr_50_db | >= 36 dB | 70.1 | 54.0 (fast_hot) | schematic | met on the schematic | r11 |
| psrr_60_corners | psrr.psrr_60_db | >= 36 dB | 70.6 | 55.1 (fast_hot) | schematic | met on the schematic | r11 |

The time of one run of each bench at tt is given in the next table, from the file times of its run folder in r11. Each ngspice run is single-threaded and the run had eight workers on eight cores, so the wall time stands for the CPU time of the bench. The whole run took 38 minutes for the rows and 3 minutes for the planted fault, over the 30 minutes that CI aims at; the two 250 ms transients set that time.

| bench | what runs | time at tt |
|---|---|---|
| trim | trim search (3 to 4 AC sweeps), untrimmed, trimmed and code 0/31 sweeps, both settings | 150 s (mismatch samples 171 to 439 s) |
| psrr | trim search, then vdd and vcm AC at both settings | 98 s (samples 96 to 119 s) |
| noise | trim search, then AC and .noise to 1 MHz at both settings | 99 s |
| power | 30 ms transient with the sampler | 177 s |
| func | trim search, then 250 ms whole-circuit transient | 1098 s |
| startup | 250 ms transient from a 100 us supply ramp | 1656 s |
| stab | buffer loop AC, one cload | 0.4 s |
| logic | controller bench and reset test in Icarus | 0.1 s |

## Use

Two commands are enough on a fresh machine with the tools of the PDK image:

| command | what it does |
|---|---|
| `make run` | builds the controller netlist and runs the whole-circuit transient at the typical corner (trim search, then 250 ms with tone and interferer), printing its figures |
| `make test` | builds, then runs the tester and measurement tests (`python3 -m pytest -q tests`) |

`make signoff` runs every check. It needs `signoff`, the project's sign-off tool, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. `.ci/run` installs the Python and Debian packages that the project uses, builds, runs the tests and the whole sign-off, and prints signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | test-mode controller in SystemVerilog, its testbench and the netlist writer |
| mk/ | Makefile fragments |
| benches/ | ngspice decks and command benches |
| tester/ | trim search and measurement code (Python package hoonel_tester) |
| tests/ | tests of the tester code, their cases and the planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | datasheet, review table and design notes |
