"""the ngspice runner that every bench deck goes through: figures read, failures raised"""
import pytest

import spice
from measure import MeasureError

# 2 V across 1 kOhm over 3 kOhm: the lower node sits at 1.5 V, the upper drop is 0.5 V
DIVIDER = """divider of known answer
v1 top 0 dc 2
r1 top mid 1k
r2 mid 0 3k
.control
op
let lower = v(mid)
let upper = v(top) - v(mid)
{echo}
quit
.endc
.end
"""


def deck(echo):
    return DIVIDER.replace("{echo}", echo)


def test_figures_read_as_printed_name_equals_value(tmp_path):
    output = spice.execute(str(tmp_path), "divider", deck('echo "lower_v = $&lower"\necho "upper_v = $&upper"'))

    found = spice.figures(output)
    assert float(found["lower_v"]) == pytest.approx(1.5, rel=1e-6)
    assert float(found["upper_v"]) == pytest.approx(0.5, rel=1e-6)
    assert (tmp_path / "divider.sp").is_file() and (tmp_path / "divider.log").is_file()


def test_run_returns_the_echoed_results(tmp_path):
    env = {"dir": str(tmp_path)}

    results = spice.run(env, "divider", deck('echo "@ lower $&lower"\necho "@ upper $&upper"'))

    assert results["lower"] == pytest.approx(1.5, rel=1e-6)
    assert results["upper"] == pytest.approx(0.5, rel=1e-6)


def test_figures_skip_lines_of_other_forms():
    output = "Note: no compatibility mode\nlower_v = 1.5\nlower v = 2\nupper_v=0.5\n"

    assert spice.figures(output) == {"lower_v": "1.5"}


def test_a_garbled_result_fails(tmp_path):
    with pytest.raises(MeasureError, match="garbled"):
        spice.run({"dir": str(tmp_path)}, "divider", deck('echo "@ lower abc"'))


def test_an_unknown_command_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.execute(str(tmp_path), "divider", deck("nosuchcommand 1"))


def test_an_undefined_parameter_fails(tmp_path):
    broken = deck('echo "lower_v = $&lower"').replace("r2 mid 0 3k", "r2 mid 0 {rlow}")

    with pytest.raises(MeasureError):
        spice.execute(str(tmp_path), "divider", broken)


def test_a_missing_include_fails(tmp_path):
    broken = deck('echo "lower_v = $&lower"').replace("v1 top", f".include {tmp_path}/absent.spice\nv1 top")

    with pytest.raises(MeasureError):
        spice.execute(str(tmp_path), "divider", broken)
