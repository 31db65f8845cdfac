import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import headroom  # noqa: E402
from measure import MeasureError  # noqa: E402

EXTRACTED = """* rf_core, extracted by Magic
.subckt rf_core RFG S OUTP OUTN IBN IBCG VDD VSS
X0 xbalun_y xbalun_g2 xbalun_sm2 VSS sg13_lv_nmos w=2.5u l=0.13u
X1 VDD x VSS rppd l=9u w=4u
X2 x xlna_g1 xlna_sm VSS sg13_lv_nmos w=2.5u l=0.13u
X3 xlna_sm xlna_g1 x VSS sg13_lv_nmos w=2.5u l=0.13u
X4 x xbalun_g3 OUTN VSS sg13_lv_nmos w=5u l=0.13u
X5 OUTP xbalun_g4 xbalun_y VSS sg13_lv_nmos w=5u l=0.13u
X7 OUTN xbalun_g3 x VSS sg13_lv_nmos w=5u l=0.13u
X6 xbalun_g3 xbalun_y cap_cmim l=48.3u w=48.3u
Cw0 x VSS 1e-15
.ends
"""

SCHEMATIC = """.subckt rf_core RFG S OUTP OUTN IBN IBCG VDD VSS
xlna RFG x S IBN VSS lna_input
xbalun x OUTP OUTN IBCG IBN VDD VSS balun
.ends rf_core
"""


def test_one_finger_of_each_device_by_its_nets():
    names = headroom.finger_names(EXTRACTED)
    assert names == {"xlna.xm1": "x2", "xbalun.xm2": "x0", "xbalun.xm3": "x7", "xbalun.xm4": "x5"}


def test_finger_written_the_other_way_round_is_passed_over():
    # X2 reversed reads VDS with the other sign, so X3, written as the schematic's M1, is taken
    swapped = EXTRACTED.replace("X2 x xlna_g1 xlna_sm", "X2 xlna_sm xlna_g1 x")
    swapped = swapped.replace("X3 xlna_sm xlna_g1 x", "X3 x xlna_g1 xlna_sm")
    assert headroom.finger_names(swapped)["xlna.xm1"] == "x3"


def test_only_reversed_fingers_fail():
    reversed_only = EXTRACTED.replace("X7 OUTN xbalun_g3 x", "X7 x xbalun_g3 OUTN")
    with pytest.raises(MeasureError, match="xbalun.xm3"):
        headroom.finger_names(reversed_only)


def test_schematic_keeps_its_names():
    names = headroom.finger_names(SCHEMATIC)
    assert names == {path: path for path in headroom.CORE_DEVICES}


def test_device_on_other_nets_is_not_taken():
    # M4 with its gate on G3 is no finger of M4
    wrong = EXTRACTED.replace("X5 OUTP xbalun_g4 xbalun_y", "X5 OUTP xbalun_g3 xbalun_y")
    with pytest.raises(MeasureError, match="xbalun.xm4"):
        headroom.finger_names(wrong)


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no rf_core"):
        headroom.finger_names(EXTRACTED.replace(".subckt rf_core", ".subckt other"))
