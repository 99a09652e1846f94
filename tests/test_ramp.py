import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import link_bench
import ramp
from measure import MeasureError

WORDS = 1024


def small_set(temp, vdd, gain=1000.0, delay=200e-12):
    return {
        "corner": "tt", "temp_c": temp, "vdd": vdd, "generator": "test",
        "afe": {"pulse": {"3,1": {"t0_s": -1e-9, "dt_s": 1e-11, "v_per_a": [0.0, gain, 0.5 * gain]}},
                "ohms_dc": {"3,1": gain}, "offset_v": 0.001 * temp},
        "clock": {"phase_s": [0.0, 1e-12], "delay_s": [delay, delay + 1e-12]},
        "samplers": {"trim_v": [0.003, -0.003]},
    }


def measured_sets(corner="tt"):
    start, end = ramp.ramp_supplies(corner)
    sets = {}
    for vdd, gain in [(start, 1000.0), (end, 800.0)]:
        for temp, scale in zip(ramp.TEMPERATURES, [1.0, 1.2, 1.6]):
            sets[(temp, vdd)] = small_set(temp, vdd, gain * scale, 200e-12 * scale)
    return sets


# ramp profile

def test_temperature_profile():
    assert ramp.ramp_temperature(0, WORDS) == -40
    assert ramp.ramp_temperature(WORDS // 2, WORDS) == pytest.approx(42.5)
    assert ramp.ramp_temperature(WORDS, WORDS) == 125


@pytest.mark.parametrize("corner, before, after", [("tt", 1.80, 1.71), ("ss", 1.71, 1.80), ("ff", 1.89, 1.80)])
def test_supply_step_at_mid_ramp(corner, before, after):
    assert ramp.ramp_supply(0, corner, WORDS) == before
    assert ramp.ramp_supply(WORDS // 2 - 1, corner, WORDS) == before
    assert ramp.ramp_supply(WORDS // 2, corner, WORDS) == after


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        ramp.conditions("sf")


def test_five_conditions():
    plan = ramp.conditions("ss")

    # the cold end at the second supply lies before the step, so it is never reached
    assert len(plan) == 5
    assert (125.0, 1.71) in plan and (125.0, 1.80) in plan and (27.0, 1.80) in plan
    assert (-40.0, 1.71) in plan and (-40.0, 1.80) not in plan


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schedule_needs_only_the_five_conditions(corner):
    sets = {condition: small_set(*condition) for condition in ramp.conditions(corner)}

    knots = ramp.schedule(sets, corner, 0, WORDS)

    assert len(knots) == 5


def test_ramp_rate():
    # 165 C over 2^15 words at 100 MHz
    assert ramp.ramp_rate(2 ** 15) == pytest.approx(165 / 327.68e-6)


def test_condition_tags_differ_in_sign():
    assert ramp.tag(-40.0, 1.8) != ramp.tag(40.0, 1.8)
    assert ramp.tag(27.0, 1.71) != ramp.tag(27.0, 1.8)


def test_balance_idac():
    params = {"afe": {"idac_fixed_a": 4e-6, "idac_lsb_a": 0.5e-6}}

    # 24.4 uA mean photocurrent plus the 4 uA fixed source, at 0.5 uA a code
    assert ramp.balance_idac(params) == pytest.approx((40e-6 * 11 / 18 + 4e-6) / 0.5e-6)


# blending between measured conditions

def test_blend_numbers_lists_and_text():
    low = {"a": 1.0, "b": [0.0, 2.0], "c": "cold", "d": 3}
    high = {"a": 3.0, "b": [4.0, 2.0], "c": "hot", "d": 3}

    mixed = ramp.blend(low, high, 0.25)

    assert mixed == {"a": 1.5, "b": [1.0, 2.0], "c": "cold", "d": 3}
    assert ramp.blend(low, high, 0.75)["c"] == "hot"


@pytest.mark.parametrize("low, high", [({"a": 1.0}, {"b": 1.0}), ({"a": [1.0]}, {"a": [1.0, 2.0]})])
def test_blend_mismatch_fails(low, high):
    with pytest.raises(MeasureError):
        ramp.blend(low, high, 0.5)


def test_set_between_temperatures():
    sets = measured_sets()

    # halfway from 27 to 125 C at the first supply: gain 1.2k to 1.6k
    mixed = ramp.set_at(sets, 76.0, 1.80)

    assert mixed["afe"]["ohms_dc"]["3,1"] == pytest.approx(1400.0)
    assert mixed["clock"]["delay_s"][0] == pytest.approx(280e-12)
    assert mixed["temp_c"] == 76.0


def test_set_at_other_supply():
    mixed = ramp.set_at(measured_sets(), -40.0, 1.71)

    assert mixed["afe"]["ohms_dc"]["3,1"] == pytest.approx(800.0)


@pytest.mark.parametrize("temp, vdd", [(130.0, 1.80), (27.0, 1.75)])
def test_set_outside_measured_fails(temp, vdd):
    with pytest.raises(MeasureError):
        ramp.set_at(measured_sets(), temp, vdd)


def test_schedule_knots():
    knots = ramp.schedule(measured_sets(), "tt", lock_word=100, words=WORDS)
    words = [word for word, _ in knots]
    temps = [params["temp_c"] for _, params in knots]
    supplies = [params["vdd"] for _, params in knots]

    # -40 C at lock, 27 C, both sides of the step at mid-ramp, 125 C at the end
    assert words == [100, 100 + round(67 / 165 * WORDS), 100 + WORDS // 2 - 1, 100 + WORDS // 2, 100 + WORDS]
    assert temps[0] == -40 and temps[1] == pytest.approx(27, abs=0.2) and temps[-1] == 125
    assert supplies == [1.80, 1.80, 1.80, 1.71, 1.71]
    assert knots[3][1]["afe"]["ohms_dc"]["3,1"] < knots[2][1]["afe"]["ohms_dc"]["3,1"]


def test_ramp_word_of_temperature():
    assert ramp.ramp_word(-40.0, WORDS) == 0
    assert ramp.ramp_word(125.0, WORDS) == WORDS


# parameter set at a condition

def test_condition_set_replaces_measured_figures():
    base = small_set(27.0, 1.8)
    base["afe"]["pulse"]["2,1"] = base["afe"]["pulse"]["3,1"]
    base["afe"]["history"] = {"bw": 3, "vga": 1, "v": {}}
    base["afe"]["offset_by_code_v"] = {"3,1": 0.027, "2,1": 0.027}
    dc = {"offset_v": 0.007, "idac_lsb_a": 0.49e-6, "idac_fixed_a": 4.1e-6,
          "thresholds": {"high": {"offset_v": 0.001, "lsb_v": 0.002}}}
    ac = {"ohms_dc": {"3,1": 900.0}, "offset_by_code_v": {"3,1": -0.011},
          "transfer": {"3,1": {"net_a": [-1e-6, 0.0, 1e-6], "v": [-1e-3, 0.0, 1e-3]}}}

    params = ramp.condition_set(base, -40.0, 1.71, dc, ac, drift=-30e-12)

    assert params["afe"]["ohms_dc"] == {"3,1": 900.0}
    assert params["afe"]["pulse"]["2,1"] == base["afe"]["pulse"]["2,1"]
    assert params["afe"]["offset_by_code_v"] == {"3,1": -0.011, "2,1": 0.027}
    assert params["afe"]["offset_v"] == 0.007
    assert (params["afe"]["idac_lsb_a"], params["afe"]["idac_fixed_a"]) == (0.49e-6, 4.1e-6)
    assert "history" not in params["afe"] and "history" in base["afe"]
    assert params["afe"]["transfer"] == ac["transfer"]
    assert params["clock"]["delay_s"] == pytest.approx([170e-12, 171e-12])
    assert params["clock"]["phase_s"] == pytest.approx([-30e-12, -29e-12])
    assert (params["temp_c"], params["vdd"]) == (-40.0, 1.71)
    assert base["clock"]["delay_s"][0] == 200e-12


def test_condition_set_fills_an_empty_base():
    base = small_set(27.0, 1.8)
    base["afe"] = {"offset_v": 0.0, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6, "swing_v": 0.3}
    dc = {"offset_v": 0.007, "idac_lsb_a": 0.49e-6, "idac_fixed_a": 4.1e-6, "thresholds": {}}
    ac = {"ohms_dc": {"3,1": 900.0}, "offset_by_code_v": {"3,1": -0.011}}

    params = ramp.condition_set(base, -40.0, 1.71, dc, ac, drift=0.0)

    assert params["afe"]["offset_by_code_v"] == {"3,1": -0.011}
    assert params["afe"]["swing_v"] == 0.3
    assert "ohms_dc" not in base["afe"]


def test_transfer_takes_the_place_of_a_level_table():
    base = small_set(27.0, 1.8)
    base["afe"]["history"] = {"bw": 3, "vga": 1, "v": {}}
    transfer = {"net_a": [-1e-6, 0.0, 1e-6], "v": [-1e-3, 0.0, 1e-3]}

    params = ramp.with_transfer(base, {"bw": 3, "vga": 1}, transfer)

    assert params["afe"]["transfer"] == {"3,1": transfer}
    assert "history" not in params["afe"] and "history" in base["afe"]


def test_code_offsets_scale_with_transimpedance():
    ohms = {"2,1": 2000.0, "2,3": 5000.0, "5,1": 1500.0}

    found = ramp.code_offsets({(2, 1): -0.010, (5, 1): 0.004}, ohms, [(2, 1), (2, 3), (5, 1)], nominal_vga=1)

    assert found == pytest.approx({"2,1": -0.010, "2,3": -0.025, "5,1": 0.004})


def test_code_offsets_without_the_nominal_gain_fail():
    with pytest.raises(MeasureError):
        ramp.code_offsets({(2, 1): -0.010}, {"5,3": 1.0, "5,1": 1.0}, [(5, 3)], nominal_vga=1)


def dc_set(offset_by_code):
    return {"afe": {"offset_v": 0.004, "offset_by_code_v": offset_by_code, "ohms_dc": {"2,1": 2000.0},
                    "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6}}


def test_dc_output_known():
    params = dc_set({"2,1": -0.010})
    idac = 50

    # 24.4 uA of light less 21 uA of net sink, through 2 kOhm
    net = ramp.I_MEAN - (0.5e-6 * idac - 4e-6)
    assert ramp.dc_output(params, (2, 1), idac) == pytest.approx(-0.010 + 2000.0 * net)
    assert ramp.dc_output(params, (2, 1), idac, by_code=False) == pytest.approx(0.004 + 2000.0 * net)
    assert ramp.dc_output(params, (2, 1), idac + 1) == pytest.approx(ramp.dc_output(params, (2, 1), idac) - 1e-3)


def test_dc_output_of_an_unmeasured_code_fails():
    with pytest.raises(MeasureError):
        ramp.dc_output(dc_set({"3,1": 0.0}), (2, 1), 50)


# sampling-instant probes

def test_probe_window_centred():
    offsets = ramp.probe_offsets(260e-12)

    assert len(offsets) == ramp.PROBES * ramp.CYCLES
    assert np.mean(offsets) == pytest.approx(260e-12)
    assert np.allclose(np.diff(offsets), ramp.PROBE_SPACING)


def probe_waves(instant, offsets, edges, vdd=1.8):
    """latch outputs that go high in every cycle whose step came before the instant"""
    t = np.arange(0, edges[-1] + 1.25e-9, 1e-12)
    outputs = []
    for n in range(ramp.PROBES):
        wave = np.zeros_like(t)
        for c, edge in enumerate(edges):
            if offsets[n * len(edges) + c] < instant:
                wave[(t > edge + 0.5e-9) & (t < edge + 1.1e-9)] = vdd
        outputs.append(wave)
    return t, outputs


def test_sampling_instant_known():
    edges = 0.3e-9 + 1.25e-9 * np.arange(ramp.CYCLES)
    offsets = ramp.probe_offsets(230e-12)
    t, outputs = probe_waves(231e-12, offsets, edges)

    found = ramp.sampling_instant(t, outputs, edges, offsets, 1.8)

    # bracketed by the neighbouring probes, so read within half a spacing
    assert abs(found - 231e-12) <= ramp.PROBE_SPACING / 2 + 1e-12


def test_sampling_instant_outside_window_fails():
    edges = 0.3e-9 + 1.25e-9 * np.arange(ramp.CYCLES)
    offsets = ramp.probe_offsets(230e-12)
    t, outputs = probe_waves(400e-12, offsets, edges)

    with pytest.raises(MeasureError):
        ramp.sampling_instant(t, outputs, edges, offsets, 1.8)


def test_sampling_instant_needs_every_offset():
    edges = 0.3e-9 + 1.25e-9 * np.arange(ramp.CYCLES)
    offsets = ramp.probe_offsets(230e-12)
    t, outputs = probe_waves(231e-12, offsets, edges)

    with pytest.raises(MeasureError):
        ramp.sampling_instant(t, outputs[:2], edges, offsets, 1.8)


@pytest.mark.parametrize("below, above", [(0.010, -0.006), (-0.006, 0.010)])
def test_balanced_output(below, above):
    # net currents of +1 and -3 uA, so zero lies a quarter of the way
    assert ramp.balanced_output(1e-6, below, -3e-6, above) == pytest.approx(below + (above - below) / 4)


def test_balanced_output_needs_two_currents():
    with pytest.raises(MeasureError):
        ramp.balanced_output(1e-6, 0.01, 1e-6, 0.02)


def test_sampling_instant_tolerates_swap_at_turn():
    edges = 0.3e-9 + 1.25e-9 * np.arange(ramp.CYCLES)
    offsets = ramp.probe_offsets(230e-12)
    t, outputs = probe_waves(231e-12, offsets, edges)
    caught = int(np.sum(offsets < 231e-12))
    for index, high in zip((caught - 1, caught), (False, True)):
        n, c = divmod(index, ramp.CYCLES)
        window = (t > edges[c] + 0.5e-9) & (t < edges[c] + 1.1e-9)
        outputs[n][window] = 1.8 if high else 0.0

    found = ramp.sampling_instant(t, outputs, edges, offsets, 1.8)

    assert abs(found - 231e-12) <= ramp.PROBE_SPACING / 2 + 1e-12


def test_sampling_instant_stray_decision_fails():
    edges = 0.3e-9 + 1.25e-9 * np.arange(ramp.CYCLES)
    offsets = ramp.probe_offsets(230e-12)
    t, outputs = probe_waves(231e-12, offsets, edges)
    window = (t > edges[-1] + 0.5e-9) & (t < edges[-1] + 1.1e-9)
    outputs[-2][window] = 1.8

    with pytest.raises(MeasureError):
        ramp.sampling_instant(t, outputs, edges, offsets, 1.8)


def test_ac_and_noise_of_every_condition_in_one_deck(monkeypatch):
    import spice
    decks = []

    def run(env, name, text):
        decks.append(text)
        raise MeasureError("stopped after the deck text")
    monkeypatch.setattr(spice, "run", run)
    env = {"header": "h.spice", "netlist": "n.spice", "dir": ".", "vdd": 1.8, "corner": "tt", "temp": 27.0,
           "temp_override": False}
    plan = [(-40.0, 1.8, [(3, 1), (4, 1)]), (125.0, 1.71, [(3, 1), (4, 1)])]

    with pytest.raises(MeasureError):
        ramp.ac_conditions(env, 60, plan, {}, noise_codes=[(3, 1)])

    lines = decks[0].splitlines()
    assert len(decks) == 1
    sweeps = [n for n, line in enumerate(lines) if line.startswith("ac lin")]
    noises = [n for n, line in enumerate(lines) if line.startswith("noise ")]
    assert len(sweeps) == 4 and len(noises) == 2
    assert sweeps[-1] < lines.index("option sparse") < noises[0]
    # each noise runs at its own condition again
    assert lines.index("option temp=125", noises[0]) < noises[1]
    # each condition's first operating point is guarded, before its sweeps and before its noise
    for prefix, before in [("vcn", sweeps), ("vcnnoise", noises)]:
        for temp, vdd, _ in plan:
            guard = ramp.characterise.gain_loop_guard(f"{prefix}_{ramp.tag(temp, vdd)}")
            start = lines.index(guard[0], lines.index(f"option temp={temp:g}", 0 if prefix == "vcn" else sweeps[-1]))
            assert lines[start - 1] == "op" and lines[start:start + len(guard)] == guard
        assert start < before[-1]


# training results

def training_result(**changes):
    result = {"codes": {"bw": 3, "vga": 1, "idac": 65}, "errors": 0, "bits": 0, "locked": True,
              "lock_cycle": 151821, "instants_s": [3.6e-10] * 4, "cause_text": "no cause"}
    result.update(changes)
    return result


def test_locked_training_accepted():
    assert link_bench.checked(training_result(), "training")["lock_cycle"] == 151821


def test_training_with_a_cause_returned():
    result = link_bench.checked(training_result(locked=False, lock_cycle=None, cause_text="dc: stuck high"),
                                "training")

    assert not result["locked"] and result["cause_text"] == "dc: stuck high"


@pytest.mark.parametrize("changes", [{"locked": False, "cause_text": ""}, {"lock_cycle": None},
                                     {"codes": {"bw": 3, "vga": 1}}])
def test_unlocked_or_incomplete_training_fails(changes):
    with pytest.raises(MeasureError):
        link_bench.checked(training_result(**changes), "training")


def test_training_without_instants_fails():
    result = training_result()
    del result["instants_s"]
    with pytest.raises(MeasureError):
        link_bench.checked(result, "training")


# the ramp around stand-in decks and training

def compressing(swing, count=41):
    net = np.linspace(-100e-6, 100e-6, count)
    return {"3,1": {"net_a": net.tolist(), "v": (swing * np.tanh(1000.0 * net / swing)).tolist()}}


def full_set(temp, vdd, gain=1000.0):
    params = small_set(temp, vdd, gain)
    params["ui_s"] = 312.5e-12
    params["afe"]["pulse"]["3,1"] = {"t0_s": -1e-9, "dt_s": 1e-11, "v_per_a": [gain] * 400}
    params["afe"].update({"offset_by_code_v": {"3,1": 0.002}, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6})
    return params


def stand_in(monkeypatch, corner="tt"):
    plan = ramp.conditions(corner)
    first = plan[0]
    dc = {condition: {"offset_v": 0.0, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6, "thresholds": {}}
          for condition in plan}
    measured = {"plan": plan, "first": first, "reference": plan[1], "dc": dc,
                "decisions": {condition: 1e-12 * n for n, condition in enumerate(plan)},
                "training": full_set(*first), "corner": full_set(*plan[1])}

    def decks(env, idac, plan, dc, name="ramp_ac", **options):
        # the front end loses a tenth of its gain a condition
        return {(temp, vdd): {"ohms_dc": {f"{bw},{vga}": 1000.0 * (0.9 ** n) for bw, vga in codes},
                              "offset_by_code_v": {f"{bw},{vga}": -0.01 * n for bw, vga in codes}}
                for n, (temp, vdd, codes) in enumerate(plan)}
    monkeypatch.setattr(ramp, "ac_conditions", decks)

    def sweeps(env, dc, idac, plan, name="ramp_transfer"):
        # the soft limit of the front end narrows a condition at a time
        sweeps.calls.append([codes for *_, codes in plan])
        return {(temp, vdd): {f"{bw},{vga}": compressing(0.1 / (n + 1))["3,1"] for bw, vga in codes}
                for n, (temp, vdd, codes) in enumerate(plan)}
    sweeps.calls = []
    monkeypatch.setattr(ramp, "dc_transfers", sweeps)
    measured["sweeps"] = sweeps.calls
    return measured


def trainer_of(lock_cycles, bw=None):
    calls = []

    def train(params, words, knots):
        calls.append((words, knots, params))
        lock = lock_cycles[len(calls) - 1]
        code = 3 if bw is None else bw[len(calls) - 1]
        return {"locked": lock is not None, "lock_cycle": lock, "cause_text": "dc: stuck high",
                "codes": {"bw": code, "vga": 1, "idac": 57}, "errors": 0, "bits": 32 * words,
                "instants_s": [0.0] * 4}
    return train, calls


def test_ramp_runs_on_knots_from_the_lock(monkeypatch):
    measured = stand_in(monkeypatch)
    train, calls = trainer_of([5000, 5000])

    result = ramp.run({"corner": "tt"}, measured, train)

    assert [words for words, *_ in calls] == [0, ramp.RAMP_WORDS]
    knots = calls[1][1]
    assert [word for word, _ in knots][:3] == [0, 4999, 5000]
    assert knots[-1][0] == 5000 + ramp.RAMP_WORDS
    # 0.01 V of offset a condition, at the last one less the first
    assert result["dc_drift_v"][True][measured["plan"][-1]] < 0
    assert result["trained_idac"] == 57


def test_ramp_stops_at_a_training_cause(monkeypatch):
    measured = stand_in(monkeypatch)
    train, calls = trainer_of([None])

    result = ramp.run({"corner": "tt"}, measured, train)

    assert not result["locked"] and len(calls) == 1


def test_ramp_reuses_a_training_given(monkeypatch):
    measured = stand_in(monkeypatch)
    train, calls = trainer_of([7000])
    given = {"locked": True, "lock_cycle": 7000, "codes": {"bw": 3, "vga": 1, "idac": 57}, "instants_s": [0.0] * 4}

    ramp.run({"corner": "tt"}, measured, train, trained=given)

    assert len(calls) == 1 and calls[0][0] == ramp.RAMP_WORDS


def test_ramp_takes_the_transfers_given(monkeypatch):
    measured = stand_in(monkeypatch)
    train, calls = trainer_of([5000, 5000])
    given = {condition: {"3,1": compressing(0.3)["3,1"]} for condition in measured["plan"]}

    ramp.run({"corner": "tt"}, measured, train, swept=given)

    assert measured["sweeps"] == []
    for _, params in calls[1][1][2:]:
        assert list(params["afe"]["transfer"]) == ["3,1"]
        assert params["afe"]["transfer"]["3,1"]["v"] == pytest.approx(compressing(0.3)["3,1"]["v"])


def test_ramp_without_a_transfer_at_every_condition_fails(monkeypatch):
    measured = stand_in(monkeypatch)
    train, _ = trainer_of([5000, 5000])
    given = {condition: {"3,1": compressing(0.3)["3,1"]} for condition in measured["plan"][:-1]}

    with pytest.raises(MeasureError):
        ramp.run({"corner": "tt"}, measured, train, swept=given)


def test_ramp_locking_elsewhere_fails(monkeypatch):
    measured = stand_in(monkeypatch)
    train, _ = trainer_of([5000, 5100])

    with pytest.raises(MeasureError):
        ramp.run({"corner": "tt"}, measured, train)


# dc transfers and clock drift along the ramp

def test_ramp_trains_on_the_model_and_runs_on_the_law(monkeypatch):
    measured = stand_in(monkeypatch)
    train, calls = trainer_of([5000, 5000])

    ramp.run({"corner": "tt"}, measured, train)

    knots = calls[1][1]
    assert calls[0][2] is measured["training"] and calls[1][2] is measured["training"]
    assert "transfer" not in knots[1][1]["afe"] and "transfer" in knots[2][1]["afe"]
    assert measured["sweeps"] == [[[(3, 1)]] * 5]


def test_each_condition_gets_its_own_transfer(monkeypatch):
    measured = stand_in(monkeypatch)
    train, calls = trainer_of([5000, 5000])

    ramp.run({"corner": "tt"}, measured, train)

    # the first condition's law has a 0.1 V swing, the last one's 0.02 V
    knots = calls[1][1]
    first, last = knots[2][1], knots[-1][1]
    assert first["afe"]["transfer"] == {"3,1": compressing(0.1)["3,1"]}
    assert last["afe"]["transfer"]["3,1"]["v"] == pytest.approx(compressing(0.02)["3,1"]["v"])
    assert list(last["afe"]["transfer"]) == ["3,1"]


def test_ramp_sweeps_the_trained_codes(monkeypatch):
    measured = stand_in(monkeypatch)
    for name in ("training", "corner"):
        afe = measured[name]["afe"]
        for table in ("pulse", "ohms_dc", "offset_by_code_v"):
            afe[table]["5,2"] = afe[table]["3,1"]
    train, calls = trainer_of([5000, 5000], bw=[5, 5])
    train_at = train

    def train(params, words, knots):
        result = train_at(params, words, knots)
        result["codes"]["vga"] = 2
        return result

    ramp.run({"corner": "tt"}, measured, train)

    assert measured["sweeps"] == [[[(5, 2)]] * 5]
    assert all(list(params["afe"]["transfer"]) == ["5,2"] for _, params in calls[1][1][2:])


def test_clock_drift_along_the_ramp(monkeypatch):
    measured = stand_in(monkeypatch)
    measured["decisions"] = {condition: value for condition, value in
                             zip(measured["plan"], [30e-12, 25e-12, 10e-12, 40e-12, 20e-12])}
    train, calls = trainer_of([5000, 5000])

    result = ramp.run({"corner": "tt"}, measured, train)

    # a later decision at a condition delays the edges there by the same amount
    base = measured["training"]["clock"]["delay_s"][0]
    knots = calls[1][1]
    assert knots[2][1]["clock"]["delay_s"][0] == pytest.approx(base)
    assert (knots[-1][1]["temp_c"], knots[-1][1]["vdd"]) == (125.0, 1.71)
    assert knots[-1][1]["clock"]["delay_s"][0] == pytest.approx(base - 10e-12)
    assert result["drift_s"][(125.0, 1.80)] == pytest.approx(-20e-12)
    assert result["drift_s"][(27.0, 1.71)] == pytest.approx(10e-12)


@pytest.mark.parametrize("first, reference", [(10e-12, 25e-12), (25e-12, 10e-12)])
def test_training_set_drifts_from_the_corner(monkeypatch, first, reference):
    plan = ramp.conditions("tt")
    decided = {condition: 0.0 for condition in plan}
    decided[plan[0]], decided[(27.0, 1.80)] = first, reference
    line = {"offset_v": 0.0, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6, "thresholds": {}, "afe_cm_v": 0.9,
            "th_cm_v": 0.9, "transfer": compressing(0.5)}
    monkeypatch.setattr(ramp, "dc_conditions", lambda env, base, plan: {condition: dict(line) for condition in plan})
    monkeypatch.setattr(ramp, "pin_delays", lambda env, dc, plan: {condition: 100e-12 for condition in plan})
    monkeypatch.setattr(ramp, "decision_delays", lambda env, dc, pins, plan, aperture: decided)
    monkeypatch.setattr(ramp, "every_code_tables", lambda env, idac, plan, dc: {condition: {} for condition in plan})
    base = full_set(27.0, 1.8)

    measured = ramp.measure_conditions({"corner": "tt", "temp": 27.0, "vdd": 1.8}, base)

    # the training condition's edges sit as much earlier as its decision comes earlier
    assert measured["training"]["clock"]["delay_s"][0] == pytest.approx(200e-12 + first - reference)
    assert measured["corner"]["clock"]["delay_s"][0] == pytest.approx(200e-12)


def test_training_and_corner_sets_hold_their_own_transfers(monkeypatch):
    plan = ramp.conditions("tt")
    line = {"offset_v": 0.0, "idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6, "thresholds": {}, "afe_cm_v": 0.9,
            "th_cm_v": 0.9}
    monkeypatch.setattr(ramp, "dc_conditions", lambda env, base, plan: {condition: dict(line) for condition in plan})
    monkeypatch.setattr(ramp, "pin_delays", lambda env, dc, plan: {condition: 100e-12 for condition in plan})
    monkeypatch.setattr(ramp, "decision_delays", lambda env, dc, pins, plan, aperture: {c: 0.0 for c in plan})
    swings = {plan[0]: 0.1, (27.0, 1.80): 0.3}
    monkeypatch.setattr(ramp, "every_code_tables", lambda env, idac, plan, dc: {
        condition: {"transfer": compressing(swings[condition])} for condition in plan})

    measured = ramp.measure_conditions({"corner": "tt", "temp": 27.0, "vdd": 1.8}, full_set(27.0, 1.8))

    # training at -40 C runs on the narrower law of that condition, the corner's on its own
    assert measured["training"]["afe"]["transfer"] == compressing(0.1)
    assert measured["corner"]["afe"]["transfer"] == compressing(0.3)


def test_every_code_tables_sweep_the_training_transfers(monkeypatch):
    calls = []
    monkeypatch.setattr(ramp, "ac_conditions", lambda *args, **options: calls.append(options) or {})

    ramp.every_code_tables(ENV, 60, [(27.0, 1.8)], {})

    assert calls[0]["transfer_codes"] == [(3, 3), (3, 2), (3, 1), (3, 0)]


def test_ac_deck_sweeps_each_transfer_about_the_condition_s_sink(monkeypatch):
    decks = []

    def run(env, name, text):
        decks.append(text)
        return {}
    monkeypatch.setattr(ramp.spice, "run", run)
    plan = [(-40.0, 1.8, [(3, 1), (4, 1)]), (27.0, 1.8, [(3, 1), (4, 1)])]
    dc = {(-40.0, 1.8): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6},
          (27.0, 1.8): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 6e-6}}
    with pytest.raises(MeasureError):
        ramp.ac_conditions(ENV, 60, plan, dc, transfer_codes=[(3, 2), (3, 0)])

    lines = decks[0].splitlines()
    sweeps = [n for n, line in enumerate(lines) if line.startswith("alter @iph[pwl]")]
    conditions = [n for n, line in enumerate(lines) if line.startswith("option temp=")]
    assert len(sweeps) == 4
    # 26 and 24 uA of sink, stepped 40 uA either way in 4 uA steps, each ahead of its condition's ac sweeps
    firsts = [float(lines[n].split()[5]) for n in sweeps]
    seconds = [float(lines[n].split()[9]) for n in sweeps]
    assert firsts == pytest.approx([-14e-6, -14e-6, -16e-6, -16e-6])
    assert [b - a for a, b in zip(firsts, seconds)] == pytest.approx([4e-6] * 4)
    assert "alter vc_vga1 dc=1.8" in lines[sweeps[0] - 3:sweeps[0]]
    first_ac = [n for n, line in enumerate(lines) if line.startswith("ac lin")]
    assert conditions[0] < sweeps[0] < sweeps[1] < first_ac[0] < conditions[1] < sweeps[2]


def test_swept_transfers_about_the_sink():
    plan = [(27.0, 1.8, [(3, 2)])]
    found = ramp.swept_transfers(fake_sweeps(plan), ramp.tag(27.0, 1.8), [(3, 2)], "ramp_codes")

    assert found["3,2"]["net_a"] == pytest.approx((4e-6 * np.arange(-10, 11)).tolist())
    assert found["3,2"]["v"] == pytest.approx([-4e-3 * point + 2 for point in range(21)])


def test_swept_transfer_that_folds_fails():
    plan = [(27.0, 1.8, [(3, 2)])]
    results = fake_sweeps(plan)
    results[f"transfer_{ramp.tag(27.0, 1.8)}_3_2_7"] = results[f"settle_{ramp.tag(27.0, 1.8)}_3_2_7"] = 5.0
    with pytest.raises(MeasureError, match="monotonic"):
        ramp.swept_transfers(results, ramp.tag(27.0, 1.8), [(3, 2)], "ramp_codes")


# dc transfers of every code

ENV = {"vdd": 1.8, "temp": 27.0, "dir": ".", "header": "header.spice", "netlist": "cells.spice"}

def fake_sweeps(plan, skip=None, vcn=0.85):
    results = {}
    for temp, vdd, codes in plan:
        results[f"vcn_{ramp.tag(temp, vdd)}"] = vcn
        for bw, vga in codes:
            for point in range(ramp.TRANSFER_POINTS):
                value = -1e3 * (bw + 1) * point * 1e-6 + vga
                results[f"transfer_{ramp.tag(temp, vdd)}_{bw}_{vga}_{point}"] = value
                results[f"settle_{ramp.tag(temp, vdd)}_{bw}_{vga}_{point}"] = value
    if skip:
        del results[skip]
    return results


def test_dc_transfer_about_the_idac_sink(monkeypatch):
    plan = [(condition[0], condition[1], [(5, 2)]) for condition in ramp.conditions("tt")]
    dc = {(temp, vdd): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6 + 1e-6 * n}
          for n, (temp, vdd, _) in enumerate(plan)}
    decks = []

    def run(env, name, text):
        decks.append(text)
        return fake_sweeps(plan)
    monkeypatch.setattr(ramp.spice, "run", run)

    found = ramp.dc_transfers(ENV, dc, 60, plan)

    table = found[plan[1][:2]]["5,2"]
    assert table["net_a"] == pytest.approx((4e-6 * np.arange(-10, 11)).tolist())
    assert table["v"] == pytest.approx([-6e-3 * point + 2 for point in range(21)])
    # 30 uA less the condition's 5 uA of fixed current, stepped 40 uA either way
    sweeps = [line.split() for line in decks[0].splitlines() if line.startswith("alter @iph[pwl]")]
    assert len(sweeps) == len(plan)
    assert float(sweeps[1][5]) == pytest.approx(25e-6 - 40e-6)
    assert float(sweeps[1][9]) - float(sweeps[1][5]) == pytest.approx(4e-6)
    assert "xload" not in decks[0]


def test_dc_transfer_with_a_missing_point_fails(monkeypatch):
    plan = [(condition[0], condition[1], [(7, 3)]) for condition in ramp.conditions("tt")]
    dc = {(temp, vdd): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6} for temp, vdd, _ in plan}
    missing = f"transfer_{ramp.tag(*plan[2][:2])}_7_3_8"
    monkeypatch.setattr(ramp.spice, "run", lambda env, name, text: fake_sweeps(plan, skip=missing))

    with pytest.raises(MeasureError):
        ramp.dc_transfers(ENV, dc, 60, plan)


# the noise band of the link's decks

def noise_bands(monkeypatch):
    decks = []

    def run(env, name, text):
        decks.append(text)
        return {}
    monkeypatch.setattr(ramp.spice, "run", run)
    plan = [(27.0, 1.8, [(3, 1)])]
    dc = {(27.0, 1.8): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6}}
    with pytest.raises(MeasureError):
        ramp.ac_conditions(ENV, 50, plan, dc)
    bands = []
    for text in decks:
        for line in text.splitlines():
            words = line.split()
            if words and words[0] == "noise":
                bands.append((float(words[-2]), float(words[-1])))
    return bands


def test_noise_band_and_vector_exact(monkeypatch):
    decks = []

    def run(env, name, text):
        decks.append(text)
        return {}
    monkeypatch.setattr(ramp.spice, "run", run)
    dc = {(-40.0, 1.8): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6}}
    with pytest.raises(MeasureError):
        ramp.ac_conditions(ENV, 50, [(-40.0, 1.8, [(3, 1)])], dc)

    lines = decks[0].splitlines()
    noise = lines.index("noise v(afe_p,afe_n) iph dec 5 1.000e+07 1.000e+10")
    assert lines[noise + 1:noise + 3] == ["setplot", 'echo "@ noise_m40_180_3_1 $&onoise_total"']


def one_pole_power(start, stop, corner):
    return corner * (np.arctan(stop / corner) - np.arctan(start / corner))


def test_noise_band_holds_a_front_end_s_noise(monkeypatch):
    bands = noise_bands(monkeypatch)

    # a one-pole front end at 0.5 GHz keeps 97 % of its rms noise inside the band
    assert bands
    for start, stop in bands:
        kept = one_pole_power(start, stop, 0.5e9) / one_pole_power(0.0, np.inf, 0.5e9)
        assert np.sqrt(kept) > 0.97


@pytest.mark.parametrize("vcn", [0.49, 1.05e-6])
def test_dc_transfer_on_a_gain_loop_that_power_up_never_reaches_fails(monkeypatch, vcn):
    plan = [(condition[0], condition[1], [(5, 2)]) for condition in ramp.conditions("tt")]
    dc = {(temp, vdd): {"idac_lsb_a": 0.5e-6, "idac_fixed_a": 4e-6} for temp, vdd, _ in plan}
    monkeypatch.setattr(ramp.spice, "run", lambda env, name, text: fake_sweeps(plan, vcn=vcn))

    with pytest.raises(MeasureError):
        ramp.dc_transfers(ENV, dc, 60, plan)


def test_crossed_corners_step_from_their_own_supply():
    assert ramp.ramp_supplies("sscold") == (1.71, 1.80)
    assert ramp.ramp_supplies("ffhot") == (1.89, 1.80)
    with pytest.raises(MeasureError):
        ramp.ramp_supplies("nocorner")
