# Notch frequency drifting 11 % at fast_hot

## 1. Failure

The first whole sign-off run trimmed fast_hot to code 1 at 27 C and then read the notch at 55.7 Hz at 70 C, an error of 11.5 % against the 2.5 % limit (trim bench, schematic). The function row read 8.4 dB at fast_hot for the same reason. At tt the transconductance of one OTA moves by less than 0.1 % from 27 to 70 C.

## 2. Cause, as far as found

A scratch run of hoonel_bias alone at ff shows irep rising 31 % from 27 to 70 C where the PTAT reference rises 14 %. The iref mirror is right at both temperatures (the buffer bias follows the reference exactly), so the excess enters at the DAC node. The channel current of each closed bit switch is larger than the current of its PMOS bit device, by 0.24 nA for bit 0 at 70 C, and the N1 diode stack carries 13.9 nA where the DAC devices give 11.7 nA. The N1 diode also sits at only 54 mV at 70 C. The exact leakage path is not yet identified.

## 3. Next step

Find the path that feeds the DAC node at ff 70 C, then raise the density of the N1 mirror so its diode stays saturated. The f0 and function rows stay in signoff/pending until then.
