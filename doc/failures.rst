Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the design.

Front end
---------

Kit device multipliers ignored
   The idac's binary branches and the TIA's feedback units came out equal. The kit's MOS and resistor subcircuits use ``mult`` only in their mismatch expressions, so it does not scale current or conductance. Every parallel device now uses ``m``.

TIA collapse at the slow supply and cold end
   With standard-threshold devices the TIA drew 0.08 mA and peaked by 8.5 dB at ss, 1.71 V and −40 °C, because a standard pfet is nearly off at mid-rail there and the feedback switches lost their conductance. The amplifier and its switches now use lvt devices.

TIA peaking at the hot corner
   A first sizing (stages 4, 6 and 10, load ratio 2.3) peaked by 1.29 dB at ss on the highest code, because the open-loop gain rose to 7.9 at 125 °C. A load ratio of 2.15 holds the peaking under 0.04 dB at tt, ss and ff.

Scratch bandwidth 6 % low
   Bandwidths from hand-run decks were 6 % below those of the same deck under sign-off, because ``set ngbehavior=hsa`` was missing. Hand-run decks now use the same ``.spiceinit``.

Feedback resistors read as plain resistors
   Kit resistor instances whose names began with ``r`` were read by ngspice as ideal resistors. Every kit resistor now has an ``x`` name.

VGA tail in triode
   At the 0.85 V input common mode the L = 1 tail of the gm pair sat at 0.10 to 0.14 V and carried 87 µA against 98 µA returned by the complementary sources. The excess pulled the VGA output common mode to 0.73 V. The return sources now copy a replica of the pair and tail at the same current density, which leaves about 3 mV of error.

Mid-rail feedback switches
   A two-level switch tree in the VGA feedback added about 1 kΩ at mid-rail, more than the shortest feedback resistor, and collapsed the gain steps. The code is now decoded one-hot and drives a single wide nfet-led switch per tap at the output side, with wider resistor segments.

s2d true path through a pass gate
   A 1/2 µm pass gate for the true output held that path to 1.2 GHz. A 900 Ω poly resistor matched to the inverting half replaces it.

Samplers
--------

Trim range swinging with corner
   The first trim bank used MOS-gate capacitors with a bottom plate that floated when deselected. At 125 °C the floating plate was pulled below ground and clamped, so a deselected capacitor acted as a selected one, and the range moved from ±12 mV at ss to over ±60 mV at ff. Gate-driven capacitors on the integrating nodes give about ±40 mV at every corner.

Wider trim capacitors gave less shift
   At L = 0.15 a W = 2.5 device shifted the trip point less than W = 0.84. The steps are set by length at W = 0.42 instead.

Sampler hysteresis
   The NAND SR latch sat directly on the StrongARM outputs, and its gate load depended on the stored state, which gave ±1 to ±10 mV of hysteresis. Inverter buffers between the StrongARM and the latch cut it below 0.02 mV.

Incomplete precharge
   After the input pair was widened to W = 4, W = 0.42 precharge devices left the integrating nodes short of vdd and gave 0.8 mV of anti-hysteresis. W = 0.7 precharge devices remove it.

Clocking and demux
------------------

Clock buffer edges limited by self-loading
   A larger final stage did not speed the 61 ps rise of the clock buffer, because its drain capacitance is about half of the load. The edge target is still missed, and the fix is smaller TSPC clock devices.

Lane
----

Supply net named like the supply parameter
   In the first lane decks the top-level supply net was named ``vdd``, like the parameter that the sign-off header defines. Once passed two levels into the lane, ngspice read the node as the parameter, so the lane drew no current, its clocks never switched and the operating point settled with the pmos bias at 0 V. The supply net of every lane deck is now ``supply``.

Ground pin left open
   The first lane deck connected the lane's ``vss`` pin to a net of that name instead of ground, so the whole lane floated and no operating point or transient converged. ``vss`` is tied to ground.

Operating point of the whole lane
   An operating point of the clocked lane, with its latches and dynamic TSPC nodes, did not converge reliably. Clocked lane runs power up from zero with ``uic`` and a 0.5 ns supply ramp. The front end alone, with its samplers resting in precharge, still converges from an operating point, so characterisation decks use it.

Lane simulation time
   The first lane with real dummy demux slices and dividers on phases 1 to 3, and a 2 ps maximum step, ran at about 30 CPU seconds a nanosecond. The dummies are now replicas of the clock gates of a demux slice and the divider (``clkload``), the maximum step is 20 ps and the solver is KLU with device bypass. A lane run still costs well over the 3 to 4 CPU minutes a corner that it was planned for.

Link model from a single pulse
   The first link model superposed the response to one isolated bit, taken after an operating point. Its baseline was still settling and the single bit drove the front end from its zero level only, so the summed tail moved every model level by about 30 mV and both thresholds landed 30 mV off the transistor eye centres (16 errors in 128 bits at tt). The pulse response is now fitted by least squares to the front end's response to 160 bits of precoded PRBS7, which agrees with a fit to the whole lane within a few mV.

Model against transistors at ff
   With the lane run under trapezoidal integration, the model eye is 80 mV against 64 mV at tt and 89 mV against 60 mV at ff, 25 % and 49 % apart against the 20 % allowed, while ss agrees within 16 %. The model is fitted with the samplers resting in precharge, so the kickback of the clocked samplers onto the shared sampler input is missing from it. This is the first recorded attempt at the row.

Integration stalls at ss
   At ss the lane transient stopped twice with a time step too small at an ESD diode of the input pad, once at 33 ns and, without device bypass, at 4 ns. The kit's pad diodes carry a series resistance of a few picoohms, whose internal node is very stiff, and gear integration could not step past it. The whole-lane run now uses trapezoidal integration with up to 40 iterations a step, which completed the same deck with no error. It costs about 1.5 times the CPU time of gear integration.
