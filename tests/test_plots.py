import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plots  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_balance_of_known_phasors():
    # 1 V at 0 deg against 0.5 V at 170 deg: 6.02 dB, and OUTP leads the inverted OUTN by 10 deg
    negative = 0.5 * np.exp(1j * np.radians(170.0))
    imbalance, phase = plots.balance_curves([1.0, 1.0], [negative, -1.0])
    assert imbalance == pytest.approx([6.0206, 0.0], abs=1e-4)
    assert phase == pytest.approx([10.0, 0.0], abs=1e-9)


def test_balance_refuses_a_zero_or_missing_output():
    with pytest.raises(MeasureError):
        plots.balance_curves([1.0, 1.0], [-1.0, 0.0])
    with pytest.raises(MeasureError):
        plots.balance_curves([1.0, 1.0], [-1.0])
    with pytest.raises(MeasureError):
        plots.balance_curves([], [])


def test_read_sweep_by_name(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("5e9 1 5e9 -2\n6e9 3 6e9 -4\n")
    sweep = plots.read_sweep(path, ["gain", "s11"])
    assert list(sweep["x"]) == [5e9, 6e9]
    assert list(sweep["s11"]) == [-2, -4]
    assert plots.at(sweep["x"], sweep["gain"], 5.5e9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        plots.at(sweep["x"], sweep["gain"], 7e9)


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_sweep(tmp_path / "none.dat", ["gain"])


def test_read_compression():
    text = "limit_mv = 200\ngain_db = 28\npoint -60 7.9 7.9 0\npoint -59 8.9 8.9 0.002\ncompression_db = 0.5\n"
    points, values = plots.read_compression(text)
    assert points.shape == (2, 4)
    assert values["compression_db"] == 0.5


def test_read_compression_needs_its_figures():
    with pytest.raises(MeasureError):
        plots.read_compression("point -60 7.9 7.9 0\n")
    with pytest.raises(MeasureError):
        plots.read_compression("point -60 7.9 7.9 0\npoint -59 8.9 8.9 0.002\nlimit_mv = 200\ngain_db = 28\n")
