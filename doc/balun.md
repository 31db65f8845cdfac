# Balun

The input stage M1 drives its signal current into node X, the source of the common-gate device M3. M2 takes X through CM onto its gate and inverts it onto node Y, the source of the second common-gate device M4. Cc1 carries Y to the gate of M3 and Cc2 carries X to the gate of M4, so M3 conducts gm3 (vY - vX) and M4 conducts gm4 (vX - vY). With gm3 equal to gm4 the two output currents are equal and opposite whatever the ratio of vY to vX, and equal loads RL1 and RL2 turn them into balanced voltages.

The body effect and the output conductance of M3 and M4 add a term to that, which cancels only when Y swings as far as X. With vY = -a vX it shrinks OUTP against OUTN by about (1 - a)(gmb + gds)/((1 + a) gm), and gmb + gds is 0.13 to 0.18 of gm over the corners. Y carries about 110 fF of wiring on the drawn core besides the drain of M2, so M2 needs far more than twice the gm of M4 to make a reach 1. M2 therefore has 64 fingers where M1 has 48, and at tt its gm is 2.85 times that of M4 and Y swings 0.72 of X (extracted core).

Each common-gate device carries what is left of its input device's current after the bleed resistors RBX and RBY:

    I3 = I1 - I(RBX)        I4 = I2 - I(RBY)

M1 and M2 share one gate node, and RS2 (39 ohm) degenerates M2's 64 fingers a little more than RS does M1's 48, so M2 carries 2.46 mA at tt against 2.18 mA in M1. RBY is 6.95 um long against 9 um for RBX and takes the difference, so M3 and M4 carry 1.07 and 1.04 mA at tt (operating point of the balun deck on the extracted core).

## Balance with a bias that follows temperature

IBIAS is 28 uA flat plus 20.5 uA PTAT, so M1 and M2 carry 26% more current at 125 C than at -40 C. The bleeds follow VGS3 + 10 mV over an rppd, which hardly moves with temperature. The common-gate current is the difference of the two and swings far more: 0.57 mA at ss_cold_bcs and 1.56 mA at ff_hot_lv_wcs. That moves gm, gds and a together, and the balance follows them wherever a is well under 1.

With M2 as a copy of M1, a was 0.49 to 0.82 over the ten points, and the imbalance ran from +0.354 dB at ss_cold_bcs to -0.243 dB at ff_hot_lv, signed as in the table below (`signoff sim` of the balun deck at the ten points, commit f3a169f, extracted core). The larger M2 raises a to 0.57 to 0.94 and leaves about a third of that drift.

M2 and M3 still run at different current densities (15 and 27 uA/um at tt), and their gm ratio moves from 2.3 to 4.2 over the ten points. Bringing the two to one density made the balance worse, either by widening M3 and M4 or by bleeding more of their current, as the failure notes record.

## Balance of the drawn core

The extracted core carries wiring that the schematic does not have. The coupling of X to OUTN (11.5 fF, inside M3) and of Y to OUTP (11.8 fF, inside M4) is equal in the drawing but not in effect, because X and Y do not swing alike. The wiring of G3, G4 and the outputs adds about 1 deg each at tt, and the kit's RF model of the one-finger instances differs from the schematic's devices. The balun is trimmed for the drawing, and every trim is drawn in the core as well:

| Device | Size | What it does |
|---|---|---|
| M2 | 64 fingers of 2.5 um (160 um), drawn as two halves of 32 | raises a, so the balance follows the bias far less |
| RBY | 4 by 6.95 um | takes the current that M2 carries over M1, so M3 and M4 run within 2% at tt |
| RS2 | 20 by 2.7 um (39 ohm) | sets M2's current; the split between I3 and I4 that it leaves pulls the imbalance down more at low common-gate current |
| CP | cap_cmim, 4.5 by 4.5 um (31 fF), OUTN to VSS, bottom plate on VSS | delays OUTN, the phase trim |
| RL1, RL2 | 10 by 2.68 um (77 ohm) and 10.06 by 2.51 um (72 ohm) | centre the imbalance over the ten points at about the old load |

A 1% step of RL2 moves every point by about 0.075 dB. RS2 and RBY were set first by a search over the ten points with RL2 held equal to RL1, since together they set the spread, and RL2 then took out the centre. Layout lengths snap to 0.01 um (RL2 was once drawn 2.545 um and extracted as 2.55 um), so the last step is taken on a width.

The schematic alone is not balanced, because it has no wiring for the trims to cancel. Balance is judged on the extracted core.

Runs on commit e0fbc03, extracted core: `signoff sim signoff/rivtoll.toml balun --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_bcs --samples 0 -j 3` and `signoff sim benches/crossings.toml balun --corner ss_cold_hv,ff_hot_lv,ff_cold_wcs,ff_hot_lv_wcs,ss_hot_bcs,ss_cold_bcs --samples 0 -j 3`. The figures are signed: OUTP over OUTN, and the phase of OUTP against -OUTN (positive where OUTP leads). The bench prints their magnitudes. The figures of commit f3a169f, before the change, are given beside them.

| Point | Imbalance | Phase error | a = vY / -vX | I3, I4 | Before: imbalance, phase |
|---|---|---|---|---|---|
| tt | +0.014 dB | -0.29 deg | 0.72 | 1.068, 1.036 mA | +0.021 dB, -2.41 deg |
| ss_hot | +0.100 dB | -0.70 deg | 0.63 | 1.287, 1.272 mA | +0.033 dB, -2.99 deg |
| ss_cold | +0.093 dB | +0.91 deg | 0.84 | 0.760, 0.696 mA | +0.310 dB, -1.29 deg |
| ff_cold | -0.021 dB | -0.34 deg | 0.78 | 0.908, 0.868 mA | +0.062 dB, -2.36 deg |
| ss_hot_bcs | +0.006 dB | -1.76 deg | 0.67 | 1.101, 1.085 mA | -0.013 dB, -3.92 deg |
| ss_cold_hv | +0.059 dB | +1.48 deg | 0.85 | 0.875, 0.807 mA | +0.248 dB, -0.66 deg |
| ff_hot_lv | -0.101 dB | -2.13 deg | 0.58 | 1.400, 1.423 mA | -0.243 dB, -4.30 deg |
| ff_cold_wcs | +0.097 dB | +0.68 deg | 0.73 | 1.087, 1.051 mA | +0.098 dB, -1.51 deg |
| ff_hot_lv_wcs | +0.005 dB | -1.15 deg | 0.57 | 1.564, 1.583 mA | -0.164 dB, -3.44 deg |
| ss_cold_bcs | -0.059 dB | +0.15 deg | 0.94 | 0.568, 0.500 mA | +0.354 dB, -1.86 deg |

Every point is within 0.101 dB and 2.13 deg, against the 0.15 dB and 5 deg that the drawing is held to. A change to the drawing that moves either output by 1 fF must be checked at ss_hot and ff_hot_lv first, which sit at the two ends of the spread.

## What sets the balance over mismatch

Because the bleeds take a fixed share, a relative error of I1 against I2 comes out about twice as large in I3 against I4, and the imbalance follows it. Everything else is small. A 1 mV offset on the gate of M3 or M4 moves the imbalance by 0.01 dB, one on a cascode_amp device by 0.003 dB or less (M5 and M6), and the MIM capacitors have no mismatch in the PDK's libraries.

The PDK's mismatch model gives every sg13_lv_nmos instance a VTH offset with a sigma of 3.9 mV over the square root of its area in um², and also a gate-length offset with a sigma of 2 nm that does not shrink with area. At L = 0.13 um, 2 nm is 1.5% of the length, and the VTH roll-off at this length adds about half as much again to its effect on the current. In the first cut a 1-sigma length draw on M1 moved the imbalance by 0.23 dB, against 0.10 dB for a 1-sigma VTH draw, so a larger gate area could not have helped much.

We therefore degenerate M1 and M2 at DC. RS (36 ohm rppd) sits under M1 and RS2, its copy, under M2, so the current error of either device is divided by 1 + gm RS, about 1.9 at tt. A 5 pF cap_cmim across each resistor (CS, CS2) bypasses it at 5.8 GHz, so that Ls stays the only RF degeneration of M1. The reference diodes MR and MR2 are degenerated alike by RSR and RSR2 (1.72 kohm, 48 times RS, since each diode is one finger of its 48-finger device), which keeps the mirror ratio. The diodes share one gate node, so their own mismatch moves M1 and M2 together and barely reaches the balance.

The degeneration costs M1 and M2 about 80 mV of VDS. We took 40 mV of it back by moving the common-gate bias VCG from 50 mV to 10 mV under VDD (RCG shortened from 7.4 um to 1 um), since M3 and M4 had more than 400 mV of margin. The degeneration also makes the mirror ratio closer to 48 and CS shortens the effective Ls a little, which raised the gain to the tank by 0.5 dB at tt and improved S11 at 5.8 GHz from -15.5 dB to -20.5 dB.

## Contributions

Each figure comes from the schematic. The mismatch libraries are off (mos_tt, res_typ), and each MOS gets in turn a 1 mV DC source in series with its gate and then 2 nm more gate length. Each resistor gets 1% more resistance (1% less width). The change of the signed imbalance (OUTP over OUTN) is scaled by that device's sigma, from the PDK's mismatch library for the MOS and from 500 copies of the resistor under res_typ_mismatch. A pair's contribution is the root sum of squares of its two devices.

Run: `python3 tools/balun_mismatch.py --corner tt` on the schematics of commit 9730242, when M2 was still a copy of M1. It has not been run again on the 64-finger M2.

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

The extracted core holds M1 and M2 as 48 and 64 one-finger instances, and the kit draws its 2 nm gate-length offset once for every instance whatever its area. On the extracted netlist that term, the largest of the table above, therefore averages over the fingers, while the schematic draws it once for the whole device. The two netlists give different spreads for the same silicon, so we record both. The corners are ss_hot and ss_cold_bcs, the crossing where the common-gate devices carry least current and a current error of M1 against M2 weighs most in I3 against I4.

Every record below is 300 samples with seed 17 on commit e0fbc03, made with `signoff sim CONFIG balun --corner C --samples 300 --seed 17 -j 3 --out build/mc-NAME` (CONFIG is signoff/rivtoll.toml for ss_hot and benches/crossings.toml for ss_cold_bcs, and `--schematic` is added for the schematic) and read with `python3 tools/balun_samples.py build/mc-NAME`. One record took about 2 minutes on 3 ngspice runs at a time. The figures are signed as in the balance table, and the worst is the sample farthest from zero.

| Corner | Netlist | Imbalance mean | Sigma | Worst (sample) | Phase mean | Sigma | Worst (sample) |
|---|---|---|---|---|---|---|---|
| ss_hot | extracted | +0.099 dB | 0.073 dB | +0.305 dB (170077) | -0.71 deg | 0.219 deg | -1.30 deg (170184) |
| ss_hot | schematic | -0.279 dB | 0.133 dB | -0.602 dB (170152) | +2.23 deg | 0.246 deg | +2.79 deg (170151) |
| ss_cold_bcs | extracted | -0.063 dB | 0.159 dB | -0.494 dB (170083) | +0.13 deg | 0.207 deg | +0.78 deg (170128) |
| ss_cold_bcs | schematic | -0.709 dB | 0.367 dB | -1.704 dB (170049) | +1.94 deg | 0.387 deg | +3.18 deg (170071) |

The extracted sigma of the imbalance is about 45% to 55% of the schematic's, as the averaged length term predicts. At ss_cold_bcs M3 and M4 carry about 0.5 mA of the 1.8 and 2.1 mA in M1 and M2, so a current error between M1 and M2 comes out about four times as large in I3 against I4, and the spread is 2.8 times that at ss_hot on the schematic.

The figure we quote for a part is the conservative one: the extracted nominal balance (the balance table above) plus three sigmas of the schematic's spread.

| Corner | Imbalance, extracted nominal plus 3 sigma of the schematic | Phase error, the same |
|---|---|---|
| ss_hot | 0.100 + 3 x 0.133 = 0.499 dB | 0.70 + 3 x 0.246 = 1.44 deg |
| ss_cold_bcs | 0.059 + 3 x 0.367 = 1.160 dB | 0.15 + 3 x 0.387 = 1.31 deg |

The phase is well within the specification's 10 deg. The imbalance at ss_cold_bcs is not within its 1 dB: the conservative figure misses by 0.16 dB, while the extracted record's worst sample is 0.494 dB. The 30-sample rows in CI run at tt only, so this miss shows in no CI row. The same schematic record on commit f3a169f, before the change, gave a sigma of 0.352 dB at ss_cold_bcs with a nominal of 0.354 dB extracted, 1.41 dB by the same sum, so the miss is older than the 64-finger M2 and now smaller.

## Results

Mismatch runs are `signoff sim signoff/rivtoll.toml balun --corner CORNER -j 2`, which adds the 30 fixed-seed samples, and the same with `--samples 300`. The sigma and the mean are those of the signed imbalance over 300 samples, read from the run folders.

| Figure | First cut (2900664) | Commit 9730242 |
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

The figure we quote for mismatch adds the schematic's spread to the extracted nominal offset, as the mismatch section does. The extracted nominal holds the wiring and the trims, which the schematic lacks, and the schematic's sigma keeps the gate-length offset of M1 and M2 as one draw a device. Silicon has no reason to average that offset over the fingers of one device, so the extracted sigma is likely optimistic.

## Options we did not take

Longer M1 and M2 shrink the length term, but the input match and the noise figure pay for it. With L = 0.15 um (W = 144 um) the S11 rose to -10.5 dB and the LNA noise figure to 3.65 dB at tt, and with L = 0.18 um to -6.2 dB and 4.65 dB, before any retuning of Lg.

Drawing M1 or M2 as several separate instances would average the model's per-instance length draws and lower the simulated sigma without any change in the silicon, so we keep each as one device.

A smaller bleed share would cut the amplification, but M3 and M4 would then need a higher VGS (less room for M1) or more gm, and M2 would have to follow with more current.
