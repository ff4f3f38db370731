import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from model import noise, records

SEEDS = (1, 2, 3, 4, 5)
STEP_TIMES_NS = (4.5, 5.5, 6.5)
FULL_SCALE_POWER = 0.5          # V^2 differential, a sine of 1.0 V peak
SAMPLE_RATE = 64e6
GAIN_GRID_V = 0.05
RAMP_START_S = 1.2e-6           # the dcfix ramp has left its start-up by then

STAGES = {
    "int1": {"ota": "ota1", "cmfb": "cmfb1", "bench": "benches/int1_loop.sp", "parent": "cells/int1.spice",
             "coefficient": 0.5},
    "int2": {"ota": "ota2", "cmfb": "cmfb2", "bench": "benches/int2_loop.sp", "parent": "cells/int2.spice",
             "coefficient": 0.5},
}

# The second stage's OTAs run on their own bias branch, so their loop benches define amp and sense
# with it, and the model decks take those two subcircuits from the benches.
SECOND_STAGES = {
    "int3": {"bench": "benches/int3_loop.sp", "parent": "cells/int3.spice", "coefficient": 0.25},
    "int4": {"bench": "benches/int4_loop.sp", "parent": "cells/int4.spice", "coefficient": 0.5},
}

DUT = """.subckt amp inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss
xota inp inn outp outn cmc vbp vbpc vbnc vbn vcmb vdd vss {ota}
.ends amp

.subckt sense outp outn cmc vcm vcmb p1 p1b p2 p2b vdd vss
xcmfb outp outn cmc vcm vcmb p1 p1b p2 p2b vdd vss {cmfb}
.ends sense"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NGSPICE_FAULT = re.compile(r"error|failed|warning|abort|singular|too small|no convergence|not found", re.I)
GMIN_FAILED = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed$")
STEPPING_DONE = re.compile(r"^Note: (True gmin|Source) stepping completed$")
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
RAMP_FAULT = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small")   # faults of a deck that starts from a supply ramp
CAPACITOR_NAMES = ("xcsp", "xcsn", "xcip", "xcin")
TOP_NAMES = ("xctp", "xctn")    # top-plate capacitors, where a parent has them
CAPACITOR_UNIT = re.compile(r"^(xcsp|xcsn|xcip|xcin|xctp|xctn)(\d*)$")
MIM = "sky130_fd_pr__cap_mim_m3_1"

CLOCK_START = 4e-9              # first CLK fall of the comparator deck
CLOCK_PERIOD = 15.625e-9
DRIVE_CHANGE = 3e-9             # after CLK falls, while the input plates are on VCM
WINDOW = (3.5e-9, 6.5e-9)       # search update, after DOUT has settled
EDGE = 0.1e-9
SEARCH_CAPACITANCE = 1e-9
SEARCH_STEP = "50p"
DECISION_STEP = "20p"
OFFSET_TESTS = 9
OFFSET_STEP_V = 0.08            # first step of the X drive, so the search reaches about 0.16 V of X
DECISION_INPUTS_V = (0.002, 0.01, 0.1)  # at the comparator input
PRESET_V = 0.02                 # at the comparator input
HYSTERESIS_TESTS = 7
HYSTERESIS_STEP_V = 0.001       # first step at the comparator input


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


# DECKS

# The loop fixture file also instantiates every fixture, so a deck copies only the subcircuits it
# needs and places its own instances.
def subcircuits(path, names):
    blocks, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if current is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            current = words[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = [name for name in names if name not in blocks]
    if missing:
        raise SimulationError(f"{path}: no subcircuit {', '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in names)


def inline(path, root, seen=()):
    """The lines of a deck with its includes written out and $ROOT replaced, so it runs outside
    signoff's own deck handling."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if target in seen:
                raise SimulationError(f"{target} includes itself")
            lines.extend(inline(target, root, seen + (target,)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def deck_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\.param\s+(\w+)\s*=\s*([^\s;]+)", line)
        if found:
            params[found.group(1)] = found.group(2)
    return params


def render(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def sample_header(header, seed):
    text = Path(header).read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.M | re.I)
    option = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.M | re.I)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise SimulationError(f"{header}: expected one MC_MM_SWITCH parameter and one seed option")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return option.sub(f".option seed={seed}", text)


# RUNS

def read_figures(path, names):
    try:
        return records.read_figures(path, names)
    except ValueError as error:
        raise SimulationError(str(error)) from None


def simulate(folder, name, text, names, files=None, faults=None):
    """Runs one deck in its own sub-folder and returns its figures and CPU seconds.

    faults, a pattern, takes the place of log_faults for a deck that starts from a supply ramp,
    whose operating point may fail on nodes that only the ramp charges."""
    run = Path(folder) / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    for file_name, content in (files or {}).items():
        (run / file_name).write_text(content)
    (run / "deck.sp").write_text(text)
    log = run / "run.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SimulationError(f"{log}: ngspice exited with {code}")
    text = log.read_text()
    found = log_faults(text) if faults is None else [line.strip() for line in text.splitlines() if faults.search(line)]
    if found:
        raise SimulationError(f"{log}: {found[0]}")
    return read_figures(log, names), cpu


def log_faults(text):
    lines = [line.strip() for line in text.splitlines()]
    faults = [line for line in lines if NGSPICE_FAULT.search(line) and not FIGURE.match(line)]

    # An operating point that a later stepping method finds is sound, one that nothing finds is not.
    if any(STEPPING_DONE.match(line) for line in lines):
        faults = [line for line in faults if not GMIN_FAILED.match(line)]
    return faults


# INTEGRATORS

def stage_decks(stage, header, netlist, root):
    setup = STAGES.get(stage) or SECOND_STAGES[stage]

    # fixture capacitors and step size as in the loop bench
    params = deck_params(root / setup["bench"])
    wanted = ("ci_side", "ci_wire", "cs_side", "cs_wire", "ct_load", "vstep")
    if any(key not in params for key in wanted):
        raise SimulationError(f"{setup['bench']}: expected parameters {', '.join(wanted)}")
    fixture = root / "benches/loop_fixture.inc"
    return {
        "HEADER": header,
        "NETLIST": netlist,
        "DUT": (DUT.format(**setup) if "ota" in setup
                else subcircuits(root / setup["bench"], ["amp", "sense"])),
        "PARAMS": "\n".join(f".param {key}={params[key]}" for key in wanted),
        "FIXTURE": subcircuits(fixture, ["rails", "cmdc", "phase2"]),
    }, float(params["vstep"])


def measure_loop(folder, stage, values, vstep, root, times):
    sizes = ("small", "mid", "large")
    names = ["cm_error_v", "sat_margin_v", "gm_ms", "loop_gain_10k_db", "unity_hz"]
    names += [f"{size}_{point}" for size in sizes for point in ("before", "t1", "t2", "t3")]
    figures, times[f"{stage}_loop"] = simulate(
        folder, f"{stage}_loop", render(root / "benches/model/int_loop.sp", values), names)
    check_operating_point(stage, figures)

    # The bottom plates step by vstep, 2 vstep and 4 vstep, and the outputs step down.
    coefficient = (STAGES.get(stage) or SECOND_STAGES[stage])["coefficient"]
    steps = [coefficient * vstep * scale for scale in (1, 2, 4)]
    errors = []
    for size, step in zip(sizes, steps):
        ideal = -step
        row = []
        for point in ("t1", "t2", "t3"):
            actual = figures[f"{size}_{point}"] - figures[f"{size}_before"]
            row.append((ideal - actual) / ideal)
        errors.append(row)
    return {
        f"{stage}_loop_gain_db": figures["loop_gain_10k_db"],
        f"{stage}_unity_mhz": figures["unity_hz"] / 1e6,
        f"{stage}_gm_ms": figures["gm_ms"],
        f"{stage}_step_out_v": steps,
        f"{stage}_step_times_ns": list(STEP_TIMES_NS),
        f"{stage}_step_error": errors,
    }


def measure_gain(folder, stage, values, root, times):
    values = dict(values, FIXTURE=subcircuits(root / "benches/loop_fixture.inc", ["rails", "dcfix"]))
    name = f"{stage}_gain"
    _, times[name] = simulate(folder, name, render(root / "benches/model/int_gain.sp", values), ["points"])
    time, output, gain_db = read_columns(folder / name / "gain.txt", ["time", "vod", "gain_db"])
    ramp = time >= RAMP_START_S
    order = np.argsort(output[ramp])
    output, gain_db = output[ramp][order], gain_db[ramp][order]
    grid = np.round(np.arange(-1.5, 1.5001, GAIN_GRID_V), 6)
    grid = grid[(grid >= output[0]) & (grid <= output[-1])]
    if grid.size == 0 or grid[0] > -0.9 or grid[-1] < 0.9:
        raise SimulationError(f"{stage}: the gain ramp covers {output[0]:.3f} to {output[-1]:.3f} V only")
    return {
        f"{stage}_gain_out_v": grid.tolist(),
        f"{stage}_gain_db": np.interp(grid, output, gain_db).tolist(),
    }


def measure_noise(folder, stage, values, root, times):
    """OTA noise of the integration phase as a sampled circuit, and the slew current.

    ngspice has no periodic noise analysis and its devices make no noise in a transient, so the
    noise is an estimate from .noise of the virtual ground, held at its operating point.
    """
    name = f"{stage}_noise"
    figures, times[name] = simulate(
        folder, name, render(root / "benches/model/int_noise.sp", values), ["cm_error_v", "slew_ua"])
    if figures["cm_error_v"] > 0.02:
        raise SimulationError(f"{stage}: noise fixture common mode {figures['cm_error_v'] * 1e3:.1f} mV from VCM")
    frequency, spectrum = read_columns(folder / name / "noise.txt", ["frequency", "onoise_spectrum"])
    try:
        thermal, flicker = noise.sampled_noise(frequency, spectrum ** 2)
    except ValueError as error:
        raise SimulationError(f"{stage}: {error}") from None
    if not (math.isfinite(thermal) and thermal > 0 and math.isfinite(flicker)):
        raise SimulationError(f"{stage}: noise reads {thermal} V^2 thermal, {flicker} V^2 flicker")
    return {f"{stage}_noise_thermal_v2": thermal, f"{stage}_noise_flicker_v2": flicker,
            f"{stage}_slew_ua": figures["slew_ua"]}


def read_columns(path, names):
    try:
        columns = records.read_waves(path, names, min_rows=3)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    return [columns[name] for name in names]


def check_operating_point(stage, figures):
    if figures["cm_error_v"] > 0.02 or figures["sat_margin_v"] < 0.05:
        raise SimulationError(
            f"{stage}: operating point off, common mode {figures['cm_error_v'] * 1e3:.1f} mV "
            f"from VCM, saturation margin {figures['sat_margin_v'] * 1e3:.1f} mV")


# MISMATCH SAMPLES

def parent_capacitors(stage, root):
    """Cs, Ci and any top-plate capacitors of a parent, each as the parameters of its unit instances
    (xcip1, xcip2, ... are units of xcip)."""
    path = root / (STAGES.get(stage) or SECOND_STAGES[stage])["parent"]
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        match = CAPACITOR_UNIT.match(words[0].lower()) if words else None
        if match and len(words) > 3 and words[3] == MIM:
            found.setdefault(match.group(1), []).append(" ".join(words[4:]))
    tops = sorted(set(found) & set(TOP_NAMES))
    if sorted(set(found) - set(TOP_NAMES)) != sorted(CAPACITOR_NAMES) or tops not in ([], sorted(TOP_NAMES)):
        raise SimulationError(f"{path}: expected the capacitors {', '.join(CAPACITOR_NAMES)}, and both or neither of "
                              f"{', '.join(TOP_NAMES)}")
    return found


def capacitor_units(instance, units):
    """Lines of a capacitor's units with both plates grounded, and the ngspice expression of their sum."""
    names = [f"{instance}_{index}" for index in range(1, len(units) + 1)]
    lines = [f"{name} 0 0 {MIM} {parameters}" for name, parameters in zip(names, units)]
    return lines, " + ".join(f"@c.{name}.c1[capacitance]" for name in names)


def sample_values(header, netlist, root):
    instances, readout = [], []
    for stage in STAGES:
        for name, units in parent_capacitors(stage, root).items():
            lines, total = capacitor_units(f"x{stage}_{name}", units)
            instances += lines
            readout.append(f"let capacitance = {total}")
            readout.append(f'echo "{stage}_{name}_f = $&capacitance"')
    return {
        "HEADER": header,
        "NETLIST": netlist,
        "FIXTURE": subcircuits(root / "benches/loop_fixture.inc", ["rails", "cmdc"]),
        "CAPACITORS": "\n".join(instances),
        "READOUT": "\n".join(readout),
    }


def run_sample(folder, name, values, root, times, files=None):
    names = ["offset1_v", "offset2_v", "cm_error_v", "weight_x", "weight_a", "weight_b"]
    names += [f"{stage}_{capacitor}_f" for stage in STAGES for capacitor in parent_capacitors(stage, root)]
    text = render(root / "benches/model/sample.sp", values)
    figures, times[name] = simulate(folder, name, text, names, files)
    if figures["cm_error_v"] > 0.02:
        raise SimulationError(f"{name}: OTA common mode {figures['cm_error_v'] * 1e3:.1f} mV from VCM")
    return figures


def measure_samples(folder, header, netlist, root, times):
    values = sample_values(header, netlist, root)
    nominal = run_sample(folder, "nominal", values, root, times)
    result = {}
    for stage in STAGES:
        result[f"{stage}_cs_f"] = (nominal[f"{stage}_xcsp_f"] + nominal[f"{stage}_xcsn_f"]) / 2
        result[f"{stage}_ci_f"] = (nominal[f"{stage}_xcip_f"] + nominal[f"{stage}_xcin_f"]) / 2
        result[f"{stage}_ct_f"] = (nominal.get(f"{stage}_xctp_f", 0.0) + nominal.get(f"{stage}_xctn_f", 0.0)) / 2
        result[f"{stage}_offset_v"] = []
        result[f"{stage}_ratio"] = []
    result["ff_weights"] = []

    for seed in SEEDS:
        name = f"sample_{seed}"
        files = {"header.spice": sample_header(header, seed)}
        figures = run_sample(folder, name, dict(values, HEADER=Path(folder) / name / "header.spice"), root, times, files)
        for number, stage in enumerate(STAGES, start=1):
            result[f"{stage}_offset_v"].append(figures[f"offset{number}_v"])
            result[f"{stage}_ratio"].append((figures[f"{stage}_xcsp_f"] / figures[f"{stage}_xcip_f"]
                                             + figures[f"{stage}_xcsn_f"] / figures[f"{stage}_xcin_f"]) / 2)
        weight = figures["weight_x"]
        result["ff_weights"].append([1.0, figures["weight_a"] / weight, figures["weight_b"] / weight])

    # Equal draws in two samples would mean that the mismatch switch did not take.
    for key in ("int1_offset_v", "int2_offset_v", "int1_ratio"):
        if len(set(result[key])) < len(SEEDS):
            raise SimulationError(f"{key}: repeated values over seeds {SEEDS}: {result[key]}")
    result["seeds"] = [float(seed) for seed in SEEDS]
    return result


# COMPARATOR

def check_extracted(netlist):
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "comparator":
            above = [text.strip() for text in lines[max(0, index - 3):index]]
            if any(text.startswith("*") and "comparator, extracted by Magic" in text for text in above):
                return 1.0
            raise SimulationError(f"{netlist}: the comparator is not the Magic extraction")
    raise SimulationError(f"{netlist}: no comparator subcircuit")


class Schedule:
    """Differential X drive of each clock cycle: a fixed value, or a test of search A or B."""

    def __init__(self):
        self.cycles = []
        self.steps = {"a": [], "b": []}

    def fixed(self, drive):
        self.cycles.append(("fixed", drive))

    def test(self, search, step):
        self.cycles.append((search, 0.0))
        self.steps[search].append(step)

    def decision_time(self, cycle):
        return CLOCK_START + (cycle - 1) * CLOCK_PERIOD

    def values(self):
        count = len(self.cycles)
        fixed, select = [(0.0, self.cycles[0][1])], {"a": [(0.0, 0.0)], "b": [(0.0, 0.0)]}
        select["a"][0] = (0.0, float(self.cycles[0][0] == "a"))
        select["b"][0] = (0.0, float(self.cycles[0][0] == "b"))
        window = {"a": [(0.0, 0.0)], "b": [(0.0, 0.0)]}
        used = {"a": 0, "b": 0}
        for cycle in range(1, count + 1):
            kind, drive = self.cycles[cycle - 1]
            decided = self.decision_time(cycle)
            if cycle < count:
                change = decided + DRIVE_CHANGE
                following, next_drive = self.cycles[cycle]
                fixed += [(change, drive), (change + EDGE, next_drive)]
                for search in "ab":
                    select[search] += [(change, float(kind == search)), (change + EDGE, float(following == search))]
            if kind in "ab" and used[kind] + 1 < len(self.steps[kind]):
                step = self.steps[kind][used[kind]]
                start, stop = decided + WINDOW[0], decided + WINDOW[1]
                current = step * SEARCH_CAPACITANCE / (stop - start - EDGE)
                window[kind] += [(start, 0.0), (start + EDGE, current), (stop - EDGE, current), (stop, 0.0)]
            if kind in "ab":
                used[kind] += 1
        stop = self.decision_time(count) + 7e-9
        pwl = lambda points: " ".join(f"{time:.6g} {value:.9g}" for time, value in points)
        return {
            "FIXED": pwl(fixed),
            "SELECT_A": pwl(select["a"]),
            "SELECT_B": pwl(select["b"]),
            "WINDOW_A": pwl(window["a"]),
            "WINDOW_B": pwl(window["b"]),
            "CYCLES": " ".join(str(cycle) for cycle in range(1, count + 1)),
            "STOP": f"{stop:.6g}",
        }


def run_comparator(folder, name, header, netlist, schedule, step, root, times, seed=None, timed=()):
    """Input, drive and decision of every cycle, and the LATCH to enable delay of the timed cycles.

    A decision is +1 or -1, or 0 where DOUT is still between levels 4 ns after LATCH rose.
    """
    files = {}
    if seed is not None:
        files["header.spice"] = sample_header(header, seed)
        header = Path(folder) / name / "header.spice"
    timing = []
    if timed:
        timing = [
            "let enabled = v(ENP) + v(ENN)",
            f"foreach k {' '.join(str(cycle) for cycle in timed)}",
            "  let latched = tl$k",
            "  meas tran te$k when enabled=$&half rise=1 td=$&latched",
            "end",
        ]
    values = dict(schedule.values(), HEADER=header, NETLIST=netlist, ROOT=root, STEP=step, TIMING="\n".join(timing))
    count = len(schedule.cycles)
    names = [f"{kind}{cycle}" for cycle in range(1, count + 1) for kind in ("tl", "u", "x", "d")]
    names += [f"te{cycle}" for cycle in timed]
    text = render(root / "benches/model/comparator.sp", values)
    figures, times[name] = simulate(folder, name, text, names, files)
    vdd = supply(files.get("header.spice") or Path(header).read_text())
    cycles = []
    for cycle in range(1, count + 1):
        level = figures[f"d{cycle}"]
        decision = 0 if 0.2 * vdd < level < 0.8 * vdd else (1 if level > vdd / 2 else -1)
        cycles.append({"u": figures[f"u{cycle}"], "x": figures[f"x{cycle}"], "decision": decision})
        if cycle in timed:
            cycles[-1]["delay_ns"] = (figures[f"te{cycle}"] - figures[f"tl{cycle}"]) * 1e9
    return cycles


def supply(header_text):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header_text, re.M | re.I)
    if len(found) != 1:
        raise SimulationError("the header has no single vdd parameter")
    return float(found[0])


def threshold(cycles, label):
    """Middle of the gap between the highest input decided negative and the lowest decided positive."""
    below = [cycle["u"] for cycle in cycles if cycle["decision"] < 0]
    above = [cycle["u"] for cycle in cycles if cycle["decision"] > 0]
    if not below or not above:
        raise SimulationError(f"{label}: every decision had the same sign, the threshold lies beyond the search")
    return (max(below) + min(above)) / 2


def measure_comparator(folder, header, netlist, root, times):
    result = {}

    # OFFSET SAMPLES
    offsets, slopes = [], []
    for seed in SEEDS:
        name = f"comparator_{seed}"
        schedule = Schedule()
        schedule.fixed(0.0)
        for index in range(OFFSET_TESTS):
            schedule.test("a", OFFSET_STEP_V / 2 ** index)
        tests = run_comparator(folder, name, header, netlist, schedule, SEARCH_STEP, root, times, seed)[1:]

        # A near tie can leave DOUT between levels; its search step went either way and only the
        # decided tests bound the threshold.
        offsets.append(threshold(tests, name))
        slopes.append(np.polyfit([cycle["x"] for cycle in tests], [cycle["u"] for cycle in tests], 1)[0])
    result["comparator_offset_v"] = offsets
    gain = float(np.mean(slopes))
    if not 0.02 < gain < 0.3:
        raise SimulationError(f"comparator: gain from X to the comparator input reads {gain:.4f}")

    # DECISION TIMES, NOMINAL
    # A 50 ps step reads the LATCH to enable delay about 30 ps long, 20 ps about 5 ps.
    schedule = Schedule()
    schedule.fixed(0.0)
    schedule.fixed(-PRESET_V / gain)
    for level in DECISION_INPUTS_V:
        schedule.fixed(level / gain)
        schedule.fixed(-level / gain)
    timed = range(3, 3 + 2 * len(DECISION_INPUTS_V))
    cycles = run_comparator(folder, "comparator_decision", header, netlist, schedule, DECISION_STEP, root, times,
                            timed=timed)
    inputs, delays = [], []
    for number, level in enumerate(DECISION_INPUTS_V):
        pair = cycles[2 + 2 * number:4 + 2 * number]
        if [cycle["decision"] for cycle in pair] != [1, -1]:
            raise SimulationError(f"comparator: wrong decisions at {level * 1e3:g} mV: {pair}")
        inputs.append(min(abs(cycle["u"]) for cycle in pair) * 1e3)
        delays.append(max(cycle["delay_ns"] for cycle in pair))
    result["comparator_decision_input_mv"] = inputs
    result["comparator_decision_ns"] = delays

    # HYSTERESIS, NOMINAL
    # Search A always follows a negative decision and search B a positive one.
    schedule = Schedule()
    schedule.fixed(0.0)
    schedule.fixed(-PRESET_V / gain)
    for index in range(HYSTERESIS_TESTS):
        step = HYSTERESIS_STEP_V / gain / 2 ** index
        schedule.test("a", step)
        schedule.fixed(PRESET_V / gain)
        schedule.test("b", step)
        schedule.fixed(-PRESET_V / gain)
    cycles = run_comparator(folder, "comparator_hysteresis", header, netlist, schedule, SEARCH_STEP, root, times)
    searches = {"a": [], "b": []}
    for index, (kind, _) in enumerate(schedule.cycles):
        if kind in searches:
            wanted = -1 if kind == "a" else 1
            if cycles[index - 1]["decision"] != wanted:
                raise SimulationError(f"comparator: cycle {index + 1} of search {kind} followed the wrong decision")
            searches[kind].append(cycles[index])
    after_low = threshold(searches["a"], "comparator search after a negative decision")
    after_high = threshold(searches["b"], "comparator search after a positive decision")
    result["comparator_hysteresis_v"] = after_low - after_high
    return result


# SECOND STAGE

def measure_capacitors(folder, stage, header, netlist, root, times):
    """Nominal Cs and Ci of a parent from the kit's MIM model, each the sum of its units and the mean of both sides."""
    lines = [f"Knisto {stage} capacitors", f".include {header}", f".include {netlist}"]
    readout = []
    for name, units in parent_capacitors(stage, root).items():
        unit_lines, total = capacitor_units(f"x{name}", units)
        lines += unit_lines
        readout += [f"let capacitance = {total}", f'echo "{name}_f = $&capacitance"']
    lines += [".control", "op"] + readout + [".endc", ".end"]
    names = [f"{name}_f" for name in CAPACITOR_NAMES]
    figures, times[f"{stage}_capacitors"] = simulate(folder, f"{stage}_capacitors", "\n".join(lines) + "\n", names)
    return {f"{stage}_cs_f": (figures["xcsp_f"] + figures["xcsn_f"]) / 2,
            f"{stage}_ci_f": (figures["xcip_f"] + figures["xcin_f"]) / 2}


# Phase edges of the second stage at the corner, read from the clock generator bench's circuit:
# clkgen and clkgen2 with their switch loads and the gating that feeds RST and RST2 back.
EDGE_BENCH = "benches/clockgen.sp"
EDGE_CYCLES = (5, 6, 7)         # enabled cycles of that bench whose P1_2 waits for RST2
EDGE_CLOCK_START = 1e-9         # first CLK rise of that bench
EDGE_SPREAD_NS = 0.1
EDGE_PHASES = ("p1", "p1d", "p2", "p2d", "p2l")
EDGE_NETS = ("p1_2", "p1b_2", "p1d_2", "p1db_2", "p2_2", "p2b_2", "p2d_2", "p2db_2")
CLOCKED_WARMUP = 8              # cycles before the fit, for the CMFB's refresh
CLOCKED_FITTED = 32
CLOCKED_INPUT_DELAY_NS = 2.2    # after P1D falls, while the input plates are off the source
CLOCKED_LATCH_DELAY_NS = 0.41   # comparator outputs part this long after P1 falls
CLOCKED_RELEASE_DELAY_NS = 0.44  # and rest again this long after P2D falls
CLOCKED_SOURCE_OHM = 1000       # about the closed-loop output resistance of the driving OTA in its hold phase
CLOCKED_STEP = "20p"
SAMPLE_LEAD_NS = 0.3             # held state read this long before P1 falls, as in the whole run
CLOCKED_SEED = 3

# INT3 and INT4 instances of the clocked runs, in one place for their port lists
PHASE_PORTS = "vcm vbp vbpc vbnc vbn vcmb p1 p1b p1d p1db p2 p2b"
INTEGRATOR_LINES = {
    "int3": "{name} {inp} {inn} cbp cbn {outp} {outn} " + PHASE_PORTS + " 0 vdd vdd 0 int3",
    "int4": "{name} {inp} {inn} {outp} {outn} " + PHASE_PORTS + " p2d p2db 0 vdd vdd 0 int4",
}


def integrator_line(stage, name, inputs, outputs):
    return INTEGRATOR_LINES[stage].format(name=name, inp=inputs[0], inn=inputs[1], outp=outputs[0], outn=outputs[1])


# PHASE EDGES

def edge_deck(header, netlist, root):
    """The clock generator bench's circuit with its waveforms written out instead of its measures."""
    lines = Path(root / EDGE_BENCH).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.split()[:1] and line.split()[0].lower() in (".save", ".control", ".end"):
            break
        body.append(line)
    text = "\n".join(body)
    if not re.search(r"^xdut2 .* clkgen2$", text, re.M) or not re.search(r"^xdut .* clkgen$", text, re.M):
        raise SimulationError(f"{EDGE_BENCH}: expected the instances xdut of clkgen and xdut2 of clkgen2")
    nets = ("vdd_source", "clk") + EDGE_NETS + ("p2l_2",)
    saves = " ".join(f"v({net})" for net in nets)
    stop = EDGE_CLOCK_START + (EDGE_CYCLES[-1] + 2) * CLOCK_PERIOD
    deck = ["Knisto second-stage phase edges", f".include {header}", f".include {netlist}", text, "",
            f".save {saves}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"tran 5p {stop:.6g} 0 {CLOCKED_STEP}", f"wrdata edges.txt {saves}",
            "let points = length(time)", 'echo "points = $&points"', ".endc", ".end"]
    return "\n".join(deck) + "\n", ["time"] + [f"v({net})" for net in nets]


def crossings(time, values, level, rising):
    above = values > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def phase_edges(waves, cycles=EDGE_CYCLES):
    """50 % rise and fall of each second-stage phase in ns from the CLK rise of its cycle, averaged
    over cycles, and the slowest 10-90 % edge of the phases and their complements."""
    time = waves["time"]
    supply = float(np.median(waves["v(vdd_source)"]))
    if not supply > 1.0:
        raise SimulationError(f"phase edges: supply reads {supply} V")
    clock_rises = crossings(time, waves["v(clk)"], supply / 2, True)
    per_cycle = {name: [] for name in EDGE_PHASES}
    for cycle in cycles:
        nominal = EDGE_CLOCK_START + cycle * CLOCK_PERIOD
        near = clock_rises[np.abs(clock_rises - nominal) < 1e-9]
        if near.size != 1:
            raise SimulationError(f"phase edges: {near.size} CLK rises near {nominal * 1e9:.3f} ns")
        start = near[0]
        for name in EDGE_PHASES:
            values = waves[f"v({name}_2)"]
            rises = crossings(time, values, supply / 2, True)
            rises = rises[(rises > start) & (rises < start + CLOCK_PERIOD)]
            if rises.size != 1:
                raise SimulationError(f"phase edges: {name}_2 rises {rises.size} times in cycle {cycle}")
            falls = crossings(time, values, supply / 2, False)
            falls = falls[falls > rises[0]]
            if falls.size == 0 or falls[0] > rises[0] + CLOCK_PERIOD:
                raise SimulationError(f"phase edges: {name}_2 does not fall after its rise in cycle {cycle}")
            per_cycle[name].append(((rises[0] - start) * 1e9, (falls[0] - start) * 1e9))
    result = {}
    for name, pairs in per_cycle.items():
        pairs = np.array(pairs)
        spread = float(np.max(np.ptp(pairs, axis=0)))
        if spread > EDGE_SPREAD_NS:
            raise SimulationError(f"phase edges: {name}_2 moves by {spread * 1e3:.0f} ps from cycle to cycle")
        result[name] = tuple(float(value) for value in pairs.mean(axis=0))

    # slowest edge over the same cycles
    begin = EDGE_CLOCK_START + cycles[0] * CLOCK_PERIOD
    end = EDGE_CLOCK_START + (cycles[-1] + 1) * CLOCK_PERIOD
    slowest = 0.0
    for net in EDGE_NETS:
        values = waves[f"v({net})"]
        for rising in (True, False):
            low = crossings(time, values, 0.1 * supply, rising)
            high = crossings(time, values, 0.9 * supply, rising)
            first, last = (low, high) if rising else (high, low)
            for middle in crossings(time, values, supply / 2, rising):
                if begin <= middle < end:
                    before, after = first[first <= middle], last[last >= middle]
                    if before.size == 0 or after.size == 0:
                        raise SimulationError(f"phase edges: {net} has a partial edge at {middle * 1e9:.3f} ns")
                    slowest = max(slowest, after[0] - before[-1])
    if not 0 < slowest < 1e-9:
        raise SimulationError(f"phase edges: slowest 10-90 % edge reads {slowest * 1e9:.3f} ns")
    result["edge_10_90"] = slowest * 1e9
    return result


def check_phases(phases):
    """The order that the clocked decks rely on; times in ns from CLK rising."""
    period = CLOCK_PERIOD * 1e9
    p1, p1d, p2, p2d = (phases[name] for name in ("p1", "p1d", "p2", "p2d"))
    order = [p1[0] <= p1d[0], p1[1] <= p1d[1], p1d[1] < p2[0], p2[0] <= p2d[0], p2[1] <= p2d[1],
             p2d[1] < p1[0] + period, p1[1] + CLOCKED_LATCH_DELAY_NS < p2d[0],
             p1d[1] + CLOCKED_INPUT_DELAY_NS < p1d[0] + period]
    if not all(order):
        raise SimulationError(f"phase edges out of order: {phases}")


def measure_phases(folder, header, netlist, root, times):
    text, columns = edge_deck(header, netlist, root)
    _, times["phase_edges"] = simulate(folder, "phase_edges", text, ["points"])
    try:
        waves = records.read_waves(Path(folder) / "phase_edges" / "edges.txt", columns, min_rows=100)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    phases = phase_edges(waves)
    check_phases(phases)
    return phases


PHASE_KEYS = tuple(f"{name}_2_{edge}_ns" for name in EDGE_PHASES for edge in ("rise", "fall")) + ("phase_edge_10_90_ns",)


def phase_figures(phases):
    result = {}
    for name in EDGE_PHASES:
        result[f"{name}_2_rise_ns"], result[f"{name}_2_fall_ns"] = phases[name]
    result["phase_edge_10_90_ns"] = phases["edge_10_90"]
    return result


# CLOCKED RUNS

def clocked_sequence(stage):
    """Input level X and reference sign Y of each cycle, chosen so the ideal state stays within 0.45 V.

    The levels are drawn from a fixed seed, so the states don't repeat in a short pattern, which
    would leave the leak and the constant term nearly collinear. INT3 follows a first-order loop on
    its own ideal state, INT4 takes each level against the sign of its ideal state."""
    count = CLOCKED_WARMUP + CLOCKED_FITTED
    draws = np.random.default_rng(CLOCKED_SEED).uniform(0.0, 1.0, count)
    inputs, signs, state = [], [], 0.0
    for draw in draws:
        if stage == "int3":
            level = round(0.8 * draw - 0.4, 4)
            sign = 1.0 if state + 0.5 * level >= 0 else -1.0
            state += 0.25 * (level - sign)
        else:
            level = round(0.05 + 0.35 * draw, 4)
            level = -level if state > 0 else level
            sign = 0.0
            state += 0.5 * level
        inputs.append(level)
        signs.append(sign)
    return inputs, signs


def _pwl(points):
    return "pwl(" + " ".join(f"{time * 1e-9:.6g} {level}" for time, level in points) + ")"


def clocked_phase(name, count, phases, high="{vdd}", low=0):
    """A phase with the corner's edges; every phase starts high so that the operating point ties
    the OTA inputs to VCM, and P2, P2D and P2L leave that start 0.2 ns in."""
    half = phases["edge_10_90"] / 0.8 / 2
    period = CLOCK_PERIOD * 1e9
    rise, fall = phases[name]
    points = [(0, high)]
    first = 0
    if name in ("p2", "p2d", "p2l"):
        points += [(0.2 - half, high), (0.2 + half, low)]
    else:
        points += [(fall - half, high), (fall + half, low)]
        first = 1
    for cycle in range(first, count):
        start = cycle * period
        points += [(start + rise - half, low), (start + rise + half, high),
                   (start + fall - half, high), (start + fall + half, low)]
    return _pwl(points)


def clocked_levels(values, change_ns, edge_ns=0.2):
    """A level per cycle, changing at change_ns of the cycle before."""
    period = CLOCK_PERIOD * 1e9
    points = [(0, values[0])]
    for cycle in range(1, len(values)):
        time = (cycle - 1) * period + change_ns
        points += [(time, values[cycle - 1]), (time + edge_ns, values[cycle])]
    return points


def clocked_deck(stage, header, netlist, root, phases):
    """INT3 or INT4 with its switches, clocked with the corner's phase edges and loaded as in stage2.

    INT3 drives INT4's sampling switches and Cs4 and the summing array's I3 plates, INT4 the
    array's I4 plates. In the INT4 run a source through CLOCKED_SOURCE_OHM stands in for INT3."""
    inputs, signs = clocked_sequence(stage)
    if stage == "int4":
        # signs that only toggle the DAC enables, so the array's reset runs as in the circuit
        signs = [1.0 if cycle % 2 else -1.0 for cycle in range(len(inputs))]
    count = len(inputs)
    period = CLOCK_PERIOD * 1e9
    stop = count * period
    lines = [f"Knisto {stage} clocked with its own switches and loads", f".include {header}", f".include {netlist}",
             f".include {root / SECOND_STAGES['int3']['parent']}", f".include {root / SECOND_STAGES['int4']['parent']}",
             "", ".param vcm={vdd/2}", "",
             "* SUPPLY, REFERENCES AND BIAS",
             "vdd vdd 0 {vdd}", "vcm vcms 0 {vcm}", "rcm vcms vcm 20",
             "vrp refps 0 {vcm+0.5}", "rrp refps refp 20", "vrn refns 0 {vcm-0.5}", "rrn refns refn 20",
             "ibias 0 ibias 10u", "rbias ibias 0 10meg",
             "xbias ibias nbp nbpc nbnc nbn ncmb vdd 0 bias                 ; IBIAS diode, as in the circuit",
             "xbias2 ibias vdd vbp vbpc vbnc vbn vcmb vdd 0 bias2", "", "* PHASES"]
    for name in ("p1", "p1d", "p2", "p2d"):
        lines.append(f"v{name} {name} 0 {clocked_phase(name, count, phases)}")
        lines.append(f"v{name}b {name}b 0 {clocked_phase(name, count, phases, high=0, low='{vdd}')}")
    lines.append(f"vp2l p2l 0 {clocked_phase('p2l', count, phases)}")

    # Input around VCM through the driving OTA's output resistance
    source = ("xp", "xn") if stage == "int3" else ("i3p", "i3n")
    points = clocked_levels(inputs, phases["p1d"][1] + CLOCKED_INPUT_DELAY_NS)
    lines += ["", "* INPUT",
              "vxp xps 0 " + _pwl([(time, f"{{vcm+{level / 2:.6g}}}") for time, level in points]),
              "vxn xns 0 " + _pwl([(time, f"{{vcm-{level / 2:.6g}}}") for time, level in points]),
              f"rxp xps {source[0]} {CLOCKED_SOURCE_OHM}", f"rxn xns {source[1]} {CLOCKED_SOURCE_OHM}",
              f"cxp {source[0]} 0 10f", f"cxn {source[1]} 0 10f", ""]

    # The comparator outputs rest high and one falls with the decision; OUTN low is a positive bit.
    begin = phases["p1"][1] + CLOCKED_LATCH_DELAY_NS
    end = phases["p2d"][1] + CLOCKED_RELEASE_DELAY_NS
    rows = {"outp": [(0, "{vdd}")], "outn": [(0, "{vdd}")]}
    for cycle, sign in enumerate(signs):
        low = "outn" if sign > 0 else "outp"
        start = cycle * period
        rows[low] += [(start + begin, "{vdd}"), (start + begin + 0.1, 0),
                      (start + end, 0), (start + end + 0.1, "{vdd}")]
    lines += ["* REFERENCE SIGNS"] + [f"v{name} {name} 0 {_pwl(points)}" for name, points in rows.items()]
    lines += ["xdac outp outn p2d refp refn cbp cbn enp enn vdd 0 dac", "cwcbp cbp 0 5f", "cwcbn cbn 0 5f", ""]

    lines.append("* INTEGRATORS")
    if stage == "int3":
        lines.append(integrator_line("int3", "xdut", ("xp", "xn"), ("i3p", "i3n")))
        lines.append(integrator_line("int4", "xload", ("i3p", "i3n"), ("i4p", "i4n")))
        plates = "xp xn"
    else:
        lines.append(integrator_line("int4", "xdut", ("i3p", "i3n"), ("i4p", "i4n")))
        plates = "vcm vcm"
    lines += ["cwi3p i3p 0 10f", "cwi3n i3n 0 10f", "cwi4p i4p 0 5f", "cwi4n i4n 0 5f", "",
              "* SUMMING ARRAY",
              f"xsum enp enn p2l p1 p1b vcm {plates} i3p i3n i4p i4n pxp pxn pap pan pbp pbn sp sn rst vdd 0 ffsum",
              "xcap sp sn pxp pxn pap pan pbp pbn 0 ffcap2"]

    # Read where the next stage samples, just before P1's falling edge (at most 0.25 ns from 10 to
    # 90 %) starts to open the top plates. Once they open, the output carries their kick (about
    # 12 % of a step on I3 at tt by P1D's fall).
    output = "i3" if stage == "int3" else "i4"
    held = phases["p1"][1] - SAMPLE_LEAD_NS
    lines += ["", ".options klu", "", ".control", f"tran 10p {stop * 1e-9:.6g} 0 {CLOCKED_STEP}",
              f"let differential = v({output}p) - v({output}n)", f"let common = v({output}p) + v({output}n)"]
    for cycle in range(count):
        time = (cycle * period + held) * 1e-9
        lines.append(f"meas tran held{cycle} find differential at={time:.6g}")
        lines.append(f"meas tran cm{cycle} find common at={time:.6g}")
    lines += ["meas tran vcm_held avg v(vcm) from=0 to=1n", ".endc", ".end"]
    names = [f"held{cycle}" for cycle in range(count)] + [f"cm{cycle}" for cycle in range(count)] + ["vcm_held"]
    return "\n".join(lines) + "\n", names, inputs, signs


def fit_cycles(states, inputs, signs=None, carry=False):
    """I[n+1] = (1 - leak) I[n] + gain X[n] - ref_gain Y[n] + constant, by least squares.

    With carry, the previous cycle's X (and Y) enter too, as carry and ref_carry, so that a step
    that finishes settling one cycle late is not read as a leak. Returns gain, ref_gain (None
    without signs), leak, constant, carry, ref_carry (None where not fitted) and the residual RMS."""
    states, inputs = np.asarray(states, float), np.asarray(inputs, float)
    if signs is not None:
        signs = np.asarray(signs, float)
        if signs.shape != states.shape or not np.all(np.abs(signs) == 1):
            raise ValueError("the reference signs must be +1 or -1, one a cycle")
    if states.ndim != 1 or inputs.shape != states.shape or states.size < 10:
        raise ValueError("states and inputs differ in length or are too short")
    if not (np.all(np.isfinite(states)) and np.all(np.isfinite(inputs))):
        raise ValueError("a state or an input is not a number")

    # Rows n from 1 when the previous cycle enters, so every fit has the same rows.
    rows = slice(1 if carry else 0, states.size - 1)
    names = ["hold", "gain"]
    columns = [states[rows], inputs[rows]]
    if signs is not None:
        names.append("ref_gain")
        columns.append(-signs[rows])
    if carry:
        previous = slice(0, states.size - 2)
        names.append("carry")
        columns.append(inputs[previous])
        if signs is not None:
            names.append("ref_carry")
            columns.append(-signs[previous])
    design = np.column_stack(columns + [np.ones(len(columns[0]))])
    target = states[rows.start + 1:]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the cycles don't separate the coefficients")
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    fitted = dict(zip(names, (float(value) for value in coefficients)))
    residual = target - design @ coefficients
    return {"gain": fitted["gain"], "ref_gain": fitted.get("ref_gain"), "leak": 1 - fitted["hold"],
            "constant": float(coefficients[-1]), "carry": fitted.get("carry"), "ref_carry": fitted.get("ref_carry"),
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def measure_clocked(folder, stage, header, netlist, root, times, phases):
    """Per-cycle gains and leak of INT3 or INT4 with its switches, phases, CMFB and loads, clocked,
    read just before P1 falls."""
    text, names, inputs, signs = clocked_deck(stage, header, netlist, root, phases)
    figures, times[f"{stage}_clocked"] = simulate(folder, f"{stage}_clocked", text, names)
    count = len(inputs)
    held = np.array([figures[f"held{cycle}"] for cycle in range(count)])
    common = np.array([figures[f"cm{cycle}"] for cycle in range(count)]) / 2 - figures["vcm_held"]
    fitted = slice(CLOCKED_WARMUP, count)
    if np.max(np.abs(common[fitted])) > 0.05:
        raise SimulationError(f"{stage}: held common mode up to {np.max(np.abs(common[fitted])) * 1e3:.0f} mV from VCM")
    fit = fit_cycles(held[fitted], np.array(inputs)[fitted], np.array(signs)[fitted] if stage == "int3" else None,
                     carry=True)
    result = {f"{stage}_cycle_gain": fit["gain"], f"{stage}_cycle_leak": fit["leak"],
              f"{stage}_cycle_carry": fit["carry"], f"{stage}_cycle_offset_v": fit["constant"],
              f"{stage}_cycle_residual_v": fit["residual_rms"]}
    if stage == "int3":
        result["int3_cycle_ref_gain"] = fit["ref_gain"]
    return result


def measure_second_stage(folder, header, netlist, root):
    """Gain curves, loop gain, P2 step errors, capacitors and clocked per-cycle coefficients of INT3
    and INT4 at the header's corner."""
    folder, root = Path(folder), Path(root)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    times, result = {}, {}
    phases = measure_phases(folder, header, netlist, root, times)
    result.update(phase_figures(phases))
    for stage in SECOND_STAGES:
        values, vstep = stage_decks(stage, header, netlist, root)
        result.update(measure_loop(folder, stage, values, vstep, root, times))
        result.update(measure_gain(folder, stage, values, root, times))
        result.update(measure_capacitors(folder, stage, header, netlist, root, times))
        result.update(measure_clocked(folder, stage, header, netlist, root, times, phases))
    return result, times


# ALL BLOCKS

def measure(folder, header, netlist, root):
    """Block parameters of the model at the header's corner, from decks run in folder.

    Signs that the keys leave open: {stage}_offset_v is the differential input (INP - INN) at
    which the OTA's differential output is zero. comparator_offset_v is the held input (SP - SN)
    at which the decision turns positive, and comparator_hysteresis_v is that threshold after a
    negative decision less the one after a positive decision. Each {stage}_step_out_v step takes
    the output from +V/2 to -V/2.
    """
    folder, root = Path(folder), Path(root)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    times = {}
    result = {"comparator_extracted": check_extracted(netlist)}
    for stage in STAGES:
        values, vstep = stage_decks(stage, header, netlist, root)
        result.update(measure_loop(folder, stage, values, vstep, root, times))
        result.update(measure_gain(folder, stage, values, root, times))
        result.update(measure_noise(folder, stage, values, root, times))
    result.update(measure_samples(folder, header, netlist, root, times))
    result.update(measure_comparator(folder, header, netlist, root, times))
    with open(folder / "cpu_times.txt", "w") as output:
        for name, seconds in times.items():
            output.write(f"{name} = {seconds:.2f}\n")
    return result


def summary(result):
    figures = {key: value for key, value in result.items() if isinstance(value, float)}
    for name, value in zip(("c2", "c3"), result.get("int1_transfer_error", ())):
        figures[f"int1_transfer_{name}"] = value
    for stage in STAGES:
        figures[f"{stage}_step_error_last_max"] = max(abs(row[-1]) for row in result[f"{stage}_step_error"])
        figures[f"{stage}_offset_rms_v"] = float(np.sqrt(np.mean(np.square(result[f"{stage}_offset_v"]))))
        inband = noise.inband_v2(result[f"{stage}_noise_thermal_v2"], result[f"{stage}_noise_flicker_v2"], SAMPLE_RATE)
        figures[f"{stage}_noise_dbfs"] = 10 * math.log10(inband / FULL_SCALE_POWER)
    figures["comparator_offset_rms_v"] = float(np.sqrt(np.mean(np.square(result["comparator_offset_v"]))))
    figures["comparator_decision_max_ns"] = max(result["comparator_decision_ns"])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    from model import transfer
    result = measure(folder / "blocks", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root)
    result.update(transfer.measure(folder / "blocks", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                   root, transfer.STEP))
    (folder / "blocks.json").write_text(json.dumps(result, indent=1))
    for key, value in summary(result).items():
        print(f"{key} = {value:.6g}")
    total = 0.0
    for line in (folder / "blocks" / "cpu_times.txt").read_text().splitlines():
        name, seconds = line.split(" = ")
        print(f"cpu_{name}_s = {seconds}")
        total += float(seconds)
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
