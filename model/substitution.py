#!/usr/bin/env python3
"""The cascade model at one corner with one group of block figures taken from another corner."""
import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from model import cascade_model, spectrum

FIRST, SECOND = ("int1", "int2"), ("int3", "int4")


def stage_keys(stages, suffixes):
    return [f"{stage}_{suffix}" for stage in stages for suffix in suffixes]


STEP = ("step_out_v", "step_times_ns", "step_error")
GAIN = ("gain_out_v", "gain_db", "loop_gain_db")
RATIO = ("ratio", "cs_f", "ci_f")
CYCLE = ("cycle_gain", "cycle_ref_gain", "cycle_leak", "cycle_carry", "cycle_offset_v", "cycle_residual_v")
NOISE = ("noise_thermal_v2", "noise_flicker_v2", "noise_flicker_2mhz_v2")

GROUPS = {
    "step errors, first stage": stage_keys(FIRST, STEP),
    "step errors, second stage": stage_keys(SECOND, STEP),
    "decision time": ["comparator_decision_input_mv", "comparator_decision_ns"],
    "gain curves and clip, first stage": stage_keys(FIRST, GAIN),
    "gain curves and clip, second stage": stage_keys(SECOND, GAIN),
    "array weights": ["ff_weights", "ff2_weights", "ff2_weights_nominal"],
    "capacitor ratios": stage_keys(FIRST, RATIO) + stage_keys(SECOND, RATIO + ("ratio_nominal",)),
    "per-cycle coefficients": stage_keys(SECOND, CYCLE),
    "offsets and hysteresis": stage_keys(FIRST + SECOND, ("offset_v",))
    + ["comparator_offset_v", "comparator_hysteresis_v"],
    "OTA noise": stage_keys(FIRST + SECOND, NOISE),
}


def substitute(figures, donor, keys):
    """figures with keys taken from donor. A key that only one side holds is an error, because the
    model would then mix two kinds of figures."""
    result = dict(figures)
    for key in keys:
        if (key in figures) != (key in donor):
            raise ValueError(f"{key} is in one corner's figures only")
        if key in donor:
            result[key] = donor[key]
    return result


def sample_point(task):
    """Mean SNDR at -6 dBFS and mean quantization noise at -60 dBFS over the tones, for one sample."""
    figures, temperature, sample, length = task
    model = cascade_model.cascade(figures, temperature, sample)
    per_tone = []
    for frequency, seed in cascade_model.tone_frequencies(cascade_model.TONES, length):
        large = cascade_model.run(model, cascade_model.sine(-6.0, frequency, length), seed)
        quiet = cascade_model.run(model, cascade_model.sine(-60.0, frequency, length), seed, noise=False)
        figures_tone = {"sndr_db": spectrum.sndr_db(large.y, cascade_model.SAMPLE_RATE, cascade_model.BAND, frequency)}
        figures_tone.update(cascade_model.split_dbfs(quiet, frequency))
        per_tone.append(figures_tone)
    return cascade_model.tone_mean(per_tone)


def evaluate(cases, temperature, length, workers):
    """Worst SNDR and worst quantization over the samples of each named set of figures."""
    tasks, owners = [], []
    for name, figures in cases.items():
        for sample in range(cascade_model.samples(figures)):
            tasks.append((figures, temperature, sample, length))
            owners.append(name)
    with ProcessPoolExecutor(workers) as pool:
        points = list(pool.map(sample_point, tasks))
    result = {}
    for name in cases:
        mine = [point for owner, point in zip(owners, points) if owner == name]
        result[name] = {
            "sndr_db": [point["sndr_db"] for point in mine],
            "worst_sndr_db": spectrum.worst([point["sndr_db"] for point in mine], "min"),
            "worst_quantization_dbfs": spectrum.worst([point["noise_quantization_dbfs"] for point in mine], "max"),
            "worst_leakage_dbfs": spectrum.worst([point["noise_leakage_dbfs"] for point in mine], "max"),
        }
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", help="block_figures.json of the corner under study")
    parser.add_argument("donor", help="block_figures.json of the corner whose groups are put in")
    parser.add_argument("--temperature", type=float, required=True, help="of the corner under study, in C")
    parser.add_argument("--length", type=int, default=2 ** 16)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    corner, donor = json.load(open(args.corner)), json.load(open(args.donor))
    cases = {"corner": corner, "donor": donor}
    for group, keys in GROUPS.items():
        cases[group] = substitute(corner, donor, keys)

    started = time.time()
    result = evaluate(cases, args.temperature, args.length, args.workers)
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=1)
    for name, figures in result.items():
        samples = " ".join(f"{value:.2f}" for value in figures["sndr_db"])
        print(f"{name:38s} {figures['worst_sndr_db']:6.2f} dB  quantization {figures['worst_quantization_dbfs']:7.2f}"
              f"  leakage {figures['worst_leakage_dbfs']:7.2f} dBFS   samples {samples}")
    print(f"wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
