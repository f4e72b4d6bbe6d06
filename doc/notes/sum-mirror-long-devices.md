# Sum mirror on long NMOS devices

## 1. Failure

The first version of the long-device chain kept the sum mirror's vc1 shifter (sum-mirror-code-linearity.md) and made N1 ten fingers of 0.3u/80u and N1o four. In a scratch copy of the DAC testbench at fast_hot the tail current at code 0 over code 15 was 0.8587, against 0.8544 of the law and 0.8558 of the previous stacks, and the smallest and largest steps were 0.966 and 0.979 of the design step. The trim span row allows at most 0.856 on f0. A scratch operating point at ff 70 C and code 0 had the sum diode at 129 mV, below its 142 mV saturation voltage.

With wider fingers (five of 0.5u/100u in N1, two in N1o) the diode was saturated, but the 2/5 ratio still fell from 0.40068 at code 0 to 0.39990 at code 31 (scratch operating points, tt 27 C), and the span at code 0 was 0.8553 at tt and 0.8563 at fast_hot.

## 2. Cause

Narrow lv NMOS fingers have a lower threshold, so ten 0.3u fingers at 2.9 nA sat 24 mV lower at ff 70 C than one 3u-wide device at 29 nA of the same W/L. The shifter carries a fixed current while the output cascode carries the coded one, so o1 moves about 10 mV against dac over the code range. A long lv NMOS device still changes its current by 0.019 % a mV of drain voltage at 100 um (0.5u/100u at 5.9 nA, tt 27 C), so that movement bends the ratio. A common-gate top device on each finger lowered this to 0.005 % a mV at tt but not at ff 70 C (0.025 % a mV).

## 3. Fix

The sum enters a cascode diode N1cd (ten 0.3u/20u fingers) on the sum diode, and the output cascode N1c (four such fingers) has its gate at dac. Both run at one current per finger, so o1 follows m1 in every code. The shifter (XPv, XNv) is removed and its ten units join the fixed units. The long diode sits at 268 mV at ss 0 C, so dac leaves the switches 203 mV of drain swing there at code 31.

The ratio is then 0.40036, 0.40031 and 0.40031 at codes 0, 15 and 31 (tt 27 C), and the span in the DAC testbench (signoff sim, schematic) is 0.8544 and 1.1553 at tt and slow_cold and 0.8550 and 1.1547 at fast_hot.

## 4. Other findings of the same work

- A narrow copy for the switch-gate replica (0.25u/100u under the 1u/100u diode) carried 0.21 of iref at ss 0 C and 0.43 at ff 27 C, so pc moved against p0. XN0q is 0.5u/200u (0.29 to 0.32 of iref), and the replica has ten units over five switch fingers, so the unit drains stay within 7 mV of p0.
- The scratch DAC testbench lost operating points at ss 0 C on two variants (1u/80u reference mirror, and 1.5u/100u), with the chaotic failures of dac-sweep-operating-point.md. The netlist in the tree converged at all 64 points at every corner.
