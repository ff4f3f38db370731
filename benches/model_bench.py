#!/usr/bin/env python3
"""Model bench: block figures and the whole-modulator transient at the corner, then the Python model."""
import argparse
import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dc_post                                    # noqa: E402
from model import agreement, blocks, parameters, spectrum, transfer    # noqa: E402
from model.loop import run                        # noqa: E402

SAMPLE_RATE = 64e6
BAND = 200e3
LENGTH = 2 ** 16
SEED = 7                     # noise draws of every model run
PEAK_DBFS = -6
SMALL_DBFS = -60
DC_INPUT = 0.25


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


# WHOLE MODULATOR

def dc_deck(header, netlist, step):
    body = blocks.inline(os.path.join(ROOT, "benches", "dc.sp"), ROOT)
    controls = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise ValueError(f"benches/dc.sp has {len(controls)} .control lines, expected one")
    body.insert(controls[0] + 1, f"set step_limit = {step}")
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def step_limit(text):
    """The --step value, a time in ps such as 50p."""
    if not re.fullmatch(r"([0-9]+(\.[0-9]*)?|\.[0-9]+)p", text) or float(text[:-1]) <= 0:
        raise ValueError(f"step {text!r} is not a positive time in ps (for example 50p)")
    return text


def run_dc(folder, header, netlist, step):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(blocks.SPICEINIT)
    with open(os.path.join(folder, "dc.sp"), "w") as handle:
        handle.write(dc_deck(header, netlist, step))
    with open(os.path.join(folder, "dc.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "dc.log")).read()
    if result.returncode != 0 or any(blocks.RAMP_FAULT.search(line) for line in text.splitlines()):
        raise RuntimeError(f"the dc transient failed, see {folder}/dc.log")
    timing = dc_post.read_timing(os.path.join(folder, "dc_timing.txt"))
    waves = dc_post.read_waves(os.path.join(folder, "dc_wave.txt"))
    figures, bits = dc_post.figures(waves, timing)
    figures.update(dc_post.read_power(text))
    np.savetxt(os.path.join(folder, "dc_bits.txt"), bits, fmt="%d")
    return figures, bits, dc_post.cpu_seconds(os.path.join(folder, "dc_cpu.txt"))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# MODEL FIGURES

def sine(dbfs, frequency):
    amplitude = 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(LENGTH) / SAMPLE_RATE)


def transistor_i2_rms(folder, cycles):
    """RMS of the held I2 at the end of P1 over the used cycles, as dc_post takes I1."""
    timing = dc_post.read_timing(os.path.join(folder, "dc_timing.txt"))
    waves = dc_post.read_waves(os.path.join(folder, "dc_wave.txt"))
    index = np.arange(1, cycles + 1)
    end_p1 = timing["tstart"] + (index - 1) * timing["period"] + timing["period"] / 2 - dc_post.HOLD_MARGIN
    return agreement.rms(dc_post.differential(end_p1, waves, "i2"), dc_post.SETTLE_CYCLES)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", required=True, type=step_limit,
                        help="largest time step of the DC-input transient, in ps (for example 50p)")
    step = parser.parse_args().step
    env = environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temperature = float(env["SIGNOFF_TEMP"])
    extracted_comparator(netlist)

    started = children_cpu()
    figures = blocks.measure(os.path.join(folder, "blocks"), header, netlist, ROOT)
    blocks_cpu = children_cpu() - started
    figures.update(transfer.measure(os.path.join(folder, "blocks"), header, netlist, ROOT, step))
    with open(os.path.join(folder, "block_figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1)

    transistor, bits, dc_cpu = run_dc(os.path.join(folder, "dc"), header, netlist, step)

    # Peak SNDR and dynamic range, the worst over the mismatch samples
    frequency = spectrum.coherent_frequency(50e3, SAMPLE_RATE, LENGTH)
    peak, noise = [], []
    for sample in range(parameters.sample_count(figures)):
        model = parameters.loop(figures, temperature, sample)
        trace = run(model, sine(PEAK_DBFS, frequency), SEED)
        peak.append(spectrum.sndr_db(trace.y, SAMPLE_RATE, BAND, frequency))
        trace = run(model, sine(SMALL_DBFS, frequency), SEED)
        noise.append(spectrum.inband_noise_dbfs(trace.y, SAMPLE_RATE, BAND, frequency))
    sndr = spectrum.worst(peak, "min")
    worst_noise = spectrum.worst(noise, "max")

    # RMS of I1 in the DC-input run: the free-running model, with the corner's offsets and no
    # noise, since the transient is silent; the model driven by the transistors' bits beside it
    nominal_offset = float(np.median(figures["comparator_offset_v"]))
    nominal = parameters.loop(figures, temperature, None, comparator_offset_v=nominal_offset)
    x = np.full(len(bits), DC_INPUT)
    settle = dc_post.SETTLE_CYCLES
    free = run(nominal, x, SEED, noise=False)
    driven = run(nominal, x, SEED, bits=bits, noise=False)
    measured = transistor["int1_rms_v"]
    measured_i2 = transistor_i2_rms(os.path.join(folder, "dc"), len(bits))
    free_rms = agreement.rms(free.i1, settle)

    print(f"sndr_peak_db = {sndr:.2f}")
    print(f"dr_db = {spectrum.dynamic_range_db(worst_noise):.2f}")
    print(f"int1_rms_error_pct = {agreement.error_pct(free_rms, measured):.3f}")
    print(f"int1_rms_driven_error_pct = {agreement.error_pct(agreement.rms(driven.i1, settle), measured):.3f}")
    print(f"int1_bits_equal_pct = {agreement.bits_equal_pct(free.y, bits, settle):.1f}")
    print(f"int1_rms_transistor_v = {measured:.4f}")
    print(f"int1_rms_free_v = {free_rms:.4f}")
    print(f"int1_rms_driven_v = {agreement.rms(driven.i1, settle):.4f}")
    print(f"int2_rms_transistor_v = {measured_i2:.4f}")
    print(f"int2_rms_free_v = {agreement.rms(free.i2, settle):.4f}")
    print(f"noise_floor_dbfs = {worst_noise:.2f}")
    for index, value in enumerate(peak):
        print(f"sndr_sample{index + 1}_db = {value:.2f}")
    print(f"int1_noise_dbfs = {parameters.ota_noise_dbfs(figures, 'int1'):.2f}")
    print(f"int2_noise_dbfs = {parameters.ota_noise_dbfs(figures, 'int2'):.2f}")
    for name in ("int1", "int2"):
        print(f"{name}_ratio_nominal = {figures[f'{name}_cs_f'] / figures[f'{name}_ci_f']:.5f}")
    print(f"int1_transfer_rejection_db = {-figures['int1_transfer_thd_dbc']:.2f}")
    for name in ("hd2_dbc", "hd3_dbc"):
        print(f"int1_transfer_{name} = {figures[f'int1_transfer_{name}']:.2f}")
    for name, value, spread in zip(("c2", "c3"), figures["int1_transfer_error"], figures["int1_transfer_spread"]):
        print(f"int1_transfer_{name} = {value:.4e}")
        print(f"int1_transfer_{name}_spread = {spread:.2e}")
    print(f"int1_transfer_residual_uv = {figures['int1_transfer_residual_v'] * 1e6:.1f}")
    print(f"int1_transfer_peak_v = {figures['int1_transfer_peak_v']:.4f}")
    print(f"mean_error_pct = {transistor['mean_error_pct']:.4g}")
    print(f"int1_peak_v = {transistor['int1_peak_v']:.4f}")
    print(f"int2_peak_v = {transistor['int2_peak_v']:.4f}")
    for name in dc_post.POWER_NAMES:
        print(f"{name} = {transistor[name]:.4f}")
    print(f"step_limit_ps = {float(step[:-1]):g}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"transfer_cpu_s = {figures['int1_transfer_cpu_s']:.1f}")
    print(f"dc_cpu_s = {dc_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"model bench: {error}")
