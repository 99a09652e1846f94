#!/usr/bin/env python3
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sscold", "ffhot"]
TEMPERATURES = [-40.0, 27.0, 125.0]
LINE = re.compile(r"^(tia|afe) at (-?[\d.]+) C and ([\d.]+) V: ([\d.eE+-]+) GHz")


def read_log(path):
    """bandwidth in GHz by (block, temperature, supply) from a front_end_drift log"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        if not line.startswith(("tia at", "afe at")):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable line in {path}: {line.strip()}")
        block, temp, vdd, bw = match.groups()
        found[(block, float(temp), float(vdd))] = float(bw)
    return found


def corner_curve(found, block, vdd):
    """bandwidths at -40, 27 and 125 C at one supply, every one of them required"""
    missing = [temp for temp in TEMPERATURES if (block, temp, vdd) not in found]
    if missing:
        raise ValueError(f"no {block} bandwidth at {vdd:g} V and {', '.join(f'{t:g}' for t in missing)} C")
    return [found[(block, temp, vdd)] for temp in TEMPERATURES]


def load(folder, corner):
    return read_log(os.path.join(folder, "spec", "front_end_drift", corner, "run.log"))


def draw(before, after, out, vdds):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.9), sharey=True)
    for axis, block, title in [(axes[0], "tia", "TIA alone, bw 3"), (axes[1], "afe", "front end, bw 3 and vga 1")]:
        for n, corner in enumerate(CORNERS):
            colour = f"C{n}"
            axis.plot(TEMPERATURES, corner_curve(after[corner], block, vdds[corner]), color=colour, marker="o",
                      label=f"{corner}, now")
            axis.plot(TEMPERATURES, corner_curve(before[corner], block, vdds[corner]), color=colour, ls="--",
                      marker="x", label=f"{corner}, before")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("-3 dB bandwidth (GHz)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=5, loc="lower center")
    figure.tight_layout(rect=(0, 0.14, 1, 1))
    figure.savefig(out, dpi=110)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_drift.py BEFORE_RUN AFTER_RUN OUT.png")
    before_folder, after_folder, out = sys.argv[1:]
    vdds = {"tt": 1.8, "ss": 1.71, "ff": 1.89, "sscold": 1.71, "ffhot": 1.89}
    try:
        before = {corner: load(before_folder, corner) for corner in CORNERS}
        after = {corner: load(after_folder, corner) for corner in CORNERS}
        draw(before, after, out, vdds)
    except ValueError as error:
        sys.exit(f"plot_drift: {error}")


if __name__ == "__main__":
    main()
