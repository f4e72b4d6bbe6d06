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

The figures below come from sign-off run r12, the `.ci/run` of commit e9eaefc on a clean clone (`signoff run signoff/hoonel.toml -j 8`, 2026-12-25), and from scratch runs where the table says so. hoonel_ota and hoonel_caps are drawn, so every bench of that run simulates them extracted (capacitance only), and the other analog blocks as schematic transistors with estimated wire loads; the controller is the kit's standard cells. The corners are tt (27 C, 1.2 V), slow_cold (ss, 0 C, 1.08 V, slow passives) and fast_hot (ff, 70 C, 1.32 V, fast passives), and ten fixed-seed mismatch samples at tt. Rows that the specification judges on the mismatch samples give no plain tt value. Stretch rows are printed and gate nothing. Rows in signoff/pending are not met at every corner or not built.

| row | limit | tt | worst seen (where) | source | run | status |
|---|---|---|---|---|---|---|
| depth_50 | >= 30 dB | (samples only) | 63.2 (sample 4); samples 1, 3, 6 not measured | extracted core | r12 | pending |
| depth_60 | >= 30 dB | (samples only) | 60.8 (sample 7); samples 1, 3, 6 not measured | extracted core | r12 | pending |
| depth_50_typ | >= 40 dB | 67.4 | 67.4 (tt) | extracted core | r12 | met (stretch) |
| depth_60_typ | >= 40 dB | 79.8 | 79.8 (tt) | extracted core | r12 | met (stretch) |
| f0_50 | <= 2.5 % | (samples only) | 10.4 (sample 9); samples 1, 3, 6 not measured | extracted core | r12 | missed |
| f0_60 | <= 2.5 % | (samples only) | 10.5 (sample 9) | extracted core | r12 | missed |
| f0_50_corners | <= 2.5 % | 0.30 | 0.30 (tt); 0.15 at fast_hot; slow_cold not measured | extracted core | r12 | pending |
| f0_60_corners | <= 2.5 % | 0.31 | 0.31 (tt); 0.11 at fast_hot; slow_cold not measured | extracted core | r12 | pending |
| depth_50_corners | >= 30 dB | 67.4 | 52.3 (fast_hot); slow_cold not measured | extracted core | r12 | pending |
| depth_60_corners | >= 30 dB | 79.8 | 56.9 (fast_hot); slow_cold not measured | extracted core | r12 | pending |
| f0_50_untrimmed | -25 to 25 % | -0.66 | 9.52 (fast_hot) | extracted core | r12 | met (stretch) |
| passband_50 | <= 1 dB | 0.44 | 0.44 (fast_hot); slow_cold not measured | extracted core | r12 | pending |
| trim_span_low | <= 0.856 | 0.854 | 0.854 (tt) | extracted core | r12 | pending (slow_cold) |
| trim_span_high | >= 1.149 | 1.156 | 1.156 (tt) | extracted core | r12 | pending (slow_cold) |
| psrr_50 | >= 36 dB | (samples only) | 65.1 (sample 2) | extracted core | r12 | pending |
| psrr_50_corners | >= 36 dB | - | 61.5 (fast_hot) | schematic | scratch | pending |
| noise_50 | <= 50 uVrms | - | 47.7 (fast_hot, first-cut chain) | schematic | scratch | pending |
| power | <= 1 uW | 0.290 | 0.290 (tt) | extracted core | scratch | met |
| function_typ | >= 20 dB | 34.0 | 34.0 (tt) | extracted core | scratch | met |
| function | >= 16 dB | 34.0 | slow_cold not measured | extracted core | scratch | pending |
| dac_monotonic | > 0 | 0.995 | 0.983 (fast_hot) | schematic | scratch | met |
| dac_step | <= 1.5 | 1.003 | 1.005 (slow_cold) | schematic | scratch | met |
| bias_drift | <= 0.5 % | 0.125 | 0.347 (fast_hot) | schematic | scratch | met |
| ota_fold_x, ota_fold_y | <= 10 mV | 0.69, 0.09 | 1.48 (fast_hot); slow_cold not measured | schematic | scratch | pending |
| views rows | see signoff/hoonel.toml | met | met at tt and fast_hot; slow_cold not measured | schematic | scratch | pending |
| sndr, model_f0, flow_* | | - | - | - | - | not built |

The drawn blocks have configurations of their own. signoff/hoonel_ota.toml passes DRC, LVS and its row (ota.dc_gain_db at least 60 dB, 68.4 dB worst at slow_cold). signoff/hoonel_caps.toml passes LVS, its row (C2 over C1 within 0.5 %, 0.030 % worst) and its planted fault, and is open on the kit's recommended MIM.gR rule, a chip-level limit of 174800 um2 of MIM that the loop capacitors alone exceed (doc/notes/caps-mim-area.md).

The planted fault buffer_bias_ten_units is caught by the power figure: the power deck starts from the all-off state of a supply ramp, and the patched circuit reads 1.81 uW against the 1 uW limit (scratch `signoff sim` of the patched copy at tt). From the fixture's nodesets the patched circuit had lost its operating point instead.

Sign-off run r12 had not finished when this table was written, so it holds the figures that its finished bench runs printed (trim at tt, fast_hot and nine of ten samples; psrr on one sample) and, where r12 had not reached a bench, the scratch `signoff sim` runs of the same netlists named "scratch". Every limit and the reason of each open row is in signoff/pending. The whole-circuit operating point does not converge within the benches' time limits at slow_cold or on three of the mismatch samples (doc/notes/slow-cold-operating-point.md, doc/notes/sample-start-operating-point.md), and sample 9 trims to code 0 and still lands 10.4 % high. The finished trim runs of r12 took 212 s (tt) and 174 to 895 s on the samples, so the sign-off is still well over its 2 CPU-hour budget (doc/notes/signoff-time.md).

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
