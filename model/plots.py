#!/usr/bin/env python3
"""Writes doc/frontend_response.png and doc/lane_eye.png from a typical lane run folder."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def frontend(run, folder, out):
    t, pulse, ui = run["pulse_t"], run["pulse"], float(run["ui"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(t * 1e9, pulse * 1e3)
    for k in range(-1, 6):
        left.axvline((float(run["tau"]) + k * ui) * 1e9, color="0.8", lw=0.6)
    left.set_xlim(-0.5, 3)
    left.set_xlabel("time after bit start (ns)")
    left.set_ylabel("differential output (mV)")
    left.set_title("pulse response fitted to PRBS7, 40 uApp")

    for code in range(8):
        wave = measure.read_wrdata(os.path.join(folder, f"ac_bw{code}.txt"))
        f, gain = wave["frequency"], wave["gain"]
        right.semilogx(f / 1e9, gain / 1e3, lw=0.8, label=f"bw {code}")
    right.axvline(0.8, color="0.6", lw=0.6, ls="--")
    right.set_xlim(0.01, 10)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("transimpedance (kOhm, differential)")
    right.set_title("photodiode to sampler input, by bw code")
    right.legend(fontsize=6, ncol=2)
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
    frontend(run, sys.argv[1], sys.argv[2])
    eye(run, sys.argv[2])


if __name__ == "__main__":
    main()
