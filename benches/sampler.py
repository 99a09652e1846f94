import os
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(BENCHES), "model"))

import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

THRESHOLDS = ["th_hp", "th_hn", "th_lp", "th_ln"]


def run(name, extra=()):
    """one deck of the bench at the corner and sample that signoff gives, and the figures it printed"""
    with open(os.path.join(BENCHES, name + ".sp")) as handle:
        title, *lines = handle.read().splitlines()
    body = [line for line in lines if line.strip().lower() != ".end"]
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *body, *extra, ".end", ""])
    return spice.figures(spice.execute(os.environ["SIGNOFF_DIR"], name, text))


def main():
    # the DACs' operating point runs alone, because their devices would slow every decision
    dacs = run("sampler_tdac")
    missing = [name for name in ["threshold_high_mv", "threshold_low_mv", *THRESHOLDS] if name not in dacs]
    if missing:
        raise MeasureError("sampler_tdac printed no " + ", ".join(missing))
    figures = run("sampler", [f".param {name}={dacs[name]}" for name in THRESHOLDS])
    for name in ["threshold_high_mv", "threshold_low_mv"]:
        figures[name] = dacs[name]
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"sampler: {error}")
