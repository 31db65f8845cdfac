import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import chainlib  # noqa: E402
from measure import MeasureError  # noqa: E402

# 1 / ((2 pi 5.8 GHz)^2 * 2 * 1.46 nH)
RESONATING_F = 2.5787e-13


def environ_with(tmp_path, shift=None, lo_db=None):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    environ = {
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "run"),
    }
    if shift is not None:
        environ["SIGNOFF_TANK_SHIFT"] = shift
    if lo_db is not None:
        environ["SIGNOFF_LO_DB"] = lo_db
    return environ


def corner_with(tmp_path, shift=None, lo_db=None):
    return chainlib.Corner(environ_with(tmp_path, shift, lo_db), applies=("tank_shift", "lo_db"))


def shift_farads(deck):
    values = re.findall(r"^cshift xfe\.tp xfe\.tn (\S+)$", deck, re.MULTILINE)
    assert len(values) <= 1
    return float(values[0]) if values else None


def transient_decks(corner):
    loop_values = {"avail": "8.4e-3", "supply": 1.2, "threshold": 0.6, "scan_ns": 3106, "stop_ns": 3300}
    return [
        chainlib.chain_transient_deck(corner, 7, 8.4e-3, "chain_above", 300, 60),
        chainlib.rf_deck(corner, 7, -31.5),
        chainlib.bench_deck(corner, "benches/loop.sp", loop_values, shifted=True),
    ]


def test_resonating_capacitance_of_the_tank_coils():
    assert chainlib.resonating_capacitance() == pytest.approx(RESONATING_F, rel=1e-3)


@pytest.mark.parametrize("shift", ["-0.15", "0.15"])
def test_transients_carry_the_tank_shift_with_its_sign(tmp_path, shift):
    corner = corner_with(tmp_path, shift)
    for deck in transient_decks(corner):
        assert shift_farads(deck) == pytest.approx(float(shift) * RESONATING_F, rel=1e-3)
        assert deck.index("\ncshift ") < deck.index("\n.control\n")


def test_transients_without_shift_have_no_shift_element(tmp_path):
    for shift in (None, "0"):
        corner = corner_with(tmp_path, shift)
        for deck in transient_decks(corner):
            assert shift_farads(deck) is None


def test_garbled_shift_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner_with(tmp_path, "minus15%")


@pytest.mark.parametrize("lo_db", ["-2", "2"])
def test_lo_level_reaches_every_deck_that_drives_the_lo(tmp_path, lo_db):
    corner = corner_with(tmp_path, lo_db=lo_db)
    decks = [chainlib.chain_transient_deck(corner, 7, 8.4e-3, "chain_above", 300, 60),
             chainlib.bench_deck(corner, "benches/mixer.sp", {"name": "mixer", "rf_peak": "1e-3"})]
    for deck in decks:
        assert re.findall(r"\blo_db=(\S+)", deck) == [lo_db]


def test_lo_drive_is_set_once():
    drives = [path.name for path in (chainlib.ROOT / "benches").glob("*.sp*")
              if re.search(r"^vlop .*5\.79g", path.read_text(), re.MULTILINE)]
    assert sorted(drives) == ["lo.spice", "trip.sp"]
    assert "sin(0 0 5.79g" in (chainlib.ROOT / "benches/trip.sp").read_text()


def test_a_condition_the_bench_does_not_apply_fails(tmp_path):
    with pytest.raises(MeasureError, match="lo_db"):
        chainlib.Corner(environ_with(tmp_path, lo_db="2"), applies=("tank_shift",))
    with pytest.raises(MeasureError, match="tank_shift"):
        chainlib.Corner(environ_with(tmp_path, shift="0.15"))


def test_garbled_lo_level_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner_with(tmp_path, lo_db="+2dB")


def test_missing_header_fails(tmp_path):
    environ = environ_with(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(MeasureError):
        chainlib.Corner(environ)


def test_fill_replaces_placeholders_and_leaves_the_supply_to_ngspice():
    text = "* t\nvrf a 0 sin(0 {peak} 5.8g)\nvrn b 0 sin(0 -{peak} 5.8g)\nvdd vdd 0 {vdd}\ntran 5p {stop_ns}n\n"
    assert chainlib.fill(text, {"peak": "1.5e-03", "stop_ns": 300}) == (
        "* t\nvrf a 0 sin(0 1.5e-03 5.8g)\nvrn b 0 sin(0 -1.5e-03 5.8g)\nvdd vdd 0 {vdd}\ntran 5p 300n\n"
    )


def test_fill_fails_on_a_missing_placeholder():
    with pytest.raises(MeasureError, match="stop_ns"):
        chainlib.fill("* t\nvrf a 0 {peak}\ntran 5p {stop_ns}n\n", {"peak": 1})


def test_fill_fails_on_a_value_the_deck_does_not_take():
    with pytest.raises(MeasureError, match="code"):
        chainlib.fill("* t\nvrf a 0 {peak}\n", {"peak": 1, "code": 7})


def test_chain_transient_deck_is_filled(tmp_path):
    deck = chainlib.chain_transient_deck(corner_with(tmp_path), 7, 8.4e-3, "chain_above", 300, 60)
    assert ".param rf_ac=0 rf_avail=8.400000e-03 lo_on=1 lo_db=0 code=7\n" in deck
    assert "vdrst drsts 0 pulse({vdd} 0 60n 50p 50p 1 2)\n" in deck
    assert "tran 5p 300n 0 8p\n" in deck
    assert "wrdata chain_above.dat vif v(cmp)\n" in deck
    assert deck.splitlines()[3] == ".param vdd=1.2"


def test_tank_gain_deck_steps_every_code(tmp_path):
    deck = chainlib.bench_deck(corner_with(tmp_path), "benches/tank_gain.sp")
    assert re.findall(r"^alterparam code=(\d+)$", deck, re.MULTILINE) == [str(code) for code in range(16)]
    assert re.findall(r'^echo "gain_(\d+) = \$&gain"$', deck, re.MULTILINE) == [str(code) for code in range(16)]


@pytest.mark.parametrize("name", ["tank_gain", "mixer", "trip", "rf_drop", "chain", "loop"])
def test_bench_decks_start_with_a_title_and_end_the_deck(name):
    text = (chainlib.ROOT / f"benches/{name}.sp").read_text()
    assert text.startswith(f"* {name.replace('_', ' ')}: ")
    assert text.endswith(".endc\n.end\n")
