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
    assert flow_bench.corner_slacks(text, "setup") == {"slow": 0.412, "fast": 1.3, "ss_n40c": 0.635}
    assert flow_bench.corner_slacks(text, "hold") == {"slow": 0.15, "fast": 0.09, "ss_n40c": 0.21}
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


def test_cells_by_kind():
    kinds = flow_bench.cell_kinds(case("final_report.log"))
    assert kinds == {"antenna": 4, "clock_buffer": 175, "timing_repair_buffer": 3300, "inverter": 320,
                     "clock_inverter": 78, "sequential": 1138, "multi_input_combinational": 8035}
    assert sum(kinds.values()) == flow_bench.logic_cells(case("final_report.log"))[0]


def test_garbled_cells_by_kind_raises():
    with pytest.raises(ReportError, match="Sequential"):
        flow_bench.cell_kinds(case("final_report_garbled.log"))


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


# the ss_n40c corner

def test_cold_corner_worst():
    text = case("corners_cold_worst.rpt")
    setup = flow_bench.corner_slacks(text, "setup")
    assert setup == {"slow": 0.412, "fast": 1.3, "ss_n40c": 0.286}
    assert flow_bench.worst_slack(text, "setup") == pytest.approx(0.286)
    assert flow_bench.corner_slacks(text, "hold")["ss_n40c"] == pytest.approx(0.041)


def test_slow_corner_worst_beside_cold():
    slacks = flow_bench.corner_slacks(case("corners_cold_best.rpt"), "setup")
    assert min(slacks, key=slacks.get) == "slow"
    assert min(slacks.values()) == pytest.approx(0.412)


def test_fast_corner_worst_beside_cold():
    slacks = flow_bench.corner_slacks(case("corners_fast_setup_slow_hold.rpt"), "setup")
    assert min(slacks, key=slacks.get) == "fast"
    assert min(slacks.values()) == pytest.approx(0.325)


def test_locked_slack_leaves_out_a_worse_cold_corner():
    text = case("corners_cold_worst.rpt")
    assert flow_bench.locked_slack(flow_bench.corner_slacks(text, "setup")) == pytest.approx(0.412)
    assert flow_bench.locked_slack(flow_bench.corner_slacks(text, "hold")) == pytest.approx(0.09)


def test_locked_slack_picks_the_worse_of_slow_and_fast():
    assert flow_bench.locked_slack({"slow": -0.2, "fast": 0.3, "ss_n40c": 0.5}) == pytest.approx(-0.2)
    assert flow_bench.locked_slack({"slow": 0.3, "fast": -0.2, "ss_n40c": 0.5}) == pytest.approx(-0.2)


def test_missing_cold_corner_raises():
    with pytest.raises(ReportError, match="ss_n40c report_checks -path_delay max"):
        flow_bench.corner_slacks(case("corners_missing_cold.rpt"), "setup")


def test_garbled_cold_corner_raises():
    with pytest.raises(ReportError, match="0.63.50"):
        flow_bench.corner_slacks(case("corners_cold_garbled.rpt"), "setup")


# CPU time by step

def test_step_cpu_is_user_and_system():
    assert flow_bench.step_cpu_s(case("step_cts.log"), "4_1_cts.log") == pytest.approx(47.84)


def test_step_without_time_line_raises():
    with pytest.raises(ReportError, match="5_2_route.log: 0 CPU time lines"):
        flow_bench.step_cpu_s(case("step_crashed.log"), "5_2_route.log")


def step_logs():
    text = case("step_cts.log")
    return {name: text for name in ("1_2_yosys.log", "2_1_floorplan.log", "3_3_place_gp.log", "4_1_cts.log",
                                    "5_1_grt.log", "5_2_route.log", "5_3_fillcell.log", "6_report.log")}


def test_cpu_summed_by_stage():
    logs = step_logs()
    logs["5_2_route.log"] = case("step_cts.log").replace("user 39.08 sys 8.76", "user 600.5 sys 9.5")
    logs["3_4_place_resized.log"] = case("step_cts.log").replace("user 39.08 sys 8.76", "user 1.5 sys 0.5")
    stages = flow_bench.stage_cpu_s(logs)
    assert stages["detailed_route"] == pytest.approx(610.0)
    assert stages["global_route"] == pytest.approx(47.84)
    assert stages["place"] == pytest.approx(49.84)
    assert sum(stages.values()) == pytest.approx(7 * 47.84 + 610.0 + 2.0)


def test_log_of_no_step_raises():
    logs = step_logs()
    logs["7_signoff.log"] = case("step_cts.log")
    with pytest.raises(ReportError, match="7_signoff.log belongs to no step"):
        flow_bench.stage_cpu_s(logs)


def test_missing_stage_raises():
    logs = step_logs()
    del logs["5_2_route.log"]
    with pytest.raises(ReportError, match="no flow log of detailed_route"):
        flow_bench.stage_cpu_s(logs)


def test_crashed_step_raises():
    logs = step_logs()
    logs["5_2_route.log"] = case("step_crashed.log")
    with pytest.raises(ReportError, match="5_2_route.log"):
        flow_bench.stage_cpu_s(logs)


# power from switching activity

def test_energy_per_bit_from_power():
    assert flow_bench.energy_pj(4.8) == pytest.approx(1.5)
    power = flow_bench.total_power_mw(case("power_activity.rpt"))
    assert power == pytest.approx(2.400025)
    assert flow_bench.energy_pj(power) == pytest.approx(0.750008, abs=1e-6)


def test_annotation_counted():
    assert flow_bench.activity_annotation(case("power_activity.rpt")) == (20519, 2)


def test_power_without_saif_annotation_raises():
    with pytest.raises(ReportError, match="3 pins took no activity"):
        flow_bench.activity_annotation(case("power_not_annotated.rpt"))
    with pytest.raises(ReportError, match="annotation table"):
        flow_bench.activity_annotation(case("power_typical.rpt"))


def test_unannotated_logic_pin_raises():
    text = case("power_activity.rpt").replace("ANTENNA_2/DIODE", "_0712_/X")
    with pytest.raises(ReportError, match="1 pins took no activity .*_0712_/X"):
        flow_bench.activity_annotation(text)


def test_unannotated_count_without_its_list_raises():
    text = case("power_activity.rpt").replace("unannotated     2", "unannotated     3")
    with pytest.raises(ReportError, match="lists 2 unannotated pins for 3"):
        flow_bench.activity_annotation(text)


def test_saif_window_between_dumps():
    window = flow_bench.saif_window(case("activity_lock.saif"), case("activity_end.saif"))
    assert "(DURATION 400000)" in window
    assert "(ck100 (T0 200000) (T1 200000) (TZ 0) (TX 0) (TB 0) (TC 80))" in window
    assert "(Q (T0 100000) (T1 300000) (TZ 0) (TX 0) (TB 0) (TC 10))" in window
    assert "(INSTANCE u_checker.history_q[0]$_DFF_PN0_" in window
    assert "stop" not in window


def test_saif_window_in_wrong_order_raises():
    with pytest.raises(ReportError, match="duration"):
        flow_bench.saif_window(case("activity_end.saif"), case("activity_lock.saif"))


def test_saif_window_with_fewer_toggles_raises():
    with pytest.raises(ReportError, match="do not fit"):
        flow_bench.saif_window(case("activity_lock.saif"), case("activity_end_fewer_toggles.saif"))


def test_garbled_saif_raises():
    with pytest.raises(ReportError, match="4O0000"):
        flow_bench.saif_window(case("activity_lock.saif"), case("activity_end_garbled.saif"))


# recording and replay

def recording(name):
    return flow_bench.parse_recording(case(name).splitlines())


def test_recording_split_into_stimulus_and_outputs():
    stimulus, outputs = recording("record.txt")
    assert len(stimulus) == len(outputs) == 14
    assert stimulus[6] == "111 0 01 0000 0 f54c"
    assert outputs[10] == ("0800000421099b466a3c", "0008", "8207f54c", "1")
    assert flow_bench.lock_line(outputs) == 10


def test_recording_without_lock_raises():
    _, outputs = recording("record_no_lock.txt")
    with pytest.raises(ReportError, match="never locked"):
        flow_bench.lock_line(outputs)


def test_unknown_input_in_recording_raises():
    with pytest.raises(ReportError, match="line 5"):
        recording("record_unknown_input.txt")


def test_short_recording_line_raises():
    with pytest.raises(ReportError, match="line 3"):
        recording("record_short_line.txt")


def test_failure_seen_in_a_status_read():
    stimulus, outputs = recording("record_failed.txt")
    assert flow_bench.failure_line(stimulus, outputs) == 10


def test_stale_read_after_the_address_returns_is_not_a_failure():
    stimulus, outputs = recording("record_failed.txt")
    for index in (10, 11, 12):
        outputs[index] = (outputs[index][0], "0034", *outputs[index][2:])
    with pytest.raises(ReportError, match="never failed"):
        flow_bench.failure_line(stimulus, outputs)


def test_recording_without_failure_raises():
    stimulus, outputs = recording("record.txt")
    with pytest.raises(ReportError, match="never failed"):
        flow_bench.failure_line(stimulus, outputs)


def test_replay_equal_to_recording():
    _, outputs = recording("record.txt")
    assert flow_bench.first_mismatch(outputs, list(outputs)) is None


def test_replay_difference_found():
    _, outputs = recording("record.txt")
    replayed = list(outputs)
    replayed[11] = ("0800000421099b466a3c", "0008", "8207f54d", "1")
    assert flow_bench.first_mismatch(outputs, replayed) == 11
    replayed[9] = ("08000004210b6b466a3c", "0008", "ee9637b5", "1")
    assert flow_bench.first_mismatch(outputs, replayed) == 9


def test_unknown_recorded_digits_are_not_compared():
    _, outputs = recording("record.txt")
    recorded = list(outputs)
    recorded[12] = ("0800000421099b466a3c", "000x", "8207f54c", "1")
    replayed = list(outputs)
    replayed[12] = ("0800000421099b466a3c", "0003", "8207f54c", "1")
    assert flow_bench.first_mismatch(recorded, replayed) is None


def test_garbled_response_raises():
    with pytest.raises(ReportError, match="line 2"):
        flow_bench.parse_response(["0800000421099b466a3c 0008 8207f54c 1", "0800000421099b466a3c 0008 1"])
