import math
import sys
from pathlib import Path
from statistics import NormalDist

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import budget
import stateye
from measure import MeasureError
from test_budget import DUOBINARY, OMA, PENALTY, codes, instants, parameter_set

FINE = 1e-5
ISI = {**DUOBINARY, 3: 100.0}


def test_isi_distribution_of_two_cursors():
    offsets, chance = stateye.isi_distribution([100.0, -50.0], 40e-6)

    assert offsets == pytest.approx([-3e-3, -1e-3, 1e-3, 3e-3], abs=1e-5)
    assert chance == pytest.approx([0.25] * 4)


def test_isi_distribution_without_isi():
    offsets, chance = stateye.isi_distribution([0.0, 0.0], 40e-6)

    assert offsets.tolist() == [0.0] and chance.tolist() == [1.0]


def test_rate_of_each_class_known():
    # at 10 uApp the top level is 10 +- 0.5 mV, the middle 0 +- 0.5 mV, thresholds +-5 mV, less a 3 mV trim step
    result = stateye.estimate(parameter_set(ISI, lsb=FINE), codes(lsb=FINE), instants(), OMA / 4)
    worst = budget.estimate(parameter_set(ISI, lsb=FINE), codes(lsb=FINE), instants(), OMA / 4)

    near, far = budget.tail(1.5), budget.tail(2.5)
    assert result["thresholds_v"]["upper"] == pytest.approx(5e-3, abs=1e-6)
    assert result["ber"] == pytest.approx(0.75 * (near + far), rel=1e-3)
    assert worst["ber"] == pytest.approx(1.5 * near, rel=1e-3)
    rates = dict(result["channels"][0]["tails"])
    assert rates[(1, 0)] == pytest.approx(2 * rates[(1, 1)], rel=1e-3)


def test_both_values_of_the_older_bit_weigh_alike():
    # a 100 V/A second post-cursor splits each class by 2 mV either way, and with 4 mV rms in all the top
    # class lies 15 or 19 mV inside the upper threshold after the 3 mV trim step, the bottom class 13 or
    # 17 mV inside the lower one at -22 mV, and the middle classes 15 or 19 mV and 17 or 21 mV inside them
    noise = 1e-3 * math.sqrt(15)
    params = parameter_set({**DUOBINARY, 2: 100.0}, noise=noise)
    result = stateye.estimate(params, codes(thl=11), instants(), OMA)

    rates = dict(result["channels"][0]["tails"])
    tails = {margin: budget.tail(margin / 4) for margin in (13, 15, 17, 19, 21)}
    assert rates[(1, 1)] == pytest.approx((tails[15] + tails[19]) / 2, rel=1e-3)
    assert rates[(0, 0)] == pytest.approx((tails[13] + tails[17]) / 2, rel=1e-3)
    assert rates[(1, 0)] == pytest.approx(sum(tails[m] for m in (15, 17, 19, 21)) / 2, rel=1e-3)
    assert result["ber"] == pytest.approx((rates[(1, 1)] + rates[(0, 0)] + 2 * rates[(1, 0)]) / 4, rel=1e-6)


def test_sensitivity_known_answer():
    # without ISI each edge has Q = (oma 500 V/A - penalty) / 1 mV, and the rate is 1.5 tail(Q)
    q = -NormalDist().inv_cdf(1e-12 / 1.5)
    expected = (q * 1e-3 + PENALTY) / 500.0

    found = stateye.sensitivity(parameter_set(DUOBINARY, lsb=1e-6), codes(lsb=1e-6), instants(), OMA)

    assert found == pytest.approx(expected, rel=1e-3)


def test_sensitivity_near_the_peak_distortion_figure():
    params = parameter_set(ISI, lsb=FINE, noise=0.5e-3)

    statistical = stateye.sensitivity(params, codes(lsb=FINE), instants(), OMA)
    peak = budget.sensitivity(params, codes(lsb=FINE), instants(), OMA)

    assert 0.85 * peak < statistical <= peak


def test_missing_level_law_fails():
    params = parameter_set(ISI)
    del params["afe"]["transfer"], params["afe"]["swing_v"]
    with pytest.raises(MeasureError):
        stateye.estimate(params, codes(), instants(), OMA)

