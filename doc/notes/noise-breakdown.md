# Output noise by device and cause

## 1. Method

`make noise-breakdown` runs the noise bench at tt and fast_hot (`signoff sim signoff/hoonel.toml noise --corner C --samples 0` with HOONEL_NOISE_DEVICES=1). The 50 Hz deck then runs `.noise v(out) vsig dec 20 0.1 1meg 1`, so ngspice keeps every device's spectrum in the noise1 plot, and writes the plot to noise50_devices.dat. benches/noise_breakdown.py integrates each spectrum over 0.5 to 250 Hz with the images that the 1 kS/s sampler folds in, divides by the 1 Hz gain as the bench does, and sums the devices by cause. The flicker part of a device is its PSP flicker source, and the rest is counted as white. Each device's figures are left in noise_devices.csv of the corner's folder.

The OTA's devices are sorted by their nodes, so the drawn and extracted cell is read as well as the schematic. A pair half whose drain is na or nb feeds the 1:3 mirror (x3 path), and the other half feeds the folding node directly (x1 path). A chain of stack devices whose top node is its own gate is a mirror diode, and the other chains are mirror outputs. The sampler's reset switch belongs to the bench fixture, not to the IP.

## 2. As built

The table below gives the breakdown of the tree at commit 875ca98 (circuit of d6eb3a4, extracted core), in uV² of folded output noise.

| cause | kind | tt, code 16 | fast_hot, code 8 |
|---|---|---|---|
| input pair, x3 path | white | 523.1 | 658.7 |
| mirror stack diodes | flicker | 330.9 | 361.4 |
| mirror stack diodes | white | 221.9 | 285.9 |
| PMOS load mirror | white | 106.2 | 141.6 |
| PMOS load mirror | flicker | 112.5 | 128.5 |
| mirror stack outputs | flicker | 111.0 | 124.2 |
| mirror stack outputs | white | 74.7 | 99.0 |
| buffer | white | 97.2 | 139.8 |
| buffer | flicker | 71.0 | 77.1 |
| buffer low-pass rppd | white | 32.6 | 41.4 |
| input pair, x1 path | white | 58.5 | 75.5 |
| input pair, x3 path | flicker | 66.8 | 70.8 |
| sampler reset switch (fixture) | flicker | below 0.1 % | 48.5 |
| folded total | | 1825.3 (42.72 uVrms) | 2278.6 (47.73 uVrms) |

The devices sum to within 2.2 uV² of the folded total at both corners. The loop's white noise (pair, stacks and load) is about 55 % of the total and scales with 1/C. The stacks' flicker, the buffer and the sampler leak do not.

## 3. With the cuts tried

The cuts tried in doc/notes/noise-array.md (PMOS load mirror 1u/40u, mirror stacks of 0.7u/0.13u, buffer at twice its current, Cff 2.82 pF) gave the breakdown below, with 24 units a capacitor (`make noise-breakdown` on a scratch branch with those cells, extracted core). They were not adopted, so section 2 describes the circuit as built.

| cause | kind | tt, code 17 | fast_hot, code 8 |
|---|---|---|---|
| input pair, x3 path | white | 527.6 | 654.3 |
| mirror stack diodes | white | 223.5 | 286.6 |
| mirror stack diodes | flicker | 218.3 | 237.6 |
| PMOS load mirror | white | 106.6 | 143.9 |
| mirror stack outputs | white | 75.5 | 100.7 |
| buffer | white | 55.3 | 85.1 |
| mirror stack outputs | flicker | 73.3 | 82.8 |
| input pair, x1 path | white | 59.1 | 76.1 |
| input pair, x3 path | flicker | 67.5 | 71.1 |
| buffer | flicker | 62.2 | 68.5 |
| sampler reset switch (fixture) | flicker | below 0.1 % | 48.3 |
| buffer low-pass rppd | white | 32.8 | 41.6 |
| PMOS load mirror | flicker | 26.9 | 31.6 |
| folded total | | 1547.4 (39.34 uVrms) | 1955.0 (44.22 uVrms) |

What is left is mostly the shot noise of the loop's currents. The PMOS channels read 1.85 times 2qI because of the kit's fnto, and no sizing changes that.
