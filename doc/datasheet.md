# rivtoll datasheet

rivtoll is a 5.8 GHz receive front-end hard macro in IHP SG13G2 for the toll-collection unit of a car. It takes a single-ended antenna to a 10 MHz differential IF with no off-chip balun. The RF tank is centred in production by an on-chip trim, and the host writes the stored code back after every reset.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | antenna, 50 ohm. The macro blocks DC, so a DC-grounded antenna can be connected directly |
| LOP, LON | in | LO at 5.79 GHz, 50 ohm each side, 0.3 V peak available per side |
| IFP, IFN | out | differential IF at 10 MHz, for a load of 1 pF per side |
| IBIAS | in | 50 uA reference current, constant over temperature |
| ITH | in | 10 uA comparator threshold current |
| CLK | in | 80 MHz trim clock, stopped after trim |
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

## Trim procedure

The tank is trimmed once, on the tester, with a 5.8 GHz tone at RFIN and the LO running.

1. Assert RST_N low, then release it. CLK runs at 80 MHz.
2. Set the tone to a low level (for example -50 dBm) and pulse TRIM_START.
3. Wait for TRIM_DONE (about 3.03 us after TRIM_START) and shift the 13-bit result out with SCAN_EN high.
4. While the valid bit is 0, raise the tone by 1 dB and repeat from step 2.
5. At the first valid result, raise the tone by a further 2.5 dB and trim again. This result is the one stored.

The first valid result comes with the tone 0 to 1 dB above the comparator's trip at the best code, so the stored trim is made 2.5 to 3.5 dB above it, 0.5 dB inside the specification's range of 2 to 4 dB at either end. In the trim bench at tt (`signoff sim signoff/rivtoll.toml trim --corner tt`, model with the trim logic on gains from the schematic, commit 6e66c19) the stored trim was made at -36.5 dBm, 2.58 to 2.73 dB above the trip with the tank shifted by -15%, 0 and +15%.

A trim steps the code from 0 to 15, 15 clock cycles a code. The passing codes form a window, and the code latched is the middle of that window. A window that reaches code 0 is rounded down and one that reaches code 15 is rounded up. With no passing code the code returns to 8 and the valid bit stays 0.

## Scan word

| Bits | Field |
|---|---|
| 12 | valid |
| 11:8 | code |
| 7:4 | first passing code |
| 3:0 | last passing code |

The word is shifted out MSB first, one bit each rising CLK edge with SCAN_EN high.

## Code reload

A reset returns the code to 8, which can lose several dB of gain on a part whose tank is far from nominal. After every reset the host must shift the stored 13-bit word in on SCAN_IN with SCAN_EN high, then pulse CODE_LOAD with SCAN_EN low. The valid bit and the code are loaded, and the loaded code drives the cap bank at once.

## Characteristics

The figures are given in the README's table of results, each with the run that made it.
