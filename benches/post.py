"""Figures of the rivtoll deck benches, from what each deck left in its run folder."""

import os
import sys
from pathlib import Path

import measure

# signal-path devices of the headroom bench, as the deck saves them
HEADROOM_DEVICES = [
    ("xfe.xcore.xlna.xm1", "nmos"),
    ("xfe.xcore.xbalun.xm2", "nmos"),
    ("xfe.xcore.xbalun.xm3", "nmos"),
    ("xfe.xcore.xbalun.xm4", "nmos"),
    ("xfe.xamp.xm5", "nmos"),
    ("xfe.xamp.xm6", "nmos"),
    ("xfe.xamp.xm7", "nmos"),
    ("xfe.xamp.xm8", "nmos"),
    ("xfe.xamp.xm9", "nmos"),
    ("xfe.xamp.xm10", "nmos"),
    ("xfe.xmix.xm1", "nmos"),
    ("xfe.xmix.xm2", "nmos"),
    ("xfe.xmix.xm3", "nmos"),
    ("xfe.xmix.xm4", "nmos"),
    ("xfe.xmix.xm5", "nmos"),
    ("xfe.xmix.xm6", "nmos"),
    ("xfe.xmix.xm7", "pmos"),
    ("xfe.xmix.xm8", "pmos"),
]
HEADROOM_WINDOW = (150e-9, 250e-9)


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
    t, columns = measure.read_wrdata(run_folder() / "ring.dat", 3)
    ratios = []
    for name, value, kick in zip(("x", "y", "tank"), columns, (1e-9, 6e-9, 11e-9)):
        ratio, quality = measure.ring_decay(t, value, kick)
        print(f"ring_{name} = {ratio:.4g}")
        print(f"q_{name} = {quality:.3g}")
        ratios.append(ratio)
    print(f"ring_ratio = {measure.worst(ratios):.4g}")


def power():
    t, (current,) = measure.read_wrdata(run_folder() / "supply.dat", 1)
    vdd = float(os.environ["SIGNOFF_VDD"])
    mean = measure.mean_over(t, current, 100e-9, 200e-9)
    print(f"supply_ma = {mean * 1e3:.4f}")
    print(f"power_mw = {vdd * mean * 1e3:.4f}")


def headroom():
    names = []
    for device, kind in HEADROOM_DEVICES:
        names += [f"@n.{device}.nsg13_lv_{kind}[{variable}]" for variable in ("vds", "vdss", "sdint")]
    t, vectors = measure.read_named_wrdata(run_folder() / "headroom.dat", names)

    minima = {}
    for index, (device, _) in enumerate(HEADROOM_DEVICES):
        vds, vdsat, sdint = vectors[3 * index:3 * index + 3]
        minima[device] = measure.headroom(t, measure.terminal_vds(vds, sdint), vdsat, *HEADROOM_WINDOW)

    for device, (value, time) in minima.items():
        print(f"{device:22s} {value * 1e3:8.1f} mV at {time * 1e9:7.2f} ns")
    device, (value, time) = measure.worst_device(minima)
    print(f"worst device {device} at {time * 1e9:.2f} ns")
    print(f"headroom_mv = {value * 1e3:.2f}")


def cm_startup():
    t, (common,) = measure.read_wrdata(run_folder() / "startup.dat", 1)
    # 2 us after the ramp against the last 20 ns of the run, both over whole LO periods and more
    error = measure.settling_error(t, common, 3.0e-6, 3.2e-6, 20e-9)
    print(f"final_cm_v = {measure.mean_over(t, common, 3.18e-6, 3.2e-6):.4f}")
    print(f"startup_error_mv = {abs(error) * 1e3:.3f}")


def main(argv):
    figures = {
        "s11": s11,
        "balun": balun,
        "stability": stability,
        "power": power,
        "headroom": headroom,
        "cm_startup": cm_startup,
    }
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
