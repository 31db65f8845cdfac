import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_time(start, stop, steps, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, steps))))
    return start + t / t[-1] * (stop - start)


def dip(t, depth, at, width=0.2e-9):
    return depth * np.exp(-(((t - at) / width) ** 2))


def write_wrdata(path, names, columns):
    # same layout as ngspice with wr_singlescale and wr_vecnames
    lines = [" ".join(["time"] + names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def vector_names(device, kind):
    return [f"@n.{device}.nsg13_lv_{kind}[{variable}]" for variable in ("vds", "vdss", "sdint")]


# headroom of one device

def test_headroom_of_a_known_swing():
    t = uneven_time(0, 130e-9, 40000)
    vds = 0.40 + 0.10 * np.sin(2 * np.pi * 5.8e9 * t)
    vdsat = np.full_like(t, 0.15)
    value, _ = measure.headroom(t, vds, vdsat, 30e-9, 130e-9)
    assert value == pytest.approx(0.15, abs=2e-3)


def test_headroom_time_of_the_dip():
    t = uneven_time(0, 130e-9, 40000)
    vds = 0.35 - dip(t, 0.12, 71.3e-9)
    value, time = measure.headroom(t, vds, np.full_like(t, 0.1), 30e-9, 130e-9)
    assert value == pytest.approx(0.13, abs=1e-3)
    assert time == pytest.approx(71.3e-9, abs=0.05e-9)


def test_headroom_moving_vdsat_counts():
    t = uneven_time(0, 130e-9, 40000)
    vds = np.full_like(t, 0.30)
    vdsat = 0.12 + dip(t, 0.08, 90e-9)
    value, time = measure.headroom(t, vds, vdsat, 30e-9, 130e-9)
    assert value == pytest.approx(0.10, abs=1e-3)
    assert time == pytest.approx(90e-9, abs=0.05e-9)


@pytest.mark.parametrize("first, second", [(0.05, 0.09), (0.09, 0.05)])
def test_headroom_takes_the_deeper_dip_in_either_order(first, second):
    t = uneven_time(0, 130e-9, 40000)
    vds = 0.30 - dip(t, first, 50e-9) - dip(t, second, 110e-9)
    value, time = measure.headroom(t, vds, np.zeros_like(t), 30e-9, 130e-9)
    assert value == pytest.approx(0.30 - max(first, second), abs=1e-3)
    assert time == pytest.approx(50e-9 if first > second else 110e-9, abs=0.05e-9)


def test_headroom_ignores_the_settling():
    t = uneven_time(0, 130e-9, 40000)
    vds = 0.30 - dip(t, 0.25, 10e-9) - dip(t, 0.04, 80e-9)
    value, time = measure.headroom(t, vds, np.zeros_like(t), 30e-9, 130e-9)
    assert value == pytest.approx(0.26, abs=1e-3)
    assert time == pytest.approx(80e-9, abs=0.05e-9)


def test_headroom_below_vdsat_is_negative():
    t = uneven_time(0, 130e-9, 1000)
    value, _ = measure.headroom(t, np.full_like(t, 0.10), np.full_like(t, 0.25), 30e-9, 130e-9)
    assert value == pytest.approx(-0.15, abs=1e-9)


def test_headroom_window_outside_run_fails():
    t = uneven_time(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        measure.headroom(t, np.ones_like(t), np.zeros_like(t), 30e-9, 130e-9)
    with pytest.raises(MeasureError):
        measure.headroom(t + 40e-9, np.ones_like(t), np.zeros_like(t), 30e-9, 130e-9)


def test_headroom_unequal_vectors_fail():
    with pytest.raises(MeasureError):
        measure.headroom([0, 1, 2, 3], [1, 1, 1], [0, 0, 0, 0], 0, 3)


# terminal vds

def test_terminal_vds_keeps_forward_and_flips_reversed():
    vds = measure.terminal_vds([0.3, 0.3], [1.0, -1.0])
    assert list(vds) == pytest.approx([0.3, -0.3])


def test_reversed_device_has_no_headroom():
    t = uneven_time(0, 130e-9, 1000)
    vds = measure.terminal_vds(np.full_like(t, 0.30), np.where(t > 60e-9, -1.0, 1.0))
    value, time = measure.headroom(t, vds, np.full_like(t, 0.20), 30e-9, 130e-9)
    assert value == pytest.approx(-0.50, abs=1e-9)
    assert time > 60e-9


def test_terminal_vds_rejects_a_garbled_sign():
    with pytest.raises(MeasureError):
        measure.terminal_vds([0.3, 0.3], [1.0, 0.0])
    with pytest.raises(MeasureError):
        measure.terminal_vds([0.3, 0.3], [1.0])


# worst device

@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_worst_device_in_either_order(order):
    values = {"a": (0.21, 1e-9), "b": (0.08, 2e-9), "c": (0.15, 3e-9)}
    name, (value, time) = measure.worst_device({key: values[key] for key in order})
    assert name == "b"
    assert value == 0.08
    assert time == 2e-9


def test_worst_device_picks_the_negative_one():
    name, _ = measure.worst_device({"a": (0.05, 0.0), "b": (-0.30, 0.0)})
    assert name == "b"


def test_worst_device_tie_goes_to_the_first():
    assert measure.worst_device({"m3": (0.1, 0.0), "m4": (0.1, 0.0)})[0] == "m3"
    assert measure.worst_device({"m4": (0.1, 0.0), "m3": (0.1, 0.0)})[0] == "m4"


def test_worst_device_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.worst_device({})
    with pytest.raises(MeasureError):
        measure.worst_device({"a": (float("nan"), 0.0), "b": (0.1, 0.0)})


# named wrdata

def test_read_named_wrdata_by_name(tmp_path):
    path = tmp_path / "v.dat"
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(path, ["a", "b", "time"], [t, t * 2, t * 3, t])
    x, (b, a) = measure.read_named_wrdata(path, ["b", "a"])
    assert list(x) == pytest.approx(list(t))
    assert list(a) == pytest.approx(list(t * 2))
    assert list(b) == pytest.approx(list(t * 3))


def test_read_named_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_named_wrdata(tmp_path / "none.dat", ["a"])


def test_read_named_wrdata_missing_column_fails(tmp_path):
    path = tmp_path / "v.dat"
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(path, ["a"], [t, t])
    with pytest.raises(MeasureError):
        measure.read_named_wrdata(path, ["a", "b"])


def test_read_named_wrdata_repeated_column_fails(tmp_path):
    path = tmp_path / "v.dat"
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(path, ["a", "a"], [t, t, t])
    with pytest.raises(MeasureError):
        measure.read_named_wrdata(path, ["a"])


@pytest.mark.parametrize("garbled", ["0.3x", "nan", "", "0.3 0.4"])
def test_read_named_wrdata_garbled_value_fails(tmp_path, garbled):
    path = tmp_path / "v.dat"
    path.write_text(f"time a\n0 0.1\n1e-9 {garbled}\n2e-9 0.1\n")
    with pytest.raises(MeasureError):
        measure.read_named_wrdata(path, ["a"])


def test_read_named_wrdata_without_header_fails(tmp_path):
    path = tmp_path / "v.dat"
    path.write_text("0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_named_wrdata(path, ["a"])


# post step on a made-up run

def made_up_run(folder, worst_device, depth, skip=None):
    t = uneven_time(150e-9, 250e-9, 4000)
    names, columns = [], [t]
    for device, kind in post.HEADROOM_DEVICES:
        vds = np.full_like(t, 0.40)
        if device == worst_device:
            vds = vds - dip(t, depth, 197e-9)
        for name, column in zip(vector_names(device, kind), [vds, np.full_like(t, 0.15), np.ones_like(t)]):
            if name != skip:
                names.append(name)
                columns.append(column)
    write_wrdata(folder / "headroom.dat", names, columns)


def figures(text):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in text.splitlines() if "=" in line)}


@pytest.mark.parametrize("device", ["xfe.xcore.xlna.xm1", "xfe.xmix.xm8"])
def test_post_headroom_known_answer(tmp_path, monkeypatch, capsys, device):
    made_up_run(tmp_path, device, 0.12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "headroom"]) == 0
    out = capsys.readouterr().out
    assert figures(out) == {"headroom_mv": pytest.approx(130.0, abs=1.0)}
    worst = [line.split() for line in out.splitlines() if line.startswith("worst device")]
    assert len(worst) == 1 and worst[0][2] == device
    assert float(worst[0][4]) == pytest.approx(197.0, abs=0.1)


def test_post_headroom_missing_device_fails(tmp_path, monkeypatch, capsys):
    made_up_run(tmp_path, "xfe.xamp.xm5", 0.12, skip="@n.xfe.xmix.xm7.nsg13_lv_pmos[vdss]")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "headroom"]) == 1
    assert "headroom_mv" not in capsys.readouterr().out


def test_post_headroom_without_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "headroom"]) == 1
    assert "headroom_mv" not in capsys.readouterr().out
