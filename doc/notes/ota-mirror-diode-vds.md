# OTA transconductance falling with temperature

## 1. Failure

The first unit OTA used single 0.5u/20u NMOS devices for the 1:3 recycling mirrors. Its transconductance at code 15 was 22.7 nS at tt 27 C but 15.1 nS at tt 70 C and 13.1 nS at ff 70 C (scratch AC runs of hoonel_bias with one hoonel_ota, output held at 0.45 V). The notch frequency would have moved by a third between the 27 C trim and the 70 C corner.

## 2. Cause

Long lv NMOS devices have a very low threshold (reverse short-channel effect). At 0.2 nA the mirror diode sat at 67 mV at 27 C and 33 mV at 70 C, so it was not saturated. Its output conductance then adds to its transconductance (4.2 nS against 6.6 nS at 70 C), and the small-signal mirror ratio fell from 3 to about 1.8.

## 3. Fix

Each mirror unit is a stack of four 0.3u/0.13u devices. Minimum length has the highest threshold of the lv NMOS, and the stack lowers the squares, so the diode sits at 230 mV at tt 27 C, 169 mV at tt 70 C, 94 mV at ff 70 C and 350 mV at ss 0 C. The replica in hoonel_bias holds the folding nodes at the diode voltage, so the ratio does not depend on saturation. The transconductance became 26.4, 26.2 and 25.6 nS at tt 0, 27 and 70 C, 27.0 nS at ff 70 C and 26.4 nS at ss 0 C.

## 4. Later change

The four-device stacks carried too much flicker noise (noise-attempts.md). hoonel_nstack now holds twelve 0.9u/0.13u devices with the same squares. With it and the committed hoonel_bias, the transconductance at code 15 is 23.5, 23.4 and 23.3 nS at tt 0, 27 and 70 C (scratch runs), a drift of 0.4 % at tt, and it rises 7.5 % from 27 to 70 C at ff. Most of that flatness at tt comes from a drift of about +3 % of the bias, which cancels a -3.4 % drift of the OTA itself (fast-hot-f0-drift.md).
