# Balun

The input stage M1 drives its signal current into node X, the source of the common-gate device M3. M2 takes X through CM onto its gate and inverts it onto node Y, the source of the second common-gate device M4. Cc1 carries Y to the gate of M3 and Cc2 carries X to the gate of M4, so M3 conducts gm3 (vY - vX) and M4 conducts gm4 (vX - vY). With gm3 equal to gm4 the two output currents are equal and opposite whatever the ratio of vY to vX, and equal loads RL1 and RL2 turn them into balanced voltages. The body effect of M3 and M4 adds a term that cancels only when Y swings as far as X, which is why M2 has about twice the gm of M3. That term is small: at tt the outputs stay within 0.01 dB of each other while Y is 2.9 dB below X.

So the nominal balance rests on gm3 against gm4, and those follow the bias currents of M3 and M4. Each common-gate device carries what is left of its input device's current after the bleed resistors RBX and RBY, which take about half of it:

    I3 = I1 - I(RBX)        I4 = I2 - I(RBY)

RBY is 3% stronger than RBX. On the schematic alone that made M3 and M4 carry the same current (1.12 and 1.13 mA at tt) with M2 running slightly above M1. The drawn core needs M2 a little lower, so RS2 is now 10% longer than RS (see below), and at tt the DC drop is 84 mV on RL1 and 76 mV on RL2 (operating point of the balun deck on the extracted core of commit 95ed140).

## Balance of the drawn core

The extracted core carries wiring that the schematic does not have. Before the trims below, the balun deck on the extracted core gave 5.3 to 8.8 deg and 0.06 to 0.54 dB over the four corners and the six crossings of the ranges (the two commands below, on commit a03f70d). Scratch runs of the same decks with groups of extracted capacitors removed showed where it comes from. The coupling of X to OUTN (11.6 fF, inside M3) and of Y to OUTP (11.8 fF, inside M4) is equal in the drawing but not in effect, because X and Y do not swing alike, and it accounts for about 0.16 dB at tt. The wiring of G3 and G4 adds 1.4 deg and that of the outputs 1.0 deg at tt. Equal wiring on X and Y alone would not have been enough: with every extracted wire removed the extracted devices still gave 5.2 deg at ff_hot_lv_wcs and a spread of 0.33 dB over the corners, because the kit's RF model of the one-finger instances differs from the schematic's devices.

We therefore trim the balun for the drawing. Three changes in the schematic are drawn in the core as well:

| Device | Change | What it does |
|---|---|---|
| CP | new cap_cmim, 4.5 by 4.5 um (31 fF), OUTN to VSS, bottom plate on VSS | delays OUTN, which takes the phase error from 6 to 9 deg down to 0.4 to 4.8 deg |
| RS2 | 2.75 um long, 10% over RS | lowers M2's current, which pulls the imbalance down more with slow transistors than with fast ones |
| RL2 | 10.01 um wide and 2.545 um long, about 2% under RL1 | centres the imbalance over the corners |

CP also raises the imbalance by about 0.09 dB for every 10 fF. We first took that back with a 10% longer RBX, but the bleed currents follow the sheet resistance of rppd, so that trim was about 0.2 dB stronger at the bcs passive corners than at wcs and ss_hot stayed at 0.21 dB. RS2 moves the imbalance by nearly the same amount at both passive corners, and what is left over the ten corners is a spread of about 0.29 dB between slow and fast transistors. RL2 centres it. A 5 nm step of its length moves every corner by about 0.03 dB, so the last step was taken on its width (10.01 um).

The schematic alone is no longer balanced, because it has no wiring for the trims to cancel (-0.29 dB and 0.4 deg at ss_hot). Balance is judged on the extracted core.

Runs on commit 95ed140, extracted core: `signoff sim signoff/rivtoll.toml balun --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3` and `signoff sim benches/crossings.toml balun --corner ss_cold_hv,ff_hot_lv,ff_cold_wcs,ff_hot_lv_wcs,ss_hot_bcs,ss_cold_bcs --samples 0 -j 3`. The figures are signed: OUTP over OUTN, and the phase of OUTP against -OUTN (positive where OUTP leads). The bench prints their magnitudes.

| Corner | Imbalance | Phase error |
|---|---|---|
| tt | -0.010 dB | -2.33 deg |
| ss_hot | +0.148 dB | -3.40 deg |
| ss_cold | +0.126 dB | -1.06 deg |
| ff_cold | -0.088 dB | -2.01 deg |
| ss_cold_hv | +0.101 dB | -0.41 deg |
| ff_hot_lv | -0.142 dB | -4.80 deg |
| ff_cold_wcs | -0.028 dB | -1.13 deg |
| ff_hot_lv_wcs | -0.076 dB | -3.91 deg |
| ss_hot_bcs | +0.125 dB | -4.34 deg |
| ss_cold_bcs | +0.117 dB | -1.81 deg |

Every corner is within 5 deg and 0.15 dB, but with little margin at ss_hot (0.148 dB) and ff_hot_lv (0.142 dB and 4.80 deg). A change to the drawing that moves either output by 1 fF must be checked at these two first.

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

## Mismatch on both netlists

The extracted core holds M1 and M2 as 48 one-finger instances, and the kit draws its 2 nm gate-length offset once for every instance whatever its area. On the extracted netlist that term, the largest of the table above, therefore averages over 48 draws, while the schematic draws it once for the whole device. The two netlists give different spreads for the same silicon, so we record both. The corners are ss_hot and ff_hot_lv, the crossing with the largest phase error of the extracted runs.

Every record below is 300 fixed-seed samples on commit 95ed140, made with `signoff sim CONFIG balun --corner C --samples 300 -j 3 --out build/mc-NAME` (CONFIG is signoff/rivtoll.toml for ss_hot and benches/crossings.toml for ff_hot_lv, and `--schematic` is added for the schematic) and read with `python3 tools/balun_samples.py build/mc-NAME`. One record took 106 s on 3 ngspice runs at a time, about 1 s of one thread a sample. The figures are signed as in the table above, and the worst is the sample farthest from zero.

| Corner | Netlist | Imbalance mean | Sigma | Worst (sample) | Phase mean | Sigma | Worst (sample) |
|---|---|---|---|---|---|---|---|
| ss_hot | extracted | +0.143 dB | 0.089 dB | +0.460 dB (100) | -3.40 deg | 0.238 deg | -4.04 deg (123) |
| ss_hot | schematic | -0.279 dB | 0.141 dB | -0.713 dB (294) | +0.43 deg | 0.261 deg | +1.13 deg (3) |
| ff_hot_lv | extracted | -0.147 dB | 0.088 dB | -0.446 dB (72) | -4.80 deg | 0.236 deg | -5.38 deg (123) |
| ff_hot_lv | schematic | -0.442 dB | 0.142 dB | -0.882 dB (294) | -1.18 deg | 0.251 deg | -2.04 deg (121) |

The extracted sigma of the imbalance is about 60% of the schematic's, as the averaged length term predicts, while the phase spread is nearly the same on both, since it rests less on M1 against M2.

The figure we quote for a part is the conservative one: the extracted nominal balance (the balance table above) plus three sigmas of the schematic's spread. That is 0.148 + 3 x 0.141 = 0.571 dB and 3.40 + 3 x 0.261 = 4.18 deg at ss_hot, and 0.142 + 3 x 0.142 = 0.568 dB and 4.80 + 3 x 0.251 = 5.55 deg at ff_hot_lv, against the specification's 1 dB and 10 deg.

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

The figure we quote for mismatch adds the schematic's spread to the extracted nominal offset: the extracted run without mismatch plus three times the schematic's sigma. The extracted nominal holds the wiring and the trims, which the schematic lacks, and the schematic's sigma keeps the gate-length offset of M1 and M2 as one draw a device. Silicon has no reason to average that offset over the fingers of one device, so the extracted sigma is likely optimistic. Records and runs are those of the mismatch section (commit 95ed140).

| Corner | Imbalance, extracted nominal plus 3 sigma of the schematic | Phase error, the same |
|---|---|---|
| ss_hot | 0.148 + 3 x 0.141 = 0.571 dB | 3.40 + 3 x 0.261 = 4.18 deg |
| ff_hot_lv | 0.142 + 3 x 0.142 = 0.568 dB | 4.80 + 3 x 0.251 = 5.55 deg |

Both are within the rows of 1 dB and 10 deg. Note that the phase at ff_hot_lv is over 5 deg once mismatch is counted, and that the 5 deg and 0.15 dB of the drawn core hold for the nominal runs only.

## Options we did not take

Longer M1 and M2 shrink the length term, but the input match and the noise figure pay for it. With L = 0.15 um (W = 144 um) the S11 rose to -10.5 dB and the LNA noise figure to 3.65 dB at tt, and with L = 0.18 um to -6.2 dB and 4.65 dB, before any retuning of Lg.

Drawing M1 or M2 as several separate instances would average the model's per-instance length draws and lower the simulated sigma without any change in the silicon, so we keep each as one device.

A smaller bleed share would cut the amplification, but M3 and M4 would then need a higher VGS (less room for M1) or more gm, and M2 would have to follow with more current.
