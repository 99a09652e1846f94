import copy
import json
import math

import numpy as np

import prbs
from link import cursors
from measure import MeasureError

CODE_FIELDS = ([("idac", 7), ("bw", 3), ("vga", 2), ("mute", 1), ("thh", 7), ("thl", 7), ("thm", 8)]
               + [(f"trim_h{k}", 5) for k in range(4)] + [(f"trim_l{k}", 5) for k in range(4)]
               + [("trim_m", 5)])
CODE_BITS = sum(width for _, width in CODE_FIELDS)
SAMPLERS = ["h0", "h1", "h2", "h3", "l0", "l1", "l2", "l3", "m"]
CYCLE_BITS = 16
WORD_CYCLES = 2
PRBS7_PERIOD = 127
DERIVATIVE_STEP = 1e-12
NOISE_TABLE = 1 << 20
CENTRE_STEP = 2e-12
ALIGN_WORDS = 128
ALIGN_SPAN = 4096


class ParameterError(MeasureError):
    pass


# parameter set

def _need(tree, path):
    node = tree
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"parameter set lacks {'.'.join(path)}")
        node = node[key]
    return node


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} is not finite")
    return number


def check_parameters(params):
    if not isinstance(params, dict) or params.get("format") != 1:
        raise ParameterError("parameter set is not format 1")
    if not _finite(_need(params, ["ui_s"]), "ui_s") > 0:
        raise ParameterError("ui_s must be positive")

    afe = _need(params, ["afe"])
    for name in ["offset_v", "swing_v", "idac_lsb_a", "idac_fixed_a", "mute_v"]:
        _finite(_need(afe, [name]), f"afe.{name}")
    if not afe["swing_v"] > 0 or not afe["idac_lsb_a"] > 0:
        raise ParameterError("afe.swing_v and afe.idac_lsb_a must be positive")
    for code, transfer in (afe.get("transfer") or {}).items():
        check_transfer(code, transfer)
    check_level_table(afe)
    for bw in range(8):
        for vga in range(4):
            key = f"{bw},{vga}"
            response = _need(afe, ["pulse", key])
            _finite(_need(response, ["t0_s"]), f"pulse {key} t0_s")
            if not _finite(_need(response, ["dt_s"]), f"pulse {key} dt_s") > 0:
                raise ParameterError(f"pulse {key} has no positive dt_s")
            values = np.asarray(_need(response, ["v_per_a"]), dtype=float)
            if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
                raise ParameterError(f"pulse {key} is not a finite waveform")
            for table in ["ohms_dc", "bandwidth_hz", "noise_v_rms"]:
                _finite(_need(afe, [table, key]), f"afe.{table}[{key}]")

    for name in ["high", "low", "monitor"]:
        for field in ["offset_v", "lsb_v"]:
            _finite(_need(params, ["thresholds", name, field]), f"thresholds.{name}.{field}")
    for name in SAMPLERS:
        _finite(_need(params, ["samplers", "offset_v", name]), f"samplers.offset_v.{name}")
    trims = _need(params, ["samplers", "trim_v"])
    if not isinstance(trims, list) or len(trims) != 32:
        raise ParameterError("samplers.trim_v must hold 32 trip-point shifts")
    for value in trims:
        _finite(value, "samplers.trim_v")
    _finite(_need(params, ["samplers", "noise_v_rms"]), "samplers.noise_v_rms")

    for name in ["phase_s", "delay_s"]:
        values = _need(params, ["clock", name])
        if not isinstance(values, list) or len(values) != 4:
            raise ParameterError(f"clock.{name} must hold one value a channel")
        for value in values:
            _finite(value, f"clock.{name}")
    _finite(_need(params, ["clock", "jitter_s_rms"]), "clock.jitter_s_rms")
    return params


def check_transfer(code, transfer):
    """a dc transfer: net input currents rising through zero and an output that moves one way"""
    try:
        bw, vga = (int(part) for part in code.split(","))
        net = np.asarray(transfer["net_a"], dtype=float)
        out = np.asarray(transfer["v"], dtype=float)
    except (AttributeError, KeyError, TypeError, ValueError):
        raise ParameterError(f"dc transfer {code!r} is garbled") from None
    if not (0 <= bw < 8 and 0 <= vga < 4):
        raise ParameterError(f"dc transfer at {code} names no code")
    if net.ndim != 1 or net.shape != out.shape or len(net) < 5 or not np.all(np.isfinite(net + out)):
        raise ParameterError(f"dc transfer at {code} needs five finite points or more")
    if np.any(np.diff(net) <= 0) or not net[0] < 0 < net[-1]:
        raise ParameterError(f"dc transfer at {code} must rise in current through the balance")
    steps = np.diff(out)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ParameterError(f"dc transfer at {code} is not monotonic")


def check_level_table(afe):
    """a level table and a dc transfer never come together

    The table is fitted against the linear response, so it already holds the front end's
    compression, and the transfer would apply that compression a second time.
    """
    if afe.get("history") and afe.get("transfer"):
        raise ParameterError("the parameter set holds both a level table and a dc transfer, "
                             "which would count the front end's compression twice")


def load_parameters(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return check_parameters(params)


def with_offset(params, volts):
    """the set with every linear output moved by volts, ahead of the front end's law"""
    shifted = copy.deepcopy(params)
    afe = shifted["afe"]
    transfers = afe.get("transfer") or {}
    for code, transfer in transfers.items():
        # the law's input axis is offset plus transimpedance times net current, so the net current moves back
        transfer["net_a"] = [net - volts / afe["ohms_dc"][code] for net in transfer["net_a"]]
    afe["offset_v"] += volts
    for code in afe.get("offset_by_code_v", {}):
        afe["offset_by_code_v"][code] += volts
    return shifted


def dark_side(params, bw=4, vga=1):
    """sign of the output move when light falls"""
    return -math.copysign(1.0, params["afe"]["ohms_dc"][f"{bw},{vga}"])


# codes

def pack_codes(codes):
    vector, shift = 0, 0
    for name, width in CODE_FIELDS:
        vector |= (int(codes[name]) & ((1 << width) - 1)) << shift
        shift += width
    return vector


def unpack_codes(vector):
    codes, shift = {}, 0
    for name, width in CODE_FIELDS:
        codes[name] = (vector >> shift) & ((1 << width) - 1)
        shift += width
    return codes


def monitor_code(thm):
    magnitude = thm & 0x7f
    return -magnitude if thm & 0x80 else magnitude


def trim_code(step):
    if not -15 <= step <= 15:
        raise ValueError(f"trim step {step} outside -15..15")
    return step if step >= 0 else 16 | -step


# light at the far end

def light_levels(oma, extinction_db=10.0):
    ratio = 10 ** (extinction_db / 10)
    return oma / (ratio - 1), oma * ratio / (ratio - 1)


class Light:
    def __init__(self, oma, extinction_db=10.0, dark_a=0.0):
        if oma < 0 or dark_a < 0:
            raise ValueError("OMA and dark current must not be negative")
        self.oma = oma
        self.extinction_db = extinction_db
        self.dark_a = dark_a
        self.zero, self.one = light_levels(oma, extinction_db) if oma > 0 else (0.0, 0.0)


def idac_current(params, code):
    """current taken from the TIA input"""
    return params["afe"]["idac_lsb_a"] * code - params["afe"]["idac_fixed_a"]


# bit source

class Prbs7:
    period = PRBS7_PERIOD

    def __init__(self, phase=0):
        self.table = prbs.prbs7(PRBS7_PERIOD)
        self.phase = phase

    def bits(self, index):
        return self.table[(index + self.phase) % self.period]


class Word:
    period = 32

    def __init__(self, word, offset=0):
        self.table = np.array([(word >> k) & 1 for k in range(32)])
        self.phase = offset

    def bits(self, index):
        return self.table[(index + self.phase) % self.period]


class Constant:
    period = 1

    def __init__(self, value=0):
        self.table = np.array([value & 1])
        self.phase = 0

    def bits(self, index):
        return np.full(np.shape(index), self.table[0])


def _running_parity(pattern, index):
    """xor of the pattern's bits from its origin up to and including index"""
    table = getattr(pattern, "parity_table", None)
    if table is None:
        table = np.cumsum(np.tile(pattern.table, 2)) % 2
        pattern.parity_table = table
    return table[(np.asarray(index) + pattern.phase) % len(table)]


class Stream:
    """data sent by the far end, precoded there, as functions of the absolute bit index"""

    def __init__(self, pattern=None, precoder=0):
        self.segments = [(0, pattern if pattern is not None else Prbs7(), True)]
        self.precoder = precoder
        self.flips = []

    def change(self, bit, pattern=None, light=None, flip=False):
        """from bit on, send another pattern, turn the light off or on, or flip one data bit"""
        _, last_pattern, last_light = self.segments[-1]
        if bit < self.segments[-1][0]:
            raise ValueError("stream changes must come in order")
        if pattern is not None or light is not None:
            self.segments.append((bit, pattern or last_pattern, last_light if light is None else light))
        if flip:
            self.flips.append(bit)

    def _segment_of(self, index):
        starts = np.array([segment[0] for segment in self.segments])
        return np.searchsorted(starts, index, side="right") - 1

    def data(self, index):
        index = np.asarray(index)
        which = self._segment_of(index)
        bits = np.zeros(index.shape, dtype=int)
        for number, (_, pattern, _) in enumerate(self.segments):
            inside = which == number
            bits[inside] = pattern.bits(index[inside])
        for bit in self.flips:
            bits[index == bit] ^= 1
        return bits

    def lit(self, index):
        which = self._segment_of(np.asarray(index))
        return np.array([segment[2] for segment in self.segments])[which]

    def precoded(self, index):
        """p[i] = x[i] xor p[i-1], from the precoder state before bit 0"""
        index = np.asarray(index)
        which = self._segment_of(index)
        state = self.precoder
        start_state = []
        for number, (start, pattern, _) in enumerate(self.segments):
            start_state.append(state)
            if number + 1 < len(self.segments):
                end = self.segments[number + 1][0] - 1
                state ^= int(_running_parity(pattern, end) ^ _running_parity(pattern, start - 1))
        bits = np.zeros(index.shape, dtype=int)
        for number, (start, pattern, _) in enumerate(self.segments):
            inside = which == number
            bits[inside] = (start_state[number] ^ _running_parity(pattern, index[inside])
                            ^ _running_parity(pattern, start - 1))
        for bit in self.flips:
            bits[index >= bit] ^= 1
        return bits


def pattern_from_spec(spec):
    kind = spec.get("pattern", "prbs7")
    if kind == "prbs7":
        return Prbs7(spec.get("phase", 0))
    if kind == "word":
        return Word(int(spec["word"]), spec.get("offset", 0))
    if kind == "constant":
        return Constant(spec.get("value", 0))
    raise ValueError(f"unknown bit pattern {kind}")


def stream_from_spec(spec):
    return Stream(pattern_from_spec(spec), spec.get("precoder", 0))


def light_from_spec(spec):
    return Light(spec.get("oma", 40e-6), spec.get("extinction_db", 10.0), spec.get("dark_a", 0.0))


# front end

_pulse_arrays = {}


def pulse(params, bw, vga):
    response = params["afe"]["pulse"][f"{bw},{vga}"]
    key = id(response["v_per_a"])
    if key not in _pulse_arrays or _pulse_arrays[key][0] is not response["v_per_a"]:
        if len(_pulse_arrays) > 256:
            _pulse_arrays.clear()
        values = np.asarray(response["v_per_a"], dtype=float)
        t = response["t0_s"] + response["dt_s"] * np.arange(len(values))
        _pulse_arrays[key] = (response["v_per_a"], t, values)
    return _pulse_arrays[key][1:]


def eye_centre(params, bw, vga):
    """instant after the start of a bit where the duobinary eye of precoded PRBS7 is widest

    The rule is that of link.best_phase, the middle of the run of instants whose eye is
    above 0.7 of the best, with every instant of the scan evaluated in one product.
    """
    t, values = pulse(params, bw, vga)
    ui = params["ui_s"]
    sign = math.copysign(1.0, values[int(np.argmax(np.abs(values)))])
    top = np.flatnonzero(sign * values >= 0.95 * np.max(sign * values))
    peak = (t[top[0]] + t[top[-1]]) / 2
    # one duobinary eye lies within a UI of half a UI before the peak
    start = max(peak - 1.5 * ui, t[0])
    stop = min(peak + 0.5 * ui, t[-1])
    phases = start + CENTRE_STEP * np.arange(int(math.floor((stop - start) / CENTRE_STEP + 1e-9)) + 1)

    bits = prbs.precode(prbs.prbs7(PRBS7_PERIOD))
    levels = prbs.duobinary(bits, state=bits[-1])
    ks, taps = cursors(t, sign * values, ui, phases[:, None],
                       (math.floor((t[0] - stop) / ui), math.ceil((t[-1] - start) / ui)))
    shifted = np.array([np.roll(bits, k) for k in ks])
    samples = taps @ shifted
    upper = samples[:, levels == 2].min(axis=1) - samples[:, levels == 1].max(axis=1)
    lower = samples[:, levels == 1].min(axis=1) - samples[:, levels == 0].max(axis=1)
    heights = np.minimum(upper, lower)

    # a closed eye still gets an instant, the least closed one, as the host's clock
    # recovery would still lock to the edges, so the logic can see it and stop with its cause
    best = int(np.argmax(heights))
    if not heights[best] > 0:
        return float(phases[best])
    inside = heights > 0.7 * heights[best]
    first = last = best
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(phases) - 1 and inside[last + 1]:
        last += 1
    return (phases[first] + phases[last]) / 2


def second_postcursor_fraction(params, bw, vga, instant):
    """h2 over the duobinary level spacing (h0 + h1) / 2"""
    t, values = pulse(params, bw, vga)
    _, (h0, h1, h2) = cursors(t, values, params["ui_s"], instant, (0, 2))
    return 2 * h2 / (h0 + h1)


def soft_limit(v, swing):
    return swing * np.tanh(v / swing)


def monotone_cubic(x, y, at):
    """value and slope of the shape-preserving (Fritsch-Carlson) cubic through the points, linear beyond"""
    h, secant = np.diff(x), np.diff(y) / np.diff(x)
    slope = np.concatenate([[secant[0]], np.zeros(len(x) - 2), [secant[-1]]])
    same = secant[:-1] * secant[1:] > 0
    left, right = 2 * h[1:] + h[:-1], h[1:] + 2 * h[:-1]
    inner = np.zeros(len(x) - 2)
    inner[same] = (left[same] + right[same]) / (left[same] / secant[:-1][same] + right[same] / secant[1:][same])
    slope[1:-1] = inner
    at = np.asarray(at, dtype=float)
    k = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
    s = np.clip((at - x[k]) / h[k], 0.0, 1.0)
    value = ((2 * s ** 3 - 3 * s ** 2 + 1) * y[k] + (s ** 3 - 2 * s ** 2 + s) * h[k] * slope[k]
             + (-2 * s ** 3 + 3 * s ** 2) * y[k + 1] + (s ** 3 - s ** 2) * h[k] * slope[k + 1])
    gradient = ((6 * s ** 2 - 6 * s) * y[k] / h[k] + (3 * s ** 2 - 4 * s + 1) * slope[k]
                + (-6 * s ** 2 + 6 * s) * y[k + 1] / h[k] + (3 * s ** 2 - 2 * s) * slope[k + 1])
    beyond = (at - x[k]) - s * h[k]
    return value + gradient * beyond, gradient


def serving_transfer(transfers, bw, vga):
    """the measured transfer that serves a code: its own, else the nearest gain code's, then the nearest bw"""
    def distance(code):
        other_bw, other_vga = (int(part) for part in code.split(","))
        return abs(other_vga - vga), abs(other_bw - bw), code
    return min(transfers, key=distance)


def transfer_law(params, bw, vga):
    """linear output and sampler input of the front end at a code, from the measured dc transfers

    The front end limits ahead of the VGA, so one transfer serves every bw code of its gain
    code, and another gain code's law is the same curve scaled by the ratio of the two
    gains' transimpedance at the transfer's bw. At ff, scaled from bw 3 and vga 2, it came
    within 5 mV of the own transfers of bw 0, 4 and 7 and within 1.5 mV of vga 0 and 1 over
    30 uA either way, and within 12 mV of vga 3, whose outer levels reach 240 mV. At tt with
    the VGA on its constant-gm bias bw 3 still served bw 4 within 0.6 mV at vga 1, but the
    scaling from vga 1 missed vga 0 by 5.5 mV and vga 2 and 3 by 98 and 363 mV, so the
    parameter set carries a transfer at every gain code. None where no transfer is measured.
    """
    afe = params["afe"]
    transfers = afe.get("transfer")
    if not transfers:
        return None
    source = serving_transfer(transfers, bw, vga)
    source_bw = source.split(",")[0]
    scale = afe["ohms_dc"][f"{source_bw},{vga}"] / afe["ohms_dc"][source]
    offsets = afe.get("offset_by_code_v", {})
    offset = offsets[source] if source in offsets else afe["offset_v"]
    net = np.asarray(transfers[source]["net_a"], dtype=float)
    out = np.asarray(transfers[source]["v"], dtype=float)
    linear = offset + afe["ohms_dc"][source] * net
    order = np.argsort(linear)
    return scale * linear[order], scale * out[order]


def front_end_output(params, codes, linear):
    """sampler input from the linear output, through the measured dc transfer or else the soft limit"""
    law = transfer_law(params, codes["bw"], codes["vga"])
    if law is None:
        return soft_limit(np.asarray(linear, dtype=float), params["afe"]["swing_v"])
    return monotone_cubic(*law, linear)[0]


def threshold_level(params, dac, code):
    transfer = params["thresholds"][dac]
    return transfer["offset_v"] + transfer["lsb_v"] * code


def trip_point(params, sampler, level, trim):
    samplers = params["samplers"]
    return level + samplers["offset_v"][sampler] + samplers["trim_v"][trim]


def cancelling_trims(params, margin_v=0.0):
    """trim steps that the offset step finds on the muted input with every threshold code at 0

    The search keeps the lowest step whose trip point is not below the input. A trip point
    within margin_v of the input can fall either way, so the range then holds both steps.
    """
    mute = params["afe"]["mute_v"]
    dacs = {"h": "high", "l": "low", "m": "monitor"}
    steps = {}
    for sampler in SAMPLERS:
        level = threshold_level(params, dacs[sampler[0]], 0)
        trips = [trip_point(params, sampler, level, trim_code(step)) for step in range(-15, 16)]

        def lowest(bound):
            return next((step for step, trip in zip(range(-15, 16), trips) if trip >= bound), 15)

        steps[sampler] = range(lowest(mute - margin_v), lowest(mute + margin_v) + 1)
    return steps


def trip_points(params, codes):
    high = threshold_level(params, "high", codes["thh"])
    low = threshold_level(params, "low", codes["thl"])
    monitor = threshold_level(params, "monitor", monitor_code(codes["thm"]))
    return (np.array([trip_point(params, f"h{k}", high, codes[f"trim_h{k}"]) for k in range(4)]),
            np.array([trip_point(params, f"l{k}", low, codes[f"trim_l{k}"]) for k in range(4)]),
            trip_point(params, "m", monitor, codes["trim_m"]))


def dc_level(params, light, codes):
    """output with no photocurrent pulse, from the offset, dark current and idac"""
    code = f"{codes['bw']},{codes['vga']}"
    z = params["afe"]["ohms_dc"][code]
    offset = params["afe"].get("offset_by_code_v", {}).get(code, params["afe"]["offset_v"])
    return offset + z * (light.dark_a - idac_current(params, codes["idac"]))


def history_correction(params, codes, precoded_now, precoded_1, precoded_2):
    history = params["afe"].get("history")
    if not history or history["bw"] != codes["bw"] or history["vga"] != codes["vga"]:
        return 0.0
    table = np.array([history["v"][f"{a}{b}{c}"] for a in (0, 1) for b in (0, 1) for c in (0, 1)])
    return table[4 * precoded_now + 2 * precoded_1 + precoded_2]


def eye_levels(params, light, codes, instants):
    """noiseless bottom, middle and top sample ranges of precoded PRBS7 for each channel"""
    stream = Stream(Prbs7())
    first, count = 4 * PRBS7_PERIOD, 8 * PRBS7_PERIOD
    v = sample_voltages(params, light, codes, stream, first, count, instants, np.zeros(count))
    index = np.arange(first, first + count)
    level = stream.precoded(index) + stream.precoded(index - 1)
    result = []
    for channel in range(4):
        mine = index % 4 == channel
        groups = [v[mine & (level == n)] for n in (0, 1, 2)]
        if float(np.mean(groups[2])) < float(np.mean(groups[0])):
            groups = groups[::-1]
        result.append({"bottom": (groups[0].min(), groups[0].max()),
                       "middle": (groups[1].min(), groups[1].max()),
                       "top": (groups[2].min(), groups[2].max())})
    return result


def level_medians(params, light, codes, instants, channel=0, previous=None):
    """medians of the noiseless bottom, middle and top samples of precoded PRBS7 on one channel,
    or of those after a decoded bit equal to previous (1 after the middle level)"""
    stream = Stream(Prbs7())
    first, count = 4 * PRBS7_PERIOD, 8 * PRBS7_PERIOD
    v = sample_voltages(params, light, codes, stream, first, count, instants, np.zeros(count))
    index = np.arange(first, first + count)
    level = stream.precoded(index) + stream.precoded(index - 1)
    earlier = stream.precoded(index - 1) + stream.precoded(index - 2)
    keep = index % 4 == channel
    if previous is not None:
        keep &= (earlier == 1) == bool(previous)
    medians = [float(np.median(v[keep & (level == n)])) for n in (0, 1, 2)]
    if medians[2] < medians[0]:
        medians = medians[::-1]
    return dict(zip(("bottom", "middle", "top"), medians))


def photocurrent(light, stream, first_bit, count):
    """per-bit photocurrent and precoded bits from first_bit on"""
    index = np.arange(first_bit, first_bit + count)
    precoded = stream.precoded(index)
    return np.where(stream.lit(index), light.zero + light.oma * precoded, 0.0), precoded


_weights = {}


def channel_weights(params, bw, vga, instants):
    """cursor taps of the four channels arranged for rows of four bits

    bit 4n + k - j sits in row n + s, column q, where k - j = 4s + q
    """
    key = (id(params), bw, vga, tuple(float(t) for t in instants))
    if key in _weights and _weights[key][0] is params:
        return _weights[key][1]
    t, values = pulse(params, bw, vga)
    ui = params["ui_s"]
    instants = np.asarray(instants, dtype=float)[:, None]

    # every cursor that some channel finds inside the response
    first = math.ceil((t[0] - instants.max()) / ui)
    last = math.floor((t[-1] - instants.min()) / ui)
    _, taps = cursors(t, values, ui, instants, (first, last))
    _, late = cursors(t, values, ui, instants + DERIVATIVE_STEP, (first, last))
    _, early = cursors(t, values, ui, instants - DERIVATIVE_STEP, (first, last))
    slopes = (late - early) / (2 * DERIVATIVE_STEP)

    shifts = list(range((-last) // 4, (3 - first) // 4 + 1))
    weights = np.zeros((len(shifts), 4, 4))
    weight_slopes = np.zeros((len(shifts), 4, 4))
    channel = np.arange(4)
    for number, s in enumerate(shifts):
        for q in range(4):
            j = channel - 4 * s - q
            inside = (j >= first) & (j <= last)
            weights[number, q, inside] = taps[channel[inside], j[inside] - first]
            weight_slopes[number, q, inside] = slopes[channel[inside], j[inside] - first]
    if len(_weights) > 64:
        _weights.clear()
    _weights[key] = (params, (first, last, shifts, weights, weight_slopes))
    return _weights[key][1]


def sample_voltages(params, light, codes, stream, first_bit, count, instants, jitter):
    """sampler input of count bits from first_bit on (a multiple of 4) before noise, bit i sampled
    at instants[i % 4] after its own start and moved by jitter[i] seconds"""
    if first_bit % 4 or count % 4:
        raise ValueError("blocks start and end on a channel 0 bit")
    if codes["mute"]:
        return np.full(count, params["afe"]["mute_v"])
    first, last, shifts, weights, weight_slopes = channel_weights(params, codes["bw"], codes["vga"], instants)

    # bits in rows of four, so channel k of row n is bit first_bit + 4n + k
    behind = -((-last) // 4) + 1
    ahead = -((first - 3) // 4) + 1
    base = first_bit - 4 * behind
    rows = count // 4
    current, precoded = photocurrent(light, stream, base, 4 * (rows + behind + ahead))
    grid = current.reshape(-1, 4)
    signal = np.zeros((rows, 4))
    slope = np.zeros((rows, 4))
    for s, weight, weight_slope in zip(shifts, weights, weight_slopes):
        window = grid[behind + s:behind + s + rows]
        signal += window @ weight
        slope += window @ weight_slope

    linear = (signal + np.reshape(jitter, (rows, 4)) * slope).ravel()
    linear += dc_level(params, light, codes)
    if params["afe"].get("history"):
        at = 4 * behind + np.arange(count)
        lit = current[at] != 0
        linear += np.where(lit, history_correction(params, codes, precoded[at], precoded[at - 1],
                                                   precoded[at - 2]), 0.0)
    return front_end_output(params, codes, linear)


# parameter schedule

def _blend(a, b, fraction):
    if isinstance(a, dict):
        if set(a) == {"t0_s", "dt_s", "v_per_a"}:
            t = a["t0_s"] + a["dt_s"] * np.arange(len(a["v_per_a"]))
            tb = b["t0_s"] + b["dt_s"] * np.arange(len(b["v_per_a"]))
            other = np.interp(t, tb, np.asarray(b["v_per_a"], dtype=float), left=0.0, right=0.0)
            values = (1 - fraction) * np.asarray(a["v_per_a"], dtype=float) + fraction * other
            return {"t0_s": a["t0_s"], "dt_s": a["dt_s"], "v_per_a": values}
        return {key: _blend(value, b[key], fraction) if key in b else value for key, value in a.items()}
    if isinstance(a, list):
        return [_blend(x, y, fraction) for x, y in zip(a, b)]
    if isinstance(a, (int, float)) and not isinstance(a, bool) and isinstance(b, (int, float)):
        return (1 - fraction) * a + fraction * b
    return a


class Schedule:
    """parameter sets at word indices, every figure interpolated linearly between knots"""

    steps = 1024

    def __init__(self, knots):
        if not knots:
            raise ValueError("a schedule needs at least one knot")
        self.knots = sorted(((int(word), _with_arrays(check_parameters(params))) for word, params in knots),
                            key=lambda knot: knot[0])
        self.last = (None, None)

    def at(self, word):
        if word <= self.knots[0][0]:
            return self.knots[0][1]
        for (w0, p0), (w1, p1) in zip(self.knots, self.knots[1:]):
            if word < w1:
                # the blend is taken in 1024 steps a span, so that runs of blocks share one set
                step = int(self.steps * (word - w0) / (w1 - w0))
                if self.last[0] != (w0, step):
                    self.last = ((w0, step), _blend(p0, p1, step / self.steps))
                return self.last[1]
        return self.knots[-1][1]


def _with_arrays(params):
    copied = copy.deepcopy(params)
    for response in copied["afe"]["pulse"].values():
        response["v_per_a"] = np.asarray(response["v_per_a"], dtype=float)
    return copied


# lane

class Lane:
    def __init__(self, params, light, stream=None, seed=1, sampling="centre", schedule=None):
        if sampling not in ("centre", "frozen"):
            raise ValueError(f"unknown sampling policy {sampling}")
        self.params = check_parameters(params) if schedule is None else schedule.knots[0][1]
        self.light = light
        self.stream = stream if stream is not None else Stream()
        self.random = np.random.default_rng(seed)
        self.gaussian = self.random.standard_normal(NOISE_TABLE)
        self.sampling = sampling
        self.schedule = schedule
        self.frozen = None
        self.centres = {}
        self.schedule_origin = None

    def normal(self, rms, count):
        """gaussian samples, taken at a random place in one long seeded table"""
        if count > NOISE_TABLE:
            return self.random.normal(0.0, rms, count)
        start = int(self.random.integers(0, NOISE_TABLE - count + 1))
        return rms * self.gaussian[start:start + count]

    def start_schedule(self, word):
        """follow the schedule from here on; until then the first knot holds"""
        self.schedule_origin = word

    def at_word(self, word):
        if self.schedule is not None:
            params = self.schedule.knots[0][1] if self.schedule_origin is None else self.schedule.at(word)
            if params is not self.params:
                self.params = params
                self.centres = {}

    def instants(self, codes):
        """sampling instant of each channel after the start of its bit"""
        clock = self.params["clock"]
        if self.frozen is not None:
            instants, delays = self.frozen
            return instants + np.asarray(clock["delay_s"]) - delays
        key = (codes["bw"], codes["vga"])
        if key not in self.centres:
            self.centres[key] = eye_centre(self.params, *key)
        return self.centres[key] + np.asarray(clock["phase_s"])

    def freeze(self, codes):
        """hold the bench edges where they are now"""
        # instants at the eye centre first, then held
        self.frozen = None
        self.frozen = (self.instants(codes), np.asarray(self.params["clock"]["delay_s"], dtype=float))
        self.sampling = "frozen"

    def voltages(self, codes, first_bit, count):
        """sampler input of every bit, with front-end noise and clock jitter"""
        params = self.params
        jitter = self.normal(params["clock"]["jitter_s_rms"], count)
        v = sample_voltages(params, self.light, codes, self.stream, first_bit, count, self.instants(codes), jitter)
        if codes["mute"]:
            return v
        return v + self.normal(params["afe"]["noise_v_rms"][f"{codes['bw']},{codes['vga']}"], count)

    def block(self, codes, first_cycle, cycles):
        """d and mon of ck200 cycles first_cycle onward, packed as d | mon << 16"""
        self.at_word((first_cycle + cycles // 2) // WORD_CYCLES)
        count = cycles * CYCLE_BITS
        first_bit = first_cycle * CYCLE_BITS
        v = self.voltages(codes, first_bit, count)

        high, low, monitor = trip_points(self.params, codes)
        sampler_noise = self.params["samplers"]["noise_v_rms"]
        channel = np.arange(count) % 4
        high_decision = v + self.normal(sampler_noise, count) > high[channel]
        low_decision = v + self.normal(sampler_noise, count) > low[channel]
        d = (high_decision ^ low_decision).reshape(cycles, CYCLE_BITS)
        channel0 = v[0::4] + self.normal(sampler_noise, count // 4)
        mon = (channel0 > monitor).reshape(cycles, 4)

        weights = 1 << np.arange(CYCLE_BITS)
        return (d @ weights + ((mon @ weights[:4]) << 16)).astype(np.int64)

    def sent(self, first_bit, count):
        return self.stream.data(np.arange(first_bit, first_bit + count))


# received words

def word_errors(stream, cycles, valid, bits, unknown=None, span=ALIGN_SPAN, align_words=ALIGN_WORDS):
    """bit errors of each 32-bit word received at the given ck100 cycles against the data sent

    Word bit b of cycle c is taken as sent bit 32c + b - latency, with the latency in bits
    (0 to span - 1) that fits the first valid words best. Unknown bits count as errors.
    """
    cycles = np.asarray(cycles)
    valid = np.asarray(valid, dtype=bool)
    bits = np.asarray(bits)
    unknown = np.zeros(bits.shape, dtype=bool) if unknown is None else np.asarray(unknown, dtype=bool)
    if (cycles.ndim != 1 or bits.shape != (len(cycles), 32) or valid.shape != cycles.shape
            or unknown.shape != bits.shape):
        raise MeasureError("need one cycle, one valid flag and 32 bits for every word")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasureError("received bits must be 0 or 1")
    chosen = np.flatnonzero(valid)[:align_words]
    if len(chosen) == 0:
        return np.zeros(len(cycles), dtype=int), None

    index = (32 * cycles[chosen][:, None] + np.arange(32)[None, :]).ravel()
    received = bits[chosen].ravel()
    trusted = ~unknown[chosen].ravel()
    base = int(index.min()) - span
    sent = stream.data(np.arange(base, int(index.max()) + 1))
    mismatches = [np.count_nonzero((sent[index - latency - base] != received) & trusted) for latency in range(span)]
    latency = int(np.argmin(mismatches))

    index = 32 * cycles[:, None] + np.arange(32)[None, :] - latency
    sent = stream.data(index)
    return np.count_nonzero((sent != bits) | unknown, axis=1), latency


# eye figures of the model

def centred_idac(params, light, bw, vga, instants):
    """idac code that puts the mean middle level at zero"""
    codes = {"bw": bw, "vga": vga, "mute": 0, "idac": 0}
    middle = np.mean([np.mean(level["middle"]) for level in eye_levels(params, light, codes, instants)])
    z = params["afe"]["ohms_dc"][f"{bw},{vga}"]
    return int(np.clip(round(middle / (z * params["afe"]["idac_lsb_a"])), 0, 127))


def eye_openings(params, light, codes, instants):
    """smaller of the upper and lower duobinary eye of each channel, in volts"""
    return [min(level["top"][0] - level["middle"][1], level["middle"][0] - level["bottom"][1])
            for level in eye_levels(params, light, codes, instants)]


def threshold_margins(params, light, codes, instants):
    """how far each data sampler trips inside its own eye, negative outside"""
    high, low, _ = trip_points(params, codes)
    margins = []
    for channel, level in enumerate(eye_levels(params, light, codes, instants)):
        margins.append(min(high[channel] - level["middle"][1], level["top"][0] - high[channel]))
        margins.append(min(low[channel] - level["bottom"][1], level["middle"][0] - low[channel]))
    return margins


def widest_eye_code(params, light, vga):
    openings = []
    for bw in range(8):
        instants = eye_centre(params, bw, vga) + np.asarray(params["clock"]["phase_s"])
        codes = {"bw": bw, "vga": vga, "mute": 0, "idac": centred_idac(params, light, bw, vga, instants)}
        openings.append(min(eye_openings(params, light, codes, instants)))
    return int(np.argmax(openings)), openings


def code_nearest_bandwidth(params, vga, frequency):
    return min(range(8), key=lambda bw: abs(params["afe"]["bandwidth_hz"][f"{bw},{vga}"] - frequency))


def scaled_code(params, bw, factor):
    """the same parameter set with one bandwidth code's gain scaled at every VGA code

    A transfer measured at that code keeps its law in volts, so the stronger linear output
    meets the same compression.
    """
    scaled = copy.deepcopy(params)
    afe = scaled["afe"]
    for vga in range(4):
        key = f"{bw},{vga}"
        afe["pulse"][key]["v_per_a"] = [factor * value for value in afe["pulse"][key]["v_per_a"]]
        afe["ohms_dc"][key] *= factor
        afe["noise_v_rms"][key] *= factor
        transfer = (afe.get("transfer") or {}).get(key)
        if transfer:
            transfer["net_a"] = [net / factor for net in transfer["net_a"]]
    return scaled
