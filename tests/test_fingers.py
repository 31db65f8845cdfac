import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fingers  # noqa: E402
from measure import MeasureError  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0"


def core(*lines):
    return "\n".join([".subckt rf_core a b c VSS"] + list(lines) + [".ends rf_core"]) + "\n"


def instance_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith("x")]


def test_three_fingers_become_one_with_their_count():
    text = core(f"X1 d g s VSS {FINGER}", "R1 d g 1k", f"X2 d g s VSS {FINGER}", f"X3 d g s VSS {FINGER}")
    merged = fingers.merge_fingers(text)
    assert instance_lines(merged) == [f"X1 d g s VSS {FINGER} m=3"]
    assert "R1 d g 1k" in merged
    assert fingers.mos_count(text) == 3 and fingers.mos_count(merged) == 1


def test_other_nets_and_a_reversed_finger_stay_apart():
    text = core(f"X1 d g s VSS {FINGER}", f"X2 s g d VSS {FINGER}", f"X3 d g t VSS {FINGER}",
                f"X4 d g s VSS {FINGER}")
    merged = instance_lines(fingers.merge_fingers(text))
    assert merged == [f"X1 d g s VSS {FINGER} m=2", f"X2 s g d VSS {FINGER}", f"X3 d g t VSS {FINGER}"]


@pytest.mark.parametrize("first, second", [("w=2.5u", "w=5u"), ("w=5u", "w=2.5u")])
def test_unequal_widths_stay_apart_in_either_order(first, second):
    text = core(f"X1 d g s VSS {FINGER.replace('w=2.5u', first)}",
                f"X2 d g s VSS {FINGER.replace('w=2.5u', second)}")
    assert len(instance_lines(fingers.merge_fingers(text))) == 2


def test_parameter_order_does_not_matter():
    shuffled = "sg13_lv_nmos w=2.5u l=0.13u pre_layout=0 ad=0.475p pd=2.88u as=0.475p ps=2.88u"
    merged = instance_lines(fingers.merge_fingers(core(f"X1 d g s VSS {FINGER}", f"X2 d g s VSS {shuffled}")))
    assert merged == [f"X1 d g s VSS {FINGER} m=2"]


def test_fingers_of_two_subcircuits_are_not_merged():
    text = core(f"X1 d g s VSS {FINGER}") + core(f"X1 d g s VSS {FINGER}")
    assert len(instance_lines(fingers.merge_fingers(text))) == 2


def test_an_instance_with_m_and_other_models_are_left_alone():
    text = core(f"X1 d g s VSS {FINGER} m=2", f"X2 d g s VSS {FINGER} m=2",
                "X3 d g rppd w=1u l=2u", "X4 d g rppd w=1u l=2u")
    assert fingers.merge_fingers(text) == text


def test_continuation_lines_are_folded():
    text = core("X1 d g s VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p", "+ ps=2.88u w=2.5u l=0.13u pre_layout=0",
                f"X2 d g s VSS {FINGER}")
    assert instance_lines(fingers.merge_fingers(text)) == [f"X1 d g s VSS {FINGER} m=2"]


@pytest.mark.parametrize("bad", ["w=", "w2.5u", "=2.5u"])
def test_a_garbled_parameter_fails(bad):
    with pytest.raises(MeasureError):
        fingers.merge_fingers(core(f"X1 d g s VSS {FINGER.replace('w=2.5u', bad)}"))


def test_a_parameter_given_twice_fails():
    with pytest.raises(MeasureError):
        fingers.merge_fingers(core(f"X1 d g s VSS {FINGER} w=5u"))


def test_operating_point_lines_are_read():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nb0 = 3.42e-08\nxfe.tp = 1.1999e+00\n"
    assert fingers.op_voltages(log) == {"b0": 3.42e-08, "xfe.tp": 1.1999}


def test_an_operating_point_with_no_node_fails():
    with pytest.raises(MeasureError):
        fingers.op_voltages("ngspice done\n")


GAINS = [10.0, 12.0, 14.0]
OP = {"xfe.tp": 1.2, "xfe.x": 0.35, "n.xfe.x1.nsg13_lv_nmos#si": 0.1}


def test_equal_runs_give_zero():
    assert fingers.compare_runs(GAINS, list(GAINS), OP, dict(OP)) == (0.0, 0.0)


@pytest.mark.parametrize("reference, merged", [(GAINS, [10.0, 12.002, 14.0]), ([10.0, 12.002, 14.0], GAINS)])
def test_a_gain_off_in_either_netlist_fails(reference, merged):
    with pytest.raises(MeasureError):
        fingers.compare_runs(reference, merged, OP, dict(OP))


def test_a_node_off_by_a_millivolt_fails():
    with pytest.raises(MeasureError):
        fingers.compare_runs(GAINS, GAINS, OP, {**OP, "xfe.x": 0.351})


def test_a_missing_node_fails_but_a_device_node_may_go():
    merged = {"xfe.tp": 1.2, "xfe.x": 0.35}
    assert fingers.compare_runs(GAINS, GAINS, OP, merged) == (0.0, 0.0)
    with pytest.raises(MeasureError):
        fingers.compare_runs(GAINS, GAINS, OP, {"xfe.tp": 1.2})


def test_runs_of_unequal_codes_fail():
    with pytest.raises(MeasureError):
        fingers.compare_runs(GAINS, GAINS[:2], OP, OP)


class SampleCorner:
    def __init__(self, tmp_path):
        self.header = tmp_path / "header.spice"
        self.header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n")
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text(core(f"X1 d g s VSS {FINGER}", f"X2 d g s VSS {FINGER}"))
        self.folder = tmp_path


def test_a_mismatch_sample_is_never_merged(tmp_path):
    with pytest.raises(MeasureError, match="mismatch"):
        fingers.merged_corner(SampleCorner(tmp_path), GAINS)
    assert not (tmp_path / "cells_merged.spice").exists()


def test_the_comparator_latch_may_settle_either_way():
    reference = {**OP, "xfe.xcmp.q": 1.2, "xfe.xcmp.qb": 0.0}
    merged = {**OP, "xfe.xcmp.q": 0.0, "xfe.xcmp.qb": 1.2}
    assert fingers.compare_runs(GAINS, GAINS, reference, merged) == (0.0, 0.0)
    with pytest.raises(MeasureError):
        fingers.compare_runs(GAINS, GAINS, reference, {**merged, "xfe.x": 0.36})
