"""Stability bench on the schematic or the extracted core: runs stability.sp and measures it with post.py.

Node Y lies inside the balun, so its name changes when the core is extracted flat (x1/n becomes
x1_n). The deck's kick and probe on Y are pointed at the name that the netlist holds.
"""

import sys

import chainlib
import measure
import post

SCHEMATIC_Y = "xfe.xcore.xbalun.y"
EXTRACTED_Y = "xfe.xcore.xbalun_y"


def y_node(netlist_text):
    lines = chainlib.core_lines(netlist_text)
    if chainlib.core_is_schematic(lines):
        return SCHEMATIC_Y
    if not any(EXTRACTED_Y.rsplit(".", 1)[1] in fields[1:] for fields in lines if fields):
        raise measure.MeasureError("node Y (xbalun_y) is not in the extracted core")
    return EXTRACTED_Y


def main():
    corner = chainlib.Corner()
    node = y_node(corner.netlist.read_text())

    deck = chainlib.project_file("benches/stability.sp").split("\n", 1)[1]
    if SCHEMATIC_Y not in deck:
        raise measure.MeasureError("the stability deck no longer names Y")
    chainlib.run_bench_deck(corner, "stability", deck.replace(SCHEMATIC_Y, node))
    post.stability()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"stability: {error}")
