# Sum mirror ratio falling with the code

## 1. Failure

With a fixed replica for the cascode gate vc1 of the sum mirror (ten DAC units into a one-finger cascode diode over a one-finger stack diode), the tail current at code 0 over code 15 was 0.8562 at tt 27 C, above the 0.8544 of the law, and the trim span row (at most 0.856 on f0) had no room left for the OTA. Scratch operating points of hoonel_bias (tt, 27 C) gave the 4/10 ratio of N1o to N1 as 0.40072, 0.39987 and 0.39909 at codes 0, 15 and 31.

## 2. Cause

The DAC sum moves dac by about 10 mV over the code range, while the fixed replica held o1, the drain of the output stack, in place. The output stack's current then changed with its Vds, 0.022 % a mV at tt 27 C, most of it from drain-induced barrier lowering in the top 0.13u device.

## 3. Fix

vc1 is now dac plus the Vgs of one cascode finger: ten of the 88 fixed DAC units flow through that cascode diode into dac, so vc1 follows dac. The top device of each sum-mirror stack is 1u long, so the stack's current hardly depends on its drain. The ratio is then 0.40003, 0.40000 and 0.39997 at tt and 0.40008, 0.40000 and 0.39993 at ff 27 C (same scratch operating points), and the DAC testbench's smallest and largest step over the design step are 0.995 and 1.003 at tt 27 C.

## 4. Later change

The sum mirror was rebuilt of long devices for matching (doc/notes/bias-chain-mismatch.md). Its output cascode now takes its gate from a cascode diode at the same density in series with the sum diode, so the vc1 shifter is gone; the ratio reads 0.40036 at code 0 and 0.40031 at code 31 (doc/notes/sum-mirror-long-devices.md).
