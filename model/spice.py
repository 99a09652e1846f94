import os
import re
import resource
import subprocess
import sys
import time

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

def subckt_ports(name, path=os.path.join(ROOT, "spice", "lane.spice")):
    """port names of a subcircuit, read from its definition"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\.subckt\s+" + name + r"\s(.*?)\n(?!\+)", text, re.S | re.M | re.I)
    if not match:
        raise MeasureError(f"{path} defines no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


LANE_PORTS = subckt_ports("rx_lane")
AFE_PORTS = subckt_ports("rx_afe")

RESULT = re.compile(r"^@ (\w+) (\S+)\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                     r"transient op|undefined parameter", re.I)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("environment lacks " + ", ".join(missing))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} names a missing file: {os.environ[name]}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "temp_override": False,
    }


def extracted_cells(netlist):
    """cells that signoff took from a layout, from the netlist's own cell labels"""
    names = []
    with open(netlist) as handle:
        for line in handle:
            match = re.match(r"^\* (\w+), extracted by ", line)
            if match:
                names.append(match.group(1))
    return names


def condition(env, temp=None, vdd=None):
    """the same corner at another temperature or supply"""
    changed = dict(env)
    if temp is not None:
        changed["temp"] = float(temp)
        changed["temp_override"] = True
    if vdd is not None:
        changed["vdd"] = float(vdd)
    return changed


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise MeasureError(f"code {code} does not fit {width} bits")
    return [(code >> i) & 1 for i in range(width)]


def instance(name, cell, ports, nodes):
    """nodes maps port names to bench nets; other ports get a net of their own name, vss is ground"""
    pins = [nodes.get(port, port) for port in ports]
    pins[ports.index("vss")] = nodes.get("vss", "0")
    pins[ports.index("vdd")] = nodes.get("vdd", "supply")
    lines = [name]
    for start in range(0, len(pins), 12):
        lines.append("+ " + " ".join(pins[start:start + 12]))
    lines.append("+ " + cell)
    return "\n".join(lines)


def lane_instance(nodes):
    unknown = set(nodes) - set(LANE_PORTS)
    if unknown:
        raise MeasureError("no lane port named " + ", ".join(sorted(unknown)))
    return instance("xlane", "rx_lane", LANE_PORTS, nodes)


def afe_instance(nodes):
    """the front end alone, loaded by the lane's nine samplers resting in precharge"""
    known = {port: nodes[port] for port in nodes if port in AFE_PORTS}
    # the threshold DACs' retiming latches are transparent while ck100 is low, so it is held low here
    if "ck100" in AFE_PORTS:
        known.setdefault("ck100", "0")
    lines = [instance("xafe", "rx_afe", AFE_PORTS, known)]
    thresholds = ["th_hp th_hn"] * 4 + ["th_lp th_ln"] * 4 + ["th_mp th_mn"]
    for n, pair in enumerate(thresholds):
        lines.append(f"xload{n} afe_p afe_n {pair} 0 load_q{n} load_qb{n} 0 0 0 0 0 supply 0 sampler")
    return "\n".join(lines)


def deck_text(env, title, body, control):
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/spice/lane.spice",
        f".temp {env['temp']:g}" if env.get("temp_override") else "",
        body,
        ".control",
        "set num_threads=1",
        control,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def execute(folder, name, text):
    """writes one deck into the bench folder, runs ngspice on it and returns what it printed;
    an exit code, an error line or an aborted analysis raises"""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    started = time.time()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed")
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
    print(f"{name}: ngspice took {time.time() - started:.0f} s, {cpu:.0f} CPU s", file=sys.stderr)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}), see {log}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise MeasureError(f"ngspice aborted {name}: {line.strip()}, see {log}")
    return output


def run(env, name, text):
    """runs one deck in the bench folder and returns the '@ name value' results it echoed"""
    output = execute(env["dir"], name, text)
    results = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if match:
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{name} printed a garbled value: {line.strip()}")
    return results


def figures(output):
    """the 'name = value' figures that a bench deck printed, as text"""
    return {match[1]: match[2] for match in map(FIGURE.match, output.splitlines()) if match}


def need(results, names, deck):
    missing = [name for name in names if name not in results]
    if missing:
        raise MeasureError(f"{deck} gave no value for " + ", ".join(missing))
    return [results[name] for name in names]
