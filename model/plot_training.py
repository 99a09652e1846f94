#!/usr/bin/env python3
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

CK100_PERIOD_US = 0.01
STEPS = {1: "offset", 2: "dc", 3: "centre", 4: "gain", 5: "bandwidth", 6: "outer check", 7: "threshold",
         8: "prbs", 9: "locked"}
BANDWIDTH = 5
LOCKED = 9
BAND_COLOURS = ("0.93", "0.84")


def monitor_value(code):
    """thm is sign and magnitude"""
    return -(code & 0x7f) if code & 0x80 else code & 0x7f


def step_spans(result, end):
    states = result["states"]
    spans = []
    for number, (cycle, state) in enumerate(states):
        stop = states[number + 1][0] if number + 1 < len(states) else end
        if state in STEPS:
            spans.append((CK100_PERIOD_US * cycle, CK100_PERIOD_US * stop, STEPS[state]))
    return spans


def time_ranges(result, end):
    """split the axis where bandwidth starts, because the steps before it are far shorter"""
    starts = [cycle for cycle, state in result["states"] if state == BANDWIDTH]
    if not starts or starts[0] > end / 4:
        return [(0.0, CK100_PERIOD_US * end)]
    split = CK100_PERIOD_US * starts[0]
    return [(0.0, split), (split, CK100_PERIOD_US * end)]


def plot(result, path):
    trace = result["trace"]
    if not trace.get("cycle") or not result.get("states"):
        raise SystemExit("plot_training: the result holds no code trace")

    # room for the locked band
    last = max(trace["cycle"][-1], result["states"][-1][0], result.get("cycles", 0))
    locked = result["states"][-1][1] == LOCKED
    end = int(last * 1.08) if locked else last

    # codes held to the end of the axis
    time_us = [CK100_PERIOD_US * cycle for cycle in trace["cycle"] + [end]]
    codes = {name: values + values[-1:] for name, values in trace.items() if name != "cycle"}
    spans = step_spans(result, end)
    ranges = time_ranges(result, end)

    widths = [1.0] if len(ranges) == 1 else [1.0, 3.0]
    figure, rows = plt.subplots(5, len(ranges), figsize=(7, 5.8), sharex="col", sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": [0.45, 1.4, 2.0, 1.0, 0.75], "width_ratios": widths,
                                             "hspace": 0.12, "wspace": 0.04})
    names, current, thresholds, bandwidth, gain = rows

    for axis in current:
        axis.step(time_us, codes["idac"], where="post", color="C0")
        axis.set_ylim(-8, 135)

    for axis in thresholds:
        axis.step(time_us, [monitor_value(code) for code in codes["thm"]], where="post", color="C2",
                  linewidth=0.5, alpha=0.7, label="thm")
        axis.step(time_us, codes["thh"], where="post", color="C0", label="thh")
        axis.step(time_us, [-code for code in codes["thl"]], where="post", color="C1", label="−thl")
        axis.set_ylim(-140, 140)
    thresholds[-1].legend(loc="lower right", fontsize=7, ncol=3, framealpha=0.9)

    for axis in bandwidth:
        axis.step(time_us, codes["bw"], where="post", color="C3")
        axis.set_ylim(-0.7, 7.7)
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))

    for axis in gain:
        axis.step(time_us, codes["vga"], where="post", color="C4")
        axis.set_ylim(-0.5, 3.5)
        axis.set_yticks(range(4))

    for axis, label in zip((names[0], current[0], thresholds[0], bandwidth[0], gain[0]),
                           ("step", "idac", "threshold", "bw", "vga")):
        axis.set_ylabel(label, fontsize=8)
    names[0].set_yticks([])

    # step bands
    for column, (start, stop) in enumerate(ranges):
        for row in rows:
            axis = row[column]
            for number, (left, right, _) in enumerate(spans):
                axis.axvspan(left, right, color=BAND_COLOURS[number % 2], linewidth=0, zorder=0)
            axis.set_xlim(start, stop)
            axis.tick_params(labelsize=7)
            axis.margins(x=0)

        # names alternate between two lines so that narrow neighbours do not collide
        for number, (left, right, name) in enumerate(spans):
            if right > start and left < stop:
                middle = (max(left, start) + min(right, stop)) / 2
                names[column].text(middle, 0.72 if number % 2 == 0 else 0.28, name, ha="center", va="center",
                                   fontsize=7, transform=names[column].get_xaxis_transform())
        names[column].tick_params(bottom=False, left=False)
        for side in ("top", "right", "left", "bottom"):
            names[column].spines[side].set_visible(False)

    # break marks between the two time ranges
    if len(ranges) == 2:
        marks = {"marker": [(-1, -2), (1, 2)], "markersize": 6, "linestyle": "none", "color": "k",
                 "mec": "k", "mew": 0.8, "clip_on": False}
        for row in rows:
            row[0].spines["right"].set_visible(False)
            row[1].spines["left"].set_visible(False)
            row[1].tick_params(left=False)
            row[0].plot([1, 1], [0, 1], transform=row[0].transAxes, **marks)
            row[1].plot([0, 0], [0, 1], transform=row[1].transAxes, **marks)

    figure.supxlabel("time after reset (µs)", fontsize=8, y=0.02)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.99, bottom=0.08)
    figure.savefig(path, dpi=90)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_training.py RESULT_JSON OUT_PNG")
    with open(sys.argv[1]) as handle:
        plot(json.load(handle), sys.argv[2])


if __name__ == "__main__":
    main()
