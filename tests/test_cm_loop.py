import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cm_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """\
.subckt bias IBIAS VDD VSS
XM7 BG BG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt mixer RFP RFN LOP LON IFP IFN IBGM IBBL VDD VSS
XM7 QSP BG VDD VDD sg13_lv_pmos w=26u l=0.13u ng=5 m=1
XM8 QSN BG VDD VDD sg13_lv_pmos w=26u l=0.13u ng=5 m=1
XM26 BG PD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XC9 VDD BG cap_cmim w=50u l=50u m=1
.ends
"""


def test_bleed_gates_move_and_nothing_else():
    text = cm_loop.open_bleed_gates(NETLIST)
    lines = text.splitlines()
    assert "XM7 QSP BGL VDD VDD sg13_lv_pmos w=26u l=0.13u ng=5 m=1" in lines
    assert "XM8 QSN BGL VDD VDD sg13_lv_pmos w=26u l=0.13u ng=5 m=1" in lines
    # the amplifier, the pole capacitor and another cell's XM7 keep BG
    assert "XM26 BG PD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1" in lines
    assert "XC9 VDD BG cap_cmim w=50u l=50u m=1" in lines
    assert "XM7 BG BG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1" in lines
    assert len(lines) == len(NETLIST.splitlines())


def test_missing_mixer_or_bleed_fails():
    with pytest.raises(MeasureError):
        cm_loop.open_bleed_gates(NETLIST.replace("mixer", "mixer2"))
    with pytest.raises(MeasureError):
        cm_loop.open_bleed_gates(NETLIST.replace("XM8 QSN", "XM9 QSN"))


def test_bleed_gate_on_another_net_fails():
    with pytest.raises(MeasureError):
        cm_loop.open_bleed_gates(NETLIST.replace("XM8 QSN BG", "XM8 QSN VDD"))
