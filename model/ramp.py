import copy
import math
import os

import numpy as np

import characterise
import measure
import spice
from characterise import CLOCK_EDGE, I_MEAN, PERIOD, key
from measure import MeasureError

TEMPERATURES = (-40.0, 27.0, 125.0)
TRAIN_TEMP = TEMPERATURES[0]

# supply before and after the step at mid-ramp
# the crossed corners step as the corner of their process does
SUPPLIES = {"tt": (1.80, 1.71), "ss": (1.71, 1.80), "ff": (1.89, 1.80), "sscold": (1.71, 1.80),
            "ffhot": (1.89, 1.80)}

# 2^16 words at 100 MHz put 165 C into 655 us, far faster than any real ramp, so the run
# exercises the tracker's step rate rather than a rate of drift that the part will meet
RAMP_WORDS = 2 ** 16
WORD_RATE = 100e6

# clock drift decks
PROBES = 3                     # the channel's two data samplers and its dummy
CYCLES = 6
PROBE_SPACING = 5e-12
PROBE_STEP = 0.005
FIRST_EDGE = 0.3e-9


def ramp_supplies(corner):
    if corner not in SUPPLIES:
        raise MeasureError(f"no ramp supplies for corner {corner}")
    return SUPPLIES[corner]


def conditions(corner):
    """conditions that the ramp passes or blends between

    The supply steps at mid-ramp, above the middle temperature, so the cold end is
    never reached at the second supply and is left out.
    """
    start, end = ramp_supplies(corner)
    return [(temp, start) for temp in TEMPERATURES] + [(temp, end) for temp in TEMPERATURES[1:]]


def ramp_temperature(word, words=RAMP_WORDS):
    return TEMPERATURES[0] + (TEMPERATURES[-1] - TEMPERATURES[0]) * word / words


def ramp_supply(word, corner, words=RAMP_WORDS):
    start, end = ramp_supplies(corner)
    return start if word < words / 2 else end


def ramp_rate(words=RAMP_WORDS):
    """degrees per second that the simulated ramp stands for"""
    return (TEMPERATURES[-1] - TEMPERATURES[0]) / (words / WORD_RATE)


# measurement of the ramp's conditions

def condition_steps(temp, vdd, code_pins):
    steps = [f"option temp={temp:g}", f"alter vsupply dc={vdd:.6g}", f"alter vhigh dc={vdd:.6g}"]
    for name, code in code_pins.items():
        steps.append(characterise.alter_code(name, code, vdd))
    return steps


def tag(temp, vdd):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}_{round(vdd * 100):d}"


def balance_idac(params):
    """fractional idac code that cancels the mean photocurrent in the model"""
    afe = params["afe"]
    return (I_MEAN + afe["idac_fixed_a"]) / afe["idac_lsb_a"]


def balanced_output(net_below, below, net_above, above):
    """output interpolated to zero net input current"""
    if net_above == net_below:
        raise MeasureError("two different net currents are needed")
    return below + (above - below) * (0 - net_below) / (net_above - net_below)


def front_end_alone(nodes):
    """the front end without the resting samplers, which load it only through their gates"""
    return spice.instance("xafe", "rx_afe", spice.AFE_PORTS,
                          {port: net for port, net in nodes.items() if port in spice.AFE_PORTS})


def dc_conditions(env, params, plan, bw=3, vga=1, step=8, name="ramp_dc"):
    """idac line, offset, common modes and threshold DAC lines at each condition, in one deck

    A second idac on its own bias, held at the TIA input's voltage, gives the sink current
    at two codes either side of the balance, as the corner's characterisation does. The
    offset scales with the VGA gain, so it is taken by default at the logic's reset codes,
    where the dc step runs.
    """
    below = int(min(max(math.floor(balance_idac(params)), 0), 127 - step))
    nodes = characterise.static_codes({"bw": bw, "vga": vga})
    driven, sources = characterise.driven_codes(["idac", "thh", "thl", "thm"], {"idac": below}, env["vdd"])
    nodes.update(driven)
    # ck100 held low leaves the threshold DACs' retiming latches transparent, so alter reaches them
    nodes["ck100"] = "0"
    # without the samplers the swept dc outputs at tt moved by 1 mV at most, and the deck set up in a third
    # of the time
    body = "\n".join([characterise.far_end(env, f"dc {I_MEAN:.6e}"), sources, front_end_alone(nodes)]
                     + characterise.IDAC_PROBE
                     + [characterise.gain_loop_nodeset("xafe.xtia", env["netlist"])])
    report = ("let afe = v(afe_p) - v(afe_n)\nlet afe_cm = (v(afe_p) + v(afe_n)) / 2\n"
              "let th_h = v(th_hp) - v(th_hn)\nlet th_l = v(th_lp) - v(th_ln)\n"
              "let th_m = v(th_mp) - v(th_mn)\nlet th_cm = (v(th_hp) + v(th_hn)) / 2\n"
              "let pd_v = v(pd)\nlet sink = -i(vprobe)\n")
    steps = []
    for temp, vdd in plan:
        label = tag(temp, vdd)
        codes = {"idac": below, "thh": 0, "thl": 0, "thm": 0}
        steps += condition_steps(temp, vdd, codes) + ["op"] + characterise.gain_loop_guard(f"vcn_{label}")
        steps += [report, "alter vprobe dc=$&pd_v", "op", report]
        steps += [f'echo "@ below_{label} $&afe"', f'echo "@ sinkbelow_{label} $&sink"',
                  f'echo "@ cm_{label} $&afe_cm"', f'echo "@ thcm_{label} $&th_cm"',
                  f'echo "@ h0_{label} $&th_h"', f'echo "@ l0_{label} $&th_l"', f'echo "@ m0_{label} $&th_m"']
        steps += [characterise.alter_code("idac", below + step, vdd), characterise.alter_code("thh", 64, vdd),
                  characterise.alter_code("thl", 64, vdd), characterise.alter_code("thm", 64, vdd), "op", report]
        steps += [f'echo "@ above_{label} $&afe"', f'echo "@ sinkabove_{label} $&sink"',
                  f'echo "@ h64_{label} $&th_h"', f'echo "@ l64_{label} $&th_l"', f'echo "@ m64_{label} $&th_m"']
    results = spice.run(env, name, spice.deck_text(env, "sinduo ramp conditions, dc", body, "\n".join(steps)))

    found = {}
    fields = ["below", "above", "sinkbelow", "sinkabove", "cm", "thcm", "h0", "h64", "l0", "l64", "m0", "m64"]
    for temp, vdd in plan:
        label = tag(temp, vdd)
        characterise.check_gain_loop(spice.need(results, [f"vcn_{label}"], name)[0], f"{name} at {label}")
        values = dict(zip(fields, spice.need(results, [f"{field}_{label}" for field in fields], name)))
        lsb = (values["sinkabove"] - values["sinkbelow"]) / step
        if not lsb > 0:
            raise MeasureError(f"idac sinks less current at the higher code at {temp:g} C, {vdd:g} V")
        zero = values["sinkbelow"] - lsb * below
        found[(temp, vdd)] = {
            "idac_lsb_a": lsb, "idac_fixed_a": -zero,
            "offset_v": balanced_output(I_MEAN - values["sinkbelow"], values["below"],
                                        I_MEAN - values["sinkabove"], values["above"]),
            "afe_cm_v": values["cm"], "th_cm_v": values["thcm"],
            "thresholds": {dac: {"offset_v": values[f"{letter}0"],
                                 "lsb_v": (values[f"{letter}64"] - values[f"{letter}0"]) / 64}
                           for dac, letter in [("high", "h"), ("low", "l"), ("monitor", "m")]},
        }
    return found


TRANSFER_POINTS = characterise.TRANSFER_POINTS


def front_end_codes(env, idac, plan):
    """code nodes of a front-end deck, driven from the first codes of the plan, and their sources"""
    first_codes = plan[0][2][0]
    nodes = characterise.static_codes({"idac": idac})
    driven, sources = characterise.driven_codes(["bw", "vga"], {"bw": first_codes[0], "vga": first_codes[1]},
                                                env["vdd"])
    nodes.update(driven)
    nodes["ck100"] = "0"
    return nodes, sources


def dc_transfers(env, dc, idac, plan, name="ramp_transfer"):
    """dc transfer of the front end at each (temp, vdd, codes) of the plan, in one deck

    The photocurrent is stepped about the sink of the condition's idac line, so the net
    input current runs from -40 to 40 uA through the balance.
    """
    nodes, sources = front_end_codes(env, idac, plan)
    body = "\n".join([characterise.far_end(env, characterise.stepped_source(f"dc {I_MEAN:.6e}")), sources,
                      front_end_alone(nodes), characterise.gain_loop_nodeset("xafe.xtia", env["netlist"])])
    steps = []
    for temp, vdd, codes in plan:
        steps += condition_steps(temp, vdd, {}) + ["op"] + characterise.gain_loop_guard(f"vcn_{tag(temp, vdd)}")
        for bw, vga in codes:
            steps += characterise.transfer_sweep(f"{tag(temp, vdd)}_{bw}_{vga}", bw, vga,
                                                 idac_sink(dc[(temp, vdd)], idac), vdd)
    results = spice.run(env, name, spice.deck_text(env, "sinduo front end, dc transfer", body, "\n".join(steps)))

    found = {}
    for temp, vdd, codes in plan:
        label = f"vcn_{tag(temp, vdd)}"
        characterise.check_gain_loop(spice.need(results, [label], name)[0], f"{name} at {label}")
        found[(temp, vdd)] = swept_transfers(results, tag(temp, vdd), codes, name)
    return found


def idac_sink(line, idac):
    return line["idac_lsb_a"] * idac - line["idac_fixed_a"]


def swept_transfers(results, condition, codes, deck):
    """the dc transfers of one condition, each swept about the idac's sink"""
    return {key(bw, vga): characterise.swept_transfer(results, f"{condition}_{bw}_{vga}", (bw, vga), 0.0, deck)
            for bw, vga in codes}


def ac_conditions(env, idac, plan, dc, name="ramp_ac", noise_codes=None, offset_vga=None, transfer_codes=()):
    """pulse, dc transimpedance, bandwidth, offset and output noise for each (temp, vdd, codes) of the plan,
    and the dc transfer at each of transfer_codes

    The offset of each code comes from its operating point, less the dc transimpedance
    times the net current of the condition's idac line. offset_vga limits the operating
    points to that gain code, and the others scale its offset by their transimpedance,
    because the offset comes from the TIA and s2d ahead of the VGA. noise_codes limits
    .noise in the same way (characterise.code_noise). The noise of every condition runs
    after all the ac sweeps, with KLU turned off, because KLU does not support .noise. Every
    plot is destroyed once read to bound the deck's memory, which reached 4 GB at ff with
    32 codes.
    """
    nodes, sources = front_end_codes(env, idac, plan)
    circuit = [characterise.far_end(env, characterise.stepped_source(f"dc {I_MEAN:.6e} ac 1")), sources,
               spice.afe_instance(nodes)]
    small_signal = ["set wr_singlescale", "set wr_vecnames"]
    noise = ["option sparse"]
    for temp, vdd, codes in plan:
        small_signal += condition_steps(temp, vdd, {}) + ["op"] + characterise.gain_loop_guard(f"vcn_{tag(temp, vdd)}")
        for bw, vga in transfer_codes:
            small_signal += characterise.transfer_sweep(f"{tag(temp, vdd)}_{bw}_{vga}", bw, vga,
                                                        idac_sink(dc[(temp, vdd)], idac), vdd)
        noise += condition_steps(temp, vdd, {}) + ["op"] + characterise.gain_loop_guard(f"vcnnoise_{tag(temp, vdd)}")
        for bw, vga in codes:
            label = f"{tag(temp, vdd)}_{bw}_{vga}"
            code_steps = [characterise.alter_code("bw", bw, vdd), characterise.alter_code("vga", vga, vdd)]
            small_signal += code_steps
            if offset_vga is None or vga == offset_vga:
                small_signal += ["op", "let out = v(afe_p) - v(afe_n)", f'echo "@ out_{label} $&out"']
            small_signal += [
                f"ac lin {characterise.AC_POINTS} 1e3 {characterise.AC_STOP:.4e}",
                "let re_h = real(v(afe_p) - v(afe_n))", "let im_h = imag(v(afe_p) - v(afe_n))",
                f"wrdata {name}_{label}.txt re_h im_h", f'echo "@ ac_{label} 1"', "destroy all"]
            if noise_codes is None or (bw, vga) in noise_codes:
                noise += code_steps + [
                    f"noise v(afe_p,afe_n) iph dec {characterise.NOISE_POINTS} {characterise.NOISE_START:.3e} "
                    f"{characterise.NOISE_STOP:.3e}",
                    "setplot", f'echo "@ noise_{label} $&onoise_total"', "destroy all"]
    circuit += [characterise.gain_loop_nodeset("xafe.xtia", env["netlist"]), ".option klu"]
    text = spice.deck_text(env, "sinduo ramp conditions, ac and noise", "\n".join(circuit),
                           "\n".join(small_signal + noise))
    results = spice.run(env, name, text)

    found = {}
    for temp, vdd, codes in plan:
        for prefix in ["vcn", "vcnnoise"]:
            label = f"{prefix}_{tag(temp, vdd)}"
            characterise.check_gain_loop(spice.need(results, [label], name)[0], f"{name} at {label}")
        tables = {"pulse": {}, "ohms_dc": {}, "bandwidth_hz": {}, "noise_v_rms": {}, "offset_by_code_v": {}}
        line = dc[(temp, vdd)]
        net = I_MEAN - (line["idac_lsb_a"] * idac - line["idac_fixed_a"])
        offsets, noises_found = {}, {}
        for bw, vga in codes:
            label = f"{tag(temp, vdd)}_{bw}_{vga}"
            spice.need(results, [f"ac_{label}"], name)
            wave = measure.read_wrdata(os.path.join(env["dir"], f"{name}_{label}.txt"))
            f, h = wave["frequency"], wave["re_h"] + 1j * wave["im_h"]
            t, v = characterise.pulse_from_ac(f, h)
            tables["pulse"][key(bw, vga)] = {"t0_s": float(t[0]), "dt_s": characterise.PULSE_STEP,
                                            "v_per_a": [float(x) for x in v]}
            tables["ohms_dc"][key(bw, vga)] = characterise.dc_gain(f, h)
            tables["bandwidth_hz"][key(bw, vga)] = characterise.ac_bandwidth(f, h)
            if offset_vga is None or vga == offset_vga:
                out = spice.need(results, [f"out_{label}"], name)[0]
                offsets[(bw, vga)] = out - characterise.dc_gain(f, h) * net
            if noise_codes is None or (bw, vga) in noise_codes:
                rms = spice.need(results, [f"noise_{label}"], name)[0]
                if not rms > 0:
                    raise MeasureError(f"output noise {rms} at {label}")
                noises_found[(bw, vga)] = rms
        tables["offset_by_code_v"] = code_offsets(offsets, tables["ohms_dc"], codes, offset_vga)
        if transfer_codes:
            tables["transfer"] = swept_transfers(results, tag(temp, vdd), transfer_codes, name)
        if noise_codes is None:
            tables["noise_v_rms"] = {key(*code): value for code, value in noises_found.items()}
        else:
            tables["noise_v_rms"] = {key(*code): value for code, value in characterise.code_noise(noises_found).items()}
        found[(temp, vdd)] = tables
    return found


def code_offsets(measured, ohms, codes, nominal_vga=None):
    """offset of every code, a code without its own operating point scaled from the nominal gain's"""
    found = {}
    for bw, vga in codes:
        if (bw, vga) in measured:
            found[key(bw, vga)] = measured[(bw, vga)]
        elif nominal_vga is not None and (bw, nominal_vga) in measured:
            found[key(bw, vga)] = measured[(bw, nominal_vga)] * ohms[key(bw, vga)] / ohms[key(bw, nominal_vga)]
        else:
            raise MeasureError(f"no offset measured at bw {bw}")
    return found


def every_code_tables(env, idac, plan, dc):
    """every code at each condition of the plan, and the dc transfers that training runs on, in one deck

    Operating points run at the nominal gain only and .noise at every bw code of the
    nominal gain and every gain of the nominal bw, as in the corner's characterisation.
    """
    every_code = [(bw, vga) for bw in characterise.BW_CODES for vga in characterise.VGA_CODES]
    return ac_conditions(env, idac, [(*condition, every_code) for condition in plan], dc, name="ramp_codes",
                         noise_codes=characterise.noise_codes(), offset_vga=characterise.NOMINAL_CODE[1],
                         transfer_codes=characterise.TRANSFER_CODES)


def channel_clock(env, dc, extra):
    """one channel's clock path with the loads that the lane puts on it"""
    vdd = env["vdd"]
    width = PERIOD / 2 - CLOCK_EDGE
    first = dc[(TRAIN_TEMP, ramp_supplies(env["corner"])[0])]
    return "\n".join([
        f"vsupply supply 0 {vdd:.6g}",
        f"vck ck_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
        f"{width:.6e} {PERIOD:.6e})",
        "rck ck_source ck 100",
        "xcb ck clk supply 0 clkbuf",
        "cw_clk clk 0 15f",
        f"vthp thp 0 dc {first['th_cm_v']:.6f}",
        f"vthn thn 0 dc {first['th_cm_v']:.6f}",
        "xdm 0 clk 0 load_out 0 dm0 dm1 dm2 dm3 supply 0 demux",
        "xdl clk supply 0 clkload",
        extra,
    ])


def clock_condition_steps(temp, vdd):
    width = PERIOD / 2 - CLOCK_EDGE
    return [f"option temp={temp:g}", f"alter vsupply dc={vdd:.6g}",
            f"alter @vck[pulse] = [ 0 {vdd:.6g} {FIRST_EDGE:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{width:.6e} {PERIOD:.6e} ]"]


def pin_delays(env, dc, plan):
    """bench edge to the loaded clock pin at each condition, second edge"""
    samplers = "\n".join([f"xs{n} cm cm thp thn clk q{n} qb{n} 0 0 0 0 0 supply 0 sampler" for n in range(2)]
                         + ["xdsm supply supply supply supply clk dsq dsqb 0 0 0 0 0 supply 0 sampler"])
    first = dc[(TRAIN_TEMP, ramp_supplies(env["corner"])[0])]
    body = channel_clock(env, dc, f"vcm cm 0 dc {first['afe_cm_v']:.6f}\n{samplers}\n" + characterise.FAST)
    stop = FIRST_EDGE + PERIOD + PERIOD / 2
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for temp, vdd in plan:
        steps += clock_condition_steps(temp, vdd) + [
            f"alter vcm dc={dc[(temp, vdd)]['afe_cm_v']:.6f}", f"alter vthp dc={dc[(temp, vdd)]['th_cm_v']:.6f}",
            f"alter vthn dc={dc[(temp, vdd)]['th_cm_v']:.6f}"]
        steps += [f"tran 2p {stop:.4e} 0 {characterise.MAX_STEP:.0e}", f"wrdata ramp_pin_{tag(temp, vdd)}.txt v(clk)",
                  f'echo "@ pin_{tag(temp, vdd)} 1"']
    results = spice.run(env, "ramp_pin", spice.deck_text(env, "sinduo ramp conditions, clock pin", body,
                                                         "\n".join(steps)))
    delays = {}
    for temp, vdd in plan:
        spice.need(results, [f"pin_{tag(temp, vdd)}"], "ramp_pin")
        wave = measure.read_wrdata(os.path.join(env["dir"], f"ramp_pin_{tag(temp, vdd)}.txt"))
        rising = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, rising=True)
        late = rising[rising > FIRST_EDGE + PERIOD - CLOCK_EDGE]
        if len(late) == 0:
            raise MeasureError(f"the clock pin never rises a second time at {temp:g} C, {vdd:g} V")
        delays[(temp, vdd)] = characterise.clock_delay(late[0], FIRST_EDGE)
    return delays


def probe_offsets(centre):
    count = PROBES * CYCLES
    first = centre - PROBE_SPACING * (count - 1) / 2
    return first + PROBE_SPACING * np.arange(count)


def probe_points(cm, edges, offsets, sign):
    """one side of a differential input that steps up at edge + offset and falls back while the clock is low"""
    low, high = cm - sign * PROBE_STEP / 2, cm + sign * PROBE_STEP / 2
    points = [(0.0, low)]
    for edge, offset in zip(edges, offsets):
        rise, fall = edge + offset, edge + 0.82 * PERIOD
        points += [(rise, low), (rise + 2e-12, high), (fall, high), (fall + 10e-12, low)]
    return points


def decision_delays(env, dc, pins, plan, aperture):
    """bench edge to the sampling instant at each condition, looked for about aperture after the pin

    The channel's three samplers, its dummy among them, probe a window around the pin
    crossing with one input step each a cycle, so six cycles place eighteen steps. Every
    condition runs in one deck, its probe waveforms set by alter.
    """
    # the first edge only wakes the path up, as the pin deck does
    edges = FIRST_EDGE + CLOCK_EDGE / 2 + PERIOD * np.arange(1, CYCLES + 1)
    stop = edges[-1] + PERIOD
    windows = {condition: probe_offsets(pins[condition] + aperture) for condition in plan}

    def waveforms(condition):
        cm, offsets = dc[condition]["afe_cm_v"], windows[condition]
        return {f"vin{n}{side}": probe_points(cm, edges, offsets[n * CYCLES:(n + 1) * CYCLES], sign)
                for n in range(PROBES) for side, sign in (("p", 1), ("n", -1))}

    lines = []
    for source, points in waveforms(plan[0]).items():
        lines.append(f"{source} {source[1:]} 0 {characterise.pwl(points)}")
    for n in range(PROBES):
        lines.append(f"xs{n} in{n}p in{n}n thp thn clk q{n} qb{n} 0 0 0 0 0 supply 0 sampler")
    body = channel_clock(env, dc, "\n".join(lines) + "\n" + characterise.FAST)

    steps = ["set wr_singlescale", "set wr_vecnames"]
    for condition in plan:
        th_cm = dc[condition]["th_cm_v"]
        steps += clock_condition_steps(*condition) + [f"alter vthp dc={th_cm:.6f}", f"alter vthn dc={th_cm:.6f}"]
        for source, points in waveforms(condition).items():
            steps.append(f"alter @{source}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + " ]")
        steps += [f"tran 2p {stop:.4e} 0 5p",
                  f"wrdata ramp_aperture_{tag(*condition)}.txt " + " ".join(f"v(q{n})" for n in range(PROBES)),
                  f'echo "@ aperture_{tag(*condition)} 1"']
    results = spice.run(env, "ramp_aperture", spice.deck_text(env, "sinduo ramp conditions, sampling instant",
                                                              body, "\n".join(steps)))

    delays = {}
    for condition in plan:
        spice.need(results, [f"aperture_{tag(*condition)}"], "ramp_aperture")
        wave = measure.read_wrdata(os.path.join(env["dir"], f"ramp_aperture_{tag(*condition)}.txt"))
        outputs = [wave[f"v(q{n})"] for n in range(PROBES)]
        delays[condition] = sampling_instant(wave["time"], outputs, edges, windows[condition], condition[1])
    return delays


def sampling_instant(t, outputs, edges, offsets, vdd):
    """instant between the probes' last caught and first missed input steps

    Probe n steps at offsets[n * cycles + c] in cycle c, so the decisions in that order
    fall from 1 to 0 as the offset grows. The two decisions at the turn may swap, because
    they come from different samplers or cycles that differ by a fraction of a ps.
    """
    if len(outputs) * len(edges) != len(offsets) or len(offsets) < 4:
        raise MeasureError("one offset is needed for every probe and cycle")
    decided = []
    for output in outputs:
        decided += list(measure.sample(t, output, np.asarray(edges) + 0.78 * PERIOD) > vdd / 2)
    caught = int(np.sum(decided))
    if not decided[0] or decided[-1] or not all(decided[:caught - 1]) or any(decided[caught + 1:]):
        raise MeasureError(f"sampling instant not bracketed: decisions {[int(d) for d in decided]}")
    # each step takes 2 ps to rise, so its midpoint lies 1 ps after its start
    return float(offsets[0] + (caught - 0.5) * (offsets[1] - offsets[0]) + 1e-12)


# parameter sets along the ramp

def condition_set(base, temp, vdd, dc, ac, drift):
    """the base set with every figure measured at the condition put in its place

    Sampler offsets, trim steps, the soft limit and the mute output stay at the corner's
    values. The ramp decks measure the front end, the DACs and the clock path at each
    condition, and a sampler deck at six conditions would cost more than the rest of the
    bench, while the trip points are set by the trim search at training and move little.
    Codes not measured at the condition keep the base set's figures, because the
    behavioural lane wants every code, and after training only the trained code is used.
    A dc transfer in ac takes the place of the base set's at its code. The level table is
    dropped, because the ramp's sets carry a dc transfer and the table was fitted against
    the linear response at the corner's own condition.
    """
    params = copy.deepcopy(base)
    params["afe"].pop("history", None)
    params["generator"] = f"{base.get('generator', '')}; {temp:g} C, {vdd:g} V from the ramp decks"
    params["temp_c"], params["vdd"] = temp, vdd
    for table, values in ac.items():
        params["afe"].setdefault(table, {}).update(values)
    for name in ["offset_v", "idac_lsb_a", "idac_fixed_a"]:
        params["afe"][name] = dc[name]
    params["thresholds"] = copy.deepcopy(dc["thresholds"])
    params["clock"]["delay_s"] = [value + drift for value in base["clock"]["delay_s"]]
    params["clock"]["phase_s"] = [value + drift for value in base["clock"]["phase_s"]]
    return params


def blend(low, high, weight):
    """low and high mixed by weight, number by number; what is not a number comes from the nearer"""
    if isinstance(low, dict):
        if set(low) != set(high):
            raise MeasureError("the sets to blend hold different figures")
        return {name: blend(low[name], high[name], weight) for name in low}
    if isinstance(low, list):
        if len(low) != len(high):
            raise MeasureError("the sets to blend hold lists of different lengths")
        return [blend(a, b, weight) for a, b in zip(low, high)]
    if isinstance(low, (int, float)) and not isinstance(low, bool):
        if isinstance(low, int) and isinstance(high, int) and low == high:
            return low
        return (1 - weight) * low + weight * high
    return low if weight < 0.5 else high


def set_at(sets, temp, vdd):
    """parameters at a temperature between the measured ones, at one supply"""
    measured = sorted(t for t, v in sets if v == vdd)
    if len(measured) < 2 or not measured[0] <= temp <= measured[-1]:
        raise MeasureError(f"no measured conditions around {temp:g} C at {vdd:g} V")
    for below, above in zip(measured, measured[1:]):
        if below <= temp <= above:
            weight = (temp - below) / (above - below)
            mixed = blend(sets[(below, vdd)], sets[(above, vdd)], weight)
            mixed["temp_c"], mixed["vdd"] = temp, vdd
            return mixed
    raise MeasureError(f"{temp:g} C falls between no pair of measured conditions")


def ramp_word(temp, words=RAMP_WORDS):
    return int(round((temp - TEMPERATURES[0]) / (TEMPERATURES[-1] - TEMPERATURES[0]) * words))


def schedule(sets, corner, lock_word, words=RAMP_WORDS):
    """knots of the ramp from the lock onward, at each measured temperature and on both sides of the step

    The behavioural lane interpolates linearly between knots, as the ramp's temperature
    runs linearly in words.
    """
    middle = words // 2
    knots = [(word, set_at(sets, ramp_temperature(word, words), ramp_supply(word, corner, words)))
             for word in sorted({ramp_word(temp, words) for temp in TEMPERATURES} | {middle - 1, middle})]
    return [(lock_word + word, params) for word, params in knots]


def dc_output(params, codes, idac, by_code=True):
    """front-end output with no pulse at the mean photocurrent, at a code and an idac setting

    by_code=False takes afe.offset_v, the offset at the nominal code, for every code.
    """
    afe = params["afe"]
    code = f"{codes[0]},{codes[1]}"
    if by_code and code not in afe.get("offset_by_code_v", {}):
        raise MeasureError(f"no offset measured at bw,vga {code}")
    offset = afe["offset_by_code_v"][code] if by_code else afe["offset_v"]
    return offset + afe["ohms_dc"][code] * (I_MEAN - (afe["idac_lsb_a"] * idac - afe["idac_fixed_a"]))


def measure_conditions(env, base):
    """every figure of the ramp that needs no trained code

    base holds the corner's own figures that no condition measures again. Every code is
    measured at the training condition and at the corner's own, where the corner's
    training runs, with the dc transfers that training runs on, and both sets are
    returned with the conditions' dc lines and delays.
    """
    corner = env["corner"]
    start, _ = ramp_supplies(corner)
    plan = conditions(corner)
    reference = (env["temp"], env["vdd"])
    if reference not in plan:
        raise MeasureError(f"the corner's own condition {reference} is not one of the ramp's")
    first = (TRAIN_TEMP, start)

    dc = dc_conditions(env, base, plan)
    pins = pin_delays(env, dc, plan)

    # the corner's clock delay less the pin delay there centres every probe window
    aperture = float(np.mean(base["clock"]["delay_s"])) - pins[reference]
    decisions = decision_delays(env, dc, pins, plan, aperture)

    codes = every_code_tables(env, int(round(balance_idac(base))), sorted({first, reference}), dc)
    return {
        "plan": plan, "first": first, "reference": reference, "dc": dc, "decisions": decisions,
        "training": condition_set(base, *first, dc[first], codes[first], decisions[first] - decisions[reference]),
        "corner": condition_set(base, *reference, dc[reference], codes[reference], 0.0),
    }


def with_transfer(params, codes, transfer):
    """the set with the dc transfer of a code, which sets the front end's law at every code it serves

    Any level table is dropped, as it already holds the compression that the transfer applies.
    """
    changed = copy.deepcopy(params)
    changed["afe"].pop("history", None)
    changed["afe"].setdefault("transfer", {})[key(codes["bw"], codes["vga"])] = copy.deepcopy(transfer)
    return changed


def run(env, measured, trainer, trained=None, swept=None):
    """training at -40 C on the front end's law there, then the ramp on tracking alone

    measured is what measure_conditions returns. trainer(params, track_words, schedule)
    trains on params, tracks for track_words words with the schedule's knots in force, and
    returns what train.train returns. A training that ends with a cause is returned as it
    is. Training runs once alone and once more with the ramp, because the knots are counted
    from the start of the run. trained, a training already run on measured["training"],
    stands in for the first. From the lock on, every condition's set holds the dc transfer
    of the trained codes at that condition, swept for all of them in one deck, so the
    tracker meets the levels of the front end's law as the lane meets the transistors'.
    swept, what dc_transfers returned for those codes at every condition, stands in for
    that deck.
    """
    corner = env["corner"]
    plan, first, dc, decisions = measured["plan"], measured["first"], measured["dc"], measured["decisions"]
    training = measured["training"]

    # training alone, which may end with a cause
    if trained is None:
        trained = trainer(training, 0, None)
    if not trained["locked"]:
        return trained
    codes = (trained["codes"]["bw"], trained["codes"]["vga"])
    idac = trained["codes"]["idac"]

    # the trained codes at every condition, each with its own dc transfer
    found = ac_conditions(env, idac, [(temp, vdd, [codes]) for temp, vdd in plan], dc)
    if swept is None:
        swept = dc_transfers(env, dc, idac, [(*condition, [codes]) for condition in plan])
    if any(key(*codes) not in swept.get(condition, {}) for condition in plan):
        raise MeasureError(f"no dc transfer at bw,vga {key(*codes)} for every condition of the ramp")
    sets = {}
    for condition in plan:
        drift = decisions[condition] - decisions[first]
        params = condition_set(training, *condition, dc[condition], found[condition], drift)
        params["afe"]["transfer"] = {key(*codes): swept[condition][key(*codes)]}
        sets[condition] = params

    # training sees its own set up to the lock, the ramp's sets from there
    lock = trained["lock_cycle"]
    knots = [(0, training), (lock - 1, training)] + schedule(sets, corner, lock)
    result = trainer(training, RAMP_WORDS, knots)
    again = (result["codes"]["bw"], result["codes"]["vga"], result["lock_cycle"])
    if not result["locked"] or again != (*codes, lock):
        raise MeasureError("training on the same set and seed locked elsewhere the second time")
    result["drift_s"] = {condition: decisions[condition] - decisions[first] for condition in plan}
    result["dc_drift_v"] = {
        by_code: {condition: dc_output(sets[condition], codes, idac, by_code)
                  - dc_output(sets[first], codes, idac, by_code) for condition in plan}
        for by_code in (True, False)}
    result["trained_idac"] = idac
    return result
