import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import prbs
from measure import (MeasureError, bandwidth, compare_bits, crossings, duobinary_eye,
                     energy_pj_per_bit, read_wrdata, sample)

CASES = Path(__file__).resolve().parent / "cases"
UI = 312.5e-12
SKEW = 50e-12
EDGE = 20e-12


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def sent_levels(count):
    return prbs.duobinary(prbs.precode(prbs.prbs7(count)))


def staircase(values):
    # rising edges land SKEW late and falling edges SKEW early, so every eye
    # is open for UI - 2*SKEW + EDGE around the bit centre
    times = [0.0]
    points = [values[0]]
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if after == before:
            continue
        middle = k * UI + (SKEW if after > before else -SKEW)
        times += [middle - EDGE / 2, middle + EDGE / 2]
        points += [before, after]
    times.append(len(values) * UI)
    points.append(values[-1])
    return np.array(times), np.array(points)


def channels(levels, count, shift=0.0):
    index = np.arange(2, len(levels) - 2)
    instants, expected = [], []
    for channel in range(count):
        chosen = index[index % count == channel]
        instants.append((chosen + 0.5) * UI + shift)
        expected.append(levels[chosen])
    return instants, expected


# read_wrdata

def test_wrdata_from_ngspice():
    data = read_wrdata(CASES / "wrdata_rc_step.txt")

    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(data["time"]) == 62
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(4e-9)
    assert np.all(data["i(v1)"] <= 0)

    # charge drawn from v1 must equal the final charge on the 1 pF capacitor
    charge_pc = energy_pj_per_bit(data["time"], data["i(v1)"], 1.0, 1 / 4e-9, 0.0, 4e-9)
    assert charge_pc == pytest.approx(1e-12 * data["v(out)"][-1] * 1e12, rel=1e-3)


def test_wrdata_names_kept(tmp_path):
    path = write(tmp_path, " time v(a) v(xlane.b) i(vdd)\n"
                           " 0 1 2 -1e-3\n 1e-9 1.5 2.5 -2e-3\n")
    data = read_wrdata(path)

    assert list(data) == ["time", "v(a)", "v(xlane.b)", "i(vdd)"]
    assert data["v(xlane.b)"].tolist() == [2.0, 2.5]
    assert data["i(vdd)"].tolist() == [-1e-3, -2e-3]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 1 2\n",
    "time v(a)\n0 1\n1e-9 abc\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a)\n0 1\n1e-9 -nan\n",
    "time v(a)\n0 1\n0 2\n",
    "time v(a)\n0 1\n2e-9 2\n1e-9 3\n",
    "time v(a) time\n0 1 0\n1e-9 2 1e-9\n",
])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text))


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# compare_bits

def test_compare_exact_and_flipped():
    reference = prbs.prbs7(127)
    received = reference[(np.arange(300) + 40) % 127]
    assert compare_bits(reference, received) == (0, 300, 40)

    received[[3, 150, 299]] ^= 1
    assert compare_bits(reference, received) == (3, 300, 40)


def test_compare_complement_fails():
    reference = prbs.prbs7(127)
    errors, bits, _ = compare_bits(reference, 1 - reference[np.arange(300) % 127])
    assert bits == 300 and errors > 100


@pytest.mark.parametrize("reference, received", [
    (prbs.prbs7(127), prbs.prbs7(126)),
    (prbs.prbs7(127), np.full(200, 2)),
    (prbs.prbs7(127), np.full(200, 0.5)),
    ([], [0, 1]),
])
def test_compare_bad_input(reference, received):
    with pytest.raises(MeasureError):
        compare_bits(reference, received)


# sample

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert sample(t, v, [0.5e-9, 2e-9, 3e-9]) == pytest.approx([0.5, 0.0, -1.0])


@pytest.mark.parametrize("instant", [-1e-12, 3.001e-9])
def test_sample_outside(instant):
    with pytest.raises(MeasureError):
        sample([0.0, 1e-9, 3e-9], [0.0, 1.0, -1.0], [1e-9, instant])


# crossings

def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5, 2.0, 1.5])

    assert crossings(t, v, 0.75, rising=True) == pytest.approx([0.75, 4 + 1 / 6])
    assert crossings(t, v, 0.75, rising=False) == pytest.approx([2.25])
    assert crossings(t, v, 1.0, rising=True) == pytest.approx([1.0, 4 + 1 / 3])
    assert len(crossings(t, v, 3.0)) == 0


def test_crossings_of_a_sine():
    t = np.linspace(0, 3e-9, 3001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    first = (np.pi - 0.3) / (2 * np.pi * 1e9)
    falling = first + np.arange(3) * 1e-9
    rising = falling + 0.5e-9

    assert crossings(t, v, 0.9, rising=False) == pytest.approx(falling, abs=1e-15)
    assert crossings(t, v, 0.9, rising=True) == pytest.approx(rising, abs=1e-15)


# duobinary_eye

def test_eye_known_height_and_width():
    levels = sent_levels(254)
    t, v = staircase(0.9 + 0.1 * levels)
    instants, expected = channels(levels, 4)
    eye = duobinary_eye(t, v, instants, expected, UI)

    assert eye["height"] == pytest.approx(0.1)
    assert eye["upper"] == pytest.approx(0.1) and eye["lower"] == pytest.approx(0.1)
    assert len(eye["per_channel"]) == 4

    # open for |offset| < 116.25 ps, so the 1 ps grid sees -116 to 116 ps
    assert eye["width_ui"] == pytest.approx(232e-12 / UI)


@pytest.mark.parametrize("scale, upper, lower", [
    ({0: 0.0, 1: 0.1, 2: 0.17}, 0.07, 0.1),
    ({0: 0.03, 1: 0.1, 2: 0.2}, 0.1, 0.07),
])
def test_eye_upper_and_lower_kept_apart(scale, upper, lower):
    levels = sent_levels(254)
    t, v = staircase(np.array([scale[level] for level in levels]))
    instants, expected = channels(levels, 2)
    eye = duobinary_eye(t, v, instants, expected, UI)

    assert eye["upper"] == pytest.approx(upper)
    assert eye["lower"] == pytest.approx(lower)
    assert eye["height"] == pytest.approx(0.07)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_eye_worst_channel_height(order):
    levels = sent_levels(254)
    index = np.arange(len(levels))
    values = 0.1 * levels

    # even bits spread the outer levels, odd bits spread the middle one
    alternate = np.where(index // 2 % 2 == 0, 1.0, -1.0)
    even = index % 2 == 0
    values[even & (levels == 2)] -= 0.015 * (1 + alternate[even & (levels == 2)])
    values[even & (levels == 0)] += 0.005 * (1 + alternate[even & (levels == 0)])
    values[~even & (levels == 1)] += 0.02 * alternate[~even & (levels == 1)]
    t, v = staircase(values)
    instants, expected = channels(levels, 2)
    eye = duobinary_eye(t, v, [instants[k] for k in order], [expected[k] for k in order], UI)

    per_channel = {order[k]: heights for k, heights in enumerate(eye["per_channel"])}
    assert per_channel[0] == pytest.approx((0.07, 0.09))
    assert per_channel[1] == pytest.approx((0.08, 0.08))
    assert eye["upper"] == pytest.approx(0.07)
    assert eye["lower"] == pytest.approx(0.08)
    assert eye["height"] == pytest.approx(0.07)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_eye_worst_channel_width(order):
    levels = sent_levels(254)
    t, v = staircase(0.1 * levels)
    centred, expected = channels(levels, 2)
    late, _ = channels(levels, 2, shift=60e-12)
    instants = [centred[0], late[1]]
    eye = duobinary_eye(t, v, [instants[k] for k in order], [expected[k] for k in order], UI)

    # the late channel stays open from the -156 ps scan limit to +56 ps
    assert eye["width_ui"] == pytest.approx(212e-12 / UI)
    assert eye["height"] == pytest.approx(0.1)


def test_eye_closed_at_boundary():
    levels = sent_levels(254)
    t, v = staircase(0.1 * levels)
    instants, expected = channels(levels, 1, shift=UI / 2)
    eye = duobinary_eye(t, v, instants, expected, UI)

    assert eye["height"] == pytest.approx(0.0, abs=1e-12)
    assert eye["width_ui"] == 0


def test_eye_bad_input():
    levels = sent_levels(254)
    t, v = staircase(0.1 * levels)
    instants, expected = channels(levels, 2)

    no_top = expected[0] < 2
    with pytest.raises(MeasureError):
        duobinary_eye(t, v, [instants[0][no_top], instants[1]],
                      [expected[0][no_top], expected[1]], UI)
    with pytest.raises(MeasureError):
        duobinary_eye(t, v, [instants[0][:-1], instants[1]], expected, UI)
    with pytest.raises(MeasureError):
        duobinary_eye(t, v, instants, [expected[0] + 1, expected[1]], UI)
    with pytest.raises(MeasureError):
        duobinary_eye(t, v, instants[:1], expected, UI)

    early = instants[0].copy()
    early[0] = 0.3 * UI
    with pytest.raises(MeasureError):
        duobinary_eye(t, v, [early, instants[1]], expected, UI)


# energy_pj_per_bit

def test_energy_constant_current():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(11, -10e-3)
    assert energy_pj_per_bit(t, current, 1.8, 3.2e9, 0, 10e-9) == pytest.approx(5.625, rel=1e-12)


def test_energy_time_weighted():
    # 5 mA on a dense grid for 1 ns, then 15 mA on three points for 3 ns
    t = np.concatenate((np.linspace(0, 1e-9, 1001), [1.001e-9, 2.5e-9, 4e-9]))
    current = -np.where(t <= 1e-9, 5e-3, 15e-3)
    charge = 5e-3 * 0.5e-9 + 10e-3 * 1e-12 + 15e-3 * (2.5e-9 - 1e-12)
    expected = 1.8 * charge / 3e-9 / 3.2e9 * 1e12

    assert energy_pj_per_bit(t, current, 1.8, 3.2e9, 0.5e-9, 3.5e-9) == pytest.approx(expected)
    assert expected == pytest.approx(1.8 * 13.33e-3 / 3.2e9 * 1e12, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (3e-9, 3e-9), (4e-9, 2e-9)])
def test_energy_bad_window(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(11, -10e-3), 1.8, 3.2e9, start, stop)


def test_energy_wrong_sign():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(11, 10e-3), 1.8, 3.2e9, 0, 10e-9)


# bandwidth

def second_order(f, corner, q):
    s = 1j * f / corner
    return np.abs(1 / (1 + s / q + s * s))


def test_bandwidth_single_pole():
    f = np.logspace(6, 10, 400)
    gain = 5e3 / np.abs(1 + 1j * f / 0.8e9)
    corner, peaking = bandwidth(f, gain)
    assert corner == pytest.approx(0.8e9, rel=5e-3)
    assert peaking == 0


def test_bandwidth_peaking():
    # a second-order response with q = 1 peaks by 1.25 dB and falls 3 dB at 1.27 times its corner
    f = np.logspace(6, 10, 2000)
    corner, peaking = bandwidth(f, second_order(f, 1e9, 1.0))
    assert peaking == pytest.approx(1.249, abs=0.01)
    assert corner == pytest.approx(1.272e9, rel=5e-3)


def test_bandwidth_order_of_poles():
    # the lower of two poles sets the corner whichever comes first in the product
    f = np.logspace(6, 10, 400)
    low = np.abs(1 + 1j * f / 0.5e9)
    high = np.abs(1 + 1j * f / 5e9)
    assert bandwidth(f, 1 / (low * high))[0] == pytest.approx(bandwidth(f, 1 / (high * low))[0])
    assert bandwidth(f, 1 / (low * high))[0] < 0.5e9


@pytest.mark.parametrize("gain", [np.full(50, 2.0), np.zeros(50), np.linspace(1, 0.1, 50)[::-1]])
def test_bandwidth_refuses(gain):
    with pytest.raises(MeasureError):
        bandwidth(np.logspace(6, 9, 50), gain)


def test_bandwidth_garbled():
    with pytest.raises(MeasureError):
        bandwidth(np.array([1e6, 1e7, 1e7]), np.array([1.0, 0.5, 0.1]))
