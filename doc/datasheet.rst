sinduo datasheet
================

sinduo is a 3.2 Gb/s NRZ optical receiver slice in SKY130 for the receive side of a short-reach IMDD module. Photodiode current enters through a bond pad, a three-stage inverter TIA with a trimmed feedback bank limits the front end to about 0.8 GHz, and the single-ended output is made differential and amplified by a VGA. Four quarter-rate channels, clocked by 800 MHz phases 312.5 ps apart, each slice the upper and lower duobinary eyes with two StrongARM samplers. A DCVS XOR decodes the precoded data, and a TSPC 1:4 demux in each channel delivers 16 bits at 200 MHz. A monitor sampler with its own threshold DAC and demux slice watches the eye on phase 0 and never touches the data. The training logic builds the 32-bit word at 100 MHz, trains every code of the lane from reset with the monitor and a PRBS checker, and tracks drift after lock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.8 V ±5 %
   * - Temperature
     - −40 to 125 °C
   * - Bit rate
     - 3.2 Gb/s NRZ, precoded at the far end (p[k] = d[k] xor p[k−1])
   * - Input
     - photodiode anode through a bond wire, 120 fF junction, 250 pH
   * - Input amplitude
     - from the sensitivity (17.8, 35.4 and 22.7 µApp OMA at tt, ss and ff) to 40 µApp OMA, at 10 dB extinction ratio (see Input range)
   * - Reference current
     - 10 µA into ``iref``
   * - Clocks
     - four 800 MHz phases, ck0 to ck270, from a 100 Ω source. Nothing on the chip aligns them to the data: the host's clock recovery places the rising edges so that each channel's sampler decides at the centre of the duobinary eye, half a UI after the NRZ eye centre, and training assumes that this instant follows the eye centre of each bw and vga code that it visits. Edges at the NRZ eye centre sample a closed eye

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``pd``
     - analog in
     - photodiode anode through the bond wire
   * - ``iref``
     - analog in
     - 10 µA reference from the host
   * - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - in
     - 800 MHz quarter-rate clocks, rising edges placed by the host at the centre of the duobinary eye (see Clocks under Operating conditions)
   * - ``idac[6:0]``
     - in
     - input current sink, 0.5 µA a step, against a fixed 4 µA source
   * - ``bw[2:0]``
     - in
     - TIA feedback code, higher code for lower feedback resistance and higher bandwidth
   * - ``vga[1:0]``
     - in
     - VGA gain, about −4.5, 0, +4 and +7.5 dB at tt; the s2d adds about 5.5 dB
   * - ``mute``
     - in
     - forces the VGA differential output to zero
   * - ``thh[6:0]``, ``thl[6:0]``
     - in
     - high and low data thresholds, 2 mV a step; the low samplers slice at −thl
   * - ``thm[7:0]``
     - in
     - monitor threshold, sign and magnitude (``thm[7]`` is the sign)
   * - ``trim_h0..3[4:0]``, ``trim_l0..3[4:0]``, ``trim_m[4:0]``
     - in
     - sampler offset trims, bits 3 to 0 magnitude and bit 4 sign
   * - ``rst``
     - in
     - clears the divider, so the word boundary is fixed; driven straight from the host's reset pin
   * - ``d[15:0]``
     - out
     - data at 200 MHz, ``d[0]`` the earliest bit, ``d[4j+k]`` bit j of channel k
   * - ``mon[3:0]``
     - out
     - monitor decisions at 200 MHz
   * - ``ck200``, ``ck100``
     - out
     - divided clocks for the logic, rising together; held while ``rst`` is high
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V

``d`` changes on the falling edge of ``ck200`` and is read by the logic on its rising edge.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - pad
     - bond pad with the kit's ESD diode variants to both rails (no internal node), 150 fF with its metal estimate
   * - bias
     - reference diode on ``iref`` with its own decoupled legs for the idac and the threshold DACs, and a constant-gm reference for the VGA
   * - idac
     - binary nmos sink behind a cascode, 0.5 µA step, and a fixed 4 µA pmos source
   * - tia
     - three lvt inverter stages, each loaded by a diode-connected inverter split into a fixed half and a half starved through series devices on ``vcn`` and ``vcp``, and a res_high_po feedback bank of equal conductance steps
   * - tia_bias
     - the TIA's gain loop: replicas of a quarter of stage 3 driven either side of their trip point, a reference string of res_xhigh_po, and a two-stage amplifier that sets ``vcn`` so that the replica gain equals the string's ratio
   * - s2d
     - lvt inverter on the TIA's unit and p/n ratio, loaded by an equal diode-connected inverter, for the inverted side. The true side is the TIA output itself
   * - vga
     - lvt pmos pair on a mirrored constant-gm tail, nmos return sinks set by a quarter replica, and two lvt inverter TIAs with one-hot switched res_high_po feedback
   * - tdac
     - quarter-size replica of a VGA TIA pair on the same lvt devices. The code is decoded to a thermometer of seven 16-unit elements and four binary LSBs, held in latches that are transparent while ``ck100`` is low, and steered between the two TIA inputs. The returning source copies the sinks' own gate line. Each output is decoupled by 4.8 pF of MIM
   * - sampler
     - StrongARM with a differential-difference lvt input, a trim bank of pmos accumulation capacitors on the integrating nodes with their wells switched by the decode, buffered NAND SR latch
   * - xor
     - DCVS XOR of the high and low decisions
   * - clkbuf
     - four-stage tapered inverter chain
   * - demux
     - TSPC strobe flop, 4-bit shift register, nibble register with hold mux, and retime flops on the falling edge of ``ck200``
   * - div
     - TSPC Johnson counter for ``ck200``, toggle flop for ``ck100``, load strobe flop, synchronous clear
   * - clkload
     - the clock gates of a demux slice and the divider, on ck90, ck180 and ck270 to match ck0

TIA gain loop
-------------

Each TIA stage is an lvt inverter loaded by a diode-connected inverter, so its gain is the ratio of the two inverters' transconductances less the output conductance. Left to its devices that ratio falls hot and at low supply, and the front end lost 42 % of its bandwidth at ss from −40 to 125 °C. Each load is therefore split into a fixed half, 0.65 of the width of the single diode it replaces, and a starved half of the same width, whose sources return through series devices twice as wide on ``vcn`` (nfet) and ``vcp`` (pfet). A higher ``vcn`` adds load and lowers the gain.

``tia_bias`` sets ``vcn``. Three replicas of a quarter of stage 3, finger for finger, share ``vcn`` and ``vcp``. One has its input tied to its output and gives the trip point ``vm``. A string of ``res_xhigh_po`` from vdd to vss, centred on ``vm`` and carrying about 3 µA, drives the other two 27 mV above and below it, and its outer legs stand at the target output difference, so the target gain is the string's resistor ratio, about 1.77 at tt. The legs that set the ratio are one material and one width, so the ratio holds over temperature and resistor corner. Each replica output is averaged with the far string end through two 100 kΩ resistors, and the two averages differ by half the drive times the gain error. A two-stage amplifier takes that difference to ``vc``, which the TIA joins to ``vcn``: an lvt nmos pair on a mirror of lvt pmos, whose output stage runs at twice the mirror's current density so that the first stage balances with no systematic offset, with 0.8 pF of Miller capacitance and 0.8 pF of MIM from ``vc`` to vss. ``vcp`` comes from a narrow copy of the series pair, an nfet on ``vcn`` into a pfet diode.

The loop adds no port. It settles from a supply ramp well inside the 20 µs that the host must hold ``rst_n`` low after the supply is within its range, and the offset step, which runs first after reset with the VGA muted, needs no front end at all. Its operating point, margin and start-up at every corner come from the ``tia_loop`` bench below, which breaks the loop at the amplifier output for the loop gain and ramps a second copy's supply from zero in 1 µs.

.. list-table:: Gain loop by corner, from ``tia_loop`` on the extracted tia_bias (clean-clone run of commit ef6fe4e)
   :header-rows: 1

   * - Corner
     - ``vcn`` (V)
     - loop gain at 10 Hz (dB)
     - crossover (MHz)
     - phase margin (°)
     - settling from the supply ramp (µs)
   * - tt
     - 0.904
     - 34.5
     - 0.15
     - 88.9
     - 7.0
   * - ss
     - 1.007
     - 28.2
     - 0.053
     - 91.1
     - 15.3
   * - ff
     - 0.855
     - 38.5
     - 0.36
     - 87.3
     - 4.0
   * - sscold
     - 1.096
     - 26.0
     - 0.071
     - 92.2
     - 8.9
   * - ffhot
     - 0.753
     - 33.8
     - 0.19
     - 87.5
     - 7.7

.. list-table:: Largest change of the bandwidth at bw 3 (and vga 1 for the front end) over −40 to 125 °C and the supply step, against 27 °C at the corner's supply, with the photocurrent at the idac's sink at each condition, from ``front_end_drift`` on the extracted TIA: the former standard-Vt s2d and VGA on commit a4b30e1 with this bench, and the present front end in the clean-clone run of commit ef6fe4e
   :header-rows: 1

   * - Corner
     - TIA (%)
     - front end, former s2d and VGA (%)
     - front end now (%)
   * - tt
     - 4.3
     - 27.3
     - 4.6
   * - ss
     - 6.1
     - 21.3
     - 8.1
   * - ff
     - 5.0
     - 14.1
     - 3.5
   * - sscold
     - 3.4
     - 13.5
     - 5.0
   * - ffhot
     - 3.7
     - 11.1
     - 2.8

Both rows meet 10 % at every corner. The TIA alone moved by 12.9 to 18.4 % before its gain loop (commit 019f4ec). The plot below draws the same runs, drawn by ``model/plot_drift.py``.

.. image:: front_end_drift.png

The input-referred noise current of the extracted TIA at bw 3 (``tia_peaking``) lies within 10 % of the TIA's before the loop at every corner, listed under Results. The loop draws about 0.5 mA at tt, and the lane's energy at tt is listed with the lane's figures.

TIA layout
----------

The TIA is the one block drawn so far. ``layout/tia.tcl`` places the kit's Magic device generators and draws the wires, pins and taps, reading every size and net from ``spice/tia.spice`` and ``spice/tia_bias.spice``. One run of ``make gds`` writes the gain loop as a cell of its own, ``build/tia/tia_bias.gds``, and the TIA around it, ``build/tia/tia.gds``, and ``make layout`` adds their extracted netlists. The TIA with its loop takes 10,140 µm², of which tia_bias takes 4,299 µm².

Both cells have the same floorplan. From the bottom it holds the vdd rail over its n-well taps, the vss rail over its substrate taps, one row of devices hanging from a common top line, a routing channel of metal 3 tracks, and the resistors. Both rails lie under the row, so no strap from a device to its track crosses a rail. tia_bias is placed upside down under the TIA, so the two cells share the vdd rail and its well strip, and a metal 2 strap at the left edge joins the two vss rails. The vc and vcn pins of tia_bias join on the metal 2 line that carries vcn up to the TIA's track, and vcp has a line of its own beside it.

The TIA's row runs from the three stages through the feedback switches to the code inverters. Each stage begins with its main inverter, then its fixed loads, then its starved loads, each beside its series device, whose node joins the load on metal 1 under the row and takes no track. The input pin is at the left and the output and code pins at the right, towards the s2d. out shares the lowest track with in, which ends at the first stage, so nothing runs beside out one level up, and the f lines and code lines run only at the right end. The bank is seven units of the code step (``res_high_po`` 0.35 by 60.7 µm) between two dummies tied to vss, above the second and third stages, with the code 0 resistor below it. The units' input heads join on metal 2 and reach the input through a metal 1 line to the left edge, and their far heads drop in groups of one, two and four through a gap in the row next to the switches.

The row of tia_bias holds the vcp generator, the three replicas, each drawn as the TIA's stage 3, and the amplifier. The two 20 µm by 20 µm MIM capacitors lie over the amplifier and the trip point replica. The reference string and the averaging resistors form one chain nearest the channel, with the string's outer legs and the bias resistor in two rows above it.

The kit gives no electromigration rule, so the layout takes 0.65 mA/µm on metal 1 and 2 and 1.5 mA/µm on metal 3, the estimates published for this metal stack. At ffhot the TIA and its loop draw 3.67 mA, 0.9 mA of it in tia_bias, so each rail of the TIA is 5.7 µm of metal 1 and the vss rail of tia_bias is 1.5 µm. Every source and drain column of the amplifier and the replicas has vias along its whole length and a metal 2 strap as wide as its finger pitch allows (0.34 µm for the nfets and 0.5 µm for the pfets). From the schematic's operating point at ffhot, the drain columns of ``xmn1`` and of one replica's nfet carry 0.68 and 0.67 mA/µm, over the estimate, because their finger counts are those of the schematic. The out track is 0.8 µm wide between ``xmn3`` and ``xmp3``, where it carries the output stage's current. Via currents were not checked against any rule.

``signoff/tia.toml`` holds the TIA and tia_bias at tt, ss, ff, sscold and ffhot. It requires zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match of each cell against its schematic, and the capacitance-only extraction (734 fF of wiring in the TIA, 421 fF of it in tia_bias), on which the ``tia_peaking`` row holds the closed-loop peaking at every bandwidth code to 1 dB. Its bench loads the TIA as in the lane: the photodiode and bond wire, 155 fF for the pad and idac at code 57, and 62 fF for the s2d and VGA inputs (see Front end bias, s2d and VGA). The 155 fF is the typical figure. An ac run of the pad, bias and idac at code 57, driven at the TIA's input operating point and made once outside CI, gives 155, 164 and 145 fF at tt, ss and ff between 1 and 2 GHz. Every bench of ``signoff/sinduo.toml`` that holds the TIA simulates this extraction.

.. list-table:: TIA −3 dB bandwidth (GHz) at codes 0, 3, 5 and 7, and the worst peaking (dB), from ``tia_peaking`` into the 62 fF of the s2d and VGA inputs: schematic by ``signoff sim --schematic`` on commit b903df7 (the same TIA and load), extracted from the clean-clone run of commit ef6fe4e
   :header-rows: 1

   * - Corner
     - schematic
     - extracted
   * - tt
     - 0.35, 0.61, 0.82, 1.02; 0.00
     - 0.30, 0.59, 0.81, 0.98; 0.25
   * - ss
     - 0.31, 0.56, 0.73, 0.87; 0.21
     - 0.27, 0.54, 0.70, 0.80; 0.88
   * - ff
     - 0.39, 0.66, 0.89, 1.13; 0.00
     - 0.33, 0.62, 0.88, 1.12; 0.00
   * - sscold
     - 0.48, 0.81, 1.00, 1.15; 0.71
     - 0.43, 0.77, 0.93, 1.03; 1.76
   * - ffhot
     - 0.27, 0.46, 0.61, 0.78; 0.00
     - 0.23, 0.42, 0.61, 0.79; 0.00

The extraction lowers code 0 by about a tenth, because with a switch off its f line couples to out and forms a second feedback path with the bank's units. The peaking row is missed at sscold, where the wiring of the stage devices' own columns and straps adds about 1 dB to the schematic's peaking at the top codes. Into the former s2d input of 15 fF the extracted TIA peaked by 1.26 dB there (rehearsal of commit 5f9dd1d); the VGA's pmos pair now hangs on the TIA output.

Front end bias, s2d and VGA
---------------------------

The s2d is one lvt inverter on the TIA's unit and p/n ratio, loaded by an equal diode-connected inverter, so its gain is −1 and its trip point follows the TIA's over process and temperature. It makes the inverted input of the VGA. The true input is the TIA output itself, so the TIA drives the s2d's gates and one side of the VGA pair, about 62 fF between 0.5 and 1.5 GHz at tt (50 to 68 fF over the corners). The TIA benches load the TIA with that figure.

The VGA's gm stage is an lvt pmos pair, eight units of 3 by 0.35 µm a side, because at the TIA's trip point (0.85 V at sscold) an nmos pair would leave about 0.1 V for its tail. Its tail is sixteen lvt pmos units of 8 by 0.5 µm on ``vbp_vga``, and the mute turns their gates to vdd rather than opening a switch in series. An eighth replica of the pair and tail, one unit on each input, sets the nmos return sinks through a diode wide enough that the replica's drain sits near the pair's, so that the pair's dc current does not flow in the feedback resistors and the output common mode moves by at most 3.7 mV over the codes. Each side then feeds an lvt inverter TIA (eight TIA units) whose res_high_po feedback is selected one-hot by ``vga``, four taps 4 dB apart, with 12 fF of MIM across the feedback that damps the two upper codes.

``vbp_vga`` comes from a constant-gm reference in the bias block. Its 1x unit is one pair unit, its 4x side returns through 14 kΩ of res_high_po, and an nmos mirror forces equal currents, so the unit's gm is about 1.5/R, 11 µA a leg at tt. A weak pull-up and two nmos start the reference from zero. The pair units run at the unit's current density, so the pair's gm follows 1/R and the gain is a ratio of two res_high_po resistors to first order. The idac and the three threshold DACs take their own legs of the 10 µA ``iref`` (``vbp_idac`` and ``vbp_tdac``), and each bias line has 0.8 pF of MIM.

The threshold DACs' replica TIAs take two of the VGA TIA's units, a quarter, so their output common mode follows the VGA's. The DAC runs at 0.2 µA a unit step into about 6 kΩ of feedback on each side (res_high_po, 2.85 by 51.86 µm), half the unit current and twice the resistance of the standard-Vt design that it replaces, so that the quarter-size replica stays linear at sscold.

In each threshold DAC ``vbp_tdac`` sets the nmos diode of the sinks, and 50 sink units on that diode's gate line, behind 100 kΩ and 0.8 pF, feed the pmos diode of the 127-unit source that returns the off current. At code 0 the source and the sinks therefore differ only by the matching of the DAC's own units and not by that of a second bias chain. Without mismatch the code-0 output is 0.1, 2.9, −1.1, −2.8 and 6.3 mV at tt, ss, ff, sscold and ffhot (``tdac``, schematic, commit 49d4a5b, outside CI), where a separate bias chain for the source left about −5 mV. Over 30 mismatch samples its sigma is 9.6 mV for the high DAC and 7.0 mV for the low one at tt, most of it the replica amplifiers' own offsets (``sampler`` bench, schematic). The DACs' parallel devices carry the kit's ``mult`` beside ``m``, so that a mismatch run draws the mismatch of every unit.

Each sampler's trim is a bank of pmos accumulation capacitors on the two integrating nodes, with the gates on the node, source and drain on vss and the wells on select lines. A selected unit, its well at vss, loads the node most near vdd, early in the integration, so its step depends less on the threshold voltage than that of an inverting MOS capacitor. A deselected unit, its well at vdd, adds about 0.2 fF. Bits 1 to 3 move half their weight from the far node to the near one, so the total load stays the same and the bits add, and the wider precharge devices (W = 1) restore the nodes under the full bank. The trim covers 3.5 sigma of raw offset (about ±45 mV) with the threshold DACs' code-0 output at every corner, and no step exceeds 7.4 mV, so the offset step leaves at most one step of residual. The bits add within 0.33 mV at every condition of the table, which comes from ``sampler_dc`` with a scan of the 31 codes added, each with an ideal clock edge through 100 Ω at a common mode of vdd/2. The ``params`` bench, whose samplers take the clock buffer's edges at the front end's common mode, measures the trip point at code 0 and at each magnitude bit on a grid of 0.64 mV, and the model trains on the table that the bits make. Against the former bank the sampler is up to 15 ps slower from clock to output and 8 ps wider in aperture at ss, and draws 5 to 7 % more current, 84 to 107 µA over the corners.

.. list-table:: Trim reach at code ±15 and the largest and smallest step over the 31 signed codes (scan of every code, schematic, outside CI)
   :header-rows: 1

   * - Condition
     - Reach (mV)
     - Largest step (mV)
     - Smallest step (mV)
   * - tt
     - ±88.8
     - 6.35
     - 5.40
   * - tt, −40 °C
     - ±85.8
     - 6.16
     - 5.26
   * - ss
     - ±79.2
     - 5.72
     - 4.85
   * - tt, 125 °C
     - ±87.7
     - 6.33
     - 5.31
   * - ss, 1.71 V, −40 °C (sscold alike, as the sampler has no resistor or capacitor of the kit)
     - ±71.8
     - 5.29
     - 4.41
   * - ff
     - ±103.2
     - 7.37
     - 6.27
   * - ffhot
     - ±95.5
     - 6.90
     - 5.75

.. list-table:: s2d and VGA into nine sampler loads from a 500 Ω source (``afe_ac``), and the front end with the real bias and idac (``afe_lf``, bw 7 and vga 1), schematic blocks and extracted TIA, clean-clone run of commit ef6fe4e; gains at 27 °C, the rest the worst of −40, 27 and 125 °C
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sscold
     - ffhot
     - Row
   * - gain at vga 0 to 3 (dB)
     - 0.8, 5.3, 9.4, 13.1
     - 1.3, 5.4, 9.2, 12.9
     - 0.6, 5.2, 9.2, 13.0
     - 0.7, 4.8, 8.5, 12.1
     - 1.7, 6.2, 10.2, 13.9
     -
   * - largest gain change from tt at 27 °C (dB)
     - 0.38
     - 1.28
     - 1.00
     - 1.69
     - 0.98
     - ≤ 1 (open)
   * - −3 dB bandwidth at vga 0 to 3 (GHz)
     - 2.33, 2.05, 1.76, 1.46
     - 1.89, 1.64, 1.40, 1.16
     - 2.71, 2.43, 2.12, 1.77
     - 2.11, 1.92, 1.68, 1.43
     - 2.38, 2.02, 1.69, 1.37
     - ≥ 2.5 (open)
   * - peaking at vga 0 to 3 (dB)
     - 0.03, 0.42, 0.94, 1.33
     - 0.29, 0.72, 1.18, 1.52
     - 0.00, 0.14, 0.60, 0.97
     - 0.14, 0.65, 1.32, 1.96
     - 0.00, 0.14, 0.33, 0.42
     - ≤ 1 (open)
   * - tail Vds above its saturation voltage (mV)
     - 239
     - 135
     - 278
     - 92
     - 371
     - ≥ 50
   * - common-mode rejection (dB)
     - 74.6
     - 72.3
     - 73.4
     - 71.6
     - 73.7
     -
   * - s2d and VGA current at 27 °C (mA)
     - 1.52
     - 0.83
     - 2.45
     - 0.89
     - 2.36
     -
   * - largest dc at the VGA input (mV)
     - 3.4
     - 4.7
     - 7.5
     - 4.6
     - 7.4
     - ≤ 30
   * - transimpedance change from 1 kHz to 100 MHz (dB)
     - 0.06
     - 0.10
     - 0.04
     - 0.11
     - 0.02
     - ≤ 0.2

The gain follows the pair's gm times the feedback resistance, which the constant-gm reference holds to a resistor ratio within about 7 %. The rest of the change at ss and sscold comes from the output TIAs' loop gain and the feedback switches, so ``vga_gain_error`` stays open there. The two upper codes stay under 2.5 GHz, because the output TIAs' lvt pfets (L = 0.35 µm) load the feedback node and the capacitor that damps their peaking sets a feedback pole near 1.5 GHz at the top code's 3 kΩ. Codes 0 and 1, on which training settled at every corner at 40 µApp, reach 1.64 to 2.71 GHz with at most 0.72 dB of peaking. The threshold DACs follow the VGA's output common mode within 3.7 mV at every corner (``tdac``), and their glitch on a code step is listed with the block benches. The TIA's input-referred noise current at bw 3 into the heavier load is 497, 765, 348, 539 and 548 nA rms at tt, ss, ff, sscold and ffhot, within 3 % of the 494, 759, 345, 535 and 544 nA rms that it had into the former s2d (``tia_peaking``), and the lane takes 4.62 pJ per bit at tt against 4.85 before.

Training logic
--------------

The logic (``rtl/sinduo_logic.sv``) takes ``d``, ``mon``, ``ck200``, ``ck100`` and ``rst_n`` and drives every code of the lane. The 16:32 stage runs at 200 MHz and everything else at 100 MHz. Both clocks come from the lane's divider and rise together, so the crossing is synchronous. ``rst_n`` is the host's reset pin. It resets every flop asynchronously and drives the lane's ``rst`` as well, which stops both clocks, so every output is at a known value while the clocks are stopped. Every code is launched on the rising edge of ``ck100``.

.. list-table:: Logic ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ck200``, ``ck100``, ``rst_n``
     - in
     - clocks from the lane, reset from the host pin (asserted low)
   * - ``d[15:0]``, ``mon[3:0]``
     - in
     - data and monitor bits from the lane
   * - ``idac``, ``bw``, ``vga``, ``mute``, ``thh``, ``thl``, ``thm``, ``trim_h0..3``, ``trim_l0..3``, ``trim_m``
     - out
     - lane codes, as in the lane's port table
   * - ``word[31:0]``, ``word_valid``
     - out
     - received word at 100 MHz, ``word[0]`` the earliest bit, valid only while locked and the signal is present
   * - ``reg_addr[5:0]``, ``reg_wdata[15:0]``, ``reg_we``, ``reg_rdata[15:0]``
     - in, out
     - register port at 100 MHz. Read data is registered and follows the address by one ``ck100`` cycle

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - ctrl
     - rw
     - bit 0 restarts training (self-clearing), bit 1 enables tracking (reset 1)
   * - 0x01
     - status
     - ro
     - [3:0] state, [11:4] cause, [12] locked, [13] ``word_valid``, [14] signal lost, [15] tracking lost (held until training restarts)
   * - 0x02
     - bw_target
     - rw
     - second post-cursor fraction that the bandwidth step aims at, unsigned Q0.8, reset value 30 (0.117). It runs on the training clock, which is enabled for the cycle of a write, so a value written while locked or failed is kept
   * - 0x03
     - front
     - ro
     - [6:0] idac, [9:7] bw, [11:10] vga, [12] mute
   * - 0x04
     - thresholds
     - ro
     - [6:0] thh, [14:8] thl
   * - 0x05
     - monitor
     - ro
     - [7:0] thm
   * - 0x06
     - errors
     - ro
     - PRBS checker flags since lock, saturating
   * - 0x07
     - steps
     - ro
     - ck100 cycles spent in training divided by 256, saturating
   * - 0x08 to 0x10
     - trims
     - ro
     - trim_h0 to trim_h3, trim_l0 to trim_l3, trim_m
   * - 0x11
     - levels
     - ro
     - [7:0] top and [15:8] bottom outer level in monitor codes, two's complement
   * - 0x18 to 0x1f
     - h2_fraction
     - ro
     - [7:0] second post-cursor fraction measured at bw 0 to 7, unsigned Q0.8, 0xff where none was measured in this training. [8] valid, set where a fraction was measured. [9] full scale, set where the bottom level lay at or beyond the monitor's negative full scale, where a crossing of the bottom level was not found within 16 idac codes of the dc code, or where the middle level did not reach the bottom level's code within the idac range. Only a valid code is ever chosen

The reset value of ``bw_target``, 30 (0.117), is the fraction that the typical parameter set gives at 0.8 GHz at vga 1, interpolated between bw 4 (0.162 at 0.724 GHz) and bw 5 (0.094 at 0.839 GHz). A target taken at a code rather than at 0.8 GHz keeps that code wherever the fractions move a little, and the former value 35, the fraction at bw 4, kept bw 3 at 0.66 GHz at ff and −40 °C. The typical set comes from the ``params`` bench at tt with the extracted TIA and the front end's dc transfers (``make cases``).

Training sequence
^^^^^^^^^^^^^^^^^

Training starts when reset is released and stops at the first failure with a cause. Every measurement waits ``SETTLE`` cycles after a code change (8 by default, 1 to 31 allowed). Every step has its own time-out, derived from ``SETTLE`` and the length of the step's longest good run, so that no allowed setting times out a good training. The time-outs below are those at ``SETTLE`` 8.

.. list-table::
   :header-rows: 1

   * - State
     - Step
     - Method
     - Time-out
   * - 1
     - offset
     - VGA muted, thresholds at code 0. The high samplers are trimmed with ``thl`` at full scale, then the low samplers with ``thh`` at full scale, then the monitor, each bisecting its signed trim for the lowest level at or below 50 % ones in six windows of 128 words, so each is trimmed onto its own DAC's code-0 output. The nine samplers are searched one at a time (h0 to h3, l0 to l3, monitor), and the step fails at the first sampler stuck at ±15.
     - 9,984
   * - 2
     - dc
     - VGA on, monitor threshold at 0. The ones density is measured at idac 0 and 127, then idac is bisected for the 50 % crossing, in whichever direction idac moves it.
     - 2,048
   * - 3
     - centre
     - ``thm`` is swept and ``thh`` and ``thl`` are set at the centres of the two plateaus of the monitor's unconditioned ones fraction.
     - 4,864
   * - 4
     - gain
     - the largest vga code at which both outer levels are found inside the monitor's range and lie at most 220 monitor codes apart (110 either side of their mean). The swing rather than each level is held, because at ss the front end's transfer lifts the top level alone
     - 9,472
   * - 5
     - bandwidth
     - at every bw code, dc and centre again, then the second post-cursor in idac codes, described below. The code whose fraction is nearest ``bw_target`` is kept, from the codes up to the first one whose fraction is below the target. A front end that peaks at its top codes rings back into the second post-cursor there, which at ss and −40 °C gave bw 7 a fraction equal to the target while bw 2 to 6 read 0.
     - 99,584
   * - 6
     - outer check
     - dc and centre at the final codes, outer levels inside the same swing. While they are not, vga steps down by one code and the check repeats, because the bandwidth step's larger feedback resistors can raise the gain past the range
     - 6,400, restarted at each vga step
   * - 7
     - threshold
     - both thresholds swept together and then each alone for the error-free range of the PRBS checker, and centred
     - 30,976
   * - 8
     - prbs
     - 2^16 consecutive error-free words
     - 131,584
   * - 9
     - locked
     - ``word_valid`` high, tracking runs
     -

A measurement costs its window W plus V = ``SETTLE`` + 4 cycles. The longest good run of each step is 9 (6 (128 + V) + 2) cycles for offset, 9 (127 + V) + 2 for dc, 128 (16 + V) + 2 for centre, 4 (64 (16 + V) + 2) for gain, 8 (dc + centre + 19 (255 + V) + 16) + 8 for bandwidth, dc + centre for the outer check, 321 (64 + V) + 4 for threshold and 2^16 + ``SETTLE`` + 2 for prbs. The time-out is ⌊1.25 run / 256⌋ + 2 ticks of 256 cycles (⌊2 run / 256⌋ + 2 for prbs). The step timer counts the ticks of the training cycle counter, so a time-out fires between one tick before and the end of its limit, and the table gives the end.

The bandwidth step measures the second post-cursor in idac codes, so that the front end's compression of its outer levels cancels. The monitor is set to the bottom level's code from the sweep, and the bottom level's samples are split by the previous decoded bit into the half that follows a bottom level and the half that follows a middle one. A bisection of idac within 16 codes of the dc code finds, for each half, the code at which half of its samples lie above the monitor, and a bisection between 0 and the dc code finds the code at which the whole middle level does. Because the monitor trips at one point of a monotonic transfer, the codes differ by the photocurrent between those levels whatever the transfer's shape. The fraction is the difference of the two bottom crossings over the distance from the middle crossing to their mean, 256 h2 over the level spacing, from the fraction divider. All three searches take the first code above the monitor, so the half-code bias cancels. Resolution is one idac code, about 1/39 of the spacing at 40 µApp. The measurement relies on decoded bits while idac moves the middle level by about the second post-cursor, so a code whose eye is smaller than that (bw 0 and 1 at 40 µApp on the typical set) reads no meaningful fraction. Those codes lie far above the target and are passed over.

A measurement of the sequencer ends only on the done of the window that it started. The sequencer refuses a done in the cycle of its own start, and the meter drops the done of a window that a new start cuts short, so a restart while locked never takes the tracker's counts. A failure or a restart drops the meter's start on the edge that enters the failed state, so the meter's count clock stops at the end of the window in flight. A check in simulation stops any run of the logic in which a measurement ends otherwise.

The PRBS checker predicts each bit from x^7 + x^6 + 1 and also flags a run of more than seven ones or six zeros, so a constant stream never passes. A failed training leaves state 15 with ``word_valid`` low. The cause is the failing step in bits [7:4] and the reason in bits [3:0].

.. list-table:: Failure reasons
   :header-rows: 1

   * - Reason
     - Meaning
     - Typical case
   * - 1
     - time-out of the step
     -
   * - 2
     - search stuck at the low end of its range (trim at −15, or more than half ones at both ends of idac)
     - overload beyond the idac range (cause 0x22)
   * - 3
     - search stuck at the high end of its range
     - an input offset beyond the idac range
   * - 4
     - no eye found
     - no light or too weak a signal (cause 0x34)
   * - 5
     - outer levels out of range
     - too strong a signal for every vga code (cause 0x45)
   * - 6
     - PRBS errors
     - errors in the prbs step (cause 0x86)

Tracking
^^^^^^^^

After lock the monitor probes the four edges of the two eyes in turn, one edge each period of 2^8 words, at one code either side of the edge. Every measurement is conditioned on decoded bits only, middle-level samples (d = 1) for the edges of the middle level and outer samples (d = 0) for the outer levels, and is compared with the plateau of the same fraction measured at the eye centre in the periods before and after. An edge moves only when the two plateaus around its probe hold at least 64 samples of the edge's own level and agree. A data threshold moves by at most one code every four periods, and only while both edges of its eye were last measured on enough samples. The precoded sequence is never rebuilt, so either precoder state and any single error are tracked alike. Twice a round of twelve periods a dc window counts the monitor's ones among middle samples at the middle of the middle band. When two counted windows in a row find the middle level off by more than 1/8 of the middle count on the same side, idac steps by one code, at most one code every six periods. A window counts only when it and both plateaus around it hold at least 64 middle samples that agree within 8, and it is held while almost every middle sample falls on one side (a repeated word) unless the thresholds have already moved four codes that way since lock. The loop keeps the middle level at the trip point while the front end's dc output drifts with temperature. When no middle sample arrives in any channel for a period, status bit 14 is set, ``word_valid`` falls and every code is held. Both recover without retraining when the signal returns.

An edge whose inner probe finds less than half of its level's samples on the outer side of the probe, while both plateaus around the probe hold at least 64 samples of that level, has been overtaken by its level. This happens when the light or the dc moves faster than an edge follows, one code a round of 3,072 words. Such an edge moves 8 codes toward its eye centre instead of one, and only with 10 codes of eye beside it. When the inner probe of the same edge misses its level at two visits in a row, two rounds or 6,144 words, status bit 15 is set. It holds until training restarts, and tracking continues while it is set. A fall of the light by 3 dB over 49,152 words is followed without error and without the flag (logic bench, typical set). A step of 3 dB in either direction moves the dc by more than the eye at 10 dB extinction ratio, so it cannot be tracked: in the logic bench it is flagged about 1.6 to 2.1 rounds after the step, and training restarted through register 0x00 relocks.

Logic implementation
--------------------

The logic has three integrated clock gates (``sky130_fd_sc_hd__dlclkp_1``, instantiated from ``rtl/clock_gate.sv``). The sequencer, the fraction divider, the bandwidth target (register 0x02) and every register that only training writes run on ``ck100`` through the first. It is enabled while the state is neither locked nor failed, for the cycle of a restart request, and for the cycle of a write to register 0x02, so a target written while locked or failed is kept. The tracker's judgement, edges and codes run through the second. Before the tracker runs, this gate follows the first gate's enable, so the tracker loads the sequencer's codes while training and stops with training on a failed lane. After lock it is enabled at the start and end of each period, at the meter's launch and result and through the judging steps, at most about 20 cycles of each 256; its period counter and traffic flags stay on ``ck100``. The meter's totals run through the third, from a window's start to its last word. After lock the checker, the word stage, the register port, the meter's window counter and the tracker's period counter are clocked on every cycle. The tracker judges each plateau serially in 16 cycles with one subtract-and-compare unit, and every count is sized to its window (11 bits for 254 words of 8 monitor samples, 10 bits in the tracker). The tracker's schedule (the edge, its class and the plateau or dc slot) is kept as plain bits. The meter counts one data channel or the monitor in a window, takes its owner's class, channel and data select at the start of the window, and holds its totals from the end of a window until the next start. The lane codes that pass the owner mux (``idac``, ``thh``, ``thl``, ``thm``) and ``bw``, ``vga`` and ``mute`` leave from ``ck100`` flops of the top level, a cycle after the owner's register, so no lane code leaves from a gated clock. Their bits that reset high are held inverted in flops that reset low, because the kit's set flops are slower from clock to output.

.. list-table:: Routed cells by kind, from the ``flow`` bench (fresh-clone run of commit 1138729, routed layout)
   :header-rows: 1

   * - Kind
     - Cells
   * - flops
     - 792
   * - integrated clock gates
     - 3
   * - combinational cells of two or more inputs
     - 5,958
   * - inverters
     - 1,206
   * - timing-repair buffers and inverters
     - 661
   * - clock-tree buffers and inverters
     - 242
   * - antenna diodes
     - 174
   * - total, without fill and taps
     - 9,036

The logic is placed and routed on the sky130hd standard cells by the stock OpenROAD-flow-scripts, driven by ``flow/flow.tcl`` with ``flow/config.mk`` and the constraints in ``flow/sinduo_logic.sdc``. Yosys reads ``rtl/`` through its slang front end. The flow runs on every core that the process may use. It repairs three corners: slow (``ss_100C_1v60``), fast (``ff_n40C_1v95``) and ``ss_n40C_1v60``, slow at low supply and −40 °C, where the cells are slower than at 100 °C. After routing each corner is timed in a session with only its own Liberty loaded, as sign-off reads a Liberty, because the session of all three timed some paths at ``ss_n40C_1v60`` up to 0.25 ns worse. Every cell and net delay carries a 5 % derate, early and late. The timing repairs after the clock tree and after global routing run on one thread and the other steps on every core. Global routing takes one access point for each pin, the first detailed-routing pass reuses them, and nets within 50 % of their antenna ratio get diodes on the global routes. Any antenna left after routing is repaired by a loop that searches the access points again. Yosys maps with abc's area script, placement is not timing-driven, and the clock tree is built of ``clkbuf_4`` and ``clkbuf_8`` (see the design failure notes, Lean logic). No sky130hd Liberty of the slow process is hotter than 100 °C, but at these supplies the cells slow down as they cool. In a routed trial of commit 82ab82d the worst register path arrived 14 % earlier at 100 °C than at −40 °C in the slow views at 1.60 V (11.9 against 13.8 ns), and 0.7 % earlier at 100 °C than at 25 °C at the typical corner. The slow views also lie 110 mV below the lane's 1.71 V minimum, and each 10 mV is worth about 2 % of that path's delay (17.3 ns at 1.40 V). The lane's hottest corner (ss, 1.71 V, 125 °C) is therefore taken as covered by the 100 °C, 1.60 V view, a reading of the trend that no Liberty at 125 °C confirms.

.. list-table:: Interface constraints
   :header-rows: 1

   * - Constraint
     - Value
     - Source
   * - ``ck200`` and ``ck100``
     - 5 and 10 ns, rising together
     - both come from the lane's divider
   * - ``ck100`` against ``ck200``
     - rises 12.2 to 14.7 ps earlier
     - ``demux`` bench at ff and ss
   * - ``d`` and ``mon`` after the falling edge of ``ck200``
     - 0.211 ns (min) to 0.403 ns (max)
     - ``demux`` bench at ff and ss (0.252 to 0.308 ns at tt), with 10 fF on each pin
   * - lane codes against the ``ck100`` pin
     - 5 ns before the next rising edge, held 100 ps after it
     - the threshold DAC latches take ``ck100`` at the pin, ahead of the logic's clock tree, and a code bit must not change within 100 ps after the rising edge
   * - register port, ``word`` and ``word_valid``
     - 5 ns in and 5 ns out
     - a budget, half a ``ck100`` period for the host
   * - ``rst_n``
     - at most 10 ns, no hold check
     - asserted asynchronously and released through two flops in each clock domain
   * - drive and load at every pin
     - ``buf_4``, 10 fF
     - the ``demux`` bench's estimate of a logic pin

.. list-table:: Routed logic, from the ``flow`` bench (fresh-clone run of commit 1138729, routed layout)
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - setup slack, slow and fast (ns)
     - 0.705, 1.790
     - ≥ 0
   * - hold slack, slow and fast (ns)
     - 0.247, 0.114
     - ≥ 0
   * - setup and hold slack at ``ss_n40C_1v60`` (ns)
     - 0.141, 0.165
     - setup ≥ 0, a project row
   * - routing DRC markers and antenna violations
     - 0
     - 0
   * - derate, early and late (%)
     - 5
     - ≥ 5
   * - standard cells without fill and taps, their area (µm²)
     - 9,036, 68,492
     - 6,000 cells aimed at, listed in ``signoff/pending``
   * - core area (µm²)
     - 156,932
     -
   * - power after lock, in training, in a failed lane, and vectorless at 10 % input activity (mW)
     - 2.87, 7.49, 2.36, 15.0
     -
   * - energy per bit after lock (pJ)
     - 0.90
     - ≤ 1.5, a project row
   * - flow CPU time (minutes)
     - 28.2 on 8 threads in the fresh-clone run, 13.1 alone on 2 cores
     - 20 aimed at, listed in ``signoff/pending``

Power comes from OpenSTA on the routed netlist with its extracted parasitics at the tt Liberty (1.80 V, 25 °C), with the switching activity of a replay. The ``flow`` bench trains the RTL in Icarus around the behavioural lane built from ``tests/cases/typical.json`` at 40 µApp with precoded PRBS7 (seed 1), records every input of the logic at each ``ck200`` edge, and replays the recording on the routed netlist in Verilator with the kit's zero-delay models of the logic cells and the bench's own models of the flops and latches, so glitches are not counted. The replay must give the same outputs as the RTL at every edge, or the bench fails. The training window runs from reset release to lock (186,441 ``ck100`` cycles) and the locked window is the 5,120 cycles after lock. A second replay trains the same set with no light and 10 mV of offset toward the dark side, as the logic bench's ``dark_input_fails``. It stops with cause 0x34 at cycle 12,410, and power is taken over the 2,048 cycles that start 64 cycles later, for about 10 CPU s: 2.36 mW, under the 2.87 mW after lock, because the failed lane's training, judgement and meter clocks are stopped (3.34 mW on the former logic, whose meter start stayed set). The power split by group after lock was not measured again. Lane and logic together take 5.52 pJ per bit after lock at tt. The worst path at ``ss_n40C_1v60`` runs from a trim flop to its output pin.

Changes from the published design
---------------------------------

sinduo ports the receiver of "A 16-Gb/s −11.6-dBm OMA Sensitivity 0.7-pJ/bit Optical Receiver in 65-nm CMOS Enabled by Duobinary Sampling" (IEEE Journal of Solid-State Circuits, 2021), Sections II and III, to SKY130. The rate is 3.2 Gb/s rather than 16 Gb/s, because SKY130 inverters reach a few GHz of amplifier bandwidth where the 65 nm design had 7 GHz. The front end targets 0.8 GHz, which keeps the published ratio of a quarter of the bit rate. The published receiver corrects offset with a continuous DC offset loop around the VGA. sinduo calibrates the photocurrent, the offsets of the samplers and the thresholds digitally through idac, the trims and the threshold DACs, and leaves a continuous offset loop for later work. The published samplers cascade two sense amplifiers, while sinduo uses one StrongARM at the lower rate.

Results
-------

Every figure below comes from the fresh-clone run of ``.ci/run`` (``signoff run`` on ``signoff/sinduo.toml`` and ``signoff/tia.toml``) of commit 43bbe65, except where a table names another run. In that run the link bench at tt did not finish within its time-out, so the link's tt figures come from ``signoff sim`` of that bench at tt alone on the same commit. The TIA and its gain loop are drawn, and every lane, trim, link and drift bench simulates their extraction (capacitance only). Every other block is a schematic with estimated wire loads. The lane carries 128 bits of precoded PRBS7 at 40 µApp OMA through the whole transistor lane on the codes that the logic found on the model with the corner's dc transfer, and compares them with those sent. A run this short proves no low error rate, and ngspice's devices are silent in a transient.

.. list-table:: Lane, from the ``lane`` bench (extracted TIA, other blocks schematic, fresh-clone run of commit 43bbe65)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bit errors in 128 bits
     - 0
     - 0
     - 0
     - 0
   * - smaller duobinary eye at the sampler input (mV)
     - 128.9
     - 77.4
     - 107.7
     - ≥ 60 at ss
   * - duobinary eye width: span of sampling offsets with both eyes open at some level (UI)
     - 0.88
     - 0.64
     - 0.88
     - ≥ 0.35 at ss
   * - energy per bit, clock buffers included (pJ)
     - 4.67
     - 3.69
     - 6.40
     - ≤ 14 at tt
   * - model eye (mV) and its difference from the lane eye (%)
     - 131.5, 2.0
     - 81.8, 5.7
     - 109.8, 1.9
     - ≤ 20 %
   * - codes found by the logic: idac, bw, vga, thh, thl
     - 61, 5, 1, 44, 47
     - 59, 7, 1, 44, 44
     - 65, 4, 1, 48, 43
     - 
   * - AFE bandwidth at the trained codes (GHz)
     - 0.84
     - 0.81
     - 0.80
     - 

The model's eye is within 8 % of the lane's at every corner. The eye width is the span of sampling offsets about each channel's instant over which both eyes of that channel are open at some level, the smallest of the four channels (``duobinary_eye`` in ``model/measure.py``). It is not the horizontal opening at one slicing level, the field's usual eye width, which is narrower and which the lane bench does not measure. It therefore gives no clock-phase tolerance, and neither the 0.35 UI row nor its 0.45 UI stretch row is claimed at the slicing level. The lane's threshold DAC latches start at their codes, steered by a nodeset and checked in the initial solution, so its words are collected from 10 ns and the transient ends at 51.3 ns. Before the transient the bench tries operating points alone until one holds every latch and the gain loop (see the design failure notes); at ss only the last try, without device bypass, held them, so the ss transient runs without bypass. At ss the logic trains on bw 7, the top code, with no code above it. The comparison of the schematic and the extracted TIA in the lane was made with the TIA before its gain loop (commits a1e5d51 and 9d2e406) and is not repeated here.

.. list-table:: Link model, from the ``link`` bench (model, from block runs at the corner with the extracted TIA, fresh-clone run of commit 43bbe65, tt alone on the same commit)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - BER estimate at 40 µApp, peak distortion
     - 1e-40 (floor)
     - 1.4e-17
     - 1e-40 (floor)
     - ≤ 1e-12 at ss
   * - sensitivity at 1e-12 (µApp OMA), peak distortion
     - 17.8
     - 35.4
     - 22.7
     - ≤ 30 (stretch, missed at ss)
   * - sensitivity at 1e-12 (µApp OMA), statistical eye
     - 16.7
     - 32.1
     - 21.4
     - 
   * - smaller eye opening at the sampler input (mV)
     - 118.8
     - 76.6
     - 102.8
     - 
   * - trained bw, vga, thh, thl
     - 5, 1, 44, 45
     - 7, 1, 45, 42
     - 4, 1, 48, 44
     - 
   * - AFE noise at the sampler (mV rms)
     - 2.5
     - 3.0
     - 2.2
     - 
   * - ramp errors in 2,097,152 bits
     - 0
     - 0
     - 0
     - 0

Every bench that trains the logic (lane, trim, link and ramp) trains it on the front end's dc transfer at the corner, as the silicon front end compresses. In the deck that measures the front end, after the idac balance step, the photocurrent is stepped about the balanced idac's sink at bw 3 and every gain code, 21 steps of 4 µA, each held 16 ns and read at the end of its hold. A step that still moves by more than 4 mV over the second half of its hold stops the bench. The transfer of a gain code serves all of its bw codes (bw 3 served bw 4 within 0.6 mV at vga 1 at tt), while one gain code's transfer scaled to another missed vga 2 and 3 by 98 and 363 mV, so each gain code has its own. The link trains at the corner on that condition's transfers and the ramp at −40 °C on the transfers of that condition. The lane compares its eye with a model that carries a level table at the trained codes in place of the transfer.

The link then judges the trained codes on the front end's own law. That law is the front end's dc transfer at the trained codes, swept over ±40 µA of net input current in 4 µA steps about the idac's sink, and it maps the linear sample (pulse response, cursors and bit history) to the sampler input about the middle level that the trained idac sets. Its levels follow the OMA because the law is in volts. The BER estimate is a peak-distortion analysis at each channel's sampling instant, with the pulse averaged over a 20 ps aperture, the input-referred noise of a .noise run at the corner, 1 mV rms of sampler noise and 2 ps rms of random jitter (both assumed), one trim step (the largest of the corner's trim table, because the offset step keeps the first level past the trip point) of residual offset, and the thresholds at the trained ``thh`` and ``thl`` through the measured DAC transfer. Away from 40 µApp each threshold keeps the offset from the centre of its eye that training left, with both centres taken on the law, on the DAC's grid. The statistical eye takes the same pulse, law, noise and thresholds and sums the distribution of the ISI instead of its worst case. Estimates below 1e-40 are printed as 1e-40. The eye opening lies 7.8 % under the lane's at tt, 1.0 % under it at ss and 4.6 % under it at ff. The static law leaves out the middle level's split after a rise or a fall, which only a transient of the front end shows. At ss the sensitivity is 35.4 µApp, with one whole trim step of 5.75 mV as residual offset, against the 30 µApp stretch row, which is missed there and stands in ``signoff/pending``. It was 29.5 µApp (run of 1138729) with half the former bank's 2.7 mV step, a bank whose reach fell short of 3.5 sigma of raw offset at −40 °C. On the same set the model gives 31.8 µApp with half the present step as residual and 29.7 µApp with 0.3 of it (model alone, outside CI), so the stretch row at ss needs about 1.9 mV of residual or less. A search that kept the nearer of the two levels about the trip would leave half a step, and so would not meet it either. A 1.9 mV step would give a 5-bit reach of ±28 mV, enough for 3.5 sigma of raw offset and the DACs' code-0 output at −40 °C only with a raw sigma of about 6.6 mV instead of 12.3, an input pair of about 3.5 times the area on the VGA outputs.

The ramp trains at −40 °C and runs 2^16 words from −40 to 125 °C with a supply step of 0.09 V at mid-ramp (1.80 to 1.71 V at tt, 1.71 to 1.80 V at ss, 1.89 to 1.80 V at ff), with the bench clock edges held where training left them and block figures measured at −40, 27 and 125 °C at the first supply and at 27 and 125 °C at the second (the supply steps above 27 °C, so the cold end is never reached at the second supply), blended linearly along the ramp. From the lock on, each condition's front end carries its own dc transfer at the trained codes. That is 165 °C in 655 µs, far faster than any real ramp, so the run exercises the tracker's step rate rather than a real rate of drift. With the s2d and VGA on defined bias the front end at one code moves by at most 8.1 % over −40 to 125 °C and the supply step (``afe_drift``), and the ramp runs without error at ss and ff. It failed at ss with 439,224 errors while the s2d and VGA followed their devices. At tt, trained on the transfer at −40 °C (bw 5, vga 1, ``thh`` 42, ``thl`` 38, which the tracker carries to 51 and 40 by the end of the ramp), it gives no error (link at tt alone, on commit 43bbe65). On the design of commit 1138729 it gave 2 errors in the last 1,400 words of the ramp, at 125 °C and 1.71 V, and 1 to 4 errors with other seeds of the same training job, all in its last 3,400 words, and none with the sampling instants following the eye centre instead of held: the clock path's drift against the held edges at the hot end closed the upper eye's lower edge faster than the edges followed. The margin there is therefore small at tt, and other seeds have not been run on the present design.

.. list-table:: AFE bandwidth after training, from the ``trim`` bench (extracted TIA, fresh-clone run of commit 43bbe65), in GHz with the bw and vga codes
   :header-rows: 1

   * - Corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 0.84 (5, 1)
     - 0.84 (5, 1)
     - 0.80 (5, 1)
   * - ss
     - 0.80 (6, 1)
     - 0.80 (6, 1)
     - 0.81 (7, 1)
   * - ff
     - 0.80 (4, 1)
     - 0.82 (4, 1)
     - 0.81 (4, 1)
   * - sscold
     - 0.85 (4, 0)
     - 0.85 (4, 0)
     - 0.82 (4, 0)
   * - ffhot
     - 0.84 (7, 1)
     - 0.84 (7, 1)
     - 0.81 (7, 1)

The limit is 0.68 to 0.92 GHz. Fast-hot trains on the bank's highest code, with no code to spare, and slow-cold trains on code 4 at vga 0 at every temperature. At tt the logic settles on bw 5 (0.84 GHz), the code nearest 0.8 GHz, with ``bw_target`` set from the typical set's fractions on this front end.

.. list-table:: Block benches in ``signoff run`` at tt, ss, ff, sscold and ffhot (fresh-clone run of commit 43bbe65)
   :header-rows: 1

   * - Bench and figure
     - Result
     - Limit
   * - ``tia_peaking``: peaking at the worst bandwidth code, into 62 fF of s2d and VGA input (extracted)
     - 0.25, 0.88, 0.00, 1.76, 0.00 dB
     - ≤ 1 dB (open at sscold)
   * - ``tia_peaking``: input-referred noise current at bw 3, 1 MHz to 2 GHz (extracted)
     - 497, 765, 348, 539, 548 nA rms
     - within 10 % of 503, 766, 355, 527, 568 before the gain loop
   * - ``tia_loop``: phase margin of the gain loop (extracted)
     - 88.9, 91.1, 87.3, 92.2, 87.5°
     - ≥ 60°
   * - ``tia_loop``: settling from a supply ramp, and the control's error against the operating point after it (extracted)
     - 7.0, 15.3, 4.0, 8.9, 7.7 µs, at most 0.38 mV
     - ≤ 20 µs, ≤ 2 mV
   * - ``front_end_drift``: TIA at bw 3 over −40 to 125 °C and the supply step (extracted)
     - 4.3, 6.1, 5.0, 3.4, 3.7 %
     - ≤ 10 %
   * - ``front_end_drift``: front end at bw 3 and vga 1, the same (extracted TIA)
     - 4.6, 8.1, 3.5, 5.0, 2.8 %
     - ≤ 10 %
   * - ``afe_ac``: s2d and VGA gain change from tt, bandwidth and peaking at the worst code and temperature (schematic)
     - 0.38, 1.28, 1.00, 1.69, 0.98 dB; 1.46, 1.16, 1.77, 1.43, 1.37 GHz; 1.33, 1.52, 0.97, 1.96, 0.42 dB
     - ≤ 1 dB, ≥ 2.5 GHz, ≤ 1 dB (open)
   * - ``afe_ac``: VGA tail above its saturation voltage (schematic)
     - 239, 135, 278, 92, 371 mV
     - ≥ 50 mV
   * - ``afe_lf``: dc at the VGA input, and flatness from 1 kHz to 100 MHz (extracted TIA)
     - 3.4, 4.7, 7.5, 4.6, 7.4 mV; 0.06, 0.10, 0.04, 0.11, 0.02 dB
     - ≤ 30 mV, ≤ 0.2 dB
   * - ``sampler``: offset after the training's trim search against the threshold DACs at code 0, worst of 30 mismatch samples, each placed as a high and as a low sampler, at tt, sscold and ss at −40 °C (schematic)
     - 5.85, 4.95, 4.85 mV
     - ≤ 12 mV
   * - ``sampler``: offset sigma before trim at tt, sscold and ss at −40 °C (the same runs)
     - 12.58, 12.34, 12.34 mV
     - reported
   * - ``sampler``: searches of those samples that end at ±15 short of half ones, at tt, sscold and ss at −40 °C (the same runs)
     - 0, 0, 0
     - 0 at tt and at ss, −40 °C (project rows)
   * - ``tdac``: common mode against the AFE output (schematic)
     - 3.1, 6.4, 2.1, 1.1, 9.0 mV
     - ≤ 30 mV
   * - ``tdac``: step and INL (schematic)
     - 1.98, 2.33, 1.68, 1.38, 2.53 mV; 0.06, 0.16, 0.03, 0.32, 0.17 LSB
     - reported
   * - ``tdac_step``: glitch of a 32 to 31 step with the bits skewed by 1 ns (schematic)
     - 0.38, 0.23, 0.28, 0.47, 0.30 LSB
     - ≤ 0.25 LSB (open)
   * - ``logic``: failed checks, cases, unknown output bits after reset
     - 0, 25, 0
     - 0, ≥ 4, 0
   * - ``flow``: worst setup and hold slack at the slow and fast corners, violations, derate (routed layout)
     - 0.705 ns, 0.114 ns, 0, 5 %
     - ≥ 0, ≥ 0, 0, ≥ 5 %
   * - ``flow``: setup slack at ``ss_n40C_1v60`` (routed layout)
     - 0.141 ns
     - ≥ 0 (project row)

The run of commit 43bbe65 ended SIGNOFF FAIL for ``signoff/sinduo.toml``, because the link bench at tt had not finished after its 30-minute time-out, beside seven other benches on 8 cores, so the ramp rows at tt had no value; the lane, trim and link time-outs are now 55, 30 and 50 minutes, and the link at tt alone took 20 minutes. Every other row was met but the VGA's gain hold at ss and sscold, its bandwidth and peaking at the upper codes and the threshold DACs' code-step glitch, all on the pending list, and the sensitivity's stretch row at ss, which ``signoff`` notes as missed. Three of its four faults were caught (the fourth, judged by the glitch row, is on the pending list because that row fails without it). ``signoff/tia.toml`` ended SIGNOFF OPEN, with the peaking at sscold on the pending list and its layout fault caught. The same command on commit 9504425, which changes only the time-outs and the documents, gave the same figures with the link at tt in 30 minutes, ended SIGNOFF OPEN for both configurations, and ``.ci/run`` exited 0.

Input range
^^^^^^^^^^^

The input range runs from the sensitivity, the lowest OMA above which the link model's BER estimate meets 1e-12 at every point of a scan, to the overload, the highest OMA at which the transistor lane carried its 128 bits without error. The sensitivity assumes the AFE noise of the corner's .noise run, 1 mV rms of sampler noise, 2 ps rms of random jitter, a 20 ps aperture and one trim step of residual offset, on the front end's dc transfer at the trained codes (fresh-clone run of commit 43bbe65, tt alone on the same commit). The overload comes from the lane at 80 µApp at tt and ff, on codes trained on the transfer at that OMA (commit 119be53, outside CI). At ss the lane has not been run above 40 µApp, so the overload is given as 40 µApp there. The dynamic range is in optical dB, 10 log10 of the ratio of the two OMAs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity at 1e-12, peak distortion and statistical eye (µApp OMA)
     - Overload (µApp OMA)
     - Dynamic range (dB), from the peak-distortion sensitivity
   * - tt
     - 17.8, 16.7
     - 80
     - 6.5
   * - ss
     - 35.4, 32.1
     - 40 (80 not run)
     - 0.5
   * - ff
     - 22.7, 21.4
     - 80
     - 5.5

.. list-table:: Lane at 80 µApp, trained on the transfer at that OMA (extracted TIA, commit 119be53, outside CI)
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - bit errors in 128 bits
     - 0
     - 0
   * - smaller duobinary eye at the sampler input (mV)
     - 123.0
     - 107.5
   * - model eye (mV) and its difference from the lane eye (%)
     - 129.0, 4.9
     - 108.3, 0.7
   * - link budget at the lane's codes and instants: eye opening on the law (mV), BER
     - 114.9, 1e-40 (floor)
     - 99.0, 1e-40 (floor)
   * - codes found by the logic: idac, bw, vga, thh
     - 114, 5, 0, 49
     - 117, 4, 0, 50
   * - AFE bandwidth at the trained codes (GHz)
     - 0.81
     - 0.77

Trained on the linear model the lane at tt gave 23 errors in 128 bits at 80 µApp (commit 5f9dd1d), because the thresholds placed on the linear model did not fit the compressed levels. The dynamic range table of the fresh-clone run of ef6fe4e gave its figures as 20 log10 of the OMA ratio, twice the optical figure that its text defined.

Trainable input range
^^^^^^^^^^^^^^^^^^^^^

With the TIA before its gain loop, training succeeded over the OMA range below, at 10 dB extinction ratio, from ``make range`` on commit d45759b (outside CI); it was not run again with the loop: the ``params`` bench at each corner with the extracted TIA, then training on the model at 10, 15, 20, 30, 40, 60, 80 and 100 µApp. Beyond the range training stops with the cause given. The upper end is set by the idac range (63.5 µA against the mean photocurrent) and by the outer levels at vga 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trains from
     - Trains up to
     - Above the range
   * - tt
     - 10 µApp (lowest tried)
     - 80 µApp
     - 100 µApp: dc stuck low (0x22)
   * - ss
     - 10 µApp (lowest tried)
     - 60 µApp
     - 80 µApp: gain too strong (0x45), 100 µApp: dc stuck low (0x22)
   * - ff
     - 10 µApp (lowest tried)
     - 80 µApp
     - 100 µApp: dc stuck low (0x22)

With the schematic TIA (range recorded in commit 4794ff4), training at ss stopped at 10 µApp with PRBS errors (0x86), and the other ends were as above.

The whole transistor lane was last run at the ends of the trainable range at every corner with the TIA before its gain loop (commit d45759b). With the present TIA it was run at tt only, at the OMAs below.

The lane bench also runs at another OMA when ``SINDUO_LANE_OMA_UAPP`` is set, with the parameter set still characterised at 40 µApp. The logic trains on the model at that OMA, and the model eye takes level corrections by bit history fitted from a front-end transient at the same OMA, at the codes that the logic found for the lane. Runs at tt on commit 23b67b2, whose gain loop held 1.875 rather than the final 1.77, outside CI (extracted TIA with its gain loop, other blocks schematic, 128 bits each):

.. list-table:: Lane against the model over OMA at tt, on the lane's own codes
   :header-rows: 1

   * - OMA (µApp)
     - Codes: idac, bw, vga, thh, thl
     - Bit errors
     - Lane eye (mV)
     - Model eye (mV)
     - Difference (%)
     - Linear model eye (mV)
   * - 20
     - 34, 4, 2, 33, 38
     - 0
     - 90.0
     - 90.3
     - 0.3
     - 95.1
   * - 40
     - 61, 4, 1, 46, 44
     - 0
     - 85.4
     - 87.8
     - 2.8
     - 116.9
   * - 60
     - 87, 4, 0, 42, 43
     - 21
     - 52.8
     - 55.9
     - 5.8
     - 110.5
   * - 80
     - training stopped with cause 0x45 (gain, too strong)
     -
     -
     -
     -
     -

At that target the bank gave about 30 % more transimpedance at the trained code than the TIA before the loop and compressed the top level from a lower OMA. With the final target of 1.77 the lane at tt gave 1 bit error in 128 at 60 µApp (eye 55.7 mV, codes 87, 5, 0, 34, 33) and 23 at 80 µApp (eye 54.3 mV, codes 113, 5, 0, 44, 45), where training now succeeds (commit 5f9dd1d, outside CI). At 60 µApp the eye stays open but the thresholds that training placed on the linear model do not fit the compressed levels, and at 80 µApp no VGA code keeps the outer levels inside the samplers' range, so training stops with its cause. The model follows the lane within 6 % on the lane's own codes at every OMA run. The link budget's BER on these codes, with a dc transfer swept at them, was not run.

Logic bench
^^^^^^^^^^^

The ``logic`` bench runs the logic in Icarus, through cocotb, around the behavioural lane built from the typical parameter set in ``tests/cases/typical.json``. That set is made by the ``params`` bench at tt with the extracted TIA (``make cases``) and carries the front end's dc transfer at every gain code, so the lane compresses as the transistors do. It is kept as a fixed input. Every case checks itself. A check in the logic stops any run in which a measurement of the sequencer ends other than on the done of the window that it started, and the case then fails with the check's message.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
   * - ``normal_training_locks``
     - lock at 40 µApp, then 2^14 words error-free with ``word_valid`` high and every threshold inside the PRBS7 eye by 7.03 σ of the model noise
   * - ``tracking_from_precoder_state_one``
     - the same with the far end's precoder started in the other state
   * - ``too_weak_signal_fails``, ``dark_input_fails``
     - 1 µApp, and no light with a 10 mV dark-side offset, each end with cause 0x34 (centre, no eye), ``word_valid`` low and no unknown output
   * - ``overload_fails``
     - 200 µApp, beyond the idac range, ends with cause 0x22 (dc, stuck low)
   * - ``too_strong_signal_fails``
     - 80 µApp on a parameter set whose gain at bw 3 is raised by 1.6, behind the front end's transfer, so the outer levels swing by more than 110 monitor codes either side at every vga code, ends with cause 0x45 (gain, too strong). On the typical set the transfer saturates inside that swing at vga 0, so too strong a light alone cannot fail the gain step
   * - ``constant_stream_never_passes``
     - the far end switches from PRBS7 to a constant level once the prbs step starts, and training ends with cause 0x86 (prbs, errors), which only the checker's run-length rule can give. A unit test runs this case alone on a copy of the logic without the run-length terms, where it must fail
   * - ``flipped_bit_after_lock``
     - one decoded bit flipped after lock moves no threshold out of the eye
   * - ``data_word_offset_0`` to ``data_word_offset_3``
     - the data word 0x36363636, precoded at the far end, for 2^16 words after lock at each of the four bit offsets against the word boundary: every threshold stays inside the PRBS7 eye and stops moving
   * - ``light_lost_and_restored``
     - ``word_valid`` falls within 1024 words of losing the light, every code holds, and the lane carries data again without retraining
   * - ``bandwidth_code_nearest_target``
     - on a parameter set whose widest-eye code differs from its 0.8 GHz code, the logic keeps the code nearest ``bw_target``
   * - ``second_postcursor_matches_model``
     - registers 0x18 to 0x1f at every bw code: a valid fraction against the model's own within 0.04 and 10 % where the model's eye exceeds the second post-cursor at the middle level, and a code without one only where it reads full scale and either its bottom level lies beyond the monitor's full scale or its eye is too small
   * - ``bandwidth_code_on_compressing_front_end``
     - at 80 µApp on the typical set with its dc transfer, where the outer levels sit at 0.82 of the linear ones, the kept bw equals the code that the same set without the transfer gives by the step's rule, or lies one code from it with the AFE between 0.68 and 0.92 GHz. A step that read the top level's split kept bw 2 (0.45 GHz) there against the linear model's bw 5
   * - ``reset_with_clocks_stopped``
     - ``rst_n`` asserted between clock edges, ``ck200`` and ``ck100`` held high through reset as the lane's divider holds them, no unknown output bit at any output change from reset to 1000 cycles after release
   * - ``restart_while_locked``
     - training restarted through register 0x00 while locked, with the tracker's window ending 8 to 12 cycles after the request and 64 cycles before it. The first offset decision must come from a window started after the request, and the nine trims must equal the model's cancelling trims
   * - ``longest_settle_locks``
     - a second build with ``SETTLE`` 31 trains to lock on the typical set
   * - ``light_ramped_down_after_lock``
     - 3 dB less light over 49,152 words from 1,024 words after lock, faster than an edge follows: no error, ``word_valid`` high and status bit 15 clear, and 8,192 words after the ramp each threshold keeps at least half of its centred margin
   * - ``light_stepped_down_and_up``
     - 3 dB less light in one step after lock and 3 dB more after the next lock: each step flagged by status bit 15 within 5 rounds, and a restart through register 0x00 relocks with the flag clear, no error from each lock to the next step and thresholds keeping at least half of their centred margin at 20 and at 40 µApp
   * - ``restart_at_every_window_phase``
     - the logic on zero input, locked by setting the sequencer's state, restarted at each of the 256 phases of the tracker period: the first offset decision comes exactly 131 cycles after the sequencer's own start
   * - ``timeout_stops_meter_and_clocks``
     - a time-out forced at each of the 140 cycles of an offset measurement ends with cause 0x11, and two cycles later the meter's start and the training and judgement enables are low, no training or judgement clock edge follows in 256 cycles, and the meter's count clock has stopped
   * - ``bw_target_written_while_training_stopped``
     - register 0x02 written while failed and while locked reads back and reaches the sequencer, with the training clock stopped again and the state unchanged

The loss of signal is detected after a whole period without a middle sample, so up to 512 words of wrong data can be flagged valid after the light is lost.

Crossed corners
^^^^^^^^^^^^^^^

The lock holds two corners inside the specified range besides tt, ss and ff: sscold (ss, 1.71 V, −40 °C, res and cap low) and ffhot (ff, 1.89 V, 125 °C, res and cap high). ``afe_bandwidth`` at three temperatures, ``tdac_common_mode``, ``tdac_glitch``, ``tia_drift``, ``afe_drift``, the s2d and VGA rows, the TIA's own rows and the sampler's mismatch run (at tt and sscold) run at them in CI, while the lane and link rows stay at tt, ss and ff.

The lane and the link model were run once outside CI at the two crossed corners, on commit 59ccf65 (the analog design of the run above, with the logic trained on the linear model; not run again with training on the transfer), with the ramp stepping the supply as the corner of its process does (1.71 to 1.80 V at sscold, 1.89 to 1.80 V at ffhot).

.. list-table:: Lane and link at the crossed corners (extracted TIA, other blocks schematic, outside CI)
   :header-rows: 1

   * - Figure
     - sscold
     - ffhot
   * - bit errors in 128 bits
     - 0
     - 0
   * - smaller duobinary eye at the sampler input (mV), eye width as the span of sampling offsets with both eyes open at some level (UI)
     - 64.3, 0.70
     - 127.8, 0.87
   * - energy per bit (pJ)
     - 2.83
     - 6.93
   * - model eye against the lane eye (%)
     - 45.0
     - 0.6
   * - codes found by the logic: idac, bw, vga, thh, thl
     - 66, 3, 1, 56, 58
     - 58, 7, 1, 37, 38
   * - AFE bandwidth at the trained codes (GHz)
     - 0.78
     - 0.81
   * - BER estimate at 40 µApp, sensitivity (µApp OMA)
     - 1e-40 (floor), 15.7
     - 1e-40 (floor), 18.8
   * - ramp errors in 2,097,152 bits
     - 0
     - 8

At sscold the model's eye lies 45 % above the lane's: the front end there departs from the linear model by 20 mV rms over the PRBS transient, against 4 to 13 mV at the other corners, and the lane's eye is still 64 mV. At ffhot the ramp, trained at −40 °C on the top bandwidth code, gives 8 errors. Both stand in ``signoff/pending``. Other crossings were run once outside CI on each block's shortest bench. The misses below are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Miss
   * - sscold
     - the extracted TIA peaks by 1.76 dB at code 7 against 1 dB, the s2d and VGA gain lies up to 1.7 dB under its tt value with 2.0 dB of peaking at the top code, and the threshold DAC's first large step has not settled 20 ns later
   * - ss, res and cap low, 27 °C
     - the former threshold DAC glitched by 0.28 LSB; not run with the lvt replicas
   * - ff, 1.71 V, 125 °C
     - the former threshold DAC glitched by 0.50 LSB; not run with the lvt replicas

