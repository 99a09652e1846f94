import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a vector name: {names}")
    if len(lines) < 2:
        raise MeasureError(f"{path} has a header and no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {number} has {len(fields)} values for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds nan or inf")
        rows.append(values)

    table = np.array(rows)
    data = {name: table[:, column] for column, name in enumerate(names)}
    if "time" in data and np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return data


def as_symbols(values, allowed, name):
    values = np.asarray(values)
    if values.ndim != 1 or not np.all(np.isin(values, allowed)):
        raise MeasureError(f"{name} must be a 1-d sequence of {allowed}")
    return values.astype(int)


def compare_bits(reference, received):
    reference = as_symbols(reference, (0, 1), "reference bits")
    received = as_symbols(received, (0, 1), "received bits")
    period = len(reference)
    if period == 0:
        raise MeasureError("empty reference sequence")
    if len(received) < period:
        raise MeasureError(f"{len(received)} bits received, one period is {period}")

    # fold the stream onto one period, then count errors for every shift
    residue = np.arange(len(received)) % period
    count = np.bincount(residue, minlength=period)
    ones = np.bincount(residue, weights=received, minlength=period)
    zeros = count - ones
    errors = np.empty(period)
    for shift in range(period):
        expected = np.roll(reference, -shift)
        errors[shift] = np.sum(np.where(expected == 1, zeros, ones))

    best = int(np.argmin(errors))
    return int(errors[best]), len(received), best


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be 1-d arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def sample(t, v, instants):
    t, v = check_waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise MeasureError("sampling instant is nan or inf")
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasureError(
            f"sampling instants {instants.min():.4g} to {instants.max():.4g} s "
            f"fall outside the waveform {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(instants, t, v)


def crossings(t, v, level, rising=True):
    t, v = check_waveform(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _eye_heights(values, levels):
    upper = values[levels == 2].min(axis=0) - values[levels == 1].max(axis=0)
    lower = values[levels == 1].min(axis=0) - values[levels == 0].max(axis=0)
    return upper, lower


def _open_run(is_open, centre):
    if not is_open[centre]:
        return 0
    closed = np.flatnonzero(~is_open)
    left = closed[closed < centre]
    right = closed[closed > centre]
    first = left[-1] + 1 if len(left) else 0
    last = right[0] - 1 if len(right) else len(is_open) - 1
    return last - first


def duobinary_eye(t, v, instants, levels, ui, step=1e-12):
    t, v = check_waveform(t, v)
    if len(instants) == 0 or len(instants) != len(levels):
        raise MeasureError("need one level array per channel of instants")
    if not ui > 0 or not 0 < step <= ui / 2:
        raise MeasureError(f"bad ui {ui} or step {step}")

    steps = int(round(ui / 2 / step))
    offsets = step * np.arange(-steps, steps + 1)
    per_channel = []
    widths = []
    for channel, (times, expected) in enumerate(zip(instants, levels)):
        times = np.asarray(times, dtype=float)
        expected = as_symbols(expected, (0, 1, 2), f"channel {channel} levels")
        if times.shape != expected.shape:
            raise MeasureError(f"channel {channel}: instants and levels differ in length")
        for level in (0, 1, 2):
            if not np.any(expected == level):
                raise MeasureError(f"channel {channel}: level {level} is never sent")

        values = sample(t, v, times[:, None] + offsets[None, :])
        upper, lower = _eye_heights(values, expected)
        per_channel.append((float(upper[steps]), float(lower[steps])))

        # width is taken between the outermost open offsets, which is a lower
        # bound on the opening by up to one step
        is_open = (upper > 0) & (lower > 0)
        widths.append(_open_run(is_open, steps) * step / ui)

    upper = min(heights[0] for heights in per_channel)
    lower = min(heights[1] for heights in per_channel)
    return {
        "height": min(upper, lower),
        "upper": upper,
        "lower": lower,
        "per_channel": per_channel,
        "width_ui": min(widths),
    }


def energy_pj_per_bit(t, i_branch, vdd, bit_rate, t_start, t_stop):
    t, current = check_waveform(t, i_branch)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start:.4g} to {t_stop:.4g} s is empty or outside "
            f"the waveform {t[0]:.4g} to {t[-1]:.4g} s")

    # ngspice reports the source branch current, negative while it delivers
    drawn = -current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        (np.interp([t_start], t, drawn), drawn[inside], np.interp([t_stop], t, drawn)))
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    mean = charge / (t_stop - t_start)
    if not mean > 0:
        raise MeasureError(f"mean drawn current {mean:.4g} A is not positive")
    return vdd * mean / bit_rate * 1e12


def bandwidth(f, magnitude):
    """-3 dB frequency against the lowest frequency's gain, with peaking in dB"""
    f, magnitude = check_waveform(f, magnitude)
    if np.any(magnitude <= 0):
        raise MeasureError("a gain magnitude is zero or negative")
    reference = magnitude[0]
    below = np.flatnonzero(magnitude < reference / math.sqrt(2))
    if len(below) == 0:
        raise MeasureError(f"gain stays above -3 dB up to {f[-1]:.4g} Hz")
    k = below[0]
    if k == 0:
        raise MeasureError("gain is below -3 dB at the first frequency")
    # interpolate in log frequency and dB between the points either side
    gain = 20 * np.log10(magnitude[k - 1:k + 1] / reference)
    octave = np.log10(f[k - 1:k + 1])
    corner = 10 ** (octave[0] + (-3.0103 - gain[0]) * (octave[1] - octave[0]) / (gain[1] - gain[0]))
    peaking = max(0.0, 20 * math.log10(magnitude[:k].max() / reference))
    return float(corner), float(peaking)
