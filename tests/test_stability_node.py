import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stability  # noqa: E402
from measure import MeasureError  # noqa: E402

SCHEMATIC = """.subckt rf_core RFG S OUTP OUTN IBN IBCG VDD VSS
xlna RFG x S IBN VSS lna_input
xbalun x OUTP OUTN IBCG IBN VDD VSS balun
.ends
"""

EXTRACTED = """.subckt rf_core RFG S OUTP OUTN IBN IBCG VDD VSS
X0 xbalun_y xbalun_g2 xbalun_sm2 VSS sg13_lv_nmos w=60u l=0.13u
.ends
"""


def test_y_follows_the_netlist():
    assert stability.y_node(SCHEMATIC) == "xfe.xcore.xbalun.y"
    assert stability.y_node(EXTRACTED) == "xfe.xcore.xbalun_y"


def test_missing_y_or_core_fails():
    with pytest.raises(MeasureError):
        stability.y_node(EXTRACTED.replace("xbalun_y", "xbalun_z"))
    with pytest.raises(MeasureError):
        stability.y_node(".subckt mixer a b\n.ends\n")
