#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cascade
from model.spectrum import coherent_frequency

FS = 64e6
SINE_CYCLES = 12000
DC_CYCLES = 12000
SINE_V = 0.5                    # -6 dBFS
SINE_NEAR_HZ = 1e6
DC_V = 0.25                     # a quarter of the reference
SEED = 7
RESET_SEED = 11
LATENCY = 1                     # sampling edge to YOUT

DESIGN = ROOT / "rtl/cancel.sv"
BENCH = ROOT / "tests/cancel_tb.sv"
RESET_BENCH = ROOT / "tests/cancel_reset_tb.sv"
TOOLS = ["iverilog", "vvp"]


class BenchError(Exception):
    pass


def counts(text, names):
    """Integer figures 'name = N' from a simulator log, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"the log gives {len(values)} values of {name}, not one")
        found[name] = int(values[0])
    return found


# VECTORS

def schedule(count, rng):
    """EN2 in runs of every length class, and the edges where RSTN is low."""
    enable = np.zeros(count, bool)
    position, level = 200, True
    lengths = [(1, 4), (36, 44), (60, 200), (300, 900)]
    while position < count:
        low, high = lengths[rng.integers(len(lengths))]
        run = int(rng.integers(low, high + 1))
        enable[position:position + run] = level
        position += run
        level = not level

    reset = np.zeros(count, bool)
    reset[:4] = True
    for start, length in ((count // 3, 3), (count // 2, 1), (2 * count // 3, 5)):
        reset[start:start + length] = True
    return enable, reset


def vectors():
    rng = np.random.default_rng(SEED)
    frequency = coherent_frequency(SINE_NEAR_HZ, FS, SINE_CYCLES)
    x = np.concatenate((SINE_V * np.sin(2 * np.pi * frequency * np.arange(SINE_CYCLES) / FS),
                        np.full(DC_CYCLES, DC_V)))
    enable, reset = schedule(x.size, rng)
    dout, dout2, enable = cascade.bitstreams(x, enable)
    word, valid, cascaded = cascade.words(dout, dout2, enable, reset)
    yout, flag = cascade.outputs(word, valid, reset, LATENCY)
    table = np.column_stack((~reset, dout, dout2, enable, yout, flag)).astype(int)
    falls = np.flatnonzero(enable[:-1] & ~enable[1:])
    return table, {"cascaded_words": int(cascaded.sum()),
                   "en2_rises": int(np.sum(~enable[:-1] & enable[1:])),
                   "en2_falls": falls.size,
                   "reset_edges": int(reset.sum())}


# SIMULATIONS

def simulate(work, name, sources, arguments):
    binary = work / f"{name}.vvp"
    log_path = work / f"{name}.log"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode:
        log_path.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {name}, see {log_path}")
    with open(log_path, "w") as log:
        result = subprocess.run(["vvp", "-n", str(binary), *arguments], stdout=log,
                                stderr=subprocess.STDOUT, cwd=work)
    text = log_path.read_text()
    if result.returncode or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise BenchError(f"{name} stopped with exit {result.returncode}, see {log_path}")
    return text


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/cancel").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    table, coverage = vectors()
    vector_path = work / "vectors.txt"
    np.savetxt(vector_path, table, fmt="%d")

    text = simulate(work, "cancel_tb", [BENCH, DESIGN], [f"+vectors={vector_path}"])
    bench = counts(text, ["vectors", "checked_cycles", "failures"])
    if bench["vectors"] != len(table) or bench["checked_cycles"] != len(table):
        raise BenchError(f"{len(table)} vectors written, {bench['vectors']} read "
                         f"and {bench['checked_cycles']} checked")

    text = simulate(work, "cancel_reset_tb", [RESET_BENCH, DESIGN], [f"+seed={RESET_SEED}"])
    reset = counts(text, ["reset_checked_cycles", "reset_valid_cycles",
                          "reset_cascaded_cycles", "reset_unknowns"])
    if reset["reset_valid_cycles"] == 0 or reset["reset_cascaded_cycles"] == 0:
        raise BenchError("the reset test never reached a valid cascaded word")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {bench['failures']}")
    print(f"checked_cycles = {bench['checked_cycles']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    for name, value in coverage.items():
        print(f"{name} = {value}")
    for name in ("reset_checked_cycles", "reset_valid_cycles", "reset_cascaded_cycles"):
        print(f"{name} = {reset[name]}")
    print(f"latency_cycles = {LATENCY}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"cancel: {error}")
