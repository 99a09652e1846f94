import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import behaviour  # noqa: E402
import closed_loop  # noqa: E402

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
SATURATED = 0xff
SATURATION_MARGIN = 0.1
BANDWIDTH_TARGET_HZ = 0.8e9


def parameters():
    return behaviour.load_parameters(os.environ.get("SINDUO_PARAMS", ROOT / "tests" / "cases" / "typical.json"))


def lane(params=None, oma=OMA, source=None, seed=1):
    return behaviour.Lane(params or parameters(), behaviour.Light(oma),
                          behaviour.stream_from_spec(source or {"pattern": "prbs7"}), seed=seed)


def record(name, summary, **figures):
    """figures of a case for the bench summary, written beside the simulator log"""
    with open(f"{name}.json", "w") as handle:
        json.dump({"summary": summary, **figures}, handle, default=float)


def record_run(name, result, loop=None):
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
    record(name, summary, state=result["state"], cause=result["cause"], cycles=result["cycles"],
           bits=result["bits"], errors=result["errors"], codes=result["codes"],
           unknown_outputs=result["unknown_outputs"])


class Findings:
    def __init__(self):
        self.misses = []

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)

    def conclude(self):
        if self.misses:
            raise AssertionError("; ".join(self.misses))


def expect_lock(findings, result):
    """the checks after lock mean nothing without it, so a run that never locked ends the case here"""
    findings.expect(result["unknown_outputs"] == 0, f"{result['unknown_outputs']} unknown output bits")
    findings.expect(result["state"] == closed_loop.LOCKED,
                    f"ended in {result['state_name']} ({result['cause_text']}) after {result['cycles']} cycles")
    if result["state"] != closed_loop.LOCKED:
        findings.conclude()


def expect_clean_failure(findings, result):
    findings.expect(result["state"] == closed_loop.FAILED,
                    f"ended in {result['state_name']} after {result['cycles']} cycles, not failed")
    findings.expect(result["cause"] != 0, "status register shows no cause")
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
    _, result, _ = await closed_loop.run(dut, lane(oma=WEAK_OMA))
    record_run("too_weak_signal_fails", result)
    findings = Findings()
    expect_clean_failure(findings, result)
    findings.conclude()


@cocotb.test()
async def dark_input_fails(dut):
    """no light and a 10 mV offset toward the dark side"""
    params = parameters()
    dark = behaviour.with_offset(params, DARK_OFFSET_V * behaviour.dark_side(params))
    _, result, _ = await closed_loop.run(dut, lane(dark, oma=0.0))
    record_run("dark_input_fails", result)
    findings = Findings()
    expect_clean_failure(findings, result)
    findings.conclude()


@cocotb.test()
async def overload_fails(dut):
    """200 uApp needs more idac current than there is, or outer levels beyond the samplers' range"""
    _, result, _ = await closed_loop.run(dut, lane(oma=OVERLOAD_OMA))
    record_run("overload_fails", result)
    findings = Findings()
    expect_clean_failure(findings, result)
    findings.conclude()


@cocotb.test()
async def constant_stream_never_passes(dut):
    """light at a constant level, which a self-synchronising checker alone would pass"""
    _, result, _ = await closed_loop.run(dut, lane(source={"pattern": "constant", "value": 0}))
    record_run("constant_stream_never_passes", result)
    findings = Findings()
    expect_clean_failure(findings, result)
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
    findings.expect(result["state"] in (closed_loop.THRESHOLD, closed_loop.THRESHOLD + 1, closed_loop.LOCKED),
                    f"training stopped in {result['state_name']} ({result['cause_text']})")
    findings.expect(widest != nearest, f"the model's widest-eye code {widest} is also the target's code")
    findings.expect(codes["bw"] == nearest, f"kept bw {codes['bw']}, the code nearest the target "
                                            f"{target:.3f} is {nearest} (widest eye at {widest})")
    findings.conclude()


@cocotb.test()
async def second_postcursor_matches_model(dut):
    """h2 fraction measured at every bandwidth code (registers 0x18 to 0x1f) against the model's own"""
    params = parameters()
    _, result, _ = await closed_loop.run(dut, lane(params), stop="bandwidth")
    vga = result["codes"]["vga"]
    findings = Findings()
    findings.expect(result["state"] in (closed_loop.THRESHOLD, closed_loop.THRESHOLD + 1, closed_loop.LOCKED),
                    f"training stopped in {result['state_name']} ({result['cause_text']})")
    target = (result["registers"]["0x02"] or 0) / 256
    measured, model, saturated = [], [], []
    for bw in range(8):
        value = result["registers"][f"0x{0x18 + bw:02x}"]
        instant = behaviour.eye_centre(params, bw, vga) + params["clock"]["phase_s"][0]
        expected = behaviour.second_postcursor_fraction(params, bw, vga, instant)
        model.append(expected)
        measured.append(None if value is None else value / 256)
        if value is None:
            findings.expect(False, f"register 0x{0x18 + bw:02x} is unknown")
            continue
        if value == SATURATED:
            saturated.append(bw)
            continue
        limit = FRACTION_TOLERANCE + FRACTION_RELATIVE * abs(expected)
        findings.expect(abs(value / 256 - expected) <= limit,
                        f"bw {bw}: measured {value / 256:.3f}, model {expected:.3f}")

    # the top level can pass the monitor's full scale only at the slow codes, far from the target
    read = [model[bw] for bw in range(8) if bw not in saturated and measured[bw] is not None]
    findings.expect(len(read) >= 4, f"only {len(read)} codes were read")
    for bw in saturated:
        findings.expect(model[bw] > max(read, default=1.0) and model[bw] > target + SATURATION_MARGIN,
                        f"bw {bw} read as saturated, model {model[bw]:.3f}, target {target:.3f}")
    record("second_postcursor_matches_model",
           "measured " + " ".join("unknown" if value is None else "full scale" if bw in saturated
                                  else f"{value:.3f}" for bw, value in enumerate(measured))
           + ", model " + " ".join(f"{value:.3f}" for value in model), vga=vga, measured=measured, model=model,
           saturated=saturated)
    findings.conclude()


@cocotb.test()
async def reset_with_clocks_stopped(dut):
    """rst_n asserted between clock edges mid-training stops both clocks, and no output is unknown"""
    loop = closed_loop.ClosedLoop(dut, lane(), max_words=4096)
    cocotb.start_soon(loop.serve())
    unknown = []
    await loop.reset()
    unknown.append(loop.unknown_outputs)

    for _ in range(2000):
        await RisingEdge(dut.ck100)
    await FallingEdge(dut.ck200)
    await Timer(1300, "ps")
    dut.rst_n.value = 0
    for delay in (100, 900, 50000):
        await Timer(delay, "ps")
        unknown.append(closed_loop.unknown_bits(dut.outputs.value))
    stopped = str(dut.ck200.value) == "0" and str(dut.ck100.value) == "0"
    edges_before = int(dut.ck100_cycles.value)
    await Timer(100, "ns")
    stopped = stopped and int(dut.ck100_cycles.value) == edges_before
    unknown.append(closed_loop.unknown_bits(dut.outputs.value))

    await Timer(1700, "ps")
    dut.rst_n.value = 1
    before = loop.unknown_outputs
    for _ in range(1000):
        await RisingEdge(dut.ck100)
    unknown.append(loop.unknown_outputs - before + closed_loop.unknown_bits(dut.outputs.value))
    state = closed_loop.status_fields(int(dut.reg_rdata.value))["state"] if dut.reg_rdata.value.is_resolvable \
        else None

    total = int(sum(unknown))
    record("reset_with_clocks_stopped", f"{total} unknown output bits, clocks stopped {stopped}, state {state} "
           f"after the release", reset_unknowns=total, clocks_stopped=stopped, state_after=state)
    findings = Findings()
    findings.expect(total == 0, f"{total} unknown output bits in or after reset ({unknown})")
    findings.expect(stopped, "ck200 or ck100 kept running while rst_n was low")
    findings.expect(state not in (None, closed_loop.FAILED), f"state {state} after the release")
    findings.conclude()
