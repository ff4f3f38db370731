#!/usr/bin/env python3
"""Bitstream mean and integrator swings of the dc bench, from the waveforms it wrote."""
import os
import re
import sys

import numpy as np

SETTLE_CYCLES = 40
INPUT_RATIO = 0.25          # (VINP - VINN) / (REFP - REFN) of the bench
HOLD_MARGIN = 50e-12        # sample this long before the clock edge that ends a phase


def read_timing(path):
    text = open(path).read()
    fields = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
    try:
        return {key: float(fields[key]) for key in ("tstart", "period", "ncycles", "vdd")}
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing} in the timing line")


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    wanted = ["time", "v(dout)", "v(xdut.i1p)", "v(xdut.i1n)", "v(xdut.i2p)", "v(xdut.i2n)"]
    columns = {name.lower(): index for index, name in enumerate(names)}
    if any(name not in columns for name in wanted) or data.shape[1] != len(names):
        raise ValueError(f"{path}: expected columns {wanted}, found {names}")
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few or non-finite samples")
    return {name: data[:, columns[name]] for name in wanted}


def bits_at(times, waves, vdd):
    level = np.interp(times, waves["time"], waves["v(dout)"])
    undecided = (level > 0.2 * vdd) & (level < 0.8 * vdd)
    if np.any(undecided):
        raise ValueError(f"DOUT between levels at {np.count_nonzero(undecided)} sampling instants")
    return np.where(level > vdd / 2, 1.0, -1.0)


def differential(times, waves, stage):
    positive = np.interp(times, waves["time"], waves[f"v(xdut.{stage}p)"])
    negative = np.interp(times, waves["time"], waves[f"v(xdut.{stage}n)"])
    return positive - negative


def figures(waves, timing):
    start, period, vdd = timing["tstart"], timing["period"], timing["vdd"]
    cycles = int(round(timing["ncycles"]))
    if waves["time"][-1] < start + cycles * period:
        raise ValueError("the run ended before the last cycle")
    index = np.arange(1, cycles + 1)
    decided = start + index * period                       # DOUT is read as CLK rises
    end_p1 = start + (index - 1) * period + period / 2 - HOLD_MARGIN
    end_p2 = start + index * period - HOLD_MARGIN
    used = index > SETTLE_CYCLES

    bits = bits_at(decided, waves, vdd)
    result = {"mean_error_pct": 100 * abs(bits[used].mean() - INPUT_RATIO),
              "bit_mean": bits[used].mean()}

    running = waves["time"] >= start
    for stage, name in (("i1", "int1"), ("i2", "int2")):
        held = np.concatenate([differential(end_p1, waves, stage), differential(end_p2, waves, stage)])
        continuous = differential(waves["time"][running], waves, stage)
        result[f"{name}_peak_v"] = np.max(np.abs(held))
        result[f"{name}_max_v"] = np.max(np.abs(continuous))
    quantizer_input = differential(end_p1[used], waves, "i1")
    result["int1_rms_v"] = np.sqrt(np.mean(quantizer_input ** 2))
    return result, bits


POWER_NAMES = ("power_mw", "power_ota1_mw", "power_ota2_mw", "power_bias_mw", "power_clock_mw",
               "power_logic_mw", "power_references_mw")


def read_power(text, names=POWER_NAMES):
    """The power figures that the deck echoes to its log, each exactly once."""
    result = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the log has {len(found)} lines of {name}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]} is not a number")
        if not np.isfinite(value):
            raise ValueError(f"{name} = {found[0]} is not finite")
        result[name] = value
    return result


def cpu_seconds(path):
    match = re.fullmatch(r"cpu_s = ([0-9.]+)\s*", open(path).read())
    if not match:
        raise ValueError(f"{path}: no CPU time")
    return float(match.group(1))


def main(folder):
    timing = read_timing(os.path.join(folder, "dc_timing.txt"))
    waves = read_waves(os.path.join(folder, "dc_wave.txt"))
    result, bits = figures(waves, timing)
    np.savetxt(os.path.join(folder, "dc_bits.txt"), bits, fmt="%d")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds(os.path.join(folder, 'dc_cpu.txt')):.1f}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        sys.exit("dc_post: no run folder (argument or SIGNOFF_DIR)")
    try:
        main(folder)
    except (OSError, ValueError) as error:
        sys.exit(f"dc_post: {error}")
