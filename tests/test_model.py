"""Parameter file, balance and noise of the chain model, through Icarus."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

BENCH = """
module tb;
  rivtoll_model #(.PARAMS(`PARAMS), .NOISE_SEED(7)) model (.code(4'd3), .det_rst(1'b0), .clk(1'b0), .cmp());
  initial begin
    real sum, squares, x;
    #1;
    $display("trip_mv = %0.6f", model.trip_mv);
    $display("gain_3 = %0.6f", model.gain_db[3]);
    $display("positive_mv = %0.6f", model.balance_mv(30.0, 1'b1));
    $display("negative_mv = %0.6f", model.balance_mv(30.0, 1'b0));
    $display("common_mv = %0.6f", model.common_mode_mv(30.0));
    $display("noise_mv = %0.6f", model.noise_rms_mv(3));
    sum = 0.0;
    squares = 0.0;
    for (int i = 0; i < 4000; i++) begin
      x = model.gaussian();
      sum += x;
      squares += x * x;
    end
    $display("mean = %0.6f", sum / 4000.0);
    $display("sigma = %0.6f", $sqrt(squares / 4000.0));
    $finish;
  end
endmodule
"""


def params_text(imbalance_db=6.0206, phase_deg=0.0, drop=None, garble=False):
    values = [("trip_mv", 100, "mV"), ("tau_ns", 1, "ns"), ("limit_mv", 1e6, "mV"), ("latch_ns", 1, "ns"),
              ("imbalance_db", imbalance_db, "dB"), ("phase_error_deg", phase_deg, "deg"),
              ("noise_nv", 1.0, "nV/rtHz"), ("noise_mhz", 86, "MHz")]
    values += [(f"gain_db_{c}", 20.0 if c == 3 else 10.0, "dB") for c in range(16)]
    lines = [f"{name} {value} {unit}" for name, value, unit in values if name != drop]
    if garble:
        lines[5] = "phase_error_deg six deg"
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing")
    params = tmp_path / "model.par"
    params.write_text(text)
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH)
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", f'-DPARAMS="{params}"', "-o", str(binary), str(bench),
                    str(ROOT / "model/rivtoll_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, _, value = line.partition(" = ")
            values[key.strip()] = float(value)
    return result, values


def test_known_values(tmp_path):
    result, v = run(tmp_path, params_text())
    assert "FATAL" not in result.stdout.upper()
    assert v["trip_mv"] == pytest.approx(100.0)
    assert v["gain_3"] == pytest.approx(20.0)
    # amplitude ratio 2 in phase: 20 and 10 mV make 30 mV differential, 5 mV common mode
    assert v["positive_mv"] == pytest.approx(20.0, rel=1e-4)
    assert v["negative_mv"] == pytest.approx(10.0, rel=1e-4)
    assert v["common_mv"] == pytest.approx(5.0, rel=1e-4)
    # 1 nV/rtHz, 20 dB, 86 MHz on both sidebands
    assert v["noise_mv"] == pytest.approx(1e-9 * 10 * math.sqrt(2 * 86e6) * 1e3, rel=1e-4)
    assert abs(v["mean"]) < 0.05
    assert v["sigma"] == pytest.approx(1.0, abs=0.05)


def test_phase_error_only(tmp_path):
    _, v = run(tmp_path, params_text(imbalance_db=0.0, phase_deg=10.0))
    # equal outputs 10 degrees from opposite: differential 2 a cos(5 deg), common mode a sin(5 deg)
    side = 30.0 / (2 * math.cos(math.radians(5)))
    assert v["positive_mv"] == pytest.approx(side, rel=1e-4)
    assert v["common_mv"] == pytest.approx(side * math.sin(math.radians(5)), rel=1e-4)


@pytest.mark.parametrize("text", [params_text(drop="noise_nv"), params_text(drop="gain_db_15"),
                                  params_text(garble=True)])
def test_bad_file_fails(tmp_path, text):
    result, _ = run(tmp_path, text)
    assert "FATAL" in result.stdout.upper() or result.returncode != 0
