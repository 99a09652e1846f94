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
     - bond pad with kit ESD diodes to both rails, 150 fF with its metal estimate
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
     - quarter-size replica of a VGA TIA pair with a steered binary current DAC, outputs decoupled by MIM capacitors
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

Changes from the published design
---------------------------------

sinduo ports the receiver of "A 16-Gb/s −11.6-dBm OMA Sensitivity 0.7-pJ/bit Optical Receiver in 65-nm CMOS Enabled by Duobinary Sampling" (IEEE Journal of Solid-State Circuits, 2021), Sections II and III, to SKY130. The rate is 3.2 Gb/s rather than 16 Gb/s, because SKY130 inverters reach a few GHz of amplifier bandwidth where the 65 nm design had 7 GHz. The front end targets 0.8 GHz, which keeps the published ratio of a quarter of the bit rate. The published receiver corrects offset with a continuous DC offset loop around the VGA. sinduo calibrates the photocurrent, the offsets of the samplers and the thresholds digitally through idac, the trims and the threshold DACs, and leaves a continuous offset loop for later work. The published samplers cascade two sense amplifiers, while sinduo uses one StrongARM at the lower rate.

Results
-------

The figures below come from the lane script run at each corner through ``signoff``. Every block is a schematic with estimated wire loads. The lane carries 128 bits of precoded PRBS7 at 40 µApp OMA through the whole transistor lane and compares them with those sent. A run this short proves no low error rate.

.. list-table:: Lane, from the lane bench of ``signoff run`` (schematic)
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
     - 63.9
     - 117.0
     - 59.6
     - ≥ 60 at ss
   * - duobinary eye width (UI)
     - 0.85
     - 0.80
     - 0.79
     - ≥ 0.35 at ss
   * - energy per bit (pJ)
     - 4.50
     - 3.90
     - 6.01
     - ≤ 14 at tt
   * - link model against the lane eye (%)
     - 24.6
     - 15.8
     - 49.4
     - ≤ 20
   * - chosen codes: bw, vga, idac, thh, thl
     - 4, 1, 46, 19, 37
     - 4, 1, 64, 42, 55
     - 5, 2, 60, 26, 51
     -
   * - bench edge to sampler clock pin (ps), spread of the four phases (ps)
     - 201, 2.2
     - 259, 1.8
     - 156, 2.0
     -
   * - sampler aperture after its clock pin (ps)
     - 40
     - 50
     - 30
     -

.. list-table:: Block benches, from ``signoff sim signoff/sinduo.toml BENCH --corner CORNER`` (schematic)
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - ff
   * - tia_ac: bandwidth at codes 4 and 5 (GHz)
     - 0.77, 0.89
     - 0.75, 0.85
     - 0.71, 0.82
   * - tia_ac: transimpedance at code 4 (kΩ), worst peaking over codes (dB)
     - 4.72, 0.00
     - 5.70, 0.03
     - 3.89, 0.00
   * - afe_ac: s2d and VGA gain at codes 0 to 3 (dB)
     - −0.6, 3.4, 7.4, 11.4
     - 2.5, 5.5, 8.8, 12.4
     - −2.1, 2.8, 7.3, 11.6
   * - afe_ac: s2d and VGA bandwidth at codes 0 to 3 (GHz)
     - 4.1, 3.7, 3.1, 2.6
     - 3.1, 2.8, 2.4, 2.0
     - 4.7, 4.7, 4.0, 3.3
   * - tdac: LSB (mV), common mode error (mV)
     - 2.00, 13.4
     - 2.43, 17.9
     - 1.67, 7.9
   * - sampler_dc: clock to q for 10 mV (ps), trim range (mV)
     - 207, ±39
     - 280, ±40
     - 155, ±42
   * - demux: bit order errors in 320 bits from the four divider states, retiming setup and hold (ps)
     - 0, 1836, 2176
     - 0, 1895, 2103
     - 0, 1791, 2233
   * - clock_path: bench edge to sampler clock pin (ps), spread (ps)
     - 200, 1.2
     -
     -

The VGA misses its 3 GHz bandwidth target at the two highest gain codes, and the clock buffer's edges are 61 ps at tt and 78 ps at ss against a 40 to 60 ps target. No block bench was run at −40 or 125 °C apart from the corners above. The sampler's mismatch run, the link model's BER and ramp, and the trim bench are not built yet.

Training
--------

The training logic is not built yet. Until it is, the lane script chooses the codes from its own measurements at the corner: idac from a sweep of operating points at the mean photocurrent, the bandwidth code nearest 0.8 GHz from an AC sweep, the largest VGA gain that keeps the outer levels within 220 mV, and the thresholds at the centres of the eyes of the link model. It places the bench clock edges at the model's eye centre less the measured clock path and sampler aperture, standing in for the host's clock recovery.
