#!/usr/bin/env python3
"""Cascade model bench: both stages' block figures at the corner, then the 2-2 cascade in 2 MHz."""
import json
import os
import re
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from model import blocks, cascade_blocks, cascade_model, spectrum   # noqa: E402

# 2^16 samples: the ideal cascade's noise at -60 dBFS near 1 MHz reads within 0.2 dB of its
# 2^17 value, against 0.6 dB at 2^14 (design notes, "Cascade model"). Each figure is the mean over
# the model's three tones near 1 MHz (cascade_model.TONES), averaged in power.
LENGTH = 2 ** 16
AMPLITUDES_DBFS = (-12, -9, -6, -4, -3, -2)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def extracted_comparator(netlist):
    text = open(netlist).read()
    if not re.search(r"^\* comparator, extracted by Magic\s*$", text, re.MULTILINE):
        raise ValueError(f"{netlist} holds no extracted comparator, so the model would judge the schematic")


def main():
    env = environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temperature = float(env["SIGNOFF_TEMP"])
    extracted_comparator(netlist)

    figures, times = cascade_blocks.measure(os.path.join(folder, "blocks"), header, netlist, ROOT)
    with open(os.path.join(folder, "block_figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)

    # CASCADE MODEL, EACH MISMATCH SAMPLE
    started = time.process_time()
    models, per_sample = [], []
    for sample in range(cascade_model.samples(figures)):
        models.append(cascade_model.cascade(figures, temperature, sample))
        per_sample.append(cascade_model.sample_figures(models[-1], LENGTH, ()))

    # The amplitude sweep runs on the sample with the least SNDR at -6 dBFS alone, because the
    # five samples differ by well under a dB and the sweep is most of the model's time.
    weakest = min(range(len(per_sample)), key=lambda index: per_sample[index]["sndr_db"])
    sweep = cascade_model.sndr_sweep(models[weakest], LENGTH, set(AMPLITUDES_DBFS) - {-6})
    sweep[-6] = per_sample[weakest]["sndr_db"]
    peak = cascade_model.peak_figures(sweep, AMPLITUDES_DBFS)
    for result in per_sample:
        result.update(peak)
    worst = cascade_model.worst(per_sample)
    model_cpu = time.process_time() - started

    print(f"dynamic_range_db = {spectrum.dynamic_range_db(worst['noise_dbfs']):.2f}")
    print(f"sndr_db = {worst['sndr_db']:.2f}")
    print(f"peak_sndr_db = {worst['peak_sndr_db']:.2f}")
    print(f"peak_dbfs = {peak['peak_dbfs']:.0f}")
    print(f"peak_sample = {weakest + 1}")
    for key in ("noise_dbfs", "noise_quantization_dbfs", "noise_leakage_dbfs", "noise_ktc1_dbfs",
                "noise_ota1_dbfs", "noise_stage2_dbfs"):
        print(f"{key} = {worst[key]:.2f}")
    for index, result in enumerate(per_sample, start=1):
        print(f"sample{index}_sndr_db = {result['sndr_db']:.2f}")
        print(f"sample{index}_noise_dbfs = {result['noise_dbfs']:.2f}")

    # SECOND-STAGE BLOCK FIGURES
    cycle = cascade_model.cycle_figures(figures)
    print(f"stage2_cycle_figures = {0 if cycle is None else 1}")
    for name in ("int3", "int4"):
        print(f"{name}_ratio_nominal = {figures[f'{name}_ratio_nominal']:.5f}")
        offsets = np.asarray(figures[f"{name}_offset_v"], float)
        print(f"{name}_offset_rms_mv = {1e3 * np.sqrt(np.mean(offsets ** 2)):.3f}")
        print(f"{name}_ota_noise_dbfs = {cascade_model.ota_inband_dbfs(figures, name):.2f}")
    for key in cascade_model.CYCLE_KEYS:
        if cycle is not None:
            print(f"{key} = {cycle[key]:.5f}")
    for key in blocks.PHASE_KEYS:
        print(f"{key} = {figures[key]:.3f}")
    weights = figures["ff2_weights_nominal"]
    print(f"ff2_weight_i3 = {weights[1]:.4f}")
    print(f"ff2_weight_i4 = {weights[2]:.4f}")

    print(f"record_length = {LENGTH}")
    print(f"tones = {len(cascade_model.TONES)}")
    print(f"cpu_stage1_blocks_s = {times['stage1']:.1f}")
    print(f"cpu_stage2_blocks_s = {times['stage2']:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"wcdma_model bench: {error}")
