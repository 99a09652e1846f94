#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

PLATFORM = "sky130hd"
DESIGN = "sinduo_logic"
CORNERS = ("slow", "fast", "ss_n40c")
# the locked setup and hold rows name the slow and fast corners
LOCKED_CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# power from the switching of the routed netlist
BIT_RATE_GBPS = 3.2
PARAMS = ROOT / "tests" / "cases" / "typical.json"
OMA_UAPP = 40
AFTER_LOCK_CYCLES = 5120
EDGES_PER_CYCLE = 4
TRACK_WORDS = AFTER_LOCK_CYCLES + 256
RECORD_FIELDS = 10
OUTPUT_NAMES = ("codes", "reg_rdata", "word", "word_valid")
SCOPE = "netlist_replay/logic_under_test"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TYPICAL_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                   / "sky130_fd_sc_hd__tt_025C_1v80.lib")
# a training that fails on a dark input with 10 mV of offset toward the dark side, as the logic bench's
# dark_input_fails, and its power over a window that starts a little after the failure
DARK_OFFSET_V = 0.010
FAILED_SETTLE_CYCLES = 64
FAILED_CYCLES = 2048
LONGEST_TRAINING = 1 << 20
STATUS_ADDRESS = "01"
FAILED_STATE = "f"

# flow steps by the prefix of their log
STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5_1": "global_route", "5_2": "detailed_route",
          "5_3": "fill", "6": "finish"}
STEP_TIME = re.compile(rf"Elapsed time: \S+\[h:\]min:sec\. CPU time: user ({NUMBER}) sys ({NUMBER}) \(\d+%\)\. "
                       rf"Peak memory: \d+KB\.")

# the replay's own models of these primitives replace the kit's
SEQUENTIAL_PRIMITIVES = ("DFF_NSR", "DFF_P", "DFF_PR", "DFF_PS", "DLATCH_LP", "DLATCH_P", "DLATCH_PR")


class ReportError(Exception):
    pass


def sections(text):
    """{title: body} for the banner-delimited sections that the flow's reports use"""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            start = index + 3
            end = start
            while end < len(lines) and not lines[end].startswith("====="):
                end += 1
            found[title] = "\n".join(lines[start:end])
            index = end
        else:
            index += 1
    return found


def group_slacks(body, where):
    """slack of every path group in a report_checks -format slack_only table"""
    slacks = {}
    table = False
    for line in body.splitlines():
        text = line.strip()
        if not text:
            continue
        if re.fullmatch(r"Group\s+Slack", text):
            table = True
            continue
        if re.fullmatch(r"-+", text):
            continue
        if not table:
            raise ReportError(f"{where}: unexpected line before the slack table: {text!r}")
        match = re.fullmatch(rf"(.+?)\s+({NUMBER})", text)
        if not match:
            raise ReportError(f"{where}: cannot parse slack line {text!r}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise ReportError(f"{where}: no path group in the slack table")
    return slacks


def corner_slacks(text, check, corners=CORNERS):
    """{corner: worst slack in ns} for check 'setup' (max paths) or 'hold' (min paths)"""
    delay = {"setup": "max", "hold": "min"}[check]
    found = sections(text)
    slacks = {}
    for corner in corners:
        title = f"finish {corner} report_checks -path_delay {delay} -format slack_only"
        if title not in found:
            raise ReportError(f"corner report has no section '{title}'")
        slacks[corner] = min(group_slacks(found[title], title).values())
    return slacks


def worst_slack(text, check):
    return min(corner_slacks(text, check).values())


def locked_slack(slacks):
    """worst slack at the corners that the locked rows name; ss_n40c has a row of its own"""
    return min(slacks[corner] for corner in LOCKED_CORNERS)


def drc_markers(text):
    """markers in the detailed router's DRC report"""
    markers = 0
    boxes = 0
    for line in text.splitlines():
        text_line = line.strip()
        if not text_line:
            continue
        if re.fullmatch(r"violation type: \S.*", text_line):
            markers += 1
        elif re.fullmatch(rf"bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+",
                          text_line):
            boxes += 1
        elif not re.match(r"(srcs|comment|congestion information):", text_line):
            raise ReportError(f"DRC report: cannot parse line {text_line!r}")
    if boxes != markers:
        raise ReportError(f"DRC report: {markers} violation types against {boxes} boxes")
    return markers


def antenna_violations(text):
    """net violations of the last antenna check in the detailed routing log"""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise ReportError("routing log has no antenna check result (ANT-0002)")
    return int(counts[-1])


def derate_pct(text):
    """smaller of the early and late derates in percent, from the set_timing_derate lines of an SDC"""
    early = []
    late = []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate((?: -[a-z_]+)+) ({NUMBER})(?: .*)?", line.strip())
        if not match:
            raise ReportError(f"SDC: cannot parse derate line {line.strip()!r}")
        flags = match.group(1).split()
        factor = float(match.group(2))
        if "-early" in flags:
            early.append(factor)
        elif "-late" in flags:
            late.append(factor)
        else:
            raise ReportError(f"SDC: derate line names neither -early nor -late: {line.strip()!r}")
    if not early or not late:
        raise ReportError("SDC: no early or no late set_timing_derate")
    return 100 * min(1 - max(early), min(late) - 1)


def cell_usage(text):
    """{cell type: (count, area in um2)} from the last report_cell_usage in a log"""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise ReportError("final log has no report_cell_usage table ('Cell type report:')")
    usage = {}
    for line in text[start:].splitlines()[1:]:
        if not line.strip():
            if usage:
                break
            continue
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})", line)
        if not match:
            if usage and not line[0].isspace():
                break
            raise ReportError(f"cell usage: cannot parse line {line.strip()!r}")
        usage[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in usage:
        raise ReportError("cell usage: no Total row")
    return usage


def logic_cells(text):
    """standard-cell instances, without fill and tap cells"""
    usage = cell_usage(text)
    skipped = [usage.get(name, (0, 0.0)) for name in ("Fill cell", "Tap cell")]
    return usage["Total"][0] - sum(count for count, _ in skipped), usage["Total"][1] - sum(area for _, area in skipped)


def cell_kinds(text):
    """{kind: count} of the standard cells without fill and tap cells, from the last report_cell_usage"""
    kinds = {}
    for name, (count, _) in cell_usage(text).items():
        if name in ("Fill cell", "Tap cell", "Total"):
            continue
        kinds[re.sub(r"[^a-z0-9]+", "_", re.sub(r"\s+cell$", "", name.lower())).strip("_")] = count
    return kinds


def step_cpu_s(text, where):
    """user and system CPU seconds from the time line that ends the log of one flow step"""
    times = STEP_TIME.findall(text)
    if len(times) != 1:
        raise ReportError(f"{where}: {len(times)} CPU time lines, where one ends a step")
    return float(times[0][0]) + float(times[0][1])


def stage_cpu_s(logs):
    """{stage: CPU seconds} from {log name: text} of the flow's step logs"""
    stages = dict.fromkeys(STAGES.values(), 0.0)
    seen = set()
    prefixes = sorted(STAGES, key=len, reverse=True)
    for name, text in logs.items():
        prefix = next((prefix for prefix in prefixes if name.startswith(prefix + "_")), None)
        if prefix is None:
            raise ReportError(f"flow log {name} belongs to no step")
        stages[STAGES[prefix]] += step_cpu_s(text, name)
        seen.add(STAGES[prefix])
    missing = [stage for stage in stages if stage not in seen]
    if missing:
        raise ReportError(f"no flow log of {', '.join(missing)}")
    return stages


def core_area(text):
    """core area in um2 from the final stage's metrics"""
    match = re.search(rf'"finish__design__core__area"\s*:\s*({NUMBER})', text)
    if not match:
        raise ReportError("final metrics have no finish__design__core__area")
    return float(match.group(1))


def total_power_mw(text):
    """total power in mW from a report_power table"""
    rows = [line for line in text.splitlines() if line.strip().startswith("Total")]
    if "(Watts)" not in text or not rows:
        raise ReportError("power report has no Total row in Watts")
    fields = rows[0].split()
    if len(fields) < 5:
        raise ReportError(f"power report: cannot parse {rows[0].strip()!r}")
    try:
        return 1e3 * float(fields[4])
    except ValueError:
        raise ReportError(f"power report: cannot parse {rows[0].strip()!r}") from None


def energy_pj(power_mw):
    """energy per bit in pJ of a power in mW at the line rate"""
    return power_mw / BIT_RATE_GBPS


def activity_annotation(text):
    """(pins annotated from SAIF, pins left unannotated) from report_activity_annotation -report_unannotated

    The kit's antenna diode has no logic, so its pin is never in the SAIF file and may stay unannotated.
    """
    saif = re.findall(r"^saif\s+(\d+)\s*$", text, re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(saif) != 1 or len(unannotated) != 1:
        raise ReportError("power report has no activity annotation table with saif and unannotated rows")
    listed = []
    if "Unannotated pins:" in text:
        for line in text.split("Unannotated pins:", 1)[1].splitlines()[1:]:
            if not line.startswith(" "):
                break
            listed.append(line.strip())
    if len(listed) != int(unannotated[0]):
        raise ReportError(f"power report lists {len(listed)} unannotated pins for {unannotated[0]}")
    missing = [pin for pin in listed if not pin.endswith("/DIODE")]
    if int(saif[0]) == 0 or missing:
        raise ReportError(f"{len(missing)} pins took no activity from the SAIF file ({' '.join(missing[:5])}), "
                          f"{saif[0]} did")
    return int(saif[0]), int(unannotated[0])


# recording of the RTL and replay of the netlist

def parse_recording(lines):
    """(stimulus lines, output fields) from the lines that the RTL bench records on every ck200 edge"""
    stimulus = []
    outputs = []
    pattern = re.compile(r"[01]{3} [01] [0-9a-f]{2} [0-9a-f]{4} [0-9a-f] [0-9a-f]{4}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != RECORD_FIELDS:
            raise ReportError(f"recording line {number}: {len(fields)} fields in {line.strip()!r}")
        head = " ".join(fields[:6])
        if not pattern.fullmatch(head):
            raise ReportError(f"recording line {number}: inputs unknown or garbled in {line.strip()!r}")
        stimulus.append(head)
        outputs.append(tuple(fields[6:]))
    if not stimulus:
        raise ReportError("recording is empty")
    if stimulus[0][2] != "1":
        raise ReportError("recording does not start at reset release")
    return stimulus, outputs


def lock_line(outputs):
    """index of the first line with word_valid set"""
    for index, fields in enumerate(outputs):
        if fields[-1] == "1":
            return index
    raise ReportError("the logic never locked in the recording")


def failure_line(stimulus, outputs):
    """index of the first line whose status read shows the failed state

    Read data follows the address by a ck100 edge, so a line counts once the status address has been held
    for a whole ck100 cycle.
    """
    held = 0
    for index, (inputs, fields) in enumerate(zip(stimulus, outputs)):
        held = held + 1 if inputs.split()[2] == STATUS_ADDRESS else 0
        if held > EDGES_PER_CYCLE and fields[1][-1] == FAILED_STATE:
            return index
    raise ReportError("the logic never failed in the recording")


def first_mismatch(recorded, replayed):
    """index of the first line where a known recorded output differs from the replay, or None"""
    for index, (expected, actual) in enumerate(zip(recorded, replayed)):
        if expected == actual:
            continue
        if len(expected) != len(actual):
            return index
        for want, got in zip(expected, actual):
            if len(want) != len(got):
                return index
            if any(digit not in "xXzZ" and digit != other for digit, other in zip(want, got)):
                return index
    return None


def parse_response(lines):
    replayed = []
    for number, line in enumerate(lines, 1):
        fields = tuple(line.split())
        if len(fields) != len(OUTPUT_NAMES):
            raise ReportError(f"replay response line {number}: cannot parse {line.strip()!r}")
        replayed.append(fields)
    return replayed


SAIF_NET = re.compile(r"(\s*)\((\S+) \(T0 (\d+)\) \(T1 (\d+)\) \(TZ (\d+)\) \(TX (\d+)\) \(TB (\d+)\) \(TC (\d+)\)\)")
SAIF_DURATION = re.compile(r"\(DURATION (\d+)\)")


def saif_window(earlier, later, scope=SCOPE):
    """SAIF text for the time between two dumps of one simulation, both taken from its start

    Only the nets at and below scope are kept, since the testbench's own variables differ between runs.
    """
    earlier_lines = earlier.splitlines()
    later_lines = later.splitlines()
    if len(earlier_lines) != len(later_lines):
        raise ReportError("SAIF dumps differ in length")
    inside = scope.split("/")
    duration = None
    path = []
    in_net = keep = False
    window = []
    for number, (before, after) in enumerate(zip(earlier_lines, later_lines), 1):
        text = after.strip()
        first = SAIF_DURATION.fullmatch(before.strip())
        last = SAIF_DURATION.fullmatch(text)
        if first and last:
            duration = int(last.group(1)) - int(first.group(1))
            if duration <= 0:
                raise ReportError("SAIF window has no duration")
            window.append(f"(DURATION {duration})")
            continue
        if in_net and text != ")":
            first = SAIF_NET.fullmatch(before)
            last = SAIF_NET.fullmatch(after)
            if not first or not last or first.group(2) != last.group(2):
                raise ReportError(f"SAIF line {number}: cannot parse {after.strip()!r}")
            if not keep:
                continue
            counts = [int(b) - int(a) for a, b in zip(first.groups()[2:], last.groups()[2:])]
            high, toggles = counts[1], counts[5]
            if duration is None or any(count < 0 for count in counts) or high > duration or any(counts[2:5]):
                raise ReportError(f"SAIF line {number}: counts do not fit the window: {text!r}")
            window.append(f"{last.group(1)}({last.group(2)} (T0 {duration - high}) (T1 {high}) (TZ 0) (TX 0) (TB 0) "
                          f"(TC {toggles}))")
            continue
        if before != after or "(T0" in after or "DURATION" in after:
            raise ReportError(f"SAIF line {number}: cannot parse {text!r}")
        if text.startswith("(INSTANCE "):
            path.append(text.split()[1])
        elif text == "(NET":
            in_net = True
            keep = path[:len(inside)] == inside
            if not keep:
                continue
        elif text == ")" and in_net:
            in_net = False
            if not keep:
                continue
        elif text == ")" and path:
            path.pop()
        window.append(after)
    if duration is None:
        raise ReportError("SAIF dumps have no DURATION")
    if path or in_net:
        raise ReportError("SAIF dumps end inside an instance")
    return "\n".join(window) + "\n"


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with open(log, "w") as handle:
        completed = subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), str(work)], cwd=ROOT,
                                   stdout=handle, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if completed.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise ReportError(f"flow.tcl exited {completed.returncode}, see {log}:\n" + "\n".join(tail))
    return time.time() - start, usage.ru_utime + usage.ru_stime


def record_training(work):
    """train the RTL around the behavioural lane and keep its inputs and outputs on every ck200 edge"""
    import behaviour
    import train
    path = work / "record.txt"
    try:
        result = train.train(PARAMS, work / "training", light={"oma": OMA_UAPP * 1e-6}, source={"pattern": "prbs7"},
                             track_words=TRACK_WORDS, record=path)
    except (train.TrainError, behaviour.ParameterError) as error:
        raise ReportError(f"training in Icarus failed: {error}") from None
    if result["state_name"] != "locked":
        raise ReportError(f"training ended in state {result['state_name']} ({result['cause_text']})")
    if not path.is_file():
        raise ReportError(f"training wrote no recording {path}")
    with open(path) as handle:
        return parse_recording(handle)


def record_failed_training(work):
    """train the RTL on a dark input and keep its inputs and outputs until a window after it has failed"""
    import behaviour
    import train
    path = work / "record_failed.txt"
    folder = work / "failed"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = behaviour.load_parameters(PARAMS)
        dark = behaviour.with_offset(params, DARK_OFFSET_V * behaviour.dark_side(params))
        behaviour.check_parameters(dark)
        (folder / "params.json").write_text(json.dumps(dark, default=lambda value: value.tolist()))
        job = {"params": str(folder / "params.json"), "light": {"oma": 0.0}, "source": {"pattern": "prbs7"},
               "seed": 1, "max_words": LONGEST_TRAINING, "hold_cycles": FAILED_SETTLE_CYCLES + FAILED_CYCLES,
               "result": str(folder / "result.json")}
        (folder / "job.json").write_text(json.dumps(job, indent=1))
        runner = train.build(folder / "build")
        outcome = train.run_tests(runner, folder / "build", folder, "flow_bench", "failed_training_job",
                                  {"SINDUO_JOB": str(folder / "job.json")}, seed=1, plusargs=[f"+record={path}"])
    except (train.TrainError, behaviour.ParameterError) as error:
        raise ReportError(f"dark training in Icarus failed: {error}") from None
    passed, message = outcome.get("failed_training_job", (False, "the test did not run"))
    if not passed:
        raise ReportError(f"dark training in Icarus failed: {message} (see {folder / 'sim.log'})")
    result = json.loads((folder / "result.json").read_text())
    if result["state_name"] != "failed":
        raise ReportError(f"dark training ended in state {result['state_name']} ({result['cause_text']})")
    if not path.is_file():
        raise ReportError(f"dark training wrote no recording {path}")
    with open(path) as handle:
        stimulus, outputs = parse_recording(handle)
    return stimulus, outputs, result


@cocotb.test()
async def failed_training_job(dut):
    """a training described by the job file in SINDUO_JOB, run on for hold_cycles after it has failed"""
    import closed_loop
    with open(os.environ["SINDUO_JOB"]) as handle:
        job = json.load(handle)
    loop = closed_loop.ClosedLoop(dut, closed_loop.lane_from_job(job), max_words=job["max_words"])
    cocotb.start_soon(loop.serve())
    await loop.reset()
    await loop.done.wait()

    # the failure is seen at a block refill, at or after the cycle in which it happened
    await ClockCycles(dut.ck100, job["hold_cycles"])
    result, _ = await loop.finish()
    with open(job["result"], "w") as handle:
        json.dump(result, handle)


def build_replay(work, netlist, cores):
    if not KIT_VERILOG.is_dir():
        raise ReportError(f"no cell models in {KIT_VERILOG}")
    guards = [f"-DSKY130_FD_SC_HD__UDP_{name}_V" for name in SEQUENTIAL_PRIMITIVES]
    command = ["verilator", "--binary", "--timing", "--x-initial", "unique", "--x-assign", "unique", "--trace-saif",
               "--trace-underscore", "-DFUNCTIONAL", "-DUNIT_DELAY=", *guards, "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "netlist_replay", "-j", str(cores), "--Mdir", str(work / "replay"),
               str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(netlist),
               str(ROOT / "tb" / "netlist_replay.sv")]
    log = work / "replay_build.log"
    with open(log, "w") as handle:
        try:
            completed = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ReportError("verilator is not on PATH") from None
    binary = work / "replay" / "Vnetlist_replay"
    if completed.returncode != 0 or not binary.is_file():
        raise ReportError(f"verilator build of the netlist failed, see {log}")
    return binary


def replay(binary, work, stimulus, name, stop):
    """replay the first stop lines of a stimulus file; returns the SAIF text dumped from the start"""
    activity = work / f"{name}.saif"
    response = work / f"{name}.response"
    log = work / f"{name}.log"
    for stale in (activity, response):
        if stale.exists():
            stale.unlink()
    command = [str(binary), f"+stimulus={stimulus}", f"+response={response}", f"+activity={activity}",
               f"+stop={stop}", "+verilator+rand+reset+2", "+verilator+seed+1"]
    with open(log, "w") as handle:
        completed = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=work)
    if completed.returncode != 0 or not activity.is_file() or not response.is_file():
        raise ReportError(f"netlist replay {name} failed, see {log}")
    return activity.read_text(), response


def window_power(work, results, name, saif):
    """typical power of the routed netlist with its parasitics under the activity of one window"""
    activity = work / f"{name}_window.saif"
    activity.write_text(saif)
    script = work / f"power_{name}.tcl"
    script.write_text("\n".join([
        f"read_liberty {TYPICAL_LIBERTY}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        f"read_saif -scope {SCOPE} {activity}",
        "report_activity_annotation -report_unannotated",
        "report_power -digits 6",
    ]) + "\n")
    report = work / f"power_{name}.rpt"
    with open(report, "w") as handle:
        completed = subprocess.run(["openroad", "-no_init", "-exit", str(script)], stdout=handle,
                                   stderr=subprocess.STDOUT)
    text = report.read_text(errors="replace")
    if completed.returncode != 0 or "[ERROR" in text:
        raise ReportError(f"power of the {name} window failed, see {report}")
    activity_annotation(text)
    return total_power_mw(text)


def check_replay(recorded, response, end):
    with open(response) as handle:
        replayed = parse_response(handle)
    if len(replayed) != end:
        raise ReportError(f"replay wrote {len(replayed)} lines for {end}")
    mismatch = first_mismatch(recorded[:end], replayed)
    if mismatch is not None:
        fields = ", ".join(f"{name} {want}/{got}" for name, want, got in
                           zip(OUTPUT_NAMES, recorded[mismatch], replayed[mismatch]) if want != got)
        raise ReportError(f"netlist differs from the RTL at ck200 edge {mismatch} (RTL/netlist: {fields})")


def switching_power(work, results, binary):
    """power after lock and during training from a replay of the recorded training on the routed netlist"""
    stimulus, recorded = record_training(work)
    lock = lock_line(recorded)
    end = lock + EDGES_PER_CYCLE * AFTER_LOCK_CYCLES
    if end > len(stimulus):
        raise ReportError(f"recording ends {end - len(stimulus)} lines short of {AFTER_LOCK_CYCLES} cycles after lock")
    path = work / "stimulus.txt"
    path.write_text("\n".join(stimulus) + "\n")

    start = time.time()
    with ThreadPoolExecutor(3) as pool:
        runs = list(pool.map(lambda run: replay(binary, work, path, *run),
                             [("release", 0), ("lock", lock), ("end", end)]))
    replay_s = time.time() - start
    (release, _), (locked, _), (last, response) = runs
    check_replay(recorded, response, end)

    windows = {"training": saif_window(release, locked), "locked": saif_window(locked, last)}
    with ThreadPoolExecutor(2) as pool:
        power = dict(zip(windows, pool.map(lambda name: window_power(work, results, name, windows[name]), windows)))
    return power, lock, replay_s


def failed_power(work, results, binary):
    """power of a failed lane from a replay of a dark training, over a window after the failure"""
    stimulus, recorded, result = record_failed_training(work)
    failure = failure_line(stimulus, recorded)
    start = failure + EDGES_PER_CYCLE * FAILED_SETTLE_CYCLES
    end = start + EDGES_PER_CYCLE * FAILED_CYCLES
    if end > len(stimulus):
        raise ReportError(f"dark recording ends {end - len(stimulus)} lines short of its window after the failure")
    path = work / "stimulus_failed.txt"
    path.write_text("\n".join(stimulus) + "\n")

    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda run: replay(binary, work, path, *run),
                             [("failed_start", start), ("failed_end", end)]))
    (first, _), (last, response) = runs
    check_replay(recorded, response, end)
    return window_power(work, results, "failed", saif_window(first, last)), failure, result


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    cores = len(os.sched_getaffinity(0))
    try:
        wall, cpu = run_flow(work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        results = work / "results" / PLATFORM / DESIGN / "base"

        corners = read(reports / "6_finish_corners.rpt")
        setup = corner_slacks(corners, "setup")
        hold = corner_slacks(corners, "hold")
        violations = drc_markers(read(reports / "5_route_drc.rpt")) + antenna_violations(read(logs / "5_2_route.log"))
        derate = derate_pct(read(results / "6_final.sdc"))
        final_log = read(logs / "6_report.log")
        cells, area = logic_cells(final_log)
        kinds = cell_kinds(final_log)
        core = core_area(read(logs / "6_report.json"))
        vectorless = total_power_mw(read(reports / "6_power_typical.rpt"))
        stages = stage_cpu_s({path.name: read(path) for path in sorted(logs.glob("*.log"))})

        power_work = (work / "power").resolve()
        power_work.mkdir(parents=True, exist_ok=True)
        power_start = cpu_seconds()
        binary = build_replay(power_work, results / "6_final.v", cores)
        power, lock, replay_s = switching_power(power_work, results, binary)
        failed_start = cpu_seconds()
        failed, failure, failed_result = failed_power(power_work, results, binary)
        power_end = cpu_seconds()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"power stimulus: training of the RTL in Icarus around the behavioural lane with {PARAMS.name}, "
          f"{OMA_UAPP} uApp OMA, precoded PRBS7, seed 1, replayed edge by edge on 6_final.v in Verilator "
          f"with zero-delay cell models (no glitches). Training runs from reset release to lock "
          f"({lock // EDGES_PER_CYCLE} ck100 cycles), and the after-lock window is the {AFTER_LOCK_CYCLES} "
          f"ck100 cycles from lock. Power is at the tt Liberty (1.80 V, 25 C) with the routed parasitics.")
    print(f"failed lane: the same set with no light and {1e3 * DARK_OFFSET_V:g} mV of offset toward the dark side "
          f"stopped with cause 0x{failed_result['cause']:02x} ({failed_result['cause_text']}) at ck100 cycle "
          f"{failure // EDGES_PER_CYCLE}; its power is taken over the {FAILED_CYCLES} ck100 cycles that start "
          f"{FAILED_SETTLE_CYCLES} cycles later.")
    figures = [
        ("setup_slack_ns", f"{locked_slack(setup):.4f}"),
        ("hold_slack_ns", f"{locked_slack(hold):.4f}"),
        ("violations", f"{violations}"),
        ("derate_pct", f"{round(derate, 6):g}"),
    ]
    figures += [(f"setup_slack_{corner}_ns", f"{setup[corner]:.4f}") for corner in CORNERS]
    figures += [(f"hold_slack_{corner}_ns", f"{hold[corner]:.4f}") for corner in CORNERS]
    figures += [
        ("cells", f"{cells}"),
        ("area_um2", f"{area:.0f}"),
        ("core_area_um2", f"{core:.0f}"),
    ]
    figures += [(f"cells_{kind}", f"{count}") for kind, count in kinds.items()]
    figures += [
        ("logic_power_mw", f"{power['locked']:.3f}"),
        ("logic_energy_pj", f"{energy_pj(power['locked']):.3f}"),
        ("training_power_mw", f"{power['training']:.3f}"),
        ("failed_power_mw", f"{failed:.3f}"),
        ("vectorless_power_mw", f"{vectorless:.3f}"),
        ("power_mw", f"{vectorless:.3f}"),
        ("power_vdd_v", "1.80"),
        ("power_temp_c", "25"),
        ("power_input_activity", "0.1"),
        ("lock_cycle", f"{lock // EDGES_PER_CYCLE}"),
        ("failed_cycle", f"{failure // EDGES_PER_CYCLE}"),
        ("replay_s", f"{replay_s:.0f}"),
        ("power_cpu_s", f"{failed_start - power_start:.0f}"),
        ("failed_power_cpu_s", f"{power_end - failed_start:.0f}"),
        ("wall_s", f"{wall:.0f}"),
        ("cpu_s", f"{cpu:.0f}"),
        ("flow_cpu_min", f"{cpu / 60:.1f}"),
    ]
    figures += [(f"cpu_{stage}_min", f"{seconds / 60:.2f}") for stage, seconds in stages.items()]
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
