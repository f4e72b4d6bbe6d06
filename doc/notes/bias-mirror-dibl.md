# Bias currents 45 % high

## 1. Failure

With plain NMOS mirrors from the iref diode and from the DAC output, the replica current irep was 1.20 nA at tt where 0.83 nA was designed (scratch run of hoonel_bias at code 15), and the OTA transconductance was 34 nS.

## 2. Cause

The diodes sat at about 0.2 V and the outputs at 0.8 to 0.9 V. Drain-induced barrier lowering of the 0.5u/20u NMOS at 10 nA gave each mirror 19 % more output current, and two mirrors are in series.

## 3. Fix

Both NMOS mirrors are cascoded by a diode stack (XN0c, XN0oc, XN0bc and XN1c, XN1oc), so each output device sees the diode's Vds. irep became 0.840 nA and the transconductance 22.7 nS with the single-device mirrors of that time.
