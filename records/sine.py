#!/usr/bin/env python3
"""Whole first stage on transistors with a -6 dBFS sine near 50 kHz, and the bitstream's harmonics."""
import os
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from model import blocks, records, transfer  # noqa: E402

PERIOD_CYCLES = 1280           # 50 kHz at 64 MHz
SETTLE_CYCLES = 40
TAPS = 255
CYCLES = SETTLE_CYCLES + PERIOD_CYCLES + TAPS
STEP = "100p"
# Half-way frequencies, where the loop puts no tone, give the fit's floor from the shaped noise.
ORDERS = (1.5, 2, 2.5, 3, 3.5, 4, 5)


def deck(header, netlist):
    lines = blocks.inline(ROOT / "benches" / "dc.sp", ROOT)
    for side, sign in (("vip", "+"), ("vin", "-")):
        transfer.replace_one(lines, rf"^{side}\s", f"{side} {side}s 0 sin({{vcm}} {sign}0.25 {{64e6/{PERIOD_CYCLES}}} {{tstart}})",
                             f"the {side} input")
    transfer.replace_one(lines, r"^\.param\s+ncycles\s*=", f".param ncycles={CYCLES}", "ncycles")
    transfer.replace_one(lines, r"^tran\s", f"tran 20p $&tstop 0 {STEP}", "the transient")
    lines[0] = "Knisto first stage in GSM mode, -6 dBFS sine at 50 kHz"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def harmonics_dbc(bits):
    """Each order's tone against the fundamental, fitted with it over one input period of the
    low-passed bitstream after the settling cycles."""
    filtered = np.convolve(bits, signal.firwin(TAPS, 200e3, fs=64e6), mode="valid")
    record = filtered[SETTLE_CYCLES:SETTLE_CYCLES + PERIOD_CYCLES]
    if record.size < PERIOD_CYCLES:
        raise ValueError(f"{bits.size} bits leave less than one input period after the filter")
    phase = 2 * np.pi * (np.arange(record.size) + SETTLE_CYCLES + TAPS // 2) / PERIOD_CYCLES
    levels = {}
    for order in ORDERS:
        design = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase),
                                  np.sin(order * phase), np.cos(order * phase)])
        fit, *_ = np.linalg.lstsq(design, record, rcond=None)
        levels[order] = 20 * np.log10(np.hypot(fit[3], fit[4]) / np.hypot(fit[1], fit[2]))
    return levels


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    _, cpu = blocks.simulate(folder, "sine", deck(header, netlist), ["power_mw"], {".spiceinit": blocks.SPICEINIT},
                             faults=blocks.RAMP_FAULT)
    waves = records.read_waves(folder / "sine" / "dc_wave.txt", ["time", "v(dout)"])
    lines = blocks.inline(ROOT / "benches" / "dc.sp", ROOT)
    tstart, period, _ = transfer.timing(lines)
    vdd = blocks.supply(header.read_text())
    index = np.arange(1, CYCLES + 1)
    level = np.interp(tstart + index * period, waves["time"], waves["v(dout)"])
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise ValueError("DOUT between levels as CLK rises")
    for order, value in harmonics_dbc(np.where(level > vdd / 2, 1.0, -1.0)).items():
        print(f"order_{str(order).replace('.', '_')}_dbc = {value:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"sine: {error}")
