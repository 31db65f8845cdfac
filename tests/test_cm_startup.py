import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_startup(folder, tau, rows=30000):
    t = np.linspace(0, 3.2e-6, rows)
    # ramp to 0.88 V, then 30 mV of settling left at 1 us, with ripple of whole periods in the windows
    common = np.where(t < 1e-6, 0.88 * t / 1e-6, 0.88 - 0.03 * np.exp(-(t - 1e-6) / tau))
    common = common + 1e-3 * np.sin(2 * np.pi * 100e6 * t)
    np.savetxt(folder / "startup.dat", np.column_stack([t, common]))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_slow_settling_reads_its_error(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.cm_startup()
    values = figures(capsys.readouterr().out)
    expected = 30 * (math.exp(-1.99) - math.exp(-2.19))
    assert values["startup_error_mv"] == pytest.approx(expected, rel=0.03)
    assert values["final_cm_v"] == pytest.approx(0.88 - 0.03 * math.exp(-2.19), abs=2e-4)


def test_settled_loop_reads_near_zero(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 30e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.cm_startup()
    assert figures(capsys.readouterr().out)["startup_error_mv"] < 0.01


def test_missing_or_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.cm_startup()
    t = np.linspace(0, 2.5e-6, 1000)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([t, np.full_like(t, 0.88)]))
    with pytest.raises(MeasureError):
        post.cm_startup()
    (tmp_path / "startup.dat").write_text("0 0.1\n1e-6 garbled\n")
    with pytest.raises(MeasureError):
        post.cm_startup()
