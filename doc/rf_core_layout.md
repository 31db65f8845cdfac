# rf_core layout

The drawn core is the input stage and the cross-coupled balun (spice/rf_core.spice with its two leaves), 28 devices in all. Lg and Ls stay outside as lumped coils. The layout is one Magic script, `layout/rf_core.tcl`, which places the kit's generator cells by hand and joins them with straight wires. `make layout` runs it in batch and writes `build/layout/rf_core.gds`. Then `layout/mark_resistors.py` adds the EXTBlock mark over each rppd, because Magic leaves that layer out of its GDS.

![rf_core layout](rf_core_layout.png)

The picture is made by `klayout -b -r tools/layout_png.py` after `make layout`.

## Floorplan

The core is 55,300 um² (329 by 168 um) and symmetric about x = 0, the axis of the core. The devices sit in two rows above a wiring channel, and the six MIM capacitors in one band below it. Every pair below is placed at mirrored positions, the left member first.

| Place | From the axis outward |
|---|---|
| Upper row | RL1, RL2; RBX, RBY; dummies DL, DR; M4A, M4B; M3A, M3B; MB1, MB2; RCG and its dummy DC; RB3, RB4 |
| Lower row | M2A, M2B; M1A, M1B; RB, RB2; MR, MR2; RS, RS2; RSR, RSR2 |
| Capacitor band | CB, CM; Cc1, Cc2; CS, CS2; CP alone, between Cc1 and CB |

Each terminal is led straight down to its own horizontal Metal4 track in the channel. The lower row drops on Metal3 and the upper row on Metal5, so the two never cross on one layer. A device on the right of the axis is wired as the mirror image of its partner on the left, so the drops of M1A and M1B, M3A and M3B, RL1 and RL2, and the gate and bias taps are mirror images too. The MIM plates are led up to the channel from tabs at mirrored offsets. The tracks of internal nets end at their outermost drop, and only the eight ports run on to the left edge, where they are labelled on Metal4.

X and Y do not come out as exact mirror images, because the schematic hangs more on X than on Y: X reaches CM (its bottom plate) and Cc2, and Y only Cc1. OUTP and OUTN run on neighbouring tracks, and OUTN runs on to CP, the balun's phase trim (31 fF, bottom plate on VSS), which has no partner on the right. CP sits at x = -45 um, where its two tabs clear the drops of MR, 3.5 um from CB and 5.6 um from Cc1, and CM's X tab sits at +21 um, clear of the outer drop of the wider M2. The balun page explains the trims and why M2, RBY, RS2 and RL2 are not copies of M1, RBX, RS and RL1.

## Matching

| Devices | How they are matched |
|---|---|
| M1, M2 | split into halves of 24 (M1) and 32 (M2) fingers, placed as M1A M2A, M2B M1B in the lower row, so both centroids sit on the axis |
| M3, M4 | each split into two halves of 4 fingers, common-centroid as M3A M4A, M4B M3B in the upper row |
| RL1, RL2 | side by side at the axis, with RBX and RBY mirrored next to them and a dummy rppd (4 by 9 um, both ends on VSS) at each end of the group; RL1 is 77 ohm and RL2 72 ohm, and RBY 6.95 um against 9 um for RBX, by design |
| MR, MR2 and RSR, RSR2 | mirrored pairs in the lower row |
| RS, RS2 | mirrored in the lower row; RS2 is 8% longer by design |
| Cc1, Cc2 | mirrored about the axis, tabs at mirrored offsets |
| CS, CS2 | mirrored about the axis |

The dummies and DC are rppd with both ends on VSS, which LVS drops as shorted dummies. The sizes are those of the schematics. The estimated wire loads of spice/rf_core.spice (30 fF on X, 20 fF on each output) are gone, because the extracted netlist now carries the wiring.

Two rules of the drawing matter for the balance. The drain and the source of each device drop at opposite ends of it, because side by side their drops added 30 fF of drain-source coupling to M3 and M4 (see doc/failures.md). Each MIM has its bottom plate, which carries its own capacitance to the substrate, on the lower-impedance node (X for CM and Cc2, Y for Cc1, RFG for CB), as the schematic orders the terminals.

## Extracted wiring capacitance

From `signoff extract signoff/rf_core.toml rf_core` (Magic, capacitance only) at commit e0fbc03, summed over the Cw elements of build/extracted/rf_core.spice. The figures include the metal of the generator cells, such as the finger strips of M1 and M2, and leave out the MIM devices themselves.

| Net | Total | To VSS | Largest couplings |
|---|---|---|---|
| X | 129.3 fF | 72.4 fF | SM 24.5 fF (M1 fingers), OUTN 11.5 fF (M3) |
| Y | 112.8 fF | 50.7 fF | SM2 30.4 fF (M2 fingers), OUTP 11.8 fF (M4) |
| OUTP | 40.5 fF | 9.8 fF | Y 11.8 fF |
| OUTN | 43.8 fF | 14.0 fF | X 11.5 fF |
| G1 (M1 gate) | 46.7 fF | 27.3 fF | |

The whole core has 807 fF of wiring capacitance (the check's rf_core.wiring_fF, `signoff run signoff/rf_core.toml` on commit e0fbc03).

## Results

Every figure below is from commit e0fbc03 on the extracted core. S11, the ringing and the power come from `signoff sim signoff/rivtoll.toml s11 stability power --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_bcs --samples 0 -j 2`, and the balun from the runs that the balun page names, where the six crossings are listed as well.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs |
|---|---|---|---|---|---|---|
| S11 at 5.8 GHz | <= -7 dB | -22.79 dB | -22.21 dB | -22.97 dB | -22.26 dB | -20.78 dB |
| Ringing 2 to 3 ns after a kick | <= 0.1 | 0.0013 | 0.0016 | 0.0020 | 0.0013 | 0.0012 |
| Supply power at 1.2 V | <= 18 mW at tt | 10.09 mW | | | | |
| Balun imbalance | <= 0.15 dB for the drawing | 0.014 dB | 0.100 dB | 0.093 dB | 0.021 dB | 0.006 dB |
| Balun phase error | <= 5 deg for the drawing | 0.29 deg | 0.70 deg | 0.91 deg | 0.34 deg | 1.76 deg |

`signoff run signoff/rf_core.toml` (commit e0fbc03, SIGNOFF PASS) checks the core on its own: DRC clean in the kit's KLayout deck, LVS matched, and its balance from 50 ohm through the coils into the cascode stage's input (benches/rf_core_balance.sp), 0.059, 0.012 and 0.082 dB and 0.05, 0.18 and 0.13 deg at tt, ss_hot and ff_cold. Both planted faults of that configuration are caught by LVS: tests/faults/layout_cc1_on_x.patch leads the bottom plate of Cc1 to the X track, and tests/faults/balun_cc2_on_y.patch moves Cc2 to Y in the schematic only.

The match is what the layout costs most. On the schematic S11 is about -21 dB at tt, and the extracted gate wiring of M1 (G1) and the plates on S, RFG and SM took it to -8.7 dB with the schematic's Lg of 4.3 nH (commit 738aa26). Lg is 3.3 nH, tuned to the extracted core. CP on the balun's output moves S11 by at most 0.3 dB against the CI run of commit 43d2c7f.

## Probes on the extracted core

Extraction renumbers the devices and splits each into its fingers, and nets become flat (xbalun/Y is xbalun_y). The stability bench kicks xfe.xcore.x, which keeps its name, and Y, which benches/stability.py names as the netlist does (xbalun.y on the schematic, xbalun_y extracted). The headroom bench runs through benches/headroom.py, which finds one finger of each of M1 to M4 in the extracted rf_core by its drain, gate and source nets, points the probes of benches/headroom.sp at it, and renames the results back before post.py measures them.
