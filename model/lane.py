#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import link  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 312.5e-12
BIT_RATE = 1 / UI
PERIOD = 4 * UI

# far end: 40 uApp OMA at 10 dB extinction ratio
OMA = 40e-6
I_ZERO = OMA / 9
I_ONE = 10 * I_ZERO
I_MEAN = (I_ZERO + I_ONE) / 2
EDGE = 100e-12 / 0.8           # 100 ps 10-90 %, as a linear ramp
CLOCK_EDGE = 50e-12
MAX_STEP = 20e-12

# run plan
RESET_END = 2e-9
DATA_START = 1e-9
COLLECT_START = 13e-9
WORDS = 8
FIT_BITS = 160
FIT_POST = 20
PULSE_STEP = 25e-12
MID_CODE_BW = 3
DEFAULT_VGA = 1
SWING_LIMIT = 0.22             # largest level kept inside the samplers' linear input range
APERTURE_STEPS = 17
APERTURE_SPACING = 8e-12

TARGET_BW = 0.8e9
CODE_WIDTHS = {"idac": 7, "bw": 3, "vga": 2, "thh": 7, "thl": 7, "thm": 8}

# the supply net is not named vdd, because ngspice reads a node named like the
# vdd parameter as that parameter once it passes into a subcircuit
FAR_END = """\
* far end: photocurrent, photodiode junction, bond wire
iph 0 pd_anode {source}
cpd pd_anode 0 120f
lbond pd_anode pd 250p
iiref 0 iref dc 10u
vsupply supply 0 {supply}
vhigh high 0 {supply}
"""

STEADY = "{vdd}"
FAST = ".option klu method=gear bypass=1"
# the whole lane runs with trapezoidal integration and more iterations a step, because
# at ss the input pad's ESD diodes stall gear integration
ROBUST = ".option klu bypass=1 itl4=40"


def pwl(points):
    rows = [f"{t:.6e} {v:.6e}" for t, v in points]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def photocurrent(bits, start):
    """precoded bits as light, with linear edges centred on the bit boundaries"""
    levels = np.where(np.asarray(bits) > 0, I_ONE, I_ZERO)
    points = [(0.0, I_ZERO)]
    previous = I_ZERO
    for n, level in enumerate(levels):
        if level != previous:
            boundary = start + n * UI
            points += [(boundary - EDGE / 2, previous), (boundary + EDGE / 2, level)]
            previous = level
    return pwl(points)


def clock_sources(delays):
    lines = []
    for k, delay in enumerate(delays):
        width = PERIOD / 2 - CLOCK_EDGE
        lines.append(f"vck{k} ck_source{k} 0 pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {width:.6e} {PERIOD:.6e})")
        lines.append(f"rck{k} ck_source{k} ck{90 * k} 100")
    return "\n".join(lines)


def static_codes(codes):
    """lane pins tied high or low for the given codes"""
    nodes = {}
    for name, width in CODE_WIDTHS.items():
        for i, bit in enumerate(spice.code_bits(codes.get(name, 0), width)):
            nodes[f"{name}{i}"] = "high" if bit else "0"
    nodes["mute"] = "0"
    for port in spice.LANE_PORTS:
        if port.startswith("trim_"):
            nodes[port] = "0"
    return nodes


def driven_codes(names, codes):
    """lane pins of the named codes driven by sources that .control can alter"""
    nodes, lines = {}, []
    for name in names:
        for i, bit in enumerate(spice.code_bits(codes.get(name, 0), CODE_WIDTHS[name])):
            nodes[f"{name}{i}"] = f"{name}{i}"
            lines.append(f"vc_{name}{i} {name}{i} 0 dc {{{bit}*vdd}}")
    return nodes, "\n".join(lines)


def alter_code(name, code, vdd):
    bits = spice.code_bits(code, CODE_WIDTHS[name])
    return "\n".join(f"alter vc_{name}{i} dc={bit * vdd}" for i, bit in enumerate(bits))


def output_loads():
    outputs = [f"d{i}" for i in range(16)] + [f"mon{i}" for i in range(4)] + ["ck200", "ck100"]
    return "\n".join(f"cl_{name} {name} 0 2f" for name in outputs)


# block measurements at the corner

def dc_transfers(env, codes):
    """idac and threshold DAC transfers at the mean photocurrent, clocks stopped"""
    vdd = env["vdd"]
    nodes = static_codes(codes)
    driven, sources = driven_codes(["idac", "thh", "thl"], {"idac": 0, "thh": 0, "thl": 0})
    nodes.update(driven)
    nodes.update({"ck0": "0", "ck90": "0", "ck180": "0", "ck270": "0", "rst": "high"})
    body = "\n".join([FAR_END.format(supply=STEADY, source=f"dc {I_MEAN:.6e}"), sources, spice.afe_instance(nodes)])
    report = ("let afe = v(afe_p) - v(afe_n)\n"
              "let afe_cm = (v(afe_p) + v(afe_n)) / 2\n"
              "let th_h = v(th_hp) - v(th_hn)\n"
              "let th_l = v(th_lp) - v(th_ln)\n")
    idac_codes = list(range(0, 128, 8)) + [127]
    steps = ["op", report, 'echo "@ afe_cm $&afe_cm"', 'echo "@ th_h0 $&th_h"', 'echo "@ th_l0 $&th_l"',
             alter_code("thh", 64, vdd), alter_code("thl", 64, vdd)]
    for code in idac_codes:
        steps += [alter_code("idac", code, vdd), "op", report, f'echo "@ afe{code} $&afe"']
    steps += ['echo "@ th_h64 $&th_h"', 'echo "@ th_l64 $&th_l"']
    results = spice.run(env, "dc_transfers", spice.deck_text(env, "sinduo dc transfers", body, "\n".join(steps)))
    cm, h0, h64, l0, l64 = spice.need(results, ["afe_cm", "th_h0", "th_h64", "th_l0", "th_l64"], "dc_transfers")
    offsets = spice.need(results, [f"afe{code}" for code in idac_codes], "dc_transfers")
    idac = None
    for (low, high), (v_low, v_high) in zip(zip(idac_codes, idac_codes[1:]), zip(offsets, offsets[1:])):
        if v_low == 0 or (v_low < 0) != (v_high < 0):
            idac = int(round(low + (high - low) * v_low / (v_low - v_high)))
            break
    if idac is None:
        raise MeasureError(f"idac cannot cancel the mean photocurrent ({offsets[0]:.3f} V at code 0, "
                           f"{offsets[-1]:.3f} V at code 127)")
    return {"idac": idac, "afe_cm": cm, "th_high": (h0, (h64 - h0) / 64), "th_low": (l0, (l64 - l0) / 64)}


def ac_sweep(env, codes, sweep, values):
    """photocurrent to sampler input, small signal, for each code of one field"""
    vdd = env["vdd"]
    nodes = static_codes(codes)
    driven, sources = driven_codes([sweep], {sweep: values[0]})
    nodes.update(driven)
    body = "\n".join([FAR_END.format(supply=STEADY, source=f"dc {I_MEAN:.6e} ac 1"), sources,
                      spice.afe_instance(nodes)])
    steps = []
    for value in values:
        steps += [alter_code(sweep, value, vdd), "ac dec 40 1e7 2e10",
                  "let gain = mag(v(afe_p) - v(afe_n))",
                  f"wrdata ac_{sweep}{value}.txt gain", 'echo "@ ran_%s%d 1"' % (sweep, value)]
    control = "set wr_singlescale\nset wr_vecnames\n" + "\n".join(steps)
    results = spice.run(env, f"ac_{sweep}", spice.deck_text(env, f"sinduo front end ac {sweep}", body, control))
    spice.need(results, [f"ran_{sweep}{value}" for value in values], f"ac_{sweep}")
    sweep_results = {}
    for value in values:
        wave = measure.read_wrdata(os.path.join(env["dir"], f"ac_{sweep}{value}.txt"))
        f, gain = wave["frequency"], wave["gain"]
        corner, peaking = measure.bandwidth(f, gain)
        sweep_results[value] = {"bw": corner, "peaking_db": peaking, "ohms": float(gain[0])}
    return sweep_results


def pulse_response(env, codes):
    """front end response to precoded PRBS7, and the pulse response fitted to it"""
    nodes = static_codes(codes)
    bits = prbs.precode(prbs.prbs7(FIT_BITS))
    body = "\n".join([FAR_END.format(supply=STEADY, source=photocurrent(bits, DATA_START)),
                      spice.afe_instance(nodes), FAST])
    stop = DATA_START + (FIT_BITS + 1) * UI
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 2p {stop:.4e} 0 {PULSE_STEP:.0e}\n"
               "wrdata pulse.txt v(afe_p) v(afe_n)\n"
               'echo "@ ran 1"')
    results = spice.run(env, "pulse", spice.deck_text(env, "sinduo front end, precoded prbs7", body, control))
    spice.need(results, ["ran"], "pulse")
    wave = measure.read_wrdata(os.path.join(env["dir"], "pulse.txt"))
    t, pulse, baseline = link.pulse_from_prbs(wave["time"], wave["v(afe_p)"] - wave["v(afe_n)"], bits,
                                              DATA_START, UI, pre=2, post=FIT_POST)
    return {"t": t, "pulse": pulse, "baseline": baseline}


def model_eye(response, bits, levels, t_main):
    return link.pattern_eye(response["t"], response["pulse"], response["baseline"], UI, bits, levels, t_main)


def choose_phase(response, bits, levels):
    return link.best_phase(response["t"], response["pulse"], response["baseline"], UI, bits, levels,
                           0.0, 3 * UI)


def clock_delay(crossing, source_delay):
    """bench edge (the source's 50 % point) to a later pin crossing, within one period"""
    source_edge = source_delay + CLOCK_EDGE / 2
    if crossing < source_edge:
        raise MeasureError("the pin crosses before the first bench edge")
    return float((crossing - source_edge) % PERIOD)


def clock_path(env, codes):
    """bench edge to each sampler's clock pin, with every load in place"""
    nodes = static_codes(codes)
    delays = [1e-9 + k * UI for k in range(4)]
    nodes.update({"rst": "rst"})
    body = "\n".join([
        FAR_END.format(supply=STEADY, source=f"dc {I_MEAN:.6e}"),
        clock_sources(delays),
        f"vrst rst_source 0 pwl(0 {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 50e-12:.4e} 0)",
        "rrst rst_source rst 100",
        output_loads(), spice.lane_instance(nodes), FAST])
    stop = RESET_END + 3 * PERIOD
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}\n"
               "wrdata clock_path.txt v(xlane.clk0) v(xlane.clk1) v(xlane.clk2) v(xlane.clk3)\n"
               'echo "@ ran 1"')
    results = spice.run(env, "clock_path", spice.deck_text(env, "sinduo clock path", body, control))
    spice.need(results, ["ran"], "clock_path")
    wave = measure.read_wrdata(os.path.join(env["dir"], "clock_path.txt"))
    path = []
    for k in range(4):
        rising = measure.crossings(wave["time"], wave[f"v(xlane.clk{k})"], env["vdd"] / 2, rising=True)
        late = rising[rising > RESET_END + PERIOD]
        if len(late) < 2:
            raise MeasureError(f"clock phase {k} does not reach its samplers")
        path.append(clock_delay(late[0], delays[k]))
    return path


def step_instant(decided, first, spacing):
    """instant between the last step seen high and the first seen low, from a row of decisions"""
    flips = [n for n in range(1, len(decided)) if decided[n - 1] and not decided[n]]
    if len(decided) < 2 or len(flips) != 1 or not decided[0] or decided[-1]:
        raise MeasureError(f"sampler aperture not bracketed: decisions {decided}")
    # each step takes 2 ps to rise, so its midpoint lies 1 ps after its start
    return first + (flips[0] - 0.5) * spacing + 1e-12


def aperture(env, cm, path):
    """sampling instant of the StrongARM after its clock pin crosses vdd/2"""
    lines = ["vsupply supply 0 {vdd}", f"vcm cm 0 dc {cm:.6f}",
             f"vck ck_source 0 pulse(0 {{vdd}} 1n {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
             f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})"]
    # the window follows the clock path, with the instant expected a little after the pin crossing
    first = 1e-9 + CLOCK_EDGE / 2 + path + 30e-12 - APERTURE_SPACING * (APERTURE_STEPS - 1) / 2
    for n in range(APERTURE_STEPS):
        at = first + n * APERTURE_SPACING
        lines += [
            f"rck{n} ck_source ck{n} 100",
            f"xcb{n} ck{n} clk{n} supply 0 clkbuf",
            f"cl{n} clk{n} 0 60f",
            f"vin{n} in{n} 0 pwl(0 {cm - 0.005:.6f} {at:.6e} {cm - 0.005:.6f} {at + 2e-12:.6e} {cm + 0.005:.6f})",
            f"xs{n} in{n} cm cm cm clk{n} q{n} qb{n} 0 0 0 0 0 supply 0 sampler",
        ]
    probes = " ".join(f"v(q{n})" for n in range(APERTURE_STEPS))
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 1p {1e-9 + 0.9 * PERIOD:.4e} 0 5p\n"
               f"wrdata aperture.txt v(clk0) {probes}\n"
               'echo "@ ran 1"')
    results = spice.run(env, "aperture", spice.deck_text(env, "sinduo sampler aperture", "\n".join(lines), control))
    spice.need(results, ["ran"], "aperture")
    wave = measure.read_wrdata(os.path.join(env["dir"], "aperture.txt"))
    t = wave["time"]
    crossing = measure.crossings(t, wave["v(clk0)"], env["vdd"] / 2, rising=True)
    if len(crossing) == 0:
        raise MeasureError("the aperture bench clock never rises")
    decided = [wave[f"v(q{n})"][-1] > env["vdd"] / 2 for n in range(APERTURE_STEPS)]
    at = step_instant(decided, first, APERTURE_SPACING)
    return float(at - crossing[0])


def place_clocks(tau, path, sampler_delay):
    """bench pulse delays that put channel k's instant on bits k, k+4, ..."""
    delays = []
    for k in range(4):
        edge = DATA_START + k * UI + tau - path[k] - sampler_delay
        delays.append(float((edge - CLOCK_EDGE / 2) % PERIOD))
    return delays


def lane_run(env, codes, delays, bits):
    nodes = static_codes(codes)
    nodes.update({"rst": "rst"})
    stop = COLLECT_START + WORDS * 4 * PERIOD + 1e-9
    probes = " ".join([f"v(d{i})" for i in range(16)] + ["v(ck200)", "v(xlane.afe_p)", "v(xlane.afe_n)"]
                      + [f"v(xlane.clk{k})" for k in range(4)] + ["i(vsupply)"])
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}\n"
               f"wrdata lane.txt {probes}\n"
               'echo "@ ran 1"')
    body = "\n".join([
        FAR_END.format(supply=STEADY, source=photocurrent(bits, DATA_START)),
        clock_sources(delays),
        f"vrst rst_source 0 pwl(0 {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 50e-12:.4e} 0)",
        "rrst rst_source rst 100",
        output_loads(), spice.lane_instance(nodes), ROBUST])
    results = spice.run(env, "lane", spice.deck_text(env, "sinduo lane, precoded prbs7", body, control))
    spice.need(results, ["ran"], "lane")
    return measure.read_wrdata(os.path.join(env["dir"], "lane.txt")), stop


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


def main():
    env = spice.environment()
    vdd = env["vdd"]
    codes = {"bw": MID_CODE_BW, "vga": DEFAULT_VGA, "idac": 0, "thh": 0, "thl": 0, "thm": 0}

    # link model pattern: one period of precoded prbs7
    data = prbs.prbs7(127)
    pattern = prbs.precode(data)
    pattern_levels = prbs.duobinary(pattern, state=pattern[-1])

    # idac and threshold transfers
    dc = dc_transfers(env, codes)
    codes["idac"] = dc["idac"]

    # bandwidth code nearest the target, then the largest gain that keeps the levels in range
    by_bandwidth = ac_sweep(env, codes, "bw", list(range(8)))
    codes["bw"] = min(by_bandwidth, key=lambda value: abs(by_bandwidth[value]["bw"] - TARGET_BW))
    by_gain = ac_sweep(env, codes, "vga", [0, 1, 2, 3])
    fitting = [value for value in by_gain if by_gain[value]["ohms"] * OMA / 2 <= SWING_LIMIT]
    codes["vga"] = max(fitting) if fitting else 0
    afe_bw = by_gain[codes["vga"]]["bw"]

    # pattern eye of the pulse response
    response = pulse_response(env, codes)
    sign = 1.0 if response["pulse"].max() >= -response["pulse"].min() else -1.0
    response["pulse"] *= sign
    response["baseline"] *= sign
    tau, eye = choose_phase(response, pattern, pattern_levels)

    # threshold codes at the model's eye centres
    centres = sorted([sign * eye["thr_high"], sign * eye["thr_low"]])
    high_offset, high_lsb = dc["th_high"]
    low_offset, low_lsb = dc["th_low"]
    codes["thh"] = int(round((centres[1] - high_offset) / high_lsb))
    codes["thl"] = int(round((centres[0] - low_offset) / low_lsb))
    for name in ["thh", "thl"]:
        if not 0 <= codes[name] <= 127:
            raise MeasureError(f"{name} code {codes[name]} needed, outside the threshold DAC")

    # clock placement
    path = clock_path(env, codes)
    sampler_delay = aperture(env, dc["afe_cm"], float(np.mean(path)))
    delays = place_clocks(tau, path, sampler_delay)

    # whole lane
    sent = prbs.prbs7(int((COLLECT_START + WORDS * 4 * PERIOD + 2e-9 - DATA_START) / UI) + 8)
    precoded = prbs.precode(sent)
    levels = prbs.duobinary(precoded)
    wave, stop = lane_run(env, codes, delays, precoded)
    t = wave["time"]
    if t[-1] < stop * 0.999:
        raise MeasureError(f"the lane waveform ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    received = received_words(wave, vdd, COLLECT_START)
    errors, bits, shift = measure.compare_bits(data, received)

    # eye at each channel's own instant
    v = sign * (wave["v(xlane.afe_p)"] - wave["v(xlane.afe_n)"])
    window = (COLLECT_START - 8e-9, stop - UI)
    instants, channel_levels, channel_tau = [], [], []
    for k in range(4):
        edges = measure.crossings(t, wave[f"v(xlane.clk{k})"], vdd / 2, rising=True) + sampler_delay
        edges = edges[(edges > window[0]) & (edges < window[1])]
        index = np.round((edges - DATA_START - tau) / UI).astype(int)
        instants.append(edges)
        channel_levels.append(levels[index])
        channel_tau.append(float(np.median(edges - DATA_START - index * UI)))
    eye_lane = measure.duobinary_eye(t, v, instants, channel_levels, UI)
    energy = measure.energy_pj_per_bit(t, supply_current(wave), vdd, BIT_RATE, window[0], window[1])
    model_height = min(model_eye(response, pattern, pattern_levels, value)["height"] for value in channel_tau)
    if eye_lane["height"] <= 0:
        model_error = 100.0
    else:
        model_error = 100 * abs(model_height - eye_lane["height"]) / eye_lane["height"]

    np.savez(os.path.join(env["dir"], "lane_eye.npz"), t=t, v=v, instants=np.concatenate(instants),
             tau=tau, ui=UI, pulse_t=response["t"], pulse=response["pulse"], data_start=DATA_START)

    # figures
    figures = [
        ("errors", errors), ("bits", bits), ("eye_height_mv", 1e3 * eye_lane["height"]),
        ("eye_width_ui", eye_lane["width_ui"]), ("energy_pj_per_bit", energy),
        ("model_error_pct", model_error), ("model_eye_height_mv", 1e3 * model_height),
        ("afe_bw_ghz_model", afe_bw / 1e9), ("bw_code", codes["bw"]), ("vga_code", codes["vga"]),
        ("idac_code", codes["idac"]), ("thh_code", codes["thh"]), ("thl_code", codes["thl"]),
        ("clock_spread_ps", 1e12 * (max(path) - min(path))), ("clock_delay_ps", 1e12 * max(path)),
        ("sampler_aperture_ps", 1e12 * sampler_delay),
        ("sampling_offset_ps", 1e12 * max(abs(value - tau) for value in channel_tau)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
