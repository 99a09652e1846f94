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
OMA = budget.TRAINED_OMA

# one 3 mV trim step
PENALTY = 3e-3

# idac 60 sinks the mean light at 40 uApp, so the code follows the light in whole steps
TRAINED_IDAC = 60
IDAC_LSB = budget.mean_light(OMA) / TRAINED_IDAC


def plateau_pulse(cursors, slopes=None, start=-2, stop=12):
    """flat within each UI around tau + k*ui at h[k], with an optional slope through the instant"""
    slopes = slopes or {}
    t = TAU + np.arange(start * UI, stop * UI, DT)
    k = np.round((t - TAU) / UI).astype(int)
    values = np.array([cursors.get(int(n), 0.0) for n in k])
    values += np.array([slopes.get(int(n), 0.0) for n in k]) * (t - TAU - k * UI)
    return float(t[0]), values


def linear_transfer(ohms=2000.0, offset=0.0):
    net = np.linspace(-100e-6, 100e-6, 9)
    return {"net_a": net.tolist(), "v": (offset + ohms * net).tolist()}


def tanh_transfer(swing, ohms=2000.0):
    net = np.linspace(-100e-6, 100e-6, 81)
    return {"net_a": net.tolist(), "v": (swing * np.tanh(ohms * net / swing)).tolist()}


def parameter_set(cursors, slopes=None, noise=0.0, history=None, transfer=None, lsb=2e-3):
    """one code, 3,1, whose middle level sits at 0 V with the light at its mean

    A set with a level table has no dc transfer, and its soft limit is wide enough to be linear.
    """
    t0, values = plateau_pulse(cursors, slopes)
    total = float(sum(cursors.values()))
    afe = {"pulse": {"3,1": {"t0_s": t0, "dt_s": DT, "v_per_a": values.tolist()}},
           "noise_v_rms": {"3,1": noise}, "offset_by_code_v": {"3,1": 0.0}, "ohms_dc": {"3,1": total},
           "idac_lsb_a": IDAC_LSB, "idac_fixed_a": 0.0, "swing_v": 1e3}
    if history:
        afe["history"] = {"bw": 3, "vga": 1, "v": history}
    else:
        afe["transfer"] = {"3,1": transfer or linear_transfer(total)}
    return {
        "ui_s": UI,
        "afe": afe,
        "thresholds": {"high": {"offset_v": 0.0, "lsb_v": lsb}, "low": {"offset_v": 0.0, "lsb_v": -lsb}},
        "samplers": {"trim_v": [3e-3 * m for m in range(16)] + [-3e-3 * m for m in range(16)]},
    }


def codes(thh=10, thl=10, lsb=2e-3, idac=TRAINED_IDAC):
    # 20 mV either way on 2 mV steps
    scale = round(2e-3 / lsb)
    return {"bw": 3, "vga": 1, "idac": idac, "thh": thh * scale, "thl": thl * scale}


def instants(phases=(0.0, 0.0, 0.0, 0.0)):
    return [TAU + phase for phase in phases]


DUOBINARY = {0: 1000.0, 1: 1000.0}
CODES = codes()


def flat_history(**shifts):
    table = {f"{a}{b}{c}": 0.0 for a in "01" for b in "01" for c in "01"}
    for name, value in shifts.items():
        table[name[1:]] = value
    return table


def upper(result, channel=0):
    return result["channels"][channel]["eyes"]["upper"]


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

    # middle levels at +-8 mV, outer at +-40 mV, thresholds at +-20 mV
    assert upper(result)["opening_v"] == pytest.approx(0.032)
    assert upper(result)["outer_margin_v"] == pytest.approx(0.02 - PENALTY)
    assert upper(result)["middle_margin_v"] == pytest.approx(0.012 - PENALTY)


@pytest.mark.parametrize("thh, outer, middle", [(12, 0.016, 0.024), (8, 0.024, 0.016)])
def test_margins_at_the_trained_threshold(thh, outer, middle):
    result = budget.estimate(parameter_set(DUOBINARY), codes(thh=thh), instants(), OMA)

    assert upper(result)["outer_margin_v"] == pytest.approx(outer - PENALTY)
    assert upper(result)["middle_margin_v"] == pytest.approx(middle - PENALTY)
    assert result["weakest_edge"][1:] == ("upper", "outer" if outer < middle else "middle")


def test_threshold_through_the_dac_transfer():
    params = parameter_set(DUOBINARY)
    params["thresholds"]["high"]["offset_v"] = 3e-3
    # the middle level's dc moves with the code's offset, which the threshold is taken from
    params["afe"]["offset_by_code_v"]["3,1"] = 1e-3
    params["afe"]["transfer"]["3,1"] = linear_transfer(offset=1e-3)

    result = budget.estimate(params, CODES, instants(), OMA)

    assert result["thresholds_v"]["upper"] == pytest.approx(0.022)
    assert upper(result)["outer_margin_v"] == pytest.approx(0.018 - PENALTY)


def test_noise_adds_in_quadrature():
    result = budget.estimate(parameter_set(DUOBINARY, noise=1e-3), CODES, instants(), OMA)

    assert result["q"] == pytest.approx((0.02 - PENALTY) / math.sqrt(2e-6))


def test_jitter_through_slope():
    # main-cursor slope that turns 2 ps into 1 mV for the outer classes
    slope = 1e-3 / (budget.JITTER_S * OMA / 2 * 2)
    result = budget.estimate(parameter_set(DUOBINARY, slopes={0: slope, 1: slope}), CODES, instants(), OMA)

    assert upper(result)["outer_sigma_v"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert upper(result)["middle_sigma_v"] == pytest.approx(1e-3)


def test_jitter_through_the_slope_spread():
    # a slope on the second post-cursor alone moves every class by 2 ps times oma / 2 times it
    slope = 1e-3 / (budget.JITTER_S * OMA / 2)
    result = budget.estimate(parameter_set(DUOBINARY, slopes={2: slope}), CODES, instants(), OMA)

    assert upper(result)["outer_sigma_v"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert upper(result)["middle_sigma_v"] == pytest.approx(math.sqrt(2) * 1e-3)


def test_slope_spread_adds_to_the_main_cursor_slope():
    # 2 ps turn the main-cursor slope into 1 mV on the outer classes and the second post-cursor's into
    # 1 mV more on every class, so the outer edge sees 2 mV and the middle edge 1 mV
    main = 1e-3 / (budget.JITTER_S * OMA)
    second = 1e-3 / (budget.JITTER_S * OMA / 2)
    params = parameter_set(DUOBINARY, slopes={0: main, 1: main, 2: second})
    result = budget.estimate(params, CODES, instants(), OMA)

    assert upper(result)["outer_sigma_v"] == pytest.approx(math.sqrt(5) * 1e-3)
    assert upper(result)["middle_sigma_v"] == pytest.approx(math.sqrt(2) * 1e-3)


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


# aperture

def test_aperture_averages_the_pulse():
    t = np.arange(0, 200e-12, DT)
    pulse = np.where((t >= 95e-12) & (t < 105e-12), 1.0, 0.0)

    averaged = budget.aperture_pulse(t, pulse)

    # a 10 ps rectangle seen through 20 ps: half its height at the centre, 20 ps wide at the base
    assert averaged[np.argmin(np.abs(t - 100e-12))] == pytest.approx(0.5, abs=0.01)
    assert averaged[np.argmin(np.abs(t - 80e-12))] == pytest.approx(0.0, abs=1e-9)
    assert np.trapezoid(averaged, t) == pytest.approx(np.trapezoid(pulse, t), rel=1e-6)


def test_aperture_in_the_estimate():
    # a 10 ps spike of 1000 V/A on the main cursor adds 500 V/A through the aperture, 10 mV at the top
    params = parameter_set(DUOBINARY)
    t0, values = plateau_pulse(DUOBINARY)
    t = t0 + DT * np.arange(len(values))
    values = values + np.where(np.abs(t - TAU) < 5e-12, 1000.0, 0.0)
    params["afe"]["pulse"]["3,1"]["v_per_a"] = values.tolist()

    channels, *_ = budget.channels_at(params, CODES, instants(), OMA)

    assert channels[0]["levels"][(1, 1)] == pytest.approx((0.05, 0.05), abs=1.5e-3)
    assert channels[0]["levels"][(1, 0)] == pytest.approx((0.01, 0.01), abs=1.5e-3)


# level law and level table

def test_compression_law_on_the_outer_level():
    result = budget.estimate(parameter_set(DUOBINARY, transfer=tanh_transfer(0.05)), CODES, instants(), OMA)

    # the outer level at 40 mV of linear output comes out at 0.05 tanh(0.8)
    assert upper(result)["outer_margin_v"] == pytest.approx(0.05 * math.tanh(0.8) - 0.02 - PENALTY, abs=2e-5)


@pytest.mark.parametrize("trained", [0.020, 0.013])
def test_compression_law_follows_the_oma(trained):
    params = parameter_set(DUOBINARY, transfer=tanh_transfer(0.05), lsb=1e-5)
    found = dict(codes(lsb=1e-5), thh=round(trained / 1e-5))
    result = budget.estimate(params, found, instants(), OMA / 2)

    # the upper eye runs from 0 to 0.05 tanh(0.8) at 40 uApp and to 0.05 tanh(0.4) at 20 uApp, and the
    # threshold keeps its offset from the eye's centre on that law, 3.4 mV above it or 3.6 mV below
    outer = 0.05 * math.tanh(0.4)
    threshold = outer / 2 + trained - 0.05 * math.tanh(0.8) / 2
    assert result["thresholds_v"]["upper"] == pytest.approx(threshold, abs=1e-5)
    assert upper(result)["outer_margin_v"] == pytest.approx(outer - threshold - PENALTY, abs=2e-5)


def test_followed_threshold_on_the_dac_grid_about_the_middle_level():
    # middle level at 0.7 mV: thh 10 sits 19.3 mV above it, 0.7 mV under the centre of the 40 mV eye. At 25 uApp
    # idac 38 sinks half a step more than the mean light, which puts the middle level at 0.29 mV, and the eye's
    # centre lies 12.5 mV above it, so the wanted 11.8 mV lies at 12.09 mV on the DAC, whose nearest 2 mV step
    # leaves 11.71 mV
    params = parameter_set(DUOBINARY, transfer=linear_transfer(offset=0.7e-3))
    params["afe"]["offset_by_code_v"]["3,1"] = 0.7e-3

    result = budget.estimate(params, CODES, instants(), 25e-6)

    middle = 0.7e-3 - 2000.0 * IDAC_LSB / 2
    assert result["thresholds_v"]["upper"] == pytest.approx(12e-3 - middle, abs=1e-6)


@pytest.mark.parametrize("dac, trained, before, here, expected", [
    ("high", 0.012, (0.04, 0.0), (0.02, -0.004), 0.0),
    ("high", 0.028, (0.04, 0.0), (0.02, -0.004), 0.016),
    ("low", -0.025, (-0.04, 0.0), (-0.02, 0.002), -0.014),
    ("low", -0.015, (-0.04, 0.0), (-0.02, 0.002), -0.004),
])
def test_followed_threshold_keeps_its_offset_from_the_centre(dac, trained, before, here, expected):
    params = parameter_set(DUOBINARY, lsb=1e-5)

    found = budget.followed_threshold(params, dac, trained, before, here, 0.0)

    assert found == pytest.approx(expected, abs=1e-9)


def test_followed_threshold_without_a_dac_transfer_fails():
    params = parameter_set(DUOBINARY)
    params["thresholds"]["low"]["lsb_v"] = float("nan")
    with pytest.raises(MeasureError):
        budget.followed_threshold(params, "low", -0.02, (-0.04, 0.0), (-0.02, 0.0), 0.0)


def centred_transfer(swing, centre, ohms=2000.0):
    """a soft limit whose middle lies at the net current centre rather than at the balance"""
    net = np.linspace(-100e-6, 100e-6, 81)
    return {"net_a": net.tolist(), "v": (swing * np.tanh(ohms * (net - centre) / swing)).tolist()}


# 25 idac steps put the law's middle 10.2 uA from the balance, 0.41 of the way to its 50 mV swing
BENT = -25 * IDAC_LSB
BEND = 2000.0 * 25 * IDAC_LSB / 0.05


def test_levels_about_the_operating_point():
    # idac 85 puts the net input current at the middle of the law, so the levels are those of a plain tanh
    params = parameter_set(DUOBINARY, transfer=centred_transfer(0.05, BENT))
    params["afe"]["offset_by_code_v"]["3,1"] = 0.05 * math.tanh(BEND)
    result = budget.estimate(params, codes(idac=85), instants(), OMA)

    assert result["thresholds_v"]["upper"] == pytest.approx(0.02, abs=1e-6)
    assert upper(result)["outer_margin_v"] == pytest.approx(0.05 * math.tanh(0.8) - 0.02 - PENALTY, abs=2e-5)


def test_levels_where_the_law_bends():
    # idac 60 leaves the net current 25 steps from the middle of the law, so the upper outer level compresses more
    params = parameter_set(DUOBINARY, transfer=centred_transfer(0.05, BENT))
    params["afe"]["offset_by_code_v"]["3,1"] = 0.05 * math.tanh(BEND)
    result = budget.estimate(params, CODES, instants(), OMA)

    middle = 0.05 * math.tanh(BEND)
    outer = 0.05 * (math.tanh(BEND + 0.8) - math.tanh(BEND))
    assert result["thresholds_v"]["upper"] == pytest.approx(0.02 - middle, abs=1e-6)
    assert upper(result)["outer_margin_v"] == pytest.approx(outer - (0.02 - middle) - PENALTY, abs=2e-5)


def test_soft_limit_without_a_transfer():
    params = parameter_set(DUOBINARY)
    del params["afe"]["transfer"]
    params["afe"]["swing_v"] = 0.05

    result = budget.estimate(params, CODES, instants(), OMA)

    assert upper(result)["outer_margin_v"] == pytest.approx(0.05 * math.tanh(0.8) - 0.02 - PENALTY, abs=2e-5)


def test_level_table_shift_known():
    params = parameter_set(DUOBINARY, history=flat_history(h110=-5e-3, h111=-5e-3))
    result = budget.estimate(params, CODES, instants(), OMA)

    assert upper(result)["outer_margin_v"] == pytest.approx(0.015 - PENALTY)


def test_level_table_scales_with_the_oma():
    params = parameter_set(DUOBINARY, history=flat_history(h110=-5e-3, h111=-5e-3), lsb=1e-5)
    result = budget.estimate(params, codes(lsb=1e-5), instants(), OMA / 2)

    # 20 mV less half the 5 mV shift, and the threshold 2.5 mV above that eye's centre, as at 40 uApp
    outer = 0.02 - 0.0025
    threshold = outer / 2 + 0.0025
    assert result["thresholds_v"]["upper"] == pytest.approx(threshold, abs=1e-5)
    assert upper(result)["outer_margin_v"] == pytest.approx(outer - threshold - PENALTY, abs=1e-5)


def test_level_table_of_another_code_ignored():
    params = parameter_set(DUOBINARY, history=flat_history(h111=-5e-3, h110=-5e-3))
    params["afe"]["history"]["bw"] = 2

    result = budget.estimate(params, CODES, instants(), OMA)

    assert upper(result)["outer_margin_v"] == pytest.approx(0.02 - PENALTY)


def test_level_table_beside_a_transfer_refused():
    # a 30 mV tanh turns the 40 mV linear outer level into 26.1 mV; a table fitted against the linear
    # response holds the missing 13.9 mV, and ahead of the transfer as well it would give 21.0 mV
    params = parameter_set(DUOBINARY, transfer=tanh_transfer(0.03))
    channels, *_ = budget.channels_at(params, CODES, instants(), OMA)
    assert channels[0]["levels"][(1, 1)] == pytest.approx((0.03 * math.tanh(4 / 3),) * 2, abs=2e-5)

    params["afe"]["history"] = {"bw": 3, "vga": 1, "v": flat_history(h110=-13.9e-3, h111=-13.9e-3)}
    with pytest.raises(MeasureError, match="twice"):
        budget.estimate(params, CODES, instants(), OMA)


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
    params = parameter_set(DUOBINARY, lsb=1e-5)
    oma = 2 * 2 * (3e-3 + PENALTY) / 2000.0
    result = budget.estimate(params, codes(lsb=1e-5), instants(), oma)

    assert result["ber"] == pytest.approx(1.5 * budget.tail(3.0), rel=1e-3)


def test_rate_floored():
    result = budget.estimate(parameter_set(DUOBINARY), CODES, instants(), 200e-6)

    assert result["ber"] == budget.BER_FLOOR
    assert result["floored"]


def test_sensitivity_known_answer():
    low, high = 5.0, 9.0
    for _ in range(100):
        q = (low + high) / 2
        low, high = (q, high) if 1.5 * budget.tail(q) > 1e-12 else (low, q)
    expected = 2 * 2 * (high * 1e-3 + PENALTY) / 2000.0

    found = budget.sensitivity(parameter_set(DUOBINARY, lsb=1e-6), codes(lsb=1e-6), instants(), OMA)

    assert found == pytest.approx(expected, rel=2e-3)


def test_sensitivity_above_operating_point():
    # 10 uApp gives a 5 mV half eye, so the search climbs from there
    found = budget.sensitivity(parameter_set(DUOBINARY), CODES, instants(), 10e-6)

    assert 10e-6 < found < 40e-6


def sawtooth(at):
    """a rate that misses 1e-12 below 16 uApp, and from 16 to 18 uApp in the middle of each 1 uApp tooth"""
    x = at * 1e6
    if x < 16.0:
        return 1e-9
    if x < 18.0:
        return 3e-12 if 0.2 <= x % 1.0 < 0.5 else 5e-13
    return 1e-14


def test_sensitivity_of_a_sawtooth_rate():
    # the last tooth misses the target up to 17.5 uApp, and a bisection from 1 uApp stops at 16.5
    found = budget.sensitivity(None, CODES, instants(), OMA, rate=sawtooth)

    assert found == pytest.approx(17.5e-6, rel=1e-3)


def test_sensitivity_of_a_rate_that_never_passes_fails():
    with pytest.raises(MeasureError):
        budget.sensitivity(None, CODES, instants(), OMA, rate=lambda at: 1e-9)


def test_mean_light_follows_the_oma():
    # at 80 uApp and 10 dB the mean is 48.9 uA, twice that of 40 uApp, which idac 60 sinks
    params = parameter_set(DUOBINARY)
    h = np.array([1000.0, 1000.0])

    assert budget.mean_light(80e-6) == pytest.approx(48.89e-6, rel=1e-3)
    assert budget.middle_dc(params, CODES, TRAINED_IDAC, OMA, h) == pytest.approx(0.0, abs=1e-9)
    assert budget.middle_dc(params, CODES, TRAINED_IDAC, 80e-6, h) == pytest.approx(2000 * 24.44e-6, rel=1e-3)
    assert budget.middle_dc(params, CODES, 2 * TRAINED_IDAC, 80e-6, h) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("oma, idac", [(OMA, 60), (OMA / 4, 15), (2 * OMA, 120), (5 * OMA, 127), (0.0, 0)])
def test_idac_follows_the_light(oma, idac):
    assert budget.following_idac(parameter_set(DUOBINARY), TRAINED_IDAC, OMA, oma) == idac


def test_codes_found_at_another_oma():
    # codes trained at 80 uApp are taken as they are: idac 120 centres the middle level, thh and thl at 40 mV
    params = parameter_set(DUOBINARY)
    own = codes(thh=20, thl=20, idac=120)
    result = budget.estimate(params, own, instants(), 2 * OMA, trained_oma=2 * OMA)

    assert result["thresholds_v"]["upper"] == pytest.approx(0.04)
    assert result["thresholds_v"]["lower"] == pytest.approx(-0.04)
    assert result["q"] == pytest.approx((0.04 - PENALTY) / 1e-3)

    # the codes of 40 uApp moved to 80 uApp give the same eye
    moved = budget.estimate(params, CODES, instants(), 2 * OMA)
    assert moved["thresholds_v"] == pytest.approx(result["thresholds_v"])

    # idac 60 at 80 uApp leaves 24.4 uA of the mean light unsunk, so the middle level rises by 48.9 mV and
    # both thresholds fall by that much against it
    stale = budget.estimate(params, dict(own, idac=60), instants(), 2 * OMA, trained_oma=2 * OMA)
    assert stale["thresholds_v"]["upper"] == pytest.approx(0.04 - 0.04889, abs=1e-5)
    assert stale["thresholds_v"]["lower"] == pytest.approx(-0.04 - 0.04889, abs=1e-5)
    assert stale["ber"] > 0.1


# missing or garbled input

def test_missing_noise_fails():
    params = parameter_set(DUOBINARY)
    del params["afe"]["noise_v_rms"]["3,1"]
    with pytest.raises(MeasureError):
        budget.estimate(params, CODES, instants(), OMA)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        budget.estimate(parameter_set(DUOBINARY), {**CODES, "bw": 2}, instants(), OMA)


def test_garbled_pulse_fails():
    params = parameter_set(DUOBINARY)
    params["afe"]["pulse"]["3,1"]["v_per_a"][50] = float("nan")
    with pytest.raises(MeasureError):
        budget.estimate(params, CODES, instants(), OMA)


@pytest.mark.parametrize("change", [
    lambda p: p["samplers"]["trim_v"].pop(),
    lambda p: p["thresholds"].pop("low"),
    lambda p: p["thresholds"]["high"].update(lsb_v=0.0),
    lambda p: (p["afe"].pop("transfer"), p["afe"].pop("swing_v")),
    lambda p: p["afe"]["transfer"]["3,1"]["v"].pop(),
    lambda p: p["afe"]["transfer"]["3,1"]["v"].__setitem__(3, 1.0),
    lambda p: p["afe"]["transfer"]["3,1"].update(net_a=[value + 1e-3 for value in p["afe"]["transfer"]["3,1"]["net_a"]]),
    lambda p: p["afe"].pop("idac_lsb_a"),
    lambda p: p["afe"].update(history={"bw": 3, "vga": 1, "v": {"111": 0.0}}),
    lambda p: p["afe"].update(history={"bw": 3, "vga": 1, "v": {**flat_history(), "010": float("nan")}}),
])
def test_incomplete_set_fails(change):
    params = copy.deepcopy(parameter_set(DUOBINARY))
    change(params)
    with pytest.raises(MeasureError):
        budget.estimate(params, CODES, instants(), OMA)


@pytest.mark.parametrize("name", ["thh", "thl", "idac"])
def test_missing_trained_code_fails(name):
    found = dict(CODES)
    del found[name]
    with pytest.raises(MeasureError):
        budget.estimate(parameter_set(DUOBINARY), found, instants(), OMA)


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
