import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise  # noqa: E402
import prbs  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = characterise.UI
TAU = 1 / (2 * np.pi * 0.8e9)


def first_order(f, ohms=-7500.0, delay=0.0):
    return ohms / (1 + 2j * np.pi * f * TAU) * np.exp(-2j * np.pi * f * delay)


def time_domain_pulse(t, ohms=-7500.0, delay=0.0, step=0.1e-12):
    """trapezoid of one UI into a first-order low pass, integrated on a fine grid"""
    edge = characterise.EDGE
    grid = np.arange(-1e-9, t[-1] + step, step)
    x = np.clip((grid + edge / 2) / edge, 0, 1) - np.clip((grid - UI + edge / 2) / edge, 0, 1)
    y = np.zeros_like(grid)
    for n in range(1, len(grid)):
        y[n] = y[n - 1] + step * (ohms * x[n - 1] - y[n - 1]) / TAU
    return np.interp(t - delay, grid, y)


def grid(points=101, stop=10e9):
    return np.linspace(1e3, stop, points)


# pulse from the ac response

@pytest.mark.parametrize("delay", [0.0, 150e-12])
def test_pulse_from_ac_matches_time_domain(delay):
    f = grid()
    t, v = characterise.pulse_from_ac(f, first_order(f, delay=delay))
    expected = time_domain_pulse(t, delay=delay)
    assert np.max(np.abs(v - expected)) < 0.01 * np.max(np.abs(expected))

    # the peak lies after the UI's start by the delay, and keeps the sign of the gain
    assert t[np.argmin(v)] == pytest.approx(t[np.argmin(expected)], abs=2 * characterise.PULSE_STEP)
    assert v.min() < 0 < -v.min()


def test_pulse_cursors_add_up_to_the_dc_gain():
    f = grid()
    t, v = characterise.pulse_from_ac(f, first_order(f, ohms=3000.0))
    cursors = np.interp(0.4e-9 + UI * np.arange(-2, 16), t, v)
    assert cursors.sum() == pytest.approx(3000.0, rel=0.01)


@pytest.mark.parametrize("f", [np.linspace(0, 10e9, 5), np.geomspace(1e6, 1e10, 101), np.linspace(1e8, 1e10, 100)])
def test_pulse_from_ac_needs_a_uniform_grid_from_dc(f):
    with pytest.raises(MeasureError):
        characterise.pulse_from_ac(f, first_order(f))


# logarithmic sweep for the response plot

def write_sweep(path, f, h, names=("frequency", "re_h", "im_h")):
    rows = [" ".join(names)] + [f"{x:.9e} {y.real:.9e} {y.imag:.9e}" for x, y in zip(f, h)]
    path.write_text("\n".join(rows) + "\n")


def log_grid(start=10e6, stop=10e9):
    return np.geomspace(start, stop, 61)


def test_log_response_of_first_order(tmp_path):
    f = log_grid()
    write_sweep(tmp_path / "ac_log_4_2.txt", f, first_order(f))
    write_sweep(tmp_path / "ac_log_2_4.txt", f, first_order(f, ohms=-3000.0))
    found, h = characterise.log_response(str(tmp_path), 4, 2)
    assert found[0] == pytest.approx(10e6) and found[-1] == pytest.approx(10e9)

    # at 1 GHz the pole gives -2927 + 3659j ohms
    at = np.argmin(np.abs(found - 1e9))
    assert h[at].real == pytest.approx(-7500.0 / 2.5625, rel=1e-6)
    assert h[at].imag == pytest.approx(7500.0 * 1.25 / 2.5625, rel=1e-6)
    assert 20 * np.log10(abs(h[0])) == pytest.approx(20 * np.log10(7500.0), abs=0.01)
    assert characterise.ac_bandwidth(found, h) == pytest.approx(0.8e9, rel=0.02)


@pytest.mark.parametrize("damage", ["missing", "column", "late start", "low stop", "out of order", "garbled"])
def test_log_response_needs_the_whole_sweep(tmp_path, damage):
    f = log_grid()
    path = tmp_path / "ac_log_3_1.txt"
    if damage == "column":
        write_sweep(path, f, first_order(f), names=("frequency", "re_h", "im_x"))
    elif damage == "late start":
        linear = characterise.AC_STOP / (characterise.AC_POINTS - 1) * np.arange(1, characterise.AC_POINTS)
        write_sweep(path, linear, first_order(linear))
    elif damage == "low stop":
        write_sweep(path, log_grid(stop=5e9), first_order(log_grid(stop=5e9)))
    elif damage == "out of order":
        f[[30, 31]] = f[[31, 30]]
        write_sweep(path, f, first_order(f))
    elif damage == "garbled":
        write_sweep(path, f, first_order(f))
        path.write_text(path.read_text().replace("e+07", "e+0x", 1))
    with pytest.raises(MeasureError):
        characterise.log_response(str(tmp_path), 3, 1)


def test_ac_responses_need_both_sweeps(tmp_path):
    f = grid()
    write_sweep(tmp_path / "ac_3_0.txt", f, first_order(f))
    env = {"dir": str(tmp_path)}
    responses = characterise.ac_responses(env, {"ac_3_0": 1.0, "ac_log_3_0": 1.0}, [(3, 0)], "front_end", [(3, 0)])
    assert responses[(3, 0)][0][1] == pytest.approx(1e8, rel=1e-3)
    assert characterise.ac_responses(env, {"ac_3_0": 1.0}, [(3, 0)], "front_end")
    with pytest.raises(MeasureError):
        characterise.ac_responses(env, {"ac_3_0": 1.0}, [(3, 0)], "front_end", [(3, 0)])


def test_bandwidth_of_first_order():
    f = grid()
    assert characterise.ac_bandwidth(f, first_order(f)) == pytest.approx(0.8e9, rel=0.02)
    assert characterise.dc_gain(f, first_order(f)) == pytest.approx(-7500.0, rel=1e-6)


# dc transfers

def test_line_fit_and_balance():
    slope, intercept = characterise.line_fit([0, 10, 20], [1.0, 3.0, 5.0])
    assert (slope, intercept) == (pytest.approx(0.2), pytest.approx(1.0))
    assert characterise.balance_code([0, 8, 16], [-0.3, -0.1, 0.1]) == pytest.approx(12.0)
    assert characterise.balance_code([0, 8, 16], [0.3, 0.1, -0.1]) == pytest.approx(12.0)
    with pytest.raises(MeasureError):
        characterise.balance_code([0, 8, 16], [0.3, 0.2, 0.1])
    with pytest.raises(MeasureError):
        characterise.line_fit([1, 1], [0, 1])


@pytest.mark.parametrize("swing", [0.2, 0.45])
def test_tanh_swing_recovers_the_limit(swing):
    current = np.linspace(-40e-6, 40e-6, 33)
    ohms = -15000.0
    output = swing * np.tanh(ohms * current / swing)
    assert characterise.tanh_swing(current, output, ohms, 0.5) == pytest.approx(swing, rel=0.01)


def test_tanh_swing_rejects_a_dead_output():
    current = np.linspace(-40e-6, 40e-6, 33)
    with pytest.raises(MeasureError):
        characterise.tanh_swing(current, np.zeros_like(current), -15000.0, 0.5)


# sampler trim

def test_trip_bracket():
    levels = [-0.02, -0.01, 0.0, 0.01]
    assert characterise.trip_bracket(levels, [0, 0, 1, 1]) == (-0.01, 0.0)
    for decisions in [[1, 1, 1, 1], [0, 0, 0, 0], [0, 1, 0, 1], [1, 0, 0, 1]]:
        with pytest.raises(MeasureError):
            characterise.trip_bracket(levels, decisions)


def test_trip_grids_never_hold_zero():
    coarse = np.linspace(*characterise.SAMPLER_RANGE, characterise.SAMPLER_LEVELS)
    assert coarse[0] < 0 < coarse[-1]
    grids = [coarse] + [np.linspace(low, high, characterise.SAMPLER_LEVELS) for low, high in zip(coarse, coarse[1:])]
    assert min(np.min(np.abs(grid)) for grid in grids) > 1e-4


def test_trim_table_signs_and_sums():
    trips = {0: 0.001, 1: 0.004, 2: 0.007, 4: 0.012, 8: 0.022}
    table = characterise.trim_table(trips)
    assert len(table) == 32
    assert table[0] == 0.0 and table[16] == 0.0
    assert table[1] == pytest.approx(0.003)
    assert table[3] == pytest.approx(0.009)
    assert table[15] == pytest.approx(0.003 + 0.006 + 0.011 + 0.021)
    assert table[16 + 5] == pytest.approx(-(0.003 + 0.011))


def test_signed_codes():
    assert characterise.trim_code(5) == 5
    assert characterise.trim_code(-5) == 21
    assert characterise.signed_code(-127, 8) == 255
    with pytest.raises(MeasureError):
        characterise.trim_code(16)


# history

def test_history_table_finds_a_level_shift():
    bits = prbs.precode(prbs.prbs7(160))
    linear = np.zeros(len(bits))
    measured = np.where(bits == 1, 0.01, 0.0) + np.where(np.roll(bits, 1) == 1, -0.004, 0.0)
    table = characterise.history_table(measured, linear, bits, 20)
    assert table["100"] == pytest.approx(0.01)
    assert table["010"] == pytest.approx(-0.004)
    assert table["110"] == pytest.approx(0.006)
    assert table["000"] == pytest.approx(0.0)


def test_history_table_needs_every_history():
    bits = np.array([0, 1] * 40)
    with pytest.raises(MeasureError):
        characterise.history_table(np.zeros(80), np.zeros(80), bits, 2)


# deck text

def test_subckt_ports_follow_continuations(tmp_path):
    import spice
    path = tmp_path / "cells.spice"
    path.write_text(".subckt block a b\n+ c d\nx1 a b c d other\n.ends block\n")
    assert spice.subckt_ports("block", str(path)) == ["a", "b", "c", "d"]
    with pytest.raises(MeasureError):
        spice.subckt_ports("missing", str(path))
    with pytest.raises(MeasureError):
        spice.subckt_ports("block", str(tmp_path / "none.spice"))


LANE = """\
.subckt rx_lane pd ck out
+ vdd vss
* front end
xafe pd mid_p mid_n
+ vdd vss afe
xbuf ck mid_p mid_n q vdd vss buf ; wire estimate
cw_out out vss 5f
.ends rx_lane
"""


def test_lane_without_front_end(tmp_path):
    path = tmp_path / "lane.spice"
    path.write_text(LANE)
    ports, text = characterise.lane_without_front_end(str(path))

    # pd only fed the front end, and its outputs become ports after the lane's own
    assert ports == ["ck", "out", "vdd", "vss", "mid_p", "mid_n"]
    assert text.splitlines()[0] == ".subckt rx_clocks ck out vdd vss mid_p mid_n"
    assert "xafe" not in text and "afe\n" not in text
    assert "xbuf ck mid_p mid_n q vdd vss buf ; wire estimate" in text
    assert text.endswith(".ends rx_clocks")


def test_lane_without_front_end_of_the_lane():
    ports, _ = characterise.lane_without_front_end()
    assert {"ck0", "ck90", "ck180", "ck270", "rst", "trim_m_4", "afe_p", "th_mn"} <= set(ports)
    assert not {"pd", "iref", "idac0", "bw0", "thh0", "mute"} & set(ports)


@pytest.mark.parametrize("damage", [lambda text: text.replace("xafe", "xfront"),
                                    lambda text: text.replace("xbuf", "xafe"),
                                    lambda text: text.replace("rx_lane", "rx_other")])
def test_lane_without_front_end_needs_one_front_end(tmp_path, damage):
    path = tmp_path / "lane.spice"
    path.write_text(damage(LANE))
    with pytest.raises(MeasureError):
        characterise.lane_without_front_end(str(path))
    with pytest.raises(MeasureError):
        characterise.lane_without_front_end(str(tmp_path / "none.spice"))


def test_front_end_levels_split_the_offsets():
    dc = {"afe_cm_v": 0.9, "th_cm_v": 0.8, "high": (0.002, 0.002), "low": (-0.004, -0.002), "monitor": (0.0, 0.002)}
    levels = characterise.front_end_levels(dc)
    assert levels["afe_p"] == levels["afe_n"] == 0.9
    assert levels["th_hp"] - levels["th_hn"] == pytest.approx(0.002)
    assert levels["th_lp"] - levels["th_ln"] == pytest.approx(-0.004)
    assert (levels["th_lp"] + levels["th_ln"]) / 2 == pytest.approx(0.8)
    assert len(levels) == 8


def test_agreed_values():
    assert characterise.agreed(1.5e-10, 1.5e-10 + 2e-14, 1e-13, "path") == 1.5e-10
    for used in [1.5e-10 + 2e-13, 1.5e-10 - 2e-13, float("nan")]:
        with pytest.raises(MeasureError):
            characterise.agreed(1.5e-10, used, 1e-13, "path")


def test_balanced_idac():
    assert characterise.balanced_idac(58.0, 57.6) == 58
    assert characterise.balanced_idac(57.0, 57.4) == 57
    for used, balance in [(57.0, 57.6), (58.0, 57.4), (57.5, 57.5), (float("nan"), 57.0)]:
        with pytest.raises(MeasureError):
            characterise.balanced_idac(used, balance)


def test_noise_runs_after_every_ac_sweep_without_klu():
    steps = characterise.small_signal_steps([(0, 1), (3, 2)], [(3, 1)], 1.8, [(0, 1), (3, 2)])
    switch = steps.index("option sparse")
    assert all(not step.startswith("noise ") for step in steps[:switch])
    assert all(not step.startswith("ac ") for step in steps[switch:])
    assert sum(step.startswith("noise ") for step in steps) == 1
    assert steps.count("ac lin 101 1e3 1.0000e+10") == 2
    assert steps.count("ac dec 20 1.0000e+07 1.0000e+10") == 2
    assert sum(step.startswith("ac ") for step in steps) == 4
    # an operating point only at the nominal gain
    assert sum(step == "op" for step in steps) == 1


def test_noise_band_and_vector_exact():
    # output noise at the sampler input from 10 MHz to 10 GHz, five points a decade
    steps = characterise.small_signal_steps([(3, 1)], [(3, 1)], 1.8)
    noise = steps.index("noise v(afe_p,afe_n) iph dec 5 1.000e+07 1.000e+10")

    assert steps[noise + 1:noise + 3] == ["setplot", 'echo "@ noise_3_1 $&onoise_total"']
    assert characterise.output_noise({"noise_3_1": 2e-3}, [(3, 1)], "front_end") == {(3, 1): 2e-3}


def test_log_sweep_follows_the_linear_one_into_its_own_file():
    steps = characterise.small_signal_steps([(0, 1), (3, 2)], [], 1.8, [(0, 1), (3, 2)])
    for bw, vga in [(0, 1), (3, 2)]:
        linear = steps.index(f"wrdata ac_{bw}_{vga}.txt re_h im_h")
        logarithmic = steps.index(f"wrdata ac_log_{bw}_{vga}.txt re_h im_h")
        assert steps[logarithmic - 3].startswith("ac dec ") and steps[linear - 3].startswith("ac lin ")
        assert linear < logarithmic
        assert steps[logarithmic + 1] == f'echo "@ ac_log_{bw}_{vga} 1"'


def test_log_sweep_only_at_the_plotted_codes():
    steps = characterise.small_signal_steps([(0, 1), (3, 2)], [], 1.8, [(3, 2)])

    assert steps.count("ac dec 20 1.0000e+07 1.0000e+10") == 1
    assert "wrdata ac_log_3_2.txt re_h im_h" in steps and "wrdata ac_log_0_1.txt re_h im_h" not in steps
    assert characterise.plotted_codes() == [(bw, 1) for bw in range(8)]


def test_refine_steps_echo_each_bracket():
    points = [(0.0, 0), (1e-9, 0), (1.02e-9, 1)]
    steps = "\n".join(characterise.refine_steps(1, 2, 0.9, points, [1e-9, 2e-9], 1.8))
    for n in range(2):
        assert f'echo "@ low1_{n} $&low"' in steps and f'echo "@ high1_{n} $&high"' in steps
        assert f"alter @vinp{n}[pwl] = level_p" in steps and f"alter @vinn{n}[pwl] = level_n" in steps
    assert "let level_p[5] = 0.9 + (low + 1 * spacing) / 2" in steps
    assert "let level_n[5] = 0.9 - (low + 1 * spacing) / 2" in steps


def captured_decks(monkeypatch):
    """deck texts that the model hands to ngspice, the first stopping the bench"""
    import spice
    decks = []

    def run(env, name, text):
        decks.append((name, text))
        raise MeasureError("stopped after the deck text")
    monkeypatch.setattr(spice, "run", run)
    return decks


ENV = {"header": "h.spice", "netlist": "n.spice", "dir": ".", "vdd": 1.8, "corner": "tt", "temp": 27.0,
       "temp_override": False}


def test_front_end_in_one_deck(monkeypatch):
    decks = captured_decks(monkeypatch)
    with pytest.raises(MeasureError):
        characterise.front_end(ENV, characterise.plotted_codes())
    (name, text), = decks
    lines = text.splitlines()
    ops = [n for n, line in enumerate(lines) if line == "op"]
    sweeps = [n for n, line in enumerate(lines) if line.startswith("ac lin")]
    logarithmic = [n for n, line in enumerate(lines) if line.startswith("ac dec")]
    noises = [n for n, line in enumerate(lines) if line.startswith("noise ")]
    balance = lines.index('echo "@ idac_used $&idac"')
    assert ".option klu" in lines
    assert len(sweeps) == 32 and len(noises) == len(characterise.noise_codes())
    assert len(logarithmic) == 8 and logarithmic[-1] < lines.index("option sparse")
    # dc sweep, then the idac balance, then the transfers, then ac under KLU, then noise without it
    transfers = [n for n, line in enumerate(lines) if line.startswith("alter @iph[pwl]")]
    assert ops[0] < balance < transfers[0] and transfers[-1] < sweeps[0]
    assert sweeps[-1] < lines.index("option sparse") < noises[0]
    assert len(transfers) == 4
    assert ["alter vc_vga0 dc=1.8", "alter vc_vga1 dc=0"] == lines[transfers[2] - 2:transfers[2]]
    assert lines[transfers[2] + 1].startswith("tran ")
    assert "iph 0 pd_anode dc 2.444444e-05 ac 1 pwl(0 2.444444e-05 1 2.444444e-05)" in lines


def sweep_steps(lines):
    """(time, current) corners of the staircase that a transfer sweep writes"""
    line = next(line for line in lines if line.startswith("alter @iph[pwl]"))
    values = [float(value) for value in line.split("= [")[1].split("]")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def test_transfer_sweep_about_its_centre():
    lines = "\n".join(characterise.transfer_sweep("3_1", 3, 1, 27e-6, 1.8)).splitlines()
    corners = sweep_steps(lines)

    # 40 uA either way in 4 uA steps, each held 16 ns and reached in 1 ns
    assert len(corners) == 42
    assert [current for _, current in corners[::2]] == pytest.approx((27e-6 + 4e-6 * np.arange(-10, 11)).tolist())
    assert corners[1][0] - corners[0][0] == pytest.approx(16e-9) and corners[2][0] - corners[1][0] == pytest.approx(1e-9)
    # step 3 is read 50 ps before its hold ends and 8 ns earlier
    assert "meas tran end3 find swept at=6.6950e-08" in lines and "meas tran mid3 find swept at=5.9000e-08" in lines
    assert float(next(line for line in lines if line.startswith("tran ")).split()[2]) >= corners[-1][0]
    assert 'echo "@ transfer_3_1_20 $&end20"' in lines and 'echo "@ settle_3_1_20 $&mid20"' in lines
    assert not any("transfer_3_1_21" in line for line in lines)


def transfer_results(label="3_1", slope=-500.0, moving=0.0):
    results = {}
    for point in range(21):
        value = slope * 4e-6 * (point - 10) + 0.01
        results[f"transfer_{label}_{point}"] = value
        results[f"settle_{label}_{point}"] = value - moving
    return results


def test_swept_transfer_known_answer():
    transfer = characterise.swept_transfer(transfer_results(moving=3.9e-3), "3_1", (3, 1), 0.3e-6, "front_end")

    assert transfer["net_a"] == pytest.approx((0.3e-6 + 4e-6 * np.arange(-10, 11)).tolist())
    assert transfer["v"][0] == pytest.approx(0.03) and transfer["v"][-1] == pytest.approx(-0.01)


@pytest.mark.parametrize("damage", ["missing point", "missing settling", "folded", "flat", "off the balance",
                                    "still moving"])
def test_swept_transfer_garbled_fails(damage):
    results, net = transfer_results(), 0.3e-6
    if damage == "missing point":
        del results["transfer_3_1_13"]
    elif damage == "missing settling":
        del results["settle_3_1_0"]
    elif damage == "folded":
        results["transfer_3_1_13"] = results["settle_3_1_13"] = 1.0
    elif damage == "flat":
        results = transfer_results(slope=0.0)
    elif damage == "still moving":
        results = transfer_results(moving=-4.1e-3)
    else:
        net = 50e-6
    with pytest.raises(MeasureError):
        characterise.swept_transfer(results, "3_1", (3, 1), net, "front_end")


def test_front_end_transfers_about_the_balanced_idac(monkeypatch):
    import spice
    results = {}
    for bw, vga in characterise.TRANSFER_CODES:
        results.update(transfer_results(f"{bw}_{vga}", slope=-1000.0 * (vga + 1)))
    monkeypatch.setattr(spice, "run", lambda env, name, text: dict(results, idac_used=60.0))
    dc = {"idac_lsb_a": 0.4e-6, "idac_fixed_a": 2e-6, "idac_balance": 60.2, "swing_v": 0.5, "mute_v": 0.0}
    monkeypatch.setattr(characterise, "dc_figures", lambda results, deck: dc)
    response = (np.array([1e3, 1e9]), np.array([-5000.0 + 0j, -3000.0 + 0j]), 0.01)
    monkeypatch.setattr(characterise, "ac_responses", lambda env, results, codes, deck, logged: {
        code: response for code in codes})
    monkeypatch.setattr(characterise, "pulse_from_ac", lambda f, h: (np.arange(8.0), np.zeros(8)))
    monkeypatch.setattr(characterise, "ac_bandwidth", lambda f, h: 0.8e9)
    monkeypatch.setattr(characterise, "output_noise", lambda results, codes, deck: {code: 1e-3 for code in codes})

    _, afe = characterise.front_end(ENV)

    # idac 60 sinks 22 uA, so the mean light of 24.4 uA leaves 2.4 uA at the centre of every sweep
    net = characterise.I_MEAN - 22e-6
    assert sorted(afe["transfer"]) == ["3,0", "3,1", "3,2", "3,3"]
    assert afe["transfer"]["3,2"]["net_a"][10] == pytest.approx(net)
    assert afe["transfer"]["3,2"]["net_a"][11] - afe["transfer"]["3,2"]["net_a"][10] == pytest.approx(4e-6)
    assert afe["transfer"]["3,2"]["v"][11] - afe["transfer"]["3,2"]["v"][10] == pytest.approx(-12e-3)


def test_sampler_passes_in_one_deck(monkeypatch):
    decks = captured_decks(monkeypatch)
    with pytest.raises(MeasureError):
        characterise.sampler_trips(ENV, 0.93, 0.85)
    (name, text), = decks
    lines = text.splitlines()
    runs = [n for n, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == characterise.SAMPLER_PASSES
    # the second pass's inputs are set from the first pass's decisions
    first = lines.index("meas tran q0_0 find v(q0) at=1.417500e-09")
    assert runs[0] < first < lines.index("alter @vinp4[pwl] = level_p") < runs[1]


def test_condition_sets_temperature_and_supply():
    import spice
    env = {"header": "h.spice", "netlist": "n.spice", "dir": ".", "vdd": 1.8, "corner": "tt", "temp": 27.0,
           "temp_override": False}
    assert ".temp" not in spice.deck_text(env, "title", "", "")
    hot = spice.condition(env, temp=125, vdd=1.71)
    assert ".temp 125" in spice.deck_text(hot, "title", "", "")
    assert "vsupply supply 0 1.71" in characterise.far_end(hot, "dc 0")
    assert env["vdd"] == 1.8


# linear model

def box_params(height=-5000.0, offset=0.01):
    """a pulse of one UI with flat top, so each sample sees exactly one bit"""
    step = UI / 32
    t0 = -UI
    times = t0 + step * np.arange(128)
    values = np.where((times >= 0) & (times < UI), height, 0.0)
    return {"afe": {"pulse": {"3,1": {"t0_s": t0, "dt_s": step, "v_per_a": list(values)}},
                    "ohms_dc": {"3,1": height}, "offset_v": offset, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6}}


def test_linear_samples_of_a_box_pulse():
    params = box_params()
    bits = np.array([0, 1, 1, 0, 1])
    instants = characterise.DATA_START + (np.arange(5) + 0.5) * UI
    values = characterise.linear_samples(params, 3, 1, 8, bits, instants)
    zero = 0.01 + -5000.0 * (characterise.I_ZERO - 0.0)
    swing = -5000.0 * (characterise.I_ONE - characterise.I_ZERO)
    assert values == pytest.approx(zero + swing * bits, abs=1e-9)

    # idac takes current from the input, which moves the output against the light
    lower = characterise.linear_samples(params, 3, 1, 10, bits, instants)
    assert lower - values == pytest.approx(np.full(5, 5000.0 * 1e-6), abs=1e-9)


def test_code_noise_scales_by_gain():
    measured = {(bw, 1): 1e-3 * (1 + 0.1 * bw) for bw in range(8)}
    measured.update({(3, 0): 0.8e-3, (3, 2): 2.6e-3, (3, 3): 4.0e-3})
    noise = characterise.code_noise(measured)
    assert len(noise) == 32
    assert noise[(3, 2)] == pytest.approx(2.6e-3)
    assert noise[(7, 1)] == pytest.approx(1.7e-3)
    assert noise[(7, 3)] == pytest.approx(1.7e-3 * 4.0 / 1.3)
    assert noise[(0, 0)] == pytest.approx(1e-3 * 0.8 / 1.3)
    assert len(characterise.noise_codes()) == 11


# the TIA's gain loop

def test_gain_loop_in_its_working_range_passes():
    assert characterise.check_gain_loop(0.85, "deck") == 0.85
    assert characterise.check_gain_loop(np.float64(0.69), "deck") == 0.69


@pytest.mark.parametrize("vcn", [1.05e-6, 0.49, 1.4, float("nan"), None, "0.85"])
def test_gain_loop_states_that_power_up_never_reaches_fail(vcn):
    with pytest.raises(MeasureError):
        characterise.check_gain_loop(vcn, "deck")


def test_gain_loop_guard_solves_again_with_source_stepping():
    lines = characterise.gain_loop_guard("vcn_here", "xlane.xafe.xtia.vcn")
    assert lines[0] == "let loop_off = (v(xlane.xafe.xtia.vcn) lt 0.6) + (v(xlane.xafe.xtia.vcn) gt 1.3)"
    assert lines[1:5] == ["if loop_off > 0", "option gminsteps=0", "op", "end"]
    assert lines[-1] == 'echo "@ vcn_here $&v(xlane.xafe.xtia.vcn)"'


def test_first_operating_point_reports_the_gain_loop():
    steps = characterise.dc_steps(1.8)
    assert steps[0] == "op"
    assert steps[1:7] == characterise.gain_loop_guard("tia_vcn")


@pytest.mark.real_netlist
def test_gain_loop_nodeset_follows_the_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* tia, extracted by Magic\n.subckt tia in out\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt tia in out\n.ends\n")
    assert "v(xafe.xtia.xbias_tp)=0.9" in characterise.gain_loop_nodeset("xafe.xtia", str(extracted))
    assert "v(xafe.xtia.xbias.tp)=0.9" in characterise.gain_loop_nodeset("xafe.xtia", str(schematic))
    assert characterise.gain_loop_nodeset("xafe.xtia", str(schematic)).startswith(".nodeset v(xafe.xtia.vcn)=0.85 ")
    with pytest.raises(MeasureError):
        characterise.gain_loop_nodeset("xafe.xtia", str(tmp_path / "absent.spice"))


def test_prbs_transient_runs_past_the_last_sample(monkeypatch):
    decks = captured_decks(monkeypatch)
    bits = [0, 1] * 8
    with pytest.raises(MeasureError):
        characterise.prbs_transient(dict(ENV, netlist="n.spice"), {"bw": 3, "vga": 1, "idac": 60}, bits=bits)
    (name, text), = decks
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    # a bit sampled 2.1 UI after it starts, as at ss, lies inside the run, and the run is not doubled
    last_sample = characterise.DATA_START + (len(bits) - 1 + 2.1) * UI
    assert last_sample < stop < characterise.DATA_START + 2 * len(bits) * UI
