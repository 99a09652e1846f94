# sinduo

sinduo is the receive slice of a short-reach IMDD optical link in SKY130 at 1.8 V. It takes photodiode current at 3.2 Gb/s NRZ and delivers a 32-bit word at 100 MHz. The front end is held to a −3 dB bandwidth of about 0.8 GHz, so the response sampled half a UI after the NRZ eye centre is close to 1 + z⁻¹. A replica loop holds the gain of each TIA stage, so one bandwidth code keeps the TIA's bandwidth over temperature and supply and its feedback bank only has to absorb process. Four quarter-rate channels slice the upper and lower duobinary eyes with two StrongARM samplers each, and a DCVS XOR recovers the data that the far end has precoded. No decision is fed back. A SystemVerilog logic block trains the lane from reset (offsets, photocurrent, gain, bandwidth code, thresholds) with a monitor sampler and a PRBS checker, and tracks temperature and supply drift by dithering after lock.

```
 far end (bench)                      rx_lane (transistors)
 precoded PRBS7 -> photocurrent --+     +-----+   +-----+   +-----+   +-----+       +----------+   +-----+   +-------+
 40 uApp OMA, 10 dB ER            |     |     |   |     |   |     |   |     |  afe  | samplers |-->| xor |-->| demux |--> d[15:0] --+
 100 ps edges                 120 fF PD | pad |-->| tia |-->| s2d |-->| vga |--+--->|  high,   |   |     |   |  1:4  |    ck200     |
                                  |     | ESD |   |     |   |     |   |     |  |    |  low     |   +-----+   | TSPC  |    ck100     |
                              250 pH    +-----+   +-----+   +-----+   +-----+  |    +----------+  x4 channels +-------+              |
                                           ^ idac     ^ bw code  ^ gain code |    +----------+                                  |
                                           |          |          |           +--->| monitor  |--> mon[3:0] --------------------+
                     tdac high, low, monitor (retimed on ck100) --> thresholds    +----------+                                  |
 bench clocks ck0 ck90 ck180 ck270 (800 MHz, 100 ohm) --> clkbuf x4 --> samplers, demux slices, div                             |
                                           |          |          |                                                             v
                                           +----------+----------+------ codes <------ sinduo_logic (RTL) --> word[31:0], word_valid
                                                                                         ^ rst_n, registers
```

## Results

Figures of the fresh-clone run of `.ci/run` (which runs `signoff run` on `signoff/sinduo.toml` and `signoff/tia.toml`) on commit 43bbe65, at 40 µApp OMA and 10 dB extinction ratio. The TIA and its gain loop are drawn, and every lane, trim, link and drift bench simulates their extraction (capacitance only). Every other block is a schematic with estimated wire loads, so signoff's own tables label these rows as schematic. Every bench that trains the logic trains it in Icarus on the front end's dc transfer at the corner, stepped in the bench's own front-end deck at every gain code, so the codes are found on a front end that compresses as the transistors do. The lane carries 128 bits of precoded PRBS7 through pad, front end, samplers, XOR and demux on those codes, so it proves no low error rate. The link figures are estimates of the model, built from block simulations at the corner. In that run the link bench at tt did not finish within its time-out, so its figures come from `signoff sim` of the link bench at tt alone on the same commit.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 | 0 | lane, extracted TIA |
| smaller duobinary eye at the sampler input (mV) | 128.9 | 77.4 | 107.7 | ≥ 60 at ss | lane, extracted TIA |
| duobinary eye width: span of sampling offsets with both eyes open at some level (UI) | 0.88 | 0.64 | 0.88 | ≥ 0.35 at ss | lane, extracted TIA |
| energy per bit, clock buffers included (pJ) | 4.67 | 3.69 | 6.40 | ≤ 14 at tt | lane, extracted TIA |
| model eye against the lane eye (%) | 2.0 | 5.7 | 1.9 | ≤ 20 | lane, model and extracted TIA |
| codes found by the logic: idac, bw, vga, thh, thl | 61, 5, 1, 44, 47 | 59, 7, 1, 44, 44 | 65, 4, 1, 48, 43 | | logic on the model with the corner's transfer |
| BER estimate at 40 µApp | 1e-40 (floor) | 1.4e-17 | 1e-40 (floor) | ≤ 1e-12 at ss | link, model |
| sensitivity at 1e-12 (µApp OMA), peak distortion | 17.8 | 35.4 | 22.7 | ≤ 30 (stretch, missed at ss) | link, model |
| sensitivity at 1e-12 (µApp OMA), statistical eye | 16.7 | 32.1 | 21.4 | | link, model |
| errors through the −40 to 125 °C ramp, in 2,097,152 bits | 0 | 0 | 0 | 0 | link, model |
| logic bench: failed checks, cases, unknown bits after reset | 0, 25, 0 | | | 0, ≥ 4, 0 | logic, Icarus |
| routed logic: setup and hold slack at the slow and fast Liberty (ns) | 0.705, 1.790 setup; 0.247, 0.114 hold | | | ≥ 0 | flow, routed layout |
| routed logic: setup and hold slack at `ss_n40C_1v60` (ns) | 0.141 setup, 0.165 hold | | | ≥ 0 setup (project row) | flow, routed layout |
| routed logic: routing and antenna violations, derate (%) | 0, 5 | | | 0, ≥ 5 | flow, routed layout |
| logic energy per bit after lock (pJ) | 0.90 | | | ≤ 1.5 (project row) | flow, routed layout, switching activity |

The eye width in the first table is the span of sampling offsets about each channel's instant over which both eyes of that channel are open at some level, the smallest of the four channels. It is not the horizontal opening at one slicing level, which is narrower and which the lane bench does not measure, so it gives no clock-phase tolerance, and neither the 0.35 UI row nor its 0.45 UI stretch row is claimed at the slicing level.

| Figure at five corners | tt | ss | ff | sscold | ffhot | Limit | Source |
|---|---|---|---|---|---|---|---|
| AFE bandwidth after training at −40, 27, 125 °C (GHz) | 0.84, 0.84, 0.80 | 0.80, 0.80, 0.81 | 0.80, 0.82, 0.81 | 0.85, 0.85, 0.82 | 0.84, 0.84, 0.81 | 0.68 to 0.92 | trim, extracted TIA |
| TIA bandwidth drift at bw 3 over temperature and the supply step (%) | 4.3 | 6.1 | 5.0 | 3.4 | 3.7 | ≤ 10 (project row) | front_end_drift, extracted TIA |
| front-end bandwidth drift at bw 3 and vga 1, the same (%) | 4.6 | 8.1 | 3.5 | 5.0 | 2.8 | ≤ 10 (project row) | front_end_drift, extracted TIA |
| s2d and VGA gain change from tt over codes and −40 to 125 °C (dB) | 0.38 | 1.28 | 1.00 | 1.69 | 0.98 | ≤ 1 (project row, open at ss and sscold) | afe_ac, schematic |
| s2d and VGA bandwidth at the worst code and temperature (GHz) | 1.46 | 1.16 | 1.77 | 1.43 | 1.37 | ≥ 2.5 (project row, open) | afe_ac, schematic |
| s2d and VGA peaking at the worst code and temperature (dB) | 1.33 | 1.52 | 0.97 | 1.96 | 0.42 | ≤ 1 (project row, open at tt, ss and sscold) | afe_ac, schematic |
| VGA tail above its saturation voltage (mV) | 239 | 135 | 278 | 92 | 371 | ≥ 50 (project row) | afe_ac, schematic |
| dc at the VGA input, and flatness from 1 kHz to 100 MHz (mV, dB) | 3.4, 0.06 | 4.7, 0.10 | 7.5, 0.04 | 4.6, 0.11 | 7.4, 0.02 | ≤ 30, ≤ 0.2 (project rows) | afe_lf, extracted TIA |
| TIA peaking at the worst code (dB) | 0.25 | 0.88 | 0.00 | 1.76 | 0.00 | ≤ 1 (project row, open at sscold) | tia_peaking, extracted TIA |
| gain loop phase margin (°), settling from a supply ramp (µs) | 88.9, 7.0 | 91.1, 15.3 | 87.3, 4.0 | 92.2, 8.9 | 87.5, 7.7 | ≥ 60, ≤ 20 | tia_loop, extracted tia_bias |
| threshold DAC common mode error (mV) | 3.1 | 6.4 | 2.1 | 1.1 | 9.0 | ≤ 30 | tdac, schematic |
| threshold glitch of a skewed code step (LSB) | 0.38 | 0.23 | 0.28 | 0.47 | 0.30 | ≤ 0.25 (project row, open) | tdac_step, schematic |
| sampler offset after the training's trim search against the threshold DACs at code 0, worst of 30 samples (mV) | 5.85 | 4.85 at −40 °C | | 4.95 | | ≤ 12 | sampler, schematic |
| sampler trim searches that end at ±15 short of half ones, of 30 samples | 0 | 0 at −40 °C | | 0 | | 0 (project rows at tt and at ss, −40 °C) | sampler, schematic |

Training now sees the compressing front end. The bandwidth step measures the second post-cursor in idac codes, with the monitor as a null detector at one output level, so the front end's compression cancels, and on the typical set with its transfer at 80 µApp it keeps the code of the linear model where a step that read the top level's split fell three codes short. The gain step holds the outer levels' swing rather than each level, because at ss the transfer lifts the top level alone, and so keeps vga 1 there. The flow repairs `ss_n40C_1v60` as a third corner and meets it, the lane codes leave from `ck100` flops of the top level, a failed lane's logic no longer clocks its meter and tracker (2.36 mW against 2.87 mW after lock), and the tracker re-acquires an edge that its level has overtaken and flags a loss of tracking in status bit 15. Outside CI, on codes trained on the transfer (commit 119be53), the lane at 80 µApp carried its 128 bits without error at tt (eye 123.0 mV, 4.9 % from the model) and at ff (107.5 mV, 0.7 %). The sampler trim reaches ±72 mV at ss, 1.71 V and −40 °C and more elsewhere, and each threshold DAC's returning source copies its sinks' own bias, so the offset step trims every sampler of the mismatch runs onto its DAC's code-0 output. The ramp at tt gave no error in this run, where it gave 2 on the design of 1138729. Open and in `signoff/pending` are the link's sensitivity at ss, 35.4 µApp against its 30 µApp stretch row, with one whole trim step of residual offset (a stretch row, so `signoff` notes the miss and the pending list holds it under a key of the project's own), the VGA's gain hold at ss and sscold, its bandwidth and peaking at the upper codes, the threshold DACs' code-step glitch (and so the planted fault that the glitch row judges), the extracted TIA's peaking at sscold, the routed cell count and the CPU time of the flow and of the whole run.

In the run of 43bbe65 `signoff/sinduo.toml` ended SIGNOFF FAIL, because the link bench at tt had not finished after its 30-minute time-out (it had run 29.5 minutes, beside seven other benches on 8 cores), so the ramp rows at tt had no value. Every other failing row, and the fault that the glitch row judges, was on the pending list. After that run the time-outs of the lane, trim and link benches were raised to 55, 30 and 50 minutes; the same link bench at tt alone took 20 minutes. `signoff/tia.toml` ended SIGNOFF OPEN, with the peaking at sscold on the pending list and its layout fault caught. The run used a fresh clone with an empty HOME and nothing beside it, so the lock check was not applicable there, and took 72 minutes (4,303 s) on 8 cores and 408 CPU minutes by `time` over the whole of `.ci/run`. The same command on commit 9504425, which after 43bbe65 changes only the time-outs and the documents, gave the same figures with the link at tt in 30 minutes, ended SIGNOFF OPEN for both configurations, exited 0 after printing `signoff/pending`, and took 76 minutes (4,554 s) and 435 CPU minutes (the flow bench printing 44.4 for its own processes). Its CPU time by bench is below. Every process's CPU time and working folder was sampled once a second and booked to the bench of that folder, which misses processes shorter than a second. The flow runs in the flow scripts' own folder, so its figure is the CPU time of the processes in that folder and in the flow bench's own. The routed logic has 9,036 cells and takes 2.88 mW after lock (0.90 pJ per bit).

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 5 corners × 3 temperatures | 133.7 |
| lane | tt, ss, ff | 75.4 |
| link | ss, ff, and tt up to its time-out | 69.0 |
| faults | the logic bench again for density_meter_keeps_cut_done and prbs_checker_wrong_tap, pad_diode_area, tdac_latch_clock_swapped | 40.6 |
| flow | once | 40.4 (the flow bench prints 37.2 for the OpenROAD and Yosys processes on eight threads) |
| logic | once, 25 cases | 15.3 |
| sampler | 30 mismatch samples at tt, at sscold and at ss, −40 °C, each with its threshold DACs | 13.6 |
| tdac, tdac_step | five corners | 7.9 |
| front_end_drift, afe_lf, afe_ac, unit tests, set-up, TIA layout and its configuration | once or five corners | 7.0 |

In the run of c109420 the whole took 156 CPU minutes, with 5.5 for the logic bench of 24 cases and 44.2 for trim. The logic's RTL is unchanged and its bench has one case more, so the machine and its load account for most of the rise: a deck run alone here takes from about a tenth to a half less CPU time than beside seven others (the link at tt alone: `ramp_codes` 711 CPU s against 811, `ramp_aperture` 55 against 105). Of the design, the sampler's trim logic adds about a quarter to a front-end deck (the trim bench's front-end deck at tt, 519 CPU s with the present sampler and 421 with the former, side by side on the same machine, outside CI), and the threshold DAC's bias about 3 %.

The whole run is over the 100 CPU minutes that would let it finish within the hour on a 2-core machine, and the flow is over the 20 CPU minutes aimed at on eight threads (13.1 alone on 2 cores). Both stand in `signoff/pending`.

The plots below come from the run of 1138729, except the front-end drift plot, which is from the run of ef6fe4e (the same bench and blocks), and the TIA layout, which is unchanged. The front-end drift plot draws the TIA's and the front end's bandwidth at one code against temperature at the five corners, with the former standard-Vt s2d and VGA (commit a4b30e1 on the same bench) and now, the front-end response is the pulse from the AC sweep at the trained codes and the AC transimpedance in dBΩ from 10 MHz at every bandwidth code at vga 1 (tt, extracted TIA), the eye is the lane's differential sampler input around each channel's sampling instant with the data thresholds at the trained codes (tt, extracted TIA), the training trace is the logic's codes against time during the tt lane's training (logic on the model with the tt transfer), and the margin plot is the model's bathtub and Q against OMA at ss. They are drawn by `model/plot_drift.py`, `model/plots.py`, `model/plot_training.py` and `model/plot_margin.py`, and the layouts, from `build/tia/tia.gds` and the routed logic, by `layout/plot.py`.

![Front end drift](doc/front_end_drift.png)

![Front end response](doc/frontend_response.png)

![Typical lane eye](doc/lane_eye.png)

![Training trace](doc/training_trace.png)

![Margin at ss](doc/margin_ss.png)

![TIA layout](doc/tia_layout.png)

![Routed logic](doc/logic_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the configurations in `signoff/` against the specification's limits, which are copied unchanged into `signoff/sinduo.limits.toml`. `signoff/tia.toml` holds the drawn TIA alone, with DRC, LVS, its extraction and its peaking row. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which every CI run prints.

## Use

Two commands set up and check the whole design. They need ngspice, Icarus Verilog, Verilator (for the flow bench's gate-level replay), Magic, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, Tcl, `signoff` and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make setup` | makes `build/venv` with the packages of `requirements.txt` (cocotb among them) |
| `make test` | runs the unit tests, draws the TIA, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make lane` runs the typical-corner lane alone: block measurements, the link model, training by the logic in Icarus around the model, and the whole transistor lane on the codes that the logic found. With `SINDUO_LANE_OMA_UAPP` set (for example `SINDUO_LANE_OMA_UAPP=60 make lane`) the far end sends that OMA in µApp, and training, the level corrections and the model eye follow it, while the parameter set stays characterised at 40 µApp. `make gds` draws the TIA with Magic into `build/tia/tia.gds`, its gain loop inside it and also alone in `build/tia/tia_bias.gds`, and `make layout` also writes their extracted netlists to `build/extracted/`. `make logic` runs the logic bench alone and `make flow` takes the logic through the OpenROAD flow (`flow/flow.tcl`). `make benches` runs the block testbenches at tt (of these, rows use only `tdac` and `tdac_step`), and `make cases` regenerates the parameter sets in `tests/cases/` from the `params` bench, `typical.json` at tt and `slow_cold.json` at ss, 1.71 V and −40 °C. `make plots` redraws the front-end and eye plots in `doc/` from the last `make lane` run, the TIA layout plot from its GDS and the logic layout plot from the last `make flow` run, and `model/plot_training.py` and `model/plot_margin.py` draw the training trace and the margin plot from a training result and a link run.

The tools are ngspice 45, Icarus Verilog 13, Verilator 5.046, Magic 8.3, OpenROAD and Yosys as installed with OpenROAD-flow-scripts, Python 3 with the packages in `requirements.txt`, KLayout's Python module for the layout plot, and the SKY130 PDK. `.ci/run` installs make, Icarus, Tcl and the Python venv module where they are missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and `lane.spice` with `rx_afe` and `rx_lane` |
| `benches/` | ngspice testbenches of single blocks |
| `layout/` | the Magic script that draws the TIA, and its plot |
| `rtl/` | the training logic, one module a file, top `sinduo_logic` |
| `flow/` | the OpenROAD flow script of the logic, its configuration and its constraints |
| `tb/` | the cocotb logic bench around the behavioural lane, and the flow bench that reads the flow's reports |
| `model/` | the lane, link and trim script (`receiver.py`), the characterisation, the behavioural lane, the link budget and ramp, the measurements and plots |
| `signoff/` | the lane's configuration with the locked limits, the TIA's own configuration, and the pending list |
| `tests/` | unit tests, with `cases/` for inputs written here and `faults/` for the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
