Design review
=============

The plan was reviewed against the specification before any circuit was designed, and again later from the specification and plan alone. Each finding below was worked as a concrete case. The fix is in the plan, and where the part exists, in the design. A finding whose part is not built yet is marked pending, and its rule stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Picking the bandwidth code by the widest eye lands anywhere from 0.63 to 0.94 GHz, because the feedback bank sets gain as well as bandwidth and the eye in mV barely changes.
     - high
     - The code whose response is nearest the 0.8 GHz target is kept, and the eye serves only as a floor. The lane script applies this rule to its AC sweep of every code until the training logic exists.
     - ``tia_ac`` (every code), ``lane`` (``afe_bw_ghz_model``); ``trim`` and the logic case with a differing widest-eye code are pending.
   * - 2
     - Rebuilding the precoded sequence in tracking fails for either polarity at start and after any single error, and walks ``thh`` into the middle band within the ramp.
     - high
     - Monitor fractions are conditioned on decoded bits only and compared with their plateau at the eye centre. No sequence is rebuilt.
     - Pending: ``ramp`` and the logic cases for either precoder state and a flipped bit.
   * - 3
     - A constant stream passed the PRBS checker, the dc search saturated silently at overload, and dark input with a dark-side offset locked.
     - high
     - Runs longer than PRBS7 allows count as errors, the dc step stops with its own cause at either end, and idac works against a fixed 4 µA source so it can correct an offset of either sign.
     - idac with its 4 µA source is in the lane. The logic cases for overload and dark input are pending.
   * - 4
     - The bench phase ignored the clock path (100 to 300 ps), and ck0 carried the monitor, its demux slice and the divider, so channels 1 to 3 lost eye at ss.
     - high
     - The lane script measures the path from each bench phase to its samplers' instant at the corner and places the edges by it. ck90, ck180 and ck270 carry dummy copies of the monitor sampler, its demux slice and the divider.
     - ``clock_path``; ``lane`` prints ``clock_delay_ps``, ``clock_spread_ps`` and ``sampling_offset_ps`` at every corner; ``prbs_corners``.
   * - 5
     - Four free-running 1:4 slices start in any of 64 states, and a slice that loads on the ck200 edge races it.
     - medium
     - div is the only counter and rst clears it. Its strobe passes through one flop of each phase in turn, and the nibbles are retimed on the falling edge of ck200.
     - ``demux`` (div started from each of its four states, bit order and retiming margin); ``prbs_typical``, ``prbs_corners``.
   * - 6
     - The CPU budget counted too few runs.
     - low
     - The budget was restated. Only the training temperature needs all eight bandwidth codes.
     - The time of the whole CI run, recorded with its results in the datasheet.
   * - 7
     - Trained at −40 °C and ramped to 125 °C, the clock-to-decision delay can drift by about 60 ps against about 55 ps of half eye. A ramp that re-centres the bench edges from each temperature's clock path hides this with a correction no hardware makes.
     - high
     - The ramp holds the bench clock edges at their trained position while every block delay drifts. If the eye cannot absorb the drift, a monitor-based phase error output is added for the host.
     - Pending with the ``link`` bench (``ramp``).
   * - 8
     - A binary threshold code stepping from 32 to 31 switches six bits on separately routed lines. With one bit 1 ns early the DAC briefly sees code 0 and moves the threshold by about 40 mV, more than half of a 60 mV eye.
     - high
     - Each data threshold is to be decoded to unary lines inside tdac and retimed on ck100, so one step switches one element. The first-cut tdac is binary and unretimed.
     - ``tdac_step`` shows the case on the first-cut tdac at tt: the threshold falls from 64 mV to 1 mV for the skew before it settles at 63 mV. The fix is pending (``tdac-code-step``).
   * - 9
     - Traffic that lacks one outer level (the word 0x36363636 after precoding) gives the outer-edge probe no ones, so the estimate climbs and moves the centre above the lowest upper level within about 1 ms.
     - high
     - An outer edge is updated only when the plateau windows before and after the probe agree and hold enough samples of both outer levels. Otherwise that edge and its threshold are held. The word joins the logic bench.
     - Pending with the logic bench.
   * - 10
     - rst clears div, which stops ck200 and ck100. A logic reset synchronised to ck100 then never releases, and a logic with synchronous resets gets no clock edge during reset.
     - high
     - rst is driven straight from the host's reset pin, and the logic asserts its reset asynchronously. The logic bench stops ck200 and ck100 whenever rst is asserted.
     - The lane bench drives rst directly. The logic bench case is pending.

Risks without a failing case
----------------------------

The reviewers also named three risks that depend on sizes. The TIA's peaking at every code and corner is shown by ``tia_ac``. Kickback onto the threshold nets and glitches at a major carry of a threshold code are open until the threshold DACs get their code-step bench (finding 8). DC current of the VGA gm stage in its feedback resistors is avoided by return sources matched to the gm stage, and ``tdac`` holds the common-mode difference to the specification's limit.
