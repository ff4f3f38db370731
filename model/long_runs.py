#!/usr/bin/env python3
"""Records too long for CI: SNDR against amplitude, long spectra and overload recovery at each corner."""
import argparse
import json
import os
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from model import parameters, spectrum
from model.loop import run

SAMPLE_RATE = 64e6
BAND = 200e3
SEED = 7
SWEEP_LENGTH = 2 ** 16
LONG_LENGTH = 2 ** 20
AMPLITUDES_DBFS = [-80, -70, -60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2, -1, 0]
OVERLOAD_DBFS = 3
OVERLOAD_CYCLES = 100
IDEAL_PEAKS_V = (0.88, 0.80)     # INT1 and INT2 peaks of the ideal loop at -6 dBFS


def sine(dbfs, frequency, length):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(length) / SAMPLE_RATE)


def corner_loops(figures, temperature):
    count = parameters.sample_count(figures)
    return [parameters.loop(figures, temperature, sample) for sample in range(count)]


def sndr_point(task):
    model, dbfs = task
    frequency = spectrum.coherent_frequency(50e3, SAMPLE_RATE, SWEEP_LENGTH)
    trace = run(model, sine(dbfs, frequency, SWEEP_LENGTH), SEED)
    return spectrum.sndr_db(trace.y, SAMPLE_RATE, BAND, frequency)


def sndr_sweep(loops, workers):
    tasks = [(model, dbfs) for dbfs in AMPLITUDES_DBFS for model in loops]
    with ProcessPoolExecutor(workers) as pool:
        values = list(pool.map(sndr_point, tasks))
    per_amplitude = np.reshape(values, (len(AMPLITUDES_DBFS), len(loops)))
    return [spectrum.worst(row, "min") for row in per_amplitude]


def long_spectrum(model):
    frequency = spectrum.coherent_frequency(50e3, SAMPLE_RATE, LONG_LENGTH)
    trace = run(model, sine(-6, frequency, LONG_LENGTH), SEED)
    window = np.hanning(LONG_LENGTH)
    power = np.abs(np.fft.rfft(trace.y * window)) ** 2
    # A 0 dBFS sine reads 0 dB in its peak bin with this scaling.
    power *= 4 / np.sum(window) ** 2
    frequencies = np.arange(len(power)) * SAMPLE_RATE / LONG_LENGTH
    sndr = spectrum.sndr_db(trace.y, SAMPLE_RATE, BAND, frequency)
    return frequencies, power, sndr


def overload(model):
    """+3 dBFS for 100 cycles inside a -6 dBFS sine, then the cycles until both integrators are back in range."""
    frequency = spectrum.coherent_frequency(50e3, SAMPLE_RATE, SWEEP_LENGTH)
    x = sine(-6, frequency, SWEEP_LENGTH)
    start = SWEEP_LENGTH // 4
    x[start:start + OVERLOAD_CYCLES] = 10 ** (OVERLOAD_DBFS / 20)
    trace = run(model, x, SEED)
    after = np.arange(start + OVERLOAD_CYCLES, SWEEP_LENGTH)
    outside = (np.abs(trace.i1[after]) > 1.1 * IDEAL_PEAKS_V[0]) | (np.abs(trace.i2[after]) > 1.1 * IDEAL_PEAKS_V[1])
    recovery = int(np.flatnonzero(outside)[-1] + 1) if np.any(outside) else 0
    return {"peak_i1_v": float(np.max(np.abs(trace.i1))), "peak_i2_v": float(np.max(np.abs(trace.i2))),
            "recovery_cycles": recovery, "recovered": bool(recovery < len(after) - 1000)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", nargs="+", required=True, help="CORNER=TEMP=block_figures.json")
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    results = {}
    for item in args.figures:
        corner, temperature, path = item.split("=", 2)
        figures = json.load(open(path))
        loops = corner_loops(figures, float(temperature))
        sweep = sndr_sweep(loops, args.workers)
        frequencies, power, sndr_long = long_spectrum(loops[0])
        np.savez_compressed(os.path.join(args.out, f"spectrum_{corner}.npz"), frequency=frequencies, power=power)
        results[corner] = {"amplitude_dbfs": AMPLITUDES_DBFS, "sndr_db": sweep,
                           "long_sndr_db": sndr_long, "long_samples": LONG_LENGTH,
                           "overload": overload(loops[0]), "source": path}
        peak = max(sweep)
        print(f"{corner}: peak SNDR {peak:.1f} dB at {AMPLITUDES_DBFS[sweep.index(peak)]} dBFS, "
              f"long spectrum SNDR {sndr_long:.1f} dB, overload {results[corner]['overload']}")
    with open(os.path.join(args.out, "long_runs.json"), "w") as handle:
        json.dump(results, handle, indent=1)


if __name__ == "__main__":
    main()
