# Design failures

Each failure met while building the first cut, with its cause and the fix that went in.

## Tank resonating above 5.8 GHz at every code

With coils of 1.1 nH the AC run of the whole chain at tt put the tank peak at 8.1 GHz for code 0 and at 5.8 GHz only for code 15. The fixed capacitance on the tank (cascode drains, mixer coupling, wiring and the bank's off state) was smaller than the hand estimate. The coils were raised to 1.46 nH, which puts the peak at 5.85 GHz for code 7.

## Input match centred at 6.1 GHz

With Lg at 3.9 nH the S11 minimum sat at 6.1 GHz, because the series DC-blocking capacitor in lna_input cancels part of Lg. Lg is now 4.3 nH, and the s11 bench puts the minimum at 5.8 GHz (-15.5 dB at tt).

## Noise figure of 92 dB

The first noise bench printed an LNA noise figure of 92 dB at tt. ngspice gives the input-referred noise as a density in V/sqrt(Hz), and the measurement took it as V^2/Hz. The measurement now squares it, and its test checks a source with twice the noise power (3 dB) and with twice the noise voltage (6 dB). The deck also indexed a one-point noise vector, which ngspice refuses, and read the second analysis from a plot name that ngspice does not make.

## Balun imbalance over mismatch

Over 30 mismatch samples at tt the balun's amplitude imbalance first reached 3.9 dB (sigma 0.75 dB), although it was 0.36 dB without mismatch. The output currents of M3 and M4 follow their bias currents, which were set by separate one-finger reference diodes for M1 and M2, and the bleed resistors take half of each current, which doubles the relative error in M3 and M4. M1 and M2 are now equal devices on one gate-bias node fed by both diodes, so a diode's error moves both currents alike, and the Y bleed is 12% stronger to even out the nominal imbalance (0.004 dB at tt). The worst sample is now 1.10 dB (sigma 0.27 dB), still over the 1 dB row. What is left is the mismatch of M1 against M2, doubled by the bleeds, and the row stays open.

## Gate-length mismatch of M1 and M2

Over 300 mismatch samples at tt (`signoff sim signoff/rivtoll.toml balun --corner tt -j 2 --samples 300`, commit 2900664) the imbalance still reached 1.33 dB, with 4 samples over 1 dB and a signed sigma of 0.37 dB. Offset runs with the mismatch libraries off (tools/balun_mismatch.py) showed the cause. The PDK draws a gate-length offset of 2 nm sigma for every MOS instance whatever its area, and at L = 0.13 um that draw on M1 or M2 moved the imbalance by 0.23 dB, more than twice a 1-sigma VTH draw (0.10 dB). M1, M2 and their reference diodes now have a DC degeneration of 36 ohm (1.72 kohm for the diodes), bypassed at RF by 5 pF, which divides both terms by about 1.9. The first degenerated version came out 0.38 dB off at every corner with no mismatch, because RBY still made up for the old 4% gap between the currents of M1 and M2, which the degeneration had closed. RBY is now 3% stronger than RBX instead of 12%. The common-gate bias moved from 50 mV to 10 mV under VDD to give M1 and M2 back half of the VDS that the degeneration takes.

## Cascode stage short of gain

In whole-chain AC runs at tt the first cascode stage gave 3.7 dB from the balun output to the tank against 6 dB planned. Its 0.5 pF input coupling capacitors lost 1.8 dB against the gate capacitance, and the tails ran at 0.85 mA instead of 1 mA because the mirror diode had a different finger width. The coupling capacitors are now 1.35 pF, the degeneration is 94 ohm, and the diode and replica use the tails' finger width. The same runs give 6.2 dB at tt.

## Cap bank with a low off-state Q

In AC runs of the bank alone, the off-state bias resistors of 20 kohm on every bit left bit 0 with an off-state Q of 25, and the cell carried its own 10 fF wire loads that rivtoll_fe already counts. Bits 0 to 2 now have 40 kohm, bit 3 keeps 20 kohm so that it settles within the 100 ns wait of a code, and each bit is built from repeated unit MIMs so that the weights stay binary in area and edge.

## Mixer with a conversion loss

In transients of the mixer cell alone (tank-like source, LO from 50 ohm) the first mixer had -2 to -4 dB of conversion gain at every corner. Its LO coupling put 0.5 V of LO on quad gates biased at 1.04 V, so the quad sources rode up and the quad sat in triode, and the degeneration was not a scaled copy of its replica. The LO now reaches the gates through a 17 fF divider (0.2 V of LO), the LO bias follows a half-size copy of the transconductor's replica, the transconductor is 15 units of its replica, and the loads are 3.2 kohm. The same bench gives 9.9 dB at tt, and the chain bench's mixer run 9.2 dB. The bleed follows (VDD - 0.85 V) over a resistor, so the load drop grows with the supply to 0.54 V at ff_cold. In the chain bench's mixer runs at ff_cold the tank carries 105 mV peak differential at -31.5 dBm, and the mixer loses 0.24 dB there and 0.6 dB at 1.5 times that level. The transconductor and the quad share only about 100 mV of VDS margin at ff_cold, so the headroom row is still open there.

## Slow closed-loop transient

The first run of the loop bench at tt had not finished after 75 minutes. Any XSPICE bridge in a deck makes ngspice tighten its truncation tolerance (its own xtrtol of 1 in place of trtol of 7), which doubled the time points, and reltol=1e-4 doubled them again. With reltol=1e-3 the loop took 26 minutes in the CI run of commit eeeee0e, which with the planted faults made CI 32 minutes. It then ran with reltol=1e-3 and an XSPICE tolerance (xtrtol) of 2, which kept the IF amplitude within 0.5 dB of a reltol=1e-4 run in a third of the steps. A loose reltol with the normal trtol of 7 was 1 dB low on the IF, so the chain transients took reltol=1e-3 with trtol=1 (0.2 dB). Every one of these runs used gear, which itself read the IF about 1 dB low, as the note on gear below records, and the loop now runs on the trapezoidal rule at 12 ps steps (18 minutes in the CI run of commit 26af087).

## Detector trip taken before the decisions

The chain bench first read the detector margin 100 ns after release. Transients of the detector and comparator alone show that the margin has settled to about 84% of its final value there, so its trip was 0.5 to 0.7 dB below the trip that the logic sees. The logic's majority rests on the middle of its three decisions, so the trip is now read 112.5 ns after release.

## Test tone 4.02 dB over the trip

The first trim bench run at ss_cold with the tank at -15% set the tone 4.016 dB over the trip, against 4 dB at most. The model's detector settled with a 20 ns time constant, so at the decisions it sat slightly under its final value and the first passing level of the 1 dB tone search came a little more than 1 dB over the trip, and 3 dB more ended above 4 dB. The trip taken from the transistors is read at the moment the logic decides, so it already holds the detector's settling. The model's detector now settles at once (1 ns), and the same run gives 3.02 dB.

## Tone 3 to 4 dB over the trip by construction

After the first tone with a window, found in 1 dB steps, the tone search added 3 dB. The first window comes 0 to 1 dB over the trip, so the stored trim was made 3 to 4 dB over it, and ff_cold with the tank at -15% stood 0.01 dB from the 4 dB limit. The search now adds 2.5 dB, which puts the tone 2.5 to 3.5 dB over the trip, and the logic cases cover 2.5 and 3.5 dB as well as the limits.

## Stability bench that could not fail

The stability bench read the ringing 15 to 20 ns after each kick. The tank's loaded Q is near 5, so by then the ringing had decayed over some 50 time constants, and the bench printed about 4e-6 for any circuit short of an oscillator. It now reads 2 to 3 ns after each kick, kicks X, Y and the tank, and prints the effective Q. With -700 ohm added across the tank the same deck gives 0.35 (Q 34) at tt.

## Kick into Y lost on the extracted core

With the core extracted, the stability deck's kick and probe on xfe.xcore.xbalun.y named a node that no longer existed, because extraction flattens it to xbalun_y. ngspice made a new node for the kick, and the bench printed a ringing of 0 for Y instead of failing. benches/stability.py now names Y as the netlist does and fails when it is missing, and the measurement fails on a first peak under 1 uV. The headroom bench stopped on the same extraction for another reason: its deck's fixture includes files through $ROOT, which ngspice reads from its environment, and benches/headroom.py now sets it.

## Drawn core with every drain on its source

The first extraction of the drawn core matched nothing: every MOS had its drain and source on one net. The kit's MOS generator puts Via1 and a Metal2 strip on every diffusion strip by default, and the horizontal Metal2 straps that join the drains and the sources crossed them all. The generators also draw into any cell of the same name left on disk from an earlier run. The script now asks for no generator vias (viasrc, viadrn and viagate 0), and the Makefile empties build/layout before Magic runs. A mark of EXTBlock that covered the heads of an rppd made Magic read it as two short resistors, so the mark stops at the heads.

## Input match moved by the core's wiring

The first floorplan put every device in one row 290 um long and ran every track to the left edge. Extracted, the gate of M1 (G1) carried 65 fF of wiring and X 129 fF, and S11 at tt was -7.5 dB against -21.6 dB on the schematic. Runs of the s11 deck with groups of the extracted capacitors removed showed that G1 and the nets S, RFG and SM moved the match, and X hardly. The core now has two rows, RB next to M1, G1 on the top track and only the ports running to the edge, and G1 carries 46 fF. S11 is -8.7 dB at tt and -8.1 dB at ss_cold on the extracted core, inside -7 dB but with far less margin than the schematic. Drawing M1 and M2 with gate contacts on one side only took another 8 fF off G1, but the generator then puts the guard ring's pSD within 0.3 um of the gates (pSD.j), so it was left.

## Balun unbalanced by drain-source coupling

With the drain and source drops of each device on neighbouring strips, the extracted core had 30 fF between X and OUTN (M3) and between Y and OUTP (M4), the drops running side by side for 50 um. Because X and Y do not swing equally, that coupling unbalanced the outputs: 0.55 dB and 9.3 deg at ss_hot, 9.75 deg in the worst of 30 samples against 10 deg. Runs with the coupling removed brought the imbalance at ff_cold from 0.41 to 0.09 dB. The drops now sit at opposite ends of each device, the coupling is 12 fF, and the balun gives 0.25 dB and 8.2 deg at ss_hot.

## Conversion gain lost to the extracted core

With the drawn core in the chain, the conversion gain fell by about 4 dB at every corner, to 25.97 dB at tt and 21.42 dB at ss_hot against the 24 dB row (chain bench, extracted core, Lg of 4.3 nH, commit 738aa26). A sweep of the balun deck from 4 to 8 GHz put the input resonance near 4.9 GHz, because the extracted M1 carries its wiring (46 fF on G1) and the finger-by-finger gate capacitance of the kit's RF model. Lg is now 3.3 nH, which brings S11 at tt to -23.2 dB and the balun output back by 1 dB, and the chain gives 22.47 dB at ss_hot. The other 3 dB go to the wiring on X, Y and the outputs (129, 104 and 40 fF). We made them up in the cascode stage, whose differential degeneration R3 went from 94 ohm to 12 ohm. At ss_hot with the tank centred the chain gave 23.89 dB with 47 ohm, 24.74 dB with 24 ohm and 25.22 dB with 12 ohm (24.97 dB with the tank at -15%). The price is the mixer quad's headroom at ff_cold, which the larger swing on the tank cuts from 57.8 mV to 34.0 mV (quad device M4), with compression 0.45 dB and mixer_range 0.79 dB there. These runs were made with `signoff sim signoff/rivtoll.toml chain --corner C --at tank_shift=S -j 1` and the headroom bench on commit d39f0c7 with R3 changed in a scratch copy (commit 398fa58 holds the 12 ohm version), on the extracted core.

## Mixer quad at the crossings, two more attempts

The first cut sets the quad's current as the transconductor's current minus a PMOS bleed set from VDD - 0.85 V over an rppd, so the load drop follows the resistor corner. At the crossings it leaves the quad -64 mV at ff_cold_wcs and -107 mV at ff_hot_lv_wcs. Two repairs were simulated on the schematic core and neither was kept.

The first set the quad current ratio-metrically, to 15 x 3/8 of a sense current (VDD - Vz)/R11 with cascoded replicas for every unit, so that the drop became 5.6 (RL/R11)(VDD - Vz). It lifted ff_cold_wcs to +74.5 mV, but the drop at 1.32 V (0.325 V at ff_cold) left too little quad current for the IF swing, and the quad gate bias still moved with the resistor corner. It missed headroom at ss_cold (49.99 mV) and ff_cold (33.8 mV) and mixer_range at ss_cold (1.08 dB) and ff_cold (1.25 dB), where the first cut meets mixer_range.

The second kept the first cut and made the quad gate bias follow the supply, with a quarter of the sense current added to a smaller constant current into LB and a 7.5% smaller sense share into the bleed. It met every row at the four corners (64.2 mV at ff_cold) and raised ff_cold_wcs to -27.4 mV and ff_hot_lv_wcs to -53.2 mV, but it took 0.47 dB of gain at ss_hot, which the extracted core could not spare. The quad current has to follow the load resistor and still grow fast enough with the supply, and neither attempt did both.

## Mixer quad at ff_cold, the third attempt

With the cascode stage's degeneration at 12 ohm the quad kept 34.0 mV at ff_cold and the transconductor 36 mV, both under the 50 mV row (headroom bench, extracted core, commit 2005564). The headroom runs put the quad's minimum at the trough of the IF beat, 190 mV peak on each side at 33.1 dB of gain. In the operating point the quad carried 173 uA at ff_cold against 104 uA at tt, because the sense current that the bleed gives back grows 2.5 times from 1.08 V to 1.32 V, and the load's DC drop at ff_cold was 0.49 V. Scratch runs of the headroom deck with the mixer changed one size at a time (extracted core, ff_cold) gave: the sense mirror M22 at 5/6 of its width, quad 150 mV and transconductor 66 mV; at 11/12, 91 and 50 mV; a quad of twice the width with its LO capacitors scaled, -55 mV; R13 cut from 14.6 to 12 um (a lower LB), the transconductor 17 mV. With M22 at 5/6 the quad carries 124 uA at ff_cold and 50 uA at ss_hot, and the mixer's small-signal gain fell by 0.45 dB at ss_hot (most likely because the lower gm of the quad leaves more of the RF current to the capacitance on its sources; no run isolated this), so the loads went from 3.2 to 3.6 kohm (rppd 13.8 um long), 15% more. On the extracted core (commit e0167a6, `signoff sim signoff/rivtoll.toml headroom --corner C` and `chain --corner tt,ss_hot,ss_cold,ff_cold`) the headroom is 81.3, 64.9, 69.7 and 62.9 mV at tt, ss_hot, ss_cold and ff_cold (worst device M2 of the mixer at ff_cold), conversion gain 25.42 dB at ss_hot (25.18 dB with the tank at -15%) and 33.10 dB at ff_cold, mixer_range 0.65 dB and compression 0.43 dB at ff_cold, every chain row met.

## Cascode pair short of headroom with fast passives

The crossings run of commit e0167a6 (`make crossings`, extracted core) left the cascode stage's pair M5 40.2 mV at ss_hot_bcs and 48.8 mV at ss_cold_bcs, with the tail M9 at 119 and 139 mV. The pair's gate bias is VDD less 50 uA through R4, so the pair's VDS follows the resistor corner and the tail takes what bcs resistors leave. R4 went from 9.5 to 10.6 um (0.28 V in place of 0.25 V), which moves about 20 mV from the tail to the pair: scratch headroom runs put the pair at 58 mV and the tail at 104 mV at ss_hot_bcs, and the headroom bench (extracted core, 4 corners, `signoff sim signoff/rivtoll.toml headroom`) gives pair and tail 91.5 and 72.3 mV at ss_hot, with the whole row at 92.85, 65.83, 70.82 and 63.29 mV at tt, ss_hot, ss_cold and ff_cold. The chain bench at the 4 corners with the tank centred gives 25.34 dB at ss_hot, 0.08 dB under the run before the change.

## Transients at 5.8 GHz read low with gear

Every transient with the tank or the input match in it ran with ngspice's gear method and steps of at most 8 ps, about 22 steps to an RF period. Gear damps a lightly damped resonance at that step (its own loss is like a parallel Q of about 100 at 8 ps), so the tanks lost amplitude that the circuit does not lose. The chain bench's transient at ss_hot gave 25.34 dB of conversion gain, where the same deck gave 26.38 dB with gear at 2 ps and reltol=1e-4, 26.39 dB with the trapezoidal rule at 4 ps and 26.29 dB with the trapezoidal rule at 8 ps. The mixer run lost 0.16 dB (7.58 dB against 7.77 dB at 4 ps), and the headroom deck at ff_cold was 3.7 mV optimistic (63.29 mV against 59.72 mV with gear at 2 ps and 59.40 mV with the trapezoidal rule at 2.5 ps). The loop deck at tt with gear at 8 ps read the IF 1.1 dB low (1.8 dB at worst) against gear at 4 ps with reltol=1e-4, and latched code 6 with the window 4 to 7, where the fine run latched 7 with the window 4 to 9. The chain, mixer and headroom runs now use the trapezoidal rule at their old steps, and the loop uses it at 12 ps, which reads the IF 0.2 dB low (0.7 dB at worst) and latches code 6 with the window 4 to 8 in 1117 s, against 1653 s at 8 ps and 1886 s for the gear deck on the same loaded machine. These were scratch runs of the decks that the CI run of commit b400ceb wrote (extracted core), each in its own folder with one thread.

## Mixer noise read at the IF from the transconductor's bias

The first estimate of the mixer's noise summed the IF noise of every mixer device with the LO held at fixed phases by currents into the quad gates. At tt the gate bias resistors of the transconductor came out as its largest sources, at 66 nV/sqrt(Hz) each against 109 nV/sqrt(Hz) for the mixer in all. That is their noise at 10 MHz itself, which reaches the IF only while the LO stands still: a running, balanced quad turns baseband noise at its sources into sidebands of the LO, and what it converts to the IF is their noise near 5.8 GHz, where the coupling capacitors tie the gates to the tank. The bench now takes the devices before the switches at 5.8 GHz, through .noise to the quad's sources, and holds the LO still only for the quad, its gate bias and the IF loads, whose noise is converted by the switching itself.

## CI over 30 minutes with the noise bench

The CI run of commit dd1769b, the first with the mixer in the noise bench, was green but took 1853 s. The loop bench sets the wall time: signoff starts it after the benches whose rows come before its row in the limits file, and its transient started 309 s after signoff began the rivtoll rows, after the power run (252 s) and the twelve trim runs had taken their places. The transient then took 1338 s, where the same deck took 1037 s in a scratch run alone on the idle machine, and the planted faults took 187 s after it. Scratch runs showed why the shared machine costs so much: a 60 ns piece of the loop deck took 18.3 s with seven copies of itself beside it, but 23.7 s beside seven of the chain's transients. Two changes that move no figure brought it back. The power run now averages over 100 to 200 ns in place of 100 to 600 ns, which changed the mean of the current that the same run wrote by 0.003%. The detector's trip search starts at the pair of levels that bracketed the trip at every corner (it used to start one level higher and always needed a third run), so every model build has one transient less and gives the same trip. In the CI run of commit 43d2c7f the loop's transient started 227 s after signoff began the rivtoll rows and took 1185 s, the faults took 154 s, CI took 1584 s, and every figure was as before.

## Mixer loop with a wide bleed

The first cut of the IF common-mode loop drove bleed devices of 80 um / 0.25 um, so that BG sat at 0.61 V at tt and the loop amplifier's output device stayed saturated. Its loop was sound (return ratio 143, 71 degrees at 7.1 MHz, 1.2 V), but the mixer's gain fell from 9.73 to 7.54 dB. The bleed's drain capacitance on the quad sources takes RF current from the quad, and the loop's load drop of 0.29 V left the quad 80 uA a side against 103 uA before. With 80 um / 0.5 um the gain was 7.71 dB, with 40 um / 0.25 um 9.08 dB and with 20.8 um / 0.13 um 9.57 dB, so the capacitance dominates. A smaller bleed lowers BG, and the amplifier's output device leaves saturation once BG falls under VSET less the pair's threshold: with 20.8 um the return ratio was 18 at 1.08 V and the IF common mode 39 mV under VSET. The bleed is now 26 um / 0.13 um and the string puts 0.84 of VDD - LB across the loads, which gives 9.50 dB, a return ratio of 25, 77 and 216 at 1.08, 1.2 and 1.32 V, with the IF common mode 22, 6 and 3 mV under VSET. The PMOS mirror of the loop amplifier was first 1 um / 2 um, whose VSG at 2.5 uA is 0.69 V against the 80 um bleed's 0.59 V, and the IF common mode sat 17 mV over VSET at tt. At 1 um / 1 um (0.58 V) the error was 1 mV with that bleed. These were scratch runs of the mixer deck (mixer, detector, comparator and bias on the schematic, tt, 1 mV a side at the tank nodes) and of an operating point with the loop broken as in the cm_loop bench, on the tree of commit a03f70d with the mixer changed.

## Mixer quad headroom read while the loop settles

On commit bbc0107 the headroom bench at tt (`signoff sim signoff/rivtoll.toml headroom --corner tt`, extracted core) gives 80.66 mV, set by the quad device M5 at 33 ns. The deck starts from an operating point with the LO still, and the LO pulls the IF common mode down by about 100 mV when it starts. In the scratch runs of the mixer deck the loop brought it back within about 100 ns. M3 and M6, whose minima fall later in the window, keep 125 mV. The row still holds at tt, but at the corners the first nanoseconds of the window may decide it, not the steady state with the LO running.

## Balun balance spent by the drawing

On the extracted core the balun gave 5.3 to 8.8 deg of phase error and 0.06 to 0.54 dB of imbalance over the four corners and the six crossings, against 2.6 to 5.0 deg and up to 0.17 dB on the schematic (`signoff sim` of the balun bench with and without `--schematic`, commit a03f70d). Scratch runs of the same decks with extracted capacitors removed put 0.16 dB at tt on the couplings of X to OUTN and of Y to OUTP inside M3 and M4, which are equal in size but see unequal swings, and about 1 deg each on the wiring of G3 and G4 and of the outputs. Even with no wiring at all the extracted devices gave 5.2 deg and a spread of 0.33 dB, so equal wiring could not meet 5 deg and 0.15 dB. The balun now carries a 31 fF MIM (CP) from OUTN to VSS, RS2 10% over RS and RL2 about 2% under RL1, all drawn, and the same runs give 0.4 to 4.8 deg and at most 0.148 dB (commit 95ed140, balun page).

## Balun trim that split the passive corners

The first trim took the imbalance that CP adds back with an 11% longer RBX. The phase was within 3.8 deg, but the imbalance reached 0.21 dB at ss_hot and -0.13 dB at ff_hot_lv, because the bleed currents follow the sheet resistance of rppd and the trim was about 0.2 dB stronger at the bcs corners than at wcs (extracted core, scratch worktree state after commit a03f70d). RBX went back to 9 um and RS2 took the trim, which moves the imbalance alike at both passive corners. The last 0.01 dB of centring was taken on the width of RL2 (10.01 um), since a 5 nm step of its length moves every corner by about 0.03 dB.

## Headroom probe on a reversed finger

After the balun was redrawn, `signoff sim signoff/rivtoll.toml headroom --corner ff_cold` on the tree of commit d523055 printed -800.8 mV for M3 of the balun. The bench points its probe at the first extracted finger whose nets match the device, and the first finger of M3 was now written with drain and source the other way round, so its VDS came out with the wrong sign. benches/headroom.py now takes a finger written as the schematic's device and fails when there is none, and its tests cover both orders. The same run then gave 76.35 mV at ff_cold.

## Noise bench naming the old mixer's devices

The noise bench sorts the mixer's devices into the switch side by name, and its list still named the LB generator of the mixer before the common-mode loop (M10, M11, M13, M15, R10, R12, R13). The mixer with the loop has none of them, and the noise measurement fails on a listed device that the run does not hold. The list now names the quad, its gate feeds, LB's diodes and feed, the loads and the common-mode sense resistors. `signoff sim signoff/rivtoll.toml noise --corner tt` on the mixer with the current-mode loop then gives an LNA noise figure of 3.85 dB and a front-end estimate of 6.56 dB.

## Loop amplifier at its floor with slow transistors

The first common-mode loop drove the bleed gates BG straight from the amplifier's output. In scratch runs of the mixer deck at the ten corners of the crossings page (mixer, detector, comparator and bias as schematics, tree of commit d523055), BG had to fall to 0.32 V at ss with 1.08 V, under the 0.33 V that the amplifier's output can reach with its tail node 0.3 V high, so the IF common mode sat 78 mV under VSET at ss_cold and 34 mV at ss_hot. The loop now drives the bleed as a current mirror: a second stage (M30 into M32 and M33) pulls a current out of a diode M31, 1/25 of the bleed, and BG goes wherever the bleed needs it. The compensation capacitor moved from BG to the first stage's output. In the same scratch runs, with the loop as it went in (the note on one wide finger below), every corner regulates to within 1 mV, the return ratio is 49 to 58 dB, and the phase margin 63.4 to 80.5 deg.

## IF common mode kicked by the LO's start

Every transient starts from an operating point with the LO still. When the LO starts, the quad's sources rise, the bleed and the transconductor see their VDS change, and the IF common mode falls by 150 to 170 mV within 10 ns. The loop, whose unity gain is 2.6 MHz at ss_hot, brings it within 8 mV after about 130 ns and within 2 mV after 200 ns (scratch runs of the mixer deck, mixer with the current-mode loop). The headroom bench read its window from 30 ns, where it saw the kick and not the running circuit: at ff_cold with the LO 2 dB high it gave 22 mV at 30 ns where the settled window gives over 100 mV. A bleed of 0.26 um in place of 0.13 um cut the kick from 175 to 150 mV but did not remove it. The headroom deck now reads 150 to 250 ns and the mixer deck's gain 150 to 250 ns.

## Load drop and LB against ss_cold

With the loop regulating, the load drop is a fixed share of VDD and LB is two diodes. Scratch runs of the mixer deck with the loop settled (mixer alone, the tank swing of -31.5 dBm taken as 91 mV at 1.08 V and -40 C and 70 mV at 125 C, and 136 mV for the linear range) tried three things. A drop of 0.24, 0.27 and 0.30 of VDD moved the linear range at ss_cold from 1.05 to 0.85 dB, while the quad's headroom with the LO 2 dB high fell from 63 to 7 mV there and the hot corners lost about 1 mV for every 1 mV of extra drop. Diodes of 3, 3.5, 4.5, 5 and 6 um moved LB by about 25 mV a micron, trading the transconductor's headroom with the LO 2 dB low (ff_hot_lv_wcs at the hot end) against the quad's with the LO 2 dB high (ss_cold at the cold end), and 0.8 um in place of 0.5 um flattened LB's temperature slope by about 20 mV over the range. A quad of 24 um in place of 16 um lost 6 mV at ss_cold. A share of 0.26 of VDD, 3.5 um / 0.8 um diodes and the 16 um quad went in. On the extracted core ss_cold then gives a linear range of 0.983 dB and 1.021 dB with the tank at +15%, and 46.0 mV of headroom with the LO 2 dB high (`signoff sim`, chain and headroom at ss_cold). The two rows ask opposite things of the drop at ss_cold, and a drop that grows at -40 C only, or a transconductor whose gain does not rise at -40 C, is what is left. A scratch network that adds a PMOS diode's VSG to the set point moved it by under 2 mV over temperature and was dropped.

## Loop offset from one wide finger

With the second stage as one PMOS finger of 40 um (M30) against the 4 um diode M25, the IF common mode sat 14 mV under VSET at ss_cold and 20 mV at ss_hot, and M24 was in triode at ss_cold. The kit's lv PMOS model gives a 40 or 80 um single finger a threshold of 0.66 V where a 4 um finger has 0.43 V (ss, -40 C), so the output node A sat 0.2 V under PD. A wider M30 only made it worse (25 mV at 80 um). Built as 15 fingers of 4 um, M30 has M25's threshold, A sits within 10 mV of PD, and the common mode is within 1 mV of VSET at the ten corners of the crossings page, with a return ratio of 49 to 58 dB. The tail mirror had the same fault: a 64 um single finger against a 9.6 um one gave 2.4 to 3.8 uA where the ratio promised 7.5 uA. M16 is now 16 fingers of M27's 4 um. These were scratch operating points of the mixer deck on the tree of the current-mode loop.

## Linear range at ff_cold with the drop a share of VDD

With the loop regulating to within 1 mV, the load drop at 1.32 V is 0.343 V, and `signoff sim signoff/rivtoll.toml chain --corner ff_cold` on commit c8e3e98 gives a mixer_range of 1.038 dB (1.017 and 1.054 dB with the tank at -15% and +15%, 0.986 dB with the LO 2 dB high). The tank swings further at ff_cold than anywhere else (the chain's gain is 32.8 dB there), so the 1.5 times point asks the quad for more current than 0.343 V over 3.6 kohm. ss_cold at 1.08 V leaves no room to raise the share of VDD (0.996 dB and 49.6 mV there), so the drop must grow faster with VDD than a share of it does, for which the divider needs a reference that moves neither with temperature nor with the corner. Three were tried in scratch runs of the mixer deck. A larger share (0.27 and 0.30 of VDD) mends ff_cold and takes 9 mV a 0.01 from the quads at 1.08 V. A current from IBBL into VSET (VSET = VDD/2 + I R) moved with the corner from 2.9 to 5.3 uA, which put the drop between 0.26 and 0.48 V. A PMOS diode's VSG summed into VSET moved the drop by under 2 mV over temperature, too little to matter. None went in.

## Half of IBIAS PTAT against the 125 C headroom

With IBIAS at 25 uA flat plus 25 uA PTAT (1.163 times 50 uA at 125 C), the gain came back at the crossings, 26.06 dB at ss_hot_bcs with the tank at -15%, and mixer_range fell to 0.698 dB at ff_cold and under 1 dB at the cold crossings. The headroom at ss_hot did not hold: the cascode stage's tail M10 kept 35.0 mV and the input device M1 41.1 mV (88.6 and 72.8 mV with the constant bias), and the mixer transconductor 17.5 mV at ff_hot_lv_wcs with the LO 2 dB low (`signoff sim` of the headroom bench on the tree of commit fb8ffd2 with that IBIAS, extracted core). The share was cut to 20.5 of 48.5 uA at 27 C, which still takes about 1.9 dB of tank swing away at -40 C and gives back about 1.5 dB at 125 C.

## Cascode gate bias from a resistor drop with a PTAT current

The pair's gate bias VB was VDD less the bias current through R4, so the split of VDS between the pair and the tail moved with the resistor corner and now with IBIAS's temperature too. Shortening R4 from 10.6 to 10 um held the tail at ss_hot (58.2 mV) and left the pair 45.7 mV at ss_cold_bcs with the LO 2 dB high (`signoff sim` of the headroom bench at the two points, extracted core). A diode of 1 um by 0.7 um fed through R4 sets VB at about 0.8 V whatever the resistor corner and IBIAS, and operating points of the cascode stage and the bias cell at the ten corners picked its size (1 um by 0.5 um left the tail 39 mV at ss_cold and 0.8 um by 0.8 um the pair 29 mV at ss_hot_bcs, operating points without the swing).

## Balun balance with a current that follows temperature

With the PTAT share the extracted balun's imbalance grew from 0.125 to 0.310 dB at ss_cold, to 0.354 dB at ss_cold_bcs and to 0.244 dB at ff_hot_lv (`signoff sim` of the balun deck at the five corners and make crossings, commit 1fd820a). At the cold points OUTP is the larger output and at ff_hot_lv OUTN is, so trimming RL2 or RBY again would only move the error from one end to the other. M2 runs at a lower current density than M3, so their gm ratio moves with the current, as the review's finding 45 said. The 1 dB row is met everywhere; bringing M2 and M3 to one current density is a change to the drawn core and has not been made.

## Mixer stack at fast, hot and 1.08 V

At ff_hot_lv_wcs the mixer transconductor keeps 27.3 mV with the LO 2 dB low and the quad 35.4 mV with the LO 2 dB high (make crossings, commit 1fd820a). The PTAT share puts 10% more current through the transconductor's degeneration at 125 C and about 1.5 dB more tank swing into the mixer, and the quad's sources ride about 60 mV higher with the LO 2 dB high than 2 dB low. The two ends share one stack, so together they are about 37 mV short. Operating points of the mixer at the ten corners with part of the set point divider's lower resistor in rsil (13.9 kohm of 28.5 kohm, rsil rising 31% from 27 to 125 C where rppd rises 2%) give a load drop of 0.237 of VDD at 125 C and 0.282 at -40 C, which would give the quad about 25 mV at 125 C and the cold linear range more drop. The transconductor needs LB to rise at 125 C as well, and LB from one diode over rppd and rsil moved by 80 mV over temperature and sat 100 mV low, so neither went in.

## Balun at one current density

Three ways of bringing M2 and M3 to one current density were tried on the extracted core, each with RS2, RBY and CP searched again over the ten points of the balun deck (scratch copies of the extracted netlist of commit f3a169f with the device sizes edited, `signoff sim` of the balun deck). None met 0.15 dB and 5 deg with the chain's gain kept.
- M3 and M4 widened to 60 um (7.5 um fingers), 18.0 and 19.3 uA/um for M2 and M3 at tt. With the old trims the imbalance ran from -0.451 to +0.317 dB and the phase error reached 6.8 deg. The best settings gave a spread of 0.26 dB at 7.1 deg or 0.38 dB at 6.4 deg, and a 75 fF CP took the phase to 4.1 deg but the spread to 0.45 dB.
- M2 at 64 fingers and M3 and M4 at 58 um: spread 0.42 dB and 5.9 deg at best.
- M3 and M4 kept at 40 um and both bleeds at 6.5 um, so M3 runs near M2's density (18.9 and 18.7 uA/um at tt before the search): spread 0.236 dB and 4.06 deg after the search, but the balun's output fell 1.2 dB at ss_hot_bcs and 3.7 dB at ss_cold_bcs, where M4 kept 0.17 mA, against a chain margin of 0.27 dB. The chain was not run on it.

The drift does not come from the density. The bleeds follow VGS over an rppd while IBIAS is partly PTAT, so the common-gate current varies by 2.7 times over the ten points, and the body effect and output conductance of M3 and M4 unbalance the outputs in proportion to 1 - a, where a is the swing of Y over that of X (0.49 to 0.82 on the drawn core). A wider M3 lowers a further. M2 now has 64 fingers with its extra current bled through a shorter RBY, a is 0.57 to 0.94, and the ten points are within 0.101 dB and 2.13 deg (balun page, commit e0fbc03).

## Drawn core shorted by the wider lower row

With M2 at 32 fingers a half, the lower row moved outward and the drops of CP and of CM's bottom plate collided with the row's drops in the script's own check. CP moved to x = -52 overlapped Cc1 and shorted OUTN and VSS onto G3 and Y (61 deg of phase error at tt, and LVS listed the merged nets), and at x = -42 its plate touched CB and shorted RFG to VSS, which extraction refused (`signoff sim` of the balun deck at tt and `signoff run signoff/rf_core.toml --only lvs,drc`). CP now sits at x = -45, 3.5 um from CB and 5.6 um from Cc1, and CM's X tab at +21 um. DRC and LVS pass.

## Balun mismatch at ss_cold_bcs

The conservative mismatch figure at ss_cold_bcs, the extracted nominal plus three sigmas of the schematic's 300 samples, is 0.059 + 3 x 0.367 = 1.160 dB against the specification's 1 dB (seed 17, commit e0fbc03, balun page). M3 and M4 carry about 0.5 mA there of the 1.8 and 2.1 mA in M1 and M2, so a current error of M1 against M2 comes out about four times as large in I3 against I4. On commit f3a169f the same sum gave 1.41 dB. It is not fixed: a smaller bleed share would cut the gain from the current error, but M3 and M4 would then need more current or width, which the attempts at one current density show costs the balance. The extracted record's worst sample is 0.494 dB, and CI's 30-sample row runs at tt only.

## Mixer stack with the set point alone

The sum of the two margins, and not LB, decides the stack at ff_hot_lv_wcs: the transconductor M1 is short with the LO 2 dB low and the quad with the LO 2 dB high, and LB only moves room from one to the other. We first raised VSET alone, by 24 mV at 1.08 V (0.763 of VDD), in scratch runs of the mixer deck (mixer, detector, comparator and bias as schematics, driven at the tank nodes with the swing that the tank's AC gain gives at -31.5 dBm, margins read from 150 to 250 ns, tree of commit f3a169f with the mixer changed). M1 went from 28.7 to 36.6 mV with the LO low and the quad from 43.5 to 63.4 mV with the LO high, so the sum grew by 28 mV for 24 mV of IF common mode. These runs read the quad 6 to 8 mV higher than the headroom bench does (43.5 against 35.2 mV there). Closing the stack with the set point alone would need about 40 mV more VSET at 125 C, two thirds of the divider's lower arm in rsil, and the mixer's gain fell 0.3 dB at 125 C with the smaller drop, where ss_hot_bcs keeps only 0.27 dB over its 25 dB. It was not taken alone.

## Trades inside the mixer stack

In the same scratch runs at ff_hot_lv_wcs, a quad of 24 um in place of 16 um lowered the quad's VGS and lifted its sources: M1 gained 21 mV with the LO low and the quad lost 10 mV with the LO high, a sum of 11 mV. A shunt MIM of 193 fF in place of 150 fF in the LO divider gave the gates less LO and the quad sources less ride: M1 lost 10 mV, the quad gained 26 mV, a sum of 16 mV, and the mixer's gain fell 0.15 to 0.4 dB. Neither closes the stack alone.

## Quad gate bias from one diode over rppd

LB from one diode (3.5 um / 0.8 um) over a 31 kohm rppd, fed through R16 as before, was meant to lift the quad sources at 125 C. Operating points of the mixer deck with the LO stopped gave LB 34 mV higher at tt, 125 C and 29 mV lower at -40 C, as intended, but 87 mV higher at ff_hot_lv_wcs and 70 mV lower at ss_cold (tree of commit f3a169f with the mixer changed). LB then follows one threshold where the quad's VGS follows one, so the quad sources no longer fall at fast corners, and at ff_hot_lv_wcs the quad would lose the whole rise with the LO high. The two diodes stay.

## Mixer stack with the set point and a smaller degeneration

With half of the set point divider's lower arm in rsil (0.233 of VDD at 125 C with wcs passives) and R3, R4 and R9 shortened from 3 to 2.4 um (92 ohm), the scratch runs gave M1 52.7 mV with the LO low and the quad 52.6 mV with the LO high at ff_hot_lv_wcs. Counting the 6 to 8 mV by which these runs read the quad high, the quad is still short there, so the quad and the LO divider changes of the note above went in as well.

## Mixer stack at the fast hot crossings, closed

The four changes together (half of the set point divider's lower arm in rsil, R3, R4 and R9 at 2.4 um, a 24 um quad and a 193 fF LO shunt) give, in `signoff sim benches/crossings.toml headroom --corner ff_hot_lv_wcs,ff_hot_lv --samples 0` on the tree of this change with the extracted core, 62.5 mV for M1 with the LO 2 dB low and 60.1 mV for the quad with the LO 2 dB high at ff_hot_lv_wcs, and 61.6 mV for the quad with the LO 2 dB high at ff_hot_lv. The rows headroom, headroom_lo_range and headroom_shifted are 76.74, 59.60 and 76.64 mV at the two points. The smaller degeneration raises the mixer's gain about 0.5 dB at 125 C, so ss_hot_bcs gains rather than loses (25.79 dB, 25.24 dB with the LO 2 dB low), and the cold linear range pays for it: mixer_range at ss_cold_hv is 0.848 dB and 0.874 dB with the tank at +15% (0.754 and 0.774 dB before), from `signoff sim benches/crossings.toml chain --corner ss_hot_bcs,ss_cold_hv --samples 0`.

## Merged fingers checked against the comparator's latch

The first CI run with merged fingers (clean clone of commit 806fc4a) failed the chain bench at ff_cold: the operating point of the merged netlist differed from the extracted one by 1.18 V. Every node that differed was inside the comparator (xfe.xcmp), whose set-reset latch holds either state at an operating point with the clock stopped, and the two runs had settled it in opposite states. Every other node agreed within 2.2 uV. The check now leaves the comparator's nodes out, and a test holds a latch that settles either way against a core node that moves.

## Stored code lost when CLK edges pass before CODE_LOAD

The scan register took the status (valid, code, first, last) at every CLK edge with SCAN_EN and CODE_LOAD both low. A host that reloaded a stored word after a reset by the datasheet's procedure, with one or more rising edges between SCAN_EN falling and CODE_LOAD rising, had the shifted word replaced by the reset status at the first of those edges and loaded code 8 with valid 0. The logic bench's reload case lowered SCAN_EN and raised CODE_LOAD at the same edge, the one sequence that kept the word. The bench now reloads a stored word of code 5 with 0, 1, 3 and 20 rising edges between the two, inputs changed 3 ns after a rising edge, and on the old RTL the last three loaded code 8 with valid 0 (`sh benches/logic.sh` on commit 84e1fdd). The register now captures the result only at the edge where a trim ends, and its reset value is the reset status (valid 0, code 8), so it holds a shifted word until the next shift or trim. All four cases then load code 5 with valid 1, and `signoff sim signoff/rivtoll.toml flow logic` on the tree of commit a18c3f1 gave 0 failures in the logic bench (RTL), and on the routed netlist 1.72 ns of setup and 0.13 ns of hold slack and no routing violation, with no unknown in the reset test of the synthesised or the routed netlist.
