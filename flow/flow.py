"""Trim register through the OpenROAD flow, with slack and violations."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CONFIG = FLOW_DIR / "config.mk"
REPORT_SCRIPT = FLOW_DIR / "report.tcl"
TOOLS = ["openroad", "yosys", "klayout", "make"]
CORNERS = ["slow", "fast"]
FLOW_TIMEOUT_S = 1200
REPORT_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def orfs_make(flow_home, work_home, targets, log, timeout):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}",
               "NUM_CORES=2", *targets]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"make {' '.join(targets)} timed out after {timeout} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write("\n".join(result.stdout.splitlines()[-40:]) + "\n")
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode}, see {log}")
    return result.stdout


def flow_variables(flow_home, work_home, names):
    output = orfs_make(flow_home, work_home, [f"print-{name}" for name in names],
                       work_home / "variables.log", 120)
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.+)$", output, re.MULTILINE)
        if match is None:
            raise FlowError(f"the flow did not print {name}")
        values[name] = match.group(1).strip()
    return values


def timing_report(variables, work_home):
    environment = dict(os.environ, **variables)
    log = work_home / "report.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_SCRIPT)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                env=environment, timeout=REPORT_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the timing report timed out after {REPORT_TIMEOUT_S} s") from error
    text = result.stdout
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        sys.stdout.write("\n".join(text.splitlines()[-20:]) + "\n")
        raise FlowError(f"the timing report failed, see {log}")
    return text


def read_one(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"found {len(matches)} lines of {what} in the report, expected one")
    return matches[0]


def route_errors(log_dir):
    metrics = Path(log_dir) / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        raise FlowError(f"{metrics} holds no {key}")
    return int(values[key])


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")

    # Start from an empty work folder
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work_home = (base / "flow").resolve()
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    print(f"flow folder {work_home}", flush=True)

    # Run the stock flow from synthesis to the final report
    started = time.monotonic()
    print("running synthesis, floorplan, placement, clock tree, routing and finish", flush=True)
    orfs_make(flow_home, work_home, [], work_home / "make.log", FLOW_TIMEOUT_S)
    print(f"flow finished in {time.monotonic() - started:.0f} s", flush=True)

    # Time the routed design at both corners with its extracted parasitics
    variables = flow_variables(flow_home, work_home,
                               ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        print(f"{name}: {variables[name]}", flush=True)
    report = timing_report(variables, work_home)
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", report,
                            re.MULTILINE | re.DOTALL)
    if setup_check is None:
        raise FlowError("the report holds no check_setup section")
    if setup_check.group(1).strip():
        sys.stdout.write(setup_check.group(1))
        raise FlowError("check_setup found unconstrained or unclocked paths")

    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner] = float(read_one(rf"^slack {corner} setup (-?[\d.]+)$", report,
                                       f"{corner} setup slack"))
        hold[corner] = float(read_one(rf"^slack {corner} hold (-?[\d.]+)$", report,
                                      f"{corner} hold slack"))
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}", flush=True)
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}", flush=True)

    cells = int(read_one(r"^logic cells: (\d+)$", report, "logic cells"))
    die = read_one(r"^die: ([\d.]+ x [\d.]+) um$", report, "die size")
    antenna_nets = int(read_one(r"ANT-0002\] Found (\d+) net violations", report,
                                "antenna net violations"))
    drc_errors = route_errors(variables["LOG_DIR"])
    print(f"standard cells {cells} on a {die} um die", flush=True)
    print(f"detailed route DRC errors {drc_errors}, antenna nets {antenna_nets}", flush=True)

    print(f"setup_slack_ns = {min(setup.values()):.3f}", flush=True)
    print(f"hold_slack_ns = {min(hold.values()):.3f}", flush=True)
    print(f"route_violations = {drc_errors + antenna_nets}", flush=True)


def main():
    try:
        run_flow()
    except FlowError as error:
        print(f"flow failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
