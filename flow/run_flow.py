"""Gumtik calibration logic through OpenROAD"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "gumtik_cal"
CORES = 2
SLACK = re.compile(r"^slack (slow|fast) (max|min) (\S+)$")
AREA = re.compile(r"^cell area (\S+)$")
STEP = re.compile(r"^Running (\S+), stage (\S+)")


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def flow_variables(flow_home, work, names):
    """Values of the flow's own variables, from its print targets."""
    command = make_command(flow_home, work, "-s", *(f"print-{name}" for name in names))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        fail(f"make could not print {', '.join(names)}: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow left {', '.join(missing)} empty")
    return values


def run_flow(flow_home, work):
    """All flow steps to the finished layout, with the steps as they start."""
    log_path = work / "flow.log"
    print(f"flow: {' '.join(make_command(flow_home, work))}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(flow_home, work), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        tail = []
        for line in process.stdout:
            log.write(line)
            tail = (tail + [line.rstrip()])[-30:]
            step = STEP.match(line)
            if step:
                print(f"flow: {step.group(2)} ({step.group(1)})", flush=True)
        process.wait()
    if process.returncode:
        print("\n".join(tail), flush=True)
        fail(f"the flow stopped with exit code {process.returncode}, log in {log_path}")


def route_violations(logs, reports):
    """Detailed router's violations, from its report and its metric."""
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        fail(f"no detailed-route report in {report} or {metrics}")
    listed = len(re.findall(r"(?m)^violation type:", report.read_text()))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if counted is None:
        fail(f"{metrics} holds no detailedroute__route__drc_errors")
    if int(counted) != listed:
        fail(f"the router counted {counted} violations and its report lists {listed}")
    return listed


def check_constraints(report):
    """Accept only the reset, which is bounded by a path delay and has no clock."""
    if not report.is_file():
        fail(f"no constraint check in {report}")
    lines = [line.strip() for line in report.read_text().splitlines() if line.strip()]
    expected = ["Warning: There is 1 input port missing set_input_delay.", "rst_n"]
    if lines and lines != expected:
        print("\n".join(lines), flush=True)
        fail(f"the routed constraints are incomplete, see {report}")


def run_timing(work, variables):
    """Worst slacks and cell area of the routed design."""
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    environment = dict(os.environ, TIMING_DIR=str(timing), **variables)
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
               str(DESIGN / "timing.tcl")]
    print("timing: slow corner for setup, fast corner for hold, 5% derate", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=timing)
    (timing / "timing.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        print(result.stdout[-2000:], result.stderr[-2000:], sep="\n", flush=True)
        fail(f"timing stopped with exit code {result.returncode}")

    slacks, area = {}, None
    for line in result.stdout.splitlines():
        line = line.strip()
        if line.startswith("parasitics:"):
            print(line, flush=True)
        slack = SLACK.match(line)
        if slack:
            slacks[(slack.group(1), slack.group(2))] = float(slack.group(3))
        match = AREA.match(line)
        if match:
            area = float(match.group(1))
    check_constraints(timing / "check_setup.rpt")

    # Refuse a slack with no path behind it
    for (scene, check), value in slacks.items():
        if not abs(value) < 1e3:
            fail(f"no {check} path timed at the {scene} corner")
    for key in [("slow", "max"), ("fast", "min")]:
        if key not in slacks:
            fail(f"no {key[1]} slack printed for the {key[0]} corner")
    if area is None or area <= 0:
        fail("no cell area printed")
    print(f"timing: setup at fast {slacks.get(('fast', 'max'), float('nan')):.4f} ns, "
          f"hold at slow {slacks.get(('slow', 'min'), float('nan')):.4f} ns, "
          f"paths in {timing}", flush=True)
    return slacks[("slow", "max")], slacks[("fast", "min")], area


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", type=Path, help="run folder, default $SIGNOFF_DIR")
    arguments = parser.parse_args()

    out = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        fail("give a run folder or set SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ["make", "openroad", "yosys"]:
        if not shutil.which(tool):
            fail(f"{tool} is not installed")

    # Start from an empty work folder
    work = out.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stock flow
    run_flow(flow_home, work)
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(flow_home, work, names)

    # Read the figures
    violations = route_violations(Path(variables["LOG_DIR"]), Path(variables["REPORTS_DIR"]))
    print(f"route: {violations} violations after detailed routing", flush=True)
    setup, hold, area = run_timing(work, variables)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}", flush=True)


if __name__ == "__main__":
    main()
