Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the design.

Front end
---------

Kit device multipliers ignored
   The idac's binary branches and the TIA's feedback units came out equal. The kit's MOS and resistor subcircuits use ``mult`` only in their mismatch expressions, so it does not scale current or conductance. Every parallel device now uses ``m``. A device with ``m`` alone takes the mismatch of one unit in a mismatch run, so the threshold DACs' 127-unit source drew the mismatch of a single 1 by 1 µm device and their code-0 output spread by 21 to 32 mV sigma. The threshold DAC's parallel devices carry ``mult`` beside ``m``. The other blocks with parallel devices run in no mismatch run.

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

TIA gain loop tuned on single wide devices
   The first reference string mixed ``res_xhigh_po`` outer legs with ``res_high_po`` inner legs, so that the held replica gain fell about 4 % from −40 to 125 °C. That tempco came from a scratch TIA written with one wide device per load, which lost bandwidth hot at a constant gain. On the TIA written as its drawn fingers the needed gain is flat within 1 %, and the mixed string left the TIA 12 % slow at 125 °C at tt (bw 3). Every leg of the string is now ``res_xhigh_po`` of one width, and the TIA's fixed-code drift is 2 to 6 % at the five corners.

Replica on the narrowest bin
   A replica with 0.42 µm loads, to save current, held its own gain while the TIA's stage gain moved with the narrow-width effect, and at ss and −40 °C the loop ran into its top at 1.6 V with the TIA 11 % slow. The replica is now a quarter of stage 3 finger for finger.

Gain loop error amplifier saturated
   A difference-of-differences pair compared the replica outputs with the string ends directly. Each pair saw about 110 mV in weak inversion and split 10 to 1, and at ss and −40 °C the pmos mirror sat at 0.43 V, so the replica gain missed its target by up to 0.27. The replica outputs and string ends are now averaged pairwise by 100 kΩ resistors into a small error voltage, which a two-stage amplifier with a balanced first stage and Miller compensation takes to within 1 % of the target.

Spurious operating points of the gain loop
   ngspice found solutions of the TIA's gain loop that power-up never reaches, with the reference string's nodes up to hundreds of volts outside the rails, where the kit's poly resistor models turn negative: ``vcn`` near 0, 0.49, 1.00 or 1.80 V. Gmin stepping ended there after a failed direct solve (the trim bench at tt and 125 °C trained bw 0 at 0.86 GHz), KLU did after a step of temperature, and in a clean-clone CI run the direct solve itself did at tt and −40 °C, while a front-end transient at ff on such a point made the model 162 % off the lane, and the link bench's estimate stayed above 1e-12 at every OMA it scanned. Source stepping at every operating point cost twice the CPU time of the trim bench's front-end deck and still ended on one. Every front-end, ramp and lane deck now starts the loop's nodes near their operating point with a nodeset, under the extraction's or the schematic's names, checks ``vcn`` after its first operating point at each condition and solves again by source stepping outside 0.6 to 1.3 V, and the model refuses any figure whose operating point lies outside that range. The small benches that hold the TIA step the supplies whenever the direct solve fails.

Bank sized with a fixed idac
   The feedback bank was first sized on a scratch front-end deck with idac at code 57 at every corner, which put slow-cold at 0.71 GHz on code 0. With idac balanced as training balances it, the trim bench gave 0.95 GHz there at −40 °C. The code 0 resistor and the unit were lengthened on the trim bench's own figures.

Lower target gain against the bandwidth target
   With the gain loop's target at 1.875, the extracted TIA peaked by 1.90 dB at slow-cold, and at the trained code it gave about 30 % more transimpedance than the TIA before the loop, so at ss and 125 °C the gain step fell to vga 0 and the lane's eye to 53 mV, below its 60 mV row (clean-clone CI run of commit 08dcd2d). The target is now 1.77, with the bank rescaled to the same bandwidths (code 0 of 9.66 µm, units of 60.7 µm), which cut the peaking at slow-cold to 1.26 dB and the transimpedance by about 15 %, and gave an eye of 83 mV at ss. With less gain ahead of it, the logic at ff and 27 °C chose vga 2, where the VGA peaks, and the bandwidth step kept bw 3 at 0.65 GHz, below the 0.68 GHz floor, as it had at ff and −40 °C with the higher target (0.66 GHz). The measured fractions there lie at 39 to 43 on bw 3 and 24 to 27 on bw 4 against the target's 35, so ``bw_target`` now resets to 32, the typical set's fraction near 0.8 GHz.

Threshold latches after gmin stepping
   With the gain loop in the TIA, the lane's operating point at tt needed dynamic gmin stepping, which does not keep to a nodeset, and it left 36 nodes of the threshold DAC latches away from their codes, so the bench stopped. A nodeset of the loop's control at the value the solver itself found (0.904 V) held them, one at 0.85 V did not. The lane bench now runs operating points alone before the transient, first with the deck as it is, then with the loop's control set where the first try found it, then with more iterations of the direct solve, and the transient takes the first that holds every latch and the loop.

Temperature loop of the drift deck
   A ``foreach temp`` loop around ``option temp=$temp`` made ngspice report a string given for a real option at every step, which voids the run under sign-off. The loop variable is now ``celsius``.

VGA pair too wide for the s2d
   A first lvt pmos pair of 40 µm a side, chosen for headroom at slow-cold, loaded the s2d output with about 60 fF, and the s2d and VGA reached only 0.83 GHz at tt. The pair is now 24 µm a side, its true input is the TIA output itself, and the s2d drives only the inverted input.

Constant-gm reference at the wrong current
   The first reference resistor of 2.6 kΩ set 81 µA a leg instead of about 10 µA, and the tail mirrored from it drew over 1 mA. The resistor is now 14 kΩ of res_high_po, 11 µA a leg at tt.

Feedback capacitor against the upper codes
   Without a capacitor across the VGA feedback the two upper codes peaked by 2.5 to 5 dB. A capacitor damps them, but with the code 3 resistance of about 3 kΩ it also sets a feedback pole near 1.5 GHz. Moving it to the first or second tap or changing its size traded one against the other, and the VGA's bandwidth and peaking rows stay in ``signoff/pending``.

s2d at the TIA's exact ratio
   With its pfets at the TIA's p/n ratio the s2d tripped about 10 mV above the TIA's resting output, because the TIA's split loads move its output off a plain inverter's trip point, and the dc at the VGA input was −16 to −23 mV at every corner. Pfets at 0.9 of the ratio bring it within 7.5 mV.

Return sinks starved at fast-hot
   With the sinks and their diode at L = 2 the diode needed 1.15 V of gate voltage at ffhot, so the replica pair's drain sat 0.3 V above the signal pair's and the replica carried 3 % less. The 6.6 µA difference in each feedback resistor moved the VGA's output common mode by 20 mV over the codes and the threshold DACs' common-mode error to 29 mV against 30. Sinks and diode at L = 1 and three times wider keep the replica's drain near the pair's, and the error is at most 3.7 mV.

Replica on one input
   Driving the whole replica from the inverted input took 10 fF off the TIA output, but the replica then followed the signal, its tail current moved with it, and the common-mode rejection fell from about 75 to 25 to 30 dB. The replica is now one unit on each input, an eighth of the pair, which keeps 72 to 75 dB with 5 fF less on the TIA output than a quarter replica.

Drift bench with a fixed photocurrent
   ``front_end_drift`` held the photocurrent at 24.4 µA while the idac's sink at code 57 moved with temperature, so the TIA ran 8 to 27 mV off its trip point and the front end moved by 12.1 % at ss. In operation the dc loop keeps the photocurrent and the sink within half a step, so the bench now sets the photocurrent to the sink at each condition, and the front end moves by 7.8 % at ss.

Threshold DAC replica on lvt devices
   With the replica on the VGA's lvt devices at quarter scale and the former unit current, the replica had to take up to 51 µA and compressed at slow-cold (0.77 mV a step, 8.1 LSB of INL). The DAC now runs at half the unit current into twice the feedback resistance (0.31 LSB at slow-cold). The faster lvt replica shows a larger glitch on a code step (0.23 to 0.49 LSB at the five corners), from the first step's settling at tt and slow-cold and a switching glitch at ff. More or less output MIM moved the glitch between corners without meeting the row at all five, and ``tdac_glitch`` stands in ``signoff/pending``.

Sampler trip at zero
   At ss and 27 °C the trim measurement stopped because a sampler decided 0 V one way in the first pass and the other way in the second. With the threshold DACs now on the VGA's devices their common mode lies within a few millivolts of the VGA's, so the schematic sampler at trim code 0, which is symmetric, trips at exactly 0 V, and the 8 mV grid held that level. Widening each refined bracket by a quarter step avoided the stop but its coarser trim table moved the trained thresholds at ss by two codes and the BER estimate at 40 µApp from 2.8e-17 to 2.5e-12. Holding each level two periods, and warming each pass up for two edges, did not change the decision. The grid now starts 0.4 mV off its former place, so neither pass holds 0 V.

TIA layout
----------

Off switches coupling the bank to the output
   In the first drawn TIA the bandwidth at code 0 fell from 0.392 GHz (schematic) to 0.217 GHz at tt (``tia_peaking``, extracted). Each feedback switch had its f and out columns strapped side by side for about 15 µm up to the routing channel, which put 11.8 fF between f2 and out and 4 to 7 fF between the other f lines and out. With a switch off, that capacitance and the bank's units form a second feedback path around the amplifier. The net of the last column of a switch now joins on a bar under the device and rises once beside it, the code inverters moved to the far end of the row, the code 0 resistor drops to out beside the output stage, and static code lines separate out from n2 and the f lines in the channel. Code 0 then reached 0.308 GHz.

Schematic bins against drawn fingers
   With every wiring capacitor removed from the extraction, code 7 still reached only 1.086 GHz at tt against 1.153 GHz for the schematic, because the schematic's single wide devices (up to 16 µm) fell in other model bins than the drawn fingers. Every wide device in the schematic is now written as the fingers drawn (``w`` of one finger, ``m`` fingers), so the schematic and the layout take the same bins.

Peaking after extraction
   The extracted TIA peaked by 1.03 dB at code 7 at ss, where the schematic peaked by 0.21 dB. Removing the wiring capacitance of n1 and n2 alone brought it to 0.38 dB, that of out to 0.71 dB. The input stage (``xmn1``, ``xmp1`` and its diode loads) was widened by 1.3 in the same ratio, which raises the n1 pole, and the peaking fell to 0.62 dB with code 7 at 0.92 GHz.

Straps too narrow for the bias
   The first straps were 0.26 µm of metal 2 on every source and drain column, and at ff the output stage's drain column carried about 0.8 mA, where the layout allows 0.65 mA/µm on metal 1 and 2. The wide devices now have enough fingers that no column carries more than its strap allows (the output nfet eight fingers of 1 µm), every column of the amplifier takes vias along its length and a strap as wide as the finger pitch allows, and both rails are 4.5 µm wide. The narrower fingers lowered the schematic's code 7 bandwidth at ss from 0.99 to 0.91 GHz. With the wider straps crossing the vss rail, and then with the rail under the channel, the wiring capacitance of out rose to 36 fF and the peaking at ss to 1.39 and 1.15 dB. Both rails now lie under the device row, so no strap from the row to its track crosses a rail, and the peaking at ss fell to 0.74 dB. The stage 1 nfet load was then split into three fingers for its strap, and three fingers of 0.7 µm raised the peaking at ss to 1.31 dB, because the narrow bin is weaker and the stage gain rose. Three fingers of 0.8 µm (2.4 µm in all) give 0.77 dB. From an operating point at ff of the extracted TIA, run once outside CI, no column carries more than 0.61 mA/µm of its strap's width.

Column vias and the finger pitch
   Magic's rules flagged 216 column vias (``via.5a``) where the via ran past the end of the narrower column metal, and 55 strap spacings (``met2.2``) on a single-finger device, whose columns are 0.44 µm apart rather than 0.48 µm. Each column via now has its own metal 1 over its full length, and a strap is never wider than the device's own column pitch less the metal 2 spacing.

Implants left out of the second stream
   When the gain loop was first drawn as its own cell, the script wrote ``tia_bias.gds`` and then the TIA, and LVS of the TIA found eleven ``res_generic_po`` and no ``res_xhigh_po``. Magic leaves the poly resistor implants (79/20 and 86/20) out of every cell that it has already written to one stream. After each stream the script now reads the device cells back from disk, and both streams carry the implants.

Loop resistors dropped through rising straps
   In the first tia_bias the taps of the averaging chain dropped into the channel straight above the row, and the drop to p met a replica's strap rising to o1, which shorted p to o1. The chain is now placed before the row, and the row keeps out of every drop.

Peaking of the split loads after extraction
   The first drawing of the split loads and their gain loop peaked by 1.84 dB at ss and 1.01 dB at tt (``tia_peaking``, extracted), against 0.37 and 0.02 dB for the schematic. It put 58 fF of wiring on out, 37 fF on n2, 28 fF on n1 and 17 to 22 fF on each f line. The series nodes of the starved loads ran to a track of their own beside the amplifier nodes, out lay between two static code lines, and the f lines ran about 50 µm from the bank's drops to the switches. The series nodes now join under the row, out shares the lowest track with in, which ends before out begins, the bank's far heads drop next to the switches, and the code inverters sit at the right end, so that the code lines no longer run along n1, n2 and out. Each stage begins with its main inverter, the gate contacts lie above the fingers wherever they fit, and the devices hang from a common top line, which shortens every strap to the channel. out, n2 and n1 now carry 34, 25 and 19 fF, and the peaking is 1.29 dB at ss and 0.60 dB at tt. Halving the wiring of any one of n1, n2 and out on the extraction lowers the ss peaking by only 0.2 to 0.3 dB, and most of that wiring lies in the stripes and straps of the stage devices, so the ss row stays missed with this schematic.

Samplers
--------

Trim range swinging with corner
   The first trim bank used MOS-gate capacitors with a bottom plate that floated when deselected. At 125 °C the floating plate was pulled below ground and clamped, so a deselected capacitor acted as a selected one, and the range moved from ±12 mV at ss to over ±60 mV at ff. Gate-driven capacitors on the integrating nodes then gave ±39 to ±43 mV at tt, ss and ff, but only ±23 mV at −40 °C with slow devices (see Offset step stopped at slow and cold).

Wider trim capacitors gave less shift
   At L = 0.15 a W = 2.5 device shifted the trip point less than W = 0.84. The steps are set by length at W = 0.42 instead.

Sampler hysteresis
   The NAND SR latch sat directly on the StrongARM outputs, and its gate load depended on the stored state, which gave ±1 to ±10 mV of hysteresis. Inverter buffers between the StrongARM and the latch cut it below 0.02 mV.

Incomplete precharge
   After the input pair was widened to W = 4, W = 0.42 precharge devices left the integrating nodes short of vdd and gave 0.8 mV of anti-hysteresis. W = 0.7 precharge devices removed it. Under the full accumulation-capacitor trim bank they left the node 80 mV short of vdd at ss and −40 °C and 2 mV of memory, so they are now W = 1, which leaves 0.17 mV.

Offset step stopped at slow and cold
   Gate-driven MOS capacitors on the integrating nodes only inverted once a node fell a threshold below vdd, so the trim reached ±37.5 mV at tt but only ±23 mV at ss, 1.71 V and −40 °C. The offset step trims each sampler onto its threshold DAC's code-0 output, about −4.7 mV for the high DAC and +4.7 mV for the low one there, so a low sampler of +22.5 mV raw offset (1.8 sigma) or a sampler of 45 mV against its DAC stopped training with cause 0x12 or 0x13 (logic case ``sampler_offsets_at_plan_reach_slow_cold`` on the slow-cold parameter set). The sampler mismatch run had trimmed against a zero threshold, and every bench that trains the logic had samplers without offset, so none showed it. The sampler bench now runs the logic's own search against the DACs' code-0 output with the DACs' own mismatch, which first gave 10 of 30 samples stuck at tt and 16 at ss and −40 °C. The trim is now a bank of pmos accumulation capacitors whose wells are switched by the decode, which load the node from the start of the integration and reach ±72 mV at ss and −40 °C, and the DAC's returning source copies the sinks' own gate line.

Clocking and demux
------------------

Clock buffer edges limited by self-loading
   A larger final stage did not speed the 61 ps rise of the clock buffer, because its drain capacitance is about half of the load. The edge target is still missed, and the fix is smaller TSPC clock devices.

Threshold DACs
--------------

Threshold glitch at a major carry
   The first threshold DAC switched binary-weighted sinks and sources straight from the code bits. In a 32 to 31 step with bit 5 arriving 1 ns before bits 0 to 4, the threshold fell from 64 mV to 1 mV before it settled at 63 mV (tt). When the low bits then switched on, the drains of their sources, which had collapsed to the rails while off, were recharged from the TIA inputs and drove the threshold to 210 mV. ``tdac_step`` gives 95 LSB for that circuit, and 30 LSB for the dip alone. The codes are now held in latches inside the DAC while ck100 is high and released together on its falling edge, and the three upper bits drive a thermometer of seven 16-unit sinks, so one step switches at most five elements. Every sink is steered between the two TIA inputs and never turns off, so its drain does not swing, and a 127-unit pmos source returns the off current. Half-width dummies cancel the charge of the switch gates, a pass gate aligns the two switch drives of an element, and the output capacitors were raised from 0.8 pF to 4.8 pF. The glitch is now 0.05, 0.10 and 0.09 LSB at tt, ss and ff. The returned current then came from a bias chain of its own and differed from that of the sinks by about 2 %, which left an offset of up to −5 mV at code 0, with opposite signs for the two signs of the code. The pmos diode that sets the source now takes its current from 50 sink units on the sinks' own gate line.

Lane
----

Supply net named like the supply parameter
   In the first lane decks the top-level supply net was named ``vdd``, like the parameter that the sign-off header defines. Once passed two levels into the lane, ngspice read the node as the parameter, so the lane drew no current, its clocks never switched and the operating point settled with the pmos bias at 0 V. The supply net of every lane deck is now ``supply``.

Ground pin left open
   The first lane deck connected the lane's ``vss`` pin to a net of that name instead of ground, so the whole lane floated and no operating point or transient converged. ``vss`` is tied to ground.

Operating point of the whole lane
   An operating point of the clocked lane, with its latches and dynamic TSPC nodes, did not converge reliably. The first clocked lane runs powered up from zero with ``uic`` and a 0.5 ns supply ramp. Lane runs now start from an operating point taken with the divider held in reset and a dc supply, which converged in every corner of the CI runs. The front end alone, with its samplers resting in precharge, still converges from an operating point, so characterisation decks use it.

Lane simulation time
   The first lane with real dummy demux slices and dividers on phases 1 to 3, and a 2 ps maximum step, ran at about 30 CPU seconds a nanosecond. The dummies are now replicas of the clock gates of a demux slice and the divider (``clkload``), the maximum step is 20 ps and the solver is KLU with device bypass. A lane run still costs well over the 3 to 4 CPU minutes a corner that it was planned for.

Integration stalls at ss
   At ss the lane transient stopped twice with a time step too small at an ESD diode of the input pad, once at 33 ns and, without device bypass, at 4 ns. The kit's pad diodes carry a series resistance of under a nanoohm, whose internal node is very stiff, and gear integration could not step past it. The whole-lane run now uses trapezoidal integration with up to 40 iterations a step, which completed the same deck with no error. It costs about 1.5 times the CPU time of gear integration.

Pad diodes on an internal node
   At tt the lane transient still stalled with a time step too small at a pad diode for some photocurrents above 40 µApp OMA. The plain kit diodes (``diode_pw2nd_05v5`` and ``diode_pd2nw_05v5``) carry a series resistance (rs) of 981 pΩ and 600 pΩ on an internal node. Its conductance is so large that the node is solved at rounding level, which also put a false current into the TIA input. In tia_ac at tt the TIA output sat 60 mV from the value with the diodes removed, and at 80 µApp the idac balance moved by 16 codes (8 µA). The pad now uses the kit's ESD variants (``diode_pw2nd_05v5_esd`` and ``diode_pd2nw_05v5_esd``), which have no internal node and a 1.1 Ω series resistor. Their model multiplies the junction area by 1.54, so each instance is given 23.38 µm² for the same 6 µm square junction. The pad measures 149.7 fF at 0.9 V at tt with either set of diodes, and the TIA output now matches the bench without diodes.

   With the new pad the typical lane (schematic, trapezoidal integration) ran with no abort at 40 and 80 µApp, with no errors in 128 bits. Its transient took 8.7 and 8.1 CPU minutes, where the old pad took 19.3 CPU minutes at 80 µApp, and 16 to 18 minutes a corner at 40 µApp in CI with three corners at once. Gear integration now completes too, in 8.6 CPU minutes at tt and 7.4 at ss. At 90 and 100 µApp the idac cannot cancel the mean photocurrent at tt, so no transient runs there.

Runs killed for memory in CI
   In the first clean-clone CI run, the ngspice runs of the lane at ss and of the trim bench at ss and −40 °C were killed by the kernel for lack of memory. Each deck of 32 AC sweeps kept every node's vector of every sweep (3.6 to 4.2 GB), and each lane transient kept every node (about 3 GB), with up to eight runs and the fault reruns sharing 24 GB. The AC deck now frees each code's plot once written, and the lane and front-end transients save only the vectors that they write. The next CI run peaked at about 14 GB and no run was killed.

Front-end transient shorter than the sampling delay
   The front-end PRBS transient stopped one UI after its last bit, and at ss with the present VGA each bit is sampled a little over two UI after it starts, so the lane bench stopped with its last sampling instant 10 ps past the waveform. The run now goes on four UI past the last bit.

Lane operating point with device bypass
   With the VGA on its constant-gm bias the lane at ss failed every try at its operating point: dynamic gmin stepping failed with device bypass on, and true gmin stepping ended with ``ck100``, ``ck200`` and all 72 latch nodes near mid-rail and the bias reference far from its point. The same deck without device bypass completed dynamic gmin stepping with every latch at its code. The lane bench now tries that last, and the transient then runs without bypass too.

Threshold latches held by an initial condition
   To end the lane transient sooner, the 36 retiming latches of the threshold DACs were started at their codes with an ``.ic`` line, so the words could be collected from 10 ns instead of waiting for the first low phase of ``ck100``. At tt and ss the figures stayed within 1 to 4 %, but in a clean-clone CI run the ff lane gave 55 errors in 128 bits and an eye of −158 mV. An ``.ic`` holds its nodes through the whole operating point, and at ff dynamic gmin stepping failed and its fallback ended on a point with the bias reference at 10 mV and the logic at mid-rail, from which the front end had not recovered 20 ns later. The latches are now steered by a ``.nodeset``, which the solver releases once it has converged, and the bench reads the initial transient solution from the log and stops if any latch node lies more than a tenth of the supply from its code. At ff the lane then gave no error and an eye of 80.5 mV.

Link model
----------

Link model from a single pulse
   The first link model superposed the response to one isolated bit, taken after an operating point. Its baseline was still settling and the single bit drove the front end from its zero level only, so the summed tail moved every model level by about 30 mV and both thresholds landed 30 mV off the transistor eye centres (16 errors in 128 bits at tt). The pulse response now comes from the small-signal sweep of each code, by inverse FFT with the spectrum of one UI of light, which needs no operating point to settle, and the levels are corrected from a transient as described below.

Middle level off the linear model
   With the pulse response superposed, the model eye was 80 mV against 64 mV for the lane at tt and 89 mV against 60 mV at ff, 25 % and 49 % apart, and at tt the upper eye was smaller and the lower one larger than the model put them. Kickback from the clocked samplers was suspected first, but the front end alone shows most of the difference. In a 160-bit precoded PRBS7 transient of the front end with its samplers resting (tt, schematic, bw 4, vga 1, 40 µApp), the least-squares pulse fit leaves 5.8 mV rms at the sampling instant. Grouped by the last three precoded bits, both outer levels sit about 4.6 mV to one side of the fit and the middle level 4.8 mV to the other, so the middle level lies about 9 mV nearer the top level than superposition puts it. Against the pulse from the small-signal sweep, the outer levels also lie 20 to 35 mV nearer the middle, because the single-ended TIA and s2d already compress at 40 µApp. Neither superposition nor the odd soft limit at the VGA output can represent these even-order and compressive terms.

   The model now adds a level correction for each of the eight three-bit histories, the mean residual at the sampling instant of one 136-bit transient of the front end at the trained codes. The samplers rest in that transient. With them clocked at the lane's placement, the corrections agreed with those measured on the whole lane within 3 mV at tt and 4 mV at ff, but the transient cost 390 to 430 CPU seconds, nearly as much as the lane itself, so the resting block is used and the samplers' own share is left out of the model. In lane runs on trained codes with this model (schematic, 128 bits), the model eye is 66.7 mV against 66.1 mV for the lane at tt (bw 3, vga 1), 82.0 mV against 83.6 mV at ff (bw 5, vga 2) and 144.1 mV against 124.7 mV at ss (bw 4, vga 1), where the pulse alone gives 84.5, 101.5 and 153.8 mV. The ss figure, 15.6 % apart, is the closest to the limit. There the lane's middle level after a falling edge lies 12 mV lower and after a rising edge 14 to 18 mV higher than in the resting front end, which is the samplers' share that the model leaves out. A clocked-sampler block is the next step if the margin at ss must grow.

Link figures on the linear front end
   The level corrections served only the lane's model agreement. The link bench built no level table and the ramp's conditions dropped any, so BER, sensitivity and the ramp ran on the linear pulse with one soft limit fitted at bw 3 and vga 3, which compressed a 196 mV outer level by 1.4 % at tt where 20 to 35 mV was measured, and took margins at the ideal shared centre rather than the trained codes. The link now sweeps the front end's dc transfer at the trained codes and takes it as the static law from linear output to sampler input. Margins are taken at the trained ``thh`` and ``thl`` through the DAC transfer, with the pulse averaged over the 20 ps aperture. The law leaves out the split of the middle level after a rise or a fall (about 12 mV at tt), which only a transient supplies.

Level law about the balance
   The first law was read about zero net input current and its output there subtracted, while the trained idac leaves the mean light where the output is near zero. At ff that point lies 1.3 µA from the balance, in the steep middle of the transfer, so the upper and lower eyes at bw 3 came out 75 and 58 mV, where the law as it now stands gives 66 and 62 mV on the same sweep. The law is now read about the linear middle level at the trained idac. The first sweep also stepped 10 µA, and the cubic through its points put the law's small-signal gain 9 % under the ac figure at ff (9,137 against 10,024 Ω). The sweep now steps 4 µA, and the law maps the linear output through the ac dc gain.

Level table of one code misled training
   The behavioural lane's level table holds one code. Training on the table of the codes it had reached moved the bandwidth step at ff from bw 4 to bw 3, because only the compressed code showed a smaller second post-cursor fraction than its neighbours. In the clean-clone rehearsal of that change (merge commit b6bec27) the link then judged an eye of 58.5 mV against the lane's 80.3 mV, a sensitivity of 38.3 µApp, and 34,267 ramp errors at ff. The measured transfer now serves every code, one transfer scaled by the ratio of the VGA gains, because the front end limits ahead of the VGA. In a sweep of seven codes at ff and −40 °C (10 µA steps, outside CI), the law scaled from bw 3 and vga 2 came within 5 mV of the own sweeps of bw 0, 4 and 7 over ±30 µA, within 1.5 mV of vga 0 and 1, and within 12 mV of vga 3, whose outer levels reach 240 mV.

Moved threshold off its DAC step
   Away from 40 µApp the budget moves each threshold to its place in the model's eye and rounds it to the DAC's grid. A name for the eye's inner edge there shadowed the middle level, so the rounding was taken about the wrong level and could land one step (1.7 mV) off. It is rounded about the middle level again, and a unit test with the middle level 0.7 mV off zero on a 2 mV grid fails on the old rounding. The sensitivity moved from 26.8 to 27.2 µApp at ss and by less than 0.1 µApp at tt and ff (rehearsals of 64b1790 and d25063c).

Bandwidth step on a compressed top level
   Trained on the law at every code (link runs of commit 3b24710 at tt and ff, outside CI), the bandwidth step chose bw 3 at tt and bw 2 at ff, where the linear model and the lane's training choose bw 4. The step reads the split of the top level by the previous bit, and the law compresses that split with the level, so at ff the fractions of bw 0 to 5 read 0.168 to 0.055 and the target 0.137 fell on bw 2. On those codes the budget gave a BER of 1.4e-5 at 40 µApp at ff, where the link stopped because the estimate stayed above 1e-12 up to 1 mApp, and the tt ramp gave one error. The lane bench trains the logic on the linear model and no bench trains it on the transistors, so the link now trains on the linear model as the lane does, and the law serves the budget and the ramp from the lock. Whether the logic would choose the lower codes on the transistor front end was not run. The bandwidth step now measures the second post-cursor in idac codes with the monitor as a null detector at one output level, so the transfer's compression cancels, and every bench trains on the front end's dc transfers. On the typical set with its transfer at 80 µApp, where the outer levels sit at 0.82 of the linear ones, the former step kept bw 2 (0.45 GHz) and the present one bw 5, the linear model's code (logic case ``bandwidth_code_on_compressing_front_end``).

Dc sweep solved from scratch at every point
   Under the sign-off's start-up file (``ngbehavior=hsa``) a ``dc`` sweep of the photocurrent in the front-end deck solved every point from scratch, at about 1.4 CPU s a point, and four sweeps of 21 points took the tt deck from 122 to 246 CPU s, with 63 dynamic gmin steppings against 32. Without that start-up file the same deck swept all four in 5.6 s. The transfers are now stepped in one staircase transient, within 1.4 mV of the dc sweep at tt (``params`` bench at tt, and the deck run by hand with and without the start-up file).

Transfer step not settled at ss
   With steps held 8 ns, the vga 3 step at ss still moved 6.0 mV over the second half of its hold, and the settling check stopped the lane bench. The steps are now held 16 ns, which leaves 2.1 mV, for about 10 CPU s more a deck.

One transfer for every gain code
   Scaled from vga 1 by the ratio of transimpedances, the law missed vga 2 and 3 by 98 and 363 mV over ±30 µA at tt, because the transfers at those codes expand before they limit, so the VGA is not linear ahead of the limit as the scaling assumed. The front-end deck now sweeps a transfer at bw 3 and every gain code. Across bw codes one transfer does serve: bw 3 served bw 4 within 0.6 mV at vga 1 (``params`` bench at tt).

Offset and gain undone by a transfer
   ``with_offset`` and ``scaled_code`` moved the linear output, but the law's input axis, the offset plus the transimpedance times the net current, moved with it, so on a set with a transfer the dark case kept no offset and the strong case gained nothing. The transfer's current axis now moves instead, so the law stays where it was in volts. Found by reading before the logic bench ran on the remade set.

Ramp errors at the hot end with held clock edges
   Trained on the transfer at −40 °C, the tt ramp gave 2 errors in 2,097,152 bits (fresh-clone run of 1138729), and the same training job run again in Icarus gave 1 to 4 with other seeds, every one in the last 3,400 words of the ramp, at 125 °C and 1.71 V. With the sampling instants following the eye centre instead of held where training left them, the job gave none, so the clock path's drift of about 38 ps against the held edges closes the upper eye's lower edge there faster than the tracker's edges follow. Neither the meter's nor the tracker's change of this release causes it: with either one's former logic the job gave as many errors. With the present sampler and threshold DACs the tt ramp gave no error (link at tt alone, commit 43bbe65); other seeds have not been run on them, and the cause is not repaired.

Training logic
--------------

dc search folded at ss
   The dc step first watched the data bits with ``thh`` at 0 and ``thl`` at full scale, so that each channel bit was the inverse of its high decision. At ss the outer levels at idac 0 reach −0.62 V, beyond the low threshold at full scale (−0.31 V), so the low samplers also flipped and the XOR folded the density back. The ends of the idac range then read the same side and training stopped with the dc step stuck high. The dc search now reads the monitor at threshold 0, which compares the sampler input with zero at any swing.

Post-cursor registers stuck at full scale
   The fraction divider did not hold its denominator through its eight cycles, so every ``h2_fraction`` register read 255 and the bandwidth step kept bw 0 on every parameter set. The denominator is now registered at the start of the division. The logic bench case ``second_postcursor_matches_model`` now finds every code within 0.02 of the model.

Bandwidth target set by hand
   The reset value of ``bw_target`` was first an estimate for a second-order 0.8 GHz response (48, 0.19), which on the typical parameter set kept bw 3 at 0.713 GHz. It was then the fraction that the typical set itself gives at bw 4 and vga 1, the codes nearest 0.8 GHz (35, 0.137). A fraction taken at a code rather than at 0.8 GHz keeps that code wherever the fractions move a little, and at ff and −40 °C it kept bw 3 at 0.66 GHz. The reset value is now the typical set's fraction at 0.8 GHz, interpolated at vga 1 between bw 4 (0.724 GHz, 0.162) and bw 5 (0.839 GHz, 0.094), which is 30 (0.117) on the set remade on its dc transfers.

Post-cursor read short at the slow codes
   With the typical parameter set remade on the extracted TIA, the logic bench read 0.328 at bw 0 against the model's 0.476 (``second_postcursor_matches_model``). The bandwidth step measures every code at the vga code that the gain step set, and at bw 0 and vga 2 the top level's upper median lies near 143 monitor codes, beyond the full scale of 127, so the median search stopped at 127. The search now takes its reference at threshold 0, which counts every top-level sample, and searches from 0. A code whose upper median reaches full scale reads 0xff and is left out of the choice. On the remade set bw 0 and 1 read full scale and the other codes are within 0.012 of the model. The reset value of ``bw_target`` stays 35, which on the remade set lies between bw 4 (0.73 GHz at vga 1, 0.160) and bw 5 (0.86 GHz, 0.094).

Repeated word walked the low threshold
   With the data word 0x36363636 at bit offset 2, channel 0 sees only the middle and top levels. The bottom edge could not be measured and held, while the lower edge of the middle level followed the narrow middle level of that pattern, so ``thl`` moved from 38 to 23 and left 12 to 16 mV inside the PRBS7 eye where 19.4 mV is needed for 1e-12. Each edge now counts samples of its own level (outer samples above the monitor for the top level, below it for the bottom level), and a threshold moves only while both edges of its eye were last measured on at least 64 such samples.

Front-end dc drift in the ramp
   Trained at −40 °C with idac frozen, the front end's dc output at the trained code drifts by about −95 mV at tt and −80 mV at ff up to 125 °C. That carries the upper eye's centre below zero, where ``thh`` cannot follow, and the first ramps gave 240 errors at tt and 164,861 at ff in 2,097,152 bits. The tracker now holds the middle level at the trip point by idac, from middle samples only, and holds it under traffic that gives one-sided middle samples. With a drift of −95 or +95 mV over 2^16 words on the typical set, no bit was wrong and idac stayed within three codes of the code that the drift needs.

Outer levels too strong after the bandwidth step
   At ss and −40 °C every bw code is above 0.8 GHz, so the bandwidth step kept bw 0, whose larger feedback resistors raised the gain that the gain step had set at bw 3, and training stopped in the outer-level check as too strong. The check now steps vga down by one code and repeats while the levels are out of range, and stops with its cause only at vga 0.

Stop in the outer-level check from precoder state one
   While the tracking cases were built, one logic bench run stopped in the outer-level check when the far end started from precoder state one. A later build of the logic passed the same case, and the failing run's logic was not kept, so its cause was not found. The case ``tracking_from_precoder_state_one`` passes in the logic bench of this release.

Top code chosen at ss and −40 °C
   With the extracted TIA, the trim bench at ss and −40 °C kept bw 7 and vga 2, whose AFE bandwidth is 1.09 GHz against the 0.92 GHz ceiling of ``afe_bandwidth``. The TIA peaks by 1.44 dB at code 7 there, so the pulse rings back into the second post-cursor, and the measured fractions were 25 at bw 0, 10 at bw 1, 0 at bw 2 to 6 and 35, the target itself, at bw 7. The bandwidth step now keeps the nearest code among those up to the first whose fraction is below the target, which is the same choice wherever the fraction falls with the code. The same bench then kept bw 0 at 0.81 GHz.

Thresholds held through reset
   ``ck100`` is high while the divider is in reset, so the retimed threshold DACs hold their power-up state (about +31 mV) until the first low phase of ``ck100`` and settle by about 12 ns. With words collected from 13 ns the first word at tt had 4 errors in 16 bits. The lane bench now collects from 19 ns. In the product the logic trains for hundreds of microseconds after reset, so the DACs are settled long before any decision is used.

Middle level split by rise and fall
   The middle level's quartiles were first planned to carry the second post-cursor, because the middle level does not compress. On the typical set the two main cursors at the sampling instant differ by 16 monitor codes at bw 4 (91.6 against 75.9), more than the second post-cursor (13), so the middle level's spread read 13.8 codes at bw 4 and 15.1 at bw 5, which does not even fall with the code. With decoded bits alone the two splits cannot be told apart. The step measures in idac codes instead (a study on the typical set outside CI).

Decoding while idac moves the levels
   The bandwidth step moves the bottom level's halves onto one monitor code with idac, and the middle level moves by about the second post-cursor meanwhile. Where the eye is smaller than that, decoded bits go wrong during the search: bw 0 read 0.344 against the linear model's 0.479 on the typical set (a closed noiseless eye of −8 mV), and bw 1 read 0.480 against 0.367 on a compressing stand-in with a 31 mV eye. Both codes lie far above the target and are passed over, so the choice is unchanged in every run, but nothing in the logic keeps a closed-eye code from reading below the target. Not repaired. ``second_postcursor_matches_model`` holds the fraction only where the model's eye exceeds the second post-cursor at the middle level.

Gain step on a lifted top level at ss
   Trained on the transfer at ss, the gain step gave up vga 1 for vga 0, because the VGA's transfer at ss lifts one outer level: at vga 1 the top level reached about 116 monitor codes against a limit of 110 on each level while the bottom one sat at −81 (0.34 V at −20 µA against a linear 0.28 V). The lane's eye at vga 0 was 48.7 mV against the 60 mV of its row, and the link's estimate at 40 µApp 1.58e-12 against 1e-12 (lane and link at ss, outside CI, on the transfer-trained codes). A limit of 120 on each level still gave up vga 1 at 27 °C in the trim bench. The gain step now holds the swing, top minus bottom, to 220 codes, with both levels found inside the monitor's range.

Too strong a signal on a saturating front end
   With the typical set remade on its dc transfers, the case ``too_strong_signal_fails`` locked instead of stopping in the gain step, because it raised the gain of bw 3 ahead of the front end's law, and the transfer holds the outer levels at 90 monitor codes at vga 0 however much the linear output grows. On a saturating front end too strong a light cannot fail the gain step, and the dc step's idac range sets the overload. The case now raises the gain behind the law, which gives 145 to 948 monitor codes at vga 0 to 3, and the logic stops with cause 0x45.

Meter start held after a time-out
   The settling state set the meter's start, and a time-out in that cycle kept it. Once failed, the training clock stopped with the start high, the meter reloaded its window on every cycle and its count clock never stopped, and the tracker's judgement clock, enabled while the tracker did not run, ran on every cycle of the failed lane. A failure and a restart now clear the start, and the judgement clock follows the training clock's enable until the tracker runs (logic case ``timeout_stops_meter_and_clocks`` on a copy with the former logic).

Judgement clock pulsed after a failure
   The first form of the judgement clock's enable left the meter's done outside the tracker's run qualifier, so the window in flight at a failure gave one more judgement edge on a failed lane, for time-outs 12 to 142 cycles after a restart (first run of ``timeout_stops_meter_and_clocks``). The enable now selects the tracker's own terms while it runs and the training enable alone before.

A stopping check read as a crash
   With ``$fatal`` in the sequencer's handshake check, vvp ended with status 1 and cocotb reported the case as not run, so a planted fault could not count as caught. The check now reports with ``$error`` and ends the run with ``$finish``, and the logic bench prints the check's message as the case's failure.

Outer edge frozen after the light falls
   An edge counted only when its probe window also held 64 samples of its level. With the light falling by 3 dB over 49,152 words, the level passed the inner probe and the edge never moved again, and at 20 µApp ``thh`` and ``thl`` were left at 44 and 41, outside the eye, with 146,438 errors in 58,368 words (``light_ramped_down_after_lock`` on the former logic). Now only the two plateaus decide whether a level is present. A probe that finds less than half of its level on the outer side moves its edge 8 codes, and two such visits in a row set status bit 15. The same case gives no error.

A light step moves the dc more than the eye
   At 10 dB extinction ratio, 3 dB less light at a fixed idac moves every level up by 56 monitor codes at tt, so the bottom level is decoded as middle and about 98,000 bits in 4,096 words are wrong. Neither the edges nor the dc loop can follow, because every middle sample then lies on one side of the loop's reference and its spread rule holds it, as for a repeated word. Only the flag and a restart recover. With the re-acquire rule on the outer edges alone the 3 dB step up was never flagged, because the top level's tail is then decoded as middle, so the rule covers the middle edges as well.

Light steps applied early in the closed loop
   The closed-loop bench first consumed light steps as it computed its blocks of words. A block is cut short whenever a code changes, so the next block started with the new light already set, up to 2,048 words early, which put errors ahead of the step. The light of each block is now looked up from the whole schedule.

Logic implementation
--------------------

Ripple adders from the platform's adder map
   With the flow's stock full-adder mapping, every adder and comparator of the tracker became a ripple chain of full-adder cells, and the worst path at the slow corner was 26 ns against 10 ns after placement. The flow's configuration leaves the adder map empty, so that ABC maps the arithmetic for delay.

Floorplan repair on the unbuffered reset
   About 1,470 endpoints sat at −7.9 ns on the paths from ``rst_n`` at the floorplan, where the synthesised netlist still carried ABC's buffers and repair by sizing alone ran for over six minutes without gain. The configuration removes ABC's buffers, so the flow buffers the reset tree itself.

Tracker judgement too deep for the slow corner
   In the first runs of the OpenROAD flow the worst setup path at the slow corner (``ss_100C_1v60``) ran from the tracker's probe registers through the count selection, three count differences, the deviation and the edge arithmetic to ``edge_q``, 20 ns against the 10 ns period, and the slack stayed at −8.4 ns after repair. The tracker now judges a probe and a dc window in five registered stages and applies the outcome five cycles after the meter is done. The meter holds its counts until its next window ends and no other input of the judgement moves in between, so the tracker behaves as before, one to five cycles later in a period of 256.

Other slow-corner paths of the logic
   With the tracker repaired, the flow left the PRBS error total (population count and saturating add in one cycle), the step timer (cleared from the next step of the whole state logic), the bandwidth step's marking of an unmeasured code and the dc search's bisection between −1.2 and −0.1 ns after the clock tree. Each now reads a registered value: the error count of the previous word, the step of the previous cycle, a phase that marks the code a cycle later, and the meter's dc verdict registered when the meter is done. The register port's read data, which went combinationally from ``reg_addr`` to ``reg_rdata`` through both host budgets, is now registered.

Met1 congestion in detailed routing
   With the platform's even global-routing adjustment, met1 and met2 carried most of the signal wiring and the first detailed routing pass left about 6,500 violations, most of them met1 shorts. Routing took 53 CPU minutes and the whole flow 76 minutes on two threads. The flow's own global-routing script reserves more of met1.

Lean logic
----------

Shared lane codes through the owner mux at the port clock
   Once the lane codes were timed against the ``ck100`` port, with the threshold DAC latches' 100 ps hold, the path from the tracker's ``thm`` register through the owner mux and the sign-and-magnitude conversion to the ``thm`` pin missed setup at the slow corner by 0.67 ns, because the clock tree's 2.3 ns of insertion delay now counts against the output budget. ``idac``, ``thh``, ``thl`` and ``thm`` now leave from flops of their own in the top level, a cycle after the owner's register.

Step timer reloaded from the next-state logic again
   The lean sequencer reloaded its step timer when the next step differed from the present one, so the reload select ran through the whole state logic and a carry chain of the level comparison, and the timer missed setup by 1.36 ns at the slow corner after global routing. The same fault had been repaired in the earlier logic. The timer now reloads a cycle after the step changes, from a registered flag, and cannot time out in that cycle.

Pin access in every routing step
   Global routing and detailed routing each searched at least three access points for every pin, which cost about 10 CPU minutes each on 7,400 cells. Both now take one access point for each pin, and nets within 30 % of their antenna ratio get diodes on the global routes, so that detailed routing runs once.

Threads under sign-off
   Sign-off sets ``OMP_NUM_THREADS`` to 1 for its simulators, and ``nproc`` reads it, so the flow ran on one thread under ``signoff sim``. The flow script takes the cores from the process's affinity with that variable removed.

Gate-level replay through the kit's flop primitives
   The first replay of the routed netlist in Verilator disagreed with the RTL at the ninth ``ck200`` edge, because the kit's sequential primitives update at once under Verilator, so a chain of three flops passed its data through in one clock. The replay bench models the flops and latches of the netlist with nonblocking updates of its own, and compares every output with the RTL at every edge.

Clock tree of the largest buffers
   With no buffer list, clock tree synthesis characterised and built the whole tree of ``clkbuf_16``. After lock its 102 buffers drew 2.0 of the logic's 5.1 mW (1.59 pJ per bit against the 1.5 of the energy row), more than the flops they drive. The tree is now built of ``clkbuf_4`` and ``clkbuf_8``, which took the same logic to 4.6 mW, and the tracker's judgement and the meter's totals, which change in about 20 and 128 cycles of each 256, run on clock gates of their own, which took it to 2.7 mW (0.83 pJ per bit).

Buffers of timing-driven placement
   Timing-driven global placement inserted 1,167 buffers, a sixth of the routed cells, against its estimate of slack with ideal clocks, in which the worst path missed by 4.99 ns. The repairs after the clock tree had to be made anyway. Placement is no longer timing-driven; the repairs after placement, the clock tree and global routing insert about 165 buffers, 40 of them for hold.

Slow corner with abc's speed script
   Without timing-driven placement, the netlist of abc's speed script ended 0.31 ns short at the slow corner after every repair, and the flow took 44.6 CPU minutes on 2 cores. The area script maps most logic to two-input gates and inverters: 14 % less cell area, +0.15 ns at the slow corner and 31 CPU minutes for the same flow. It gives more cells (8,269 against 7,620 on the same logic), which is one reason the count stays above the 6,000 aimed at.

Slow corner repaired at 100 °C only
   The flow repaired ``ss_100C_1v60`` and ``ff_n40C_1v95``, and at 1.60 V the cells are slower at −40 °C, so setup was met at the slow corner by 0.158 ns and missed at ``ss_n40C_1v60`` by 0.668 ns. The flow now repairs ``ss_n40C_1v60`` as a third corner. The miss fell to 0.103 ns, all of it in the ``mute`` output, which left from the sequencer's set flop on the gated training clock, 3.13 ns of clock insertion and 1.69 ns from clock to output. ``mute`` now leaves from a ``ck100`` flop of the top level, as the other lane codes do, and so do ``bw`` and ``vga``, which the next run met by 1 ps (``flow`` bench, routed layout). From the top level's flops, the bits that reset high then missed by up to 0.13 ns, because the kit's set flops are slower from clock to output; they are now held inverted in flops that reset low, and the corner is met by 0.141 ns. The third corner cost 272 repair buffers, 8 % of the cell area and 0.18 mW after lock on the same logic.

Meter count through the owner mux
   With the lane codes moved to the top level's flops, the worst path at ``ss_n40C_1v60`` (−0.17 ns, routed) ran from the sequencer's sampler index through the owner mux, the meter's class mask, its population count and its accumulator. The meter now takes its owner's class, channel and data select at the start of a window, which the owner holds for the window anyway.

Corners timed together
   The flow's session holding all three corners timed some ``ss_n40C_1v60`` paths up to 0.25 ns worse than a session with that Liberty alone: the tracker's ``allowed_q`` path read −0.146 against +0.106 ns, and ``mute`` −0.157 against −0.103. The slow corner agreed exactly and the fast one within 3 ps. Each corner is now timed after routing in a session of its own, as sign-off reads a Liberty.

Repairs on two threads
   With three corners, the repairs after the clock tree and after global routing spent 27 and 60 CPU s in the kernel and ran no faster on two threads than on one. Both now run on one thread and give the same netlist in 60 and 222 CPU s against 94 and 336. Detailed routing also searched the pin access points again after global routing had stored them (53 CPU s), and now reuses them with identical wiring.

Clock gates in place of write enables
   596 of the 779 flops had a write enable, and since the kit's flops with asynchronous reset have none, each cost about two cells. A version of the logic that ran every register group sharing one write condition on a clock gate of its own (42 gates, two levels deep behind the training clock's gate), judged the tracker's threshold moves through its one subtract-and-compare unit and had the meter take its owner's selection at the start of a window went from 8,138 to 7,048 cells in the flow's synthesis, with every logic case passing. Routed, it kept 8,171 cells, because the clock tree grew to 218 buffers and timing repair added 782, and the deeper tree delayed the output flops' clock so far that every lane code missed its output budget: −0.29 ns at the slow corner and −0.98 ns at ``ss_n40C_1v60``, with 3.22 mW after lock against 2.79 mW (``flow`` bench, routed layout). It was not kept.

Deck set-up under the sign-off's start-up file
   The deck counts were cut on an estimate of 72 CPU s to set up a front-end deck and 167 CPU s for the whole lane, which holds for ngspice started without the sign-off's start-up file. Under it (``ngbehavior=hsa``) the same decks set up in 5 to 8 and 11 to 15 CPU s. Folding the front end's dc, ac and noise into one deck, both sampler passes into one and the clock path into a lane without its front end cut the trim bench at tt only from 12.5 to 11.9 CPU minutes and the params bench from 4.0 to 3.7, because the analyses cost the time: 31 dc operating points took 44 s, the 32 ac sweeps 80 s and the 6 noise runs 25 s of the front-end deck. An aperture run folded into the clock-path deck took 59 CPU s against 27 s for the two decks apart, so it keeps its own deck. In the lane bench the transient takes about 550 to 650 of some 900 to 1,000 CPU s at tt.

Link bench past its time-out beside the other benches
   In the fresh-clone run of 43bbe65 the link bench at tt had not finished after its 30-minute time-out, with seven other benches on 8 cores, so the ramp rows at tt had no value and the run failed; the same bench alone took 20 minutes. Its decks took from about 10 % more CPU time (``ramp_codes``, 811 against 711 CPU s) to twice as much (``ramp_aperture``, 105 against 55) beside the others as alone, and the sampler's trim logic adds about a quarter to each front-end deck. The lane, trim and link time-outs are now 55, 30 and 50 minutes; the CPU time of the whole run stays open.

