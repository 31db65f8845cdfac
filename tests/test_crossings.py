import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, values, table="| Row |\n|---|\n"):
    (tmp_path / "spec").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(HEADER + values)
    (tmp_path / "spec" / "table.md").write_text(table)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "rf_core.spice").write_text("* extracted\n")
    (tmp_path / "netlists" / "mixer.schematic.spice").write_text("* schematic\n")
    return tmp_path


def test_figures_land_under_their_crossing(tmp_path):
    folder = run_folder(tmp_path, "s11,ff_cold_wcs,-19.5,dB,schematic\ns11,ss_cold_hv,-21.0,dB,schematic\n")
    text = crossings.page(folder, "make crossings", "abc123", 1)
    line = next(row for row in text.splitlines() if row.startswith("| s11 "))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2 + crossings.CORNERS.index("ss_cold_hv")] == "-21.0"
    assert cells[2 + crossings.CORNERS.index("ff_cold_wcs")] == "-19.5"
    assert cells[2 + crossings.CORNERS.index("ff_hot_lv")] == crossings.NOT_MEASURED
    assert "abc123" in text and "rf_core extracted and mixer as schematics" in text and "exited with 1 because" in text


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(crossings.TableError):
        crossings.page(tmp_path, "make crossings", "abc123")
    folder = run_folder(tmp_path, "s11,ff_cold_wcs,n/a,dB,schematic\n")
    with pytest.raises(crossings.TableError):
        crossings.page(folder, "make crossings", "abc123")


def test_a_ci_corner_or_an_empty_run_fails(tmp_path):
    with pytest.raises(crossings.TableError):
        crossings.page(run_folder(tmp_path / "a", "s11,tt,-20,dB,schematic\n"), "make crossings", "abc123")
    with pytest.raises(crossings.TableError):
        crossings.page(run_folder(tmp_path / "b", ""), "make crossings", "abc123")
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "spec").mkdir()
    (tmp_path / "c" / "spec" / "values.csv").write_text(HEADER + "s11,ss_cold_hv,-20,dB,schematic\n")
    with pytest.raises(crossings.TableError):
        crossings.page(tmp_path / "c", "make crossings", "abc123")


def test_a_swept_setting_gets_its_own_line(tmp_path):
    folder = run_folder(tmp_path, "conv_gain_shifted,ss_hot_bcs tank_shift=-0.15,24.5,dB,extracted\n"
                                  "conv_gain_shifted,ss_hot_bcs tank_shift=0.15,26.0,dB,extracted\n")
    text = crossings.page(folder, "make crossings", "abc123")
    lower = next(row for row in text.splitlines() if row.startswith("| conv_gain_shifted (tank_shift=-0.15) "))
    upper = next(row for row in text.splitlines() if row.startswith("| conv_gain_shifted (tank_shift=0.15) "))
    column = 2 + crossings.CORNERS.index("ss_hot_bcs")
    assert [cell.strip() for cell in lower.strip("|").split("|")][column] == "24.5"
    assert [cell.strip() for cell in upper.strip("|").split("|")][column] == "26.0"


def test_a_run_without_netlists_fails(tmp_path):
    folder = run_folder(tmp_path, "s11,ss_cold_hv,-20,dB,schematic\n")
    for path in (folder / "netlists").iterdir():
        path.unlink()
    with pytest.raises(crossings.TableError):
        crossings.page(folder, "make crossings", "abc123")
