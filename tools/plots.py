"""Datasheet plots at the typical corner, from AC runs of the schematic chain.

Writes doc/tank_gain.png (gain to the tank per code, and S11). Run by `make plots`.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chainlib  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["rf_core", "cascode_amp", "cap_bank", "mixer", "env_detector", "comparator", "bias"]
CODES = [0, 3, 6, 9, 12, 15]


def deck():
    lines = ["* datasheet AC runs at tt"]
    lines += [f".lib {MODELS}/{lib}" for lib in ("cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")]
    lines += [".temp 27", ".param vdd=1.2", ".param rf_ac=1 rf_avail=0 lo_on=0 code=0"]
    lines += [f".include {ROOT}/build/{cell}.spice" for cell in CELLS]
    lines += [chainlib.project_file("benches/fixture.spice"), chainlib.project_file("benches/code_drive.spice")]
    lines += ["vclk clk 0 0", "vdrst drst 0 0", ".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", "ac lin 121 4.5g 7.5g",
                  "let gain = db(v(xfe.tp) - v(xfe.tn)) - db(0.5)", "let s11 = db(2 * v(rfin) - 1)",
                  f"wrdata ac_{code}.dat gain s11"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        chainlib.write_spiceinit(folder)
        (Path(folder) / "plots.sp").write_text(deck())
        subprocess.run(["ngspice", "-b", "plots.sp"], cwd=folder, check=True, capture_output=True)
        data = {code: np.loadtxt(Path(folder) / f"ac_{code}.dat") for code in CODES}

    figure, (gain_axes, s11_axes) = plt.subplots(1, 2, figsize=(9, 3.4))
    for code, values in data.items():
        gain_axes.plot(values[:, 0] / 1e9, values[:, 1], label=f"code {code}")
    gain_axes.axvline(5.8, color="grey", linewidth=0.8)
    gain_axes.set(xlabel="frequency (GHz)", ylabel="gain to tank (dB)", title="RF gain per code, tt, schematic")
    gain_axes.legend(fontsize=7)
    s11 = data[CODES[0]]
    s11_axes.plot(s11[:, 0] / 1e9, s11[:, 3])
    s11_axes.axhline(-7, color="red", linewidth=0.8)
    s11_axes.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title="input match, tt, schematic")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tank_gain.png", dpi=80)


if __name__ == "__main__":
    main()
