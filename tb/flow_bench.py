#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "sky130hd"
DESIGN = "sinduo_logic"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def corner_slacks(text, check):
    """{corner: worst slack in ns} for check 'setup' (max paths) or 'hold' (min paths)"""
    delay = {"setup": "max", "hold": "min"}[check]
    found = sections(text)
    slacks = {}
    for corner in CORNERS:
        title = f"finish {corner} report_checks -path_delay {delay} -format slack_only"
        if title not in found:
            raise ReportError(f"corner report has no section '{title}'")
        slacks[corner] = min(group_slacks(found[title], title).values())
    return slacks


def worst_slack(text, check):
    return min(corner_slacks(text, check).values())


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


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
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
        cells, area = logic_cells(read(logs / "6_report.log"))
        core = core_area(read(logs / "6_report.json"))
        power = total_power_mw(read(reports / "6_power_typical.rpt"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures = [
        ("setup_slack_ns", f"{min(setup.values()):.4f}"),
        ("hold_slack_ns", f"{min(hold.values()):.4f}"),
        ("violations", f"{violations}"),
        ("derate_pct", f"{round(derate, 6):g}"),
    ]
    figures += [(f"setup_slack_{corner}_ns", f"{setup[corner]:.4f}") for corner in CORNERS]
    figures += [(f"hold_slack_{corner}_ns", f"{hold[corner]:.4f}") for corner in CORNERS]
    figures += [
        ("cells", f"{cells}"),
        ("area_um2", f"{area:.0f}"),
        ("core_area_um2", f"{core:.0f}"),
        ("power_mw", f"{power:.3f}"),
        ("power_vdd_v", "1.80"),
        ("power_temp_c", "25"),
        ("power_input_activity", "0.1"),
        ("wall_s", f"{wall:.0f}"),
        ("cpu_s", f"{cpu:.0f}"),
    ]
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
