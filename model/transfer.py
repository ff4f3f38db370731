"""INT1's charge transfer in the whole first stage on a staircase input, fitted cycle by cycle, and its harmonics."""
import math
import re
from pathlib import Path

import numpy as np

from model import blocks, records

# The staircase holds one level of a -6 dBFS sine a cycle. 0.0271 cycles a sample is no ratio of
# small integers, so the levels don't repeat in a short pattern and the loop's states stay apart
# from the input.
AMPLITUDE_V = 0.5
TONE = 0.0271
PHASE = 0.3
WARMUP = 24                     # bias, CMFB and loop settle before the fit
FITTED = 128
STEP = "50p"                    # largest time step, as the model bench's DC-input run takes it
CHANGE_NS = 3.0                 # after CLK falls, while the input switches are open
EDGE_NS = 0.2
FLOOR_DBC = -200.0              # reported for a harmonic whose coefficient is exactly zero
HOLD_MARGIN_S = 50e-12          # I1 read this long before CLK ends P1, as the dc bench reads it
SAVED = ("dout", "xdut.i1p", "xdut.i1n", "xdut.xint1.inp", "xdut.xint1.inn")

# Columns of the fit, as I1[n+1] on these terms of cycle n, with y the decision and p the one before.
# The last six are the charge error that depends on the input. Their in-band sums carry into the
# model, since in band both decisions are the input itself (STF = 1, full scale the reference), so
# x y and x p add to x^2, and x^2 y and x^2 p to x^3. The decision before and OTA1's curvature in I1
# are fitted so that they don't bias the error, but the model takes neither. The first is a linear
# DAC memory, and the second is in its gain curve.
COLUMNS = ("hold", "gain", "reference", "constant", "previous_bit", "i1_2", "i1_3", "i1_bit",
           "x2", "x3", "xy", "x2y", "xp", "x2p")
SQUARE_TERMS = ("x2", "xy", "xp")
CUBE_TERMS = ("x3", "x2y", "x2p")


# DECK

def levels(count=WARMUP + FITTED):
    """Differential input of each cycle, volts."""
    return AMPLITUDE_V * np.sin(2 * np.pi * TONE * np.arange(count) + PHASE)


def source(values, sign, tstart_s, period_s, ramp_s):
    """PWL of one input pin, VCM plus sign times half of each level. It ramps with the supply to
    the first level, and each later level starts CHANGE_NS after CLK falls in the cycle before."""
    pin = lambda level: f"{{vcm{sign * level / 2:+.7f}}}"
    points = ["0 0", f"{ramp_s:.6g} {pin(values[0])}"]
    for cycle in range(1, len(values)):
        change = tstart_s + (cycle - 1) * period_s + period_s / 2 + CHANGE_NS * 1e-9
        points += [f"{change:.7e} {pin(values[cycle - 1])}", f"{change + EDGE_NS * 1e-9:.7e} {pin(values[cycle])}"]
    return "pwl(" + " ".join(points) + ")"


def replace_one(lines, pattern, text, what):
    found = [index for index, line in enumerate(lines) if re.match(pattern, line, re.IGNORECASE)]
    if len(found) != 1:
        raise blocks.SimulationError(f"benches/dc.sp has {len(found)} lines of {what}, expected one")
    lines[found[0]] = text


def timing(lines):
    """tstart, period and tramp of the dc deck, in seconds."""
    found = dict(re.findall(r"^\.param\s+(tstart|period|tramp)\s*=\s*([0-9.]+)n\s*$", "\n".join(lines), re.M))
    if sorted(found) != ["period", "tramp", "tstart"]:
        raise blocks.SimulationError("benches/dc.sp lacks one of tstart, period and tramp in ns")
    return tuple(float(found[name]) / 1e9 for name in ("tstart", "period", "tramp"))


def deck(header, netlist, root, step, values):
    """benches/dc.sp with the staircase in place of its DC input and as many cycles as levels, and
    the deck's tstart and period."""
    lines = blocks.inline(Path(root) / "benches" / "dc.sp", root)
    tstart, period, ramp = timing(lines)
    replace_one(lines, r"^vip\s", "vip vips 0 " + source(values, 1, tstart, period, ramp), "the positive input")
    replace_one(lines, r"^vin\s", "vin vins 0 " + source(values, -1, tstart, period, ramp), "the negative input")
    replace_one(lines, r"^\.param\s+ncycles\s*=", f".param ncycles={len(values)}", "ncycles")
    replace_one(lines, r"^tran\s", f"tran 20p $&tstop 0 {step}", "the transient")
    replace_one(lines, r"^\.save\s+v\(dout\)", ".save " + " ".join(f"v({name})" for name in SAVED), "the saved nodes")
    replace_one(lines, r"^linearize\s", "linearize " + " ".join(f"v({name})" for name in SAVED), "linearize")
    replace_one(lines, r"^wrdata\s+dc_wave\.txt", "wrdata dc_wave.txt " + " ".join(f"v({name})" for name in SAVED), "the waves")
    lines[0] = "Knisto first stage in GSM mode, one level of a -6 dBFS sine a cycle"
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    return text, tstart, period


# FIT

def fit(states, values, bits, warmup=WARMUP):
    """Least squares of I1[n+1] on COLUMNS, from cycle warmup on.

    Returns the coefficients by name, the in-band charge error at the input as (c2, c3) of
    c2 x^2 + c3 x^3 (each sum of terms over the fitted gain), the standard errors of c2 and c3 and
    the residual RMS in volts."""
    states, values, bits = (np.asarray(array, float) for array in (states, values, bits))
    if not (states.ndim == 1 and states.shape == values.shape == bits.shape):
        raise ValueError("states, levels and bits differ in shape")
    if not (np.all(np.isfinite(states)) and np.all(np.isfinite(values))):
        raise ValueError("a state or a level is not a number")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("the bits must be +1 or -1")
    if not 1 <= warmup or states.size - warmup < 4 * len(COLUMNS):
        raise ValueError(f"{states.size} cycles leave too few after {warmup} to fit {len(COLUMNS)} terms")

    rows = np.arange(warmup, states.size - 1)
    state, level, bit = states[rows], values[rows], bits[rows]
    previous = bits[rows - 1]
    terms = {"hold": state, "gain": level, "reference": -bit, "constant": np.ones(rows.size),
             "previous_bit": previous, "i1_2": state ** 2, "i1_3": state ** 3, "i1_bit": state * bit,
             "x2": level ** 2, "x3": level ** 3, "xy": level * bit, "x2y": level ** 2 * bit,
             "xp": level * previous, "x2p": level ** 2 * previous}
    design = np.column_stack([terms[name] for name in COLUMNS])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the cycles don't separate the terms")
    target = states[rows + 1]
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    coefficients = dict(zip(COLUMNS, (float(value) for value in solution)))
    if not coefficients["gain"] > 0:
        raise ValueError(f"the fitted gain {coefficients['gain']:.4g} is not positive")
    gain = coefficients["gain"]
    residual = float(np.sqrt(np.mean((target - design @ solution) ** 2)))
    covariance = residual ** 2 * np.linalg.inv(design.T @ design)
    sums, spreads = [], []
    for group in (SQUARE_TERMS, CUBE_TERMS):
        picks = np.array([name in group for name in COLUMNS], float)
        sums.append(sum(coefficients[name] for name in group) / gain)
        spreads.append(float(np.sqrt(picks @ covariance @ picks)) / gain)
    return {"coefficients": coefficients, "error": tuple(sums), "spread": tuple(spreads), "residual_v": residual}


def harmonics_dbc(error, amplitude=AMPLITUDE_V):
    """Second and third harmonic of the input-referred error c2 x^2 + c3 x^3, error = (c2, c3),
    for a sine of the amplitude, against the sine."""
    square, cube = error
    second = abs(square) * amplitude / 2
    third = abs(cube) * amplitude ** 2 / 4
    level = lambda ratio: 20 * math.log10(ratio) if ratio > 0 else FLOOR_DBC
    return {"hd2_dbc": max(level(second), FLOOR_DBC), "hd3_dbc": max(level(third), FLOOR_DBC),
            "thd_dbc": max(level(math.hypot(second, third)), FLOOR_DBC)}


# RUN

def cycles(waves, tstart, period, vdd, count):
    """INT1's state and the decision of cycles 1 to count.

    The state is the differential voltage across Ci1, HOLD_MARGIN_S before P1 ends, which holds its
    charge through the hold phase while OTA1 is still settling its output there (by about 1 mV/ns
    at ss_cold). The decision is DOUT as CLK rises, and DOUT between 20 and 80 % of the supply
    fails."""
    time = waves["time"]
    if time[-1] < tstart + count * period:
        raise ValueError("the run ended before the last cycle")
    index = np.arange(1, count + 1)
    held = tstart + (index - 1) * period + period / 2 - HOLD_MARGIN_S
    read = lambda name: np.interp(held, time, waves[f"v({name})"])
    states = read("xdut.i1p") - read("xdut.i1n") + read("xdut.xint1.inp") - read("xdut.xint1.inn")
    level = np.interp(tstart + index * period, time, waves["v(dout)"])
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise ValueError("DOUT between levels as CLK rises")
    return states, np.where(level > vdd / 2, 1.0, -1.0)


def measure(folder, header, netlist, root, step):
    """Figures of INT1's transfer at the header's corner: the input-referred error terms and their
    harmonics at -6 dBFS, from a transient run in folder."""
    folder, root = Path(folder), Path(root)
    values = levels()
    header = Path(header).resolve()
    text, tstart, period = deck(header, Path(netlist).resolve(), root, step, values)
    _, cpu = blocks.simulate(folder, "transfer", text, ["power_mw"], {".spiceinit": blocks.SPICEINIT},
                             faults=blocks.RAMP_FAULT)
    try:
        waves = records.read_waves(folder / "transfer" / "dc_wave.txt", ["time"] + [f"v({name})" for name in SAVED])
        states, bits = cycles(waves, tstart, period, blocks.supply(header.read_text()), len(values))
        result = fit(states, values, bits)
    except ValueError as error:
        raise blocks.SimulationError(f"INT1 transfer: {error}") from None
    figures = {f"int1_transfer_{name}": value for name, value in harmonics_dbc(result["error"]).items()}
    figures["int1_transfer_error"] = list(result["error"])
    figures["int1_transfer_spread"] = list(result["spread"])
    figures["int1_transfer_gain"] = result["coefficients"]["gain"]
    figures["int1_transfer_residual_v"] = result["residual_v"]
    figures["int1_transfer_peak_v"] = float(np.max(np.abs(states[WARMUP:])))
    figures["int1_transfer_cpu_s"] = cpu
    return figures
