import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import balun_mismatch as study  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """.subckt lna_input RFG X S IB VSS
XM1 X G1 SM VSS sg13_lv_nmos w=120u l=0.13u ng=48 m=1
.ends
.subckt mixer RFP RFN LOP LON IFP IFN IBGM IBBL VDD VSS
XM1 a g b VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
.ends
.subckt balun X OUTP OUTN IBCG IBM2 VDD VSS
XRBX VDD X VSS rppd w=4u l=9u m=1 b=0
.ends
"""


def test_offset_goes_into_its_own_cell_only():
    edited = study.edit_instance(NETLIST, "lna_input", "XM1", lambda line: study.gate_offset(line, 1e-3))
    assert "XM1 X G1_offset SM VSS" in edited
    assert "vxm1_offset G1_offset G1 dc 0.001" in edited
    assert "XM1 a g b VSS sg13_lv_nmos w=10u" in edited
    assert edited.count(" dc ") == 1


def test_length_and_width_steps():
    line = study.instance(NETLIST, "mixer", "XM1")
    assert "l=1.32e-07" in study.lengthened(line, 2e-9)[0]
    wider = study.scaled(study.instance(NETLIST, "balun", "XRBX"), "w", 2.0)[0]
    assert "w=8e-06" in wider and "l=9u" in wider


def test_missing_instance_fails():
    with pytest.raises(MeasureError):
        study.instance(NETLIST, "balun", "XM1")
    with pytest.raises(MeasureError):
        study.edit_instance(NETLIST, "lna_input", "XM2", lambda line: [line])


def test_signed_imbalance_in_both_orders():
    larger_p = "vp_re = 2\nvp_im = 0\nvn_re = -1\nvn_im = 0\n"
    larger_n = "vp_re = 0\nvp_im = 0.5\nvn_re = 0\nvn_im = -1\n"
    assert study.signed_imbalance(larger_p) == pytest.approx(6.0206, abs=1e-3)
    assert study.signed_imbalance(larger_n) == pytest.approx(-6.0206, abs=1e-3)


def test_garbled_or_missing_output_fails():
    with pytest.raises(MeasureError):
        study.signed_imbalance("vp_re = 1\nvp_im = 0\nvn_re = 1\n")
    with pytest.raises(MeasureError):
        study.signed_imbalance("vp_re = 1\nvp_im = 0\nvn_re = x\nvn_im = 0\n")
    with pytest.raises(MeasureError):
        study.signed_imbalance("vp_re = 0\nvp_im = 0\nvn_re = 1\nvn_im = 0\n")
    with pytest.raises(MeasureError):
        study.spice_number("12q")


def test_offsets_deck_filled_for_the_corner():
    text = study.deck(study.OFFSETS_DECK, "ss_hot", netlist=NETLIST)
    assert text.startswith("* balun offsets:")
    assert "mos_ss\n" in text and "res_wcs\n" in text and "cap_wcs\n" in text
    assert ".temp 125" in text and ".param vdd=1.08" in text
    assert "XRBX VDD X VSS rppd" in text
    assert "ac lin 1 5.8g 5.8g" in text and 'echo "vn_im = $&vn_im"' in text
    assert "{" not in text.replace("{vdd}", "")


def test_spread_deck_takes_the_mismatch_libraries():
    text = study.deck(study.SPREAD_DECK, "tt", count=2, copies="v0 a0 0 1", prints='echo "r0 = 1"')
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "v0 a0 0 1" in text and 'echo "r0 = 1"' in text


def test_deck_placeholders_must_match():
    with pytest.raises(MeasureError):
        study.deck(study.OFFSETS_DECK, "tt")
    with pytest.raises(MeasureError):
        study.deck(study.OFFSETS_DECK, "tt", netlist=NETLIST, code=8)
