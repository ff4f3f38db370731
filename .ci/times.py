#!/usr/bin/env python3
"""Prints the wall time of every bench and fault run of the last signoff runs, from the run folders that signoff leaves in build/signoff."""
import os
import re
import sys
from pathlib import Path

CPU_FIGURE = re.compile(r"^(\w*cpu\w*_s) = ([0-9.]+)\s*$", re.MULTILINE)


def run_seconds(command_file):
    """Wall seconds of one run: from its command line file to the last write of its log."""
    log = command_file.with_name(command_file.name[:-len(".cmd")])
    if not log.exists():
        raise ValueError(f"{command_file}: no log beside it")
    return log.stat().st_mtime - command_file.stat().st_mtime


def reported_cpu(folder):
    """CPU seconds that a command bench printed about its own simulations, each figure summed over its runs."""
    totals = {}
    for log in folder.rglob("command.log"):
        for name, value in CPU_FIGURE.findall(log.read_text(errors="replace")):
            totals[name] = totals.get(name, 0.0) + float(value)
    return ", ".join(f"{name} {value:.0f}" for name, value in sorted(totals.items())) or "-"


def bench_rows(config_folder):
    rows = []
    spec = config_folder / "spec"
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []:
        runs = [run_seconds(command) for command in bench.rglob("*.log.cmd")]
        if runs:
            rows.append((bench.name, len(runs), max(runs), sum(runs), reported_cpu(bench)))
    faults = config_folder / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        command = fault / "run.log.cmd"
        if command.exists():
            rows.append((f"fault {fault.name}", 1, run_seconds(command), run_seconds(command), "-"))
    return rows


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    configs = sorted(path for path in root.iterdir() if (path / "report.json").exists() and ".sim." not in path.name)
    if not configs:
        sys.exit(f"times: no signoff run under {root}")
    print("| configuration | bench or fault | runs | longest run, wall (s) | all runs, wall (s) | CPU figures the bench printed, summed over runs (s) |")
    print("|---|---|---|---|---|---|")
    for config in configs:
        for name, count, longest, total, cpu in bench_rows(config):
            print(f"| {config.name} | {name} | {count} | {longest:.0f} | {total:.0f} | {cpu} |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"times: {error}")
