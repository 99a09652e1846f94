import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import behaviour  # noqa: E402

STATES = {0: "idle", 1: "offset", 2: "dc", 3: "centre", 4: "gain", 5: "bandwidth", 6: "outer check",
          7: "threshold", 8: "prbs", 9: "locked", 15: "failed"}
REASONS = {0: "none", 1: "time-out", 2: "stuck low", 3: "stuck high", 4: "no eye", 5: "too strong", 6: "errors"}
LOCKED = 9
FAILED = 15
BANDWIDTH = 5
THRESHOLD = 7
PRBS = 8
STATUS = 0x01
BW_TARGET = 0x02
REGISTERS = list(range(0x12)) + list(range(0x18, 0x20))
MIN_BLOCK = 64
MAX_BLOCK = 4096
CAPTURE = 256
BLOCK_FILE = "lane_block.hex"
HEX = np.frombuffer(b"0123456789abcdef", dtype=np.uint8)
LONGEST_TRAINING = 1 << 20
LIGHT_STEP_DB = 0.05


class LoopError(Exception):
    pass


def status_fields(value):
    return {"state": value & 0xf, "cause": (value >> 4) & 0xff, "locked": bool(value >> 12 & 1),
            "word_valid": bool(value >> 13 & 1), "signal_lost": bool(value >> 14 & 1),
            "tracking_lost": bool(value >> 15 & 1)}


def describe_cause(cause):
    if cause == 0:
        return "no cause"
    return f"{STATES.get(cause >> 4, cause >> 4)}: {REASONS.get(cause & 0xf, cause & 0xf)}"


def unknown_bits(value):
    text = str(value)
    return sum(1 for bit in text if bit not in "01")


def read_unsigned(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise LoopError(f"{name} holds unknown bits: {value}")
    return value.to_unsigned()


class Findings:
    """misses of a case, gathered so that one run reports all of them"""

    def __init__(self):
        self.misses = []

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)

    def conclude(self):
        if self.misses:
            shown = self.misses[:8]
            more = len(self.misses) - len(shown)
            raise AssertionError("; ".join(shown) + (f"; and {more} more" if more else ""))


async def write_register(dut, address, value):
    """one write through the register port, between falling edges of ck100"""
    await FallingEdge(dut.ck100)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.ck100)
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS
    await Timer(1, "ns")


class ClosedLoop:
    """the logic under test with the behavioural lane in its loop"""

    def __init__(self, dut, lane, stop="locked", track_words=0, max_words=LONGEST_TRAINING, events=(),
                 bw_target=None):
        if stop not in ("locked", "bandwidth", "failure"):
            raise ValueError(f"unknown stop {stop}")
        self.dut = dut
        self.lane = lane
        self.stop = stop
        self.track_words = track_words
        self.max_words = max_words
        self.events = list(events)
        self.bw_target = bw_target
        self.done = Event()
        self.vector = None
        self.length = MIN_BLOCK
        self.trace = []
        self.status = status_fields(0)
        self.states = []
        self.lock_cycle = None
        self.lock_word = None
        self.timed_out = False
        self.unknown_outputs = 0
        self.register_busy = False
        self.captured = []
        self.captured_words = 0
        self.refills = 0
        self.valid_seen = 0
        self.block_file = None
        self.light_steps = []
        self.first_light = lane.light
        self.block_end = 0

    # stimulus

    async def reset(self, hold_ps=21300):
        # the release falls between points of the 2.5 ns clock grid, so it never races a first edge
        dut = self.dut
        dut.reg_addr.value = STATUS
        dut.rst_n.value = 0
        await Timer(hold_ps, "ps")
        dut.clocks_on.value = 1
        self.unknown_outputs += unknown_bits(dut.outputs.value)
        dut.rst_n.value = 1
        await Timer(1, "ns")

    async def write_register(self, address, value):
        self.register_busy = True
        await write_register(self.dut, address, value)
        self.register_busy = False

    async def read_registers(self):
        # read data follows the address by one ck100 edge
        dut = self.dut
        self.register_busy = True
        values = {}
        for address in REGISTERS:
            await FallingEdge(dut.ck100)
            dut.reg_addr.value = address
            await RisingEdge(dut.ck100)
            await Timer(1, "ns")
            value = dut.reg_rdata.value
            values[address] = value.to_unsigned() if value.is_resolvable else None
        await FallingEdge(dut.ck100)
        dut.reg_addr.value = STATUS
        await RisingEdge(dut.ck100)
        await Timer(1, "ns")
        self.register_busy = False
        return values

    # model side

    async def serve(self):
        while True:
            await self.dut.request.value_change
            self.refill()

    def refill(self):
        dut = self.dut
        self.refills += 1
        self.unknown_outputs += unknown_bits(dut.outputs.value)
        if str(dut.word_valid.value) == "1":
            self.valid_seen += 1
        vector = read_unsigned(dut.codes, "codes")
        first = int(dut.fetched.value)
        cycle = first // behaviour.WORD_CYCLES
        codes = behaviour.unpack_codes(vector)

        if vector != self.vector:
            used = int(dut.index.value)
            if self.vector is not None:
                self.length = int(np.clip(2 * used, MIN_BLOCK, MAX_BLOCK))
            self.vector = vector
            self.trace.append((cycle, vector))
        else:
            self.length = min(2 * self.length, MAX_BLOCK)

        if not self.register_busy:
            self.check_status(cycle, first, codes)

        entries = self.lane_block(codes, first, self.length)
        self.block_end = first + self.length
        digits = (entries[:, None] >> np.array([16, 12, 8, 4, 0])) & 0xf
        text = np.concatenate((HEX[digits], np.full((len(entries), 1), ord("\n"), dtype=np.uint8)), axis=1)
        if self.block_file is None:
            self.block_file = open(BLOCK_FILE, "wb")
        self.block_file.seek(0)
        self.block_file.write(text.tobytes())
        self.block_file.truncate()
        self.block_file.flush()
        dut.block_codes.value = vector
        dut.length.value = self.length
        dut.loaded.value = 1 - int(dut.loaded.value)

    def lane_block(self, codes, first, length):
        """the lane's block, split where the light level steps inside it"""
        # a block is cut short whenever a code changes, so the light is looked up from the whole
        # schedule at every block rather than consumed as blocks are made
        end = first + length
        self.lane.light = self.first_light
        for step, light in self.light_steps:
            if step > first:
                break
            self.lane.light = light
        parts = []
        start = first
        for step, light in self.light_steps:
            if first < step < end:
                parts.append(self.lane.block(codes, start, step - start))
                start = step
                self.lane.light = light
        parts.append(self.lane.block(codes, start, end - start))
        return np.concatenate(parts)

    def check_status(self, cycle, first, codes):
        value = self.dut.reg_rdata.value
        if not value.is_resolvable:
            self.unknown_outputs += unknown_bits(value)
            return
        self.status = status_fields(value.to_unsigned())
        state = self.status["state"]
        if not self.states or self.states[-1][1] != state:
            if all(state != seen for _, seen in self.states):
                self.change_stream(first, [event for event in self.events if event.get("state") == state])
            self.states.append((cycle, state))

        if state == LOCKED and self.lock_cycle is None:
            self.lock_cycle = cycle
            self.lock_word = cycle
            if self.lane.sampling == "frozen":
                self.lane.freeze(codes)
            self.lane.start_schedule(cycle)
            self.change_stream(first, [event for event in self.events if "state" not in event])
            if self.stop == "locked" and self.track_words > 0:
                self.dut.capture_on.value = 1

        if state == FAILED:
            self.done.set()
        elif self.stop == "bandwidth" and state in (THRESHOLD, THRESHOLD + 1, LOCKED):
            self.done.set()
        elif self.stop == "locked" and state == LOCKED and self.track_words == 0:
            self.done.set()
        if cycle >= self.max_words:
            self.timed_out = True
            self.done.set()

    def change_stream(self, first, events):
        """events in words after lock, or from the first block after their state is first seen"""
        for event in events:
            bit = first * behaviour.CYCLE_BITS + 32 * event.get("words_after_lock", 0)
            pattern = behaviour.pattern_from_spec(event["pattern"]) if "pattern" in event else None
            self.lane.stream.change(bit, pattern=pattern, light=event.get("light"), flip=event.get("flip", False))
            if "oma" in event:
                self.change_light(first + behaviour.WORD_CYCLES * event.get("words_after_lock", 0), event)

    def light_after(self, words, oma):
        """a step of the light at least words from now, past every block already computed; returns its word"""
        cycle = max(int(self.dut.fetched.value) + behaviour.WORD_CYCLES * words, self.block_end)
        self.change_light(cycle, {"oma": oma})
        return cycle // behaviour.WORD_CYCLES

    def change_light(self, cycle, event):
        """a step of the OMA, or a ramp to it in steps of LIGHT_STEP_DB, at the same extinction ratio"""
        if event["oma"] <= 0:
            raise LoopError("a light level needs a positive OMA; a dark input is light off")
        origin = self.light_steps[-1][1] if self.light_steps else self.first_light
        ramp = behaviour.WORD_CYCLES * int(event.get("ramp_words", 0))
        steps = max(1, int(np.ceil(abs(10 * np.log10(event["oma"] / origin.oma)) / LIGHT_STEP_DB))) if ramp else 1
        for number in range(1, steps + 1):
            oma = origin.oma * (event["oma"] / origin.oma) ** (number / steps)
            at = cycle + (ramp * number) // steps if ramp else cycle
            self.light_steps.append((at, behaviour.Light(oma, origin.extinction_db, origin.dark_a)))
        self.light_steps.sort(key=lambda step: step[0])

    async def capture(self):
        while True:
            await self.dut.capture_full.value_change
            first = int(self.dut.capture_first.value)
            text = "".join(str(self.dut.captured[k].value)[::-1] for k in range(CAPTURE))
            bits = np.frombuffer(text.encode(), dtype=np.uint8).reshape(CAPTURE, 33)
            self.captured.append((first, bits))
            self.captured_words += CAPTURE
            if self.captured_words >= self.track_words:
                self.done.set()

    # results

    def received(self):
        if not self.captured:
            return None
        cycles = np.concatenate([first + np.arange(CAPTURE) for first, _ in self.captured])
        bits = np.concatenate([group for _, group in self.captured])
        unknown = (bits != ord("0")) & (bits != ord("1"))
        return {"cycle": cycles, "valid": bits[:, 32] == ord("1"), "bits": (bits[:, :32] == ord("1")).astype(int),
                "unknown": unknown[:, :32] | unknown[:, 32:33]}

    def word_errors(self):
        """errors of each captured word against the data sent, at the latency that fits best"""
        words = self.received()
        if words is None:
            return None
        errors, latency = behaviour.word_errors(self.lane.stream, words["cycle"], words["valid"], words["bits"],
                                                words["unknown"])
        return {"cycle": words["cycle"], "valid": words["valid"], "errors": errors, "latency_bits": latency}

    async def finish(self):
        registers = await self.read_registers()
        self.unknown_outputs += unknown_bits(self.dut.outputs.value)
        vector = read_unsigned(self.dut.codes, "codes")
        codes = behaviour.unpack_codes(vector)
        status = status_fields(registers[STATUS]) if registers[STATUS] is not None else self.status
        errors = self.word_errors()
        bits = errors_total = 0
        if errors is not None:
            bits = 32 * int(np.count_nonzero(errors["valid"]))
            errors_total = int(errors["errors"][errors["valid"]].sum())
        trace = {name: [] for name, _ in behaviour.CODE_FIELDS}
        trace["cycle"] = []
        for cycle, traced in self.trace:
            trace["cycle"].append(int(cycle))
            for name, value in behaviour.unpack_codes(traced).items():
                trace[name].append(int(value))
        return {
            "state": status["state"], "state_name": STATES.get(status["state"], str(status["state"])),
            "cause": status["cause"], "cause_text": describe_cause(status["cause"]),
            "locked": status["locked"], "word_valid": bool(int(self.dut.word_valid.value)) if
            self.dut.word_valid.value.is_resolvable else None,
            "codes": codes, "registers": {f"0x{address:02x}": value for address, value in registers.items()},
            "cycles": int(self.dut.ck100_cycles.value), "timed_out": self.timed_out,
            "lock_cycle": self.lock_cycle, "states": [[int(c), int(s)] for c, s in self.states],
            "trace": trace, "bits": bits, "errors": errors_total,
            "instants_s": [float(t) for t in self.lane.instants(codes)],
            "unknown_outputs": self.unknown_outputs, "refills": self.refills, "valid_seen": self.valid_seen,
        }, errors


async def run(dut, lane, **options):
    loop = ClosedLoop(dut, lane, **options)
    cocotb.start_soon(loop.serve())
    cocotb.start_soon(loop.capture())
    await loop.reset()
    if loop.bw_target is not None:
        await loop.write_register(BW_TARGET, int(loop.bw_target))
    await loop.done.wait()
    result, errors = await loop.finish()
    return loop, result, errors


def lane_from_job(job):
    params = behaviour.load_parameters(job["params"])
    schedule = None
    if job.get("schedule"):
        schedule = behaviour.Schedule([(word, behaviour.load_parameters(path)) for word, path in job["schedule"]])
    light = behaviour.light_from_spec(job.get("light", {"oma": 40e-6}))
    stream = behaviour.stream_from_spec(job.get("source", {"pattern": "prbs7"}))
    return behaviour.Lane(params, light, stream, seed=job.get("seed", 1), sampling=job.get("sampling", "centre"),
                          schedule=schedule)


@cocotb.test()
async def train_job(dut):
    """one training run described by the job file in SINDUO_JOB"""
    path = os.environ.get("SINDUO_JOB")
    if not path:
        raise LoopError("SINDUO_JOB names no job file")
    with open(path) as handle:
        job = json.load(handle)
    lane = lane_from_job(job)
    _, result, _ = await run(dut, lane, stop=job.get("stop", "locked"), track_words=job.get("track_words", 0),
                             max_words=job.get("max_words", LONGEST_TRAINING), events=job.get("events", ()),
                             bw_target=job.get("bw_target"))
    with open(job["result"], "w") as handle:
        json.dump(result, handle)
