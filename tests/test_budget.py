import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import budget
from measure import MeasureError

UI = 312.5e-12
TAU = 400e-12
DT = 1e-12
OMA = 40e-6
CODES = {"bw": 3, "vga": 1}

# half a 3 mV trim step and half a 2 mV threshold step
PENALTY = 1.5e-3 + 1e-3


def plateau_pulse(cursors, slopes=None, start=-2, stop=12):
    """flat within each UI around tau + k*ui at h[k], with an optional slope through the instant"""
    slopes = slopes or {}
    t = TAU + np.arange(start * UI, stop * UI, DT)
    k = np.round((t - TAU) / UI).astype(int)
    values = np.array([cursors.get(int(n), 0.0) for n in k])
    values += np.array([slopes.get(int(n), 0.0) for n in k]) * (t - TAU - k * UI)
    return float(t[0]), values


def parameter_set(cursors, slopes=None, noise=0.0, history=None):
    t0, values = plateau_pulse(cursors, slopes)
    afe = {"pulse": {"3,1": {"t0_s": t0, "dt_s": DT, "v_per_a": values.tolist()}},
           "noise_v_rms": {"3,1": noise}}
    if history:
        afe["history"] = {"bw": 3, "vga": 1, "v": history}
    return {
        "ui_s": UI,
        "afe": afe,
        "thresholds": {"high": {"offset_v": 0.0, "lsb_v": 2e-3}, "low": {"offset_v": 0.0, "lsb_v": -2e-3}},
        "samplers": {"trim_v": [3e-3 * m for m in range(16)] + [-3e-3 * m for m in range(16)]},
    }


def instants(phases=(0.0, 0.0, 0.0, 0.0)):
    return [TAU + phase for phase in phases]


DUOBINARY = {0: 1000.0, 1: 1000.0}


def flat_history(**shifts):
    table = {f"{a}{b}{c}": 0.0 for a in "01" for b in "01" for c in "01"}
    for name, value in shifts.items():
        table[name[1:]] = value
    return table


# levels, margins and Q

def test_clean_duobinary_q():
    result = budget.estimate(parameter_set(DUOBINARY), CODES, instants(), OMA)

    # levels at +-40 mV and 0, thresholds at +-20 mV, 1 mV of assumed sampler noise
    assert result["thresholds_v"]["upper"] == pytest.approx(0.02)
    assert result["thresholds_v"]["lower"] == pytest.approx(-0.02)
    assert result["q"] == pytest.approx((0.02 - PENALTY) / 1e-3)
    assert result["margin_v"] == pytest.approx(0.02 - PENALTY)


def test_inverting_front_end_alike():
    inverted = {k: -v for k, v in DUOBINARY.items()}
    plain = budget.estimate(parameter_set(DUOBINARY), CODES, instants(), OMA)
    flipped = budget.estimate(parameter_set(inverted), CODES, instants(), OMA)

    assert flipped["q"] == pytest.approx(plain["q"])
    assert flipped["thresholds_v"]["upper"] == pytest.approx(0.02)


def test_isi_closes_each_edge():
    result = budget.estimate(parameter_set({**DUOBINARY, 2: 100.0, -1: -50.0}), CODES, instants(), OMA)

    # 150 V/A of other cursors spread every class by 3 mV either way
    assert result["q"] == pytest.approx((0.02 - 3e-3 - PENALTY) / 1e-3)


def test_unequal_main_cursors_split_middle():
    result = budget.estimate(parameter_set({0: 1200.0, 1: 800.0}), CODES, instants(), OMA)
    upper = result["channels"][0]["eyes"]["upper"]

    # middle levels at +-8 mV, outer at +-40 mV, so each eye opens 32 mV
    assert upper["opening_v"] == pytest.approx(0.032)
    assert upper["threshold_v"] == pytest.approx(0.024)


def test_noise_adds_in_quadrature():
    result = budget.estimate(parameter_set(DUOBINARY, noise=1e-3), CODES, instants(), OMA)

    assert result["q"] == pytest.approx((0.02 - PENALTY) / math.sqrt(2e-6))


def test_jitter_through_slope():
    # main-cursor slope that turns 2 ps into 1 mV for the outer classes
    slope = 1e-3 / (budget.JITTER_S * OMA / 2 * 2)
    result = budget.estimate(parameter_set(DUOBINARY, slopes={0: slope, 1: slope}), CODES, instants(), OMA)
    upper = result["channels"][0]["eyes"]["upper"]

    assert upper["outer_sigma_v"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert upper["middle_sigma_v"] == pytest.approx(1e-3)


def test_shared_threshold_between_channels():
    # channel 1 samples 100 ps late, where both main cursors are 10 % smaller
    params = parameter_set(DUOBINARY)
    t0, values = plateau_pulse(DUOBINARY)
    t = t0 + DT * np.arange(len(values))
    offset = (t - TAU) - np.round((t - TAU) / UI) * UI
    values = np.where((offset > 50e-12) & (offset < 150e-12), 0.9 * values, values)
    params["afe"]["pulse"]["3,1"]["v_per_a"] = values.tolist()
    result = budget.estimate(params, CODES, instants((0.0, 100e-12, 0.0, 0.0)), OMA)

    # outer level of channel 1 at 36 mV, so the shared threshold sits at 18 mV
    assert result["thresholds_v"]["upper"] == pytest.approx(0.018)
    assert result["worst_channel"] == 1
    assert result["q"] == pytest.approx((0.018 - PENALTY) / 1e-3)


@pytest.mark.parametrize("phases, worst", [((0.0, 0.0, 0.0, 100e-12), 3), ((100e-12, 0.0, 0.0, 0.0), 0)])
def test_worst_channel_either_order(phases, worst):
    # 100 ps late, the instant still sits on the plateaus, so only the ISI cursor differs
    params = parameter_set(DUOBINARY)
    t0, values = plateau_pulse(DUOBINARY)
    t = t0 + DT * np.arange(len(values))
    bump = (t > TAU + 2 * UI + 50e-12) & (t < TAU + 2.5 * UI)
    values = values + np.where(bump, 200.0, 0.0)
    params["afe"]["pulse"]["3,1"]["v_per_a"] = values.tolist()
    result = budget.estimate(params, CODES, instants(phases), OMA)

    assert result["worst_channel"] == worst
    assert result["weakest_edge"][0] == worst


@pytest.mark.parametrize("shift, eye", [({"h110": -5e-3, "h111": -5e-3}, "upper"),
                                        ({"h000": 5e-3, "h001": 5e-3}, "lower")])
def test_worst_eye_either_order(shift, eye):
    result = budget.estimate(parameter_set(DUOBINARY, history=flat_history(**shift)), CODES, instants(), OMA)

    assert result["weakest_edge"][1] == eye
    assert result["weakest_edge"][2] == "outer"


# error rate

def test_tail_known_values():
    assert budget.tail(0.0) == pytest.approx(0.5)
    assert budget.tail(7.034) == pytest.approx(1e-12, rel=0.01)


def test_rate_counts_both_eyes_and_tails():
    # Q of 3 on every edge: a quarter outer and a half middle in each eye
    params = parameter_set({0: 1000.0, 1: 1000.0})
    oma = 2 * (3e-3 + PENALTY) / 1000.0
    result = budget.estimate(params, CODES, instants(), oma)

    assert result["ber"] == pytest.approx(1.5 * budget.tail(3.0))


def test_rate_floored():
    result = budget.estimate(parameter_set(DUOBINARY), CODES, instants(), 200e-6)

    assert result["ber"] == budget.BER_FLOOR
    assert result["floored"]


def test_sensitivity_known_answer():
    low, high = 5.0, 9.0
    for _ in range(100):
        q = (low + high) / 2
        low, high = (q, high) if 1.5 * budget.tail(q) > 1e-12 else (low, q)
    expected = 2 * (high * 1e-3 + PENALTY) / 1000.0

    found = budget.sensitivity(parameter_set(DUOBINARY), CODES, instants(), OMA)

    assert found == pytest.approx(expected, rel=1e-3)


def test_sensitivity_above_operating_point():
    # 10 uApp gives a 5 mV half eye, so the search climbs from there
    found = budget.sensitivity(parameter_set(DUOBINARY), CODES, instants(), 10e-6)

    assert 10e-6 < found < 40e-6


# missing or garbled input

def test_missing_noise_fails():
    params = parameter_set(DUOBINARY)
    del params["afe"]["noise_v_rms"]["3,1"]
    with pytest.raises(MeasureError):
        budget.estimate(params, CODES, instants(), OMA)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        budget.estimate(parameter_set(DUOBINARY), {"bw": 2, "vga": 1}, instants(), OMA)


def test_garbled_pulse_fails():
    params = parameter_set(DUOBINARY)
    params["afe"]["pulse"]["3,1"]["v_per_a"][50] = float("nan")
    with pytest.raises(MeasureError):
        budget.estimate(params, CODES, instants(), OMA)


@pytest.mark.parametrize("change", [
    lambda p: p["samplers"]["trim_v"].pop(),
    lambda p: p["thresholds"].pop("low"),
    lambda p: p["thresholds"]["high"].update(lsb_v=0.0),
])
def test_incomplete_set_fails(change):
    params = copy.deepcopy(parameter_set(DUOBINARY))
    change(params)
    with pytest.raises(MeasureError):
        budget.estimate(params, CODES, instants(), OMA)


def test_instant_outside_pulse_fails():
    with pytest.raises(MeasureError):
        budget.estimate(parameter_set(DUOBINARY), CODES, [TAU - 3 * UI] * 4, OMA)


@pytest.mark.parametrize("found", [[TAU] * 3, [TAU, TAU, float("nan"), TAU], None])
def test_bad_instants_fail(found):
    with pytest.raises(MeasureError):
        budget.estimate(parameter_set(DUOBINARY), CODES, found, OMA)


def test_bathtub_shifts_every_instant():
    # a shift of 200 ps moves every instant off its plateau onto the next cursor's
    rates = budget.bathtub(parameter_set(DUOBINARY), CODES, instants(), OMA, [0.0, -200e-12])

    assert rates[0] == budget.BER_FLOOR
    assert rates[1] > 0.1


@pytest.mark.parametrize("swing, expected", [(None, 0.04), (float("inf"), 0.04), (0.04, 0.04 * math.tanh(1.0))])
def test_soft_limit_on_outer_level(swing, expected):
    params = parameter_set(DUOBINARY)
    if swing is not None:
        params["afe"]["swing_v"] = swing
    result = budget.estimate(params, CODES, instants(), OMA)

    # the upper threshold sits halfway between the limited outer level and the middle level at 0
    assert result["thresholds_v"]["upper"] == pytest.approx(expected / 2)
