import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import behaviour
import link
import prbs
from behaviour import ParameterError

UI = 312.5e-12


def parameter_set(values, dt=UI / 8, t0=0.0, ohms=2000.0, swing=1.0):
    """every code gets the same pulse; noise, jitter, offsets and trims are zero"""
    pulse = {"t0_s": t0, "dt_s": dt, "v_per_a": list(values)}
    keys = [f"{bw},{vga}" for bw in range(8) for vga in range(4)]
    return {
        "format": 1, "generator": "tests/test_behaviour.py", "corner": "tt", "temp_c": 27, "vdd": 1.8,
        "ui_s": UI,
        "afe": {"pulse": {key: copy.deepcopy(pulse) for key in keys},
                "ohms_dc": {key: ohms for key in keys},
                "bandwidth_hz": {key: 0.5e9 + 0.1e9 * int(key[0]) for key in keys},
                "noise_v_rms": {key: 0.0 for key in keys},
                "offset_v": 0.0, "swing_v": swing, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6, "mute_v": 0.0},
        "thresholds": {"high": {"offset_v": 0.0, "lsb_v": 0.002}, "low": {"offset_v": 0.0, "lsb_v": -0.002},
                       "monitor": {"offset_v": 0.0, "lsb_v": 0.002}},
        "samplers": {"offset_v": {name: 0.0 for name in behaviour.SAMPLERS},
                     "trim_v": [0.003 * m for m in range(16)] + [-0.003 * m for m in range(16)],
                     "noise_v_rms": 0.0},
        "clock": {"phase_s": [0.0] * 4, "jitter_s_rms": 0.0, "delay_s": [2e-10] * 4},
    }


def duobinary_set(ohms=2000.0):
    """a pulse two UI wide and flat, so a sample in its middle is ohms * (current now + current before)"""
    return parameter_set([ohms] * 16 + [0.0] * 16, ohms=2 * ohms)


def codes(**changes):
    values = {name: 0 for name, _ in behaviour.CODE_FIELDS}
    values.update(changes)
    return values


def test_light_levels_at_ten_db():
    zero, one = behaviour.light_levels(40e-6, 10.0)
    assert one - zero == pytest.approx(40e-6)
    assert one / zero == pytest.approx(10.0)
    assert zero == pytest.approx(4.444e-6, rel=1e-3)


def test_idac_works_against_the_fixed_source():
    params = parameter_set([1.0] * 8)
    assert behaviour.idac_current(params, 8) == pytest.approx(0.0)
    assert behaviour.idac_current(params, 0) == pytest.approx(-4e-6)
    assert behaviour.idac_current(params, 127) == pytest.approx(59.5e-6)


def test_precoded_stream_matches_the_precoder():
    index = np.arange(0, 600)
    for state in (0, 1):
        stream = behaviour.Stream(behaviour.Prbs7(), precoder=state)
        expected = prbs.precode(np.resize(prbs.prbs7(127), 600), state=state)
        assert np.array_equal(stream.precoded(index), expected)
        assert np.array_equal(stream.data(index), np.resize(prbs.prbs7(127), 600))


def test_precoder_states_give_complements():
    index = np.arange(100, 400)
    zero = behaviour.Stream(behaviour.Prbs7(), precoder=0).precoded(index)
    one = behaviour.Stream(behaviour.Prbs7(), precoder=1).precoded(index)
    assert np.array_equal(zero, 1 - one)


def test_flip_changes_one_decoded_bit_and_inverts_the_rest():
    plain = behaviour.Stream(behaviour.Prbs7())
    flipped = behaviour.Stream(behaviour.Prbs7())
    flipped.change(300, flip=True)
    index = np.arange(200, 500)
    assert np.flatnonzero(plain.data(index) != flipped.data(index)).tolist() == [100]
    assert np.array_equal(plain.precoded(index) != flipped.precoded(index), index >= 300)
    decoded = flipped.precoded(index) ^ flipped.precoded(index - 1)
    assert np.array_equal(decoded, flipped.data(index))


def test_word_offset_and_switch_keep_the_precoder_running():
    stream = behaviour.Stream(behaviour.Prbs7())
    stream.change(1000, pattern=behaviour.Word(0x36363636, 1))
    index = np.arange(900, 1200)
    decoded = stream.precoded(index) ^ stream.precoded(index - 1)
    assert np.array_equal(decoded, stream.data(index))
    word = [(0x36363636 >> k) & 1 for k in range(32)]
    assert stream.data(np.arange(1000, 1032)).tolist() == word[1:] + word[:1]


def test_light_off_and_on():
    stream = behaviour.Stream(behaviour.Prbs7())
    stream.change(50, light=False)
    stream.change(80, light=True)
    lit = stream.lit(np.arange(40, 90))
    assert not lit[10:40].any() and lit[:10].all() and lit[40:].all()


def test_second_postcursor_fraction_known_cursors():
    params = parameter_set([0.8, 1.2, 0.3, 0.05, 0.0, 0.0], dt=UI)
    assert behaviour.second_postcursor_fraction(params, 0, 0, 0.0) == pytest.approx(0.3)
    params = parameter_set([1.2, 0.8, -0.1, 0.0, 0.0, 0.0], dt=UI)
    assert behaviour.second_postcursor_fraction(params, 0, 0, 0.0) == pytest.approx(-0.1)


def test_threshold_levels_and_monitor_sign():
    params = parameter_set([1.0] * 8)
    assert behaviour.threshold_level(params, "high", 30) == pytest.approx(0.060)
    assert behaviour.threshold_level(params, "low", 30) == pytest.approx(-0.060)
    assert behaviour.monitor_code(0x85) == -5
    assert behaviour.monitor_code(0x05) == 5
    assert behaviour.trim_code(-3) == 19 and behaviour.trim_code(3) == 3
    high, low, monitor = behaviour.trip_points(params, codes(thh=10, thl=20, thm=0x83, trim_h1=2, trim_l2=18))
    assert high.tolist() == pytest.approx([0.020, 0.026, 0.020, 0.020])
    assert low.tolist() == pytest.approx([-0.040, -0.040, -0.046, -0.040])
    assert monitor == pytest.approx(-0.006)


def test_sample_voltage_levels():
    params = duobinary_set()
    light = behaviour.Light(40e-6)
    stream = behaviour.Stream(behaviour.Prbs7())
    index = np.arange(400, 400 + 508)
    v = behaviour.sample_voltages(params, light, codes(idac=8), stream, 400, 508, [UI / 2] * 4, np.zeros(508))
    level = stream.precoded(index) + stream.precoded(index - 1)
    zero, one = light.zero, light.one
    for n, current in zip((0, 1, 2), (2 * zero, zero + one, 2 * one)):
        assert v[level == n] == pytest.approx(np.tanh(2000 * current), rel=1e-9)


@pytest.mark.parametrize("late", [0, 3])
def test_each_channel_samples_at_its_own_instant(late):
    # a UI at 1000 V/A and a tail at 100 V/A up to the end of the response, so the
    # channel sampled a UI late sees the next bit and the others see the one before
    params = parameter_set([1000.0] * 8 + [100.0] * 8, ohms=1100.0)
    light = behaviour.Light(40e-6)
    stream = behaviour.Stream(behaviour.Prbs7())
    instants = [UI / 2] * 4
    instants[late] += UI
    v = behaviour.sample_voltages(params, light, codes(idac=8), stream, 400, 508, instants, np.zeros(508))
    index = np.arange(400, 400 + 508) + (np.arange(508) % 4 == late)
    current = light.zero + light.oma * stream.precoded(index)
    before = light.zero + light.oma * stream.precoded(index - 1)
    assert v == pytest.approx(np.tanh(1000 * current + 100 * before), rel=1e-9)


def test_inverting_front_end_swaps_the_outer_levels():
    params = duobinary_set(ohms=-2000.0)
    light = behaviour.Light(40e-6)
    stream = behaviour.Stream(behaviour.Prbs7())
    index = np.arange(400, 400 + 508)
    v = behaviour.sample_voltages(params, light, codes(idac=8), stream, 400, 508, [UI / 2] * 4, np.zeros(508))
    level = stream.precoded(index) + stream.precoded(index - 1)
    assert v[level == 2].max() < v[level == 0].min() < 0


def tanh_transfer(ohms, swing, count=81):
    net = np.linspace(-100e-6, 100e-6, count)
    return {"net_a": net.tolist(), "v": (swing * np.tanh(ohms * net / swing)).tolist()}


def test_measured_transfer_takes_the_place_of_the_soft_limit():
    # a 0.05 V limit against the set's own 1 V soft limit
    params = duobinary_set()
    params["afe"]["transfer"] = {"3,1": tanh_transfer(4000.0, 0.05)}
    light = behaviour.Light(40e-6)
    stream = behaviour.Stream(behaviour.Prbs7())
    index = np.arange(400, 400 + 508)
    v = behaviour.sample_voltages(params, light, codes(idac=8, bw=3, vga=1), stream, 400, 508, [UI / 2] * 4,
                                  np.zeros(508))
    level = stream.precoded(index) + stream.precoded(index - 1)
    for n, current in zip((0, 1, 2), (2 * light.zero, light.zero + light.one, 2 * light.one)):
        assert v[level == n] == pytest.approx(0.05 * np.tanh(2000 * current / 0.05), abs=2e-5)


def test_transfer_serves_the_other_codes_of_its_gain():
    params = duobinary_set()
    params["afe"]["transfer"] = {"3,1": tanh_transfer(4000.0, 0.05)}
    for code in ["3,2", "6,2"]:
        params["afe"]["ohms_dc"][code] = 8000.0

    # another bw of the same gain reads the same curve, another gain the curve scaled by 2
    same = behaviour.front_end_output(params, codes(bw=6, vga=1), 0.04)
    scaled = behaviour.front_end_output(params, codes(bw=6, vga=2), 0.08)
    assert same == pytest.approx(0.05 * np.tanh(0.8), abs=2e-5)
    assert scaled == pytest.approx(0.1 * np.tanh(0.8), abs=4e-5)


@pytest.mark.parametrize("volts", [0.01, -0.004])
def test_offset_ahead_of_the_transfer(volts):
    params = duobinary_set()
    params["afe"]["transfer"] = {"3,1": tanh_transfer(4000.0, 0.05)}
    params["afe"]["offset_by_code_v"] = {"3,1": 0.002}
    shifted = behaviour.with_offset(params, volts)

    # the law stays where it was in volts, so a linear output moved by the offset meets it further along
    for linear in (-0.03, 0.0, 0.02):
        assert behaviour.front_end_output(shifted, codes(bw=3, vga=1), linear + volts) == pytest.approx(
            0.05 * np.tanh((linear + volts - 0.002) / 0.05), abs=2e-5)
    assert params["afe"]["transfer"]["3,1"]["net_a"][40] == 0.0


def test_scaled_code_meets_the_same_law():
    params = duobinary_set()
    params["afe"]["transfer"] = {"3,1": tanh_transfer(4000.0, 0.05)}
    params["afe"]["ohms_dc"]["5,1"] = 2000.0
    scaled = behaviour.scaled_code(params, 3, 1.5)

    # bw 3 now gives 1.5 times the linear output, which the unchanged law compresses; bw 5 reads the same law
    linear = 1.5 * 0.04
    assert behaviour.front_end_output(scaled, codes(bw=3, vga=1), linear) == pytest.approx(0.05 * np.tanh(1.2),
                                                                                           abs=4e-5)
    assert behaviour.front_end_output(scaled, codes(bw=5, vga=1), 0.04) == pytest.approx(0.05 * np.tanh(0.8),
                                                                                          abs=2e-5)
    assert params["afe"]["transfer"]["3,1"]["net_a"][60] == pytest.approx(50e-6)


@pytest.mark.parametrize("measured, served", [(["3,2", "6,1"], "3,2"), (["6,1", "3,2"], "3,2"),
                                              (["2,2", "5,2"], "5,2"), (["5,2", "2,2"], "5,2")])
def test_same_gain_then_nearest_bandwidth_serves(measured, served):
    assert behaviour.serving_transfer(measured, 6, 2) == served


def test_idac_moves_the_output_by_its_current():
    params = duobinary_set()
    light = behaviour.Light(0.0)
    stream = behaviour.Stream(behaviour.Prbs7())
    v = behaviour.sample_voltages(params, light, codes(idac=10), stream, 0, 8, [UI / 2] * 4, np.zeros(8))
    assert v == pytest.approx(np.tanh(-4000 * 1e-6))


def test_lane_decodes_the_data_sent():
    params = duobinary_set()
    light = behaviour.Light(40e-6)
    lane = behaviour.Lane(params, light, seed=3)
    middle = 2000 * (light.zero + light.one)
    idac = round((middle / 4000 + 4e-6) / 0.5e-6)
    words = lane.block(codes(idac=idac, thh=20, thl=20), 100, 64)
    d = (words[:, None] >> np.arange(16)) & 1
    assert np.array_equal(d.ravel(), lane.sent(1600, 1024))

    stream = lane.stream
    index = np.arange(1600, 2624, 4)
    level = stream.precoded(index) + stream.precoded(index - 1)
    mon = ((words[:, None] >> (16 + np.arange(4))) & 1).ravel()
    assert np.all(mon[level == 2] == 1) and np.all(mon[level == 0] == 0)


def test_full_scale_low_threshold_shows_the_inverted_high_decision():
    params = duobinary_set()
    light = behaviour.Light(40e-6)
    lane = behaviour.Lane(params, light, seed=3)
    idac = round((2000 * (light.zero + light.one) / 4000 + 4e-6) / 0.5e-6)
    words = lane.block(codes(idac=idac, thh=20, thl=127), 0, 32)
    d = ((words[:, None] >> np.arange(16)) & 1).ravel()
    index = np.arange(512)
    top = lane.stream.precoded(index) + lane.stream.precoded(index - 1) == 2
    assert np.array_equal(d, (~top).astype(int))


def test_centred_idac_cancels_the_mean_current():
    params = duobinary_set()
    light = behaviour.Light(40e-6)
    middle = 2000 * (light.zero + light.one) + 4000 * 4e-6
    expected = round(np.tanh(middle) / (4000 * 0.5e-6))
    assert expected == 57
    assert behaviour.centred_idac(params, light, 0, 0, [UI / 2] * 4) == expected


def test_threshold_margins_name_the_worst_side():
    params = duobinary_set()
    light = behaviour.Light(40e-6)
    idac = round((2000 * (light.zero + light.one) / 4000 + 4e-6) / 0.5e-6)
    centred = behaviour.threshold_margins(params, light, codes(idac=idac, thh=20, thl=20), [UI / 2] * 4)
    assert min(centred) > 0.030
    high = behaviour.threshold_margins(params, light, codes(idac=idac, thh=60, thl=20), [UI / 2] * 4)
    low = behaviour.threshold_margins(params, light, codes(idac=idac, thh=20, thl=60), [UI / 2] * 4)
    assert min(high[0::2]) < 0 < min(high[1::2])
    assert min(low[1::2]) < 0 < min(low[0::2])


def test_eye_centre_of_a_symmetric_pulse():
    t = np.arange(0, 12 * UI, UI / 50)
    peak = 3 * UI
    values = np.exp(-((t - peak) / (0.6 * UI)) ** 2)
    params = parameter_set(values, dt=UI / 50)
    assert behaviour.eye_centre(params, 0, 0) == pytest.approx(peak - UI / 2, abs=3e-12)


def test_eye_centre_agrees_with_the_link_scan():
    t = np.arange(0, 16 * UI, UI / 40)
    values = np.where(t > 0.2e-9, (t - 0.2e-9) / 0.3e-9 * np.exp(-(t - 0.2e-9) / 0.3e-9), 0.0)
    params = parameter_set(values, dt=UI / 40)
    bits = prbs.precode(prbs.prbs7(127))
    levels = prbs.duobinary(bits, state=bits[-1])
    centre = behaviour.eye_centre(params, 0, 0)
    reference, _ = link.best_phase(t, values, 0.0, UI, bits, levels, 0.0, 3 * UI, step=1e-12)
    assert centre == pytest.approx(reference, abs=2e-12)


def test_closed_eye_still_gets_an_instant_near_the_peak():
    t = np.arange(0, 40 * UI, UI / 40)
    # a tail of many UI closes every duobinary eye of precoded prbs7
    values = np.where(t > 0.2e-9, np.exp(-(t - 0.2e-9) / (6 * UI)), 0.0)
    params = parameter_set(values, dt=UI / 40)
    centre = behaviour.eye_centre(params, 0, 0)
    assert 0 <= centre <= 0.2e-9 + UI


def test_widest_eye_code_follows_the_gain_in_either_order():
    t = np.arange(0, 12 * UI, UI / 50)
    params = parameter_set(1000 * np.exp(-((t - 3 * UI) / (0.6 * UI)) ** 2), dt=UI / 50)
    light = behaviour.Light(40e-6)
    assert behaviour.widest_eye_code(behaviour.scaled_code(params, 2, 1.3), light, 1)[0] == 2
    assert behaviour.widest_eye_code(behaviour.scaled_code(params, 6, 1.3), light, 1)[0] == 6


def test_code_nearest_bandwidth():
    params = parameter_set([1.0] * 8)
    assert behaviour.code_nearest_bandwidth(params, 0, 0.8e9) == 3
    assert behaviour.code_nearest_bandwidth(params, 0, 0.74e9) == 2


def test_schedule_interpolates_between_knots():
    cold = parameter_set([1.0] * 8)
    hot = behaviour.with_offset(cold, 0.010)
    hot["afe"]["pulse"]["0,0"]["v_per_a"] = [3.0] * 8
    schedule = behaviour.Schedule([(1000, hot), (0, cold)])
    assert schedule.at(500)["afe"]["offset_v"] == pytest.approx(0.005)
    assert schedule.at(250)["afe"]["pulse"]["0,0"]["v_per_a"][3] == pytest.approx(1.5)
    assert schedule.at(-5)["afe"]["offset_v"] == 0.0
    assert schedule.at(5000)["afe"]["offset_v"] == pytest.approx(0.010)


def test_codes_pack_and_unpack():
    values = codes(idac=101, bw=5, vga=2, mute=1, thh=37, thl=44, thm=0x9a, trim_h3=19, trim_m=31)
    vector = behaviour.pack_codes(values)
    assert vector < 1 << behaviour.CODE_BITS
    assert behaviour.unpack_codes(vector) == values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "set.json"
    path.write_text(json.dumps(parameter_set([1.0] * 8)))
    assert behaviour.load_parameters(path)["ui_s"] == UI


@pytest.mark.parametrize("damage", ["missing pulse", "short trims", "nan offset", "no format", "text noise",
                                    "folded transfer", "short transfer", "transfer off the balance",
                                    "level table beside a transfer"])
def test_garbled_parameter_set_fails(tmp_path, damage):
    params = parameter_set([1.0] * 8)
    if damage == "missing pulse":
        del params["afe"]["pulse"]["7,3"]
    elif damage == "short trims":
        params["samplers"]["trim_v"] = params["samplers"]["trim_v"][:31]
    elif damage == "nan offset":
        params["afe"]["offset_v"] = math.nan
    elif damage == "no format":
        del params["format"]
    elif damage == "folded transfer":
        params["afe"]["transfer"] = {"3,1": tanh_transfer(2000.0, 0.05)}
        params["afe"]["transfer"]["3,1"]["v"][40] = 1.0
    elif damage == "short transfer":
        params["afe"]["transfer"] = {"3,1": tanh_transfer(2000.0, 0.05, count=4)}
    elif damage == "transfer off the balance":
        params["afe"]["transfer"] = {"3,1": tanh_transfer(2000.0, 0.05)}
        params["afe"]["transfer"]["3,1"]["net_a"] = [value + 2e-4 for value in params["afe"]["transfer"]["3,1"]["net_a"]]
    elif damage == "level table beside a transfer":
        params["afe"]["transfer"] = {"3,1": tanh_transfer(2000.0, 0.05)}
        params["afe"]["history"] = {"bw": 3, "vga": 1, "v": {f"{a}{b}{c}": 0.0 for a in "01" for b in "01"
                                                             for c in "01"}}
    else:
        params["afe"]["noise_v_rms"]["0,0"] = "low"
    path = tmp_path / "set.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParameterError):
        behaviour.load_parameters(path)


def test_unreadable_parameter_files_fail(tmp_path):
    with pytest.raises(ParameterError):
        behaviour.load_parameters(tmp_path / "absent.json")
    path = tmp_path / "cut.json"
    path.write_text('{"format": 1, "afe": {')
    with pytest.raises(ParameterError):
        behaviour.load_parameters(path)


def received_words(stream, cycles, latency):
    index = 32 * np.asarray(cycles)[:, None] + np.arange(32)[None, :] - latency
    return stream.data(index)


def test_word_errors_find_the_latency_and_count_each_error():
    stream = behaviour.Stream(behaviour.Prbs7())
    cycles = np.arange(200, 400)
    bits = received_words(stream, cycles, 37)
    bits[10, 3] ^= 1
    bits[150, 0] ^= 1
    bits[150, 31] ^= 1
    errors, latency = behaviour.word_errors(stream, cycles, np.ones(200, dtype=bool), bits)
    assert latency == 37
    assert errors.sum() == 3 and errors[150] == 2 and errors[10] == 1


def test_word_errors_count_unknown_bits_and_skip_invalid_words_for_alignment():
    stream = behaviour.Stream(behaviour.Prbs7())
    cycles = np.arange(1000, 1100)
    bits = received_words(stream, cycles, 85)
    valid = np.ones(100, dtype=bool)
    valid[:40] = False
    bits[:40] = 0
    unknown = np.zeros(bits.shape, dtype=bool)
    unknown[60, 5] = True
    errors, latency = behaviour.word_errors(stream, cycles, valid, bits, unknown)
    assert latency == 85
    assert errors[60] == 1 and errors[valid].sum() == 1


def test_word_errors_reject_garbled_words():
    stream = behaviour.Stream(behaviour.Prbs7())
    with pytest.raises(behaviour.MeasureError):
        behaviour.word_errors(stream, np.arange(4), np.ones(4, dtype=bool), np.zeros((4, 31), dtype=int))
    with pytest.raises(behaviour.MeasureError):
        behaviour.word_errors(stream, np.arange(4), np.ones(4, dtype=bool), np.full((4, 32), 2))
