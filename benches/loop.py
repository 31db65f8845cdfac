"""loop bench: the closed trim loop at typical, every block on transistors and rivtoll_trim
in d_cosim, the tone from the model's tone search, the latched code read through SCAN_OUT."""

import subprocess
import sys

import chainlib
import fingers
import measure
from chainlib import CLOCK_NS, MeasureError, ROOT

SCAN_NS = 3106.0
STOP_NS = SCAN_NS + 14 * CLOCK_NS + 20


def main():
    corner = chainlib.Corner(applies=("tank_shift", "lo_db"))

    tank_db, best, _, _, params = chainlib.linear_model(corner)
    search = chainlib.tone_search(corner, params)
    tone_dbm = search["tone_dbm"]

    binary = corner.folder / "trim_cosim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/loop/trim_cosim.sv"),
                            str(ROOT / "rtl/rivtoll_trim.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog: {build.stderr.strip()}")

    values = {
        "avail": f"{measure.available_voltage(tone_dbm):.6e}", "supply": corner.vdd, "threshold": corner.vdd / 2,
        "scan_ns": SCAN_NS, "stop_ns": STOP_NS,
    }
    # the transient draws no mismatch, so the core's parallel fingers run as one device each
    merged = fingers.merged_corner(corner, tank_db)
    deck = chainlib.bench_deck(merged, "benches/loop.sp", values, shifted=True)
    chainlib.run_ngspice(merged, "loop", deck)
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
