import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "prbs_checker_no_run_length.patch"
CASE = "constant_stream_never_passes"


def test_constant_stream_case_catches_a_checker_without_run_length_terms(tmp_path):
    copy = tmp_path / "sinduo"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    assert FAULT.read_text().startswith("This is a deliberate test bug.")
    patched = subprocess.run(["patch", "-p1", "--forward", "-i", str(FAULT)], cwd=copy, capture_output=True,
                             text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    checker = (copy / "rtl" / "prbs_checker.sv").read_text()
    assert "~(stream[38:7]" not in checker and "stream[38:7] ^ stream[31:0] ^ stream[32:1]" in checker

    # cocotb's runner raises on a failed test when it finds pytest's variable, which the bench would
    # report as a case that could not run, so the bench gets an environment without it
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    bench = subprocess.run([sys.executable, str(copy / "tb" / "logic_bench.py"), "--work", str(tmp_path / "logic"),
                            "--case", CASE], cwd=copy, env=environment, capture_output=True, text=True)
    lines = bench.stdout.splitlines()
    assert bench.returncode == 0, bench.stdout + bench.stderr
    assert "cases = 1" in lines and "failures = 1" in lines, bench.stdout
    row = next(line for line in lines if line.startswith(CASE))
    assert row.split()[1] == "fail", row

    # the constant stream reaches the prbs step, and only the run-length rule could have stopped it there
    assert "ended in locked" in row, row
