"""Share of each core device in the balun's imbalance over mismatch, from offset runs.

With the mismatch libraries off, each MOS gets a 1 mV DC source in series with its gate and
then 2 nm more gate length, and each resistor 1% more resistance. The change of the signed
imbalance at 5.8 GHz, scaled by the kit's sigma for that device, is its contribution.

    python3 tools/balun_mismatch.py [--corner tt]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chainlib  # noqa: E402
import measure  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ["rf_core", "cascode_amp", "cap_bank", "mixer", "env_detector", "comparator", "bias"]

# process, res and cap corner, VDD, temperature, as in the locked limits
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_hot": ("ss", "wcs", 1.08, 125),
    "ss_cold": ("ss", "wcs", 1.08, -40),
    "ff_cold": ("ff", "bcs", 1.32, -40),
}

# pairs whose mismatch splits the two paths
MOS_PAIRS = [(("lna_input", "XM1"), ("balun", "XM2")), (("balun", "XM3"), ("balun", "XM4")),
             (("lna_input", "XMR"), ("balun", "XMR2"))]
RES_PAIRS = [(("lna_input", "XRS"), ("balun", "XRS2")), (("balun", "XRBX"), ("balun", "XRBY")),
             (("balun", "XRL1"), ("balun", "XRL2"))]
LENGTH_STEP = 2e-9
RES_STEP = 0.01
RES_SAMPLES = 500
OFFSETS_DECK = "benches/balun_offsets.sp"
SPREAD_DECK = "benches/rppd_spread.sp"


def kit_parameter(name):
    text = (KIT / "models/sg13g2_moslv_mismatch.lib").read_text()
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise measure.MeasureError(f"{name} is not in the kit's mismatch library")
    return float(found.group(1))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not found:
        raise measure.MeasureError(f"unreadable number {text!r}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def instance(netlist, cell, name):
    """Line of instance `name` inside subcircuit `cell`."""
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0] == name:
            return line
    raise measure.MeasureError(f"no {name} in {cell}")


def edit_instance(netlist, cell, name, change):
    """Netlist with `change(line)` (a list of lines) in place of that one instance."""
    out = []
    inside = False
    found = False
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields and fields[0].lower() == ".ends":
            inside = False
        if inside and fields and fields[0] == name:
            out += change(line)
            found = True
        else:
            out.append(line)
    if not found:
        raise measure.MeasureError(f"no {name} in {cell}")
    return "\n".join(out) + "\n"


def gate_offset(line, volts):
    fields = line.split()
    gate = fields[2]
    fields[2] = f"{gate}_offset"
    return [" ".join(fields), f"v{fields[0].lower()}_offset {gate}_offset {gate} dc {volts:g}"]


def scaled(line, key, factor):
    value = spice_number(re.search(rf"\b{key}=(\S+)", line).group(1))
    return [re.sub(rf"\b{key}=\S+", f"{key}={value * factor:.6g}", line)]


def lengthened(line, step):
    value = spice_number(re.search(r"\bl=(\S+)", line).group(1))
    return [re.sub(r"\bl=\S+", f"l={value + step:.6g}", line)]


def deck(relative, corner, **values):
    """A deck of benches/ filled for this corner."""
    process, passive, vdd, temp = CORNERS[corner]
    values.update(corner=corner, kit=KIT, process=process, passive=passive, supply=vdd, temp=temp)
    return chainlib.fill(chainlib.project_file(relative), values)


def simulate(deck):
    with tempfile.TemporaryDirectory() as folder:
        chainlib.write_spiceinit(folder)
        Path(folder, "run.sp").write_text(deck)
        # the fixture's own includes name $ROOT, which ngspice reads from its environment
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "ROOT": str(ROOT)})
    bad = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith(("error", "fatal"))]
    if bad:
        raise measure.MeasureError(f"ngspice: {bad[0]}")
    return done.stdout


def signed_imbalance(text):
    v = measure.parse_figures(text, ["vp_re", "vp_im", "vn_re", "vn_im"])
    positive = complex(v["vp_re"], v["vp_im"])
    negative = complex(v["vn_re"], v["vn_im"])
    if positive == 0 or negative == 0:
        raise measure.MeasureError("an output is zero")
    return measure.db20(abs(positive) / abs(negative))


def imbalance(corner, netlist):
    return signed_imbalance(simulate(deck(OFFSETS_DECK, corner, netlist=netlist)))


def resistor_sigma(corner, line):
    """Relative sigma of one rppd from the kit's mismatch library, over copies of it."""
    fields = line.split()
    size = " ".join(field for field in fields[4:] if field.split("=")[0] in ("w", "l", "b"))
    copies = "\n".join(f"v{i} a{i} 0 1\nx{i} a{i} 0 0 {fields[4]} {size}" for i in range(RES_SAMPLES))
    prints = "\n".join(f'let r{i} = -1/i(v{i})\necho "r{i} = $&r{i}"' for i in range(RES_SAMPLES))
    text = simulate(deck(SPREAD_DECK, corner, count=RES_SAMPLES, copies=copies, prints=prints))
    values = [float(x) for x in re.findall(r"^r\d+ = (\S+)", text, re.M)]
    if len(values) != RES_SAMPLES:
        raise measure.MeasureError(f"{len(values)} of {RES_SAMPLES} resistor samples ran")
    mean = sum(values) / len(values)
    return math.sqrt(sum((x - mean) ** 2 for x in values) / len(values)) / mean


def study(corner):
    netlist = "".join((ROOT / "build" / f"{cell}.spice").read_text() for cell in CELLS)
    base = imbalance(corner, netlist)
    vth_unit = kit_parameter("sg13g2_lv_nmos_delvto_mm")
    length_sigma = kit_parameter("sg13g2_lv_nmos_dl_mm")
    rows = []

    for pair in MOS_PAIRS:
        per_mv, per_nm, contribution_vth, contribution_l, sigmas = [], [], 0.0, 0.0, []
        for cell, name in pair:
            line = instance(netlist, cell, name)
            area = spice_number(re.search(r"\bw=(\S+)", line).group(1)) * spice_number(re.search(r"\bl=(\S+)", line).group(1)) * 1e12
            sigma_vth = vth_unit / math.sqrt(area)
            step = imbalance(corner, edit_instance(netlist, cell, name, lambda x: gate_offset(x, 1e-3))) - base
            longer = imbalance(corner, edit_instance(netlist, cell, name, lambda x: lengthened(x, LENGTH_STEP))) - base
            per_mv.append(step)
            per_nm.append(longer / (LENGTH_STEP * 1e9))
            sigmas.append(sigma_vth * 1e3)
            contribution_vth += (step * sigma_vth * 1e3) ** 2
            contribution_l += (longer / LENGTH_STEP * length_sigma) ** 2
        names = "/".join(name[1:] for _, name in pair)
        rows.append((names, "VTH", ", ".join(f"{x:+.4f}" for x in per_mv) + " dB/mV",
                     ", ".join(f"{x:.2f}" for x in sigmas) + " mV", math.sqrt(contribution_vth)))
        rows.append((names, "L", ", ".join(f"{x:+.4f}" for x in per_nm) + " dB/nm",
                     f"{length_sigma * 1e9:.0f} nm", math.sqrt(contribution_l)))

    for pair in RES_PAIRS:
        per_pct, sigmas, contribution = [], [], 0.0
        for cell, name in pair:
            line = instance(netlist, cell, name)
            # R goes as 1/w, so 1% less width is 1% more resistance
            step = imbalance(corner, edit_instance(netlist, cell, name, lambda x: scaled(x, "w", 1 / (1 + RES_STEP)))) - base
            sigma = resistor_sigma(corner, line)
            per_pct.append(step / (RES_STEP * 100))
            sigmas.append(sigma * 100)
            contribution += (step / RES_STEP * sigma) ** 2
        names = "/".join(name[1:] for _, name in pair)
        rows.append((names, "R", ", ".join(f"{x:+.4f}" for x in per_pct) + " dB/%",
                     ", ".join(f"{x:.2f}" for x in sigmas) + " %", math.sqrt(contribution)))
    return base, rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args(argv[1:])
    try:
        base, rows = study(args.corner)
    except (measure.MeasureError, OSError) as error:
        print(f"balun_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"signed imbalance at {args.corner}, no mismatch: {base:+.4f} dB\n")
    print("| Pair | Parameter | Sensitivity | Sigma | Contribution (dB) |")
    print("|---|---|---|---|---|")
    for names, parameter, sensitivity, sigma, contribution in rows:
        print(f"| {names} | {parameter} | {sensitivity} | {sigma} | {contribution:.3f} |")
    total = math.sqrt(sum(row[4] ** 2 for row in rows))
    print(f"| all | | | | {total:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
