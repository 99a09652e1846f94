#!/usr/bin/env python3
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CK100_PERIOD_US = 0.01
STEPS = {1: "offset", 2: "dc", 3: "centre", 4: "gain", 5: "bandwidth", 6: "outer", 7: "threshold", 8: "prbs",
         9: "locked"}


def monitor_value(code):
    """thm is sign and magnitude"""
    return -(code & 0x7f) if code & 0x80 else code & 0x7f


def plot(result, path):
    trace = result["trace"]
    if not trace.get("cycle"):
        raise SystemExit("plot_training: the result holds no code trace")
    time_us = [CK100_PERIOD_US * cycle for cycle in trace["cycle"]]

    figure, (front, thresholds) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    front.step(time_us, trace["idac"], where="post", label="idac")
    front.step(time_us, [8 * code for code in trace["bw"]], where="post", label="bw × 8")
    front.step(time_us, [16 * code for code in trace["vga"]], where="post", label="vga × 16")
    front.set_ylabel("code")
    front.legend(loc="upper right", fontsize=8, ncol=3)

    thresholds.step(time_us, trace["thh"], where="post", label="thh")
    thresholds.step(time_us, [-code for code in trace["thl"]], where="post", label="−thl")
    thresholds.step(time_us, [monitor_value(code) for code in trace["thm"]], where="post", label="thm",
                    linewidth=0.5, alpha=0.6)
    thresholds.set_ylabel("threshold code")
    thresholds.set_xlabel("time after reset (µs)")
    thresholds.legend(loc="upper right", fontsize=8, ncol=3)

    # step boundaries
    for cycle, state in result["states"]:
        if state in STEPS:
            for axis in (front, thresholds):
                axis.axvline(CK100_PERIOD_US * cycle, color="grey", linewidth=0.4)
            front.text(CK100_PERIOD_US * cycle, front.get_ylim()[1], STEPS[state], fontsize=6, rotation=90,
                       va="top", ha="right")

    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_training.py RESULT_JSON OUT_PNG")
    with open(sys.argv[1]) as handle:
        plot(json.load(handle), sys.argv[2])


if __name__ == "__main__":
    main()
