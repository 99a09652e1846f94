Design review
=============

The plan was reviewed against the specification before any circuit was designed, and twice later from the specification, the plan and, the second time, the built lane's results. Each finding below was worked as a concrete case. The fix is in the plan, and where the part exists, in the design. 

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
     - The monitor measures the second post-cursor as a fraction of the level spacing at every code, and the logic keeps the code nearest the ``bw_target`` register, whose reset value is the typical model's figure at 0.8 GHz. The eye serves only as a floor.
     - ``trim`` (``afe_bandwidth`` at every corner and at −40, 27 and 125 °C), the logic cases ``bandwidth_code_nearest_target`` and ``second_postcursor_matches_model``.
   * - 2
     - Rebuilding the precoded sequence in tracking fails for either polarity at start and after any single error, and walks ``thh`` into the middle band within the ramp.
     - high
     - Monitor fractions are conditioned on decoded bits only and compared with their plateau at the eye centre. No sequence is rebuilt.
     - ``ramp`` at tt and ff (the ss ramp fails, see ``signoff/pending``), the logic cases ``tracking_from_precoder_state_one`` and ``flipped_bit_after_lock``.
   * - 3
     - A constant stream passed the PRBS checker, the dc search saturated silently at overload, and dark input with a dark-side offset locked.
     - high
     - Runs longer than PRBS7 allows count as errors, the dc step stops with its own cause at either end, and idac works against a fixed 4 µA source so it can correct an offset of either sign.
     - The logic cases ``constant_stream_never_passes``, ``overload_fails`` and ``dark_input_fails``, each ending with a cause, ``word_valid`` low and no unknown output.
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
     - ``ramp`` at tt and ff (the ss ramp fails, see ``signoff/pending``), run with ``sampling = frozen`` in the behavioural lane, so the sampling instants move only with the clock path's own drift.
   * - 8
     - A binary threshold code stepping from 32 to 31 switches six bits on separately routed lines. With one bit 1 ns early the DAC briefly sees code 0 and moves the threshold by about 40 mV, more than half of a 60 mV eye.
     - high
     - The three MSBs are decoded to a thermometer of seven 16-unit elements and the four LSBs stay binary, so the worst step switches five elements. Every decoded line passes a latch that is transparent while ck100 is low, and the logic launches its codes on the rising edge, so the whole step lands at once on the falling edge.
     - ``tdac_step`` at every corner with the bits skewed by 1 ns in both orders, held by the project's own row ``tdac_glitch`` (at most 0.25 LSB), and the fault ``tdac_latch_clock_swapped``.
   * - 9
     - Traffic that lacks one outer level (the word 0x36363636 after precoding) gives the outer-edge probe no ones, so the estimate climbs and moves the centre above the lowest upper level within about 1 ms.
     - high
     - An outer edge is updated only when the plateau windows before and after the probe agree and hold enough samples of both outer levels. Otherwise that edge and its threshold are held. The word joins the logic bench.
     - The logic cases ``data_word_offset_0`` to ``data_word_offset_3``.
   * - 10
     - rst clears div, which stops ck200 and ck100. A logic reset synchronised to ck100 then never releases, and a logic with synchronous resets gets no clock edge during reset.
     - high
     - rst is driven straight from the host's reset pin, and the logic asserts its reset asynchronously. The logic bench stops ck200 and ck100 whenever rst is asserted.
     - The lane bench drives rst directly, and the logic case ``reset_with_clocks_stopped`` stops ck200 and ck100 while ``rst_n`` is low and counts unknown outputs (``logic_reset``).
   * - 11
     - The bandwidth step read decoded bits while ``thh`` was 0 and ``thl`` at full scale, so the post-cursor split by the previous bit read 162 mV at ss against 35 mV, and a threshold search at every code would need 589,824 cycles against the step's 262,144.
     - high
     - ``thh`` and ``thl`` are centred coarsely from the monitor's unconditioned ones fraction before the step and again after each code's dc search, which costs about 2,600 cycles.
     - The logic case ``second_postcursor_matches_model`` (registers 0x18 to 0x1f against the model at every code).
   * - 12
     - A gain step after the bandwidth step moved the bandwidth out of its window, because the VGA moves the AFE bandwidth by up to 20 % across its codes.
     - high
     - The order is offset, dc, centre, gain, bandwidth, outer-level check, and ``trim`` reports the bandwidth at the final bw and vga codes.
     - ``afe_bandwidth`` at every corner and temperature.
   * - 13
     - The hold rule covered only the outer edges, so traffic that leaves channel 0 without middle samples walks the middle edges toward the middle level, and ``thh`` reaches it after about 45k words at tt. Losing the light after lock does the same.
     - high
     - Every edge moves only when the windows before, during and after its probe hold enough samples of the edge's own level, and a loss of signal drops ``word_valid`` and holds every code.
     - The logic cases ``data_word_offset_0`` to ``data_word_offset_3`` and ``light_lost_and_restored``.
   * - 14
     - The lane was asked to run from 20 to 100 µApp, beyond what training can reach at ss.
     - medium
     - The datasheet states the OMA range over which training succeeds at each corner, the lane completes without a time-step abort within it, and beyond it training stops with its cause.
     - Training on the model at each corner over a sweep of OMA (datasheet), lane runs at 60 µApp at tt, ss and ff outside CI, the logic case ``overload_fails``.
   * - 15
     - The CPU budget of 120 CPU-minutes could not hold once trim, link and the fault reruns were counted.
     - medium
     - The budget is 150 CPU-minutes and about 30 minutes on 8 cores, measured per bench. The ramp's five conditions are characterised in a few decks with pulses from AC sweeps, the pad's ESD diodes are the kit's variants without an internal node, which halved the lane transient, and an overrun is listed with its figures.
     - The per-bench CPU table of the CI run in the README.

Repairs after the plan
----------------------

Verification of the built lane changed the design in the places below. Each failure is described in the design failure notes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Repair
     - Reason
     - Test or run that covers it
   * - The dc search reads the monitor at threshold 0 instead of the inverted high decisions.
     - At ss the outer levels pass the low threshold at full scale, so the XOR folded the density and the search stopped at one end.
     - ``lane``, ``link`` and ``trim`` at ss, where training now locks.
   * - A dc loop moves idac after lock from middle-level samples.
     - The front end's dc output drifts by 80 to 135 mV over the ramp at a fixed idac, which carries the upper eye's centre below zero.
     - ``ramp`` at tt and ff (the ss ramp fails, see ``signoff/pending``), the logic cases with the repeated word and the lost light.
   * - The outer-level check steps vga down while the levels are out of range.
     - At ss and −40 °C the bandwidth step keeps bw 0, whose gain pushes the outer levels past the samplers' range.
     - ``afe_bandwidth`` at ss and −40 °C.
   * - The pad uses the kit's ESD diode variants.
     - The plain diodes' internal node stalled the lane transient and put a false current into the TIA input.
     - ``lane`` at every corner, lane runs at 60 µApp at tt, ss and ff outside CI.
   * - The dc window's bit count and its half are derived from the window length, the median search of the bandwidth step starts in one place, and the density meter clears its totals as one register.
     - The constants 4064 and 2032 would have gone stale with a new window, and the duplicated blocks could have drifted apart.
     - ``logic``, and a Yosys equivalence proof of the density meter and of the sequencer with the derived bit count against the earlier RTL, run once outside CI. The half, derived afterwards, is 2032 as before.
   * - The model has one cursor function, in the link module.
     - The link, budget and behavioural modules each had their own.
     - The unit tests, and the behavioural and budget figures of the typical parameter set, which were identical before and after.
   * - The bandwidth step keeps the nearest code among those up to the first one faster than the target.
     - At ss and −40 °C the extracted TIA peaks at bw 7, whose ringing read as the target fraction, and the AFE reached 1.09 GHz.
     - ``afe_bandwidth`` at ss and −40 °C, and ``logic``.
   * - The tracker judges each probe in five registered stages, and the error total, the step timer, the dc search and the register read data each read a registered value.
     - The first routed logic missed setup at the slow corner by up to 8.4 ns, and the register read went combinationally through both host budgets.
     - ``flow`` (setup and hold slack at the slow and fast corners), ``logic`` and ``ramp`` at tt and ff.
   * - The bandwidth step searches the top level's median from zero and leaves a code whose median reaches full scale unchosen.
     - With the typical set remade on the extracted TIA, the top level at bw 0 passed the monitor's full scale and the register read 0.328 against 0.476.
     - The logic case ``second_postcursor_matches_model`` on the remade set, and ``afe_bandwidth`` at every corner and temperature.
   * - The TIA is drawn, and every lane bench simulates its extraction.
     - The specification sets the eye rows on the extracted TIA.
     - ``signoff/tia.toml`` (DRC, LVS, ``tia_peaking`` at tt, ss and ff, the layout fault) and every bench of ``signoff/sinduo.toml`` that holds the TIA.

Findings on the drawn TIA
-------------------------

The TIA layout and its place in the lane were reviewed after the first clean-clone run with the extraction. Each finding has a severity, a disposition, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix or disposition
     - Test or run that covers it
   * - The extracted TIA peaks by 1.44 dB at code 7 at ss, 1.71 V and −40 °C, and by 2.45 dB at ss with res and cap low, against 1 dB.
     - medium
     - Open. Widening stage 1 by 1.6 instead of 1.3 brought the ss cold peaking to 0.75 dB in a netlist experiment, but every finger count and lane figure would have to be remade.
     - ``tia_peaking`` at the crossed corners outside CI, listed in ``signoff/pending`` as ``crossed-ss-tia-peaking``.
   * - ``tia_peaking`` loads the TIA input with 155 fF, the pad and idac measured at tt only.
     - low
     - The pad, bias and idac at code 57 were measured at ss and ff as well (164 and 145 fF), and the peaking with those loads stays under 1 dB (0.67 and 0.00 dB).
     - An ac run of the pad and idac at each corner and ``signoff sim`` of ``tia_peaking`` at ss and ff, outside CI (datasheet, TIA layout).
   * - The current in each source and drain column was checked once, by a script outside the project, and via currents not at all.
     - low
     - The kit has no electromigration rule. The figures and the limits assumed are stated in the datasheet, with the via currents named as unchecked.
     - The operating point of the extracted TIA at ff, outside CI.
   * - ``benches/tia_peaking.sp`` repeats the code loop of ``benches/tia_ac.sp``.
     - low
     - Both are kept. ``tia_ac`` keeps the real pad, idac and bias at the input for the lane's block set, while ``tia_peaking`` must hold the TIA alone for its own configuration.
     - ``tia_ac`` in ``signoff/sinduo.toml`` and ``tia_peaking`` in ``signoff/tia.toml``, in every CI run.
   * - The device row leaves a gap of about 5 µm under the bank's right end, and the block is 97.5 µm wide against a 58 µm bank.
     - low
     - Kept in the first drawing, because it cost area only (4,185 µm²). The TIA has since been drawn again with its gain loop (10,140 µm²).
     - DRC and LVS of ``signoff/tia.toml``.

Findings on the built logic and link model
------------------------------------------

A reading of the built training logic, its bench and its flow, with a per-module synthesis and a gate-level run after lock, found faults 24 to 29 below, and a reading of the link model with runs of the budget and the project's tt decks found 30 to 33. A second reading of the link model found 40 to 43, and a reading of the lean logic and its flow, with runs of the logic around the typical model, found 39 and 44 to 47. They carry the numbers of the review of the whole built receiver. Its findings on the front end follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 24
     - The logic had 1,545 flops and 12,139 routed cells, flop clock pins took 6.7 of 7.25 mW after lock, and the routed logic drew more energy per bit than the lane. Its flow took 93 of the CI run's 238 CPU-minutes.
     - high
     - Counts sized to their windows, one offset search that visits the nine samplers in turn, a serial tracker judgement, the training-only registers behind a ``dlclkp`` clock gate after lock, and power from switching activity.
     - The ``flow`` bench's ``logic_power_mw`` and ``logic_energy_pj``, held to 1.5 pJ/bit by a project row, met at 0.83 pJ/bit, the flow's CPU time, and the CPU table in the README.
   * - 25
     - A restart while locked switched the shared meter to the sequencer without ending the tracker's window. A window ending 9 or 10 cycles later fed the offset step data taken with light on and the VGA unmuted.
     - medium
     - A new start drops the done of the window it cuts short, and the sequencer accepts only a window started after its own request.
     - The logic case ``restart_while_locked`` (window ends 8 to 12 cycles after the request and one far phase, trims against the model and the time of the first decision), and ``restart_at_every_window_phase`` (finding 45).
   * - 26
     - ``constant_stream_never_passes`` failed in the centre step and passed without the checker's run-length terms, every clean-failure case accepted any cause, and the second post-cursor check accepted 0xff, which the logic wrote for five reasons.
     - medium
     - The constant stream starts in the PRBS step, each failure case expects its own cause, and the h2 registers carry valid and full-scale flags.
     - The logic cases ``too_weak_signal_fails``, ``dark_input_fails``, ``overload_fails``, ``too_strong_signal_fails``, ``constant_stream_never_passes`` and ``second_postcursor_matches_model``, and the unit test that runs the constant stream on a copy without the run-length terms.
   * - 27
     - The lane-code outputs were timed from the ``ck100`` tree's mean arrival with a hold of 0, so a code could reach the threshold DAC latches after they opened.
     - medium
     - Output budgets against the ``ck100`` port, with the latches' 100 ps hold.
     - ``flow`` setup and hold slack at the slow and fast corners.
   * - 28
     - A full centre sweep costs 128 × (21 + SETTLE) + 1 cycles, so at SETTLE 11 or more a good training stopped with cause 0x31 or 0x41.
     - low
     - Every time-out is derived from SETTLE and the length of its step.
     - The logic case ``longest_settle_locks`` at SETTLE 31.
   * - 29
     - The logic was timed at 100 °C and never at slow and cold, where the supply is low and temperature inversion slows the cells.
     - low
     - Setup slack is also reported at ``ss_n40C_1v60``, and the datasheet says how 125 °C is covered.
     - The ``flow`` bench, whose setup slack at ``ss_n40C_1v60`` is held at 0 ns or more by the project row ``flow_setup_slack_ss_n40c`` (finding 44).
   * - 30
     - The link's BER, sensitivity and ramp ran on a linear front end. The link built no level table and the ramp's conditions dropped any, so the tt model eye was 130.5 mV against the lane's 120.6, and one soft limit fitted at bw 3 and vga 3 compressed a 196 mV outer level by 1.4 %.
     - high
     - The link sweeps the front end's dc transfer at the trained codes and takes it as the static law from linear output to sampler input, about the operating point of the trained idac. Its levels follow the OMA because the law is in volts. The ramp's sets carry the transfer of each condition from the lock on. A statistical eye on the same pulse, law and noise gives a second sensitivity.
     - ``link`` at every corner (both sensitivities printed), the unit tests of the budget, the statistical eye, the behavioural front end and the ramp, and lane runs at 20 and 60 µApp at tt outside CI against the model.
   * - 31
     - The budget's thresholds were the ideal shared centre, not the trained codes, and the plan's 20 ps sampler aperture was not in the model.
     - medium
     - Margins at the trained ``thh`` and ``thl`` through the measured DAC transfer, with the pulse averaged over the 20 ps aperture. Away from 40 µApp a threshold keeps its place in the eye of the linear model that training runs on.
     - ``link`` at every corner, and the unit tests ``test_aperture_in_the_estimate``, ``test_threshold_through_the_dac_transfer``, ``test_margins_at_the_trained_threshold`` and ``test_compression_law_follows_the_oma``.
   * - 32
     - Doubling the history shift or the slope spread, swapping the sign of the ramp's clock drift, or starting the .noise band at 1 GHz left every model unit test passing.
     - medium
     - A known-answer test for each, and for the OMA scaling of the levels.
     - The unit tests ``test_level_table_shift_known``, ``test_jitter_through_the_slope_spread``, ``test_clock_drift_along_the_ramp``, ``test_noise_band_holds_a_front_end_s_noise`` and ``test_level_table_scales_with_the_oma``, each run against its mutation on a copy outside CI, where each failed.
   * - 33
     - The datasheet's input range was the trainable range, not the error-rate range.
     - medium
     - The datasheet gives the model's sensitivity at 1e-12 and the highest OMA at which the lane ran without error at each corner, with the dynamic range, beside the trainable range.
     - ``link`` at every corner and the lane runs at 60 µApp outside CI.
   * - 39
     - Every bench trained the logic on a linear front end with a soft limit and judged on the transistors or on the front end's dc transfer. Trained on the transfer, the bandwidth step kept bw 3 at tt and bw 2 at ff against bw 4, because the top level's split by the previous bit compresses with the level, and the budget gave 1.4e-5 at 40 µApp at ff.
     - high
     - The front-end deck of every bench sweeps the dc transfer at bw 3 and every gain code about the balanced idac before training, and the lane, trim, link and ramp train on it. The bandwidth step measures the second post-cursor in idac codes with the monitor as a null detector at one output level, so the compression cancels, and ``bw_target`` is the typical set's fraction at 0.8 GHz. On the typical set with its transfer at 80 µApp, where the outer levels sit at 0.82 of the linear ones, the former step kept bw 2 (0.45 GHz) and the present one bw 5, the code of the same set without the transfer.
     - The logic case ``bandwidth_code_on_compressing_front_end``, and ``lane``, ``trim`` and ``link`` with its ramp at every corner of their rows, each trained on the transfer. The ramp at tt gives 2 errors at its hot end and stands in ``signoff/pending``.
   * - 40
     - Away from 40 µApp every threshold rounds to the DAC grid, so the estimate rises by about 2.5 times within one step and crosses 1e-12 more than once. The bisection stopped at the first crossing it met. At tt it gave 17.16 µApp, while 17.60 and 17.95 µApp still missed the target, and every point met it only from 17.96 µApp, 4.6 % higher.
     - medium
     - The sensitivity of the budget and of the statistical eye is the lowest OMA above which every point of a scan meets 1e-12. The scan runs down from 40 µApp in 1 % steps, and the last failing step is refined twice in tenths.
     - The unit test ``test_sensitivity_of_a_sawtooth_rate``, whose rate is a sawtooth in OMA with a known answer of 17.5 µApp (the bisection gave 16.5), and ``link`` at every corner.
   * - 41
     - The budget took the mean light of 40 µApp at every OMA, with the trained idac. On the lane's own codes at 80 µApp (idac 112, bw 4, vga 0) the middle level came out about 103 mV off and the estimate read 0.75, against 1e-40 with the mean light of 80 µApp. The datasheet's comparison at 80 µApp judged the codes trained at 40 µApp (vga 2, idac 60), not the lane's.
     - medium
     - The mean light follows the OMA at the 10 dB extinction ratio, and ``middle_dc`` takes idac as an argument. Away from the OMA at which the codes were trained, idac follows the mean light on its grid and the thresholds keep their place in the eye. The budget and the statistical eye take the OMA at which the codes were found, so the lane's own idac, bw, vga and thresholds are judged as they are.
     - The unit tests ``test_mean_light_follows_the_oma``, ``test_idac_follows_the_light`` and ``test_codes_found_at_another_oma``. The comparison of model and lane at 20, 60 and 80 µApp on the lane's own codes has not been run again yet, so the datasheet's figures still come from the codes trained at 40 µApp.
   * - 42
     - The level table is fitted against the linear response, so used with the front end's dc transfer it counts the compression twice. A 30 mV tanh swing turns a 40 mV linear outer level into 26.1 mV, and into 21.0 mV with the table added. ``ramp.condition_set`` kept the table of its base set.
     - low
     - A parameter set that holds both a level table and a dc transfer is refused. The ramp's condition sets and the link's set with its transfer drop the table.
     - The unit tests ``test_level_table_beside_a_transfer_refused``, the garbled-set case with a level table beside a transfer, ``test_condition_set_replaces_measured_figures`` and ``test_transfer_takes_the_place_of_a_level_table``.
   * - 43
     - Five mutations left every model unit test passing: the slope spread subtracted in ``worst_slope``, the .noise band starting at 20 MHz, the input noise echoed for the output noise, the statistical eye aiming at 1e-11, and the older bit weighted 3:1. The agreement of the two sensitivities within 15 % has no known answer.
     - medium
     - A known-answer test for each: a pulse with both a main-cursor and a second post-cursor slope, the exact band and vector name in both decks that run .noise, a statistical-eye sensitivity in closed form, and a pulse with a second post-cursor.
     - The unit tests ``test_slope_spread_adds_to_the_main_cursor_slope``, ``test_noise_band_and_vector_exact`` of the front-end and ramp decks, and ``test_sensitivity_known_answer`` and ``test_both_values_of_the_older_bit_weigh_alike`` of the statistical eye, each run against its mutation on a copy outside CI, where each failed.
   * - 44
     - The routed logic missed setup at ``ss_n40C_1v60`` by 0.74 ns, a corner that the flow timed but did not repair, and several path families lay within about 1 ns of each other there.
     - medium
     - The flow repairs ``ss_n40C_1v60`` as a third corner and times each corner after routing with its own Liberty alone. The sequencer decides its bandwidth-step searches a cycle after their bounds are registered, the tracker's schedule is kept as plain bits, ``mute``, ``bw`` and ``vga`` leave from ``ck100`` flops of the top level as the other lane codes do, because from the gated training clock ``mute`` was the one path that still missed, and the meter takes its owner's selection at the start of a window. Their bits that reset high are held inverted in flops that reset low, because the kit's set flops missed the output budget. No path is multicycled. The routed logic meets ``ss_n40C_1v60`` by 0.141 ns (fresh-clone run of commit 1138729).
     - The project row ``flow_setup_slack_ss_n40c`` on the ``flow`` bench.
   * - 45
     - With the meter changed so that a new start no longer drops the done of the window it cuts short, ``restart_while_locked`` still passed, while a restart 11 cycles before a window's end took the tracker's counts.
     - medium
     - A check in simulation stops every run of the logic in which a measuring state of the sequencer leaves on anything but the done of a window that it started, exactly its window's length after its own start. A bench of the logic on zero input restarts training at each of the 256 phases of the tracker period, and the closed-loop case restarts 8 to 12 cycles before a window's end.
     - The logic cases ``restart_at_every_window_phase`` and ``restart_while_locked``, and the planted fault ``density_meter_keeps_cut_done``, which both cases catch through the logic bench's failures.
   * - 46
     - A time-out left the meter's start set inside the stopped training clock, so the meter reloaded and the tracker's judgement clock ran on every cycle of a failed lane. ``bw_target`` sat on the ungated clock.
     - low
     - A failure or a restart clears the meter's start. The judgement clock follows the training clock's enable until the tracker runs. ``bw_target`` runs on the training clock, which is enabled for the cycle of a write. A failed lane's logic now draws 2.36 mW against 3.34 mW before and 2.87 mW after lock (``flow`` bench, routed layout, replay of a dark training, fresh-clone run of commit 1138729).
     - The logic cases ``timeout_stops_meter_and_clocks`` (a time-out at each cycle of a measurement) and ``bw_target_written_while_training_stopped``, and the ``flow`` bench's power of a failed lane.
   * - 47
     - After lock at tt, with the light falling by 3 dB faster than an edge can follow, the outer edges stopped finding their levels, froze for good and left the thresholds inside a shrinking eye, with 110,684 errors in 2,097,152 bits and nothing flagged.
     - medium
     - Only the two plateaus around a probe decide whether a level is present. An edge whose inner probe finds less than half of its level on the outer side moves 8 codes toward its eye centre, and two such visits of the same edge in a row set status bit 15, which holds until training restarts. A step of 3 dB moves the dc by more than the eye and is flagged, then recovered by a restart.
     - The logic cases ``light_ramped_down_after_lock`` (no error, no flag) and ``light_stepped_down_and_up`` (flagged within 5 rounds, relocked after a restart).

Findings on the front end over process, supply and temperature
--------------------------------------------------------------

The review of the whole built receiver and a later reading of the plan for its repair found that the front end set its gain and bandwidth by nothing but its devices. Findings 16, 22, 37 and 38 are repaired in the TIA, which now holds its stage gain with a replica loop (``spice/tia_bias.spice``). Findings 17 to 19, 34 and 35 are repaired in the s2d, the VGA, the bias and the threshold DACs. Finding 20 is repaired in the sampler's trim and the threshold DACs' bias. Finding 21, on the threshold DACs' speed, is not repaired yet and stands in ``signoff/pending``. Finding 23 is met by the lock's five corners, at which the block and trim rows now run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 16
     - At ss, bw 2 and vga 1 the front end fell from 0.80 GHz at 1.71 V and −40 °C to 0.465 GHz at 1.80 V and 125 °C, because each TIA stage's gain is a ratio of transconductances less the output conductance, which fell from 5.55 to 3.66 over the corners. The ss ramp closed its eye.
     - high
     - Each diode load is split into a fixed half and a half starved through series devices on ``vcn`` and ``vcp``. A loop drives a quarter-size replica of stage 3 either side of its trip point and sets ``vcn`` so that its gain equals the ratio of an ``res_xhigh_po`` string. The TIA's bandwidth at bw 3 now moves by 2.8 to 6.9 % over −40 to 125 °C and the supply step at the five corners, against 12.9 to 18.4 % before (``front_end_drift`` on the extracted TIA, clean-clone rehearsal of commit 5f9dd1d against commit 019f4ec).
     - ``tia_drift`` at five corners, ``ramp`` at tt, ss and ff; and the front end's own drift (``afe_drift``), which with the s2d and VGA on defined bias moves by 2.8 to 8.1 % at the five corners.
   * - 22
     - With res and cap high at ff the bank's top code reached 0.67 to 0.70 GHz against the 0.68 GHz floor.
     - low
     - The bank was resized on the trim bench at the five corners, and fast-hot with high resistors now trains on codes 6 and 7 at 0.73 to 0.82 GHz at −40, 27 and 125 °C (extracted TIA, rehearsal of commit 5f9dd1d).
     - ``afe_bandwidth`` at five corners and three temperatures.
   * - 37
     - One added top unit brings fast-hot to about 0.68 GHz at best, because a unit adds about 7.5 % of conductance and the bandwidth goes as conductance to about the 1.7th power there.
     - medium
     - The bank's span was set from trim runs at slow-cold and fast-hot: slow-cold trains on code 0 at 0.78 GHz at −40 °C and fast-hot on code 7 at −40 °C and code 6 hot (extracted TIA, rehearsal of commit 5f9dd1d). The lane at the crossed corners, and so the eye at the top code there, was not run.
     - ``afe_bandwidth`` at five corners and three temperatures; ``tia_peaking`` at five corners for the top code's peaking.
   * - 38
     - A regulated supply or a ring-oscillator supply loop has no range at ss and 1.71 V: holding the cold ring rate hot needs about 2.2 V, and 0.18 V of supply moves a stage's gain by only 1 %.
     - medium
     - No supply method is used. The loop acts on the load conductance through ``vcn``, which stays within 0.73 to 1.12 V over the five corners and −40 to 125 °C (schematic), and it settles within 15.3 µs of a supply ramp from zero with at least 87° of phase margin (extracted).
     - ``tia_loop`` at five corners (``tia_loop_margin``, ``tia_loop_settle``, ``tia_loop_start``), ``tia_drift``.
   * - 17
     - The VGA tail sat in triode at every corner (18 to 171 mV across it), so the pair had no common-mode rejection and its gain followed the input common mode.
     - high
     - The gm stage is an lvt pmos pair (24 µm a side) on a tail of lvt pmos units mirrored from a constant-gm reference whose unit is one pair unit, so the pair's gm follows 1/R of a res_high_po resistor and the gain is a ratio of resistors. An eighth replica of the pair and tail, one unit on each input, sets the nmos return sinks, so the output common mode moves by at most 3.7 mV over the gain codes. The tail stands 92 mV above its saturation voltage at sscold and at least 135 mV elsewhere, with 72 to 75 dB of common-mode rejection (``afe_ac``, schematic, clean-clone run of commit ef6fe4e). The gain still moves by up to 1.3 dB at ss and 1.7 dB at sscold from its tt value, the top code reaches only 1.16 to 1.77 GHz and peaks by up to 2.0 dB, so those three rows stand in ``signoff/pending``.
     - ``afe_ac`` at five corners and three temperatures (``vga_tail_headroom``, ``vga_gain_error``, ``vga_bandwidth``, ``vga_peaking``, common-mode rejection printed).
   * - 18
     - The VGA tail and the idac shared vbn and vbp, and the TIA's transimpedance rose 0.83 dB from 1 kHz to 30 MHz at ss, 1.71 V and −40 °C.
     - medium
     - The bias block gives the idac, the threshold DACs and the VGA legs of their own, each on 0.8 pF of MIM. The front end with the real bias and idac, at bw 7 where its own roll-off takes least at 100 MHz, is flat within 0.11 dB from 1 kHz to 100 MHz at every corner and temperature (``afe_lf``, schematic blocks and extracted TIA).
     - ``afe_flatness`` at five corners and −40, 27 and 125 °C.
   * - 19
     - The TIA (lvt) and the s2d (standard Vt) tripped at different levels, so the dc at the VGA input spanned +84 to −132 mV.
     - medium
     - The s2d is an lvt inverter on the TIA's unit with an equal diode load, and the VGA's true input is the TIA output. Its pfets are 0.9 of the TIA's ratio, because the TIA's output rests about 10 mV under a plain inverter's trip point (the dc at the VGA input was −16 to −23 mV at the TIA's own ratio). With the photocurrent at the idac's sink the dc at the VGA input now lies within 7.5 mV at every corner and temperature (``afe_lf``).
     - ``vga_input_dc`` at five corners and −40, 27 and 125 °C.
   * - 20
     - The trim reached ±23 mV at ss, 1.71 V and −40 °C, so training stopped for ordinary sampler offsets.
     - medium
     - Pmos accumulation capacitors with switched wells reach ±72 mV there, and each threshold DAC's source copies its sinks' bias.
     - ``sampler_trim_end`` rows, logic case ``sampler_offsets_at_plan_reach_slow_cold``.
   * - 34
     - Moving the VGA to lvt devices would break the threshold DACs' replica tracking by up to 85 mV of trip point.
     - high
     - The threshold DACs' replica TIAs take the VGA TIAs' lvt devices and p/n ratio at quarter scale (two units against eight). To keep the replica linear at sscold the DAC runs at half its former unit current into twice the feedback resistance. The common-mode error is 1.4 to 3.7 mV over the five corners (``tdac``, schematic), and the INL at sscold 0.31 LSB. The code-step glitch rose to 0.23 to 0.49 LSB, and ``tdac_glitch`` stands in ``signoff/pending``, with the planted fault that it judges.
     - ``tdac_common_mode`` and ``tdac_glitch`` at five corners.
   * - 35
     - An nmos VGA pair has at most 0.12 V for its tail once the s2d matches the TIA's trip point.
     - high
     - The pair is lvt pmos with nmos return sinks, and the mute turns the tail gates to vdd rather than opening a series switch, which keeps about 20 mV more for the tail.
     - ``vga_tail_headroom`` at five corners.

Risks without a failing case
----------------------------

The reviewers also named three risks that depend on sizes. The TIA's peaking at every code is held to 1 dB at the five corners on its extracted layout by the ``tia_peaking`` row of ``signoff/tia.toml``. Glitches at a major carry of a threshold code are held by ``tdac_glitch`` (finding 8), and the 4.8 pF MIM decoupling of each threshold output holds the samplers' kickback. DC current of the VGA gm stage in its feedback resistors is avoided by return sinks set by a quarter replica of the pair and tail, and ``tdac`` holds the common-mode difference to the specification's limit.
