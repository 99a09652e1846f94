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

Figures of the clean-clone rehearsal of `.ci/run` (which runs `signoff run` on `signoff/sinduo.toml` and `signoff/tia.toml`) on commit 5f9dd1d, at 40 µApp OMA and 10 dB extinction ratio. The TIA and its gain loop are drawn, and every lane, trim, link and drift bench simulates their extraction (capacitance only). Every other block is a schematic with estimated wire loads, so signoff's own tables label these rows as schematic. The lane carries 128 bits of precoded PRBS7 through pad, front end, samplers, XOR and demux on the codes that the logic found by training on the model at the same corner, so it proves no low error rate. The link figures are estimates of the model, built from block simulations at the corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 | 0 | lane, extracted TIA |
| smaller duobinary eye at the sampler input (mV) | 77.8 | 82.8 | 93.4 | ≥ 60 at ss | lane, extracted TIA |
| duobinary eye width (UI) | 0.90 | 0.66 | 0.86 | ≥ 0.35 at ss | lane, extracted TIA |
| energy per bit, clock buffers included (pJ) | 4.85 | 4.14 | 6.54 | ≤ 14 at tt | lane, extracted TIA |
| model eye against the lane eye (%) | 3.4 | 1.8 | 9.1 | ≤ 20 | lane, model and extracted TIA |
| codes found by the logic: idac, bw, vga, thh, thl | 61, 5, 1, 36, 35 | 59, 7, 1, 40, 41 | 68, 4, 2, 60, 55 | | logic on the model |
| BER estimate at 40 µApp | 1.1e-19 | 6.7e-17 | 3.7e-26 | ≤ 1e-12 at ss | link, model |
| sensitivity at 1e-12 (µApp OMA), peak distortion | 18.7 | 29.3 | 16.5 | ≤ 30 (stretch) | link, model |
| sensitivity at 1e-12 (µApp OMA), statistical eye | 17.2 | 25.9 | 15.2 | | link, model |
| errors through the −40 to 125 °C ramp, in 2,097,152 bits | 0 | 439,224 | 0 | 0 | link, model |
| logic bench: failed checks, cases, unknown bits after reset | 0, 18, 0 | | | 0, ≥ 4, 0 | logic, Icarus |
| routed logic: setup and hold slack at the slow and fast Liberty (ns) | 0.158, 1.816 setup; 0.291, 0.103 hold | | | ≥ 0 | flow, routed layout |
| routed logic: routing and antenna violations, derate (%) | 0, 5 | | | 0, ≥ 5 | flow, routed layout |
| logic energy per bit after lock (pJ) | 0.83 | | | ≤ 1.5 (project row) | flow, routed layout, switching activity |

| Figure at five corners | tt | ss | ff | sscold | ffhot | Limit | Source |
|---|---|---|---|---|---|---|---|
| AFE bandwidth after training at −40, 27, 125 °C (GHz) | 0.75, 0.84, 0.80 | 0.79, 0.76, 0.84 | 0.78, 0.80, 0.80 | 0.78, 0.82, 0.87 | 0.82, 0.73, 0.73 | 0.68 to 0.92 | trim, extracted TIA |
| TIA bandwidth drift at bw 3 over temperature and the supply step (%) | 4.5 | 6.9 | 5.1 | 4.0 | 2.8 | ≤ 10 (project row) | front_end_drift, extracted TIA |
| front-end bandwidth drift at bw 3 and vga 1, the same (%) | 19.7 | 19.8 | 13.1 | 13.1 | 9.7 | ≤ 10 (project row, open) | front_end_drift, extracted TIA |
| TIA peaking at the worst code (dB) | 0.06 | 0.53 | 0.00 | 0.53COLD | 0.00HOT | ≤ 1 (project row, open at sscold) | tia_peaking, extracted TIA |
| gain loop phase margin (°), settling from a supply ramp (µs) | 88.9, 7.0 | 91.1, 15.3 | 87.3, 4.0 | 91.1, 15.3COLD | 87.3, 4.0HOT | ≥ 60, ≤ 20 | tia_loop, extracted tia_bias |
| threshold DAC common mode error (mV) | 12.6 | 17.5 | 6.5 | 10.6 | 1.8 | ≤ 30 | tdac, schematic |
| threshold glitch of a skewed code step (LSB) | 0.05 | 0.10 | 0.09 | 0.08 | 0.14 | ≤ 0.25 | tdac_step, schematic |
| sampler offset after trim, worst of 30 samples (mV) | 1.45 | | | 0.95 | | ≤ 12 | sampler, schematic |

A replica loop now holds each TIA stage's gain at about 1.77, and the TIA's bandwidth at one code moves by at most 6.9 % over −40 to 125 °C and the supply step at every corner, against 12.9 to 18.4 % before. The feedback bank spans the five corners: slow-cold trains on code 0 at −40 °C and fast-hot on code 7. The TIA with its loop takes 10,140 µm². The front end as a whole still drifts by up to 20 % at one code, because the s2d and VGA follow their devices, so the ss ramp still fails (439,224 errors); both stand in `signoff/pending`. So does the extracted TIA's peaking at slow-cold (0.53COLD dB at code 7, with four recorded attempts), the lane above 40 µApp (21 bit errors at 60 µApp at tt and no training at 80, outside CI), and the crossed corners outside the lock. The model's own findings on sensitivity, mean light, level table and known answers are repaired with their tests.

In the rehearsal of 5f9dd1d `signoff/sinduo.toml` ended SIGNOFF OPEN, with every row met but the ss ramp and the front end's drift, both on the pending list, and its three faults caught. `signoff/tia.toml` ended SIGNOFF OPEN, with the peaking at sscold on the pending list and its layout fault caught, and `.ci/run` exited 0. The rehearsal ran on a clean clone with an empty HOME and a copy of the shared documents beside it, and took 24 minutes (1,459 s) on 8 cores and 138 CPU minutes by `time` over the whole of `.ci/run`. A run of `.ci/run` on a fresh clone of commit c0301f4 with an empty HOME and nothing beside it (so the lock check is not applicable there), whose lane transient no longer solves an operating point of its own before the one it takes, gave the same figures, exited 0 after printing `signoff/pending`, and took 22 minutes (1,302 s) and 127 CPU minutes. Its CPU time by bench is below. Every process's CPU time and working folder was sampled once a second and booked to the bench of that folder, which misses processes shorter than a second. The flow runs in the flow scripts' own folder, so its figure is the CPU time of the OpenROAD and Yosys processes that the flow bench prints, plus its power replay. The routed logic has 8,179 cells, meets setup and hold at the slow and fast Liberty with a 5 % derate (0.158 ns of setup slack at the slow corner), misses setup at ss, 1.60 V and −40 °C by 0.67 ns, and takes 2.66 mW after lock (0.83 pJ per bit) and 7.12 mW in training. With the two added corners the trim bench runs 15 conditions against 9 and took 34.6 CPU minutes against 30.4 in the fresh-clone run of 2c87c28, the flow 28.6 against 41.9, and the whole run 138 against 186 CPU minutes there; runs on this machine differ by up to 40 % with its load.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 5 corners × 3 temperatures | 33.4 |
| lane | tt, ss, ff | 26.4 |
| flow | once | 27.8 (flow 25.4 on eight threads, power replay 2.4) |
| link | tt, ss, ff | 20.9 |
| faults | pad_diode_area (4.4), prbs_checker_wrong_tap (1.9), tdac_latch_clock_swapped (1.2) | 7.5 |
| logic | once, 18 cases | 2.8 |
| tdac, tdac_step | five corners | 2.0 |
| sampler | 30 mismatch samples at tt and sscold | 1.9 |
| front_end_drift | five corners | 0.4 |
| unit tests, set-up, TIA layout and its configuration | once | 1.5 |

The whole run is over the 100 CPU minutes that would let it finish within the hour on a 2-core machine, and the flow is over the 20 CPU minutes aimed at. Both stand in `signoff/pending`.

The plots below come from the rehearsal of 5f9dd1d, except the logic layout, which is from the rehearsal of 597569c (the same logic and flow). The front-end drift plot draws the TIA's and the front end's bandwidth at one code against temperature at the five corners, before the gain loop (commit 019f4ec with the drift bench added) and with it, the front-end response is the pulse from the AC sweep at the trained codes and the AC transimpedance in dBΩ from 10 MHz at every bandwidth code at vga 1 (tt, extracted TIA), the eye is the lane's differential sampler input around each channel's sampling instant with the data thresholds at the trained codes (tt, extracted TIA), the training trace is the logic's codes against time during the tt lane's training (logic on the model), and the margin plot is the model's bathtub and Q against OMA at ss. They are drawn by `model/plot_drift.py`, `model/plots.py`, `model/plot_training.py` and `model/plot_margin.py`, and the layouts, from `build/tia/tia.gds` and the routed logic, by `layout/plot.py`.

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

`make lane` runs the typical-corner lane alone: block measurements, the link model, training by the logic in Icarus around the model, and the whole transistor lane on the codes that the logic found. With `SINDUO_LANE_OMA_UAPP` set (for example `SINDUO_LANE_OMA_UAPP=60 make lane`) the far end sends that OMA in µApp, and training, the level corrections and the model eye follow it, while the parameter set stays characterised at 40 µApp. `make gds` draws the TIA with Magic into `build/tia/tia.gds`, its gain loop inside it and also alone in `build/tia/tia_bias.gds`, and `make layout` also writes their extracted netlists to `build/extracted/`. `make logic` runs the logic bench alone and `make flow` takes the logic through the OpenROAD flow (`flow/flow.tcl`). `make benches` runs the block testbenches at tt (of these, rows use only `tdac` and `tdac_step`), and `make cases` regenerates the typical parameter set in `tests/cases/typical.json` from the `params` bench at tt. `make plots` redraws the front-end and eye plots in `doc/` from the last `make lane` run, the TIA layout plot from its GDS and the logic layout plot from the last `make flow` run, and `model/plot_training.py` and `model/plot_margin.py` draw the training trace and the margin plot from a training result and a link run.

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
