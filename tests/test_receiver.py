import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise  # noqa: E402
import prbs  # noqa: E402
import receiver  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = characterise.UI
CASES = Path(__file__).resolve().parent / "cases"


def pwl_points(text):
    values = [float(token) for token in text.replace("pwl(", "").replace(")", "").replace("+", "").split()]
    return np.array(values[0::2]), np.array(values[1::2])


# photocurrent

def test_photocurrent_levels_and_edges():
    t, i = pwl_points(characterise.photocurrent([0, 1, 1, 0], 1e-9))
    assert i.min() == pytest.approx(characterise.I_ZERO)
    assert i.max() == pytest.approx(characterise.I_ONE)
    assert characterise.I_ONE - characterise.I_ZERO == pytest.approx(40e-6)
    assert characterise.I_ONE / characterise.I_ZERO == pytest.approx(10)

    # half-way points of the two edges lie on the bit boundaries
    middle = (characterise.I_ZERO + characterise.I_ONE) / 2
    rising = np.interp(middle, i[:4], t[:4])
    assert rising == pytest.approx(1e-9 + UI, abs=1e-15)
    falling = np.interp(-middle, -i[3:], t[3:])
    assert falling == pytest.approx(1e-9 + 3 * UI, abs=1e-15)
    assert t[2] - t[1] == pytest.approx(100e-12 / 0.8)


def test_photocurrent_at_given_levels(monkeypatch):
    # the lane passes its own levels, so the variable moves nothing here
    monkeypatch.setenv(characterise.LANE_OMA_VARIABLE, "20")
    _, i = pwl_points(characterise.photocurrent([0, 1, 1, 0], 1e-9))
    assert (i.min(), i.max()) == pytest.approx((characterise.I_ZERO, characterise.I_ONE))
    _, i = pwl_points(characterise.photocurrent([0, 1, 1, 0], 1e-9, *characterise.light_levels(20e-6)))
    assert i.max() - i.min() == pytest.approx(20e-6)
    assert i.max() / i.min() == pytest.approx(10)


# far end's OMA

def test_lane_oma_default(monkeypatch):
    monkeypatch.delenv(characterise.LANE_OMA_VARIABLE, raising=False)
    assert characterise.lane_oma() == characterise.OMA == pytest.approx(40e-6)


@pytest.mark.parametrize("text, oma", [("20", 20e-6), ("60", 60e-6), ("80.5", 80.5e-6)])
def test_lane_oma_in_uapp(monkeypatch, text, oma):
    monkeypatch.setenv(characterise.LANE_OMA_VARIABLE, text)
    assert characterise.lane_oma() == pytest.approx(oma)


@pytest.mark.parametrize("text", ["", "abc", "20e", "0", "-20", "nan", "inf"])
def test_lane_oma_garbled(monkeypatch, text):
    monkeypatch.setenv(characterise.LANE_OMA_VARIABLE, text)
    with pytest.raises(MeasureError):
        characterise.lane_oma()


def test_light_levels_at_ten_to_one():
    zero, one = characterise.light_levels(60e-6)
    assert one - zero == pytest.approx(60e-6)
    assert one / zero == pytest.approx(10)
    assert characterise.light_levels(characterise.OMA) == pytest.approx((characterise.I_ZERO, characterise.I_ONE))


# word decoding

def words_waveform(words, vdd=1.8):
    """d[15:0] changing 2.5 ns after each ck200 rising edge at 5, 10, ... ns"""
    t = np.arange(0, (len(words) + 2) * 5e-9, 10e-12)
    ck200 = np.where((t % 5e-9) < 2.5e-9, vdd, 0.0)
    ck200[t < 4e-9] = 0
    wave = {"time": t, "v(ck200)": ck200}
    for i in range(16):
        values = np.zeros_like(t)
        for n, word in enumerate(words):
            values[t >= n * 5e-9 + 2.5e-9] = vdd * word[i]
        wave[f"v(d{i})"] = values
    return wave


def test_received_words_in_bit_order(monkeypatch):
    monkeypatch.setattr(receiver, "WORDS", 3)
    words = [[1] + [0] * 15, [0] * 15 + [1], [1, 1] + [0] * 14, [0] * 16]
    received = receiver.received_words(words_waveform(words), 1.8, 4.5e-9)
    # the strobe at 5 ns reads the word that changed at 2.5 ns
    assert list(received) == words[0] + words[1] + words[2]


def test_received_words_too_few_strobes(monkeypatch):
    monkeypatch.setattr(receiver, "WORDS", 8)
    with pytest.raises(MeasureError):
        receiver.received_words(words_waveform([[0] * 16] * 3), 1.8, 4.5e-9)


# threshold DAC latches at the start of a lane run

def test_latch_states_known_codes():
    assert set(receiver.latch_states(0, 0).values()) == {1}
    assert set(receiver.latch_states(127, 1).values()) == {0}
    states = receiver.latch_states(0b1010011, 0)
    assert [states[f"xlb{i}"] for i in range(4)] == [0, 0, 1, 1]
    assert [states[f"xlt{k}"] for k in range(1, 8)] == [0, 0, 0, 0, 0, 1, 1]
    assert states["xlsign"] == 1


@pytest.mark.parametrize("code, sign", [(128, 0), (-1, 0), (5, 2), (5, None)])
def test_latch_states_refuse_a_bad_code(code, sign):
    with pytest.raises(MeasureError):
        receiver.latch_states(code, sign)


def nodeset_settings(line):
    assert line.startswith(".nodeset ")
    pairs = line[len(".nodeset "):].replace("\n+", " ").split()
    return {pair.split("=")[0]: float(pair.split("=")[1]) for pair in pairs}


def test_threshold_latches_signs_and_codes():
    settings = nodeset_settings(receiver.threshold_latches({"thh": 1, "thl": 2, "thm": 0x80 | 5}, 1.8))
    assert len(settings) == 3 * 12 * 2
    assert settings["v(xlane.xafe.xth.xlsign.q)"] == 1.8
    assert settings["v(xlane.xafe.xtl.xlsign.q)"] == 0
    assert settings["v(xlane.xafe.xtm.xlsign.q)"] == 0
    assert settings["v(xlane.xafe.xth.xlb0.q)"] == 0 and settings["v(xlane.xafe.xth.xlb0.x)"] == 1.8
    assert settings["v(xlane.xafe.xtl.xlb0.q)"] == 1.8 and settings["v(xlane.xafe.xtl.xlb1.q)"] == 0
    assert [settings[f"v(xlane.xafe.xtm.xlb{i}.q)"] for i in range(3)] == [0, 1.8, 0]
    assert settings["v(xlane.xafe.xtm.xlt1.q)"] == 1.8


def test_ignored_settings_from_the_log(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Warning : IC on non-existent node - xlane.xafe.xth.xlb0.q, ignored\n"
                   "   Please check line .ic v(xlane.xafe.xth.xlb0.q)=0\n")
    assert receiver.ignored_settings(log) == ["xlane.xafe.xth.xlb0.q"]
    log.write_text("Initial Transient Solution\n")
    assert receiver.ignored_settings(log) == []
    with pytest.raises(MeasureError):
        receiver.ignored_settings(tmp_path / "absent.log")


def test_ignored_nodesets_from_the_log(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Warning : Nodeset on non-existent node - xlane.xafe.xtl.xlt7.x, ignored\n"
                   "   Please check line .nodeset v(xlane.xafe.xtl.xlt7.x)=1.8\n")
    assert receiver.ignored_settings(log) == ["xlane.xafe.xtl.xlt7.x"]


def test_initial_solution_known_table():
    voltages = receiver.initial_solution(CASES / "lane_initial_solution.log")
    assert voltages == {
        "iref": 0.730687, "ck100": 3.24486e-08,
        "xlane.xafe.xth.xlb0.x": 1.89, "xlane.xafe.xth.xlb0.q": 9.90481e-08,
        "xlane.xafe.xth.xlb1.x": 1.16729e-08, "xlane.xafe.xth.xlb1.q": 1.89,
        "vsupply#branch": -0.00801346,
    }


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Initial Transient Solution", "Initial Solution"),
    lambda text: text.replace("Node                                   Voltage", "Node"),
    lambda text: text.replace("0.730687", "0.73x"),
    lambda text: text.replace("ck100                              3.24486e-08", "ck100 3.2e-08 V"),
    lambda text: text.replace("----                                   -------\n", "----  -------\n\n"),
    lambda text: text.split("Initial Transient Solution")[0],
])
def test_initial_solution_refuses_a_garbled_log(tmp_path, change):
    log = tmp_path / "lane.log"
    log.write_text(change((CASES / "lane_initial_solution.log").read_text()))
    with pytest.raises(MeasureError):
        receiver.initial_solution(log)
    with pytest.raises(MeasureError):
        receiver.initial_solution(tmp_path / "absent.log")


def test_misplaced_latches_from_the_log():
    voltages = receiver.initial_solution(CASES / "lane_initial_solution.log")
    nodes = [f"xlane.xafe.xth.xlb{i}.{end}" for i in range(2) for end in "qx"]

    # bit 0 set and bit 1 clear is what the table holds, the other way round flips both latches
    held = receiver.latch_levels({"thh": 0b01}, 1.89)
    assert receiver.misplaced_latches({node: held[node] for node in nodes}, voltages, 1.89) == []
    swapped = receiver.latch_levels({"thh": 0b10}, 1.89)
    assert receiver.misplaced_latches({node: swapped[node] for node in nodes}, voltages, 1.89) == nodes
    assert receiver.misplaced_latches({"xlane.xafe.xth.xlb2.q": 0.0}, voltages, 1.89) == ["xlane.xafe.xth.xlb2.q"]


@pytest.mark.parametrize("offset, misplaced", [(0.07, False), (0.13, True), (0.5, True)])
def test_misplaced_latches_tolerance(offset, misplaced):
    for level, voltage in [(0.0, offset * 1.8), (1.8, 1.8 - offset * 1.8)]:
        found = receiver.misplaced_latches({"node.q": level}, {"node.q": voltage}, 1.8)
        assert found == (["node.q"] if misplaced else [])


# sampler aperture

def test_step_instant_known_answer():
    decided = [True, True, True, False, False]
    assert characterise.step_instant(decided, 1e-9, 8e-12) == pytest.approx(1e-9 + 2.5 * 8e-12 + 1e-12)


@pytest.mark.parametrize("decided", [
    [False, False, False], [True, True, True], [False, True, True, False], [True, False, True, False], [True]])
def test_step_instant_not_bracketed(decided):
    with pytest.raises(MeasureError):
        characterise.step_instant(decided, 1e-9, 8e-12)


# clock path and placement

def test_clock_delay_within_a_period():
    source = 0.3e-9
    assert characterise.clock_delay(source + characterise.CLOCK_EDGE / 2 + 210e-12, source) == pytest.approx(210e-12)
    later = source + characterise.CLOCK_EDGE / 2 + 3 * characterise.PERIOD + 700e-12
    assert characterise.clock_delay(later, source) == pytest.approx(700e-12)
    with pytest.raises(MeasureError):
        characterise.clock_delay(source, source)


@pytest.mark.parametrize("delays", [[200e-12, 230e-12, 215e-12, 260e-12], [260e-12, 215e-12, 230e-12, 200e-12]])
def test_place_clocks_keeps_the_spread(delays):
    tau = 400e-12
    sources = receiver.place_clocks(tau, delays)
    mean = np.mean(delays)
    for k in range(4):
        assert 0 <= sources[k] < characterise.PERIOD
        instant = sources[k] + characterise.CLOCK_EDGE / 2 + delays[k]
        bit = (instant - characterise.DATA_START - tau - (delays[k] - mean)) / UI
        assert bit == pytest.approx(round(bit), abs=1e-6)
        assert round(bit) % 4 == k


# training result

def result(**changes):
    codes = {"idac": 60, "bw": 3, "vga": 1, "mute": 0, "thh": 30, "thl": 28, "thm": 130,
             "trim_h0": 3, "trim_h1": 19, "trim_h2": 0, "trim_h3": 0, "trim_l0": 0, "trim_l1": 0,
             "trim_l2": 0, "trim_l3": 0, "trim_m": 0}
    base = {"locked": True, "cause": 0, "cause_text": "none", "state_name": "locked", "codes": codes,
            "instants_s": [380e-12, 382e-12, 379e-12, 381e-12]}
    base.update(changes)
    return base


def test_trained_codes_pass_through():
    codes = receiver.trained_codes(result())
    assert codes["thm"] == 130 and codes["trim_h1"] == 19 and codes["idac"] == 60
    assert codes["instant_s"] == pytest.approx(380.5e-12)


def test_bandwidth_stop_needs_no_lock():
    codes = receiver.trained_codes(result(locked=False, state_name="bandwidth"), stop="bandwidth")
    assert codes["bw"] == 3


@pytest.mark.parametrize("changes", [
    {"locked": False, "cause": 0x24, "cause_text": "dc: stuck at the low end"},
    {"cause": 0x51},
    {"codes": {"idac": 60, "bw": 3}},
    {"codes": dict(result()["codes"], thh=128)},
    {"codes": dict(result()["codes"], bw="3")},
])
def test_trained_codes_refuse_a_failed_or_garbled_result(changes):
    with pytest.raises(MeasureError):
        receiver.trained_codes(result(**changes))


def test_trained_codes_refuse_a_missing_result():
    with pytest.raises(MeasureError):
        receiver.trained_codes(None)


# history in the lane

def test_lane_history_recovers_a_level_shift():
    from test_characterise import box_params
    params = box_params()
    bits = prbs.precode(prbs.prbs7(200))
    t = characterise.DATA_START + np.arange(0, 200 * UI, UI / 8)
    v = characterise.linear_samples(params, 3, 1, 8, bits, t)
    index = np.clip(np.floor((t - characterise.DATA_START) / UI).astype(int), 0, len(bits) - 1)
    v = v + np.where(bits[index] == 1, 0.004, -0.002)
    wave = {"time": t, "v(xlane.afe_p)": v / 2, "v(xlane.afe_n)": -v / 2}
    indices = [np.arange(40 + k, 190, 4) for k in range(4)]
    instants = [characterise.DATA_START + (n + 0.5) * UI for n in indices]
    params["afe"]["history"] = {"bw": 3, "vga": 1, "v": {f"{a}{b}{c}": (0.004 if a == "1" else -0.002)
                                                         for a in "01" for b in "01" for c in "01"}}
    table, linear_rms, history_rms = receiver.lane_history(params, {"bw": 3, "vga": 1, "idac": 8}, wave, bits,
                                                           instants, indices)
    assert table["100"] == pytest.approx(0.004, abs=1e-6)
    assert table["011"] == pytest.approx(-0.002, abs=1e-6)
    assert 0.002 < linear_rms < 0.004
    assert history_rms < 1e-6


def test_lane_history_at_another_oma():
    from test_characterise import box_params
    params = box_params()
    bits = prbs.precode(prbs.prbs7(200))
    t = characterise.DATA_START + np.arange(0, 200 * UI, UI / 8)
    zero, one = characterise.light_levels(20e-6)
    v = characterise.linear_samples(params, 3, 1, 8, bits, t, zero=zero, one=one)
    wave = {"time": t, "v(xlane.afe_p)": v / 2, "v(xlane.afe_n)": -v / 2}
    indices = [np.arange(40 + k, 190, 4) for k in range(4)]
    instants = [characterise.DATA_START + (n + 0.5) * UI for n in indices]
    params["afe"]["history"] = {"bw": 3, "vga": 1, "v": {f"{a}{b}{c}": 0.0 for a in "01" for b in "01" for c in "01"}}
    codes = {"bw": 3, "vga": 1, "idac": 8}
    _, linear_rms, _ = receiver.lane_history(params, codes, wave, bits, instants, indices, 20e-6)
    assert linear_rms < 1e-9

    # read at 40 uApp the one level misses by 111 mV and the zero level by 11 mV
    _, linear_rms, _ = receiver.lane_history(params, codes, wave, bits, instants, indices)
    assert 0.07 < linear_rms < 0.09


# model eye

def test_model_eye_height_scales_with_oma():
    from test_behaviour import codes, duobinary_set
    params = duobinary_set()
    params["afe"]["swing_v"] = 1e3
    trained = codes(idac=8, bw=3, vga=1)
    offsets = [UI / 2] * 4
    # a two-UI box of 2000 V/A puts the eyes 2000 V/A times the OMA apart
    assert receiver.model_eye_height(params, trained, offsets) == pytest.approx(0.080, rel=1e-6)
    for oma in (20e-6, 60e-6, 80e-6):
        assert receiver.model_eye_height(params, trained, offsets, oma) == pytest.approx(2000 * oma, rel=1e-6)


def test_children_cpu_counts_a_finished_child():
    # a child that spins for about 0.3 s of CPU
    start = receiver.children_cpu_s()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = receiver.children_cpu_s() - start
    assert 0.25 < spent < 1.5


# generator label

def generator_of(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    env = {"netlist": str(netlist), "corner": "ss", "temp": 125.0, "vdd": 1.71}
    return receiver.generator(env, "params")


def test_generator_names_the_extracted_cell(tmp_path):
    label = generator_of(tmp_path, "* The cells of bench params\n* tia, extracted by Magic\n.subckt tia in out\n"
                                   ".ends\n* pad\n.subckt pad io\n.ends\n")
    assert label == "model/receiver.py params, ss corner, 125 C, 1.71 V, extracted tia, other blocks schematic"


def test_generator_all_schematic(tmp_path):
    label = generator_of(tmp_path, "* The cells of bench params\n* tia\n.subckt tia in out\n.ends\n")
    assert label.endswith("1.71 V, schematic blocks")


def test_generator_missing_netlist(tmp_path):
    env = {"netlist": str(tmp_path / "absent.spice"), "corner": "tt", "temp": 27.0, "vdd": 1.8}
    with pytest.raises(OSError):
        receiver.generator(env, "params")


# the lane's operating point

START_ENV = {"header": "h.spice", "netlist": "n.spice", "dir": ".", "vdd": 1.8, "corner": "tt", "temp": 27.0,
             "temp_override": False}
START_CODES = {"idac": 60, "bw": 3, "vga": 1, "mute": 0, "thh": 46, "thl": 44, "thm": 46}
FLIPPED = ["xlane.xafe.xth.xlb2.q"]


def start_results(vcn, wrong=()):
    """echoes of an operating point of the lane, with the latch nodes in wrong flipped"""
    levels = receiver.latch_levels(START_CODES, 1.8)
    results = {"tia_vcn": vcn}
    for n, node in enumerate(sorted(levels)):
        results[f"latch{n}"] = 1.8 - levels[node] if node in wrong else levels[node]
    return results


def run_start(monkeypatch, answers):
    import spice
    decks = []

    def run(env, name, text):
        decks.append((name, text))
        return answers[len(decks) - 1]
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(receiver.characterise, "photocurrent", lambda *args, **kwargs: "dc 0")
    monkeypatch.setattr(receiver.characterise, "clock_sources", lambda *args, **kwargs: "")
    return receiver.lane_start(START_ENV, START_CODES, [0.0] * 4, [0, 1], 40e-6), decks


def test_lane_start_takes_the_deck_as_it_is_when_latches_and_loop_hold(monkeypatch):
    (start, loop), decks = run_start(monkeypatch, [start_results(0.904)])
    assert start == [receiver.characterise.ROBUST] and loop is None
    assert len(decks) == 1 and ".save" not in decks[0][1]
    assert ".nodeset v(xlane.xafe.xtia.vcn)=0.85 " in decks[0][1]


def test_lane_start_sets_the_loop_alone_where_the_first_try_found_it(monkeypatch):
    (start, loop), decks = run_start(monkeypatch, [start_results(0.904, FLIPPED), start_results(0.904)])
    assert start == [receiver.characterise.ROBUST] and loop == ".nodeset v(xlane.xafe.xtia.vcn)=0.904"
    assert len(decks) == 2 and ".nodeset v(xlane.xafe.xtia.vcn)=0.904\n" in decks[1][1]
    assert "xbias" not in decks[1][1]


def test_lane_start_solves_longer_at_the_last_try(monkeypatch):
    (start, loop), decks = run_start(monkeypatch, [start_results(0.904, FLIPPED)] * 2 + [start_results(0.904)])
    assert start == [receiver.characterise.ROBUST + " itl1=500"] and len(decks) == 3


def test_lane_start_turns_device_bypass_off_at_the_last_try(monkeypatch):
    (start, loop), decks = run_start(monkeypatch, [start_results(0.904, FLIPPED)] * 3 + [start_results(0.904)])
    assert start == [".option klu bypass=0 itl4=40"] and loop is None and len(decks) == 4
    assert ".option klu bypass=0 itl4=40\n" in decks[3][1] and ".nodeset v(xlane.xafe.xtia.vcn)=0.85 " in decks[3][1]


def test_lane_start_with_no_good_try_fails(monkeypatch):
    with pytest.raises(MeasureError):
        run_start(monkeypatch, [start_results(0.904, FLIPPED)] * 4)


def test_lane_start_refuses_a_spurious_loop(monkeypatch):
    with pytest.raises(MeasureError):
        run_start(monkeypatch, [start_results(0.49)])


def test_level_table_takes_the_place_of_the_transfers():
    from test_budget import DUOBINARY, parameter_set, tanh_transfer
    params = parameter_set(DUOBINARY, transfer=tanh_transfer(0.05))
    history = {"bw": 3, "vga": 1, "v": {f"{a}{b}{c}": 0.0 for a in "01" for b in "01" for c in "01"}}

    levelled = receiver.with_level_table(params, history)

    assert "transfer" not in levelled["afe"] and levelled["afe"]["history"] == history
    assert "history" not in params["afe"] and "3,1" in params["afe"]["transfer"]


@pytest.mark.parametrize("oma", [40e-6, 20e-6])
def test_budget_at_the_lane_s_own_codes(oma):
    from test_budget import DUOBINARY, PENALTY, TRAINED_IDAC, codes, instants, parameter_set
    # codes found at the lane's own OMA: idac sinks its mean light, thh and thl in the middle of each eye,
    # which is 1000 V/A times the OMA high
    lsb = 1e-5
    half = round(500 * oma / lsb)
    found = dict(codes(lsb=lsb, idac=round(TRAINED_IDAC * oma / 40e-6)), thh=half, thl=half)

    ber, q, opening = receiver.budget_at_lane(parameter_set(DUOBINARY, lsb=lsb), found, instants(), oma)

    assert opening == pytest.approx(2000 * oma / 2, rel=1e-6)
    assert q == pytest.approx((500 * oma - PENALTY) / 1e-3, rel=1e-3)
    assert ber == pytest.approx(max(1.5 * math.erfc(q / math.sqrt(2)) / 2, 1e-40), rel=1e-3)
