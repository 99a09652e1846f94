import math

import numpy as np

import behaviour
from characterise import EXTINCTION
from characterise import OMA as TRAINED_OMA
from link import cursors
from measure import MeasureError

# noise and timing that the estimate assumes rather than measures
SAMPLER_NOISE_V = 1e-3         # assumed input-referred StrongARM noise, rms
JITTER_S = 2e-12               # random jitter of every sampling instant, rms
APERTURE_S = 20e-12            # sampler aperture, over which the sample averages the input
BER_FLOOR = 1e-40              # smallest rate printed, so that the figure is never 0
BER_TARGET = 1e-12
IDAC_CODES = 1 << dict(behaviour.CODE_FIELDS)["idac"]

# sensitivity scan: 1 % steps, then the last failing step in tenths, twice
SCAN_LOW = 5e-6
SCAN_STEP = 0.01
SCAN_POINTS = 10
SCAN_REFINEMENTS = 2

# duobinary classes by the precoded pair (b[n], b[n-1]), with their share of samples
OUTER = ((0, 0), (1, 1))
MIDDLE = ((0, 1), (1, 0))
SHARE = {(0, 0): 0.25, (1, 1): 0.25, (0, 1): 0.25, (1, 0): 0.25}
HISTORIES = [f"{a}{b}{c}" for a in "01" for b in "01" for c in "01"]


def code_key(codes):
    return f"{codes['bw']},{codes['vga']}"


def afe_figure(params, table, codes):
    try:
        value = params["afe"][table][code_key(codes)]
    except (KeyError, TypeError):
        raise MeasureError(f"the parameter set has no afe {table} at bw,vga {code_key(codes)}")
    return value


def code_of(codes, name):
    try:
        return int(codes[name])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the trained codes hold no {name}")


# front end at the trained codes

def pulse_wave(params, codes):
    pulse = afe_figure(params, "pulse", codes)
    try:
        t0, dt, values = float(pulse["t0_s"]), float(pulse["dt_s"]), np.asarray(pulse["v_per_a"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the pulse at bw,vga {code_key(codes)} is garbled")
    if values.ndim != 1 or len(values) < 4 or not dt > 0 or not np.all(np.isfinite(values)) or not math.isfinite(t0):
        raise MeasureError(f"the pulse at bw,vga {code_key(codes)} is garbled")
    return t0 + dt * np.arange(len(values)), values


def aperture_pulse(t, pulse, aperture=APERTURE_S):
    """the pulse averaged over the aperture centred on each instant"""
    area = np.concatenate([[0.0], np.cumsum((pulse[1:] + pulse[:-1]) / 2 * np.diff(t))])
    late = np.interp(t + aperture / 2, t, area)
    early = np.interp(t - aperture / 2, t, area)
    return (late - early) / aperture


def level_law(params, codes, dc):
    """sample about the middle level against linear sample about it, and the middle level itself

    dc is the linear middle level. The front end's static law (its measured dc transfer,
    else the soft limit) maps the linear output to the sampler input, so the levels compress
    with the OMA as the transfer does and the middle level moves where the law bends.
    """
    afe = params["afe"]
    behaviour.check_level_table(afe)
    for code, transfer in (afe.get("transfer") or {}).items():
        behaviour.check_transfer(code, transfer)
    swing = afe.get("swing_v")
    if not afe.get("transfer") and not (isinstance(swing, (int, float)) and swing > 0):
        raise MeasureError("the parameter set holds neither a dc transfer nor a soft limit")
    try:
        middle = float(behaviour.front_end_output(params, codes, dc))
    except KeyError as error:
        raise MeasureError(f"the front end's law needs {error} in the parameter set")

    def law(linear):
        return behaviour.front_end_output(params, codes, dc + np.asarray(linear, dtype=float)) - middle
    return law, middle


def history_linear(h3, oma, history):
    """linear sample of a three-bit history from the main cursors and the second post-cursor"""
    return oma * sum(value * (int(bit) - 0.5) for value, bit in zip(h3, history))


def level_shifts(params, codes):
    """shift of each history ahead of the law at the trained OMA, from a level table at these codes

    The table holds what a transient of the front end shows beyond the linear response
    and the law, such as the middle levels' split after a rise or a fall.
    """
    stored = params["afe"].get("history")
    if not stored or (stored.get("bw"), stored.get("vga")) != (codes["bw"], codes["vga"]):
        return {name: 0.0 for name in HISTORIES}
    try:
        table = {name: float(stored["v"][name]) for name in HISTORIES}
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the level table lacks a three-bit history")
    if not all(math.isfinite(value) for value in table.values()):
        raise MeasureError("the level table holds a value that is not finite")
    return table


# budget terms, one equation each

def main_cursors(ks, h):
    return tuple(float(h[ks == k][0]) if np.any(ks == k) else 0.0 for k in (0, 1, 2))


def isi(ks, h, oma):
    """worst-case spread from every cursor but the main pair and the second post-cursor"""
    return oma / 2 * float(np.sum(np.abs(h[(ks < 0) | (ks > 2)])))


def history_centre(h3, oma, shifts, name):
    """linear sample of a history with its level shift, which scales with the OMA"""
    return history_linear(h3, oma, name) + shifts[name] * oma / TRAINED_OMA


def class_levels(ks, h, oma, law, shifts):
    """lowest and highest sample of each class: linear centre, worst ISI, level shift, then the law"""
    h3 = main_cursors(ks, h)
    spread = isi(ks, h, oma)
    levels = {}
    for pair in OUTER + MIDDLE:
        low, high = [], []
        for older in (0, 1):
            centre = history_centre(h3, oma, shifts, f"{pair[0]}{pair[1]}{older}")
            low.append(float(law(centre - spread)))
            high.append(float(law(centre + spread)))
        levels[pair] = (min(low), max(high))
    return levels


def slope_spread(ks, slopes, oma):
    return oma / 2 * float(np.sum(np.abs(slopes[(ks != 0) & (ks != 1)])))


def worst_slope(ks, slopes, oma, pair):
    main = main_cursors(ks, slopes)
    return abs(oma * (main[0] * (pair[0] - 0.5) + main[1] * (pair[1] - 0.5))) + slope_spread(ks, slopes, oma)


def sigma(afe_noise, slope):
    return math.sqrt(afe_noise ** 2 + SAMPLER_NOISE_V ** 2 + (JITTER_S * slope) ** 2)


def tail(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def eye_edges(levels):
    """class and level of both edges of each eye, with the sign that makes an open eye positive"""
    top, bottom = sorted(OUTER, key=lambda pair: sum(levels[pair]), reverse=True)
    middle_high = max(MIDDLE, key=lambda pair: levels[pair][1])
    middle_low = min(MIDDLE, key=lambda pair: levels[pair][0])
    return {
        "upper": {"sign": 1, "outer": (top, levels[top][0]), "middle": (middle_high, levels[middle_high][1])},
        "lower": {"sign": -1, "outer": (bottom, levels[bottom][1]), "middle": (middle_low, levels[middle_low][0])},
    }


def shared_edges(eyes):
    """edges of the opening common to every channel, since the threshold DACs serve all four"""
    sign = eyes[0]["sign"]
    return (sign * min(sign * eye["outer"][1] for eye in eyes),
            sign * max(sign * eye["middle"][1] for eye in eyes))


def class_weighted_ber(tails):
    """errors a bit: each outer class errs on one side, each middle class on both"""
    return sum(SHARE[pair] * rate for pair, rate in tails)


# thresholds

def dac_level(params, dac, code):
    try:
        transfer = params["thresholds"][dac]
        offset, lsb = float(transfer["offset_v"]), float(transfer["lsb_v"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the parameter set has no {dac} threshold DAC transfer")
    if not (math.isfinite(offset) and math.isfinite(lsb) and lsb != 0):
        raise MeasureError(f"the {dac} threshold DAC transfer is not usable")
    return offset + lsb * code, offset, lsb


def mean_light(oma, extinction=EXTINCTION):
    """mean photocurrent at an OMA and an extinction ratio (a power ratio, not dB)"""
    return oma / 2 * (extinction + 1) / (extinction - 1)


def middle_dc(params, codes, idac, oma, h):
    """sampler input with the light at its mean at this OMA and the sink of idac, as the behavioural lane puts it"""
    afe = params["afe"]
    try:
        offset = float(afe["offset_by_code_v"][code_key(codes)])
        ohms = float(afe["ohms_dc"][code_key(codes)])
        sink = float(afe["idac_lsb_a"]) * idac - float(afe["idac_fixed_a"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the parameter set lacks the dc figures at bw,vga {code_key(codes)}")
    return offset + float(np.sum(h)) * mean_light(oma) - ohms * sink


def following_idac(params, idac, trained_oma, oma):
    """the idac trained at trained_oma, moved by the change of mean light to oma and kept on its grid

    The dc step trains idac at every amplitude, so away from the trained OMA the net
    input current stays where training left it, within a code.
    """
    if oma == trained_oma:
        return idac
    try:
        lsb = float(params["afe"]["idac_lsb_a"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the parameter set has no idac step")
    if not (math.isfinite(lsb) and lsb > 0):
        raise MeasureError(f"idac step {lsb} is not a positive figure")
    moved = idac + (mean_light(oma) - mean_light(trained_oma)) / lsb
    return int(min(max(round(moved), 0), IDAC_CODES - 1))


def trained_thresholds(params, codes, middle):
    """thresholds of thh and thl through the DAC transfers, about the middle level"""
    return {"upper": dac_level(params, "high", code_of(codes, "thh"))[0] - middle,
            "lower": dac_level(params, "low", code_of(codes, "thl"))[0] - middle}


def followed_threshold(params, dac, trained, at_trained, here, middle):
    """the trained threshold moved with the centre of the common eye, on the DAC's grid

    at_trained and here are the eye's outer and inner edges on the front end's law at the
    trained OMA and at this one. The logic trains at each amplitude, so away from the trained
    OMA the threshold keeps the offset from the eye's centre that training left.
    """
    (outer_then, inner_then), (outer_here, inner_here) = at_trained, here
    wanted = (outer_here + inner_here) / 2 + trained - (outer_then + inner_then) / 2
    _, offset, lsb = dac_level(params, dac, 0)
    return offset + lsb * round((wanted + middle - offset) / lsb) - middle


def residual_offset(params):
    """one trim step, the largest step of the trim table

    The offset step keeps the lowest trim level at or below half ones, so a trip point
    can lie up to one whole step past the input.
    """
    try:
        shifts = np.sort(np.asarray(params["samplers"]["trim_v"], dtype=float))
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the parameter set has no usable sampler trim table")
    if len(shifts) != 32 or not np.all(np.isfinite(shifts)):
        raise MeasureError("the sampler trim table must hold 32 finite trip-point shifts")
    return float(np.max(np.diff(shifts)))


def checked_instants(instants):
    try:
        instants = [float(value) for value in instants]
    except (TypeError, ValueError):
        raise MeasureError(f"sampling instants {instants!r} are not numbers")
    if len(instants) != 4 or not all(math.isfinite(value) for value in instants):
        raise MeasureError(f"four finite sampling instants are needed, got {instants}")
    return instants


# the link budget

def channels_at(params, codes, instants, oma, trained_oma=TRAINED_OMA):
    """cursors, slopes, level shifts and class levels of each channel, and the thresholds at this OMA

    codes are those that training found at trained_oma on the front end's law. At any other
    OMA the idac follows the mean light and the thresholds follow the eye on the same law.
    """
    ui = float(params["ui_s"])
    t, raw = pulse_wave(params, codes)
    pulse = aperture_pulse(t, raw)
    slope = np.gradient(pulse, t)
    afe_noise = float(afe_figure(params, "noise_v_rms", codes))
    if not math.isfinite(afe_noise) or afe_noise < 0:
        raise MeasureError(f"afe noise {afe_noise} is not a positive figure")
    instants = checked_instants(instants)

    # operating points here and where training ran
    _, h_all = cursors(t, raw, ui, instants[0])
    trained_idac = code_of(codes, "idac")
    dc = middle_dc(params, codes, following_idac(params, trained_idac, trained_oma, oma), oma, h_all)
    dc_trained = middle_dc(params, codes, trained_idac, trained_oma, h_all)
    law, middle = level_law(params, codes, dc)
    trained_law, middle_trained = level_law(params, codes, dc_trained)

    shifts = level_shifts(params, codes)
    channels = []
    for instant in instants:
        ks, h = cursors(t, pulse, ui, instant)
        _, slopes = cursors(t, slope, ui, instant)
        channels.append({"instant_s": instant, "ks": ks, "h": h, "slopes": slopes, "shifts": shifts,
                         "levels": class_levels(ks, h, oma, law, shifts),
                         "trained_levels": class_levels(ks, h, trained_oma, trained_law, shifts)})

    trained = trained_thresholds(params, codes, middle_trained)
    thresholds = {}
    for name, dac in (("upper", "high"), ("lower", "low")):
        here = shared_edges([eye_edges(channel["levels"])[name] for channel in channels])
        before = shared_edges([eye_edges(channel["trained_levels"])[name] for channel in channels])
        thresholds[name] = trained[name] if oma == trained_oma else followed_threshold(
            params, dac, trained[name], before, here, middle)
    return channels, thresholds, law, afe_noise


def eye_budget(eye, threshold, ks, slopes, oma, afe_noise, penalty):
    """margin, sigma and Q of both edges of one eye, and the tail of each class there"""
    sign = eye["sign"]
    result = {"threshold_v": threshold, "opening_v": sign * (eye["outer"][1] - eye["middle"][1]), "tails": []}
    for edge in ("outer", "middle"):
        pair, level = eye[edge]
        distance = sign * (level - threshold) if edge == "outer" else sign * (threshold - level)
        margin = distance - penalty
        noise = sigma(afe_noise, worst_slope(ks, slopes, oma, pair))
        q = margin / noise
        result[f"{edge}_margin_v"] = margin
        result[f"{edge}_sigma_v"] = noise
        result[f"{edge}_q"] = q
        classes = [pair] if edge == "outer" else list(MIDDLE)
        result["tails"] += [(other, tail(q)) for other in classes]
    result["ber"] = class_weighted_ber(result["tails"])
    return result


def estimate(params, codes, instants, oma, trained_oma=TRAINED_OMA):
    """peak-distortion budget of every channel and eye at one OMA, at the trained codes

    instants run from the start of a bit; codes hold bw, vga, idac, thh and thl as training
    found them at trained_oma. Codes found at the OMA itself (a lane's own) are taken as
    they are when trained_oma is that OMA.
    """
    channels, thresholds, _, afe_noise = channels_at(params, codes, instants, oma, trained_oma)
    penalty = residual_offset(params)

    found = []
    for channel in channels:
        edges = eye_edges(channel["levels"])
        eyes = {name: eye_budget(edges[name], thresholds[name], channel["ks"], channel["slopes"], oma,
                                 afe_noise, penalty) for name in ("upper", "lower")}
        found.append({"instant_s": channel["instant_s"], "eyes": eyes,
                      "ber": sum(eye["ber"] for eye in eyes.values())})

    worst = max(range(len(found)), key=lambda n: found[n]["ber"])
    edges = [(n, name, edge) for n, channel in enumerate(found) for name in ("upper", "lower")
             for edge in ("outer", "middle")]
    weakest = min(edges, key=lambda item: found[item[0]]["eyes"][item[1]][f"{item[2]}_q"])
    return {
        "channels": found,
        "worst_channel": worst,
        "ber": max(found[worst]["ber"], BER_FLOOR),
        "floored": found[worst]["ber"] < BER_FLOOR,
        "weakest_edge": weakest,
        "q": found[weakest[0]]["eyes"][weakest[1]][f"{weakest[2]}_q"],
        "margin_v": min(eye[f"{edge}_margin_v"] for channel in found for eye in channel["eyes"].values()
                        for edge in ("outer", "middle")),
        "thresholds_v": thresholds,
        "penalty_v": penalty,
        "afe_noise_v": afe_noise,
    }


def last_failing(scan, rate, target):
    """index of the highest point of the scan that misses the target, None if every point meets it

    The scan runs down from its top and stops at the first point that fails.
    """
    for n in range(len(scan) - 1, -1, -1):
        if rate(float(scan[n])) > target:
            return n
    return None


def sensitivity(params, codes, instants, oma, target=BER_TARGET, low=SCAN_LOW, largest=1e-3, step=SCAN_STEP,
                points=SCAN_POINTS, refinements=SCAN_REFINEMENTS, rate=None):
    """lowest OMA above which every point of a scan up to the operating OMA meets the target

    Away from the trained OMA the thresholds and idac move on their DAC grids, so the rate
    is a sawtooth in OMA that can cross the target several times. The scan therefore takes
    every point from the top down in fixed steps, and then the step between the highest
    failing point and the passing run above it in finer steps. The top is the operating
    OMA. It climbs in the same steps only while it misses the target, because the soft
    limit and the idac's range close the eye again at high light.
    """
    rate = rate or (lambda at: estimate(params, codes, instants, at)["ber"])
    high = oma
    while rate(high) > target:
        high *= 1 + step
        if high > largest:
            raise MeasureError(f"the estimate stays above {target:g} from {oma * 1e6:.1f} "
                               f"to {largest * 1e6:.0f} uApp")
    if not low < high:
        raise MeasureError(f"the scan would start at {low * 1e6:.1f} uApp, above its top")

    count = math.ceil(math.log(high / low) / math.log(1 + step))
    scan = high / (1 + step) ** np.arange(count, -1, -1)
    scan[0] = low
    failing = last_failing(scan, rate, target)
    if failing is None:
        raise MeasureError(f"the estimate is already below {target:g} at {low * 1e6:.1f} uApp")
    for _ in range(refinements):
        scan = np.geomspace(scan[failing], scan[failing + 1], points + 1)
        failing = last_failing(scan[:-1], rate, target)
    return float(scan[failing + 1])


def bathtub(params, codes, instants, oma, offsets):
    """estimate against a common shift of every channel's instant"""
    instants = np.asarray(checked_instants(instants))
    return np.array([estimate(params, codes, instants + offset, oma)["ber"] for offset in offsets])
