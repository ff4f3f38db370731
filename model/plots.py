#!/usr/bin/env python3
"""Datasheet curves from the results of model/long_runs.py."""
import argparse
import json
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402
import numpy as np                 # noqa: E402

BAND = 200e3


def spectrum_plot(folder, corners, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in corners:
        data = np.load(os.path.join(folder, f"spectrum_{corner}.npz"))
        frequency, power = data["frequency"][1:], data["power"][1:]
        axes.semilogx(frequency, 10 * np.log10(power + 1e-30), linewidth=0.5, label=corner)
    axes.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e3, 32e6)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin (Hann, 2^20 points)")
    axes.set_title("Output spectrum, -6 dBFS input near 50 kHz, model")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def sndr_plot(results, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, result in results.items():
        axes.plot(result["amplitude_dbfs"], result["sndr_db"], marker="o", markersize=3, label=corner)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 200 kHz (dB)")
    axes.set_title("SNDR against amplitude, model, worst mismatch sample")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    results = json.load(open(os.path.join(args.folder, "long_runs.json")))
    spectrum_plot(args.folder, [corner for corner in ("tt", "ss_hot") if corner in results], os.path.join(args.out, "psd_minus6dbfs.png"))
    sndr_plot(results, os.path.join(args.out, "sndr_vs_amplitude.png"))


if __name__ == "__main__":
    main()
