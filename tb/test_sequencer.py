import json
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, First, FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

from closed_loop import Findings, write_register  # noqa: E402

PERIOD = 256
TRACKER_WINDOW = 127
OFFSET_WINDOW = 128
# the meter takes a start on the edge after it and counts from there, and its done and the
# decision that follows are registered
DECISION_LATENCY = 3
RESTART_LEAD = 2
# a time-out forced this many cycles after a restart or later misses the timer's reload
TIMEOUT_FIRST = 3
LONGEST_WINDOW = 254
STOPPED_CHECK = 2
DECISION_LIMIT = 1024
FAILURE_LIMIT = 4096
LOCKED = 9
FAILED = 15
OFFSET_TIMEOUT = 0x11
STATUS = 0x01
CONTROL = 0x00
BW_TARGET = 0x02
TRAIN_KEEP_TRACKING = 0x3
TARGETS = (0x5a, 0xa5)


def record(name, summary, **figures):
    with open(f"{name}.json", "w") as handle:
        json.dump({"summary": summary, **figures}, handle)


def level(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


def cycle(dut):
    return int(dut.ck100_cycles.value)


async def reset(dut):
    """zero input from the bench, since no lane serves it, and the release between clock edges"""
    dut.reg_addr.value = STATUS
    dut.rst_n.value = 0
    await Timer(21300, "ps")
    dut.clocks_on.value = 1
    dut.rst_n.value = 1
    await Timer(1, "ns")


async def read_register(dut, address):
    await FallingEdge(dut.ck100)
    dut.reg_addr.value = address
    await RisingEdge(dut.ck100)
    await Timer(1, "ns")
    value = level(dut.reg_rdata)
    dut.reg_addr.value = STATUS
    return value


async def restart_at(dut, restart):
    """write train so that the sequencer takes it on the ck100 edge that counts restart"""
    await FallingEdge(dut.ck100)
    while cycle(dut) < restart - RESTART_LEAD:
        await FallingEdge(dut.ck100)
    if cycle(dut) != restart - RESTART_LEAD:
        raise AssertionError(f"the write of train for cycle {restart} came {cycle(dut) - restart + RESTART_LEAD} "
                             f"cycles late")
    dut.reg_addr.value = CONTROL
    dut.reg_wdata.value = TRAIN_KEEP_TRACKING
    dut.reg_we.value = 1
    await FallingEdge(dut.ck100)
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS
    await RisingEdge(dut.ck100)
    await Timer(1, "ns")


async def force_lock(dut):
    """the sequencer's state set to locked between edges, which stops the training clock and
    hands the meter to the tracker as a lock does, with no lane to train on"""
    logic = dut.logic_under_test
    await FallingEdge(dut.ck100)
    logic.u_sequencer.step_q.value = LOCKED
    await RisingEdge(dut.ck100)
    await Timer(1, "ns")
    return level(logic.locked) == 1 and level(logic.training_enable) == 0


async def cycle_when_high(dut, signal, limit):
    fired = await First(RisingEdge(signal), ClockCycles(dut.ck100, limit))
    if not isinstance(fired, RisingEdge):
        return None
    await Timer(1, "ns")
    return cycle(dut)


async def cycle_when_nonzero(dut, signal, limit):
    """first cycle in which signal leaves zero, None after limit cycles"""
    end = cycle(dut) + limit
    while cycle(dut) < end:
        value = level(signal)
        if value is not None and value != 0:
            return cycle(dut)
        await First(signal.value_change, ClockCycles(dut.ck100, 1))
        await Timer(1, "ns")
    return None


@cocotb.test()
async def restart_at_every_window_phase(dut):
    """training restarted from lock at each of the 256 phases of the tracker's meter period"""
    logic = dut.logic_under_test
    settle = int(dut.SETTLE.value)
    await reset(dut)
    findings = Findings()
    delays, starts = [], []

    for phase in range(PERIOD):
        findings.expect(await force_lock(dut), f"phase {phase}: the forced lock left the training clock running")

        # the tracker's first window of the period, then a restart phase cycles after its launch
        launch = await cycle_when_high(dut, logic.u_tracker.meter_start, 2 * PERIOD)
        if launch is None:
            findings.expect(False, f"phase {phase}: the tracker started no window after the lock")
            break
        window_end = launch + 1 + TRACKER_WINDOW
        restart = launch + RESTART_LEAD + phase
        await restart_at(dut, restart)
        end_after = window_end - restart

        own = await cycle_when_high(dut, logic.u_sequencer.meter_start, DECISION_LIMIT)
        if own is None:
            findings.expect(False, f"window ending {end_after} cycles after the restart: the sequencer started "
                                   f"no window")
            continue
        findings.expect(level(dut.trim_h0) == 0, f"window ending {end_after} cycles after the restart: trim_h0 "
                                                 f"was not cleared by the restart")
        decision = await cycle_when_nonzero(dut, dut.trim_h0, DECISION_LIMIT)
        if decision is None:
            findings.expect(False, f"window ending {end_after} cycles after the restart: no offset decision")
            continue
        starts.append(own - restart)
        delays.append(decision - own)
        findings.expect(decision - own == OFFSET_WINDOW + DECISION_LATENCY,
                        f"window ending {end_after} cycles after the restart: first offset decision "
                        f"{decision - own} cycles after the sequencer's start, not {OFFSET_WINDOW + DECISION_LATENCY}")

    summary = (f"{len(delays)} restarts over the {PERIOD} phases of the tracker period, the sequencer's start "
               f"{min(starts, default=0)} to {max(starts, default=0)} cycles after the restart, the first decision "
               f"{min(delays, default=0)} to {max(delays, default=0)} cycles after it")
    record("restart_at_every_window_phase", summary, restarts=len(delays), settle=settle,
           start_after_restart=sorted(set(starts)), decision_after_start=sorted(set(delays)))
    findings.expect(len(delays) == PERIOD, f"{len(delays)} of {PERIOD} restarts reached a decision")
    findings.conclude()


async def count_edges(clock, tally):
    while True:
        await RisingEdge(clock)
        tally[0] += 1


@cocotb.test()
async def timeout_stops_meter_and_clocks(dut):
    """a time-out forced at each cycle of an offset measurement drops the meter's start, and the training,
    judgement and count clocks stop"""
    logic = dut.logic_under_test
    settle = int(dut.SETTLE.value)
    span = OFFSET_WINDOW + settle + 4
    await reset(dut)
    findings = Findings()
    causes = set()

    for delay in range(TIMEOUT_FIRST, TIMEOUT_FIRST + span):
        restart = cycle(dut) + RESTART_LEAD + 1
        await restart_at(dut, restart)
        await ClockCycles(dut.ck100, delay - 1, rising=False)
        logic.u_sequencer.timer_q.value = 0
        failed = None
        for _ in range(FAILURE_LIMIT):
            await RisingEdge(dut.ck100)
            await Timer(1, "ns")
            if level(logic.state) == FAILED:
                failed = cycle(dut)
                break
        if failed is None:
            findings.expect(False, f"time-out {delay} cycles after the restart: the state never read failed")
            continue
        causes.add(level(logic.sequencer_cause))
        findings.expect(level(logic.sequencer_cause) == OFFSET_TIMEOUT,
                        f"time-out {delay} cycles after the restart: cause {level(logic.sequencer_cause)}")

        # start and enables low a cycle after the failure, and no clock edge until the longest window is over
        await ClockCycles(dut.ck100, STOPPED_CHECK - 1)
        await Timer(1, "ns")
        levels = {"meter start": level(logic.meter_start), "training enable": level(logic.training_enable),
                  "judgement enable": level(logic.u_tracker.judge_enable)}
        for name, value in levels.items():
            findings.expect(value == 0, f"time-out {delay} cycles after the restart: {name} is {value} "
                                        f"{STOPPED_CHECK} cycles after the failure")
        judge, train = [0], [0]
        watchers = [cocotb.start_soon(count_edges(logic.u_tracker.ck_judge, judge)),
                    cocotb.start_soon(count_edges(logic.ck_train, train))]
        await ClockCycles(dut.ck100, LONGEST_WINDOW + 2)
        await Timer(1, "ns")
        for watcher in watchers:
            watcher.cancel()
        findings.expect(judge[0] == 0 and train[0] == 0,
                        f"time-out {delay} cycles after the restart: {judge[0]} judgement and {train[0]} training "
                        f"clock edges in the {LONGEST_WINDOW + 2} cycles after the failure")
        findings.expect(level(logic.u_meter.count_enable) == 0 and level(logic.meter_start) == 0,
                        f"time-out {delay} cycles after the restart: the meter's count clock still runs "
                        f"{LONGEST_WINDOW + 2 + STOPPED_CHECK} cycles after the failure")

    record("timeout_stops_meter_and_clocks",
           f"{span} time-outs, one at each cycle of an offset measurement, causes "
           + " ".join(f"0x{cause:02x}" for cause in sorted(c for c in causes if c is not None)),
           timeouts=span, causes=sorted(c for c in causes if c is not None))
    findings.conclude()


@cocotb.test()
async def bw_target_written_while_training_stopped(dut):
    """the bandwidth target sits on the training clock and still takes a write while that clock is stopped"""
    logic = dut.logic_under_test
    await reset(dut)
    findings = Findings()

    # with no lane the offset step fails at its first sampler
    state = None
    for _ in range(FAILURE_LIMIT // 64):
        await ClockCycles(dut.ck100, 64)
        await Timer(1, "ns")
        state = level(logic.state)
        if state == FAILED:
            break
    findings.expect(state == FAILED, f"training on zero input ended in state {state}, not failed")
    read_back = []
    for target, stop in zip(TARGETS, ("failed", "locked")):
        if stop == "locked":
            findings.expect(await force_lock(dut), "the forced lock left the training clock running")
        findings.expect(level(logic.training_enable) == 0, f"the training clock runs while {stop}")
        await write_register(dut, BW_TARGET, target)
        await ClockCycles(dut.ck100, 2)
        await Timer(1, "ns")
        value = await read_register(dut, BW_TARGET)
        read_back.append(value)
        findings.expect(value == target, f"bw target 0x{target:02x} written while {stop} reads back as {value}")
        findings.expect(level(logic.u_sequencer.bw_target) == target,
                        f"the sequencer sees bw target {level(logic.u_sequencer.bw_target)} after 0x{target:02x} "
                        f"was written while {stop}")
        findings.expect(level(logic.training_enable) == 0 and level(logic.state) == (FAILED if stop == "failed"
                                                                                       else LOCKED),
                        f"the write while {stop} left state {level(logic.state)} with the training clock "
                        f"enable at {level(logic.training_enable)}")

    record("bw_target_written_while_training_stopped",
           "bw target read back as " + ", ".join(f"0x{value:02x}" if value is not None else "unknown"
                                                 for value in read_back) + " after writes while failed and locked",
           read_back=read_back)
    findings.conclude()
