#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "flow"
CORES = 2
LIBRARIES = {
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TOOLS = ["make", "yosys", "openroad", "sta"]
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
PERIOD_NS = 15.625


class FlowError(Exception):
    pass


def figure(text, name):
    """The last 'name = number' in a log, which must be there."""
    values = re.findall(rf"^{re.escape(name)} = {NUMBER}\s*$", text, re.M)
    if not values:
        raise FlowError(f"no '{name} = number' in the log")
    return float(values[-1])


def slack(text, name):
    """A slack beyond a period means that OpenSTA found no constrained path."""
    value = figure(text, name)
    if abs(value) > PERIOD_NS:
        raise FlowError(f"{name} = {value} is no path's slack")
    return value


def route_violations(text):
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def worst_corner(slacks):
    """Worse of the two slow libraries, setup and hold each."""
    return {kind: min(slacks[corner][kind] for corner in ("slow_hot", "slow_cold"))
            for kind in ("setup", "hold")}


# STEPS

def run_flow(work):
    environment = dict(os.environ)
    environment.update(TMPDIR="/tmp", TERM=environment.get("TERM") or "dumb", NUM_CORES=str(CORES))
    command = ["make", "-f", f"{environment['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={SOURCE / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {work / 'flow.log'}")


def run_sta(work, results, corner, library):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / library
    environment = dict(os.environ, STA_LIBERTY=str(liberty), STA_NETLIST=str(results / "6_final.v"),
                       STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(SOURCE / "cancel.sdc"))
    log_path = work / f"sta_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["sta", "-no_init", "-exit", str(SOURCE / "sta.tcl")],
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode or re.search(r"^Error", text, re.M):
        raise FlowError(f"OpenSTA failed at {corner}, see {log_path}")
    return {"setup": slack(text, "setup_slack_ns"), "hold": slack(text, "hold_slack_ns")}


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    root, build = ROOT.resolve(), (ROOT / "build").resolve()
    if (work == root or root in work.parents) and not (work == build or build in work.parents):
        raise FlowError(f"{work} is in the source tree, not under build/")
    work.mkdir(parents=True, exist_ok=True)

    # The stock Makefile is incremental, so old results would pass for new ones.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    run_flow(work)
    wall = time.monotonic() - start

    results = work / "results/sky130hd/cancel/base"
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    violations = route_violations((work / "logs/sky130hd/cancel/base/5_2_route.log").read_text())
    slacks = {corner: run_sta(work, results, corner, library) for corner, library in LIBRARIES.items()}
    slow = worst_corner(slacks)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slow['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold']:.4f}")
    print(f"setup_slack_fast_ns = {slacks['fast']['setup']:.4f}")
    print(f"hold_slack_fast_ns = {slacks['fast']['hold']:.4f}")
    for corner in ("slow_hot", "slow_cold"):
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        sys.exit(f"flow: {error}")
