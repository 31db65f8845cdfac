# rivtoll

rivtoll is a 5.8 GHz receive front-end hard macro in IHP SG13G2 for the toll-collection unit of a car. A single-ended antenna input goes to a 10 MHz differential IF with no off-chip balun. The balun is the capacitive cross-coupled common-gate/common-source stage of "A Low Noise and Low Power RF Front-End for 5.8-GHz DSRC Receiver in 0.13 um CMOS" (Section II). The RF tank carries a 4-bit cap bank that an on-chip envelope detector, a StrongARM comparator and the trim logic centre in production.

Every analog block is a transistor schematic sized by hand. The core (input stage and balun, with the cross-coupling capacitors) is drawn by one Magic script, DRC clean and LVS matched, and the chain's rows run on its extracted netlist. The other blocks are simulated as schematics.

```
            Lg                                     LT   LT
RFIN --[C]--M1--X--+--M3(CG)--RL1--> OUTN ==+      |    |
        Ls  |      |   ^ Cc1 from Y         |   +--+----+--+
            |      +--M2(CS)--Y--M4(CG)--RL2--> OUTP ==> cascode_amp ==> tank + cap_bank[CODE]
            |              ^ Cc2 from X     |   ==> mixer (LOP/LON) ==> IFP/IFN (1 pF loads)
                                                                           |
IBIAS -> bias -> every stage            rivtoll_trim <- CMP <- comparator <- env_detector <- ITH
                                          ^ CLK RST_N TRIM_START SCAN_EN SCAN_IN CODE_LOAD
                                          v CODE[3:0] DRST TRIM_DONE SCAN_OUT
```

## Results

Every figure below comes from the CI run on a clean clone of commit 0ff4a3b (`.ci/run`, `signoff run signoff/rivtoll.toml`, 2095 s on 8 cores). Its last line was SIGNOFF PASS for rf_core and SIGNOFF PASS for rivtoll: every row is met at the five corners, ss_hot_bcs (slow transistors, fast passives, 1.08 V and 125 C) among them. The project's own open items (the balun's conservative mismatch bound at ss_cold_bcs and the mixer set point's dependence on the rsil to rppd ratio) stand in signoff/pending. Rows marked extracted ran on the drawn core's extracted netlist (rf_core with capacitance) and the other blocks as schematics; signoff's own tables print "on the schematic" for these rows too. Rows marked model come from the real-number model, whose gain per code, trip and compression were taken from transistor runs at the same corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_bcs | Source, bench |
|---|---|---|---|---|---|---|---|
| Conversion gain | >= 24 dB | 30.0 dB | 27.2 dB | 29.5 dB | 30.9 dB | 25.9 dB | extracted, chain |
| Conversion gain, tank -15% and +15% (own row) | >= 24 dB | | | | | 25.77, 26.09 dB | extracted, chain |
| Wrong comparator decisions | 0 | 0 | 0 | 0 | 0 | 0 | extracted, chain |
| S11 at 5.8 GHz | <= -7 dB | -22.8 dB | -22.2 dB | -23.0 dB | -22.3 dB | -20.8 dB | extracted, s11 |
| Supply power at 1.2 V | <= 18 mW | 10.1 mW | | | | | extracted, power |
| Ringing 2 to 3 ns after a kick | <= 0.1 | 0.0014 | 0.0016 | 0.0022 | 0.0016 | 0.0012 | extracted, stability |
| Balun imbalance | <= 1 dB | 0.013 dB | 0.100 dB | 0.093 dB | 0.021 dB | 0.006 dB | extracted, balun |
| Balun phase error | <= 10 deg | 0.29 deg | 0.70 deg | 0.91 deg | 0.34 deg | 1.76 deg | extracted, balun |
| Balun imbalance, worst of 30 mismatch samples | <= 1 dB | 0.20 dB | | | | | extracted, balun |
| Balun phase error, worst of 30 mismatch samples | <= 10 deg | 0.70 deg | | | | | extracted, balun |
| Gain drop at -31.5 dBm | <= 1 dB | 0.40 dB | 0.31 dB | 0.40 dB | 0.39 dB | 0.23 dB | model, chain |
| Gain drop at -31.5 dBm, LO 2 dB high (own row) | <= 1 dB | | | | 0.37 dB | | model, chain |
| Model against transistors | <= 1 dB | 0.26 dB | 0.35 dB | 0.21 dB | 0.14 dB | 0.35 dB | model and extracted, chain |
| Trim loss, tank -15%, 0, +15% | <= 1 dB | 0 dB | 0 dB | 0 to 0.03 dB | 0 dB | 0 dB | model with logic, trim |
| Tone over the trip | 2 to 4 dB | 3.07 to 3.24 dB | 2.65 to 3.46 dB | 2.77 to 3.07 dB | 3.21 to 3.37 dB | 2.76 to 3.04 dB | model with logic, trim |
| Best code from the array ends | >= 2 codes | 3 | 3 | 3 | 4 | 3 | extracted, trim |
| Closed trim loop, trim loss | <= 1 dB | 0 dB | | | | | extracted with logic, loop |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | | | RTL around the model, logic |
| Trim logic setup and hold slack, slow and fast Liberty, 5% derate | >= 0 ns | 1.72, 0.13 ns | | | | | routed netlist, flow |
| Trim logic routing violations | 0 | 0 | | | | | routed block, flow |
| Mixer drop at 1.5 times its input (own row) | <= 1 dB | 0.69 dB | 0.59 dB | 0.66 dB | 0.61 dB | 0.41 dB | extracted, chain |
| Mixer drop, LO 2 dB high (own row) | <= 1 dB | | | | 0.56 dB | | extracted, chain |
| Headroom, VDS - VDSAT (own row) | >= 50 mV | 136.0 mV | 58.7 mV | 54.9 mV | 172.1 mV | 51.8 mV | extracted, headroom |
| Headroom, LO 2 dB low and high (own row) | >= 50 mV | 129.3, 107.7 mV | 58.7, 58.7 mV | 54.9, 54.9 mV | 156.2, 167.4 mV | 51.8, 51.7 mV | extracted, headroom |
| IF common-mode loop phase margin (own row) | >= 60 deg | 73.3 deg | 78.5 deg | 70.9 deg | 68.3 deg | 79.5 deg | schematic mixer, cm_loop |
| IF common mode 2 us after power-up (own row) | <= 10 mV | 0.000 mV | 0.003 mV | 0.001 mV | 0.000 mV | 0.000 mV | schematic mixer, cm_startup |
| LNA noise figure (stretch) | <= 4.5 dB | 3.9 dB | 4.9 dB | 3.5 dB | 3.4 dB | 5.3 dB | extracted, noise |
| Front-end DSB noise figure, estimate with the mixer (stretch) | <= 6 dB | 6.8 dB | 8.9 dB | 7.0 dB | 6.1 dB | 9.2 dB | extracted, estimate: .noise at 5.8 GHz to the tank and to the mixer quad's sources, .noise at 10 MHz with the LO held at six phases, and a small-tone transient for the conversion gain; noise |

`signoff run signoff/rf_core.toml` passed in the same run: DRC clean, LVS matched, the core's own balance row met at tt, ss_hot and ff_cold, and both of its planted faults caught by LVS. The trim logic goes through the stock OpenROAD flow in the flow bench, whose three rows (setup and hold slack at the slow and fast corners with a 5% derate, and routing violations) are met. The open items stand in signoff/pending. The balun's mismatch study over 300 samples is on the balun page, and the crossings of the ranges are on the crossings page (doc/crossings.md, outside CI, misses listed in signoff/pending). The balun's conservative mismatch figure, the extracted nominal balance plus three sigmas of the schematic's spread over 300 samples (seed 17, commit e0fbc03, balun page), is 0.499 dB and 1.44 deg at ss_hot and 1.160 dB and 1.31 deg at ss_cold_bcs. The imbalance at ss_cold_bcs misses the specification's 1 dB by that sum, though the worst of the 300 extracted samples there is 0.494 dB, and it stands in signoff/pending. The specification's 30-sample rows run at tt only.

## How the chain works

M1 is an inductively degenerated common-source stage matched to 50 ohm, with a series MIM capacitor inside the macro, so that a DC-grounded antenna is safe. Its drain X is the source of the common-gate device M3 and drives the common-source device M2, whose gate is AC-coupled from X. The drain of M2 (node Y) is the source of the second common-gate device M4. Cc1 couples Y to the gate of M3 and Cc2 couples X to the gate of M4, so each common-gate device sees the difference of two nodes that swing in opposite directions, and M3 and M4 carry equal and opposite signal currents into equal rppd loads. M2 has 64 fingers to M1's 48 and about 2.4 times the current of M4, so that Y swings close to -X on the drawn core and the body effect and output conductance of M3 and M4 hardly unbalance the outputs as the bias moves with temperature. M1 and M2 take their gate bias from one node fed by two matched reference diodes, so a mismatch in the reference moves both currents alike.

The balun outputs drive a degenerated differential cascode stage whose load is the coil tank (two 1.46 nH coils with Q of 10, lumped models outside the macro) with the cap bank. One bank unit, on-state minus off-state, is about 4.5% of the capacitance that resonates the coils at 5.8 GHz, and the best code at tt is 7. The tank drives a double-balanced Gilbert mixer with an rppd-degenerated transconductor (92 ohm a side), a PMOS bleed into a quad of 24 um devices and RC loads (3.6 kohm with 55 fF). The LO reaches the quad gates through a divider of two MIMs a side (95 fF in series, 193 fF to ground), so the swing at the gates follows a MIM ratio and not the gate capacitance. The quad's sources follow the LO's peaks and rise about 50 mV from the low to the high end of the LO range, which takes room from the quad at one end and from the transconductor at the other. The 193 fF shunt gives the gates about a fifth less LO than the first divider did (an estimate from the capacitances) and the ride shrinks with it. The bleed takes about 0.58 mA of the transconductor's 0.67 mA, and an IF common-mode loop sets how much. It senses the IF common mode through 120 kohm a side, compares it with VSET and drives the bleed as a current mirror: a second stage pulls a current out of a PMOS diode that is 1/25 of the bleed. VSET comes from a divider of about 30 uA whose lower arm is half rppd and half rsil. At 27 C it holds VSET at 0.74 of VDD. rsil rises about 30% from 27 to 125 C where rppd rises 2%, so the load drop falls to 0.236 of VDD at 125 C and grows to 0.282 at -40 C (typical resistors, 0.233 and 0.286 at the passive corners' far ends). The hot end gets back the stack room that the PTAT bias and the larger resistor drops take there, and the cold end gets more quad current for its linear range. The drop follows the ratio of the two sheets and not either one, so the quad's current still follows the load resistor. The two sheets are drawn independently, though, and a 3-sigma spread of their ratio moves the drop at 125 C by about 0.02 of VDD. The quad's gate bias LB is two diodes fed from VDD. The loop's dominant pole is a 7.3 pF MIM on the first stage's output. The IF noise bandwidth that the model uses comes from an AC run of the mixer at the same corner (if_band.sp), 93 MHz at tt in `signoff sim` of the chain at tt on the mixer before the loop's last sizing (the loop is not on the IF's differential path).

Every stage mirrors IBIAS, which the host supplies as 28 uA flat plus 20.5 uA proportional to absolute temperature (48.5 uA at 27 C, 43.9 uA at -40 C and 55.2 uA at 125 C, in the datasheet). The gm of the input stage and of the cascode stage falls at 125 C with a constant current, and at tt the chain's gain moves about 0.14 dB per percent of IBIAS (chain bench at tt with a constant 40 and 62.5 uA, commit fb8ffd2, extracted core) on average over that range, so by that slope the PTAT share gives back about 1.5 dB at 125 C and takes about 1.9 dB away at -40 C, an estimate, where the tank swings furthest into the mixer. The cascode stage's pair takes its gate bias VB from a diode (1 um / 0.7 um, about 50 uA through R4 from VDD) rather than from a resistor drop, so that VB does not move with the resistor corner or with IBIAS, and it rises with temperature as the tail's VDSAT does. The benches take IBIAS from one file (benches/ibias.spice), a B source written in ngspice's temper, so every corner runs at its own temperature's current.

During trim the logic steps the code, resets the envelope detector for one cycle, waits 8 cycles and counts three comparator decisions. The datasheet (doc/datasheet.md) gives the tester's procedure, the scan word and the reload of a stored code after reset.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: lna_input, balun, cascode_amp, cap_bank, mixer, env_detector, comparator, bias |
| spice/ | rf_core (lna_input and balun, the drawn core), coil, rivtoll_fe (the chain with its coils) |
| layout/ | rf_core.tcl (the Magic script of the core) and the EXTBlock marker step |
| rtl/rivtoll_trim.sv | trim state machine and scan register |
| flow/ | ORFS configuration, SDC, track and routing settings and run script of rivtoll_trim |
| model/rivtoll_model.sv | real-number model of the chain (gain per code, balun balance, compression, detector, noise) for the trim search and the logic bench |
| benches/ | ngspice decks, the command benches, the logic testbench and the measurements |
| signoff/ | rivtoll.toml (the chain), rf_core.toml (the drawn core alone), the locked limits and the pending list |
| tests/ | tests of the measurements, test cases and planted faults |
| tools/ | the balun's mismatch study, the crossings page and the plot generators |
| doc/ | datasheet, pages on the balun and the core's layout, the crossings, the model's gain drop, design review table, design failures and plots |

Leaf cells are netlisted by `make` into build/. The kit's sg13_lv subcircuit computes junction areas and perimeters from w and ng when none are given, so every device has them. Outside the drawn core, nets that will be long carry estimated wire loads (the kit's cparasitic).

## Set-up and commands

The project needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and OpenSTA, make, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. `make` installs the Python packages that the benches, tests and plots import (NumPy, pytest, KLayout's module, and matplotlib for `make plots`) from PyPI where they are missing. It also needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off.

Run the chain at typical and print its figures:

    make && signoff sim signoff/rivtoll.toml chain --corner tt

Run the tests (the measurement tests, then `signoff run` on each configuration in signoff/):

    make test

`.ci/run` checks the tools, then runs `make deps`, `make all` and `make test`. `make plots` redraws the datasheet plots with tools/plots.py at tt (gain per code, S11, balun balance over 30 mismatch samples and noise figure on the extracted core, and compression from the model) and lists the run behind each in doc/plots.md. Its first run adds the chain bench at tt for the model's parameters, which takes about 6 minutes. `klayout -b -r tools/layout_png.py` redraws doc/rf_core_layout.png after `make layout`.

`make model-drop` runs the drop bench of benches/model_drop.toml at the four corners, the whole chain on transistors at -60 and -31.5 dBm against the model's gain drop, and writes doc/model_drop.md. It takes about 10 minutes on 4 cores and is not part of CI.

`make flow` takes rivtoll_trim through the stock ORFS flow for ihp-sg13g2 to a routed block in build/flow, in about 2 minutes on 2 cores. It is not part of `make all`. The flow bench runs it again in its own folder.

`make crossings` runs s11, balun, stability, cm_loop, cm_startup, headroom and the chain at the six crossings of the ranges in benches/crossings.toml (slow and cold at high supply, fast and hot at low supply, and wcs or bcs passives against the other transistor corner) and writes doc/crossings.md, misses included. It took 50 minutes on 8 cores on commit 745dfee (each crossing runs the chain and headroom benches with the tank shifted and the LO 2 dB under and over) and is not part of CI.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| chain | command | tank gain per code (AC), mixer and detector runs, the datasheet's tone search through the model and rivtoll_trim in Icarus, then two 300 ns transients of the whole chain at the picked code, 3 dB above and 6 dB below the trip |
| s11 | deck | one-point AC at 5.8 GHz, whole chain, code 8 |
| power | deck | 200 ns transient, LO running, CLK stopped, mean supply current from 100 to 200 ns |
| stability | command | stability.sp through benches/stability.py, which names Y as the netlist does: 20 ps current kicks into X, Y and the tank, 5 ns apart, the ringing left 2 to 3 ns after each kick over its first peak, and the effective Q at 5.8 GHz from that decay. The locked row names this window; 15 to 20 ns, which it named before, is where any tank short of an oscillator has decayed to nothing. A tank with Q of 10 leaves 0.03 there, and only a loaded Q above about 16 passes 0.1 |
| balun | deck | one-point AC at 5.8 GHz, balun outputs loaded by the cascode stage, code 8, and 30 mismatch samples at tt |
| noise | command | benches/noise.py: .noise at 5.8 GHz to the balun output, to the tank and to the mixer quad's sources; a 150 ns transient at -60 dBm with the LO running for the conversion gain and the LO's swing at the quad gates; and .noise at 10 MHz with the LO held at 6 phases by currents into the quad gates. The front end's noise figure adds the mixer's shares to the tank's, an estimate (see the datasheet's limits of the simulation), all at code 8 |
| headroom | command | headroom.sp through benches/headroom.py, which points its probes at one finger of M1 to M4 in the extracted core, written as the schematic's device: 250 ns transient at -31.5 dBm with the LO running, VDS - VDSAT of every signal-path device from 150 to 250 ns, after the IF common-mode loop has recovered from the LO's start |
| cm_loop | command | benches/cm_loop.py moves the bleed gates of the mixer onto their own net in a copy of the netlist, and cm_loop.sp closes the loop there for DC only and reads the return ratio from 1 kHz to 1 GHz |
| cm_startup | deck | 3.2 us transient of the mixer with the supply and the bias currents ramped from 0 in 1 us and the LO running, the IF common mode 2 us after the ramp against its final value |
| trim | command | tank gain per code with the tank shifted by -15%, 0 and +15% (AC only), then the tone search and trim through the model |
| loop | command | 3.3 us closed-loop transient at tt with rivtoll_trim in ngspice's d_cosim, the code read back through SCAN_OUT |
| logic | command | self-checking Icarus testbench of rivtoll_trim around the model, with a reset test |
| flow | command | flow/run.sh, then OpenSTA on the routed netlist with the flow's parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, the detailed router's violations, and the reset test on the synthesised and routed netlists with the kit's cell models |
| rf_core balance | deck | (rf_core.toml) the extracted core alone from 50 ohm through the coils into a load like the cascode stage's input, at tt, ss_hot and ff_cold |

The command benches run their own decks, which are kept as plain ngspice files next to the scripts:

| Deck | Measurement | Run by |
|---|---|---|
| tank_gain.sp | AC gain to the tank at 5.8 GHz, codes 0 to 15 | chain, trim, loop, drop |
| mixer.sp | mixer, detector, comparator and bias, driven at the tank nodes with the LO running, the gain read from 150 to 250 ns | chain, trim, loop, drop |
| if_band.sp | AC of the mixer's differential IF impedance with the LO stopped, for the model's IF noise bandwidth | chain, trim, loop, drop |
| trip.sp | the same blocks with a 10 MHz tone fed into the IF and the LO stopped | chain, trim, loop, drop |
| rf_drop.sp | tank swing of the whole chain at one code and tone, LO stopped | chain, drop |
| chain.sp | whole chain at one code and tone, IF and comparator output | chain, drop |
| loop.sp | closed trim loop with rivtoll_trim in d_cosim | loop |
| op_nodes.sp | operating point of the whole chain with the LO still, every node voltage | chain, loop (the check of the merged fingers) |
| noise.sp | .noise at 5.8 GHz to the balun output and to the tank | noise, and chain, trim, loop and drop for the model's noise |
| noise_quad.sp | .noise at 5.8 GHz to the mixer quad's sources, device by device | noise |
| noise_conv.sp | whole chain at -60 dBm with the LO running: IF and the LO's differential at the quad gates | noise |
| noise_mixer.sp | .noise at 10 MHz, device by device, with the LO held at one phase by currents into the quad gates | noise |

The extracted core holds every finger as its own device (244 MOS devices in the chain, 132 of them in the core). The chain, loop and headroom benches draw no mismatch, so before their transients of the whole chain they merge the core's parallel fingers that share nets, sizes and areas into one device with their count as the kit's `m` (benches/fingers.py), which leaves 132 in the chain. Each run shows the merged netlist equal to the extracted one first: the tank gain at 5.8 GHz at all 16 codes within 0.001 dB and every node of the chain's operating point within 0.1 mV, or the bench fails (the comparator's set-reset latch, which may settle in either state with the clock stopped, is left out). The headroom bench then points its probes at the merged device, whose VDSAT is that of one finger: at tt and ss_hot_bcs with the LO at its three levels it gave the same figures and the same VDS and VDSAT of M1 to M4 as the unmerged run of the CI on commit 806fc4a, in about half the time. A run on mismatch models is never merged. In scratch runs of the loop deck at tt that the bench wrote on commit f3a169f (228 MOS devices merged to 132), the merged netlist gave the same scan word and the same 278,496 time points in 14.1 minutes against 21.9 minutes for the extracted one, with the machine equally loaded. On the same commit the chain bench's two transients at tt took 90 and 78 s merged, against 156 and 138 s unmerged with the tank at -15% (`signoff sim` of the chain at tt, one core each).

What a script varies is written in the deck as a `{name}` placeholder (for example `tran 5p {stop_ns}n 0 8p`), and benches/chainlib.py fills every one of them before the run. A placeholder left without a value, or a value with no placeholder, fails the bench. A bare `{vdd}` is left to ngspice, because every run sets `.param vdd` from the corner. The corner's models, cells and supply go in after the title line, and in tank_gain.sp, rf_drop.sp, chain.sp and the four noise decks the corner's tank shift goes in as the last element.

The transients that carry the 5.8 GHz signal (the chain's transients and mixer runs, headroom and loop) use ngspice's trapezoidal rule. Gear at steps of 8 ps damps the tanks and read the conversion gain about 1 dB low, as a failure note records.

The CI run above (green, SIGNOFF PASS for rivtoll and for rf_core) took 2095 s (34.9 minutes) on 8 cores, over the 30 minutes we aim for. The closed loop's row is listed first in the locked limits, so its transient starts as soon as signoff begins the rivtoll rows, and on merged fingers its transient took 15.2 minutes. The rows ran for 28.0 minutes in all and the planted faults for 6.6 more. The CI run of commit dc3c4dd, with the same circuits and analog benches and every figure of the table the same, took 1718 s, its loop transient 12.1 minutes and its rows 23.4 minutes. The project's own rows are listed longest first (start-up, then the headroom with the LO at both ends) so that the last runs to start are short ones. The CI run of commit 806fc4a, before the headroom bench merged its fingers, took about 31 minutes to its failure (the merge check of the chain at ff_cold, a failure note), and those of commits cbdca3d and 75776c8 took 2336 and 2583 s with the loop on the extracted netlist. The loop bench's steps of 12 ps read the IF about 0.2 dB low against steps of 4 ps, so it can latch one code under a run with fine steps, as the scratch runs in the failure notes show.

## Open items

Every row that is not met, and every part that is not built yet, is listed with its reason in signoff/pending, which `.ci/run` prints before the sign-off runs.
