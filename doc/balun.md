# Balun

The input stage M1 drives its signal current into node X, the source of the common-gate device M3. M2 takes X through CM onto its gate and inverts it onto node Y, the source of the second common-gate device M4. Cc1 carries Y to the gate of M3 and Cc2 carries X to the gate of M4, so M3 conducts gm3 (vY - vX) and M4 conducts gm4 (vX - vY). With gm3 equal to gm4 the two output currents are equal and opposite whatever the ratio of vY to vX, and equal loads RL1 and RL2 turn them into balanced voltages. The body effect of M3 and M4 adds a term that cancels only when Y swings as far as X, which is why M2 has about twice the gm of M3. That term is small: at tt the outputs stay within 0.01 dB of each other while Y is 2.9 dB below X.

So the nominal balance rests on gm3 against gm4, and those follow the bias currents of M3 and M4. Each common-gate device carries what is left of its input device's current after the bleed resistors RBX and RBY, which take about half of it:

    I3 = I1 - I(RBX)        I4 = I2 - I(RBY)

RBY is 3% stronger than RBX so that M3 and M4 carry the same current (1.12 and 1.13 mA at tt) with M2 running slightly above M1.

## What sets the balance over mismatch

Because the bleeds take a fixed share, a relative error of I1 against I2 comes out about twice as large in I3 against I4, and the imbalance follows it. Everything else is small. A 1 mV offset on the gate of M3 or M4 moves the imbalance by 0.01 dB, one on a cascode_amp device by 0.003 dB or less (M5 and M6), and the MIM capacitors have no mismatch in the PDK's libraries.

The PDK's mismatch model gives every sg13_lv_nmos instance a VTH offset with a sigma of 3.9 mV over the square root of its area in um², and also a gate-length offset with a sigma of 2 nm that does not shrink with area. At L = 0.13 um, 2 nm is 1.5% of the length, and the VTH roll-off at this length adds about half as much again to its effect on the current. In the first cut a 1-sigma length draw on M1 moved the imbalance by 0.23 dB, against 0.10 dB for a 1-sigma VTH draw, so a larger gate area could not have helped much.

We therefore degenerate M1 and M2 at DC. RS (36 ohm rppd) sits under M1 and RS2, its copy, under M2, so the current error of either device is divided by 1 + gm RS, about 1.9 at tt. A 5 pF cap_cmim across each resistor (CS, CS2) bypasses it at 5.8 GHz, so that Ls stays the only RF degeneration of M1. The reference diodes MR and MR2 are degenerated alike by RSR and RSR2 (1.72 kohm, 48 times RS, since each diode is one finger of its 48-finger device), which keeps the mirror ratio. The diodes share one gate node, so their own mismatch moves M1 and M2 together and barely reaches the balance.

The degeneration costs M1 and M2 about 80 mV of VDS. We took 40 mV of it back by moving the common-gate bias VCG from 50 mV to 10 mV under VDD (RCG shortened from 7.4 um to 1 um), since M3 and M4 had more than 400 mV of margin. The degeneration also makes the mirror ratio closer to 48 and CS shortens the effective Ls a little, which raised the gain to the tank by 0.5 dB at tt and improved S11 at 5.8 GHz from -15.5 dB to -20.5 dB.

## Contributions

Each figure comes from the schematic. The mismatch libraries are off (mos_tt, res_typ), and each MOS gets in turn a 1 mV DC source in series with its gate and then 2 nm more gate length. Each resistor gets 1% more resistance (1% less width). The change of the signed imbalance (OUTP over OUTN) is scaled by that device's sigma, from the PDK's mismatch library for the MOS and from 500 copies of the resistor under res_typ_mismatch. A pair's contribution is the root sum of squares of its two devices.

Run: `python3 tools/balun_mismatch.py --corner tt` on the schematics of commit 9730242.

| Pair | Parameter | Sensitivity | Sigma | Contribution |
|---|---|---|---|---|
| M1, M2 | VTH | -0.056, +0.053 dB/mV | 0.99 mV | 0.076 dB |
| M1, M2 | L | -0.060, +0.055 dB/nm | 2 nm | 0.163 dB |
| M3, M4 | VTH | -0.010, +0.009 dB/mV | 1.71 mV | 0.022 dB |
| M3, M4 | L | +0.002, -0.001 dB/nm | 2 nm | 0.004 dB |
| MR, MR2 | VTH | +0.002, +0.002 dB/mV | 6.84 mV | 0.016 dB |
| MR, MR2 | L | +0.002, +0.002 dB/nm | 2 nm | 0.005 dB |
| RS, RS2 | R | +0.045, -0.043 dB/% | 0.23% | 0.014 dB |
| RBX, RBY | R | -0.051, +0.046 dB/% | 0.26% | 0.018 dB |
| RL1, RL2 | R | -0.075, +0.075 dB/% | 0.30% | 0.032 dB |
| all | | | | 0.186 dB |

The same run on the first cut (commit 2900664, no RS) gave 0.148 dB for the VTH of M1 and M2 and 0.324 dB for their length, 0.359 dB in all. The root sum at the other corners is 0.150 dB (ss_hot), 0.198 dB (ss_cold) and 0.210 dB (ff_cold).

## Results

Mismatch runs are `signoff sim signoff/rivtoll.toml balun --corner CORNER -j 2`, which adds the 30 fixed-seed samples, and the same with `--samples 300`. The sigma and the mean are those of the signed imbalance over 300 samples, read from the run folders.

| Figure | First cut (2900664) | Now (9730242) |
|---|---|---|
| Imbalance, no mismatch, tt | 0.001 dB | 0.004 dB |
| Worst of 30 samples, tt | 1.13 dB (sample 15) | 0.59 dB (sample 15) |
| Sigma over 300 samples, tt | 0.370 dB | 0.168 dB (mean 0.010 dB) |
| Worst of 300 samples, tt | 1.33 dB, 4 over 1 dB | 0.59 dB (sample 15), none over 1 dB |
| Sigma over 300 samples, ff_cold | | 0.190 dB (mean 0.038 dB), worst 0.71 dB (sample 104) |

| Corner | Imbalance | Phase error | Worst of 30 samples | Worst phase of 30 samples |
|---|---|---|---|---|
| tt | 0.004 dB | 3.3 deg | 0.59 dB | 3.7 deg |
| ss_hot | 0.043 dB | 4.3 deg | 0.47 dB | 4.6 deg |
| ss_cold | 0.049 dB | 3.1 deg | 0.57 dB | 3.4 deg |
| ff_cold | 0.022 dB | 2.8 deg | 0.65 dB | 3.3 deg |

Sample 15 is the worst of the 30 at three corners, with a large length draw on M1. Note that these figures are for the schematic with estimated wire loads. Any asymmetry that the drawn core adds between the X and Y paths shifts the whole distribution.

## Options we did not take

Longer M1 and M2 shrink the length term, but the input match and the noise figure pay for it. With L = 0.15 um (W = 144 um) the S11 rose to -10.5 dB and the LNA noise figure to 3.65 dB at tt, and with L = 0.18 um to -6.2 dB and 4.65 dB, before any retuning of Lg.

Drawing M1 or M2 as several separate instances would average the model's per-instance length draws and lower the simulated sigma without any change in the silicon, so we keep each as one device.

A smaller bleed share would cut the amplification, but M3 and M4 would then need a higher VGS (less room for M1) or more gm, and M2 would have to follow with more current.
