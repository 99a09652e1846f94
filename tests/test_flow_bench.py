import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tb"))

import flow_bench  # noqa: E402
from flow_bench import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# slack per corner

def test_setup_worse_at_slow_hold_worse_at_fast():
    text = case("corners_slow_setup_fast_hold.rpt")
    assert flow_bench.corner_slacks(text, "setup") == {"slow": 0.412, "fast": 1.3}
    assert flow_bench.corner_slacks(text, "hold") == {"slow": 0.15, "fast": 0.09}
    assert flow_bench.worst_slack(text, "setup") == pytest.approx(0.412)
    assert flow_bench.worst_slack(text, "hold") == pytest.approx(0.09)


def test_setup_worse_at_fast_hold_worse_at_slow():
    text = case("corners_fast_setup_slow_hold.rpt")
    assert flow_bench.worst_slack(text, "setup") == pytest.approx(0.325)
    assert flow_bench.worst_slack(text, "hold") == pytest.approx(0.062)


def test_negative_slack_keeps_its_sign():
    text = case("corners_negative.rpt")
    assert flow_bench.worst_slack(text, "setup") == pytest.approx(-1.688)
    assert flow_bench.worst_slack(text, "hold") == pytest.approx(-0.031)
    assert flow_bench.corner_slacks(text, "hold")["fast"] == pytest.approx(-0.031)


def test_missing_corner_section_raises():
    text = case("corners_missing_fast_hold.rpt")
    assert flow_bench.worst_slack(text, "setup") == pytest.approx(0.412)
    with pytest.raises(ReportError, match="fast report_checks -path_delay min"):
        flow_bench.worst_slack(text, "hold")


def test_garbled_slack_line_raises():
    with pytest.raises(ReportError, match="1.3O00"):
        flow_bench.worst_slack(case("corners_garbled.rpt"), "setup")


# routing and antenna violations

def test_drc_markers_counted():
    assert flow_bench.drc_markers(case("route_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow_bench.drc_markers(case("route_drc_empty.rpt")) == 0


def test_garbled_drc_line_raises():
    with pytest.raises(ReportError, match="88.25"):
        flow_bench.drc_markers(case("route_drc_garbled.rpt"))


def test_last_antenna_check_counts():
    assert flow_bench.antenna_violations(case("route.log")) == 2


def test_missing_antenna_check_raises():
    with pytest.raises(ReportError, match="ANT-0002"):
        flow_bench.antenna_violations(case("route_no_antenna.log"))


# derate

def test_derate_from_written_sdc():
    assert flow_bench.derate_pct(case("final.sdc")) == pytest.approx(5.0)


def test_smallest_of_split_derates():
    assert flow_bench.derate_pct(case("final_split_derates.sdc")) == pytest.approx(3.0)


def test_missing_derate_raises():
    with pytest.raises(ReportError, match="set_timing_derate"):
        flow_bench.derate_pct(case("final_no_derate.sdc"))


def test_garbled_derate_raises():
    with pytest.raises(ReportError, match="1,05"):
        flow_bench.derate_pct(case("final_garbled_derate.sdc"))


# cells, area and power

def test_cells_without_fill_and_tap():
    cells, area = flow_bench.logic_cells(case("final_report.log"))
    assert cells == 13050
    assert area == pytest.approx(104800.25)


def test_missing_cell_usage_raises():
    with pytest.raises(ReportError, match="report_cell_usage"):
        flow_bench.logic_cells(case("route.log"))


def test_garbled_cell_usage_raises():
    with pytest.raises(ReportError, match="Sequential"):
        flow_bench.logic_cells(case("final_report_garbled.log"))


def test_core_area_from_metrics():
    assert flow_bench.core_area(case("final_metrics.json")) == pytest.approx(217378.5)


def test_missing_core_area_raises():
    with pytest.raises(ReportError, match="core__area"):
        flow_bench.core_area('{"finish__design__die__area": 220806}')


def test_power_in_milliwatts():
    assert flow_bench.total_power_mw(case("power_typical.rpt")) == pytest.approx(6.42)


def test_garbled_power_raises():
    with pytest.raises(ReportError, match="Total"):
        flow_bench.total_power_mw(case("power_garbled.rpt"))
