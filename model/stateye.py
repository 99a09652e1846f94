import math

import numpy as np

import budget
from measure import MeasureError

BINS = 2048


def isi_distribution(h, oma, bins=BINS):
    """offsets and probabilities of the ISI sum, each cursor adding +-oma h / 2 with equal chance"""
    steps = oma / 2 * np.abs(np.asarray(h, dtype=float))
    total = float(np.sum(steps))
    if total == 0:
        return np.zeros(1), np.ones(1)
    width = total / bins
    reach = bins + len(steps)
    pdf = np.zeros(2 * reach + 1)
    pdf[reach] = 1.0
    for step in steps:
        shift = int(round(step / width))
        if shift:
            pdf = 0.5 * (np.roll(pdf, shift) + np.roll(pdf, -shift))
    keep = pdf > 0
    return width * (np.arange(2 * reach + 1) - reach)[keep], pdf[keep]


def class_samples(ks, h, oma, law, shifts, pair):
    """samples and probabilities of one class, both values of the older bit taken alike"""
    h3 = budget.main_cursors(ks, h)
    offsets, chance = isi_distribution(h[(ks < 0) | (ks > 2)], oma)
    samples, weights = [], []
    for older in (0, 1):
        centre = budget.history_centre(h3, oma, shifts, f"{pair[0]}{pair[1]}{older}")
        samples.append(law(centre + offsets))
        weights.append(chance / 2)
    return np.concatenate(samples), np.concatenate(weights)


def crossing(samples, weights, threshold, side, noise, penalty):
    """chance that a class lands on the wrong side of the threshold; side +1 for a class above it"""
    distance = side * (samples - threshold) - penalty
    q = distance / noise
    return float(np.sum(weights * 0.5 * np.vectorize(math.erfc)(q / math.sqrt(2))))


def estimate(params, codes, instants, oma, trained_oma=budget.TRAINED_OMA):
    """statistical eye of every channel at one OMA: the rate of each class from its ISI distribution"""
    channels, thresholds, law, afe_noise = budget.channels_at(params, codes, instants, oma, trained_oma)
    penalty = budget.residual_offset(params)

    found = []
    for channel in channels:
        ks, h, slopes = channel["ks"], channel["h"], channel["slopes"]
        edges = budget.eye_edges(channel["levels"])
        top, bottom = edges["upper"]["outer"][0], edges["lower"]["outer"][0]
        tails = []
        for pair in budget.OUTER + budget.MIDDLE:
            samples, weights = class_samples(ks, h, oma, law, channel["shifts"], pair)
            noise = budget.sigma(afe_noise, budget.worst_slope(ks, slopes, oma, pair))
            if pair == top:
                rate = crossing(samples, weights, thresholds["upper"], 1, noise, penalty)
            elif pair == bottom:
                rate = crossing(samples, weights, thresholds["lower"], -1, noise, penalty)
            else:
                rate = (crossing(samples, weights, thresholds["upper"], -1, noise, penalty)
                        + crossing(samples, weights, thresholds["lower"], 1, noise, penalty))
            tails.append((pair, rate))
        found.append({"instant_s": channel["instant_s"], "tails": tails, "ber": budget.class_weighted_ber(tails)})

    worst = max(range(len(found)), key=lambda n: found[n]["ber"])
    return {"channels": found, "worst_channel": worst, "ber": max(found[worst]["ber"], budget.BER_FLOOR),
            "floored": found[worst]["ber"] < budget.BER_FLOOR, "thresholds_v": thresholds}


def sensitivity(params, codes, instants, oma, target=budget.BER_TARGET):
    try:
        return budget.sensitivity(params, codes, instants, oma, target,
                                  rate=lambda at: estimate(params, codes, instants, at)["ber"])
    except MeasureError as error:
        raise MeasureError(f"statistical eye: {error}")
