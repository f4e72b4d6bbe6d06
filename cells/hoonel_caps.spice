* ==============================================================================
* hoonel_caps.spice    loop capacitors C1, C2 and feed-forward Cff
* ==============================================================================

.subckt hoonel_caps n1 n2 vin vss

* the unit lines between the markers are typed out by cells/scripts/caps_units.py
* caps_units.py begin
* C1, n1 to ground, 24 units
XC1_1  n1   vss  cap_cmim w=74u l=74u  $ 74 um square: 8.2 pF a unit, inside the 5625 um2 MIM.g limit; 24 units (197 pF) keep the folded noise under the limit at fast_hot
XC1_2  n1   vss  cap_cmim w=74u l=74u
XC1_3  n1   vss  cap_cmim w=74u l=74u
XC1_4  n1   vss  cap_cmim w=74u l=74u
XC1_5  n1   vss  cap_cmim w=74u l=74u
XC1_6  n1   vss  cap_cmim w=74u l=74u
XC1_7  n1   vss  cap_cmim w=74u l=74u
XC1_8  n1   vss  cap_cmim w=74u l=74u
XC1_9  n1   vss  cap_cmim w=74u l=74u
XC1_10 n1   vss  cap_cmim w=74u l=74u
XC1_11 n1   vss  cap_cmim w=74u l=74u
XC1_12 n1   vss  cap_cmim w=74u l=74u
XC1_13 n1   vss  cap_cmim w=74u l=74u
XC1_14 n1   vss  cap_cmim w=74u l=74u
XC1_15 n1   vss  cap_cmim w=74u l=74u
XC1_16 n1   vss  cap_cmim w=74u l=74u
XC1_17 n1   vss  cap_cmim w=74u l=74u
XC1_18 n1   vss  cap_cmim w=74u l=74u
XC1_19 n1   vss  cap_cmim w=74u l=74u
XC1_20 n1   vss  cap_cmim w=74u l=74u
XC1_21 n1   vss  cap_cmim w=74u l=74u
XC1_22 n1   vss  cap_cmim w=74u l=74u
XC1_23 n1   vss  cap_cmim w=74u l=74u
XC1_24 n1   vss  cap_cmim w=74u l=74u

* C2, n2 to vin, 24 units, bottom plates on the driven side
XC2_1  n2   vin  cap_cmim w=74u l=74u  $ equal to C1 for Q = w0 C2/gQ = 2
XC2_2  n2   vin  cap_cmim w=74u l=74u
XC2_3  n2   vin  cap_cmim w=74u l=74u
XC2_4  n2   vin  cap_cmim w=74u l=74u
XC2_5  n2   vin  cap_cmim w=74u l=74u
XC2_6  n2   vin  cap_cmim w=74u l=74u
XC2_7  n2   vin  cap_cmim w=74u l=74u
XC2_8  n2   vin  cap_cmim w=74u l=74u
XC2_9  n2   vin  cap_cmim w=74u l=74u
XC2_10 n2   vin  cap_cmim w=74u l=74u
XC2_11 n2   vin  cap_cmim w=74u l=74u
XC2_12 n2   vin  cap_cmim w=74u l=74u
XC2_13 n2   vin  cap_cmim w=74u l=74u
XC2_14 n2   vin  cap_cmim w=74u l=74u
XC2_15 n2   vin  cap_cmim w=74u l=74u
XC2_16 n2   vin  cap_cmim w=74u l=74u
XC2_17 n2   vin  cap_cmim w=74u l=74u
XC2_18 n2   vin  cap_cmim w=74u l=74u
XC2_19 n2   vin  cap_cmim w=74u l=74u
XC2_20 n2   vin  cap_cmim w=74u l=74u
XC2_21 n2   vin  cap_cmim w=74u l=74u
XC2_22 n2   vin  cap_cmim w=74u l=74u
XC2_23 n2   vin  cap_cmim w=74u l=74u
XC2_24 n2   vin  cap_cmim w=74u l=74u
* caps_units.py end

* excess-phase cancellation
XCff    n1   vin  cap_cmim w=29u l=35.5u  $ 1.54 pF: cancels the loop OTAs' excess phase at f0, set by a depth sweep at tt on the extracted core

.ends hoonel_caps
