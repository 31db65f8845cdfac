"""flow bench: rivtoll_trim through ORFS, its slack at the slow and fast corners, its routing
violations, and the reset test on the synthesised and routed netlists."""

import json
import os
import subprocess
import sys
from pathlib import Path

from flowreport import FlowError, reset_result, route_violations, worst_of, worst_slack

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms/ihp-sg13g2"
CORNERS = {
    "slow": PLATFORM / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CELL_MODELS = PLATFORM / "verilog/sg13g2_stdcell.v"
STAGE = "ihp-sg13g2/rivtoll_trim/base"

# ORFS's own worst slack comes from one session with both corners, ours from one per corner
AGREEMENT_NS = 0.05


def run(command, log, minutes, **options):
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT,
                                  timeout=minutes * 60, **options)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found") from None
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} failed ({done.returncode}), see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path


def corner_slack(folder, results, corner, liberty):
    env = dict(os.environ,
               STA_LIBERTY=str(need(liberty)),
               STA_NETLIST=str(need(results / "6_final.v")),
               STA_SPEF=str(need(results / "6_final.spef")),
               STA_SDC=str(need(ROOT / "flow/rivtoll_trim.sdc")))
    report = folder / f"sta_{corner}.rpt"
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/corner_sta.tcl")],
               report, 5, env=env)
    if "Error" in text:
        raise FlowError(f"{report}: OpenSTA reported an error")
    return worst_slack(text, "max", report.name), worst_slack(text, "min", report.name)


def flow_metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)):
        raise FlowError(f"6_report.json: no figure {key}")
    return float(value)


def reset_unknowns(folder, netlist):
    name = netlist.stem
    binary = folder / f"tb_reset_{name}.vvp"
    # Icarus prints 'sorry' for the models' ifnone edge paths and leaves those zero delays out
    run(["iverilog", "-g2012", "-o", str(binary), "benches/logic/tb_reset_netlist.sv",
         str(need(netlist)), str(need(CELL_MODELS))], folder / f"iverilog_{name}.log", 2)
    text = run(["vvp", "-n", str(binary)], folder / f"tb_reset_{name}.log", 2)
    unknowns, failures = reset_result(text, f"tb_reset_{name}.log")
    if failures:
        raise FlowError(f"{name}: {failures} reset checks failed, see tb_reset_{name}.log")
    return unknowns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # routed block
    run(["sh", "flow/run.sh", str(folder)], folder / "flow.log", 20)
    results = folder / "results" / STAGE
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    need(results / "6_final.odb")

    # slack at each corner
    setup, hold = {}, {}
    for corner, liberty in CORNERS.items():
        setup[corner], hold[corner] = corner_slack(folder, results, corner, liberty)
        print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")
    setup_ns = worst_of(setup, CORNERS)
    hold_ns = worst_of(hold, CORNERS)

    try:
        metrics = json.loads(need(logs / "6_report.json").read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"6_report.json: {error}") from None
    for label, ours, key in (("setup", setup_ns, "finish__timing__setup__ws"),
                             ("hold", hold_ns, "finish__timing__hold__ws")):
        theirs = flow_metric(metrics, key)
        if abs(theirs - ours) > AGREEMENT_NS:
            raise FlowError(f"worst {label} slack: {ours:.4f} ns at the corners, "
                            f"{theirs:.4f} ns in the flow's own report")

    # detailed routing
    violations = route_violations(need(logs / "5_2_route.log").read_text(errors="replace"),
                                  need(reports / "5_route_drc.rpt").read_text(errors="replace"))

    # reset on gates
    unknowns = sum(reset_unknowns(folder, results / name) for name in ("1_2_yosys.v", "6_final.v"))

    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"route_violations = {violations}")
    print(f"netlist_reset_unknowns = {unknowns}")
    if unknowns:
        raise FlowError(f"{unknowns} outputs unknown after reset on the gate-level netlists")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
