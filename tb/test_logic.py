import copy
import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles, First, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import behaviour  # noqa: E402
import closed_loop  # noqa: E402
from closed_loop import Findings  # noqa: E402

OMA = 40e-6
TRACK_WORDS = 1 << 14
SETTLE_WORDS = 1 << 10
LOCK_MARGIN_WORDS = 256
WORD_TRACK_WORDS = 1 << 16
DATA_WORD = 0x36363636
WEAK_OMA = 1e-6
OVERLOAD_OMA = 200e-6
DARK_OFFSET_V = 0.010
DRIFT_CODES = 2
Q_BER = 7.03
LOSS_WORDS = 1 << 10
FRACTION_TOLERANCE = 0.04
FRACTION_RELATIVE = 0.1
BANDWIDTH_TARGET_HZ = 0.8e9
BANDWIDTH_LOW_HZ = 0.68e9
BANDWIDTH_HIGH_HZ = 0.92e9
LEAST_COMPRESSION = 0.05
# the typical transfer holds the outer levels at 0.96 of the linear ones at 40 uApp and 0.82 at 80 uApp,
# where a step that reads the top level's split kept bw 2 against the linear model's bw 5
COMPRESSING_OMA = 80e-6
STRONG_OMA = 80e-6
STRONG_GAIN = 1.6
START_BW = 3
START_VGA = 1
LEVEL_LIMIT = 110
SWEEP_STEP = 4
PLATEAU_CODES = 8
CAUSE_OVERLOAD = 0x22
CAUSE_NO_EYE = 0x34
CAUSE_TOO_STRONG = 0x45
CAUSE_PRBS_ERRORS = 0x86
FRACTION_VALID = 1 << 8
FRACTION_FULL_SCALE = 1 << 9
MONITOR_FULL_SCALE = 127
TRIM_MARGIN_V = 0.25e-3
PERIOD = 256
TRACKER_WINDOW = 127
OFFSET_WINDOW = 128
RESTART_FAR = -PERIOD // 4
RELOCK_WORDS = 1 << 21
RESET_CLOCK_LEVELS = "11"
TRAIN_KEEP_TRACKING = 0x3
LONGEST_SETTLE = 31
DIMMED_OMA = OMA / 2
ROUND = 12 * PERIOD
RAMP_WORDS = 3 << 14
CENTRE_SHARE = 0.5
FLAG_ROUNDS = 5
FLAG_WAIT_ROUNDS = 8
RELOCK_TRACK_WORDS = 1 << 13
SLOW_COLD = ROOT / "tests" / "cases" / "slow_cold.json"
# an ordinary die at 1.8 sigma of the raw offset, and the trim's planned reach at 3.5 sigma
PLAN_OFFSETS_V = {"l0": 22.5e-3, "h1": 45e-3, "l2": 45e-3}
DACS = {"h": "high", "l": "low", "m": "monitor"}


def parameters():
    return behaviour.load_parameters(os.environ.get("SINDUO_PARAMS", ROOT / "tests" / "cases" / "typical.json"))


def lane(params=None, oma=OMA, source=None, seed=1):
    return behaviour.Lane(params or parameters(), behaviour.Light(oma),
                          behaviour.stream_from_spec(source or {"pattern": "prbs7"}), seed=seed)


def instants_at(params, bw, vga):
    return behaviour.eye_centre(params, bw, vga) + np.asarray(params["clock"]["phase_s"])


def medians(params, light, bw, vga, idac, previous=None):
    codes = {"bw": bw, "vga": vga, "mute": 0, "idac": idac}
    return behaviour.level_medians(params, light, codes, instants_at(params, bw, vga), previous=previous)


def monitor_trip(params, code):
    trim = behaviour.cancelling_trims(params)["m"][0]
    level = behaviour.threshold_level(params, "monitor", code)
    return behaviour.trip_point(params, "m", level, behaviour.trim_code(trim))


def gain_behind_limit(params, bw, factor):
    """the set with one bandwidth code's gain raised after the front end's limit, so its law scales whole"""
    stronger = behaviour.scaled_code(params, bw, factor)
    for code, transfer in (stronger["afe"].get("transfer") or {}).items():
        if code.split(",")[0] == str(bw):
            transfer["net_a"] = [factor * net for net in transfer["net_a"]]
            transfer["v"] = [factor * value for value in transfer["v"]]
    return stronger


def dc_idac(params, light, bw, vga):
    """idac code at which the dc step puts the middle level on the monitor's zero, None outside its range"""
    zero = monitor_trip(params, 0)
    above = [medians(params, light, bw, vga, code)["middle"] > zero for code in (0, 127)]
    if above[0] == above[1]:
        return None
    low, high = 0, 127
    while high - low > 1:
        middle = (low + high) // 2
        if (medians(params, light, bw, vga, middle)["middle"] > zero) == above[1]:
            high = middle
        else:
            low = middle
    return high


def in_codes(params, volts):
    return volts / params["thresholds"]["monitor"]["lsb_v"]


def record(name, summary, **figures):
    """figures of a case for the bench summary, written beside the simulator log"""
    with open(f"{name}.json", "w") as handle:
        json.dump({"summary": summary, **figures}, handle, default=float)


def record_run(name, result, loop=None, model=""):
    if result["state"] == closed_loop.LOCKED:
        summary = (f"locked at word {result['lock_cycle']}, {result['bits']} bits after lock, "
                   f"{result['errors']} errors")
        if loop is not None and loop.lock_cycle is not None:
            at_lock = behaviour.unpack_codes([vector for cycle, vector in loop.trace if cycle <= loop.lock_cycle][-1])
            margin = min(behaviour.threshold_margins(loop.lane.params, loop.lane.light, result["codes"],
                                                     result["instants_s"]))
            summary += (f", thh {at_lock['thh']} to {result['codes']['thh']}, "
                        f"thl {at_lock['thl']} to {result['codes']['thl']} after lock, "
                        f"{1e3 * margin:.0f} mV left inside the eye")
    else:
        summary = f"{result['state_name']} ({result['cause_text']}) at word {result['cycles']}"
    if model:
        summary += f", model {model}"
    record(name, summary, state=result["state"], cause=result["cause"], cycles=result["cycles"],
           bits=result["bits"], errors=result["errors"], codes=result["codes"],
           unknown_outputs=result["unknown_outputs"])


def expect_lock(findings, result):
    """the checks after lock mean nothing without it, so a run that never locked ends the case here"""
    findings.expect(result["unknown_outputs"] == 0, f"{result['unknown_outputs']} unknown output bits")
    findings.expect(result["state"] == closed_loop.LOCKED,
                    f"ended in {result['state_name']} ({result['cause_text']}) after {result['cycles']} cycles")
    if result["state"] != closed_loop.LOCKED:
        findings.conclude()


def expect_clean_failure(findings, result, cause):
    findings.expect(result["state"] == closed_loop.FAILED,
                    f"ended in {result['state_name']} after {result['cycles']} cycles, not failed")
    findings.expect(result["cause"] == cause, f"cause 0x{result['cause']:02x} ({result['cause_text']}), "
                                              f"not 0x{cause:02x} ({closed_loop.describe_cause(cause)})")
    findings.expect(result["valid_seen"] == 0 and result["word_valid"] is False, "word_valid was high")
    findings.expect(result["unknown_outputs"] == 0, f"{result['unknown_outputs']} unknown output bits")


def expect_error_free(findings, errors, first_cycle=None, words=None):
    if errors is None:
        findings.expect(False, "no words were captured after lock")
        return
    keep = np.ones(len(errors["cycle"]), dtype=bool)
    if first_cycle is not None:
        keep &= errors["cycle"] >= first_cycle
    valid = errors["valid"] & keep
    wrong = int(errors["errors"][valid].sum())
    findings.expect(wrong == 0, f"{wrong} bit errors in {int(valid.sum())} valid words")
    if words is not None:
        findings.expect(int(valid.sum()) >= words,
                        f"word_valid high for {int(valid.sum())} of the {words} words checked")


def expect_inside_eye(findings, loop, result):
    """every data threshold inside the noiseless PRBS7 eye by at least the Q of a 1e-12 error rate"""
    params, codes = loop.lane.params, result["codes"]
    margin = min(behaviour.threshold_margins(params, loop.lane.light, codes, result["instants_s"]))
    sigma = float(np.hypot(params["afe"]["noise_v_rms"][f"{codes['bw']},{codes['vga']}"],
                           params["samplers"]["noise_v_rms"]))
    findings.expect(margin > Q_BER * sigma,
                    f"a data threshold is {1e3 * margin:.1f} mV inside its eye, less than {Q_BER} sigma "
                    f"({1e3 * Q_BER * sigma:.1f} mV) of the noise (thh {codes['thh']}, thl {codes['thl']})")


def centre_shares(params, light, codes, instants):
    """each data threshold's smaller margin inside its eye against the margin it would have at the eye centre"""
    margins = behaviour.threshold_margins(params, light, codes, instants)
    openings = []
    for level in behaviour.eye_levels(params, light, codes, instants):
        openings += [level["top"][0] - level["middle"][1], level["middle"][0] - level["bottom"][1]]
    return [margin / (opening / 2) for margin, opening in zip(margins, openings)]


def expect_near_centre(findings, params, light, codes, instants, when):
    shares = centre_shares(params, light, codes, instants)
    findings.expect(min(shares) >= CENTRE_SHARE,
                    f"{when}: a data threshold keeps only {min(shares):.2f} of the margin it would have at its eye "
                    f"centre, less than {CENTRE_SHARE} (thh {codes['thh']}, thl {codes['thl']})")
    return min(shares)


def codes_at(loop, cycle):
    return behaviour.unpack_codes([vector for at, vector in loop.trace if at <= cycle][-1])


def errors_between(errors, first, last):
    """bit errors and valid words captured from cycle first up to last"""
    inside = errors["valid"] & (errors["cycle"] >= first) & (errors["cycle"] < last)
    return int(errors["errors"][inside].sum()), int(inside.sum())


def expect_steady_thresholds(findings, loop, result, words):
    """a data threshold still moving at the end of tracking is walking, which the eye check would catch later"""
    if loop.lock_cycle is None:
        return
    since = result["cycles"] - words // 4
    earlier = [vector for cycle, vector in loop.trace if cycle <= since]
    if not earlier or since < loop.lock_cycle:
        findings.expect(False, "tracking was too short to judge the last quarter")
        return
    earlier = behaviour.unpack_codes(earlier[-1])
    for name in ("thh", "thl"):
        drift = result["codes"][name] - earlier[name]
        findings.expect(abs(drift) <= DRIFT_CODES,
                        f"{name} moved {drift:+d} codes over the last {words // 4} words of tracking")


async def track_after(dut, name, source=None, events=(), words=TRACK_WORDS + LOCK_MARGIN_WORDS, oma=OMA):
    loop, result, errors = await closed_loop.run(dut, lane(source=source, oma=oma), track_words=words,
                                                 events=events)
    record_run(name, result, loop)
    return loop, result, errors


@cocotb.test()
async def normal_training_locks(dut):
    """precoded PRBS7 at 40 uApp trains, locks and stays error-free with word_valid high"""
    loop, result, errors = await track_after(dut, "normal_training_locks")
    findings = Findings()
    expect_lock(findings, result)
    expect_error_free(findings, errors, words=TRACK_WORDS)
    expect_inside_eye(findings, loop, result)
    expect_steady_thresholds(findings, loop, result, TRACK_WORDS)
    findings.conclude()


@cocotb.test()
async def tracking_from_precoder_state_one(dut):
    """the far-end precoder starts in the other state, so the precoded sequence is the complement"""
    loop, result, errors = await track_after(dut, "tracking_from_precoder_state_one",
                                             source={"pattern": "prbs7", "precoder": 1})
    findings = Findings()
    expect_lock(findings, result)
    expect_error_free(findings, errors, words=TRACK_WORDS)
    expect_inside_eye(findings, loop, result)
    expect_steady_thresholds(findings, loop, result, TRACK_WORDS)
    findings.conclude()


@cocotb.test()
async def too_weak_signal_fails(dut):
    """1 uApp cannot be calibrated, so training stops with a cause and word_valid low"""
    params = parameters()
    light = behaviour.Light(WEAK_OMA)
    levels = medians(params, light, START_BW, START_VGA, dc_idac(params, light, START_BW, START_VGA) or 0)
    span = in_codes(params, levels["top"] - levels["bottom"])
    _, result, _ = await closed_loop.run(dut, lane(oma=WEAK_OMA))
    record_run("too_weak_signal_fails", result, model=f"levels span {span:.1f} monitor codes")
    findings = Findings()

    # all three levels fit inside one centre-step plateau, so no eye can be found there
    findings.expect(span < PLATEAU_CODES, f"the model's levels span {span:.1f} monitor codes, so the centre "
                                          f"step could find an eye")
    expect_clean_failure(findings, result, CAUSE_NO_EYE)
    findings.conclude()


@cocotb.test()
async def dark_input_fails(dut):
    """no light and a 10 mV offset toward the dark side"""
    params = parameters()
    dark = behaviour.with_offset(params, DARK_OFFSET_V * behaviour.dark_side(params))
    idac = dc_idac(dark, behaviour.Light(0.0), START_BW, START_VGA)
    _, result, _ = await closed_loop.run(dut, lane(dark, oma=0.0))
    record_run("dark_input_fails", result, model=f"dc crossing at idac {idac}")
    findings = Findings()

    # the offset is inside the idac range, so the dc step passes and the centre step sees one level
    findings.expect(idac is not None, "the model's dark level never crosses the monitor's zero")
    expect_clean_failure(findings, result, CAUSE_NO_EYE)
    findings.conclude()


@cocotb.test()
async def overload_fails(dut):
    """200 uApp needs more idac current than there is, so the dc step stops at its low end"""
    params = parameters()
    light = behaviour.Light(OVERLOAD_OMA)
    zero = monitor_trip(params, 0)
    middle = [medians(params, light, START_BW, START_VGA, code)["middle"] for code in (0, 127)]
    _, result, _ = await closed_loop.run(dut, lane(oma=OVERLOAD_OMA))
    record_run("overload_fails", result, model=f"middle level {1e3 * min(middle):.0f} to {1e3 * max(middle):.0f} mV "
                                              f"at idac 0 and 127 against {1e3 * zero:.1f} mV")
    findings = Findings()

    findings.expect(max(middle) < zero, f"the model's middle level reaches {1e3 * max(middle):.1f} mV at idac "
                                        f"0 or 127, not below the monitor's zero ({1e3 * zero:.1f} mV)")
    expect_clean_failure(findings, result, CAUSE_OVERLOAD)
    findings.conclude()


@cocotb.test()
async def too_strong_signal_fails(dut):
    """outer levels' swing beyond the gain step's limit at every vga code, with the mean current inside the idac range"""
    # the typical front end saturates inside the limit at its lowest gain, so this case raises the gain of
    # bw 3, where the gain step runs, behind the front end's limit
    params = gain_behind_limit(parameters(), START_BW, STRONG_GAIN)
    light = behaviour.Light(STRONG_OMA)
    idac = dc_idac(params, light, START_BW, START_VGA)
    outer = []
    for vga in range(4):
        levels = medians(params, light, START_BW, vga, idac or 127)
        outer.append(in_codes(params, (levels["top"] - levels["bottom"]) / 2))
    _, result, _ = await closed_loop.run(dut, lane(params, oma=STRONG_OMA))
    record_run("too_strong_signal_fails", result, model=f"dc crossing at idac {idac}, outer levels' half swing "
               + " ".join(f"{codes:.0f}" for codes in outer) + " monitor codes at vga 0 to 3")
    findings = Findings()

    findings.expect(idac is not None, "the model's middle level stays on one side over the whole idac range")
    findings.expect(min(outer) > LEVEL_LIMIT + SWEEP_STEP,
                    "the model's outer levels swing by only " + ", ".join(f"{codes:.0f}" for codes in outer)
                    + f" monitor codes either side at vga 0 to 3, against a limit of {LEVEL_LIMIT}")
    expect_clean_failure(findings, result, CAUSE_TOO_STRONG)
    findings.conclude()


@cocotb.test()
async def constant_stream_never_passes(dut):
    """PRBS7 up to the prbs step and a constant level from there on, which only the run-length rule rejects"""
    constant = {"state": closed_loop.PRBS, "pattern": {"pattern": "constant", "value": 0}}
    _, result, _ = await closed_loop.run(dut, lane(), events=[constant])
    record_run("constant_stream_never_passes", result)
    findings = Findings()
    expect_clean_failure(findings, result, CAUSE_PRBS_ERRORS)
    findings.conclude()


@cocotb.test()
async def flipped_bit_after_lock(dut):
    """one decoded bit flipped at the far end, which inverts the precoded sequence from there on"""
    loop, result, errors = await track_after(dut, "flipped_bit_after_lock",
                                             events=[{"words_after_lock": SETTLE_WORDS, "flip": True}])
    findings = Findings()
    expect_lock(findings, result)
    expect_error_free(findings, errors)
    expect_inside_eye(findings, loop, result)
    expect_steady_thresholds(findings, loop, result, TRACK_WORDS)
    findings.expect(result["word_valid"] is True, "word_valid is low at the end")
    findings.conclude()


async def data_word_at_offset(dut, offset):
    name = f"data_word_offset_{offset}"
    word = {"pattern": "word", "word": DATA_WORD, "offset": offset}
    loop, result, errors = await track_after(dut, name, words=WORD_TRACK_WORDS,
                                             events=[{"words_after_lock": SETTLE_WORDS, "pattern": word}])
    findings = Findings()
    expect_lock(findings, result)
    expect_error_free(findings, errors)
    expect_inside_eye(findings, loop, result)
    expect_steady_thresholds(findings, loop, result, WORD_TRACK_WORDS)
    findings.expect(result["word_valid"] is True, "word_valid is low at the end")
    findings.conclude()


@cocotb.test()
async def data_word_offset_0(dut):
    """0x36363636 after lock, aligned with the word boundary"""
    await data_word_at_offset(dut, 0)


@cocotb.test()
async def data_word_offset_1(dut):
    """0x36363636 after lock, one bit after the word boundary"""
    await data_word_at_offset(dut, 1)


@cocotb.test()
async def data_word_offset_2(dut):
    """0x36363636 after lock, two bits after the word boundary"""
    await data_word_at_offset(dut, 2)


@cocotb.test()
async def data_word_offset_3(dut):
    """0x36363636 after lock, three bits after the word boundary"""
    await data_word_at_offset(dut, 3)


@cocotb.test()
async def light_lost_and_restored(dut):
    """light goes off after lock and comes back, and the data return error-free"""
    off = SETTLE_WORDS
    on = off + 4 * SETTLE_WORDS
    loop, result, errors = await track_after(
        dut, "light_lost_and_restored",
        events=[{"words_after_lock": off, "light": False}, {"words_after_lock": on, "light": True}])
    findings = Findings()
    expect_lock(findings, result)
    if loop.lock_cycle is not None and errors is not None:
        expect_error_free(findings, errors, first_cycle=loop.lock_cycle + on + 2 * SETTLE_WORDS,
                          words=TRACK_WORDS - on - 3 * SETTLE_WORDS)
        after_loss = errors["cycle"] - loop.lock_cycle - off
        wrong = errors["valid"] & (errors["errors"] > 0) & (after_loss >= 0)
        last = int(after_loss[wrong].max()) if wrong.any() else 0
        findings.expect(last < LOSS_WORDS, f"word_valid stayed high over wrong words until {last} words "
                                           f"after the light went off")
        restored = errors["valid"] & (errors["cycle"] >= loop.lock_cycle + on + 2 * SETTLE_WORDS)
        late = int(errors["errors"][restored].sum())
        record("light_lost_and_restored", f"{result['errors']} errors in valid words, the last {last} words "
               f"after the light went off, {late} in {int(restored.sum())} words from {2 * SETTLE_WORDS} words "
               f"after it came back", state=result["state"], bits=result["bits"], errors=result["errors"],
               last_wrong_word=last)
    expect_inside_eye(findings, loop, result)
    expect_steady_thresholds(findings, loop, result, TRACK_WORDS)
    findings.conclude()


@cocotb.test()
async def bandwidth_code_nearest_target(dut):
    """a model whose widest eye is at another code than its 0.8 GHz one"""
    params = parameters()
    nominal = behaviour.code_nearest_bandwidth(params, 1, BANDWIDTH_TARGET_HZ)
    wide = nominal + 3 if nominal < 4 else nominal - 3
    params = behaviour.scaled_code(params, wide, 1.5)
    loop, result, _ = await closed_loop.run(dut, lane(params), stop="bandwidth")
    codes = result["codes"]
    target = (result["registers"]["0x02"] or 0) / 256
    fractions = [behaviour.second_postcursor_fraction(params, bw, codes["vga"],
                                                      behaviour.eye_centre(params, bw, codes["vga"])
                                                      + params["clock"]["phase_s"][0]) for bw in range(8)]
    nearest = int(np.argmin(np.abs(np.array(fractions) - target)))
    widest, _ = behaviour.widest_eye_code(params, loop.lane.light, codes["vga"])
    record("bandwidth_code_nearest_target",
           f"kept bw {codes['bw']} at vga {codes['vga']}, nearest the target {target:.3f} is {nearest}, "
           f"widest eye at {widest}", bw=codes["bw"], vga=codes["vga"], nearest=nearest, widest=widest,
           target=target, fractions=fractions, state=result["state"])
    findings = Findings()
    findings.expect(result["state"] in (closed_loop.THRESHOLD, closed_loop.PRBS, closed_loop.LOCKED),
                    f"training stopped in {result['state_name']} ({result['cause_text']})")
    findings.expect(widest != nearest, f"the model's widest-eye code {widest} is also the target's code")
    findings.expect(codes["bw"] == nearest, f"kept bw {codes['bw']}, the code nearest the target "
                                            f"{target:.3f} is {nearest} (widest eye at {widest})")
    findings.conclude()


def model_fractions(params, vga):
    """the linear second post-cursor fraction of every bw code at channel 0's sampling instant"""
    return [behaviour.second_postcursor_fraction(params, bw, vga, behaviour.eye_centre(params, bw, vga)
                                                 + params["clock"]["phase_s"][0]) for bw in range(8)]


def chosen_code(fractions, target):
    """the step's rule: nearest the target, lower code on a tie, from the codes up to the first one below it"""
    best = None
    for bw, fraction in enumerate(fractions):
        if fraction is None:
            continue
        if best is None or abs(fraction - target) < abs(fractions[best] - target):
            best = bw
        if fraction < target:
            break
    return best


def bandwidth_step_vga(loop, result):
    """vga code that the bandwidth step ran at, the last one before the state passed it"""
    ended = min([cycle for cycle, state in result["states"] if state > closed_loop.BANDWIDTH],
                default=result["cycles"])
    return behaviour.unpack_codes([vector for cycle, vector in loop.trace if cycle < ended][-1])["vga"]


def fraction_registers(findings, result):
    """fraction and flags of registers 0x18 to 0x1f"""
    fractions = []
    for bw in range(8):
        value = result["registers"][f"0x{0x18 + bw:02x}"]
        if value is None:
            findings.expect(False, f"register 0x{0x18 + bw:02x} is unknown")
            fractions.append((None, "unknown"))
            continue
        valid, full = bool(value & FRACTION_VALID), bool(value & FRACTION_FULL_SCALE)
        flag = "valid" if valid else "full scale" if full else "none"
        fractions.append(((value & 0xff) / 256 if valid else None, flag))
    return fractions


def middle_gain(params, light, bw, vga, idac):
    """level spacing of the linear output times the transfer's small-signal gain at the middle level"""
    linear = copy.deepcopy(params)
    linear["afe"].pop("transfer", None)
    straight = medians(linear, light, bw, vga, idac)
    law = behaviour.transfer_law(params, bw, vga)
    gain = 1.0 if law is None else float(behaviour.monotone_cubic(*law, [straight["middle"]])[1][0])
    return abs(gain) * (straight["top"] - straight["bottom"]) / 2


@cocotb.test()
async def second_postcursor_matches_model(dut):
    """h2 fraction and its flags at every bandwidth code (registers 0x18 to 0x1f) against the model's own"""
    params = parameters()
    loop, result, _ = await closed_loop.run(dut, lane(params), stop="bandwidth")
    findings = Findings()
    findings.expect(result["state"] in (closed_loop.THRESHOLD, closed_loop.PRBS, closed_loop.LOCKED),
                    f"training stopped in {result['state_name']} ({result['cause_text']})")

    # the step decodes the bottom level's previous bit while idac moves each half of that level onto
    # the monitor code of its middle, which moves the middle level by about the second post-cursor. a
    # fraction is held to the model only where the eye is wider than that, and the monitor code must lie
    # inside the monitor's range
    vga = bandwidth_step_vga(loop, result)
    light = loop.lane.light
    full_scale = behaviour.threshold_level(params, "monitor", -MONITOR_FULL_SCALE)
    model = model_fractions(params, vga)
    registers = fraction_registers(findings, result)
    eyes, bottoms, splits = [], [], []
    for bw in range(8):
        instants = instants_at(params, bw, vga)
        idac = dc_idac(params, light, bw, vga)
        codes = {"bw": bw, "vga": vga, "mute": 0, "idac": idac or 0}
        eyes.append(min(behaviour.eye_openings(params, light, codes, instants)) if idac is not None else None)
        bottoms.append(medians(params, light, bw, vga, idac)["bottom"] if idac is not None else None)
        splits.append(abs(model[bw]) * middle_gain(params, light, bw, vga, idac) if idac is not None else None)
        fraction, flag = registers[bw]
        is_open = eyes[bw] is not None and eyes[bw] > splits[bw]
        if fraction is not None and is_open:
            limit = FRACTION_TOLERANCE + FRACTION_RELATIVE * abs(model[bw])
            findings.expect(abs(fraction - model[bw]) <= limit,
                            f"bw {bw}: measured {fraction:.3f}, model {model[bw]:.3f}")
        elif fraction is None:
            beyond = bottoms[bw] is not None and bottoms[bw] < full_scale
            findings.expect(flag == "full scale" and (beyond or not is_open),
                            f"bw {bw}: no valid fraction ({flag}), model eye "
                            + ("none" if eyes[bw] is None else f"{1e3 * eyes[bw]:.0f} mV") + ", bottom level "
                            + ("none" if bottoms[bw] is None else f"{1e3 * bottoms[bw]:.0f} mV")
                            + f" against a full scale of {1e3 * full_scale:.0f} mV")

    record("second_postcursor_matches_model",
           f"at vga {vga}, measured " + " ".join(flag if fraction is None else f"{fraction:.3f}"
                                                 for fraction, flag in registers)
           + ", model " + " ".join(f"{value:.3f}" for value in model) + ", model eye and second post-cursor at the middle level "
           + " ".join("none" if eye is None else f"{1e3 * eye:.0f}/{1e3 * split:.0f}"
                      for eye, split in zip(eyes, splits)) + " mV",
           vga=vga, measured=[fraction for fraction, _ in registers], flags=[flag for _, flag in registers],
           model=model, eye_v=eyes, postcursor_v=splits, bottom_v=bottoms, full_scale_v=full_scale)
    findings.conclude()


@cocotb.test()
async def bandwidth_code_on_compressing_front_end(dut):
    """the typical set with its dc transfer at 80 uApp keeps the bw code of the same set without it"""
    params = parameters()
    findings = Findings()
    if not params["afe"].get("transfer"):
        findings.expect(False, "the parameter set holds no dc transfer, so its front end does not compress")
        findings.conclude()
    linear = copy.deepcopy(params)
    del linear["afe"]["transfer"]

    loop, result, _ = await closed_loop.run(dut, lane(params, oma=COMPRESSING_OMA), stop="bandwidth")
    findings.expect(result["state"] in (closed_loop.THRESHOLD, closed_loop.PRBS, closed_loop.LOCKED),
                    f"training stopped in {result['state_name']} ({result['cause_text']})")
    vga = bandwidth_step_vga(loop, result)
    target = (result["registers"]["0x02"] or 0) / 256
    registers = fraction_registers(findings, result)
    model = model_fractions(linear, vga)
    expected = chosen_code(model, target)
    kept = result["codes"]["bw"]
    bandwidth = params["afe"]["bandwidth_hz"][f"{kept},{vga}"]

    # the outer levels' spacing on the transfer against its small-signal gain at the middle level
    instants = instants_at(params, kept, vga)
    idac = dc_idac(linear, loop.lane.light, kept, vga) or 0
    straight = medians(linear, loop.lane.light, kept, vga, idac)
    law = behaviour.transfer_law(params, kept, vga)
    levels, slopes = behaviour.monotone_cubic(*law, [straight["bottom"], straight["middle"], straight["top"]])
    ratio = float((levels[2] - levels[0]) / (slopes[1] * (straight["top"] - straight["bottom"])))

    record("bandwidth_code_on_compressing_front_end",
           f"kept bw {kept} at vga {vga} ({bandwidth / 1e9:.3f} GHz), the linear model's code is {expected}, "
           f"outer levels at {ratio:.2f} of the linear ones, measured "
           + " ".join(flag if fraction is None else f"{fraction:.3f}" for fraction, flag in registers)
           + ", linear model " + " ".join(f"{value:.3f}" for value in model),
           bw=kept, vga=vga, expected=expected, bandwidth_hz=bandwidth, target=target, level_ratio=ratio,
           measured=[fraction for fraction, _ in registers], model=model, state=result["state"],
           instants_s=list(instants))
    findings.expect(ratio < 1 - LEAST_COMPRESSION, f"the transfer keeps the outer levels at {ratio:.3f} of the "
                                                   f"linear ones, which is no compression to test")
    findings.expect(kept == expected or (abs(kept - expected) == 1 and BANDWIDTH_LOW_HZ <= bandwidth
                                         <= BANDWIDTH_HIGH_HZ),
                    f"kept bw {kept} ({bandwidth / 1e9:.3f} GHz), the linear model's code is {expected}")
    findings.conclude()


async def count_unknown(dut, tally):
    while True:
        await dut.outputs.value_change
        tally.append(closed_loop.unknown_bits(dut.outputs.value))


@cocotb.test()
async def reset_with_clocks_stopped(dut):
    """rst_n asserted between clock edges mid-training stops both clocks high, and no output is unknown"""
    loop = closed_loop.ClosedLoop(dut, lane(), max_words=4096)
    cocotb.start_soon(loop.serve())
    unknown = []
    await loop.reset()
    unknown.append(loop.unknown_outputs)

    for _ in range(2000):
        await RisingEdge(dut.ck100)
    await FallingEdge(dut.ck200)
    await Timer(1300, "ps")
    changes = []
    watch = cocotb.start_soon(count_unknown(dut, changes))
    dut.rst_n.value = 0
    for delay in (100, 900, 50000):
        await Timer(delay, "ps")
        unknown.append(closed_loop.unknown_bits(dut.outputs.value))
    levels = str(dut.ck200.value) + str(dut.ck100.value)
    edges_before = int(dut.ck100_cycles.value)
    await Timer(100, "ns")
    stopped = str(dut.ck200.value) + str(dut.ck100.value) == levels and int(dut.ck100_cycles.value) == edges_before
    unknown.append(closed_loop.unknown_bits(dut.outputs.value))

    await Timer(1700, "ps")
    dut.rst_n.value = 1
    before = loop.unknown_outputs
    for _ in range(1000):
        await RisingEdge(dut.ck100)
    watch.cancel()
    unknown.append(loop.unknown_outputs - before + closed_loop.unknown_bits(dut.outputs.value))
    unknown.append(sum(changes))
    state = closed_loop.status_fields(int(dut.reg_rdata.value))["state"] if dut.reg_rdata.value.is_resolvable \
        else None

    total = int(sum(unknown))
    record("reset_with_clocks_stopped", f"{total} unknown output bits over {len(changes)} output changes, "
           f"ck200 and ck100 at {levels[0]} and {levels[1]} in reset, state {state} after the release",
           reset_unknowns=total, clocks_stopped=stopped, clock_levels=levels, output_changes=len(changes),
           state_after=state)
    findings = Findings()
    findings.expect(total == 0, f"{total} unknown output bits in or after reset ({unknown})")
    findings.expect(stopped, "ck200 or ck100 kept running while rst_n was low")
    findings.expect(levels == RESET_CLOCK_LEVELS, f"ck200 and ck100 stopped at {levels[0]} and {levels[1]}, not at "
                                                  f"the divider's reset levels {RESET_CLOCK_LEVELS}")
    findings.expect(state not in (None, closed_loop.FAILED), f"state {state} after the release")
    findings.conclude()


def window_end_text(cycles):
    return f"window ending {abs(cycles)} cycles {'after' if cycles >= 0 else 'before'} the restart"


async def wait_for_lock(dut, loop):
    """ck100 cycle count at the edge that enters lock, None if training ends otherwise"""
    await First(RisingEdge(dut.word_valid), loop.done.wait())
    if loop.done.is_set():
        return None
    await Timer(1, "ns")
    return int(dut.ck100_cycles.value)


async def restart_at(dut, loop, cycle):
    """write train so that the state leaves lock at the ck100 edge that counts cycle"""
    loop.register_busy = True
    while int(dut.ck100_cycles.value) < cycle - 2:
        await FallingEdge(dut.ck100)
    dut.reg_addr.value = 0x00
    dut.reg_wdata.value = TRAIN_KEEP_TRACKING
    dut.reg_we.value = 1
    await FallingEdge(dut.ck100)
    dut.reg_we.value = 0
    dut.reg_addr.value = closed_loop.STATUS
    await Timer(1, "ns")
    loop.register_busy = False


async def first_trim_step(dut, cycles):
    """ck100 cycle count at the first offset decision, when trim_h0 leaves 0"""
    while True:
        await dut.trim_h0.value_change
        if dut.trim_h0.value.is_resolvable and int(dut.trim_h0.value) != 0:
            await Timer(1, "ns")
            cycles.append(int(dut.ck100_cycles.value))
            return


async def trims_after_offset(dut, loop):
    """trim steps once the offset step is over, marked by mute falling"""
    for edge in (RisingEdge, FallingEdge):
        await First(edge(dut.mute), loop.done.wait())
        if loop.done.is_set():
            return None
    names = [f"trim_{sampler}" for sampler in behaviour.SAMPLERS]
    codes = {name: int(getattr(dut, name).value) for name in names}
    return {name[5:]: (-(code & 15) if code & 16 else code) for name, code in codes.items()}


@cocotb.test()
async def restart_while_locked(dut):
    """training restarted from lock as the tracker's meter window ends, and far from its end"""
    params = parameters()
    settle = int(dut.SETTLE.value)
    expected = behaviour.cancelling_trims(params, TRIM_MARGIN_V)
    # the sequencer's first start comes SETTLE + 2 cycles after the state leaves lock. the sequencer
    # refuses a tracker done on the cycle of that start, the meter drops one due a cycle later, and
    # the phases run two cycles to either side of those
    phases = list(range(settle, settle + 5)) + [RESTART_FAR]
    loop = closed_loop.ClosedLoop(dut, lane(params), stop="failure", max_words=RELOCK_WORDS)
    cocotb.start_soon(loop.serve())
    await loop.reset()
    findings = Findings()
    outcomes = []

    for ends_after in phases:
        locked_at = await wait_for_lock(dut, loop)
        if locked_at is None:
            findings.expect(False, f"training before the restart with the {window_end_text(ends_after)} ended in "
                                   f"{closed_loop.STATES.get(loop.status['state'])}")
            break

        # the tracker's window ends on the edge that counts its last word
        window_end = locked_at + settle + TRACKER_WINDOW + 2
        while window_end - ends_after <= locked_at + 2:
            window_end += PERIOD
        restart = window_end - ends_after
        decisions = []
        watch = cocotb.start_soon(first_trim_step(dut, decisions))
        await restart_at(dut, loop, restart)
        trims = await trims_after_offset(dut, loop)
        watch.cancel()
        if trims is None:
            findings.expect(False, f"the offset step after the restart with the {window_end_text(ends_after)} "
                                   f"never finished")
            break
        wrong = {name: step for name, step in trims.items() if step not in expected[name]}
        delay = decisions[0] - restart if decisions else None
        outcomes.append({"window_end_after_restart": ends_after, "trims": trims, "first_decision_after": delay})

        # the offset trims of the typical set come out right even from the tracker's counts, because
        # its PRBS window is balanced, so the time of the first decision is what shows the hazard
        findings.expect(delay is not None and delay >= OFFSET_WINDOW,
                        f"{window_end_text(ends_after)}: the first offset decision came {delay} cycles after "
                        f"the restart, before a window started after it could end")
        findings.expect(not wrong, f"{window_end_text(ends_after)}: trims "
                        + ", ".join(f"{name} {step:+d} (model {expected[name][0]:+d})" for name, step in wrong.items()))

    findings.expect(loop.unknown_outputs == 0, f"{loop.unknown_outputs} unknown output bits")
    summary = "; ".join(f"{window_end_text(outcome['window_end_after_restart'])}: first decision after "
                        f"{outcome['first_decision_after']} cycles, trims "
                        + " ".join(f"{step:+d}" for step in outcome["trims"].values()) for outcome in outcomes)
    record("restart_while_locked", summary + ", model " + " ".join(f"{steps[0]:+d}" for steps in expected.values()),
           restarts=outcomes, model={name: list(steps) for name, steps in expected.items()})
    findings.conclude()


@cocotb.test()
async def longest_settle_locks(dut):
    """the logic built with the largest SETTLE it allows trains and locks on the typical set"""
    settle = int(dut.SETTLE.value)
    _, result, _ = await closed_loop.run(dut, lane())
    record_run("longest_settle_locks", result)
    findings = Findings()
    findings.expect(settle == LONGEST_SETTLE, f"the logic was built with SETTLE {settle}, not {LONGEST_SETTLE}")
    expect_lock(findings, result)
    findings.conclude()


@cocotb.test()
async def light_ramped_down_after_lock(dut):
    """the light falls by 3 dB over 48k words after lock, faster than an edge moves by one code a round"""
    params = parameters()
    name = "light_ramped_down_after_lock"
    words = SETTLE_WORDS + RAMP_WORDS + RELOCK_TRACK_WORDS
    loop, result, errors = await track_after(
        dut, name, words=words,
        events=[{"words_after_lock": SETTLE_WORDS, "oma": DIMMED_OMA, "ramp_words": RAMP_WORDS}])
    findings = Findings()
    expect_lock(findings, result)

    # the top level falls further than an edge can follow at one code a round
    at_lock = codes_at(loop, loop.lock_cycle)
    tops = [in_codes(params, medians(params, behaviour.Light(oma), at_lock["bw"], at_lock["vga"], idac)["top"]
                     - monitor_trip(params, 0))
            for oma, idac in ((OMA, at_lock["idac"]), (DIMMED_OMA, dc_idac(params, behaviour.Light(DIMMED_OMA),
                                                                              at_lock["bw"], at_lock["vga"])))]
    rounds = RAMP_WORDS / ROUND
    findings.expect(tops[0] - tops[1] > rounds, f"the model's top level falls {tops[0] - tops[1]:.0f} codes "
                                                    f"over the ramp's {rounds:.0f} rounds, which an edge can follow")

    expect_error_free(findings, errors, words=words - LOCK_MARGIN_WORDS)
    findings.expect(result["word_valid"] is True, "word_valid is low at the end")
    status = closed_loop.status_fields(result["registers"]["0x01"] or 0)
    findings.expect(not status["tracking_lost"], "tracking was flagged as lost")
    share = expect_near_centre(findings, params, loop.lane.light, result["codes"], result["instants_s"],
                               f"{RELOCK_TRACK_WORDS} words after the ramp")
    record(name, f"top level {tops[0]:.0f} to {tops[1]:.0f} codes in {rounds:.0f} rounds, {result['errors']} errors "
           f"in {result['bits']} bits, thh {at_lock['thh']} to {result['codes']['thh']}, thl {at_lock['thl']} to "
           f"{result['codes']['thl']}, {share:.2f} of the centred margin left, tracking lost flag "
           f"{int(status['tracking_lost'])}", errors=result["errors"], bits=result["bits"], share=share,
           codes=result["codes"], tracking_lost=status["tracking_lost"])
    findings.conclude()


async def tracking_lost_after(dut, loop, step_word, rounds):
    """ck100 cycle at which status bit 15 is first read set, watched for rounds from step_word, None if never"""
    while int(dut.ck100_cycles.value) < step_word + rounds * ROUND:
        await ClockCycles(dut.ck100, PERIOD)
        if loop.register_busy or not dut.reg_rdata.value.is_resolvable:
            continue
        if closed_loop.status_fields(dut.reg_rdata.value.to_unsigned())["tracking_lost"]:
            return int(dut.ck100_cycles.value)
    return None


@cocotb.test()
async def light_stepped_down_and_up(dut):
    """the light falls by 3 dB in one step after lock and rises by 3 dB after the next lock, beyond tracking"""
    params = parameters()
    name = "light_stepped_down_and_up"
    loop = closed_loop.ClosedLoop(dut, lane(params), track_words=RELOCK_WORDS, max_words=RELOCK_WORDS,
                                  events=[{"words_after_lock": SETTLE_WORDS, "oma": DIMMED_OMA}])
    cocotb.start_soon(loop.serve())
    cocotb.start_soon(loop.capture())
    await loop.reset()
    findings = Findings()
    steps = []

    # the first step is placed from the lock that the loop reads at its next block
    locked_at = await wait_for_lock(dut, loop)
    while locked_at is not None and loop.lock_cycle is None:
        await ClockCycles(dut.ck100, PERIOD)
    step_word = loop.lock_cycle + SETTLE_WORDS if locked_at is not None else None
    for oma, after in ((DIMMED_OMA, OMA), (OMA, None)):
        if locked_at is None:
            findings.expect(False, f"training before the step to {1e6 * oma:.0f} uApp ended in "
                                   f"{closed_loop.STATES.get(loop.status['state'])}")
            break
        flagged = await tracking_lost_after(dut, loop, step_word, FLAG_WAIT_ROUNDS)
        steps.append({"oma": oma, "locked": locked_at, "step": step_word, "flagged": flagged})
        if flagged is None:
            findings.expect(False, f"no loss of tracking flagged within {FLAG_WAIT_ROUNDS} rounds of the step to "
                                   f"{1e6 * oma:.0f} uApp")
            break
        findings.expect(flagged - step_word <= FLAG_ROUNDS * ROUND,
                        f"loss of tracking flagged {flagged - step_word} words after the step to {1e6 * oma:.0f} "
                        f"uApp, later than {FLAG_ROUNDS} rounds")

        await loop.write_register(0x00, TRAIN_KEEP_TRACKING)
        locked_at = await wait_for_lock(dut, loop)
        if locked_at is None:
            findings.expect(False, f"training after the step to {1e6 * oma:.0f} uApp ended in "
                                   f"{closed_loop.STATES.get(loop.status['state'])} "
                                   f"({closed_loop.describe_cause(loop.status['cause'])})")
            break
        steps[-1]["relocked"] = locked_at
        await ClockCycles(dut.ck100, PERIOD)
        findings.expect(not closed_loop.status_fields(dut.reg_rdata.value.to_unsigned())["tracking_lost"],
                        f"the loss of tracking flag stayed set after the restart at {1e6 * oma:.0f} uApp")
        if after is not None:
            step_word = loop.light_after(SETTLE_WORDS, after)
    if locked_at is not None and len(steps) == 2 and "relocked" in steps[-1]:
        await ClockCycles(dut.ck100, RELOCK_TRACK_WORDS)
        steps[-1]["end"] = int(dut.ck100_cycles.value)

    result, errors = await loop.finish()
    findings.expect(result["unknown_outputs"] == 0, f"{result['unknown_outputs']} unknown output bits")
    if errors is None:
        findings.expect(False, "no words were captured after lock")
    else:
        # from each lock to the next step of the light, every valid word is right
        windows = [(steps[0]["locked"], steps[0]["step"])] if steps else []
        windows += [(first["relocked"], second["step"]) for first, second in zip(steps, steps[1:])
                    if "relocked" in first]
        if steps and "end" in steps[-1]:
            windows.append((steps[-1]["relocked"], steps[-1]["end"]))
        for first, last in windows:
            wrong, valid = errors_between(errors, first, last)
            findings.expect(wrong == 0 and valid > 0,
                            f"{wrong} bit errors in {valid} valid words from the lock at {first} to {last}")
        for step in steps:
            step["errors_after_step"] = errors_between(errors, step["step"], step.get("relocked", step["step"]))[0]

    # the thresholds of each lock sit near the centre of the eye at its light
    for step, light in zip(steps, (DIMMED_OMA, OMA)):
        if "relocked" in step:
            last = step.get("end") or steps[steps.index(step) + 1]["step"]
            codes = codes_at(loop, last)
            step["share"] = expect_near_centre(findings, params, behaviour.Light(light), codes,
                                               loop.lane.instants(codes), f"locked again at {1e6 * light:.0f} uApp")

    record(name, "; ".join(f"step to {1e6 * step['oma']:.0f} uApp flagged "
                           + (f"{step['flagged'] - step['step']} words after it" if step["flagged"] else "never")
                           + f", {step.get('errors_after_step', 0)} errors until locked again"
                           + (f", {step['share']:.2f} of the centred margin" if "share" in step else "")
                           for step in steps), steps=steps, unknown_outputs=result["unknown_outputs"])
    findings.conclude()


def trim_step(code):
    return -(code & 15) if code & 16 else code


def offsets_against_dac(params, magnitudes):
    """the set with raw offsets added on the side to which each sampler's DAC output at code 0 already moves it"""
    shifted = copy.deepcopy(params)
    added = {}
    for sampler, volts in magnitudes.items():
        side = np.sign(behaviour.threshold_level(params, DACS[sampler[0]], 0) - params["afe"]["mute_v"])
        added[sampler] = float(side * volts)
        shifted["samplers"]["offset_v"][sampler] += added[sampler]
    return shifted, added


def trim_reach(params, sampler):
    """trip points at trim steps -15 and +15 against the muted input, with every threshold code at 0"""
    level = behaviour.threshold_level(params, DACS[sampler[0]], 0)
    return [behaviour.trip_point(params, sampler, level, behaviour.trim_code(step)) - params["afe"]["mute_v"]
            for step in (-15, 15)]


@cocotb.test()
async def sampler_offsets_at_plan_reach_slow_cold(dut):
    """the ss, 1.71 V, -40 C set with raw offsets of 22.5 mV on l0 and 45 mV on h1 and l2 trains and locks"""
    name = "sampler_offsets_at_plan_reach_slow_cold"
    params, added = offsets_against_dac(behaviour.load_parameters(SLOW_COLD), PLAN_OFFSETS_V)
    expected = behaviour.cancelling_trims(params, TRIM_MARGIN_V)
    reach = {sampler: trim_reach(params, sampler) for sampler in behaviour.SAMPLERS}
    _, result, _ = await closed_loop.run(dut, lane(params))
    trims = {sampler: trim_step(result["codes"][f"trim_{sampler}"]) for sampler in behaviour.SAMPLERS}

    if result["state"] == closed_loop.LOCKED:
        summary = f"locked at word {result['lock_cycle']}"
    else:
        summary = f"{result['state_name']} ({result['cause_text']}, 0x{result['cause']:02x}) at word {result['cycles']}"
    summary += (", offsets " + " ".join(f"{sampler} {1e3 * volts:+.1f}" for sampler, volts in added.items())
                + " mV, trims " + " ".join(f"{sampler} {trims[sampler]:+d}" for sampler in behaviour.SAMPLERS)
                + ", model " + " ".join(f"{steps[0]:+d}" for steps in expected.values()))
    record(name, summary, state=result["state"], cause=result["cause"], cycles=result["cycles"], trims=trims,
           model={sampler: list(steps) for sampler, steps in expected.items()}, offsets_v=added, reach_v=reach,
           unknown_outputs=result["unknown_outputs"])
    findings = Findings()

    # a sampler whose trip points at both ends of the trim lie on one side of the input cannot be cancelled
    for sampler, (lowest, highest) in reach.items():
        findings.expect(lowest < -TRIM_MARGIN_V and highest > TRIM_MARGIN_V,
                        f"the trim moves the trip point of {sampler} only from {1e3 * lowest:+.1f} to "
                        f"{1e3 * highest:+.1f} mV about the muted input")
    expect_lock(findings, result)
    wrong = {sampler: step for sampler, step in trims.items() if step not in expected[sampler]}
    findings.expect(not wrong, "trims " + ", ".join(f"{sampler} {step:+d} (model {expected[sampler][0]:+d})"
                                                    for sampler, step in wrong.items()))
    findings.conclude()
