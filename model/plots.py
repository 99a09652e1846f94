#!/usr/bin/env python3
"""Writes doc/frontend_response.png and doc/lane_eye.png from a typical lane run folder."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def frontend(run, out):
    t, pulse, ui = run["pulse_t"], run["pulse"], float(run["ui"])
    grid = np.arange(-1e-9, t[-1], 1e-12)
    samples = np.interp(grid, t, pulse)
    spectrum = np.abs(np.fft.rfft(samples)) * 1e-12
    f = np.fft.rfftfreq(len(grid), 1e-12)
    edge = 100e-12 / 0.8
    shape = ui * np.abs(np.sinc(f * ui)) * np.abs(np.sinc(f * edge))
    usable = (f > 0) & (f < 0.9 / ui)
    gain = 20 * np.log10(spectrum[usable] / shape[usable] / (spectrum[0] / shape[0]))

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(t * 1e9, pulse * 1e3)
    for k in range(-1, 6):
        left.axvline((float(run["tau"]) + k * ui) * 1e9, color="0.8", lw=0.6)
    left.set_xlim(-0.5, 3)
    left.set_xlabel("time after bit start (ns)")
    left.set_ylabel("differential output (mV)")
    left.set_title("pulse response, one 40 uApp bit")
    right.semilogx(f[usable] / 1e9, gain)
    right.axhline(-3, color="0.6", lw=0.6, ls="--")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("gain (dB, from DC)")
    right.set_title("photocurrent to sampler input")
    right.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "frontend_response.png"), dpi=90)


def eye(run, out):
    t, v, ui = run["t"], run["v"], float(run["ui"])
    instants = np.sort(run["instants"])
    figure, axis = plt.subplots(figsize=(5, 3.6))
    offsets = np.arange(-ui, ui, 2e-12)
    for instant in instants:
        axis.plot(offsets * 1e12, np.interp(instant + offsets, t, v) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    axis.axvline(0, color="0.5", lw=0.6)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("sampler input, differential (mV)")
    axis.set_title("typical lane, duobinary eye (schematic)")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "lane_eye.png"), dpi=90)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUTPUT_FOLDER")
    path = os.path.join(sys.argv[1], "lane_eye.npz")
    if not os.path.isfile(path):
        sys.exit(f"plots: no lane results in {sys.argv[1]}")
    run = np.load(path)
    frontend(run, sys.argv[2])
    eye(run, sys.argv[2])


if __name__ == "__main__":
    main()
