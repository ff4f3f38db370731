"""Block figures of both cascade stages at one corner, from decks run through the corner's header and netlist."""
import resource
from pathlib import Path

import numpy as np

from model import blocks, noise
from model.blocks import SEEDS, SimulationError

SECOND_STAGES = ("int3", "int4")
WCDMA_BAND_HZ = (1e3, 2e6)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# SECOND-STAGE MISMATCH SAMPLES

def sample_values(header, netlist, root):
    instances, readout = [], []
    for stage in SECOND_STAGES:
        for name, units in blocks.parent_capacitors(stage, root).items():
            lines, total = blocks.capacitor_units(f"x{stage}_{name}", units)
            instances += lines
            readout.append(f"let capacitance = {total}")
            readout.append(f'echo "{stage}_{name}_f = $&capacitance"')

    # INT3 and INT4 share one OTA cell, so INT3's loop bench gives the amplifier of both.
    return {
        "HEADER": header,
        "NETLIST": netlist,
        "DUT": blocks.subcircuits(root / blocks.SECOND_STAGES["int3"]["bench"], ["amp", "sense"]),
        "FIXTURE": blocks.subcircuits(root / "benches/loop_fixture.inc", ["rails", "cmdc"]),
        "CAPACITORS": "\n".join(instances),
        "READOUT": "\n".join(readout),
    }


def run_sample(folder, name, values, root, times, files=None):
    names = ["offset3_v", "offset4_v", "cm_error_v", "weight_x", "weight_a", "weight_b"]
    names += [f"{stage}_{capacitor}_f" for stage in SECOND_STAGES for capacitor in blocks.CAPACITOR_NAMES]
    text = blocks.render(root / "benches/model/sample2.sp", values)
    figures, times[name] = blocks.simulate(folder, name, text, names, files)
    if figures["cm_error_v"] > 0.02:
        raise SimulationError(f"{name}: OTA common mode {figures['cm_error_v'] * 1e3:.1f} mV from VCM")
    return figures


def weights(figures):
    if figures["weight_x"] == 0:
        raise SimulationError("the second summing array's X plate holds no charge")
    return [1.0, figures["weight_a"] / figures["weight_x"], figures["weight_b"] / figures["weight_x"]]


def ratio(figures, stage):
    return (figures[f"{stage}_xcsp_f"] / figures[f"{stage}_xcip_f"]
            + figures[f"{stage}_xcsn_f"] / figures[f"{stage}_xcin_f"]) / 2


def measure_samples(folder, header, netlist, root, times):
    """OTA offsets of INT3 and INT4, their Cs/Ci and the weights of ffcap2, nominal and under each seed."""
    values = sample_values(header, netlist, root)
    nominal = run_sample(folder, "stage2_nominal", values, root, times)
    result = {"ff2_weights_nominal": weights(nominal), "ff2_weights": []}
    for stage in SECOND_STAGES:
        result[f"{stage}_ratio_nominal"] = ratio(nominal, stage)
        result[f"{stage}_offset_v"] = []
        result[f"{stage}_ratio"] = []

    for seed in SEEDS:
        name = f"stage2_sample_{seed}"
        files = {"header.spice": blocks.sample_header(header, seed)}
        sampled = dict(values, HEADER=Path(folder) / name / "header.spice")
        figures = run_sample(folder, name, sampled, root, times, files)
        for number, stage in zip((3, 4), SECOND_STAGES):
            result[f"{stage}_offset_v"].append(figures[f"offset{number}_v"])
            result[f"{stage}_ratio"].append(ratio(figures, stage))
        result["ff2_weights"].append(weights(figures))

    # Equal draws in two samples would mean that the mismatch switch did not take.
    for key in ("int3_offset_v", "int4_offset_v", "int3_ratio"):
        if len(set(result[key])) < len(SEEDS):
            raise SimulationError(f"{key}: repeated values over seeds {SEEDS}: {result[key]}")
    return result


# FLICKER IN 2 MHZ

def wideband_flicker_v2(path):
    """Flicker excess over the white floor from 1 kHz to 2 MHz, from a noise deck's spectrum.

    The block figures give the excess in 200 kHz only, and that figure spread white over fs/2
    would read several times high in 2 MHz.
    """
    frequency, spectrum = blocks.read_columns(path, ["frequency", "onoise_spectrum"])
    try:
        frequency, density = noise._table(frequency, spectrum ** 2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    in_floor = (frequency >= noise.FLOOR_HZ[0]) & (frequency <= noise.FLOOR_HZ[1])
    if not in_floor.any() or frequency[0] > WCDMA_BAND_HZ[0] * 1.001:
        raise SimulationError(f"{path}: the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz only")
    excess = np.maximum(density - density[in_floor].min(), 1e-300)
    flicker = noise._integral(frequency, excess, *WCDMA_BAND_HZ)
    if not np.isfinite(flicker):
        raise SimulationError(f"{path}: flicker in 2 MHz reads {flicker}")
    return flicker


# BOTH STAGES

def measure(folder, header, netlist, root):
    """Block figures of the cascade, and the CPU seconds of the first stage's and second stage's decks."""
    folder, root = Path(folder), Path(root)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    started = children_cpu()
    figures = blocks.measure(folder / "stage1", header, netlist, root)
    first_cpu = children_cpu() - started

    started = children_cpu()
    second, times = blocks.measure_second_stage(folder / "stage2", header, netlist, root)
    overlap = sorted(set(second) & set(figures))
    if overlap:
        raise SimulationError(f"the second stage's figures repeat first-stage keys: {', '.join(overlap)}")
    figures.update(second)
    for stage in SECOND_STAGES:
        values, _ = blocks.stage_decks(stage, header, netlist, root)
        figures.update(blocks.measure_noise(folder / "stage2", stage, values, root, times))
    figures.update(measure_samples(folder / "stage2", header, netlist, root, times))
    for stage, part in (("int1", "stage1"), ("int2", "stage1"), ("int3", "stage2"), ("int4", "stage2")):
        figures[f"{stage}_noise_flicker_2mhz_v2"] = wideband_flicker_v2(folder / part / f"{stage}_noise" / "noise.txt")
    second_cpu = children_cpu() - started
    return figures, {"stage1": first_cpu, "stage2": second_cpu, **times}

