"""Step-limit study of the long transients: each run at each step limit, then one table of their figures.

usage: python3 records/step_study.py --jobs N --out DIR [--corners tt,ss_cold] [--steps 20p,50p] [--benches model,wcdma]
"""
import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import time

CONFIGS = {"model": "signoff/knisto.toml", "wcdma": "signoff/wcdma.toml"}
STEPS = ("20p", "50p", "100p", "200p", "400p")
CORNERS = ("tt", "ss_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def run_one(bench, corner, step, out):
    folder = os.path.join(out, f"{bench}.{corner}.{step}")
    command = ["signoff", "sim", "-D", f"step={step}", "--out", folder, CONFIGS[bench], bench, "--corner", corner]
    started = time.time()
    with open(folder + ".log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return bench, corner, step, folder, result.returncode, time.time() - started


def figures(folder, bench, corner):
    path = os.path.join(folder, "spec", bench, corner, "command.log")
    if not os.path.exists(path):
        return {}
    found = {}
    for name, value in FIGURE.findall(open(path).read()):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--steps", default=",".join(STEPS))
    parser.add_argument("--benches", default="model,wcdma")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)

    # Smallest step first, since those runs take longest.
    runs = [(bench, corner, step) for step in options.steps.split(",")
            for bench in options.benches.split(",") for corner in options.corners.split(",")]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_one, *run, options.out) for run in runs]
        for future in concurrent.futures.as_completed(futures):
            bench, corner, step, folder, code, wall = future.result()
            found = figures(folder, bench, corner)
            print(f"{bench} {corner} {step}: exit {code}, {wall:.0f} s wall, {len(found)} figures", flush=True)
            rows.append(dict(bench=bench, corner=corner, step=step, exit=code, wall_s=round(wall), **found))

    names = ["bench", "corner", "step", "exit", "wall_s"]
    names += sorted({key for row in rows for key in row} - set(names))
    with open(os.path.join(options.out, "study.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(sorted(rows, key=lambda row: (row["bench"], row["corner"], float(row["step"][:-1]))))
    return 0 if all(row["exit"] == 0 for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
