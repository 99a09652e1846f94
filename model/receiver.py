#!/usr/bin/env python3
import json
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import characterise  # noqa: E402
import link  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import spice  # noqa: E402
from characterise import DATA_START, PERIOD, UI, key  # noqa: E402
from measure import MeasureError  # noqa: E402

BIT_RATE = 1 / UI
# reset ends one clk0 period after 2 ns, which keeps its distance to the clock edges and makes the
# first word after COLLECT_START begin on the first bit of data. The threshold DAC latches start
# at their codes, so that word is already decided against the trained thresholds.
RESET_END = 2e-9 + PERIOD
COLLECT_START = 10e-9
WORDS = 8
# the eye waits until the dark input before the data has left the front end's memory, because
# taking it from the end of reset lowered it by 13 mV at tt
EYE_START = DATA_START + 10e-9
EYE_BITS = 128
# threshold DAC instances in rx_afe, with the code and the sign each takes
THRESHOLD_DACS = [("xth", "thh", 0), ("xtl", "thl", 1), ("xtm", "thm", None)]
TRIM_NAMES = [f"trim_{name}" for name in characterise.SAMPLERS]


def generator(env, command):
    extracted = spice.extracted_cells(env["netlist"])
    netlist = (f"extracted {', '.join(extracted)}, other blocks schematic" if extracted
               else "schematic blocks")
    return f"model/receiver.py {command}, {env['corner']} corner, {env['temp']:g} C, {env['vdd']:g} V, {netlist}"


def write_params(env, params, name="params.json"):
    path = os.path.join(env["dir"], name)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    return path


# training on the model

def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def train_logic(params, workdir, stop="locked", light=None):
    """codes that the logic finds on the model, and the CPU seconds of the Icarus runs

    A failed or missing training stops the bench.
    """
    try:
        import train
    except ImportError as error:
        raise MeasureError(f"the training logic cannot be run: {error}") from error
    start = children_cpu_s()
    try:
        result = train.train(params, workdir, light=light, stop=stop)
    except (train.TrainError, MeasureError) as error:
        raise MeasureError(f"training did not run: {error}") from error
    return trained_codes(result, stop), children_cpu_s() - start


def trained_codes(result, stop="locked"):
    """checked codes and the mean sampling instant from a training result"""
    if not isinstance(result, dict) or not isinstance(result.get("codes"), dict):
        raise MeasureError("training returned no table of codes")
    if result.get("cause", 0) or (stop == "locked" and not result.get("locked")):
        raise MeasureError(f"training failed in state {result.get('state_name', '?')}: "
                           f"{result.get('cause_text', 'no cause given')}")
    codes = {}
    for name in ["idac", "bw", "vga", "mute", "thh", "thl", "thm"] + TRIM_NAMES:
        value = result["codes"].get(name)
        width = characterise.CODE_WIDTHS.get(name, 1 if name == "mute" else 5)
        if not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
            raise MeasureError(f"training gave {name} = {value!r}, not a {width}-bit code")
        codes[name] = int(value)
    instants = result.get("instants_s")
    if not isinstance(instants, list) or len(instants) != 4:
        raise MeasureError("training gave no sampling instant for each channel")
    codes["instant_s"] = float(np.mean(instants))
    return codes


# whole lane

def place_clocks(tau, delays):
    """bench pulse delays that put channel k's mean instant on bits k, k+4, ...

    One common offset is taken off every phase, as a host's clock recovery would, so the
    spread of the four clock paths stays in the lane as it is in the model.
    """
    common = float(np.mean(delays))
    return [float((DATA_START + k * UI + tau - common - characterise.CLOCK_EDGE / 2) % PERIOD) for k in range(4)]


def latch_states(code, sign):
    """input level (0 or 1) that each retiming latch of a threshold DAC holds for a 7-bit magnitude

    The latches take inverted bits, so a latch holds 1 for an element that is switched off. The
    top three bits select thermometer elements t1 to t7.
    """
    if not 0 <= code < 128 or sign not in (0, 1):
        raise MeasureError(f"threshold code {code} with sign {sign!r} is not a 7-bit magnitude and a sign")
    states = {f"xlb{i}": 1 - ((code >> i) & 1) for i in range(4)}
    states.update({f"xlt{k}": int(code >> 4 < k) for k in range(1, 8)})
    states["xlsign"] = 1 - sign
    return states


def latch_levels(codes, vdd):
    """voltage that every node of the threshold DAC latches starts at, for the given codes"""
    levels = {}
    for dac, name, sign in THRESHOLD_DACS:
        code = codes.get(name, 0)
        if sign is None:
            code, sign = code & 0x7f, code >> 7
        for latch, state in latch_states(code, sign).items():
            node = f"xlane.xafe.{dac}.{latch}"
            levels[f"{node}.q"] = state * vdd
            levels[f"{node}.x"] = (1 - state) * vdd
    return levels


def threshold_latches(codes, vdd):
    """.nodeset line that starts every threshold DAC latch at its code

    While ck100 is high through reset the latches hold whatever the operating point gave them, so
    the operating point is steered to the codes here. A nodeset is used rather than an .ic, because
    an .ic holds the nodes through the whole solution. At ff dynamic gmin stepping then failed and
    the fallback ended on a point with the bias off and the logic at mid-rail, from which the front
    end had not recovered 20 ns later.
    """
    settings = [f"v({node})={level:.6g}" for node, level in latch_levels(codes, vdd).items()]
    return ".nodeset " + "\n+ ".join(" ".join(settings[start:start + 4]) for start in range(0, len(settings), 4))


def ignored_settings(path):
    """nodes of an .ic or .nodeset line that ngspice found no node for, from its log"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return re.findall(r"(?:IC|Nodeset) on non-existent node - (\S+), ignored", text)


def initial_solution(path):
    """node voltages of the initial transient solution in an ngspice log"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise MeasureError(f"{path} holds no initial transient solution") from None
    header = next((n for n in range(start, len(lines)) if lines[n].split() == ["Node", "Voltage"]), None)
    if header is None or not lines[header + 1:header + 2] or not lines[header + 1].startswith("----"):
        raise MeasureError(f"the initial transient solution in {path} has no table of node voltages")
    voltages = {}
    for line in lines[header + 2:]:
        if not line.strip():
            break
        try:
            name, value = line.split()
            voltages[name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable line in the initial solution of {path}: {line.strip()}") from None
    if not voltages:
        raise MeasureError(f"the initial transient solution in {path} is empty")
    return voltages


def misplaced_latches(levels, voltages, vdd):
    """latch nodes that the operating point left missing or more than a tenth of vdd from their level"""
    return [node for node, level in levels.items()
            if node not in voltages or abs(voltages[node] - level) > 0.1 * vdd]


LANE_PROBES = " ".join([f"v(d{i})" for i in range(16)] + ["v(ck200)", "v(xlane.afe_p)", "v(xlane.afe_n)"]
                       + [f"v(xlane.clk{k})" for k in range(4)] + ["i(vsupply)"])
LANE_LOOP = f"xlane.{characterise.GAIN_LOOP_NODE}"
NO_BYPASS = characterise.ROBUST.replace("bypass=1", "bypass=0")


def lane_body(env, codes, delays, bits, oma, start, saved=True, loop=None):
    """the lane deck's circuit, with the lines that steer its operating point; loop replaces the
    nodeset of the gain loop's nodes"""
    vdd = env["vdd"]
    nodes = characterise.static_codes(codes)
    nodes.update({"rst": "rst"})
    lines = [
        characterise.far_end(env, characterise.photocurrent(bits, DATA_START, *characterise.light_levels(oma))),
        characterise.clock_sources(delays, vdd),
        f"vrst rst_source 0 pwl(0 {vdd:.6g} {RESET_END:.4e} {vdd:.6g} {RESET_END + 50e-12:.4e} 0)",
        "rrst rst_source rst 100",
        characterise.output_loads(), spice.lane_instance(nodes), threshold_latches(codes, vdd),
        loop or characterise.gain_loop_nodeset("xlane.xafe.xtia", env["netlist"])] + start
    if saved:
        # only the probes are kept, because a lane run saving every node took 3 GB
        lines.append(f".save {LANE_PROBES} v({LANE_LOOP})")
    return "\n".join(lines)


def start_trials(vcn):
    """steering of each try at the lane's operating point, as options and the gain loop's nodeset: the
    deck as it is, then with the loop's control alone set where the first try found it, then with more
    iterations of the direct solve too, and last the deck as it is without device bypass"""
    trials = [([characterise.ROBUST], None)]
    if vcn is not None:
        alone = f".nodeset v({LANE_LOOP})={vcn:.6g}"
        trials += [([characterise.ROBUST], alone), ([characterise.ROBUST + " itl1=500"], alone),
                   ([NO_BYPASS], None)]
    return trials


def lane_start(env, codes, delays, bits, oma):
    """steering under which the lane's operating point holds every threshold DAC latch at its code and
    the TIA's gain loop in its working range, as options and the gain loop's nodeset

    Since the TIA holds its gain with a loop, the lane's operating point can need dynamic gmin stepping,
    which does not keep to the nodeset, so whether the latches end at their codes depends on its path.
    At tt a nodeset of the loop's control alone, at the value that the solver itself found, held them
    where the nodeset of every loop node did not. At ss with the VGA on its constant-gm bias every try
    with device bypass failed dynamic gmin stepping, and true gmin stepping left the divider and every
    latch at mid-rail, while the same deck without bypass completed dynamic gmin stepping with every
    latch at its code. Operating points alone are tried first, at about 20 CPU s each, and the
    transient takes the first steering that holds every latch and the loop.
    """
    vdd = env["vdd"]
    levels = latch_levels(codes, vdd)
    names = sorted(levels)
    control = "\n".join(["op", f'echo "@ tia_vcn $&v({LANE_LOOP})"']
                         + [f'echo "@ latch{n} $&v({node})"' for n, node in enumerate(names)])
    misses, trials, n = [], start_trials(None), 0
    while n < len(trials):
        start, loop = trials[n]
        name = f"lane_start{n}"
        text = spice.deck_text(env, "sinduo lane, operating point",
                               lane_body(env, codes, delays, bits, oma, start, False, loop), control)
        results = spice.run(env, name, text)
        vcn = spice.need(results, ["tia_vcn"], name)[0]
        voltages = dict(zip(names, spice.need(results, [f"latch{k}" for k in range(len(names))], name)))
        n += 1
        try:
            characterise.check_gain_loop(vcn, name)
        except MeasureError as error:
            misses.append(str(error))
            continue
        misplaced = misplaced_latches(levels, voltages, vdd)
        if not misplaced:
            return start, loop
        misses.append(f"{name} left {len(misplaced)} latch nodes away from their codes")
        if n == 1:
            trials = start_trials(vcn)
    raise MeasureError("no operating point of the lane held its threshold latches and gain loop: " + "; ".join(misses))


def lane_run(env, codes, delays, bits, oma=characterise.OMA):
    vdd = env["vdd"]
    # the first strobe comes about half a word after COLLECT_START
    stop = max(COLLECT_START + (WORDS - 0.5) * 4 * PERIOD + 1.5e-9, EYE_START + (EYE_BITS + 1) * UI)
    start, loop = lane_start(env, codes, delays, bits, oma)
    control = "\n".join(["set wr_singlescale", "set wr_vecnames",
                         f"tran 2p {stop:.4e} 0 {characterise.MAX_STEP:.0e}",
                         f"wrdata lane.txt {LANE_PROBES}", 'echo "@ ran 1"'])
    body = lane_body(env, codes, delays, bits, oma, start, loop=loop)
    results = spice.run(env, "lane", spice.deck_text(env, "sinduo lane, precoded prbs7", body, control))
    spice.need(results, ["ran"], "lane")
    log = os.path.join(env["dir"], "lane.log")
    ignored = ignored_settings(log)
    if ignored:
        raise MeasureError(f"the lane run left out the initial state of {', '.join(ignored)}")
    initial = initial_solution(log)
    misplaced = misplaced_latches(latch_levels(codes, vdd), initial, vdd)
    if misplaced:
        raise MeasureError(f"the lane run started {', '.join(misplaced)} away from the threshold codes")
    characterise.check_gain_loop(initial.get(LANE_LOOP), "the lane's initial solution")
    wave = measure.read_wrdata(os.path.join(env["dir"], "lane.txt"))
    if wave["time"][-1] < stop * 0.999:
        raise MeasureError(f"the lane waveform ends at {wave['time'][-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    return wave, stop


def supply_current(wave):
    for name in ["i(vsupply)", "vsupply#branch"]:
        if name in wave:
            return wave[name]
    raise MeasureError("the lane run wrote no supply current")


def received_words(wave, vdd, start):
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ck200)"], vdd / 2, rising=True)
    edges = edges[edges > start][:WORDS]
    if len(edges) < WORDS:
        raise MeasureError(f"ck200 gave {len(edges)} word strobes after {start * 1e9:.1f} ns, {WORDS} needed")
    bits = []
    for edge in edges:
        for i in range(16):
            bits.append(int(measure.sample(t, wave[f"v(d{i})"], [edge])[0] > vdd / 2))
    return np.array(bits)


def channel_instants(wave, vdd, sampler_delay, tau, window):
    """each channel's sampling instants in the window, and their median offset from tau"""
    t = wave["time"]
    instants, indices, offsets = [], [], []
    for k in range(4):
        edges = measure.crossings(t, wave[f"v(xlane.clk{k})"], vdd / 2, rising=True) + sampler_delay
        edges = edges[(edges > window[0]) & (edges < window[1])]
        if len(edges) < 4:
            raise MeasureError(f"channel {k} sampled {len(edges)} times in the eye window")
        index = np.round((edges - DATA_START - tau) / UI).astype(int)
        if np.any(index % 4 != k):
            raise MeasureError(f"channel {k} samples bits of another channel")
        instants.append(edges)
        indices.append(index)
        offsets.append(float(np.median(edges - DATA_START - index * UI)))
    return instants, indices, offsets


def frontend_history(env, params, codes, tau, oma=characterise.OMA):
    """history table at the trained code from one front-end transient, and the check of the pulse
    fitted to it against the one from the ac sweep"""
    bw, vga, idac = codes["bw"], codes["vga"], codes["idac"]
    zero, one = characterise.light_levels(oma)
    t, v, bits = characterise.prbs_transient(env, codes, zero=zero, one=one)
    instants = DATA_START + np.arange(len(bits)) * UI + tau
    first = characterise.HISTORY_FROM
    measured = measure.sample(t, v, instants)
    linear = characterise.linear_samples(params, bw, vga, idac, bits, instants, zero=zero, one=one)
    table = characterise.history_table(measured, linear, bits, first)
    residual = measured[first:] - linear[first:]
    for n in range(first, len(bits)):
        residual[n - first] -= table[characterise.history_key(bits, n)]

    # the pulse fitted to the same transient against the one from the ac sweep
    pulse_t, pulse, _ = link.pulse_from_prbs(t, v, bits, DATA_START, UI, pre=2, post=characterise.FIT_POST)
    stored = params["afe"]["pulse"][key(bw, vga)]
    ac_t = stored["t0_s"] + stored["dt_s"] * np.arange(len(stored["v_per_a"]))
    scale = one - zero
    difference = pulse - scale * np.interp(pulse_t, ac_t, stored["v_per_a"])
    return {"bw": bw, "vga": vga, "v": table}, {
        "linear_rms_v": float(np.sqrt(np.mean((measured[first:] - linear[first:]) ** 2))),
        "history_rms_v": float(np.sqrt(np.mean(residual ** 2))),
        "pulse_check_v": float(np.max(np.abs(difference))),
        "pulse_peak_v": float(np.max(np.abs(pulse))),
    }


def model_eye_height(params, codes, offsets, oma=characterise.OMA):
    """smaller duobinary eye of the behavioural model, each channel at its own instant"""
    import behaviour
    light = behaviour.light_from_spec({"oma": oma, "extinction_db": 10 * np.log10(characterise.EXTINCTION)})
    heights = []
    for levels in behaviour.eye_levels(params, light, codes, np.asarray(offsets)):
        heights.append(min(levels["top"][0] - levels["middle"][1], levels["middle"][0] - levels["bottom"][1]))
    return float(min(heights))


def lane_history(params, codes, wave, bits, instants, indices, oma=characterise.OMA):
    """lane samples less the linear model, by the last three bits, with the rms left after the front end's table"""
    bw, vga, idac = codes["bw"], codes["vga"], codes["idac"]
    v = wave["v(xlane.afe_p)"] - wave["v(xlane.afe_n)"]
    times = np.concatenate(instants)
    index = np.concatenate(indices)
    measured = measure.sample(wave["time"], v, times)
    zero, one = characterise.light_levels(oma)
    linear = characterise.linear_samples(params, bw, vga, idac, bits, times, zero=zero, one=one)
    groups = {}
    for n, residual in zip(index, measured - linear):
        groups.setdefault(characterise.history_key(bits, n), []).append(residual)
    table = {name: float(np.mean(values)) for name, values in sorted(groups.items())}
    frontend = params["afe"]["history"]["v"]
    left = [measured[i] - linear[i] - frontend[characterise.history_key(bits, n)] for i, n in enumerate(index)]
    return table, float(np.sqrt(np.mean((measured - linear) ** 2))), float(np.sqrt(np.mean(np.square(left))))


def with_level_table(params, history):
    """the set with a level table at the trained codes in place of its dc transfers, which the table
    already holds"""
    afe = {name: value for name, value in params["afe"].items() if name != "transfer"}
    return dict(params, afe=dict(afe, history=history))


def budget_at_lane(params, codes, offsets, oma):
    """the link budget at the lane's own codes, instants and OMA, on the front end's law"""
    import budget
    estimate = budget.estimate(params, codes, offsets, oma, trained_oma=oma)
    opening = min(eye["opening_v"] for channel in estimate["channels"] for eye in channel["eyes"].values())
    return estimate["ber"], estimate["q"], opening


def lane_command(env):
    vdd = env["vdd"]
    oma = characterise.lane_oma()
    params, dc, clock = characterise.parameter_set(env, generator(env, "lane"), logged=characterise.plotted_codes())
    write_params(env, params, "params_trained_on.json")

    # training on the model
    codes, training_cpu = train_logic(params, os.path.join(env["dir"], "train"), light={"oma": oma})
    bw, vga, idac = codes["bw"], codes["vga"], codes["idac"]
    tau = codes["instant_s"]

    # level corrections by bit history at the trained code, for the model against the lane
    history, fit = frontend_history(env, params, codes, tau, oma)
    levelled = with_level_table(params, history)
    write_params(env, levelled)

    # whole lane at the trained codes, edges placed by the clock path and aperture
    delays = [path + clock["aperture_s"] for path in clock["path_s"]]
    sources = place_clocks(tau, delays)
    data = prbs.prbs7(127)
    sent = prbs.prbs7(int((COLLECT_START + WORDS * 4 * PERIOD + 2e-9 - DATA_START) / UI) + 8)
    precoded = prbs.precode(sent)
    levels = prbs.duobinary(precoded)
    wave, stop = lane_run(env, codes, sources, precoded, oma)
    t = wave["time"]
    received = received_words(wave, vdd, COLLECT_START)
    errors, bits, _ = measure.compare_bits(data, received)

    # eye at each channel's own instant
    polarity = 1.0 if params["afe"]["ohms_dc"][key(bw, vga)] >= 0 else -1.0
    v = polarity * (wave["v(xlane.afe_p)"] - wave["v(xlane.afe_n)"])
    window = (EYE_START, stop - UI)
    instants, indices, offsets = channel_instants(wave, vdd, clock["aperture_s"], tau, window)
    eye = measure.duobinary_eye(t, v, instants, [levels[index] for index in indices], UI)
    energy = measure.energy_pj_per_bit(t, supply_current(wave), vdd, BIT_RATE, window[0], window[1])
    model = model_eye_height(levelled, codes, offsets, oma)
    linear_model = model_eye_height(dict(levelled, afe=dict(levelled["afe"], history=None)), codes, offsets, oma)
    law_model = model_eye_height(params, codes, offsets, oma)
    model_error = 100.0 if eye["height"] <= 0 else 100 * abs(model - eye["height"]) / eye["height"]
    budget_ber, budget_q, budget_opening = budget_at_lane(params, codes, offsets, oma)
    lane_table, lane_linear_rms, lane_history_rms = lane_history(levelled, codes, wave, precoded, instants, indices,
                                                                 oma)
    with open(os.path.join(env["dir"], "history.json"), "w") as handle:
        json.dump({"frontend": history["v"], "lane": lane_table, "instant_s": tau}, handle, indent=1)

    np.savez(os.path.join(env["dir"], "lane_eye.npz"), t=t, v=v, instants=np.concatenate(instants), tau=tau,
             ui=UI, data_start=DATA_START, bw=bw, vga=vga)

    figures = [
        ("errors", errors), ("bits", bits), ("eye_height_mv", 1e3 * eye["height"]),
        ("eye_width_ui", eye["width_ui"]), ("energy_pj_per_bit", energy), ("model_error_pct", model_error),
        ("model_eye_height_mv", 1e3 * model), ("linear_model_eye_height_mv", 1e3 * linear_model),
        ("law_model_eye_height_mv", 1e3 * law_model), ("budget_ber", budget_ber), ("budget_q", budget_q),
        ("budget_eye_opening_mv", 1e3 * budget_opening),
        ("frontend_linear_rms_mv", 1e3 * fit["linear_rms_v"]),
        ("frontend_history_rms_mv", 1e3 * fit["history_rms_v"]),
        ("pulse_check_mv", 1e3 * fit["pulse_check_v"]),
        ("lane_linear_rms_mv", 1e3 * lane_linear_rms), ("lane_history_rms_mv", 1e3 * lane_history_rms),
        ("afe_bw_ghz", params["afe"]["bandwidth_hz"][key(bw, vga)] / 1e9),
        ("clock_spread_ps", 1e12 * (max(delays) - min(delays))), ("clock_delay_ps", 1e12 * max(delays)),
        ("sampler_aperture_ps", 1e12 * clock["aperture_s"]),
        ("sampling_offset_ps", 1e12 * max(abs(offset - tau) for offset in offsets)),
        ("instant_ps", 1e12 * tau), ("training_cpu_s", training_cpu), ("oma_uapp", 1e6 * oma),
    ]
    figures += [(f"{name}_code", value) for name, value in codes.items() if name != "instant_s"]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def trim_command(env):
    # the bandwidth step sees only channel 0's monitor, so the clock path is left out here
    clock = {"path_s": [0.0] * 4, "aperture_s": 0.0}
    params, _, _ = characterise.parameter_set(env, generator(env, "trim"), clock=clock)
    write_params(env, params)
    codes, training_cpu = train_logic(params, os.path.join(env["dir"], "train"), stop="bandwidth")
    print(f"afe_bw_ghz = {params['afe']['bandwidth_hz'][key(codes['bw'], codes['vga'])] / 1e9:.6g}")
    print(f"bw_code = {codes['bw']}")
    print(f"vga_code = {codes['vga']}")
    print(f"training_cpu_s = {training_cpu:.6g}")


def params_command(env):
    params, _, _ = characterise.parameter_set(env, generator(env, "params"))
    write_params(env, params)
    print(f"afe_codes = {len(params['afe']['pulse'])}")


def link_command(env):
    import link_bench
    for name, value in link_bench.link_bench(env):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


COMMANDS = {"lane": lane_command, "link": link_command, "trim": trim_command, "params": params_command}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        print("usage: receiver.py " + "|".join(COMMANDS), file=sys.stderr)
        sys.exit(2)
    try:
        COMMANDS[sys.argv[1]](spice.environment())
    except MeasureError as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
