# Hoonel

Hoonel is a 50/60 Hz mains notch for the ECG channel of a wearable SoC on IHP SG13G2. A gm-C Tow-Thomas biquad of weak-inversion recycling folded cascode OTAs sits between the instrumentation amplifier and a 10-bit SAR ADC, passes 0.5 to 250 Hz, notches 50 or 60 Hz after a 5-bit trim and draws about 0.29 uW from 1.2 V. A test mode puts the notch node, the input or a band-pass node on the output and a replica tail current on the test bus. The datasheet is doc/datasheet.rst and the review table doc/design_review.rst.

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

The figures below come from sign-off run r13, the `.ci/run` of commit cf4a2e3 on a clean clone with an empty HOME (`signoff run signoff/hoonel.toml -j 8` and the two block configurations, 2026-12-25). hoonel_ota and hoonel_caps are drawn, so every bench of that run simulates them extracted (capacitance only), and the other analog blocks as schematic transistors with estimated wire loads; the controller is the kit's standard cells. The corners are tt (27 C, 1.2 V), slow_cold (ss, 0 C, 1.08 V, slow passives) and fast_hot (ff, 70 C, 1.32 V, fast passives), and ten fixed-seed mismatch samples at tt. Rows that the specification judges on the mismatch samples give no plain tt value. Stretch rows are printed and gate nothing. Every figure is from the transistors; no figure comes from a model yet.

| row | limit | tt | worst (where) | margin | source | status |
|---|---|---|---|---|---|---|
| depth_50 | >= 30 dB | (samples only) | 61.98 (sample 7) | 32.0 dB | extracted core | met |
| depth_60 | >= 30 dB | (samples only) | 62.84 (sample 3) | 32.8 dB | extracted core | met |
| depth_50_typ, depth_60_typ | >= 40 dB | 67.3, 79.2 | 67.3 (tt) | 27.3 dB | extracted core | met (stretch) |
| f0_50 | <= 2.5 % | (samples only) | 0.34 (sample 3) | 2.16 % | extracted core | met |
| f0_60 | <= 2.5 % | (samples only) | 0.49 (sample 3) | 2.01 % | extracted core | met |
| f0_50_corners | <= 2.5 % | 0.06 | 0.95 (slow_cold) | 1.55 % | extracted core | met |
| f0_60_corners | <= 2.5 % | 0.05 | 0.92 (slow_cold) | 1.58 % | extracted core | met |
| depth_50_corners | >= 30 dB | 67.3 | 51.9 (slow_cold) | 21.9 dB | extracted core | met |
| depth_60_corners | >= 30 dB | 79.2 | 52.5 (slow_cold) | 22.5 dB | extracted core | met |
| f0_50_untrimmed, f0_60_untrimmed | -25 to 25 % | -1.03, -1.01 | -9.41 (slow_cold) | 15.6 % | extracted core | met (printed) |
| passband_50 | <= 1 dB | 0.44 | 0.44 (fast_hot) | 0.56 dB | extracted core | met |
| psrr_50 | >= 36 dB | (samples only) | 63.2 (sample 9) | 27.2 dB | extracted core | met |
| psrr_60 | >= 36 dB | (samples only) | 63.2 (sample 9) | 27.2 dB | extracted core | met |
| psrr_50_corners | >= 36 dB | 64.4 | 59.9 (fast_hot) | 23.9 dB | extracted core | met |
| psrr_60_corners | >= 36 dB | 64.4 | 60.6 (fast_hot) | 24.6 dB | extracted core | met |
| psrr_100k | >= 20 dB | 70.0 | 68.6 (fast_hot) | 48.6 dB | extracted core | met (stretch) |
| noise_50 | <= 50 uVrms | 42.7 | 47.7 (fast_hot) | 2.3 uVrms | extracted core, .noise estimate | met |
| noise_60 | <= 50 uVrms | 42.7 | 47.7 (fast_hot) | 2.3 uVrms | extracted core, .noise estimate | met |
| power | <= 1 uW | 0.290 | 0.290 (tt) | 0.71 uW | extracted core | met |
| function_typ | >= 20 dB | 29.2 | 29.2 (tt) | 9.2 dB | extracted core | met |
| function | >= 16 dB | 29.2 | 29.2 (tt); 36.5 fast_hot, 48.7 slow_cold | 13.2 dB | extracted core | met |
| buffer_pm | >= 50 deg | - | 69.5 (fast_hot, 0.2 pF) | 19.5 deg | schematic | met |
| startup | <= 200 ms | 110.5 | 157.5 (slow_cold); 84.5 fast_hot | 42.5 ms | extracted core | met |
| trim_span_low, trim_span_high | <= 0.856, >= 1.149 | 0.854, 1.156 | 0.854, 1.155 (slow_cold) | 0.002, 0.006 | extracted core | met |
| trim_monotonic | >= 1 | 1 | 1 (every run) | | extracted core | met |
| dac_monotonic, dac_step | > 0, <= 1.5 | | 0.987 (fast_hot), 1.005 (tt) | | schematic | met |
| bias_drift | <= 0.5 % | 0.03 | 0.21 (fast_hot) | 0.29 % | schematic | met |
| ota_fold_x, ota_fold_y | <= 10 mV | 2.85, 1.64 | 3.83 (fast_hot), 5.99 (slow_cold) | 4.0 mV | extracted core | met |
| func_view_n2, func_view_vin | >= 0.95 V, <= 0.1 V | 1.2, 0.07 uV | 1.08 V (slow_cold), 2.7 uV (fast_hot) | | extracted core | met |
| views_follow | <= 5 mV | 0.29 | 3.40 (fast_hot) | 1.6 mV | extracted core | met |
| views_distinct | >= 0 | 6.15 | 4.56 (fast_hot) | 4.56 mV | extracted core | met |
| views_replica, views_bbm | <= 0.05, >= 0 | | 8.0e-5 (fast_hot), 0.20 ms | | extracted core | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL | met |
| sndr, model_f0, flow_drc, flow_setup, flow_hold | | - | - | | - | not built |

The drawn blocks have configurations of their own. signoff/hoonel_ota.toml passes DRC, LVS and its row (ota.dc_gain_db at least 60 dB). signoff/hoonel_caps.toml passes LVS, its row (C2 over C1 within 0.5 %) and its planted fault, and is open on the kit's recommended MIM.gR rule, a chip-level limit of 174800 um2 of MIM that the loop capacitors alone exceed (doc/notes/caps-mim-area.md).

The planted fault buffer_bias_ten_units (XN0b and XN0a of the bias chain ten times as wide) is caught by the power figure: the power deck starts from the all-off state of a supply ramp, and the patched circuit reads 1.79 uW against the 1 uW limit (scratch `signoff sim` of the patched copy at tt, commit c3c6a98); in r13 the faults check passed. The crossing corners are in doc/crossings.rst.

### Sign-off time

Run r13 took 42 minutes on 8 cores, and its processes used 230 CPU-minutes (3.8 CPU-hours) in all, against a budget of 30 minutes and 2 CPU-hours. The next table gives the bench runs of signoff/hoonel.toml, each timed from its first to its last file with eight runs at a time on the machine.

| bench | runs | sum | longest run |
|---|---|---|---|
| startup | 3 | 3998 s | 1363 s (slow_cold) |
| func | 3 | 3112 s | 1105 s (slow_cold) |
| trim | 13 | 3005 s | 361 s (slow_cold) |
| psrr | 13 | 2869 s | 259 s (sample 2) |
| views | 3 | 740 s | 269 s |
| noise | 3 | 674 s | 256 s |
| power | 1 | 401 s | 401 s |
| faults (power of the patched copy) | 1 | 277 s | 277 s |
| ota_op, dac, stab, logic | 13 | 198 s | 47 s |
| all | 53 | 15274 s | |

No run is over 15 minutes except start-up and func at every corner. Every whole-circuit deck solves about 1990 PSP devices, two thirds of them in the OTAs' mirror stacks, and every starting operating point takes about 2000 iterations of gmin stepping; the budget is not met and is listed in signoff/pending (doc/notes/signoff-time.md).

## Use

The project needs these tools on the machine. The PDK image of this project ships all of them except the Python packages, which `.ci/run` installs.

| tool | used for |
|---|---|
| PDK_ROOT with ihp-sg13g2 | models, standard cells, Magic and KLayout technology |
| ngspice (45) | every bench |
| Yosys with read_slang, Icarus Verilog | controller mapping and its testbench |
| Magic, netgen, KLayout | drawn blocks, extraction, DRC and LVS |
| signoff | the project's sign-off; its last line is the verdict |
| Python 3.11 with numpy, pytest and klayout | tester code, tests and the layout rule script |

The main commands are listed below; `make help` prints them.

| command | what it does |
|---|---|
| `make` | controller netlist and drawn core in build/ |
| `make test` | builds, runs the LU.b and wide-metal rule script on the drawn core, then `python3 -m pytest -q tests` |
| `make run` | trim search, then the 160 ms whole-circuit transient with tone and interferer at tt (about 10 minutes); it needs signoff, which supplies the corner's models and cells |
| `make signoff` | every configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI |

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. `.ci/run` installs the Python and Debian packages that the project uses, builds, runs the tests and the whole sign-off of each configuration, and prints signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | SPICE subcircuits, one block a file; the 48 unit lines of hoonel_caps were typed out by a one-off script |
| layout/ | Magic Tcl scripts of the drawn blocks |
| scripts/ | the layout rule check (LU.b and wide-metal spacing) |
| crossings/ | crossing-corner configuration and runner |
| rtl/ | test-mode controller in SystemVerilog, its testbench and the netlist writer |
| mk/ | Makefile fragments |
| benches/ | ngspice decks and command benches |
| tester/ | trim search and measurement code (Python package hoonel_tester) |
| tests/ | tests of the tester code, their cases and the planted faults |
| signoff/ | sign-off configurations, the copy of the locked limits and the pending list |
| doc/ | datasheet, review table and design notes |

The project is licensed under the Apache License 2.0 (LICENSE), as is the PDK.
