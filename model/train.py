#!/usr/bin/env python3
import argparse
import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ROOT / "rtl"
TOP = "sinduo_bench"

for folder in (ROOT / "model", TB):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import behaviour  # noqa: E402

LONGEST_TRAINING = 1 << 20


class TrainError(Exception):
    pass


def logic_sources():
    sources = sorted(RTL.glob("*.sv")) + sorted(RTL.glob("*.v"))
    if not any(source.name == "sinduo_logic.sv" for source in sources):
        raise TrainError(f"no rtl/sinduo_logic.sv in {RTL}")
    return sources + [TB / "sinduo_bench.sv"]


def get_runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise TrainError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner as cocotb_runner
    except ImportError as error:
        raise TrainError(f"cocotb is not installed: {error}") from None
    return cocotb_runner("icarus")


def build(build_dir):
    """compile the logic and its bench wrapper with Icarus, once for any number of runs"""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner()
    log = build_dir / "build.log"
    try:
        runner.build(sources=logic_sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        text = log.read_text() if log.exists() else ""
        raise TrainError(f"Icarus build failed ({error}):\n{text[-3000:]}") from None
    return runner


def run_tests(runner, build_dir, test_dir, module, testcase, environment=None, seed=1, plusargs=()):
    """run cocotb tests of module in their own simulator process; returns {test: (passed, message)}"""
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()
    log = test_dir / "sim.log"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_dir,
                    test_dir=test_dir, results_xml=str(results), testcase=testcase, seed=seed, log_file=log,
                    plusargs=list(plusargs),
                    extra_env={"PYTHONDONTWRITEBYTECODE": "1", **(environment or {})})
    except (RuntimeError, SystemExit) as error:
        text = log.read_text() if log.exists() else ""
        raise TrainError(f"simulation of {testcase} failed to run ({error}):\n{text[-3000:]}") from None
    if not results.exists():
        raise TrainError(f"simulation of {testcase} wrote no results, see {log}")
    outcomes = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed")
        outcomes[case.get("name")] = (failure is None, message)
    if not outcomes:
        raise TrainError(f"simulation of {testcase} ran no test, see {log}")
    return outcomes


def _parameter_file(params, path):
    if isinstance(params, (str, Path)):
        behaviour.load_parameters(params)
        return str(Path(params).resolve())
    behaviour.check_parameters(params)
    with open(path, "w") as handle:
        json.dump(params, handle, default=lambda value: value.tolist())
    return str(path)


def train(params, workdir, light=None, source=None, stop="locked", track_words=0, schedule=None,
          sampling="centre", seed=1, bw_target=None, events=(), max_words=LONGEST_TRAINING, record=None):
    """train the logic in Icarus around the behavioural lane and return what it reached

    params is a parameter set or its file, light and source are dicts as read by
    behaviour.light_from_spec and behaviour.stream_from_spec, and schedule is a list of
    (word index, parameter set or file) knots that replaces params. Schedule words are
    ck100 cycles from the start of the run, as lock_cycle is, and the first knot holds
    until the logic locks. events are changes of the
    source after lock, as dicts with words_after_lock and one of pattern, light or flip.
    record names a file that gets the inputs and outputs of the logic on every ck200 edge.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job = {
        "params": _parameter_file(params, workdir / "params.json"),
        "light": light or {"oma": 40e-6},
        "source": source or {"pattern": "prbs7"},
        "stop": stop, "track_words": int(track_words), "sampling": sampling, "seed": int(seed),
        "bw_target": bw_target, "events": list(events), "max_words": int(max_words),
        "result": str(workdir / "result.json"),
    }
    if schedule:
        job["schedule"] = [[int(word), _parameter_file(knot, workdir / f"schedule{number}.json")]
                           for number, (word, knot) in enumerate(schedule)]
    with open(workdir / "job.json", "w") as handle:
        json.dump(job, handle, indent=1)

    runner = build(workdir / "build")
    outcome = run_tests(runner, workdir / "build", workdir, "closed_loop", "train_job",
                        {"SINDUO_JOB": str(workdir / "job.json")}, seed=seed,
                        plusargs=[f"+record={Path(record).resolve()}"] if record else ())
    passed, message = outcome.get("train_job", (False, "the training test did not run"))
    if not passed:
        raise TrainError(f"training run failed: {message} (see {workdir / 'sim.log'})")
    with open(workdir / "result.json") as handle:
        return json.load(handle)


def main():
    parser = argparse.ArgumentParser(description="train the logic on the behavioural lane")
    parser.add_argument("params", help="parameter set (JSON)")
    parser.add_argument("workdir")
    parser.add_argument("--oma", type=float, default=40e-6)
    parser.add_argument("--stop", choices=["locked", "bandwidth"], default="locked")
    parser.add_argument("--track-words", type=int, default=0)
    parser.add_argument("--precoder", type=int, choices=[0, 1], default=0)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()
    try:
        result = train(options.params, options.workdir, light={"oma": options.oma},
                       source={"pattern": "prbs7", "precoder": options.precoder}, stop=options.stop,
                       track_words=options.track_words, seed=options.seed)
    except (TrainError, behaviour.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    codes = result["codes"]
    print(f"state = {result['state_name']}")
    print(f"cause = {result['cause_text']}")
    print(f"cycles = {result['cycles']}")
    print("codes = " + " ".join(f"{name}={value}" for name, value in codes.items()))
    print(f"bits = {result['bits']}")
    print(f"errors = {result['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
