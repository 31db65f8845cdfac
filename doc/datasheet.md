# rivtoll datasheet

rivtoll is a 5.8 GHz receive front-end hard macro in IHP SG13G2 for the toll-collection unit of a car. It takes a single-ended antenna to a 10 MHz differential IF with no off-chip balun. The RF tank is centred in production by an on-chip trim, and the host writes the stored code back after every reset.

```
RFIN -> input stage (M1, series MIM, Lg, Ls) -> balun (CG M3 / CS M2 / CG M4, Cc1 Cc2) -> OUTP, OUTN
     -> cascode stage -> tank (2 x 1.46 nH coils) + 4-bit cap bank [CODE]
     -> Gilbert mixer (LOP, LON at 5.79 GHz) -> IFP, IFN (10 MHz)
IFP, IFN -> envelope detector -> comparator (ITH) -> rivtoll_trim (CLK, RST_N, TRIM_START, scan) -> CODE
IBIAS -> bias of every stage
```

The input stage and the balun form the drawn core. The coils (Lg, Ls and the two tank coils) are not in the drawn core and are simulated as lumped models with a Q of 10.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | antenna, 50 ohm. The macro blocks DC, so a DC-grounded antenna can be connected directly |
| LOP, LON | in | LO at 5.79 GHz, 50 ohm each side, 0.3 V peak available per side (0.24 to 0.38 V, see the operating conditions) |
| IFP, IFN | out | differential IF at 10 MHz, for a load of 1 pF per side |
| IBIAS | in | reference current into the macro, 48.5 uA at 27 C with a share proportional to absolute temperature (see IBIAS below) |
| ITH | in | 10 uA comparator threshold current |
| CLK | in | 80 MHz trim clock. It runs for a trim and for the scan and the code reload after every reset. |
| RST_N | in | asynchronous reset, active low. The code returns to 8 |
| TRIM_START | in | a rising edge starts a trim |
| SCAN_EN | in | shifts the scan register on CLK |
| SCAN_IN | in | serial input of the scan register, MSB first |
| CODE_LOAD | in | with SCAN_EN low, loads the valid bit and the code from the scan register |
| SCAN_OUT | out | serial output of the scan register, MSB first |
| TRIM_DONE | out | high once a result is latched |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| Parameter | Min | Max |
|---|---|---|
| VDD | 1.08 V | 1.32 V |
| Junction temperature | -40 C | 125 C |
| RF input for the gain rows | | -31.5 dBm |
| LO level, peak available per side from 50 ohm | 0.24 V (nominal - 2 dB) | 0.38 V (nominal + 2 dB) |

### IBIAS

Every stage mirrors IBIAS, so its temperature behaviour sets the gain over temperature. The host must supply

IBIAS = 28 uA + 20.5 uA x T / 300.15 K,

a flat part and a part proportional to absolute temperature (for example a bandgap current and a delta-VBE current summed).

| Junction temperature | IBIAS |
|---|---|
| -40 C | 43.9 uA |
| 27 C | 48.5 uA |
| 125 C | 55.2 uA |

The pin sits 0.40 V (ff, 1.32 V, -40 C) to 0.51 V (ss, 1.08 V, 125 C) above VSS (operating points of the bias cell alone, schematic), so a source fed from VDD must keep its current with 0.57 V across it at VDD = 1.08 V. The current must be settled before RST_N is released, because the IP has no start-up of its own for it. Every row of the characteristics was run with exactly this law. A tolerance on it has not been characterised. At tt the gain moves about 0.14 dB per percent of IBIAS on average between a constant 40 and 62.5 uA (chain bench at tt, 26.68 and 33.12 dB, extracted core, commit fb8ffd2). The gain is concave in the current, so the slope is steeper near the nominal current.

## Trim procedure

The tank is trimmed once, on the tester, with a 5.8 GHz tone at RFIN and the LO running.

1. Assert RST_N low, then release it. CLK runs at 80 MHz.
2. Set the tone to a low level (for example -50 dBm) and pulse TRIM_START.
3. Wait for TRIM_DONE (about 3.03 us after TRIM_START) and shift the 13-bit result out with SCAN_EN high.
4. While the valid bit is 0, raise the tone by 1 dB and repeat from step 2.
5. At the first valid result, raise the tone by a further 2.5 dB and trim again. This result is the one stored.

The first valid result comes with the tone 0 to 1 dB above the comparator's trip at the best code, so the stored trim is made 2.5 to 3.5 dB above it, 0.5 dB inside the specification's range of 2 to 4 dB at either end. In the trim bench of the CI run of commit 0ff4a3b (model with the trim logic, gains from the extracted core) the stored trim was made 2.65 to 3.46 dB above the trip over the five corners with the tank shifted by -15%, 0 and +15%, at -35.5 dBm at tt.

A trim steps the code from 0 to 15, 15 clock cycles a code. The passing codes form a window, and the code latched is the middle of that window. A window that reaches code 0 is rounded down and one that reaches code 15 is rounded up. With no passing code the code returns to 8 and the valid bit stays 0.

## Scan word

| Bits | Field |
|---|---|
| 12 | valid |
| 11:8 | code |
| 7:4 | first passing code |
| 3:0 | last passing code |

The word is shifted out MSB first, one bit each rising CLK edge with SCAN_EN high. The result is captured into the scan register at the clock edge on which TRIM_DONE rises, and the register otherwise holds what was last shifted into it. After a reset it holds valid 0 and code 8, with both passing codes 0. Shifting the word out replaces it with the bits on SCAN_IN, so a host that wants to read it twice feeds SCAN_OUT back to SCAN_IN during the first read.

## Code reload

A reset returns the code to 8, which can lose several dB of gain on a part whose tank is far from nominal. After every reset the host must shift the stored 13-bit word in on SCAN_IN with SCAN_EN high, then pulse CODE_LOAD with SCAN_EN low. The register holds the shifted word while SCAN_EN is low, so any number of CLK edges may pass between SCAN_EN falling and CODE_LOAD. The valid bit and the code are loaded, and the loaded code drives the cap bank at once.

TRIM_START, SCAN_EN, SCAN_IN and CODE_LOAD are sampled on rising CLK edges, so each pulse must span one. The logic leaves reset at the second rising CLK edge after RST_N rises, and a trim or a scan starts after that edge.

## Characteristics

Figures are from the CI run of commit 0ff4a3b (`signoff run signoff/rivtoll.toml`) at the five corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, slow passives), ss_cold (1.08 V, -40 C, slow passives), ff_cold (1.32 V, -40 C, fast passives) and ss_hot_bcs (1.08 V, 125 C, slow transistors with fast passives), with IBIAS following its law. Min and max are over those corners, typ is tt. Extracted means the drawn core's extracted netlist with the other blocks as schematics with estimated wire loads. The tone for the gain rows is at the level the trim procedure sets, and the IF is read into 1 pF a side. The crossings page (doc/crossings.md, make crossings on commit 745dfee) has the other crossings of the ranges, where the gain is 25.77 to 32.64 dB with the tank at -15%, 0 and +15%.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Conversion gain, 5.8 GHz to 10 MHz, trimmed code | 25.9 | 30.0 | 30.9 | dB | extracted |
| Conversion gain at ss_hot_bcs, tank -15% and +15% | 25.77 | | 26.09 | dB | extracted |
| S11 at 5.8 GHz | | -22.8 | -20.8 | dB | extracted |
| Supply power at 1.2 V, LO drive excluded | | 10.1 | | mW | extracted |
| Balun amplitude imbalance | | 0.01 | 0.10 | dB | extracted |
| Balun phase error from 180 deg | | 0.3 | 1.8 | deg | extracted |
| Balun imbalance, worst of 30 mismatch samples at tt | | | 0.20 | dB | extracted |
| Balun phase error, worst of 30 mismatch samples at tt | | | 0.7 | deg | extracted |
| Gain drop at -31.5 dBm against -60 dBm | | 0.40 | 0.40 | dB | model |
| Mixer gain drop at 1.5 times its -31.5 dBm input | | 0.69 | 0.69 | dB | extracted |
| Smallest VDS - VDSAT in the signal path at -31.5 dBm, LO nominal and 2 dB either side | 51.7 | 107.7 | | mV | extracted |
| Ringing 2 to 3 ns after a current kick | | 0.0014 | 0.0022 | ratio | extracted |
| IF common-mode loop phase margin | 68.3 | 73.3 | | deg | schematic mixer |
| LNA noise figure at 5.8 GHz | 3.4 | 3.9 | 5.3 | dB | extracted, .noise |
| Front-end DSB noise figure with the mixer, at code 8 | 6.1 | 6.8 | 9.2 | dB | extracted, estimate from .noise |
| Tone over the trip after the trim procedure | 2.65 | | 3.46 | dB | model with logic |
| Trim loss against the best code, tank -15% to +15% | 0 | 0 | 0.03 | dB | model with logic |
| Closed trim loop at tt, trim loss | | 0 | | dB | extracted with logic |
| Model against transistors on conversion gain | | 0.26 | 0.35 | dB | model and extracted |

The gain drop at -31.5 dBm comes from the model. Against whole-chain transients at -60 and -31.5 dBm it is within 0.05 dB at the four corners (0.24 dB from transistors and 0.27 dB from the model at tt, doc/model_drop.md, `make model-drop` on commit 984d70f, extracted core).

The trim logic was taken through the stock OpenROAD flow (flow bench, CI run of commit 0ff4a3b). At 80 MHz with a 5% derate it has 1.72 ns of setup slack at the slow Liberty corner (1.08 V, 125 C) and 0.13 ns of hold slack at the fast one (1.32 V, -40 C), with no routing violation.

## Curves

These curves are at tt and were drawn by tools/plots.py (`make plots`), which lists the run behind each in doc/plots.md.

![Gain to the tank per code](gain_per_code.png)

![S11](s11.png)

![Balun balance with 30 mismatch samples](balun_balance.png)

![Compression from the model](compression.png)

![Noise figure](noise_figure.png)

![Drawn core](rf_core_layout.png)

## Limits of the simulation

- ngspice has no periodic noise analysis, and its devices are silent in transient. The LNA's noise figure is from .noise. The front end's double-sideband noise figure is an estimate at code 8 in three shares: the RF part to the tank, from .noise at 5.8 GHz; what the mixer adds before its switches (transconductor, bleed and their bias), from .noise at 5.8 GHz to the quad's sources, counted pi^2/8 times for the noise that the LO's odd harmonics fold in (the bound for a hard-switched quad and white noise); and the quad with its gate bias and the IF loads, from .noise at 10 MHz with the LO held at six phases over a quarter period by currents into the quad gates, averaged in power and referred to the antenna by the conversion gain of a small-tone transient. That average is exact for white noise; it takes flicker noise as if the LO did not move it and leaves out the capacitances' part at the LO's harmonics. At tt (CI run of commit 0ff4a3b) the figure is 5.98 dB to the tank and 6.29 dB to the quad's sources, and the switches and loads bring it to 6.77 dB. At ss_hot the three are 7.24, 7.93 and 8.91 dB, and at ss_hot_bcs 8.18, 8.54 and 9.21 dB: the conversion gain at code 8 is 25.8 dB at ss_hot against 29.5 dB at tt, so the switches' noise counts for more at the antenna. The noise figure curve stops at the tank. The model's noise at the detector is sized from the RF part's .noise alone.
- The coils are lumped models with a Q of 10, outside the drawn core. Magic extracts no inductance.
- Only the drawn core is extracted (capacitance). The other blocks are schematics with the kit's junction areas and estimated wire loads.
- Mismatch was simulated at tt only in CI (30 samples), and over 300 samples with seed 17 at ss_hot and ss_cold_bcs on both the extracted and the schematic netlist on the balun page (commit e0fbc03). The extracted core draws the kit's gate-length offset once per finger, so its spread is the smaller. The conservative figure is the extracted nominal balance plus three sigmas of the schematic's spread: 0.499 dB and 1.44 deg at ss_hot, 1.160 dB and 1.31 deg at ss_cold_bcs. The imbalance at ss_cold_bcs is over the specification's 1 dB by that bound, while the worst extracted sample of the 300 is 0.494 dB; it is an open item.
- The mixer is a schematic. Its IF common-mode loop's phase margin counts the sense node's devices only, and a drawn mixer must keep that node's wiring small or add it to the loop bench.
- The closed trim loop was simulated at tt only. Its steps of 12 ps read the IF about 0.2 dB low, so it latches code 6 where a run with 4 ps steps latches 7.
- At the crossings of the specification's ranges, outside CI (`make crossings` on commit 745dfee, extracted core, crossings page), every row is met with the tank at -15%, 0 and +15% and with the LO 2 dB under and over its nominal level: the conversion gain is 25.77 to 32.64 dB (25.12 dB least with the LO 2 dB low), the smallest VDS - VDSAT 51.68 mV, the mixer's gain drop at 1.5 times its input at most 0.898 dB and the gain drop at -31.5 dBm at most 0.562 dB, and the drawn balun keeps its imbalance within 0.101 dB and its phase error within 2.13 deg.
