"""cm_loop bench: phase margin and unity-gain frequency of the mixer's IF common-mode loop."""

import re
import sys

import numpy as np

import chainlib
import measure

# the bleed devices, whose gates the bench moves onto their own net
BLEED = ("xm7", "xm8")


def open_bleed_gates(netlist_text):
    """The netlist with the gates of the mixer's bleed devices moved from BG to BGL."""
    match = re.search(r"^\.subckt\s+mixer\b.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise measure.MeasureError("no mixer subcircuit in the netlist")
    lines = match.group(0).split("\n")
    moved = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 4 and fields[0].lower() in BLEED:
            if fields[2].lower() != "bg":
                raise measure.MeasureError(f"{fields[0]} has its gate on {fields[2]}, not BG")
            fields[2] = "BGL"
            lines[index] = " ".join(fields)
            moved.add(fields[0].lower())
    if moved != set(BLEED):
        raise measure.MeasureError(f"bleed devices missing from the mixer: {sorted(set(BLEED) - moved)}")
    return netlist_text[:match.start()] + "\n".join(lines) + netlist_text[match.end():]


def main():
    corner = chainlib.Corner()
    netlist = corner.folder / "cells_open.spice"
    netlist.write_text(open_bleed_gates(corner.netlist.read_text()))

    title, body = chainlib.project_file("benches/cm_loop.sp").split("\n", 1)
    deck = f"{title}\n.include {corner.header}\n.include {netlist}\n.param vdd={corner.vdd}\n{body}"
    chainlib.run_ngspice(corner, "cm_loop", deck)

    f, (real, imaginary) = measure.read_wrdata(corner.folder / "return_ratio.dat", 2)
    ratio = np.asarray(real) + 1j * np.asarray(imaginary)
    unity, margin = measure.loop_margins(f, ratio)
    print(f"loop_gain_db = {measure.db20(abs(ratio[0])):.2f}")
    print(f"unity_gain_mhz = {unity * 1e-6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"cm_loop: {error}")
