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

Each figure below comes from `signoff run signoff/hoonel.toml` on the schematic netlists, with every analog block as transistors and the controller as the kit's standard cells. No layout is drawn yet, so no figure is extracted. The bench that made each figure is named beside it. Rows listed in signoff/pending are not met at every corner.

RESULTS_TABLE

The CPU time of one run of each bench, single-threaded ngspice, is given in the next table.

CPU_TABLE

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
