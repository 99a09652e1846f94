#!/usr/bin/env python3
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIELDS = ["corner", "oma_a", "bathtub_offset_s", "bathtub_ber", "scan_oma_a", "scan_q", "ber", "sensitivity_a"]
Q_TARGET = 7.03                # Q of a 1e-12 tail


def load(folder):
    path = os.path.join(folder, "margin.npz")
    if not os.path.isfile(path):
        sys.exit(f"plot_margin: no margin figures in {folder}")
    run = np.load(path)
    missing = [name for name in FIELDS if name not in run]
    if missing:
        sys.exit(f"plot_margin: {path} lacks " + ", ".join(missing))
    return run


def draw(run, out):
    corner = str(run["corner"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))

    left.semilogy(run["bathtub_offset_s"] * 1e12, run["bathtub_ber"], label="peak-distortion estimate")
    left.axhline(1e-12, color="0.6", lw=0.6, ls="--", label="BER 1e-12")
    left.set_ylim(1e-40, 1)
    left.set_xlabel("shift of every sampling instant (ps)")
    left.set_ylabel("estimated BER")
    left.set_title(f"{corner}, {float(run['oma_a']) * 1e6:.0f} uApp (model)")
    left.grid(True, which="major", lw=0.3)
    left.legend(fontsize=7, loc="lower center")

    sensitivity = float(run["sensitivity_a"]) * 1e6
    right.plot(run["scan_oma_a"] * 1e6, run["scan_q"], label="Q of the weakest edge")
    right.axhline(Q_TARGET, color="0.6", lw=0.6, ls="--", label=f"Q {Q_TARGET} (BER 1e-12)")
    right.axvline(sensitivity, color="0.6", lw=0.6, label=f"peak distortion {sensitivity:.1f} uApp")
    if "stateye_sensitivity_a" in run:
        statistical = float(run["stateye_sensitivity_a"]) * 1e6
        right.axvline(statistical, color="tab:orange", lw=0.6, ls=":", label=f"statistical eye {statistical:.1f} uApp")
    right.set_xlabel("OMA (uApp)")
    right.set_ylabel("Q of the weakest edge")
    right.set_title("sensitivity at 1e-12")
    right.grid(True, lw=0.3)
    right.legend(fontsize=7, loc="upper left")

    figure.text(0.5, 0.01, "levels through the front end's dc transfer at the trained codes\nnoise from .noise plus "
                "1 mV rms assumed at the sampler, 2 ps rms random jitter, 20 ps aperture", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    path = os.path.join(out, f"margin_{corner}.png")
    figure.savefig(path, dpi=90)
    return path


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_margin.py RUN_FOLDER OUTPUT_FOLDER")
    print(draw(load(sys.argv[1]), sys.argv[2]))


if __name__ == "__main__":
    main()
