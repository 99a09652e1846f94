import os
import re

import numpy as np

import measure
import prbs
import spice
from measure import MeasureError

UI = 312.5e-12
PERIOD = 4 * UI
EDGE = 100e-12 / 0.8           # 100 ps 10-90 %, as a linear ramp
CLOCK_EDGE = 50e-12
MAX_STEP = 20e-12

# far end: 40 uApp OMA at 10 dB extinction ratio
OMA = 40e-6
EXTINCTION = 10.0
I_ZERO = OMA / (EXTINCTION - 1)
I_ONE = EXTINCTION * I_ZERO
I_MEAN = (I_ZERO + I_ONE) / 2

# the lane's light can be moved off OMA for runs outside CI, while the parameter set
# stays characterised at the mean photocurrent of OMA
LANE_OMA_VARIABLE = "SINDUO_LANE_OMA_UAPP"

CODE_WIDTHS = {"idac": 7, "bw": 3, "vga": 2, "thh": 7, "thl": 7, "thm": 8}
SAMPLERS = ["h0", "h1", "h2", "h3", "l0", "l1", "l2", "l3", "m"]
BW_CODES = range(8)
VGA_CODES = range(4)
NOMINAL_CODE = (3, 1)

# small-signal sweep on a linear grid, so that the pulse comes from one inverse FFT
AC_POINTS = 101
AC_STOP = 10e9
# logarithmic sweep for the response plot
AC_LOG_POINTS = 20
AC_LOG_START = 10e6
NOISE_POINTS = 5
NOISE_START = 1e7
NOISE_STOP = 1e10
PULSE_STEP = UI / 32
PULSE_START = -2 * UI
PULSE_STOP = 16 * UI

# precoded PRBS7 fit of the front end
FIT_BITS = 136
FIT_POST = 20
HISTORY_FROM = 4
DATA_START = 1e-9
TRAN_STEP = 25e-12

APERTURE_STEPS = 13
APERTURE_SPACING = 8e-12
APERTURE_GUESS = 40e-12
SWING_FIT = 0.5
SAMPLER_LEVELS = 14
# the grid never holds 0 V, where a symmetric sampler at trim code 0 trips exactly and decides either way
SAMPLER_RANGE = (-0.0156, 0.0924)
SAMPLER_PASSES = 2
TRIM_BITS = (1, 2, 4, 8)

# the supply net is not named vdd, because ngspice reads a node named like the
# vdd parameter as that parameter once it passes into a subcircuit
FAR_END = """\
* far end: photocurrent, photodiode junction, bond wire
iph 0 pd_anode {source}
cpd pd_anode 0 120f
lbond pd_anode pd 250p
iiref 0 iref dc 10u
vsupply supply 0 {vdd}
vhigh high 0 {vdd}
"""

FAST = ".option klu method=gear bypass=1"
# the whole lane runs with trapezoidal integration and more iterations a step, because
# at ss the input pad's ESD diodes stalled gear integration
ROBUST = ".option klu bypass=1 itl4=40"


# the TIA's gain loop holds vcn at 0.73 to 1.12 V over the corners from -40 to 125 C. Where the direct
# solve of an operating point fails, gmin stepping can end on solutions of the loop that power-up never
# reaches (vcn near 0 or 0.5 V, string nodes far outside the rails), so an operating point outside this
# range is solved again by stepping the supplies up from zero, and a figure never rests on one
GAIN_LOOP_NODE = "xafe.xtia.vcn"
GAIN_LOOP_RANGE_V = (0.6, 1.3)


# operating point of the gain loop's nodes, close at every corner; without it the direct solve too
# ended on states with the reference string hundreds of volts outside the rails
GAIN_LOOP_START_V = {"vm": 0.85, "in1": 0.88, "in2": 0.82, "tp": 0.9, "bt": 0.8, "o1": 0.8, "o2": 0.9,
                     "p": 0.85, "q": 0.85, "nb": 0.8}


def extracted_cells(netlist):
    """cells that the netlist takes from a layout; a netlist that cannot be read stops the bench"""
    try:
        return spice.extracted_cells(netlist)
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {netlist}: {error}") from error


def gain_loop_nodeset(tia, netlist):
    """.nodeset line that starts the TIA's gain loop near its operating point, for the TIA instance tia,
    whose loop nodes the extraction names xbias_NET and the schematic xbias.NET"""
    joint = "_" if "tia" in extracted_cells(netlist) else "."
    settings = [f"v({tia}.vcn)=0.85", f"v({tia}.vcp)=0.9"]
    settings += [f"v({tia}.xbias{joint}{net})={level:g}" for net, level in GAIN_LOOP_START_V.items()]
    return ".nodeset " + " ".join(settings)


def gain_loop_guard(name, node=GAIN_LOOP_NODE):
    """control lines after an operating point: outside the loop's range it is solved again with source
    stepping, which every later analysis of the deck keeps, and vcn is echoed under name"""
    low, high = GAIN_LOOP_RANGE_V
    return [f"let loop_off = (v({node}) lt {low:g}) + (v({node}) gt {high:g})",
            "if loop_off > 0", "option gminsteps=0", "op", "end",
            f'echo "@ {name} $&v({node})"']


def check_gain_loop(vcn, where):
    """the TIA's gain loop control of an operating point, refused outside its working range"""
    low, high = GAIN_LOOP_RANGE_V
    if not (isinstance(vcn, (int, float, np.floating)) and np.isfinite(vcn) and low <= vcn <= high):
        raise MeasureError(f"the TIA's gain loop sits at vcn = {vcn} V in {where}, outside {low:g} to {high:g} V, "
                           "a state that the circuit does not reach from power-up")
    return float(vcn)


def far_end(env, source):
    return FAR_END.format(source=source, vdd=f"{env['vdd']:.6g}")


def key(bw, vga):
    return f"{bw},{vga}"


def pwl(points):
    rows = [f"{t:.6e} {v:.6e}" for t, v in points]
    return "pwl(\n+ " + "\n+ ".join(rows) + ")"


def lane_oma():
    """OMA of the lane's far end in A, from SINDUO_LANE_OMA_UAPP when it is set"""
    text = os.environ.get(LANE_OMA_VARIABLE)
    if text is None:
        return OMA
    try:
        value = float(text) * 1e-6
    except ValueError:
        raise MeasureError(f"{LANE_OMA_VARIABLE}={text!r} is not an OMA in uApp") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{LANE_OMA_VARIABLE}={text!r} is not a positive OMA in uApp")
    return value


def light_levels(oma):
    """zero and one photocurrent at the far end's extinction ratio"""
    zero = oma / (EXTINCTION - 1)
    return zero, EXTINCTION * zero


def photocurrent(bits, start, zero=I_ZERO, one=I_ONE):
    """bits as light, with linear edges centred on the bit boundaries"""
    levels = np.where(np.asarray(bits) > 0, one, zero)
    points = [(0.0, zero)]
    previous = zero
    for n, level in enumerate(levels):
        if level != previous:
            boundary = start + n * UI
            points += [(boundary - EDGE / 2, previous), (boundary + EDGE / 2, level)]
            previous = level
    return pwl(points)


def static_codes(codes):
    """code pins tied high or low; trims at 0 unless given as trim_<sampler>"""
    nodes = {}
    for name, width in CODE_WIDTHS.items():
        for i, bit in enumerate(spice.code_bits(codes.get(name, 0), width)):
            nodes[f"{name}{i}"] = "high" if bit else "0"
    nodes["mute"] = "high" if codes.get("mute", 0) else "0"
    for sampler in SAMPLERS:
        for i, bit in enumerate(spice.code_bits(codes.get(f"trim_{sampler}", 0), 5)):
            nodes[f"trim_{sampler}_{i}"] = "high" if bit else "0"
    return nodes


def driven_codes(names, codes, vdd):
    """code pins driven by sources that .control can alter"""
    nodes, lines = {}, []
    for name in names:
        width = CODE_WIDTHS.get(name, 1)
        for i, bit in enumerate(spice.code_bits(codes.get(name, 0), width)):
            pin = f"{name}{i}" if name in CODE_WIDTHS else name
            nodes[pin] = pin
            lines.append(f"vc_{pin} {pin} 0 dc {bit * vdd:.6g}")
    return nodes, "\n".join(lines)


def alter_code(name, code, vdd):
    if name not in CODE_WIDTHS:
        return f"alter vc_{name} dc={code * vdd:.6g}"
    bits = spice.code_bits(code, CODE_WIDTHS[name])
    return "\n".join(f"alter vc_{name}{i} dc={bit * vdd:.6g}" for i, bit in enumerate(bits))


def signed_code(value, width):
    """sign-magnitude code: top bit set for a negative value"""
    magnitude = abs(int(value))
    if magnitude >= 2 ** (width - 1):
        raise MeasureError(f"{value} does not fit a {width}-bit sign-magnitude code")
    return magnitude | (2 ** (width - 1) if value < 0 else 0)


def trim_code(value):
    return signed_code(value, 5)


# dc transfers

def line_fit(x, y):
    """slope and intercept by least squares"""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise MeasureError("a line needs two distinct points or more")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def balance_code(codes, outputs):
    """idac code, fractional, where the output crosses zero"""
    for (low, high), (v_low, v_high) in zip(zip(codes, codes[1:]), zip(outputs, outputs[1:])):
        if v_low == 0 or (v_low < 0) != (v_high < 0):
            return low + (high - low) * v_low / (v_low - v_high)
    raise MeasureError(f"idac cannot cancel the mean photocurrent ({outputs[0]:.3f} V at code {codes[0]}, "
                       f"{outputs[-1]:.3f} V at code {codes[-1]})")


def tanh_swing(current, output, ohms, fit_range):
    """swing vs of output = vs * tanh(ohms * current / vs), over |ohms * current| <= fit_range"""
    current, output = np.asarray(current, dtype=float), np.asarray(output, dtype=float)
    linear = ohms * current
    inside = np.abs(linear) <= fit_range
    if inside.sum() < 5:
        raise MeasureError("too few points of the input sweep inside the fitted range")
    if np.max(np.abs(output[inside])) < 0.05 * fit_range:
        raise MeasureError("the output does not follow the input sweep")
    candidates = np.geomspace(0.05, 20.0, 2000)
    errors = [np.sum((swing * np.tanh(linear[inside] / swing) - output[inside]) ** 2) for swing in candidates]
    best = int(np.argmin(errors))
    return float(candidates[best])


# a second idac on its own bias, held at the TIA input by vprobe, whose current is the sink
IDAC_PROBE = ["xbias_probe iref_probe vga_probe idac_probe tdac_probe supply 0 bias",
              "iiref_probe 0 iref_probe dc 10u",
              "xidac_probe probe idac0 idac1 idac2 idac3 idac4 idac5 idac6 idac_probe supply 0 idac",
              "vprobe probe 0 dc 0.9"]


def front_end_circuit(env, codes):
    """the front end with every code pin on a source, and a second idac on its own bias whose output is
    held at the TIA input, which measures the sink current"""
    vdd = env["vdd"]
    nodes = static_codes({})
    driven, sources = driven_codes(["idac", "bw", "vga", "thh", "thl", "thm", "mute"], codes, vdd)
    nodes.update(driven)
    return "\n".join([far_end(env, stepped_source(f"dc {I_MEAN:.6e} ac 1")), sources, spice.afe_instance(nodes)]
                     + IDAC_PROBE
                     + [gain_loop_nodeset("xafe.xtia", env["netlist"]), ".option klu"])


DC_REPORT = ("let afe = v(afe_p) - v(afe_n)\n"
             "let afe_cm = (v(afe_p) + v(afe_n)) / 2\n"
             "let th_h = v(th_hp) - v(th_hn)\n"
             "let th_l = v(th_lp) - v(th_ln)\n"
             "let th_m = v(th_mp) - v(th_mn)\n"
             "let th_cm = (v(th_hp) + v(th_hn)) / 2\n"
             "let pd_v = v(pd)\n")
DC_CODES = {"bw": 3, "vga": 3}
THRESHOLD_CODES = [0, 64, 127]
IDAC_CODES = list(range(0, 128, 12)) + [127]


def dc_steps(vdd):
    """idac and threshold DAC transfers, offset, common modes, soft limit and mute, all at DC_CODES"""
    steps = ["op"] + gain_loop_guard("tia_vcn") + [DC_REPORT, 'echo "@ afe_cm $&afe_cm"', 'echo "@ th_cm $&th_cm"']
    for code in THRESHOLD_CODES:
        steps += [alter_code("thh", code, vdd), alter_code("thl", code, vdd), alter_code("thm", code, vdd),
                  "op", DC_REPORT,
                  f'echo "@ th_h{code} $&th_h"', f'echo "@ th_l{code} $&th_l"', f'echo "@ th_m{code} $&th_m"']
    for magnitude in [127]:
        steps += [alter_code("thm", signed_code(-magnitude, 8), vdd), "op", DC_REPORT,
                  f'echo "@ th_mneg{magnitude} $&th_m"']
    steps += [alter_code("thh", 0, vdd), alter_code("thl", 0, vdd), alter_code("thm", 0, vdd)]

    # the TIA input is a virtual ground, so the probe holds the voltage of the first operating point;
    # each output is also kept in a variable for the balance search
    steps += ["alter vprobe dc=$&pd_v"]
    for code in IDAC_CODES:
        steps += [alter_code("idac", code, vdd), "op", DC_REPORT, "let sink = -i(vprobe)",
                  f'echo "@ afe{code} $&afe"', f'echo "@ sink{code} $&sink"', f'set afe{code} = "$&afe"']

    # soft limit: the input current swept around the balance, set from the code sweep in python
    steps += ["alter vc_mute dc=%g" % vdd, alter_code("idac", 64, vdd), "op", DC_REPORT, 'echo "@ mute $&afe"',
              "alter vc_mute dc=0"]
    return steps


def dc_figures(results, deck):
    """the figures of dc_steps from the values that the deck echoed"""
    get = lambda names: spice.need(results, names, deck)  # noqa: E731
    afe_cm, th_cm, mute_v = get(["afe_cm", "th_cm", "mute"])
    check_gain_loop(get(["tia_vcn"])[0], deck)
    high = get([f"th_h{code}" for code in THRESHOLD_CODES])
    low = get([f"th_l{code}" for code in THRESHOLD_CODES])
    monitor = get([f"th_m{code}" for code in THRESHOLD_CODES])
    monitor_negative = get(["th_mneg127"])
    outputs = get([f"afe{code}" for code in IDAC_CODES])
    sinks = get([f"sink{code}" for code in IDAC_CODES])

    idac_lsb, idac_zero = line_fit(IDAC_CODES, sinks)
    if not idac_lsb > 0:
        raise MeasureError(f"idac sinks less current at higher codes (slope {idac_lsb:.3g} A a code)")
    high_lsb, high_offset = line_fit(THRESHOLD_CODES, high)
    low_lsb, low_offset = line_fit(THRESHOLD_CODES, low)
    monitor_lsb, monitor_offset = line_fit(THRESHOLD_CODES + [-127], monitor + monitor_negative)

    # the idac sweep is also a sweep of the net input current, which gives the soft limit
    balance = balance_code(IDAC_CODES, outputs)
    net = I_MEAN - (idac_lsb * np.array(IDAC_CODES) + idac_zero)
    centre = np.argsort(np.abs(net))[:3]
    ohms, offset = line_fit(net[centre], np.array(outputs)[centre])
    swing = tanh_swing(net, np.array(outputs) - offset, ohms, SWING_FIT)
    return {
        "afe_cm_v": afe_cm, "th_cm_v": th_cm, "mute_v": mute_v,
        "idac_lsb_a": idac_lsb, "idac_fixed_a": -idac_zero, "idac_balance": balance,
        "offset_v": offset, "ohms_dc": ohms, "swing_v": swing,
        "high": (high_offset, high_lsb), "low": (low_offset, low_lsb), "monitor": (monitor_offset, monitor_lsb),
        "idac_codes": IDAC_CODES, "idac_outputs": outputs,
    }


def dc_transfers(env):
    """the dc figures alone"""
    circuit = front_end_circuit(env, DC_CODES)
    text = spice.deck_text(env, "sinduo dc transfers", circuit, "\n".join(dc_steps(env["vdd"])))
    return dc_figures(spice.run(env, "dc_transfers", text), "dc_transfers")


# photocurrent steps of the dc transfer about its centre; at 10 uA the cubic through the
# points missed the steep middle of the ff transfer by 9 % in slope
TRANSFER_STEP = 4e-6
TRANSFER_POINTS = 21
# at ss the step at vga 3 still moved 6 mV over the second half of an 8 ns hold, 2.1 mV over 16 ns
TRANSFER_HOLD = 16e-9
TRANSFER_EDGE = 1e-9
TRANSFER_SETTLE_V = 4e-3
# one transfer serves every bw code of its gain (behaviour.transfer_law), so the gain codes that
# training visits are swept at bw 3 alone
TRANSFER_CODES = [(3, vga) for vga in reversed(VGA_CODES)]


def transfer_steps():
    return TRANSFER_STEP * (np.arange(TRANSFER_POINTS) - (TRANSFER_POINTS - 1) / 2)


def stepped_source(source):
    """a photocurrent source that a transfer sweep can step in a transient, idle at the mean light"""
    return f"{source} pwl(0 {I_MEAN:.6e} 1 {I_MEAN:.6e})"


def transfer_sweep(label, bw, vga, centre, vdd):
    """control lines of a dc transfer at one code: the photocurrent steps about centre, and each step
    is read at the end of its hold and half a hold earlier

    Under the sign-off's start-up file a dc sweep solved every point from scratch, at about
    1.4 CPU s a point in the front-end deck, so the steps run as one staircase transient
    instead, about 9 CPU s a code at ss. At tt it came within 1.4 mV of the dc sweep.
    """
    currents = centre + transfer_steps()
    period = TRANSFER_HOLD + TRANSFER_EDGE
    points = [(k * period + offset, current) for k, current in enumerate(currents) for offset in (0, TRANSFER_HOLD)]
    stop = points[-1][0]
    steps = [alter_code("bw", bw, vdd), alter_code("vga", vga, vdd),
             "alter @iph[pwl] = [ " + " ".join(f"{t:.4e} {current:.6e}" for t, current in points) + " ]",
             f"tran 0.1n {stop:.4e} 0 2n", "let swept = v(afe_p) - v(afe_n)"]
    for point in range(TRANSFER_POINTS):
        end = point * period + TRANSFER_HOLD
        steps += [f"meas tran end{point} find swept at={end - 0.05e-9:.4e}",
                  f"meas tran mid{point} find swept at={end - TRANSFER_HOLD / 2:.4e}",
                  f'echo "@ transfer_{label}_{point} $&end{point}"', f'echo "@ settle_{label}_{point} $&mid{point}"']
    return steps + ["destroy all"]


def swept_transfer(results, label, code, net, deck):
    """the dc transfer at code (bw, vga) that transfer_sweep echoed under label, with net the net input
    current at its centre; a step still moving over the second half of its hold stops the bench"""
    import behaviour
    names = range(TRANSFER_POINTS)
    values = np.array(spice.need(results, [f"transfer_{label}_{point}" for point in names], deck))
    earlier = np.array(spice.need(results, [f"settle_{label}_{point}" for point in names], deck))
    moving = np.max(np.abs(values - earlier))
    if not moving <= TRANSFER_SETTLE_V:
        raise MeasureError(f"{deck}: the dc transfer at bw,vga {key(*code)} moved {1e3 * moving:.1f} mV over the "
                           f"second half of a step, more than {1e3 * TRANSFER_SETTLE_V:g} mV")
    transfer = {"net_a": [float(net + step) for step in transfer_steps()], "v": [float(value) for value in values]}
    try:
        behaviour.check_transfer(key(*code), transfer)
    except MeasureError as error:
        raise MeasureError(f"{deck}: {error}") from None
    return transfer


# small signal

def balance_steps(vdd):
    """idac set to the balance of the code sweep, rounded, found as balance_code finds it"""
    steps = ["let balance = -1"]
    for low, high in zip(IDAC_CODES, IDAC_CODES[1:]):
        steps += [f"if (balance lt 0) and (($afe{low} eq 0) or (($afe{low} lt 0) ne ($afe{high} lt 0)))",
                  f"let balance = {low} + {high - low} * $afe{low} / ($afe{low} - $afe{high})",
                  "end"]
    # with no crossing the code stays at 0, and balance_code stops the bench
    steps += ["let idac = floor(balance + 0.5) * (balance ge 0)", 'echo "@ idac_used $&idac"']
    for bit in range(CODE_WIDTHS["idac"]):
        steps += [f"let level = {vdd:.6g} * (floor(idac / {2 ** bit}) - 2 * floor(idac / {2 ** (bit + 1)}))",
                  f"alter vc_idac{bit} dc=$&level"]
    return steps


def balanced_idac(used, balance):
    """the idac code that the deck chose, checked against the balance found from its echoed outputs"""
    if not abs(used - balance) <= 0.5 + 1e-9 or used != int(used):
        raise MeasureError(f"the deck ran the small-signal analyses at idac {used:g}, the balance is {balance:.3f}")
    return int(used)


def small_signal_steps(codes, noise, vdd, logged=()):
    """ac at every code with the operating point at the nominal gain, then .noise at the codes in noise

    The codes in logged get a second, logarithmic sweep for the response plot. .noise runs
    last under the default solver, because KLU does not support it.
    """
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for bw, vga in codes:
        steps += [alter_code("bw", bw, vdd), alter_code("vga", vga, vdd)]
        if vga == NOMINAL_CODE[1]:
            steps += ["op", "let dc_out = v(afe_p) - v(afe_n)", f'echo "@ dc_{bw}_{vga} $&dc_out"']
        steps += [f"ac lin {AC_POINTS} 1e3 {AC_STOP:.4e}",
                  "let re_h = real(v(afe_p) - v(afe_n))", "let im_h = imag(v(afe_p) - v(afe_n))",
                  f"wrdata ac_{bw}_{vga}.txt re_h im_h", f'echo "@ ac_{bw}_{vga} 1"', "destroy all"]
        if (bw, vga) in logged:
            steps += [f"ac dec {AC_LOG_POINTS} {AC_LOG_START:.4e} {AC_STOP:.4e}",
                      "let re_h = real(v(afe_p) - v(afe_n))", "let im_h = imag(v(afe_p) - v(afe_n))",
                      f"wrdata ac_log_{bw}_{vga}.txt re_h im_h", f'echo "@ ac_log_{bw}_{vga} 1"', "destroy all"]
    steps.append("option sparse")
    for bw, vga in noise:
        steps += [alter_code("bw", bw, vdd), alter_code("vga", vga, vdd),
                  f"noise v(afe_p,afe_n) iph dec {NOISE_POINTS} {NOISE_START:.3e} {NOISE_STOP:.3e}",
                  "setplot", f'echo "@ noise_{bw}_{vga} $&onoise_total"', "destroy all"]
    return steps


def ac_responses(env, results, codes, deck, logged=()):
    """complex response, photocurrent to the loaded sampler input, and the dc output at the nominal gain"""
    spice.need(results, [f"ac_{bw}_{vga}" for bw, vga in codes] + [f"ac_log_{bw}_{vga}" for bw, vga in logged],
               deck)
    responses = {}
    for bw, vga in codes:
        wave = measure.read_wrdata(os.path.join(env["dir"], f"ac_{bw}_{vga}.txt"))
        dc_out = spice.need(results, [f"dc_{bw}_{vga}"], deck)[0] if vga == NOMINAL_CODE[1] else None
        responses[(bw, vga)] = (wave["frequency"], wave["re_h"] + 1j * wave["im_h"], dc_out)
    return responses


def log_response(folder, bw, vga):
    """frequency and complex response of the logarithmic sweep at one code"""
    path = os.path.join(folder, f"ac_log_{bw}_{vga}.txt")
    wave = measure.read_wrdata(path)
    missing = {"frequency", "re_h", "im_h"} - set(wave)
    if missing:
        raise MeasureError(f"{path} has no " + ", ".join(sorted(missing)))
    f = wave["frequency"]
    if np.any(np.diff(f) <= 0) or not f[0] <= 1.001 * AC_LOG_START or not f[-1] >= 0.999 * AC_STOP:
        raise MeasureError(f"{path} does not sweep upwards from {AC_LOG_START / 1e6:g} MHz to {AC_STOP / 1e9:g} GHz")
    return f, wave["re_h"] + 1j * wave["im_h"]


def output_noise(results, codes, deck):
    """rms noise at the sampler input"""
    noise = {}
    for bw, vga in codes:
        value = spice.need(results, [f"noise_{bw}_{vga}"], deck)[0]
        if not value > 0:
            raise MeasureError(f"noise at code {bw},{vga} is {value}")
        noise[(bw, vga)] = value
    return noise


def noise_codes():
    """codes whose noise is simulated: every bw code at the nominal gain, every gain at the nominal bw"""
    bw0, vga0 = NOMINAL_CODE
    return [(bw, vga0) for bw in BW_CODES] + [(bw0, vga) for vga in VGA_CODES if vga != vga0]


def code_noise(measured):
    """noise of every code from the simulated ones

    The VGA follows the bandwidth-setting TIA and its own noise is small, so a gain code scales
    the output noise of every bw code alike (within 1 % at tt over all 32 codes).
    """
    bw0, vga0 = NOMINAL_CODE
    return {(bw, vga): measured[(bw, vga0)] * measured[(bw0, vga)] / measured[(bw0, vga0)]
            for bw in BW_CODES for vga in VGA_CODES}


def pulse_spectrum(f, ui=UI, edge=EDGE):
    """one UI of unit current with linear edges centred on the UI's boundaries, t from its start"""
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * ui)


def pulse_from_ac(f, h, step=PULSE_STEP, start=PULSE_START, stop=PULSE_STOP, ui=UI, edge=EDGE):
    """response to one UI of 1 A photocurrent, from the complex response on a uniform grid from near dc"""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(f) < 8 or f.shape != h.shape:
        raise MeasureError("the ac response is too short or its columns differ")
    df = np.diff(f)
    if np.any(np.abs(df - df.mean()) > 1e-3 * df.mean()) or f[0] > 1e-3 * df.mean():
        raise MeasureError("the ac response is not on a uniform grid starting near dc")
    spacing = df.mean()
    if 1 / spacing < stop - start:
        raise MeasureError("the ac grid is too coarse for the requested pulse length")

    # one-sided spectrum to a real waveform, zero-padded to the requested step
    points = int(round(1 / (spacing * step)))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:len(f)] = h.copy() * pulse_spectrum(f, ui, edge)
    spectrum[0] = spectrum[0].real
    wave = np.fft.irfft(spectrum, n=points) * points * spacing
    t = np.arange(points) * step
    # times past half the period stand for negative times
    t = np.where(t >= points * step / 2, t - points * step, t)
    order = np.argsort(t)
    t, wave = t[order], wave[order]
    inside = (t >= start - 1e-15) & (t <= stop + 1e-15)
    return t[inside], wave[inside]


def dc_gain(f, h):
    return float(np.real(h[0]))


def ac_bandwidth(f, h):
    corner, _ = measure.bandwidth(f, np.abs(h))
    return corner


# clock path and sampler

def clock_sources(delays, vdd):
    lines = []
    for k, delay in enumerate(delays):
        width = PERIOD / 2 - CLOCK_EDGE
        lines.append(f"vck{k} ck_source{k} 0 pulse(0 {vdd:.6g} {delay:.6e} {CLOCK_EDGE:.3e} "
                     f"{CLOCK_EDGE:.3e} {width:.6e} {PERIOD:.6e})")
        lines.append(f"rck{k} ck_source{k} ck{90 * k} 100")
    return "\n".join(lines)


def output_loads():
    outputs = [f"d{i}" for i in range(16)] + [f"mon{i}" for i in range(4)] + ["ck200", "ck100"]
    return "\n".join(f"cl_{name} {name} 0 2f" for name in outputs)


def clock_delay(crossing, source_delay):
    """bench edge (the source's 50 % point) to a later pin crossing, within one period"""
    source_edge = source_delay + CLOCK_EDGE / 2
    if crossing < source_edge:
        raise MeasureError("the pin crosses before the first bench edge")
    return float((crossing - source_edge) % PERIOD)


def lane_without_front_end(path=os.path.join(spice.ROOT, "spice", "lane.spice")):
    """rx_lane less its front end xafe, as subcircuit rx_clocks, with the front end's outputs as ports"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    match = re.search(r"^\.subckt\s+rx_lane\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise MeasureError(f"{path} defines no subcircuit rx_lane")
    lines = match.group(1).replace("\n+", " ").splitlines()
    ports, body = lines[0].split(), lines[1:]
    front = [line for line in body if line.split()[:1] == ["xafe"]]
    if len(front) != 1:
        raise MeasureError(f"rx_lane in {path} holds {len(front)} instances named xafe, not one")
    kept = [line for line in body if line is not front[0]]
    used = set()
    for line in kept:
        if line.strip() and not line.lstrip().startswith("*"):
            used.update(line.split(";")[0].split()[1:])
    outputs = [net for net in front[0].split()[1:-1] if net not in ports and net in used]
    ports = [port for port in ports if port in used] + outputs
    header = [".subckt rx_clocks " + " ".join(ports[:12])]
    header += ["+ " + " ".join(ports[start:start + 12]) for start in range(12, len(ports), 12)]
    return ports, "\n".join(header + kept + [".ends rx_clocks"])


def front_end_levels(dc):
    """the front end's outputs at rest: no input signal, thresholds at code 0"""
    cm, th_cm = dc["afe_cm_v"], dc["th_cm_v"]
    levels = {"afe_p": cm, "afe_n": cm}
    for name, letter in [("high", "h"), ("low", "l"), ("monitor", "m")]:
        offset = dc[name][0]
        levels.update({f"th_{letter}p": th_cm + offset / 2, f"th_{letter}n": th_cm - offset / 2})
    return levels


def step_instant(decided, first, spacing):
    """instant between the last step seen high and the first seen low, from a row of decisions"""
    flips = [n for n in range(1, len(decided)) if decided[n - 1] and not decided[n]]
    if len(decided) < 2 or len(flips) != 1 or not decided[0] or decided[-1]:
        raise MeasureError(f"sampler aperture not bracketed: decisions {decided}")
    # each step takes 2 ps to rise, so its midpoint lies 1 ps after its start
    return first + (flips[0] - 0.5) * spacing + 1e-12


def clock_path(env, dc):
    """bench edge to each sampler's clock pin, first edge of each phase, on the lane less its front end

    The front end's outputs are held at their dc levels, and every load of the four phases
    is in place.
    """
    vdd = env["vdd"]
    delays = [0.2e-9 + k * UI for k in range(4)]
    reset_end = 0.1e-9
    ports, cell = lane_without_front_end()
    levels = front_end_levels(dc)
    outputs = [port for port in ports if port.startswith(("afe_", "th_"))]
    if sorted(outputs) != sorted(levels):
        raise MeasureError("the lane's front end drives " + ", ".join(outputs) + ", not the nets held here")
    nodes = {port: "0" for port in ports if port.startswith("trim_")}
    body = "\n".join([
        f"vsupply supply 0 {vdd:.6g}",
        clock_sources(delays, vdd),
        f"vrst rst_source 0 pwl(0 {vdd:.6g} {reset_end:.4e} {vdd:.6g} {reset_end + 50e-12:.4e} 0)",
        "rrst rst_source rst 100",
        output_loads(), cell, spice.instance("xclocks", "rx_clocks", ports, nodes)]
        + [f"v{net} {net} 0 dc {level:.6f}" for net, level in levels.items()] + [FAST])
    stop = delays[3] + 2 * UI
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}\n"
               "wrdata clock_path.txt v(xclocks.clk0) v(xclocks.clk1) v(xclocks.clk2) v(xclocks.clk3)\n"
               'echo "@ ran 1"')
    results = spice.run(env, "clock_path", spice.deck_text(env, "sinduo clock path", body, control))
    spice.need(results, ["ran"], "clock_path")
    wave = measure.read_wrdata(os.path.join(env["dir"], "clock_path.txt"))
    path = []
    for k in range(4):
        rising = measure.crossings(wave["time"], wave[f"v(xclocks.clk{k})"], vdd / 2, rising=True)
        late = rising[rising > delays[k]]
        if len(late) < 1:
            raise MeasureError(f"clock phase {k} does not reach its samplers")
        path.append(clock_delay(late[0], delays[k]))
    return path


def aperture(env, cm, path):
    """sampling instant of the StrongARM after its clock pin crosses vdd/2"""
    vdd = env["vdd"]
    lines = [f"vsupply supply 0 {vdd:.6g}", f"vcm cm 0 dc {cm:.6f}",
             f"vck ck_source 0 pulse(0 {vdd:.6g} 1n {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
             f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})"]
    # the window follows the clock path, with the instant expected a little after the pin crossing
    first = 1e-9 + CLOCK_EDGE / 2 + path + APERTURE_GUESS - APERTURE_SPACING * (APERTURE_STEPS - 1) / 2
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
               f"tran 2p {1e-9 + 0.9 * PERIOD:.4e} 0 10p\n"
               f"wrdata aperture.txt v(clk0) {probes}\n"
               'echo "@ ran 1"')
    lines.append(FAST)
    results = spice.run(env, "aperture", spice.deck_text(env, "sinduo sampler aperture", "\n".join(lines), control))
    spice.need(results, ["ran"], "aperture")
    wave = measure.read_wrdata(os.path.join(env["dir"], "aperture.txt"))
    t = wave["time"]
    crossing = measure.crossings(t, wave["v(clk0)"], vdd / 2, rising=True)
    if len(crossing) == 0:
        raise MeasureError("the aperture bench clock never rises")
    decided = [wave[f"v(q{n})"][-1] > vdd / 2 for n in range(APERTURE_STEPS)]
    at = step_instant(decided, first, APERTURE_SPACING)
    return float(at - crossing[0])


def trip_bracket(levels, decisions):
    """the two neighbouring levels between which a row of decisions turns from 0 to 1"""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if len(levels) < 2 or levels.shape != decisions.shape or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise and match the decisions")
    if decisions[0] or not decisions[-1]:
        raise MeasureError(f"trip point outside {levels[0]:.4f} to {levels[-1]:.4f} V")
    turns = np.flatnonzero(~decisions[:-1] & decisions[1:])
    if len(turns) != 1 or np.any(decisions[turns[0] + 1:] != 1) or np.any(decisions[:turns[0] + 1]):
        raise MeasureError(f"decisions are not monotonic: {decisions.astype(int).tolist()}")
    return float(levels[turns[0]]), float(levels[turns[0] + 1])


def agreed(found, used, tolerance, what):
    """a figure that the deck computed for itself, checked against the one found from its waveforms"""
    if not abs(found - used) <= tolerance:
        raise MeasureError(f"{what}: the deck used {used:.6g}, its waveforms give {found:.6g}")
    return found


def sampler_trips(env, afe_cm, th_cm, magnitudes=TRIM_BITS):
    """trip point of one sampler at trim code 0 and at each positive magnitude, differential volts

    Each pass holds one input level a clock period and narrows every sampler's bracket
    ninefold, so two passes reach 0.8 mV. Every pass runs in one deck, which reads the
    decisions of a pass and sets the levels of the next itself.
    """
    vdd = env["vdd"]
    codes = [0] + list(magnitudes)
    count = len(codes)
    first_edge = 0.5e-9
    stop = first_edge + (SAMPLER_LEVELS - 0.5) * PERIOD + PERIOD / 4
    # level m is held over rising edge m and changes while the clock is low
    changes = [first_edge + (m - 0.5) * PERIOD + PERIOD / 4 for m in range(1, SAMPLER_LEVELS)]
    points = [(0.0, 0)] + [(change + side, m - 1 + (side > 0))
                           for m, change in enumerate(changes, start=1) for side in (-10e-12, 10e-12)]
    # decision of edge m read just before the next input change
    reads = [first_edge + (m + 0.5) * PERIOD + PERIOD / 4 - 20e-12 for m in range(SAMPLER_LEVELS)]

    lines = [f"vsupply supply 0 {vdd:.6g}", f"vth_p thp 0 dc {th_cm:.6f}", f"vth_n thn 0 dc {th_cm:.6f}",
             f"vck ck_source 0 pulse(0 {vdd:.6g} {first_edge - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_EDGE:.3e} {PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})"]
    levels = np.linspace(*SAMPLER_RANGE, SAMPLER_LEVELS)
    for n, code in enumerate(codes):
        trims = " ".join("supply" if bit else "0" for bit in spice.code_bits(code, 5))
        lines += [f"rck{n} ck_source ck{n} 100", f"xcb{n} ck{n} clk{n} supply 0 clkbuf",
                  f"cl{n} clk{n} 0 60f",
                  f"vinp{n} inp{n} 0 {pwl([(at, afe_cm + levels[m] / 2) for at, m in points])}",
                  f"vinn{n} inn{n} 0 {pwl([(at, afe_cm - levels[m] / 2) for at, m in points])}",
                  f"xs{n} inp{n} inn{n} thp thn clk{n} q{n} qb{n} {trims} supply 0 sampler"]
    lines.append(FAST)

    probes = " ".join(f"v(q{n})" for n in range(count))
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for n in range(count):
        steps += [f"set low{n} = {SAMPLER_RANGE[0]!r}", f"set high{n} = {SAMPLER_RANGE[1]!r}"]
    for number in range(SAMPLER_PASSES):
        if number > 0:
            steps += refine_steps(number, count, afe_cm, points, reads, vdd)
        steps += [f"tran 2p {stop:.4e} 0 10p", f"wrdata sampler_{number}.txt {probes}"]
    steps.append('echo "@ ran 1"')
    results = spice.run(env, "sampler", spice.deck_text(env, "sinduo sampler trip points by trim code",
                                                        "\n".join(lines), "\n".join(steps)))
    spice.need(results, ["ran"], "sampler")

    low = np.full(count, SAMPLER_RANGE[0])
    high = np.full(count, SAMPLER_RANGE[1])
    for number in range(SAMPLER_PASSES):
        wave = measure.read_wrdata(os.path.join(env["dir"], f"sampler_{number}.txt"))
        for n in range(count):
            decisions = measure.sample(wave["time"], wave[f"v(q{n})"], reads) > vdd / 2
            low[n], high[n] = trip_bracket(np.linspace(low[n], high[n], SAMPLER_LEVELS), decisions)
            if number + 1 < SAMPLER_PASSES:
                used = spice.need(results, [f"low{number + 1}_{n}", f"high{number + 1}_{n}"], "sampler")
                for found, deck, side in zip((low[n], high[n]), used, ("low", "high")):
                    agreed(found, deck, 1e-6, f"{side} end of sampler {n}'s pass {number + 1}")
    return dict(zip(codes, (low + high) / 2))


def refine_steps(number, count, afe_cm, points, reads, vdd):
    """control lines that narrow each sampler's bracket to the two levels around its turn, from the last
    pass's decisions, and set the input levels of pass number"""
    steps = []
    for n in range(count):
        steps += [f"meas tran q{n}_{m} find v(q{n}) at={at:.6e}" for m, at in enumerate(reads)]
        zeros = " + ".join(f"(q{n}_{m} lt {vdd / 2:.6g})" for m in range(len(reads)))
        steps += [f"let spacing = ($high{n} - $low{n}) / {SAMPLER_LEVELS - 1}",
                  f"let low = $low{n} + ({zeros} - 1) * spacing",
                  "let high = low + spacing",
                  f"set low{n} = \"$&low\"", f"set high{n} = \"$&high\"",
                  f'echo "@ low{number}_{n} $&low"', f'echo "@ high{number}_{n} $&high"',
                  f"let spacing = (high - low) / {SAMPLER_LEVELS - 1}",
                  f"let level_p = vector({2 * len(points)})", f"let level_n = vector({2 * len(points)})"]
        for index, (at, m) in enumerate(points):
            steps += [f"let level_p[{2 * index}] = {at:.6e}", f"let level_n[{2 * index}] = {at:.6e}",
                      f"let level_p[{2 * index + 1}] = {afe_cm!r} + (low + {m} * spacing) / 2",
                      f"let level_n[{2 * index + 1}] = {afe_cm!r} - (low + {m} * spacing) / 2"]
        steps += [f"alter @vinp{n}[pwl] = level_p", f"alter @vinn{n}[pwl] = level_n"]
    return steps


def trim_table(trips):
    """32 trip-point shifts from the shifts of code 0 and of each magnitude bit

    The sampler is symmetric, so a set sign bit moves the trip point by the opposite amount,
    and the bits of a magnitude are taken to add.
    """
    zero = trips[0]
    bit_shift = {bit: trips[bit] - zero for bit in TRIM_BITS}
    table = []
    for code in range(32):
        shift = sum(bit_shift[bit] for bit in TRIM_BITS if code & bit)
        table.append(float(-shift if code & 16 else shift))
    return table


# front end transient

def prbs_transient(env, codes, bits=None, name="frontend_prbs", zero=I_ZERO, one=I_ONE):
    """front end response to precoded PRBS7, samplers resting; returns time, differential output and the bits"""
    if bits is None:
        bits = prbs.precode(prbs.prbs7(FIT_BITS))
    nodes = static_codes(codes)
    body = "\n".join([far_end(env, photocurrent(bits, DATA_START, zero, one)), spice.afe_instance(nodes), FAST,
                      gain_loop_nodeset("xafe.xtia", env["netlist"]), f".save v(afe_p) v(afe_n) v({GAIN_LOOP_NODE})"])
    # the last bit is sampled about two UI after it starts at ss, so the run goes on four UI past it
    stop = DATA_START + (len(bits) + 4) * UI
    control = "\n".join(["op"] + gain_loop_guard("tia_vcn") + [
        "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop:.4e} 0 {TRAN_STEP:.0e}",
        f"wrdata {name}.txt v(afe_p) v(afe_n)", 'echo "@ ran 1"'])
    results = spice.run(env, name, spice.deck_text(env, "sinduo front end, precoded prbs7", body, control))
    spice.need(results, ["ran"], name)
    check_gain_loop(spice.need(results, ["tia_vcn"], name)[0], name)
    wave = measure.read_wrdata(os.path.join(env["dir"], f"{name}.txt"))
    return wave["time"], wave["v(afe_p)"] - wave["v(afe_n)"], np.asarray(bits)


# model equations

def zero_level_output(params, bw, vga, idac, zero=I_ZERO):
    """output with the light at its zero level: the behavioural model's dark level plus the zero level's share"""
    import behaviour
    dark = behaviour.dc_level(params, behaviour.Light(OMA, 10.0, 0.0), {"bw": bw, "vga": vga, "idac": idac})
    return dark + params["afe"]["ohms_dc"][key(bw, vga)] * zero


def linear_samples(params, bw, vga, idac, bits, instants, start=DATA_START, zero=I_ZERO, one=I_ONE):
    """linear output at each instant: zero level plus the pulse of every one bit so far"""
    pulse = params["afe"]["pulse"][key(bw, vga)]
    t_pulse = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["v_per_a"]))
    h = np.asarray(pulse["v_per_a"])
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    values = np.full(len(instants), zero_level_output(params, bw, vga, idac, zero))
    for n in np.flatnonzero(bits):
        offset = instants - (start + n * UI)
        values += (one - zero) * np.interp(offset, t_pulse, h, left=0.0, right=0.0)
    return values


def history_key(bits, n):
    """last three precoded bits, b[n] b[n-1] b[n-2]"""
    return f"{bits[n]}{bits[n - 1]}{bits[n - 2]}"


def history_table(measured, linear, bits, first):
    """mean of measured less linear by the last three bits, for bits from index first"""
    groups = {}
    for n in range(max(first, 2), len(bits)):
        groups.setdefault(history_key(bits, n), []).append(measured[n] - linear[n])
    table = {}
    for name in [f"{a}{b}{c}" for a in "01" for b in "01" for c in "01"]:
        if name not in groups:
            raise MeasureError(f"history {name} never occurs in the fitted bits")
        table[name] = float(np.mean(groups[name]))
    return table


# the parameter set

def plotted_codes():
    """codes whose response the front-end plot draws from 10 MHz: every bw at the nominal gain"""
    return [(bw, NOMINAL_CODE[1]) for bw in BW_CODES]


def front_end(env, logged=()):
    """the dc figures, the dc transfers that training runs on and every per-code figure of the front
    end, from one deck"""
    vdd = env["vdd"]
    codes = [(bw, vga) for bw in BW_CODES for vga in VGA_CODES]
    steps = dc_steps(vdd) + balance_steps(vdd)
    for bw, vga in TRANSFER_CODES:
        steps += transfer_sweep(f"{bw}_{vga}", bw, vga, I_MEAN, vdd)
    steps += small_signal_steps(codes, noise_codes(), vdd, logged)
    results = spice.run(env, "front_end", spice.deck_text(env, "sinduo front end, dc and small signal by code",
                                                          front_end_circuit(env, DC_CODES), "\n".join(steps)))
    dc = dc_figures(results, "front_end")
    idac = balanced_idac(spice.need(results, ["idac_used"], "front_end")[0], dc["idac_balance"])
    responses = ac_responses(env, results, codes, "front_end", logged)
    noise = code_noise(output_noise(results, noise_codes(), "front_end"))

    afe = {"pulse": {}, "ohms_dc": {}, "bandwidth_hz": {}, "noise_v_rms": {}, "offset_by_code_v": {}}
    net = I_MEAN - (dc["idac_lsb_a"] * idac - dc["idac_fixed_a"])
    for (bw, vga), (f, h, _) in sorted(responses.items()):
        t, v = pulse_from_ac(f, h)
        afe["pulse"][key(bw, vga)] = {"t0_s": float(t[0]), "dt_s": PULSE_STEP, "v_per_a": [float(x) for x in v]}
        afe["ohms_dc"][key(bw, vga)] = dc_gain(f, h)
        afe["bandwidth_hz"][key(bw, vga)] = ac_bandwidth(f, h)
        afe["noise_v_rms"][key(bw, vga)] = noise[(bw, vga)]

    # the offset comes from the single-ended TIA and s2d, so a gain code scales it with the transimpedance
    for bw, vga in responses:
        nominal = (bw, NOMINAL_CODE[1])
        offset = responses[nominal][2] - afe["ohms_dc"][key(*nominal)] * net
        afe["offset_by_code_v"][key(bw, vga)] = offset * afe["ohms_dc"][key(bw, vga)] / afe["ohms_dc"][key(*nominal)]
    afe.update({name: dc[name] for name in ["swing_v", "idac_lsb_a", "idac_fixed_a", "mute_v"]})
    afe["offset_v"] = afe["offset_by_code_v"][key(*NOMINAL_CODE)]
    afe["transfer"] = {key(*code): swept_transfer(results, f"{code[0]}_{code[1]}", code, net, "front_end")
                       for code in TRANSFER_CODES}
    return dc, afe


def parameter_set(env, generator, clock=None, logged=()):
    """the model parameter set at the corner, history left out"""
    dc, afe = front_end(env, logged)
    trips = sampler_trips(env, dc["afe_cm_v"], dc["th_cm_v"])
    if clock is None:
        path = clock_path(env, dc)
        clock = {"path_s": path, "aperture_s": aperture(env, dc["afe_cm_v"], float(np.mean(path)))}
    delays = [p + clock["aperture_s"] for p in clock["path_s"]]
    return assemble(env, generator, afe, dc, trips, delays), dc, clock


def assemble(env, generator, afe, dc, trips, delays):
    """the parameter set from its measured parts"""
    mean_delay = float(np.mean(delays))
    return {
        "format": 1,
        "generator": generator,
        "corner": env["corner"], "temp_c": env["temp"], "vdd": env["vdd"],
        "ui_s": UI,
        "afe": afe,
        "thresholds": {name: {"offset_v": dc[name][0], "lsb_v": dc[name][1]} for name in ["high", "low", "monitor"]},
        "samplers": {"offset_v": {name: float(trips[0]) for name in SAMPLERS},
                     "trim_v": trim_table(trips), "noise_v_rms": 1e-3},
        "clock": {"phase_s": [d - mean_delay for d in delays], "jitter_s_rms": 2e-12, "delay_s": delays},
    }
