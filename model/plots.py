#!/usr/bin/env python3
"""Writes doc/frontend_response.png and doc/lane_eye.png from a typical lane run folder."""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402


def netlist(params):
    """the netlist named in the parameter set's generator line"""
    generator = params.get("generator", "")
    return generator.split(", ", 4)[-1] if generator.count(", ") >= 4 else "netlist not recorded"


def frontend(run, folder, out):
    with open(os.path.join(folder, "params.json")) as handle:
        params = json.load(handle)
    bw, vga, ui = int(run["bw"]), int(run["vga"]), float(run["ui"])
    pulse = params["afe"]["pulse"][f"{bw},{vga}"]
    t = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["v_per_a"]))
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(t * 1e9, 40e-6 * np.asarray(pulse["v_per_a"]) * 1e3)
    for k in range(-1, 6):
        left.axvline((float(run["tau"]) + k * ui) * 1e9, color="0.8", lw=0.6)
    left.set_xlim(-0.5, 3)
    left.set_xlabel("time after bit start (ns)")
    left.set_ylabel("differential output (mV)")
    left.set_title(f"pulse response from the ac sweep, 40 uApp, bw {bw}")

    for code, gain in characterise.plotted_codes():
        f, h = characterise.log_response(folder, code, gain)
        right.semilogx(f / 1e9, 20 * np.log10(np.abs(h)), lw=0.8, label=f"bw {code}")
    right.axvline(0.8, color="0.6", lw=0.6, ls="--")
    right.set_ylim(20, 100)
    right.text(0.85, 25, "0.8 GHz target", fontsize=7, color="0.4")
    right.set_xlim(0.01, 10)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("differential transimpedance (dBOhm)", fontsize=9)
    right.set_title(f"{params['corner']}, vga {characterise.NOMINAL_CODE[1]}, {netlist(params)}", fontsize=9)
    right.legend(fontsize=6, ncol=2)
    right.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "frontend_response.png"), dpi=90)


def threshold_volts(params, dac, code):
    transfer = params["thresholds"][dac]
    return transfer["offset_v"] + transfer["lsb_v"] * code


def eye(run, folder, out):
    t, v, ui = run["t"], run["v"], float(run["ui"])
    instants = np.sort(run["instants"])
    with open(os.path.join(folder, "params.json")) as handle:
        params = json.load(handle)
    with open(os.path.join(folder, "train", "result.json")) as handle:
        codes = json.load(handle)["codes"]
    oma = float(run["oma"]) if "oma" in run else characterise.OMA

    figure, axis = plt.subplots(figsize=(5.4, 3.8))
    offsets = np.arange(-ui, ui, 2e-12)
    for instant in instants:
        axis.plot(offsets * 1e12, np.interp(instant + offsets, t, v) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    axis.axvline(0, color="0.5", lw=0.6)

    # data thresholds at the trained codes, through the measured DAC transfer
    for dac, name, colour in [("high", "thh", "tab:red"), ("low", "thl", "tab:green")]:
        level = threshold_volts(params, dac, codes[name]) * 1e3
        axis.axhline(level, color=colour, lw=0.8, ls="--")
        axis.text(offsets[0] * 1e12 + 4, level + 3, f"{name} {codes[name]}: {level:.1f} mV", color=colour, fontsize=7)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("sampler input, differential (mV)")
    axis.set_title(f"{params['corner']} lane, {oma * 1e6:.0f} uApp OMA, {len(instants)} bits (extracted TIA)", fontsize=9)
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
    eye(run, sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
