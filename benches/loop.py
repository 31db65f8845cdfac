"""loop bench: the closed trim loop at typical, every block on transistors and rivtoll_trim
in d_cosim, the tone from the model's tone search, the latched code read through SCAN_OUT."""

import subprocess
import sys

import chainlib
import measure
from chainlib import CLOCK_NS, MeasureError, ROOT

SCAN_NS = 3106.0
STOP_NS = SCAN_NS + 14 * CLOCK_NS + 20


def cosim_body(corner, tone_dbm):
    vdd = corner.vdd
    return f"""
* clock, shared by the comparator and the logic
vclk clka 0 pulse(0 {vdd} 0 50p 50p 6.2n 12.5n)
rclk clka clk 100

* tester pins
vrst rsta 0 pwl(0 0 20n 0 20.05n {vdd})
vstart starta 0 pulse(0 {vdd} 50n 50p 50p 50n 1)
vscan scana 0 pulse(0 {vdd} {SCAN_NS}n 50p 50p 1 2)
vlow lowa 0 0

* logic in Icarus between bridges with 1 ps delays
aadc [clka rsta starta cmp scana lowa lowa] [dclk drstn dstart dcmp dscan dsin dload] tobits
.model tobits adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [dclk drstn dstart dcmp dscan dsin dload] [dc3 dc2 dc1 dc0 ddrst ddone dsout] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]
adac [dc3 dc2 dc1 dc0 ddrst ddone dsout] [b3l b2l b1l b0l drstl donel soutl] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p

* code and reset lines into the chain's own buffers
rb3 b3l b3 1k
rb2 b2l b2 1k
rb1 b1l b1 1k
rb0 b0l b0 1k
rdrst drstl drst 1k
cdone donel 0 5f
csout soutl 0 5f
"""


def main():
    corner = chainlib.Corner()

    tank_db, best, _, _, params = chainlib.linear_model(corner)
    search = chainlib.tone_search(corner, params)
    tone_dbm = search["tone_dbm"]

    binary = corner.folder / "trim_cosim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/loop/trim_cosim.sv"),
                            str(ROOT / "rtl/rivtoll_trim.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog: {build.stderr.strip()}")

    avail = measure.available_voltage(tone_dbm)
    deck = chainlib.chain_deck(
        corner, f"closed trim loop at {tone_dbm:.2f} dBm",
        {"rf_ac": 0, "rf_avail": f"{avail:.6e}", "lo_on": 1, "code": 8},
        cosim_body(corner, tone_dbm),
        # The trapezoidal rule, because gear damps the 5.8 GHz resonators (1.1 dB low on the IF
        # at 8 ps). Steps of 12 ps read the IF 0.2 dB low (0.7 dB at worst) against 4 ps steps, in
        # two thirds of the time of 8 ps steps. The error is inside the 2.5 to 3.5 dB that the tone
        # stands over the trip, but it can latch one code lower than a fine run (6 against 7 at tt).
        f"option method=trap reltol=1e-3 xtrtol=7\nsave v(soutl) v(donel) v(cmp)\ntran 5p {STOP_NS}n 0 12p\n"
        "wrdata loop.dat v(soutl) v(donel)",
    )
    chainlib.run_ngspice(corner, "loop", deck)
    t, (scan_out, done) = measure.read_wrdata(corner.folder / "loop.dat", 2)

    first_edge = -(-SCAN_NS // CLOCK_NS)
    edges = [(first_edge + k) * CLOCK_NS * 1e-9 - 2e-9 for k in range(13)]
    if measure.sample_decisions(t, done, [edges[0]], corner.vdd / 2) != [1]:
        raise MeasureError("TRIM_DONE is low when the scan starts")
    word = measure.read_scan(t, scan_out, edges, corner.vdd / 2)
    valid, code, first, last = word >> 12, (word >> 8) & 15, (word >> 4) & 15, word & 15

    print(f"tone_dbm = {tone_dbm:.2f}")
    print(f"model_code = {search['code']}")
    print(f"valid = {valid}")
    print(f"code = {code}")
    print(f"window: {first} to {last}")
    print(f"best_code = {best}")
    if not valid:
        raise MeasureError("the closed loop found no window")
    print(f"trim_loss_db = {measure.trim_loss(tank_db, code):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
