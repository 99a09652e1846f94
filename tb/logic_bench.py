#!/usr/bin/env python3
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import behaviour  # noqa: E402
import train  # noqa: E402

CASES = [
    "normal_training_locks",
    "tracking_from_precoder_state_one",
    "too_weak_signal_fails",
    "dark_input_fails",
    "overload_fails",
    "too_strong_signal_fails",
    "constant_stream_never_passes",
    "flipped_bit_after_lock",
    "data_word_offset_0",
    "data_word_offset_1",
    "data_word_offset_2",
    "data_word_offset_3",
    "light_lost_and_restored",
    "bandwidth_code_nearest_target",
    "second_postcursor_matches_model",
    "bandwidth_code_on_compressing_front_end",
    "reset_with_clocks_stopped",
    "restart_while_locked",
    "longest_settle_locks",
    "light_ramped_down_after_lock",
    "light_stepped_down_and_up",
    "sampler_offsets_at_plan_reach_slow_cold",
]
# the sequencer and meter on zero input, with no lane
SEQUENCER_CASES = [
    "restart_at_every_window_phase",
    "timeout_stops_meter_and_clocks",
    "bw_target_written_while_training_stopped",
]
CASES += SEQUENCER_CASES
RESET_CASE = "reset_with_clocks_stopped"
BUILDS = {"longest_settle_locks": {"SETTLE": 31}}
PARALLEL = 2


def build_directory(work, name):
    parameters = BUILDS.get(name)
    if not parameters:
        return work / "build"
    return work / ("build_" + "_".join(f"{key.lower()}{value}" for key, value in sorted(parameters.items())))


def build_with(parameters, build_dir):
    """a second Icarus build of the bench with its parameters overridden"""
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = train.get_runner()
    log = build_dir / "build.log"
    try:
        runner.build(sources=train.logic_sources(), hdl_toplevel=train.TOP, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), parameters=parameters, log_file=log)
    except (RuntimeError, SystemExit) as error:
        text = log.read_text() if log.exists() else ""
        raise train.TrainError(f"Icarus build with {parameters} failed ({error}):\n{text[-3000:]}") from None


def run_case(name, work, params):
    """one case in its own simulator process, called in a child of the bench"""
    runner = train.get_runner()
    outcome = {"case": name}
    try:
        build_dir = build_directory(work, name)
        module = "test_sequencer" if name in SEQUENCER_CASES else "test_logic"
        results = train.run_tests(runner, build_dir, work / name, module, name,
                                  {"SINDUO_PARAMS": str(params)})
        if name not in results:
            raise train.TrainError(f"the simulator did not report {name}")
        outcome["passed"], outcome["message"] = results[name]
        # a check in the logic ends the simulation, and cocotb then reports only the early end
        log = work / name / "sim.log"
        if not outcome["passed"] and log.exists():
            checks = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("ERROR:")]
            if checks and "ended prematurely" in str(outcome["message"]):
                outcome["message"] = checks[0]
            elif checks:
                outcome["message"] = f"{checks[0]}; {outcome['message']}"
    except train.TrainError as error:
        outcome["error"] = str(error)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    outcome["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    with open(work / name / "outcome.json", "w") as handle:
        json.dump(outcome, handle)
    return 0


def launch(name, work, params):
    command = [sys.executable, str(Path(__file__).resolve()), "--params", str(params), "--work", str(work),
               "--run-case", name]
    path = work / name / "outcome.json"
    figures = work / name / f"{name}.json"
    for stale in (path, figures):
        if stale.exists():
            stale.unlink()
    start = time.time()
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0 or not path.exists():
        return {"case": name, "error": f"case process exited {completed.returncode}: {completed.stderr[-2000:]}",
                "cpu_s": 0.0, "wall_s": time.time() - start}
    with open(path) as handle:
        outcome = json.load(handle)
    outcome["wall_s"] = time.time() - start
    if figures.exists():
        with open(figures) as handle:
            outcome["figures"] = json.load(handle)
    return outcome


def main():
    parser = argparse.ArgumentParser(description="self-checking bench of the logic around the behavioural lane")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "typical.json"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--run-case", help=argparse.SUPPRESS)
    options = parser.parse_args()
    work = Path(options.work).resolve()
    params = Path(options.params).resolve()

    if options.run_case:
        return run_case(options.run_case, work, params)

    cases = options.case or CASES
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        print(f"error: no such case {', '.join(unknown)}", file=sys.stderr)
        return 2

    try:
        behaviour.load_parameters(params)
        work.mkdir(parents=True, exist_ok=True)
        train.build(work / "build")
        for name in cases:
            if name in BUILDS:
                build_with(BUILDS[name], build_directory(work, name))
    except (train.TrainError, behaviour.ParameterError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(lambda name: launch(name, work, params), cases))

    failures = 0
    broken = []
    for outcome in outcomes:
        name = outcome["case"]
        if "error" in outcome:
            broken.append(name)
            print(f"{name:36s} not run  " + " ".join(outcome["error"].replace("=", ":").split())[:2000])
            continue
        verdict = "pass" if outcome["passed"] else "fail"
        failures += not outcome["passed"]
        detail = outcome["message"] if not outcome["passed"] else outcome.get("figures", {}).get("summary", "")
        detail = " ".join(str(detail).replace("=", ":").split())
        print(f"{name:36s} {verdict}  {outcome['cpu_s']:6.1f} s CPU  {detail}")

    reset_unknowns = None
    for outcome in outcomes:
        if outcome["case"] == RESET_CASE and "error" not in outcome:
            reset_unknowns = outcome.get("figures", {}).get("reset_unknowns")
    cpu = sum(outcome.get("cpu_s", 0.0) for outcome in outcomes)
    print(f"CPU time of the cases: {cpu:.1f} s")
    print(f"failures = {failures + len(broken)}")
    print(f"cases = {len(outcomes) - len(broken)}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    elif RESET_CASE in cases:
        broken.append(RESET_CASE)
    if broken:
        print(f"error: {len(broken)} case(s) could not run: {', '.join(sorted(set(broken)))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
