"""Figures of the rivtoll deck benches, from what each deck left in its run folder."""

import math
import os
import sys
from pathlib import Path

import measure

BOLTZMANN = 1.380649e-23
T0 = 290.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def deck_values(names):
    log = run_folder() / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error}") from error
    return measure.parse_figures(text, names)


def s11():
    v = deck_values(["vin_re", "vin_im"])
    # the source EMF is 1 V AC, so S11 = 2 V(RFIN) - 1
    print(f"s11_db = {measure.s11_db(complex(v['vin_re'], v['vin_im']), 1.0):.3f}")


def balun():
    v = deck_values(["vp_re", "vp_im", "vn_re", "vn_im"])
    imbalance, phase = measure.balance(complex(v["vp_re"], v["vp_im"]), complex(v["vn_re"], v["vn_im"]))
    print(f"imbalance_db = {imbalance:.4f}")
    print(f"phase_error_deg = {phase:.3f}")


def stability():
    t, (balun_v, tank_v) = measure.read_wrdata(run_folder() / "ring.dat", 2)
    ratios = [
        measure.ring_ratio(t, balun_v, 1e-9, (16e-9, 21e-9)),
        measure.ring_ratio(t, tank_v, 26e-9, (41e-9, 46e-9)),
    ]
    print(f"ring_balun = {ratios[0]:.4g}")
    print(f"ring_tank = {ratios[1]:.4g}")
    print(f"ring_ratio = {measure.worst(ratios):.4g}")


def noise():
    v = deck_values(["lna_inoise", "tank_inoise"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    lna = measure.noise_figure_db(v["lna_inoise"], temperature, T0, 50.0)
    tank = measure.noise_figure_db(v["tank_inoise"], temperature, T0, 50.0)
    print(f"lna_nf_db = {lna:.3f}")
    # estimate: the noise of the RF part up to the tank, both sidebands alike, mixer left out
    print(f"fe_nf_db = {tank:.3f}")


def power():
    t, (current,) = measure.read_wrdata(run_folder() / "supply.dat", 1)
    vdd = float(os.environ["SIGNOFF_VDD"])
    mean = measure.mean_over(t, current, 100e-9, 600e-9)
    print(f"supply_ma = {mean * 1e3:.4f}")
    print(f"power_mw = {vdd * mean * 1e3:.4f}")


def main(argv):
    figures = {"s11": s11, "balun": balun, "stability": stability, "noise": noise, "power": power}
    if len(argv) != 2 or argv[1] not in figures:
        print(f"usage: post.py {'|'.join(figures)}", file=sys.stderr)
        return 2
    try:
        figures[argv[1]]()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
