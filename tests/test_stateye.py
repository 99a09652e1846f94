import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import budget
import stateye
from measure import MeasureError
from test_budget import DUOBINARY, OMA, codes, instants, parameter_set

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
    # at 10 uApp the top level is 10 +- 0.5 mV, the middle 0 +- 0.5 mV, thresholds +-5 mV
    result = stateye.estimate(parameter_set(ISI, lsb=FINE), codes(lsb=FINE), instants(), OMA / 4)
    worst = budget.estimate(parameter_set(ISI, lsb=FINE), codes(lsb=FINE), instants(), OMA / 4)

    near, far = budget.tail(3.0), budget.tail(4.0)
    assert result["thresholds_v"]["upper"] == pytest.approx(5e-3, abs=1e-6)
    assert result["ber"] == pytest.approx(0.75 * (near + far), rel=1e-3)
    assert worst["ber"] == pytest.approx(1.5 * near, rel=1e-3)
    rates = dict(result["channels"][0]["tails"])
    assert rates[(1, 0)] == pytest.approx(2 * rates[(1, 1)], rel=1e-3)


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

