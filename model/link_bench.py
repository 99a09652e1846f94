#!/usr/bin/env python3
import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import budget  # noqa: E402
import characterise  # noqa: E402
import ramp  # noqa: E402
import spice  # noqa: E402
import stateye  # noqa: E402
from measure import MeasureError  # noqa: E402

OMA = characterise.OMA
SEED = 1
BATHTUB_STEP = 2e-12
SCAN_POINTS = 41


def training_model():
    try:
        import train
    except ImportError as error:
        raise MeasureError(f"the training model cannot be loaded: {error}")
    return train


def checked(result, what):
    """a training result with every field, locked or ended with a cause"""
    for name in ["codes", "errors", "bits", "locked", "lock_cycle", "instants_s"]:
        if name not in result:
            raise MeasureError(f"{what} returned no {name}")
    if not result["locked"]:
        if not result.get("cause_text"):
            raise MeasureError(f"{what} neither locked nor gave a cause")
        return result
    if result["lock_cycle"] is None:
        raise MeasureError(f"{what} locked at no recorded cycle")
    for name in ["bw", "vga", "idac"]:
        if name not in result["codes"]:
            raise MeasureError(f"{what} returned no {name} code")
    return result


def trainer(workdir, sampling):
    train = training_model()

    def run(params, words, schedule):
        try:
            result = train.train(params, workdir, light={"oma": OMA}, track_words=words, schedule=schedule,
                                 sampling=sampling, seed=SEED)
        except train.TrainError as error:
            raise MeasureError(str(error))
        return checked(result, "training")
    return run


def margin_scan(params, codes, instants):
    """bathtub against a common shift of the instants, and Q of the weakest edge against OMA"""
    ui = params["ui_s"]
    reach = int(ui / 2 / BATHTUB_STEP)
    offsets = BATHTUB_STEP * np.arange(-reach, reach + 1)
    rates = budget.bathtub(params, codes, instants, OMA, offsets)
    light = np.geomspace(5e-6, 80e-6, SCAN_POINTS)
    q = np.array([budget.estimate(params, codes, instants, oma)["q"] for oma in light])
    return {"offset_s": offsets, "ber": rates, "oma_a": light, "q": q}


def corner_set(env, generator):
    """the corner's dc transfers, sampler trips and clock path, with no front-end code yet

    Every per-code figure comes from the ramp decks, which measure the corner's own
    condition among the others.
    """
    dc = characterise.dc_transfers(env)
    trips = characterise.sampler_trips(env, dc["afe_cm_v"], dc["th_cm_v"])
    path = characterise.clock_path(env, dc)
    sampler_delay = characterise.aperture(env, dc["afe_cm_v"], float(np.mean(path)))
    delays = [value + sampler_delay for value in path]
    afe = {table: {} for table in ["pulse", "ohms_dc", "bandwidth_hz", "noise_v_rms", "offset_by_code_v"]}
    afe.update({name: dc[name] for name in ["offset_v", "swing_v", "idac_lsb_a", "idac_fixed_a", "mute_v"]})
    return characterise.assemble(env, generator, afe, dc, trips, delays)


def extreme(values):
    """the value farthest from zero, sign kept"""
    return max(values.values(), key=abs)


def link_bench(env):
    started = time.process_time() + sum(os.times()[2:4])
    workdir = env["dir"]
    generator = f"link bench, {env['corner']} corner, {env['temp']:g} C, {env['vdd']:g} V (schematic)"

    # every condition, then training at the corner's own on its dc transfers, which may end with a cause
    measured = ramp.measure_conditions(env, corner_set(env, generator))
    centred = trainer(os.path.join(workdir, "train_corner"), "centre")(measured["corner"], 0, None)

    # the budget reads the front end's law swept at the trained codes themselves rather than scaled from bw 3.
    # Where the corner is the ramp's training condition (ff), its training is the ramp's, so one deck sweeps
    # the codes at every condition of the ramp.
    params = measured["corner"]
    same = measured["first"] == measured["reference"]
    swept = None
    if centred["locked"]:
        code, reference = (centred["codes"]["bw"], centred["codes"]["vga"]), measured["reference"]
        plan = measured["plan"] if same else [reference]
        swept = ramp.dc_transfers(env, measured["dc"], centred["codes"]["idac"],
                                  [(*condition, [code]) for condition in plan],
                                  name="ramp_transfer" if same else "corner_transfer")
        params = ramp.with_transfer(params, centred["codes"], swept[reference][characterise.key(*code)])
    with open(os.path.join(workdir, "params.json"), "w") as handle:
        json.dump(params, handle)
    if not centred["locked"]:
        # the lane carries no data, so the rate is that of a coin and the other figures mean nothing
        print(f"link: training at the corner ended with a cause: {centred['cause_text']}", file=sys.stderr)
        cpu = time.process_time() + sum(os.times()[2:4]) - started
        return [("ber_estimate", 0.5), ("trained", 0), ("cpu_minutes", cpu / 60)]
    codes, instants = centred["codes"], centred["instants_s"]

    # peak-distortion budget and statistical eye on the same front end
    estimate = budget.estimate(params, codes, instants, OMA)
    sensitivity = budget.sensitivity(params, codes, instants, OMA)
    statistical = stateye.estimate(params, codes, instants, OMA)
    statistical_sensitivity = stateye.sensitivity(params, codes, instants, OMA)
    channel, eye, edge = estimate["weakest_edge"]
    weakest = estimate["channels"][channel]["eyes"][eye]
    scan = margin_scan(params, codes, instants)
    np.savez(os.path.join(workdir, "margin.npz"), corner=env["corner"], oma_a=OMA, instants_s=instants,
             bathtub_offset_s=scan["offset_s"], bathtub_ber=scan["ber"], scan_oma_a=scan["oma_a"],
             scan_q=scan["q"], ber=estimate["ber"], sensitivity_a=sensitivity,
             stateye_ber=statistical["ber"], stateye_sensitivity_a=statistical_sensitivity)
    if estimate["floored"]:
        print(f"link: the estimate lies below {budget.BER_FLOOR:g} and is printed at that floor", file=sys.stderr)
    figures = [
        ("ber_estimate", estimate["ber"]),
        ("trained", 1),
        ("sensitivity_uapp", sensitivity * 1e6),
        ("sensitivity_stateye_uapp", statistical_sensitivity * 1e6),
        ("ber_stateye", statistical["ber"]),
        ("q_worst", estimate["q"]),
        ("margin_mv", weakest[f"{edge}_margin_v"] * 1e3),
        ("eye_opening_mv", min(e["opening_v"] for c in estimate["channels"] for e in c["eyes"].values()) * 1e3),
        ("afe_noise_mv", estimate["afe_noise_v"] * 1e3),
        ("sampler_noise_assumed_mv", budget.SAMPLER_NOISE_V * 1e3),
        ("jitter_assumed_ps", budget.JITTER_S * 1e12),
        ("aperture_assumed_ps", budget.APERTURE_S * 1e12),
        ("offset_mv", estimate["penalty_v"] * 1e3),
        ("upper_threshold_mv", estimate["thresholds_v"]["upper"] * 1e3),
        ("lower_threshold_mv", estimate["thresholds_v"]["lower"] * 1e3),
        ("ber_floor", budget.BER_FLOOR),
        ("ber_floored", int(estimate["floored"])),
        ("bw_code", codes["bw"]),
        ("vga_code", codes["vga"]),
        ("thh_code", codes["thh"]),
        ("thl_code", codes["thl"]),
    ]

    # ramp on tracking alone, trained at -40 C; at ff the corner's training is that training
    result = ramp.run(env, measured, trainer(os.path.join(workdir, "train_ramp"), "frozen"),
                      trained=centred if same else None, swept=swept if same else None)
    if not result["locked"]:
        print(f"link: training at {ramp.TRAIN_TEMP:g} C ended with a cause: {result['cause_text']}", file=sys.stderr)
        cpu = time.process_time() + sum(os.times()[2:4]) - started
        return figures + [("ramp_trained", 0), ("cpu_minutes", cpu / 60)]
    span = ramp.TEMPERATURES[-1] - ramp.TEMPERATURES[0]
    print(f"link: the ramp runs {span:g} C in {ramp.RAMP_WORDS} words, {ramp.ramp_rate():.3g} C/s, far faster than "
          "any real ramp, so it exercises the tracker's step rate rather than a real rate of drift", file=sys.stderr)

    idac = [result["trained_idac"]] + [value for cycle, value in zip(result["trace"]["cycle"], result["trace"]["idac"])
                                       if cycle >= result["lock_cycle"]]
    cpu = time.process_time() + sum(os.times()[2:4]) - started
    return figures + [
        ("ramp_errors", result["errors"]),
        ("ramp_bits", result["bits"]),
        ("ramp_trained", 1),
        ("ramp_bw_code", result["codes"]["bw"]),
        ("ramp_vga_code", result["codes"]["vga"]),
        ("ramp_c_per_s", ramp.ramp_rate()),
        ("ramp_drift_ps", 1e12 * max(abs(value) for value in result["drift_s"].values())),
        ("ramp_dc_drift_mv", 1e3 * extreme(result["dc_drift_v"][True])),
        ("ramp_dc_drift_nominal_offset_mv", 1e3 * extreme(result["dc_drift_v"][False])),
        ("ramp_idac_trained", result["trained_idac"]),
        ("ramp_idac_low", min(idac)),
        ("ramp_idac_high", max(idac)),
        ("cpu_minutes", cpu / 60),
    ]


def main():
    try:
        figures = link_bench(spice.environment())
    except MeasureError as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
