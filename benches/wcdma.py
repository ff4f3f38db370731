#!/usr/bin/env python3
"""Whole dual-mode modulator at the corner: GSM cycles, MODE rising, then the cascade at a quarter of the reference."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dc_power                                   # noqa: E402
sys.path.insert(0, ROOT)
from model import blocks, second_stage            # noqa: E402

PERIOD = 15.625e-9
RAMP = 100e-9
START = 300e-9
GSM_CYCLES = 16              # cycles 1 to 16, before MODE rises; the GSM-mode power is taken over them
SETTLE_CYCLES = 40           # cycles 17 to 56, second stage starting
USED_CYCLES = 200            # cycles 57 to 256
CYCLES = GSM_CYCLES + SETTLE_CYCLES + USED_CYCLES
MODE_DELAY = PERIOD / 4      # MODE rises in the P1 half of cycle 17, away from both CLK edges
INPUT_RATIO = 0.25
HOLD_MARGIN = 50e-12
SAMPLING_NET = "xdut.p1_2"   # top plates of Cs3, Cs4 and the second array open as it falls
SAMPLE_LEAD = 300e-12        # read this long before its 50 % fall, before the edge starts to open them
TRANSFER_CONDITION_LIMIT = 100
STARTUP_BAND = 15e-3
STARTUP_MEAN_CYCLES = 100
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# BLOCKS OF THE POWER BREAKDOWN
# As in the GSM DC-input run, the clock figure is the rest of the supply current, with clkgen2,
# both comparators and SR latches in it.
GROUPS = {
    "ota1": ["xstage1.xint1"],
    "ota2": ["xstage1.xint2"],
    "bias": ["xstage1.xbias"],
    "bias2": ["xbias2"],
    "int3": ["xstage2.xint3"],
    "int4": ["xstage2.xint4"],
    "logic": ["xstage1.xdac", "xstage1.xsum", "xstage2.xdac", "xstage2.xsum"],
}
REST = ["xstage1.xclk", "xclk2", "xstage1.xcmp", "xstage1.xlat", "xstage1.xcap",
        "xstage2.xcmp", "xstage2.xlat", "xstage2.xcap"]

STAGE_NETS = {"i1": "xdut.xstage1.i1", "i2": "xdut.i2", "i3": "xdut.xstage2.i3", "i4": "xdut.xstage2.i4"}
LEVEL_NETS = ["dout", "dout2", "en2", "refp", "refn", "vcm", SAMPLING_NET]
POWER_NAMES = ["power_mw", "supply_mw", "references_mw"] + [f"{group}_mw" for group in GROUPS] + ["clock_mw"]


def wave_columns():
    columns = ["time"] + [f"v({net})" for net in LEVEL_NETS]
    for net in STAGE_NETS.values():
        columns += [f"v({net}p)", f"v({net}n)"]
    return columns


# DECK

def deck(header, netlist, step):
    tstop = START + CYCLES * PERIOD + 1e-9
    mode_rise = START + GSM_CYCLES * PERIOD + MODE_DELAY
    windows = {"gsm": (START, START + GSM_CYCLES * PERIOD),
               "wcdma": (START + (GSM_CYCLES + SETTLE_CYCLES) * PERIOD, START + CYCLES * PERIOD)}
    saves = " ".join(column for column in wave_columns() if column != "time")
    lines = f"""Knisto dual-mode modulator, GSM cycles then the cascade at a quarter of the reference
.include {header}
.include {netlist}
.include {ROOT}/cells/int1.spice
.include {ROOT}/cells/int2.spice
.include {ROOT}/cells/int3.spice
.include {ROOT}/cells/int4.spice
.include {ROOT}/cells/stage1.spice
.include {ROOT}/cells/stage2.spice
.include {ROOT}/cells/knisto.spice

.param vcm={{vdd/2}}
.csparam vsupply={{vdd}}

* SUPPLY, REFERENCES AND INPUT
vdd vdds 0 pwl(0 0 {RAMP} {{vdd}})
rdd vdds vddp 0.5
vss vss 0 0
vrp refps 0 pwl(0 0 {RAMP} {{vcm+0.5}})
vrn refns 0 pwl(0 0 {RAMP} {{vcm-0.5}})
vcm vcms 0 pwl(0 0 {RAMP} {{vcm}})
rrp refps refp 20
rrn refns refn 20
rcm vcms vcm 20
vip vips 0 pwl(0 0 {RAMP} {{vcm+0.125}})
vin vins 0 pwl(0 0 {RAMP} {{vcm-0.125}})
rip vips vinp 100
rin vins vinn 100
iib vdds ibias pwl(0 0 {RAMP} 10u)
rib vdds ibias 10meg

* CLOCK
vck1 clkm 0 pwl(0 0 {RAMP} {{vdd}})
vck2 clks clkm pulse(0 {{-vdd}} {START + PERIOD / 2} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rck clks clk 50

* MODE
vmode modes 0 pwl(0 0 {mode_rise} 0 {mode_rise + 100e-12} {{vdd}})
rmode modes mode 1k

* DEVICE UNDER TEST
xdut vddp vss vinp vinn refp refn vcm ibias clk mode dout dout2 en2 knisto
cdout dout 0 100f
cdout2 dout2 0 100f
cen2 en2 0 100f

* STATE LEFT BY A PREVIOUS SESSION
* Ci3 and Ci4 start charged to 0.8 V of opposite signs, the worst state a previous session can
* leave, and the reset must clear it before MODE rises. The plates stand within 0.4 V of 0 V,
* because the supply starts at 0 V and farther out the junctions would conduct.
.ic v(xdut.xstage2.i3p)=0.4 v(xdut.xstage2.i3n)=-0.4 v(xdut.xstage2.xint3.inn)=0 v(xdut.xstage2.xint3.inp)=0
.ic v(xdut.xstage2.i4p)=-0.4 v(xdut.xstage2.i4n)=0.4 v(xdut.xstage2.xint4.inn)=0 v(xdut.xstage2.xint4.inp)=0

* KLU takes about two thirds of Sparse's CPU time here, with the same bits (design notes).
.options klu

.save {saves}
.save i(vdd) i(vrp) i(vrn) i(vcm) v(ibias) v(vdds) v(refps) v(refns) v(vcms) v(vddp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
.include wcdma_power_save.inc
tran 20p {tstop} 0 {step}
shell python3 {ROOT}/benches/cpu_time.py wcdma_cpu.txt
.include wcdma_power_sum.inc
let p_dd = -v(vdds)*i(vdd)
let p_ref = -v(refps)*i(vrp) - v(refns)*i(vrn) - v(vcms)*i(vcm)
let p_ib = 10e-6*(v(vdds) - v(ibias))
"""
    for group in GROUPS:
        extra = " + 10e-6*v(vdds)" if group == "bias" else ""
        lines += f"let p_{group} = v(vddp)*supply_{group}{extra}\n"
    for mode, (begin, end) in windows.items():
        lines += f"\n* POWER, {mode.upper()} CYCLES\n"
        for name in ["dd", "ref", "ib"] + list(GROUPS):
            lines += f"meas tran {mode}_{name} avg p_{name} from={begin} to={end}\n"
        lines += f"let {mode}_power = 1e3*({mode}_dd + {mode}_ref + {mode}_ib)\n"
        lines += f'echo "{mode}_power_mw = $&{mode}_power"\n'
        lines += f"let {mode}_supply = 1e3*{mode}_dd\n"
        lines += f'echo "{mode}_supply_mw = $&{mode}_supply"\n'
        lines += f"let {mode}_references = 1e3*{mode}_ref\n"
        lines += f'echo "{mode}_references_mw = $&{mode}_references"\n'
        blocks = " - ".join(f"{mode}_{group}" for group in GROUPS)
        for group in GROUPS:
            lines += f"let {mode}_{group}_share = 1e3*{mode}_{group}\n"
            lines += f'echo "{mode}_{group}_mw = $&{mode}_{group}_share"\n'
        lines += f"let {mode}_clock = 1e3*({mode}_dd - {blocks})\n"
        lines += f'echo "{mode}_clock_mw = $&{mode}_clock"\n'
    lines += f"""
* SECOND STAGE HELD AT THE END OF THE GSM CYCLES
let i3_held = v(xdut.xstage2.i3p) - v(xdut.xstage2.i3n)
let i4_held = v(xdut.xstage2.i4p) - v(xdut.xstage2.i4n)
meas tran i3_preamble find i3_held at={windows["gsm"][1]}
meas tran i4_preamble find i4_held at={windows["gsm"][1]}
echo "i3_preamble_v = $&i3_preamble"
echo "i4_preamble_v = $&i4_preamble"

* WAVEFORMS
wrdata wcdma_wave.txt {saves}
echo "timing tstart={START} period={PERIOD} ncycles={CYCLES} gsm={GSM_CYCLES} settle={SETTLE_CYCLES} vdd=$&vsupply" > wcdma_timing.txt
.endc
.end
"""
    return lines


def power_includes(folder):
    groups = dc_power.grouped(dc_power.read_cells(dc_power.CELLS), top="knisto", instance="xdut",
                              groups=GROUPS, rest=REST)
    saves, sums = dc_power.include_texts(groups)
    for name, text in (("wcdma_power_save.inc", saves), ("wcdma_power_sum.inc", sums)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def simulate(folder, header, netlist, step):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    power_includes(folder)
    text = deck(header, netlist, step)
    with open(os.path.join(folder, "wcdma.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "wcdma.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "wcdma.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(os.path.join(folder, "wcdma.log")).read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", log_text, re.MULTILINE):
        raise RuntimeError(f"the wcdma transient failed, see {folder}/wcdma.log")
    return log_text


# READERS

def read_timing(path):
    with open(path) as handle:
        fields = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", handle.read()))
    try:
        timing = {key: float(fields[key]) for key in ("tstart", "period", "ncycles", "gsm", "settle", "vdd")}
    except KeyError as missing:
        raise ValueError(f"{path}: no {missing} in the timing line")
    if timing["ncycles"] <= timing["gsm"] + timing["settle"] + STARTUP_MEAN_CYCLES - 1:
        raise ValueError(f"{path}: too few cycles after the start-up")
    return timing


def read_waves(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    wanted = wave_columns()
    columns = {name: index for index, name in enumerate(names)}
    if any(name not in columns for name in wanted) or data.shape[1] != len(names):
        raise ValueError(f"{path}: expected columns {wanted}, found {names}")
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few or non-finite samples")
    if np.any(np.diff(data[:, columns["time"]]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, columns[name]] for name in wanted}


def read_figures(text, names):
    """name = number lines of a log, every one of names present once and finite."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        if name in names:
            if name in found:
                raise ValueError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} = {value} is not a number")
    missing = [name for name in names if name not in found]
    if missing or not all(np.isfinite(list(found.values()))):
        raise ValueError(f"missing or non-finite figures: {missing or 'nan'}")
    return found


# MEASUREMENTS

def bits_at(times, time, level, vdd):
    values = np.interp(times, time, level)
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(undecided):
        raise ValueError(f"an output is between levels at {np.count_nonzero(undecided)} sampling instants")
    return np.where(values > vdd / 2, 1.0, -1.0)


def sampling_instants(time, level, start, period, count, vdd):
    """Time at which the sampling phase falls through mid-supply in each cycle, NaN in a cycle
    where it does not fall."""
    above = level > vdd / 2
    index = np.flatnonzero(above[:-1] & ~above[1:])
    falls = time[index] + (vdd / 2 - level[index]) * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
    owner = np.floor((falls - start) / period).astype(int)
    instants = np.full(count, np.nan)
    for number in range(count):
        mine = falls[owner == number]
        if mine.size > 1:
            raise ValueError(f"the sampling phase falls {mine.size} times in cycle {number + 1}")
        if mine.size == 1:
            instants[number] = mine[0]
    return instants


def cycles(waves, timing):
    """Per-cycle samples, cycle n from 1: bits read as CLK rises at its end, states held at its phase
    ends, and X2, I3 and I4 as INT3, INT4 and the second array sample them, just before P1_2 falls.

    In a cycle without a P1_2 fall (second stage idle) the sampled readings are those at the end
    of P1, and sampled is False."""
    start, period, vdd = timing["tstart"], timing["period"], timing["vdd"]
    count = int(round(timing["ncycles"]))
    time = waves["time"]
    if time[-1] < start + count * period:
        raise ValueError("the run ended before the last cycle")
    index = np.arange(1, count + 1)
    end_p1 = start + (index - 1) * period + period / 2 - HOLD_MARGIN
    end_p2 = start + index * period - HOLD_MARGIN
    instants = sampling_instants(time, waves[f"v({SAMPLING_NET})"], start, period, count, vdd)
    sampled = np.isfinite(instants)
    at_sample = np.where(sampled, instants - SAMPLE_LEAD, end_p1)
    result = {"cycle": index,
              "y1": bits_at(start + index * period, time, waves["v(dout)"], vdd),
              "y2": bits_at(start + index * period, time, waves["v(dout2)"], vdd),
              "running": np.interp(start + (index - 1) * period, time, waves["v(en2)"]) > vdd / 2,
              "reference": np.interp(end_p1, time, waves["v(refp)"] - waves["v(refn)"]),
              "vcm": np.interp(end_p1, time, waves["v(vcm)"])}
    for stage, net in STAGE_NETS.items():
        positive, negative = waves[f"v({net}p)"], waves[f"v({net}n)"]
        for phase, instants in (("p1", end_p1), ("p2", end_p2)):
            result[f"{stage}_{phase}"] = np.interp(instants, time, positive - negative)
            result[f"{stage}_cm_{phase}"] = np.interp(instants, time, (positive + negative) / 2)
    for stage in ("i2", "i3", "i4"):
        net = STAGE_NETS[stage]
        result[f"{stage}_s"] = np.interp(at_sample, time, waves[f"v({net}p)"] - waves[f"v({net}n)"])
    result["sampled"] = sampled
    result["x2"] = result["i2_s"] / np.interp(at_sample, time, waves["v(refp)"] - waves["v(refn)"])
    return result


def require_sampled(samples, mask):
    """The second stage must run and P1_2 fall in every cycle of mask."""
    missing = samples["cycle"][mask & ~(samples["running"] & samples["sampled"])]
    if missing.size:
        raise ValueError(f"the second stage did not run or P1_2 did not fall in cycles {list(missing[:5])}")


def mean_error_pct(bits, inputs):
    if len(bits) != len(inputs) or len(bits) == 0:
        raise ValueError("bits and inputs differ in length or are empty")
    return 100 * abs(np.mean(bits) - np.mean(inputs))


def held_peak(*held):
    return float(max(np.max(np.abs(values)) for values in held))


def continuous_peak(waves, net, begin):
    running = waves["time"] >= begin
    return float(np.max(np.abs(waves[f"v({net}p)"][running] - waves[f"v({net}n)"][running])))


def settled_from(levels, band=STARTUP_BAND, mean_count=STARTUP_MEAN_CYCLES):
    """First index from which every level stays within band of the mean of its last mean_count entries.

    levels holds one row per signal and one column per sample. None when the last mean_count samples
    themselves leave the band, since the reference then never settled."""
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    if levels.shape[1] < mean_count or not np.all(np.isfinite(levels)):
        raise ValueError("too few or non-finite common-mode samples")
    outside = np.abs(levels - levels[:, -mean_count:].mean(axis=1, keepdims=True)) > band
    late = np.flatnonzero(outside.any(axis=0))
    first = 0 if late.size == 0 else int(late[-1]) + 1
    return first if first <= levels.shape[1] - mean_count else None


def startup_cycles(samples, mode_cycle):
    """Cycles from the cycle in which MODE rises until both common modes have settled at both phase ends."""
    used = samples["cycle"] >= mode_cycle
    rows = []
    for stage in ("i3", "i4"):
        # Phase ends interleaved in time order: P1 end, then P2 end of each cycle.
        rows.append(np.column_stack([samples[f"{stage}_cm_p1"][used], samples[f"{stage}_cm_p2"][used]]).ravel())
    first = settled_from(rows, mean_count=2 * STARTUP_MEAN_CYCLES)
    if first is None:
        return None
    return first // 2


def cm_offset_mv(samples, stage):
    last = slice(-STARTUP_MEAN_CYCLES, None)
    held = np.concatenate([samples[f"{stage}_cm_p1"][last], samples[f"{stage}_cm_p2"][last]])
    return 1e3 * (held.mean() - samples["vcm"][last].mean())


def blackman_harris(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / (length - 1)
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def windowed_dc_error_pct(word, target):
    word = np.asarray(word, dtype=float)
    if word.size < 4 or not np.all(np.isfinite(word)):
        raise ValueError("too few or non-finite words")
    window = blackman_harris(word.size)
    return 100 * abs(np.sum(window * word) / np.sum(window) - target)


def cascade(y1, y2):
    """Y[n] = Y1[n-2] + 4 (Y2[n] - 2 Y2[n-1] + Y2[n-2]), from the third entry on."""
    y1, y2 = np.asarray(y1, dtype=float), np.asarray(y2, dtype=float)
    if y1.shape != y2.shape or y1.size < 3:
        raise ValueError("the bitstreams differ in length or are too short")
    return y1[:-2] + 4 * (y2[2:] - 2 * y2[1:-1] + y2[:-2])


def interstage_fit(x2, y1, x):
    """Least-squares gain of 4 (X2[n] - 2 X2[n-1] + X2[n-2]) against X[n-2] - Y1[n-2], with a constant.

    The three records run over the same cycles, the first two of which only feed the differences.
    Returns the gain, the constant and the residual RMS."""
    x2, y1 = np.asarray(x2, dtype=float), np.asarray(y1, dtype=float)
    x = np.broadcast_to(np.asarray(x, dtype=float), x2.shape)
    if x2.ndim != 1 or y1.shape != x2.shape or x2.size < 10:
        raise ValueError("X2 and Y1 differ in length or are too short")
    if not (np.all(np.isfinite(x2)) and np.all(np.isfinite(x))):
        raise ValueError("X2 or X holds a value that is not a number")
    if not np.all(np.abs(y1) == 1):
        raise ValueError("Y1 holds values other than +1 and -1")
    target = 4 * (x2[2:] - 2 * x2[1:-1] + x2[:-2])
    error = x[:-2] - y1[:-2]
    if np.ptp(error) == 0:
        raise ValueError("X - Y1 is constant, so the gain can't be fitted")
    design = np.column_stack([error, np.ones_like(error)])
    (gain, constant), *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ (gain, constant)
    return float(gain), float(constant), float(np.sqrt(np.mean(residual ** 2)))


def transfer_fit(i3, x2, y2):
    """INT3's step I3[n+1] - I3[n] fitted on X2[n-1], X2[n], X2[n+1], Y2[n-1] and Y2[n] with a constant.

    b3 is the X2[n] coefficient and a3 minus the Y2[n] coefficient, so that the ideal second stage
    reads 0.25 for both and 0 for the neighbours. The fit fails when the cycles don't separate the
    five regressors: rank below six, or a condition number above TRANSFER_CONDITION_LIMIT with
    every column scaled to unit length."""
    i3, x2, y2 = (np.asarray(values, dtype=float) for values in (i3, x2, y2))
    if i3.ndim != 1 or x2.shape != i3.shape or y2.shape != i3.shape or i3.size < 12:
        raise ValueError("I3, X2 and Y2 differ in length or are too short")
    if not (np.all(np.isfinite(i3)) and np.all(np.isfinite(x2))):
        raise ValueError("I3 or X2 holds a value that is not a number")
    if not np.all(np.abs(y2) == 1):
        raise ValueError("Y2 holds values other than +1 and -1")
    rows = np.arange(1, i3.size - 1)
    design = np.column_stack([x2[rows - 1], x2[rows], x2[rows + 1], y2[rows - 1], y2[rows], np.ones(rows.size)])
    target = i3[rows + 1] - i3[rows]
    rank = int(np.linalg.matrix_rank(design))
    lengths = np.linalg.norm(design, axis=0)
    condition = float(np.linalg.cond(design / lengths)) if np.all(lengths > 0) else np.inf
    if rank < design.shape[1] or not condition <= TRANSFER_CONDITION_LIMIT:
        raise ValueError(f"the cycles don't separate X2[n-1], X2[n], X2[n+1], Y2[n-1] and Y2[n]: "
                         f"rank {rank} of 6, condition number {condition:.3g}")
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    x2_before, b3, x2_after, y2_before, y2_now, constant = (float(value) for value in coefficients)
    residual = target - design @ coefficients
    return {"b3": b3, "a3": -y2_now, "x2_before": x2_before, "x2_after": x2_after, "y2_before": -y2_before,
            "constant": constant, "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
            "rank": rank, "condition": condition}


def interstage_figures(x2, y1, y2, i3, x):
    """Interstage transfer error 100 |1 - G1 b3 / a3| and its parts.

    G1 is the interstage fit of X2 against the first stage's error, b3 / a3 the second stage's
    in-band signal transfer from the transfer fit of INT3. Both read X2 just before P1_2 falls. X2 and Y1
    run from two cycles before I3 and Y2, for the G1 fit's differences. The neighbours are the
    X2[n-1] and X2[n+1] coefficients against b3 and the Y2[n-1] coefficient against a3, in %."""
    gain, _, residual = interstage_fit(x2, y1, x)
    transfer = transfer_fit(i3, np.asarray(x2)[2:], y2)
    b3, a3 = transfer["b3"], transfer["a3"]
    if b3 == 0 or a3 == 0:
        raise ValueError(f"the transfer fit reads b3 = {b3:.3g} and a3 = {a3:.3g}, so the ratio has no value")
    result = {"interstage_gain": gain, "interstage_residual_rms": residual,
              "stage2_b3": b3, "stage2_a3": a3, "stage2_b3_over_a3": b3 / a3,
              "stage2_x2_before_pct": 100 * abs(transfer["x2_before"] / b3),
              "stage2_x2_after_pct": 100 * abs(transfer["x2_after"] / b3),
              "stage2_y2_before_pct": 100 * abs(transfer["y2_before"] / a3),
              "stage2_transfer_residual_v": transfer["residual_rms"],
              "stage2_transfer_rank": transfer["rank"], "stage2_transfer_condition": transfer["condition"],
              "interstage_transfer_error_pct": 100 * abs(1 - gain * b3 / a3)}
    result["interstage_neighbour_max_pct"] = max(result[f"stage2_{name}_pct"]
                                                 for name in ("x2_before", "x2_after", "y2_before"))
    return result


CYCLE_COLUMNS = ["cycle", "x2", "i3_s", "i4_s", "y1", "y2"]


def write_cycles(path, samples):
    names = CYCLE_COLUMNS
    table = np.column_stack([samples[name] for name in names])
    np.savetxt(path, table, fmt=["%d", "%.7e", "%.7e", "%.7e", "%d", "%d"], header=" ".join(names))


def read_cycles(path):
    with open(path) as handle:
        names = handle.readline().lstrip("#").split()
        table = np.loadtxt(handle, ndmin=2)
    if names != CYCLE_COLUMNS or table.shape[1] != len(names):
        raise ValueError(f"{path}: unexpected columns {names}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return {name: table[:, index] for index, name in enumerate(names)}


def figures(samples, waves, timing):
    gsm, settle = int(timing["gsm"]), int(timing["settle"])
    cycle = samples["cycle"]
    used = cycle > gsm + settle
    running = samples["running"] & (cycle > gsm)
    gsm_part = cycle <= gsm
    require_sampled(samples, used)
    result = {"stage2_mean_error_pct": mean_error_pct(samples["y2"][used], samples["x2"][used])}

    # The swings count from the first cycle that the second stage runs, CLK rising with EN2 high.
    first_run = timing["tstart"] + (cycle[running][0] - 1) * timing["period"]
    for stage, name in (("i3", "int3"), ("i4", "int4")):
        result[f"{name}_peak_v"] = held_peak(samples[f"{stage}_p1"][running], samples[f"{stage}_p2"][running])
        result[f"{name}_max_v"] = continuous_peak(waves, STAGE_NETS[stage], first_run)
    result["first_stage2_cycle"] = cycle[running][0]

    startup = startup_cycles(samples, gsm + 1)
    if startup is not None:
        result["startup_cycles"] = startup
    result["int3_cm_offset_mv"] = cm_offset_mv(samples, "i3")
    result["int4_cm_offset_mv"] = cm_offset_mv(samples, "i4")

    # The word needs Y1 and Y2 two cycles back, so the window's first word uses cycles 79 and 80.
    # Cancellation leaves the first stage's own gain and offset error in the word, so its mean
    # reads that static error and nothing of the second stage.
    window = np.flatnonzero(used)
    lead = slice(window[0] - 2, window[-1] + 1)
    result["stage1_static_error_pct"] = windowed_dc_error_pct(cascade(samples["y1"][lead], samples["y2"][lead]),
                                                              INPUT_RATIO)
    result["stage1_dc_error_pct"] = windowed_dc_error_pct(samples["y1"][lead][:-2], INPUT_RATIO)

    # INTERSTAGE TRANSFER
    # G1 b3 / a3 is the first stage's scaled error as it reaches Y2's in-band signal, so it is 1
    # when INT3 samples I2 with the delay that the cancellation logic assumes, with the right
    # sign and gain, and its DAC takes the same cycle's Y2. All are read just before P1_2 falls.
    result.update(interstage_figures(samples["x2"][lead], samples["y1"][lead], samples["y2"][used],
                                     samples["i3_s"][used], INPUT_RATIO))

    for part, mask in (("gsm", gsm_part), ("wcdma", used)):
        result[f"stage1_mean_error_pct_{part}"] = mean_error_pct(samples["y1"][mask], np.full(np.count_nonzero(mask), INPUT_RATIO))
        result[f"int1_peak_v_{part}"] = held_peak(samples["i1_p1"][mask], samples["i1_p2"][mask])
        result[f"int2_peak_v_{part}"] = held_peak(samples["i2_p1"][mask], samples["i2_p2"][mask])
    return result


BLOCK_CYCLE_KEYS = ("int3_cycle_gain", "int3_cycle_ref_gain", "int3_cycle_leak", "int3_cycle_carry",
                    "int4_cycle_gain", "int4_cycle_leak", "int4_cycle_carry")


def stage2_fit(samples, used):
    """Per-cycle coefficients of INT3 and INT4 fitted over the used cycles, read just before P1_2 falls as
    the clocked block runs are, named as the block keys with run_ in front."""
    require_sampled(samples, used)
    x2, y2 = samples["x2"][used], samples["y2"][used]
    i3, i4 = samples["i3_s"][used], samples["i4_s"][used]
    third = blocks.fit_cycles(i3, x2, y2, carry=True)
    fourth = blocks.fit_cycles(i4, i3, carry=True)
    return {"run_int3_cycle_gain": third["gain"], "run_int3_cycle_ref_gain": third["ref_gain"],
            "run_int3_cycle_leak": third["leak"], "run_int3_cycle_carry": third["carry"],
            "run_int3_cycle_residual_v": third["residual_rms"],
            "run_int4_cycle_gain": fourth["gain"], "run_int4_cycle_leak": fourth["leak"],
            "run_int4_cycle_carry": fourth["carry"], "run_int4_cycle_residual_v": fourth["residual_rms"]}


def block_error_pct(block, run):
    """Larger of 100 |block / run - 1| over INT3's and INT4's gains."""
    errors = {}
    for stage in ("int3", "int4"):
        measured, fitted = block[f"{stage}_cycle_gain"], run[f"run_{stage}_cycle_gain"]
        if not (np.isfinite(measured) and np.isfinite(fitted)) or fitted == 0:
            raise ValueError(f"{stage}: block gain {measured} against run gain {fitted}")
        errors[f"stage2_block_{stage}_error_pct"] = 100 * abs(measured / fitted - 1)
    errors["stage2_block_error_pct"] = max(errors.values())
    return errors


def cpu_seconds(path):
    match = re.fullmatch(r"cpu_s = ([0-9.]+)\s*", open(path).read())
    if not match:
        raise ValueError(f"{path}: no CPU time")
    return float(match.group(1))


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", required=True, help="largest time step of the transient, as ngspice reads it")
    step = parser.parse_args().step
    if not re.fullmatch(r"[0-9.]+p", step):
        raise ValueError(f"step {step!r} is not a time in ps")
    run_folder, header, netlist = environment()
    folder = os.path.join(run_folder, "wcdma")
    log = simulate(folder, header, netlist, step)
    timing = read_timing(os.path.join(folder, "wcdma_timing.txt"))
    waves = read_waves(os.path.join(folder, "wcdma_wave.txt"))
    samples = cycles(waves, timing)
    write_cycles(os.path.join(folder, "wcdma_cycles.txt"), samples)
    result = figures(samples, waves, timing)
    power = read_figures(log, [f"{mode}_{name}" for mode in ("gsm", "wcdma") for name in POWER_NAMES])
    held = read_figures(log, ["i3_preamble_v", "i4_preamble_v"])

    # MODEL AGREEMENT
    # The second stage's block simulations at this corner, then the model from the held states of
    # the 41st cycle after the mode change.
    block_figures, block_times = blocks.measure_second_stage(os.path.join(run_folder, "blocks"), header, netlist, ROOT)
    after_mode = samples["cycle"] > int(timing["gsm"])
    require_sampled(samples, after_mode & samples["running"])
    record = {"x2": samples["x2"][after_mode], "i3": samples["i3_s"][after_mode],
              "i4": samples["i4_s"][after_mode], "y2": samples["y2"][after_mode]}
    result.update(second_stage.figures(record, block_figures))

    # BLOCK RUNS AGAINST THE WHOLE RUN
    run_fit = stage2_fit(samples, samples["cycle"] > int(timing["gsm"]) + int(timing["settle"]))
    for key in BLOCK_CYCLE_KEYS:
        result[f"block_{key}"] = block_figures[key]
        result[f"run_{key}"] = run_fit[f"run_{key}"]
    result.update(run_fit)
    result.update(block_error_pct(block_figures, run_fit))
    for key in blocks.PHASE_KEYS:
        result[key] = block_figures[key]

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for stage in blocks.SECOND_STAGES:
        print(f"{stage}_step_error_last_max = {max(abs(row[-1]) for row in block_figures[f'{stage}_step_error']):.6g}")
        print(f"{stage}_dc_gain_db = {max(block_figures[f'{stage}_gain_db']):.6g}")
    print(f"blocks_cpu_s = {sum(block_times.values()):.1f}")
    for stage in blocks.SECOND_STAGES:
        print(f"{stage}_clocked_cpu_s = {block_times[f'{stage}_clocked']:.1f}")
    print(f"power_gsm_mw = {power['gsm_power_mw']:.4f}")
    print(f"power_wcdma_mw = {power['wcdma_power_mw']:.4f}")
    for mode in ("gsm", "wcdma"):
        for name in POWER_NAMES[1:]:
            print(f"power_{mode}_{name} = {power[f'{mode}_{name}']:.4f}")
    for name, value in held.items():
        print(f"{name} = {value:.4f}")
    print(f"step_limit_ps = {float(step[:-1]):g}")
    print(f"cpu_s = {cpu_seconds(os.path.join(folder, 'wcdma_cpu.txt')):.1f}")
    if "startup_cycles" not in result:
        raise ValueError("the second stage's common modes never settled, so startup_cycles has no value")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"wcdma bench: {error}")
