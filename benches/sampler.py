import os
import re
import subprocess
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                     r"transient op|undefined parameter", re.I)
THRESHOLDS = ["th_hp", "th_hn", "th_lp", "th_ln"]


def run(name, extra=()):
    """one deck of the bench at the corner and sample that signoff gives, and the figures it printed"""
    with open(os.path.join(BENCHES, name + ".sp")) as handle:
        title, *lines = handle.read().splitlines()
    body = [line for line in lines if line.strip().lower() != ".end"]
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                                f".include {os.environ['SIGNOFF_NETLIST']}", *body, *extra, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode or failures:
        sys.exit(f"{name}: {failures[0] if failures else f'ngspice exit {done.returncode}'}, see {log}")
    return {match[1]: match[2] for match in map(FIGURE.match, output.splitlines()) if match}


def main():
    # the DACs' operating point runs alone, because their devices would slow every decision
    dacs = run("sampler_tdac")
    missing = [name for name in ["threshold_high_mv", "threshold_low_mv", *THRESHOLDS] if name not in dacs]
    if missing:
        sys.exit("sampler_tdac printed no " + ", ".join(missing))
    figures = run("sampler", [f".param {name}={dacs[name]}" for name in THRESHOLDS])
    for name in ["threshold_high_mv", "threshold_low_mv"]:
        figures[name] = dacs[name]
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
