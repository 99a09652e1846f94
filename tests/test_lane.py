import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import lane  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = lane.UI


def pwl_points(text):
    values = [float(token) for token in text.replace("pwl(", "").replace(")", "").replace("+", "").split()]
    return np.array(values[0::2]), np.array(values[1::2])


# photocurrent

def test_photocurrent_levels_and_edges():
    t, i = pwl_points(lane.photocurrent([0, 1, 1, 0], 1e-9))
    assert i.min() == pytest.approx(lane.I_ZERO)
    assert i.max() == pytest.approx(lane.I_ONE)
    assert lane.I_ONE - lane.I_ZERO == pytest.approx(40e-6)
    assert lane.I_ONE / lane.I_ZERO == pytest.approx(10)

    # half-way points of the two edges lie on the bit boundaries
    middle = (lane.I_ZERO + lane.I_ONE) / 2
    rising = np.interp(middle, i[:4], t[:4])
    assert rising == pytest.approx(1e-9 + UI, abs=1e-15)
    falling = np.interp(-middle, -i[3:], t[3:])
    assert falling == pytest.approx(1e-9 + 3 * UI, abs=1e-15)
    assert t[2] - t[1] == pytest.approx(100e-12 / 0.8)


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
    monkeypatch.setattr(lane, "WORDS", 3)
    words = [[1] + [0] * 15, [0] * 15 + [1], [1, 1] + [0] * 14, [0] * 16]
    received = lane.received_words(words_waveform(words), 1.8, 4.5e-9)
    # the strobe at 5 ns reads the word that changed at 2.5 ns
    assert list(received) == words[0] + words[1] + words[2]


def test_received_words_too_few_strobes(monkeypatch):
    monkeypatch.setattr(lane, "WORDS", 8)
    with pytest.raises(MeasureError):
        lane.received_words(words_waveform([[0] * 16] * 3), 1.8, 4.5e-9)


# sampler aperture

def test_step_instant_known_answer():
    decided = [True, True, True, False, False]
    assert lane.step_instant(decided, 1e-9, 8e-12) == pytest.approx(1e-9 + 2.5 * 8e-12 + 1e-12)


@pytest.mark.parametrize("decided", [
    [False, False, False], [True, True, True], [False, True, True, False], [True, False, True, False], [True]])
def test_step_instant_not_bracketed(decided):
    with pytest.raises(MeasureError):
        lane.step_instant(decided, 1e-9, 8e-12)


# clock path and placement

def test_clock_delay_within_a_period():
    source = 0.3e-9
    assert lane.clock_delay(source + lane.CLOCK_EDGE / 2 + 210e-12, source) == pytest.approx(210e-12)
    later = source + lane.CLOCK_EDGE / 2 + 3 * lane.PERIOD + 700e-12
    assert lane.clock_delay(later, source) == pytest.approx(700e-12)
    with pytest.raises(MeasureError):
        lane.clock_delay(source, source)


@pytest.mark.parametrize("path", [[200e-12, 230e-12, 215e-12, 260e-12], [260e-12, 215e-12, 230e-12, 200e-12]])
def test_place_clocks_lands_each_channel_on_its_bits(path):
    tau, aperture = 400e-12, 30e-12
    delays = lane.place_clocks(tau, path, aperture)
    for k in range(4):
        assert 0 <= delays[k] < lane.PERIOD
        instant = delays[k] + lane.CLOCK_EDGE / 2 + path[k] + aperture
        bit = (instant - lane.DATA_START - tau) / UI
        assert bit == pytest.approx(round(bit), abs=1e-6)
        assert round(bit) % 4 == k
