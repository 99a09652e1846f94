import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import plot_drift  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tia at 27 C and 1.8 V: 0.716 GHz, vcn 0.836 V
afe at 27 C and 1.8 V: 0.780 GHz
tia at -40 C and 1.8 V: 0.741 GHz, vcn 0.855 V
afe at -40 C and 1.8 V: 0.856 GHz
tia at 125 C and 1.8 V: 0.633 GHz, vcn 0.813 V
afe at 125 C and 1.8 V: 0.688 GHz
tia at 27 C and 1.71 V: 0.707 GHz
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_bandwidths_read_by_block_temperature_and_supply(tmp_path):
    found = plot_drift.read_log(write(tmp_path, LOG))
    assert found[("tia", -40.0, 1.8)] == 0.741
    assert found[("afe", 125.0, 1.8)] == 0.688
    assert found[("tia", 27.0, 1.71)] == 0.707
    assert plot_drift.corner_curve(found, "tia", 1.8) == [0.741, 0.716, 0.633]
    assert plot_drift.corner_curve(found, "afe", 1.8) == [0.856, 0.780, 0.688]


def test_a_missing_temperature_fails(tmp_path):
    found = plot_drift.read_log(write(tmp_path, LOG))
    with pytest.raises(ValueError):
        plot_drift.corner_curve(found, "tia", 1.71)


@pytest.mark.parametrize("line", ["tia at 27 C and 1.8 V: fast GHz", "afe at twenty C and 1.8 V: 0.7 GHz"])
def test_a_garbled_line_fails(tmp_path, line):
    with pytest.raises(ValueError):
        plot_drift.read_log(write(tmp_path, LOG + line + "\n"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_drift.read_log(tmp_path / "absent.log")
