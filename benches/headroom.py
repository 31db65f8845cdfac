"""Headroom bench on the schematic or the extracted core: runs headroom.sp and measures it with post.py.

Extraction renumbers the core's devices and splits them into fingers, so the deck's probes on
M1 to M4 are pointed at one finger of each, found by its nets, and the results are written back
under the schematic's names.
"""

import sys

import chainlib
import fingers
import measure
import post

# schematic device: (drain, gate, source) in the flattened core
CORE_DEVICES = {
    "xlna.xm1": ("x", "xlna_g1", "xlna_sm"),
    "xbalun.xm2": ("xbalun_y", "xbalun_g2", "xbalun_sm2"),
    "xbalun.xm3": ("outn", "xbalun_g3", "x"),
    "xbalun.xm4": ("outp", "xbalun_g4", "xbalun_y"),
}


def finger_names(netlist_text):
    """Map each schematic path of CORE_DEVICES to one extracted finger, or to itself on the schematic.

    Extraction writes a finger's drain and source in either order, and a finger written the other
    way round reads a VDS of the other sign, so the finger taken is one written as the schematic's
    device is."""
    lines = chainlib.core_lines(netlist_text)
    if chainlib.core_is_schematic(lines):
        return {path: path for path in CORE_DEVICES}
    names = {}
    for path, (drain, gate, source) in CORE_DEVICES.items():
        for fields in lines:
            if len(fields) < 6 or fields[5] != "sg13_lv_nmos" or fields[2] != gate:
                continue
            if (fields[1], fields[3]) == (drain, source):
                names[path] = fields[0]
                break
        else:
            raise measure.MeasureError(f"no finger of {path} with drain {drain}, gate {gate} and source {source} in rf_core")
    return names


def main():
    corner = chainlib.Corner(applies=("tank_shift", "lo_db"))

    # the swing of the trimmed part: the best code for this tank
    gains = chainlib.ac_gains(corner)
    best = measure.best_code(gains)

    # the transient draws no mismatch, so the core's parallel fingers run as one device each
    corner = fingers.merged_corner(corner, gains)
    names = finger_names(corner.netlist.read_text())
    values = {"avail": f"{measure.available_voltage(chainlib.LARGE_DBM):.6e}", "code": best}
    deck = chainlib.bench_deck(corner, "benches/headroom.sp", values, shifted=True)
    for path, finger in names.items():
        deck = deck.replace(f"xfe.xcore.{path}.", f"xfe.xcore.{finger}.")
    chainlib.run_ngspice(corner, "headroom", deck)
    print(f"code = {best}")

    # back to the schematic's names, which post.py reads
    data = corner.folder / "headroom.dat"
    header, rest = data.read_text().split("\n", 1)
    for path, finger in names.items():
        header = header.replace(f"xfe.xcore.{finger}.", f"xfe.xcore.{path}.")
    data.write_text(f"{header}\n{rest}")
    post.headroom()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"headroom: {error}")
