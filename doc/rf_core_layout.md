# rf_core layout

The drawn core is the input stage and the cross-coupled balun (spice/rf_core.spice with its two leaves), 27 devices in all. Lg and Ls stay outside as lumped coils. The layout is one Magic script, `layout/rf_core.tcl`, which places the kit's generator cells by hand and joins them with straight wires. `make layout` runs it in batch and writes `build/layout/rf_core.gds`. Then `layout/mark_resistors.py` adds the EXTBlock mark over each rppd, because Magic leaves that layer out of its GDS.

![rf_core layout](rf_core_layout.png)

The picture is made by `klayout -b -r tools/layout_png.py` after `make layout`.

## Floorplan

The core is 55,300 um² (329 by 168 um) and symmetric about x = 0, the axis of the core. The devices sit in two rows above a wiring channel, and the six MIM capacitors in one band below it. Every pair below is placed at mirrored positions, the left member first.

| Place | From the axis outward |
|---|---|
| Upper row | RL1, RL2; RBX, RBY; dummies DL, DR; M4A, M4B; M3A, M3B; MB1, MB2; RCG and its dummy DC; RB3, RB4 |
| Lower row | M2A, M2B; M1A, M1B; RB, RB2; MR, MR2; RS, RS2; RSR, RSR2 |
| Capacitor band | CB, CM; Cc1, Cc2; CS, CS2 |

Each terminal is led straight down to its own horizontal Metal4 track in the channel. The lower row drops on Metal3 and the upper row on Metal5, so the two never cross on one layer. A device on the right of the axis is wired as the mirror image of its partner on the left, so the drops of M1A and M1B, M3A and M3B, RL1 and RL2, and the gate and bias taps are mirror images too. The MIM plates are led up to the channel from tabs at mirrored offsets. The tracks of internal nets end at their outermost drop, and only the eight ports run on to the left edge, where they are labelled on Metal4.

X and Y do not come out as exact mirror images, because the schematic hangs more on X than on Y: X reaches CM (its bottom plate) and Cc2, and Y only Cc1. OUTP and OUTN run on neighbouring tracks over the same span.

## Matching

| Devices | How they are matched |
|---|---|
| M1, M2 | each split into two halves of 24 fingers, common-centroid as M1A M2A, M2B M1B in the lower row |
| M3, M4 | each split into two halves of 4 fingers, common-centroid as M3A M4A, M4B M3B in the upper row |
| RL1, RL2 | side by side at the axis, with RBX and RBY mirrored next to them and a dummy rppd (4 by 9 um, both ends on VSS) at each end of the group |
| MR, MR2 and RSR, RSR2 | mirrored pairs in the lower row |
| Cc1, Cc2 | mirrored about the axis, tabs at mirrored offsets |
| CS, CS2 | mirrored about the axis |

The dummies and DC are rppd with both ends on VSS, which LVS drops as shorted dummies. No device size was changed. The estimated wire loads of spice/rf_core.spice (30 fF on X, 20 fF on each output) are gone, because the extracted netlist now carries the wiring.

Two rules of the drawing matter for the balance. The drain and the source of each device drop at opposite ends of it, because side by side their drops added 30 fF of drain-source coupling to M3 and M4 (see doc/failures.md). Each MIM has its bottom plate, which carries its own capacitance to the substrate, on the lower-impedance node (X for CM and Cc2, Y for Cc1, RFG for CB), as the schematic orders the terminals.

## Extracted wiring capacitance

From `signoff extract signoff/rf_core.toml rf_core` (Magic, capacitance only) at commit 738aa26, summed over the Cw elements of build/extracted/rf_core.spice. The figures include the metal of the generator cells, such as the finger strips of M1 and M2.

| Net | Total | To VSS | Largest couplings |
|---|---|---|---|
| X | 129.0 fF | 72.1 fF | SM 24.4 fF (M1 fingers), OUTN 11.6 fF (M3) |
| Y | 104.4 fF | 50.7 fF | SM2 23.2 fF (M2 fingers), OUTP 11.8 fF (M4) |
| OUTP | 40.7 fF | 9.6 fF | Y 11.8 fF |
| OUTN | 40.0 fF | 11.2 fF | X 11.6 fF |
| G1 (M1 gate) | 45.8 fF | 26.8 fF | |

The whole core has 787 fF of wiring capacitance (the check's rf_core.wiring_fF).

## Results

All figures below are at commit 738aa26. "Layout" is the extracted core in the chain, "schematic" is commit 587e5c6 with its estimated wire loads, and each comes from `signoff sim signoff/rivtoll.toml BENCH --corner CORNER -j 2`, one run at a time. The balun rows run 30 fixed-seed mismatch samples at each corner named.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| S11 at 5.8 GHz | <= -7 dB | -8.67 dB | -9.16 dB | -8.15 dB | -8.36 dB | layout |
| Balun imbalance | <= 1 dB | 0.22 dB | 0.25 dB | 0.32 dB | 0.21 dB | layout |
| Balun phase error | <= 10 deg | 6.4 deg | 8.2 deg | 5.9 deg | 5.4 deg | layout |
| Balun imbalance, worst of 30 samples | <= 1 dB | 0.35 dB | 0.36 dB | 0.46 dB | 0.36 dB | layout |
| Balun phase error, worst of 30 samples | <= 10 deg | 6.8 deg | 8.7 deg | 6.3 deg | 5.8 deg | layout |

`signoff run signoff/rf_core.toml` checks the core on its own: DRC clean in the kit's KLayout deck, LVS matched, and its balance from 50 ohm through the coils into the cascode stage's input (benches/rf_core_balance.sp), 0.25, 0.28 and 0.24 dB and 6.2, 7.9 and 5.3 deg at tt, ss_hot and ff_cold. Both planted faults of that configuration are caught by LVS: tests/faults/layout_cc1_on_x.patch leads the bottom plate of Cc1 to the X track, and tests/faults/balun_cc2_on_y.patch moves Cc2 to Y in the schematic only.

The match is what the layout costs most. On the schematic S11 is about -21 dB at tt, and the extracted gate wiring of M1 (G1) and the plates on S, RFG and SM take it to -8.7 dB with the schematic's Lg of 4.3 nH. Lg is now 3.3 nH, tuned to the extracted core, which gives -23.2 dB at tt (`signoff sim signoff/rivtoll.toml s11 --corner tt` on commit d39f0c7, extracted core). The figures of the CI run, with Lg retuned, are in the README.

## Probes on the extracted core

Extraction renumbers the devices and splits each into its fingers, and nets become flat (xbalun/Y is xbalun_y). The stability bench kicks xfe.xcore.x, which keeps its name, and Y, which benches/stability.py names as the netlist does (xbalun.y on the schematic, xbalun_y extracted). The headroom bench runs through benches/headroom.py, which finds one finger of each of M1 to M4 in the extracted rf_core by its drain, gate and source nets, points the probes of benches/headroom.sp at it, and renames the results back before post.py measures them.
