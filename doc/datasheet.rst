sinduo datasheet
================

sinduo is a 3.2 Gb/s NRZ optical receiver slice in SKY130 for the receive side of a short-reach IMDD module. Photodiode current enters through a bond pad, a three-stage inverter TIA with a trimmed feedback bank limits the front end to about 0.8 GHz, and the single-ended output is made differential and amplified by a VGA. Four quarter-rate channels, clocked by 800 MHz phases 312.5 ps apart, each slice the upper and lower duobinary eyes with two StrongARM samplers. A DCVS XOR decodes the precoded data, and a TSPC 1:4 demux in each channel delivers 16 bits at 200 MHz. A monitor sampler with its own threshold DAC and demux slice watches the eye on phase 0 and never touches the data.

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
   * - Reference current
     - 10 µA into ``iref``
   * - Clocks
     - four 800 MHz phases, ck0 to ck270, from a 100 Ω source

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
     - 800 MHz quarter-rate clocks
   * - ``idac[6:0]``
     - in
     - input current sink, 0.5 µA a step, against a fixed 4 µA source
   * - ``bw[2:0]``
     - in
     - TIA feedback code, higher code for lower feedback resistance and higher bandwidth
   * - ``vga[1:0]``
     - in
     - VGA gain, −6, −2, +2 and +6 dB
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
     - nmos and pmos reference diodes from ``iref``
   * - idac
     - binary nmos sink behind a cascode, 0.5 µA step, and a fixed 4 µA pmos source
   * - tia
     - three lvt inverter stages with diode-inverter loads (gain about 5.7) and a res_high_po feedback bank of equal conductance steps
   * - s2d
     - inverter loaded by a matched diode-connected inverter for the inverted side, and a matched resistor for the true side
   * - vga
     - nmos gm pair with replica-matched return sources into two inverter TIAs with one-hot switched feedback
   * - tdac
     - quarter-size replica of a VGA TIA pair. The code is decoded to a thermometer of seven 16-unit elements and four binary LSBs, held in latches that are transparent while ``ck100`` is low, and steered between the two TIA inputs. Each output is decoupled by 4.8 pF of MIM
   * - sampler
     - StrongARM with a differential-difference lvt input, gate-driven capacitor trim on the integrating nodes, buffered NAND SR latch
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
     - register port at 100 MHz, read combinationally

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
     - [3:0] state, [11:4] cause, [12] locked, [13] ``word_valid``, [14] signal lost
   * - 0x02
     - bw_target
     - rw
     - second post-cursor fraction that the bandwidth step aims at, unsigned Q0.8, reset value 35 (0.137)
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
     - second post-cursor fraction measured at bw 0 to 7, unsigned Q0.8

The reset value of ``bw_target`` is the fraction that the typical parameter set gives at bw 4 and vga 1, the codes whose AFE bandwidth is nearest 0.8 GHz (0.846 GHz).

Training sequence
^^^^^^^^^^^^^^^^^

Training starts when reset is released and stops at the first failure with a cause. Every step has its own time-out in ``ck100`` cycles. Every measurement waits 8 cycles after a code change.

.. list-table::
   :header-rows: 1

   * - State
     - Step
     - Method
     - Time-out
   * - 1
     - offset
     - VGA muted, thresholds at 0. The high samplers are trimmed with ``thl`` at full scale, then the low samplers with ``thh`` at full scale, then the monitor, each searching its signed trim for 50 % ones. The four samplers of a kind are searched together.
     - 2^15
   * - 2
     - dc
     - VGA on, monitor threshold at 0. The ones density is measured at idac 0 and 127, then idac is bisected for the 50 % crossing, in whichever direction idac moves it.
     - 2^13
   * - 3
     - centre
     - ``thm`` is swept and ``thh`` and ``thl`` are set at the centres of the two plateaus of the monitor's unconditioned ones fraction.
     - 2^12
   * - 4
     - gain
     - the largest vga code whose outer levels stay within 110 monitor codes
     - 2^13
   * - 5
     - bandwidth
     - at every bw code, dc and centre again, then the top level's median split by the previous decoded bit. The code whose fraction is nearest ``bw_target`` is kept.
     - 2^18
   * - 6
     - outer check
     - dc and centre at the final codes, outer levels within 110 monitor codes. While they are not, vga steps down by one code and the check repeats, because the bandwidth step's larger feedback resistors can raise the gain past the range
     - 2^13
   * - 7
     - threshold
     - both thresholds swept together and then each alone for the error-free range of the PRBS checker, and centred
     - 2^16
   * - 8
     - prbs
     - 2^16 consecutive error-free words
     - 2^17
   * - 9
     - locked
     - ``word_valid`` high, tracking runs
     -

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
     - no light or too weak a signal (cause 0x34 or 0x74)
   * - 5
     - outer levels out of range
     - too strong a signal for every vga code (cause 0x45)
   * - 6
     - PRBS errors
     - errors in the prbs step (cause 0x86)

Tracking
^^^^^^^^

After lock the monitor probes the four edges of the two eyes in turn, one edge each period of 2^8 words, at one code either side of the edge. Every measurement is conditioned on decoded bits only, middle-level samples (d = 1) for the edges of the middle level and outer samples (d = 0) for the outer levels, and is compared with the plateau of the same fraction measured at the eye centre in the periods before and after. An edge moves only when those windows hold at least 64 samples of the edge's own level and the two plateaus agree. A data threshold moves by at most one code every four periods, and only while both edges of its eye were last measured on enough samples. The precoded sequence is never rebuilt, so either precoder state and any single error are tracked alike. Twice a round of twelve periods a dc window counts the monitor's ones among middle samples at the middle of the middle band. When two counted windows in a row find the middle level off by more than 1/8 of the middle count on the same side, idac steps by one code, at most one code every six periods. A window counts only when it and both plateaus around it hold at least 64 middle samples that agree within 8, and it is held while almost every middle sample falls on one side (a repeated word) unless the thresholds have already moved four codes that way since lock. The loop keeps the middle level at the trip point while the front end's dc output drifts with temperature. When no middle sample arrives in any channel for a period, status bit 14 is set, ``word_valid`` falls and every code is held. Both recover without retraining when the signal returns.

Changes from the published design
---------------------------------

sinduo ports the receiver of "A 16-Gb/s −11.6-dBm OMA Sensitivity 0.7-pJ/bit Optical Receiver in 65-nm CMOS Enabled by Duobinary Sampling" (IEEE Journal of Solid-State Circuits, 2021), Sections II and III, to SKY130. The rate is 3.2 Gb/s rather than 16 Gb/s, because SKY130 inverters reach a few GHz of amplifier bandwidth where the 65 nm design had 7 GHz. The front end targets 0.8 GHz, which keeps the published ratio of a quarter of the bit rate. The published receiver corrects offset with a continuous DC offset loop around the VGA. sinduo calibrates the photocurrent, the offsets of the samplers and the thresholds digitally through idac, the trims and the threshold DACs, and leaves a continuous offset loop for later work. The published samplers cascade two sense amplifiers, while sinduo uses one StrongARM at the lower rate.
