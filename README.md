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

Figures of one clean-clone rehearsal of `.ci/run` (which runs `signoff run` on `signoff/sinduo.toml` and `signoff/tia.toml`) on commit d25063c, at 40 µApp OMA and 10 dB extinction ratio. The TIA is drawn, and every lane, trim and link bench simulates its extraction (capacitance only). Every other block is a schematic with estimated wire loads, so signoff's own tables label these rows as schematic. The lane carries 128 bits of precoded PRBS7 through pad, front end, samplers, XOR and demux on the codes that the logic found by training on the model at the same corner, so it proves no low error rate. The link figures are estimates of the model, built from block simulations at the corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 | 0 | lane, extracted TIA |
| smaller duobinary eye at the sampler input (mV) | 121.3 | 85.7 | 80.5 | ≥ 60 at ss | lane, extracted TIA |
| duobinary eye width (UI) | 0.86 | 0.70 | 0.85 | ≥ 0.35 at ss | lane, extracted TIA |
| energy per bit, clock buffers included (pJ) | 4.51 | 3.90 | 5.99 | ≤ 14 at tt | lane, extracted TIA |
| model eye against the lane eye (%) | 4.0 | 3.7 | 9.8 | ≤ 20 | lane, model and extracted TIA |
| codes found by the logic: idac, bw, vga, thh, thl | 60, 4, 2, 52, 51 | 58, 6, 1, 37, 37 | 67, 4, 2, 49, 49 | | logic on the model |
| AFE bandwidth after training at −40, 27, 125 °C (GHz) | 0.76, 0.76, 0.81 | 0.74, 0.81, 0.83 | 0.73, 0.80, 0.75 | 0.68 to 0.92 | trim, extracted TIA |
| BER estimate at 40 µApp | 5.3e-26 | 1.2e-22 | 1.0e-26 | ≤ 1e-12 at ss | link, model |
| sensitivity at 1e-12 (µApp OMA), peak distortion | 18.8 | 27.2 | 20.0 | ≤ 30 (stretch) | link, model |
| sensitivity at 1e-12 (µApp OMA), statistical eye | 17.0 | 23.9 | 18.3 | | link, model |
| model eye opening at the trained thresholds (mV) | 103.4 | 78.4 | 76.5 | | link, model |
| errors through the −40 to 125 °C ramp, in 2,097,152 bits | 0 | 452,706 | 0 | 0 | link, model |
| sampler offset after trim, worst of 30 samples (mV) | 1.45 | | | ≤ 12 | sampler, schematic |
| threshold DAC common mode error (mV) | 12.6 | 17.5 | 6.5 | ≤ 30 | tdac, schematic |
| threshold glitch of a skewed code step (LSB) | 0.05 | 0.10 | 0.09 | ≤ 0.25 | tdac_step, schematic |
| logic bench: failed checks, cases, unknown bits after reset | 0, 18, 0 | | | 0, ≥ 4, 0 | logic, Icarus |
| routed logic: setup slack at the slow and fast Liberty (ns) | 0.278, 1.842 | | | ≥ 0 | flow, routed layout |
| routed logic: hold slack at the slow and fast Liberty (ns) | 0.397, 0.105 | | | ≥ 0 | flow, routed layout |
| routed logic: setup slack at ss, 1.60 V, −40 °C (ns) | −0.74 | | | | flow, routed layout |
| routed logic: routing and antenna violations, derate (%) | 0, 5 | | | 0, ≥ 5 | flow, routed layout |
| logic power after lock and in training (mW) | 2.67, 7.19 | | | | flow, routed layout, switching activity |
| logic energy per bit after lock (pJ) | 0.83 | | | ≤ 1.5 (project row) | flow, routed layout, switching activity |

The TIA's own configuration (DRC, LVS and its peaking row) is judged in the same run. The TIA occupies 97.5 µm by 42.7 µm (4,185 µm²). The link trains the logic on the model, as the lane bench does, and judges the trained codes on the front end's own law, its dc transfer at those codes about the middle level that the trained idac sets, at the trained thresholds. The BER estimate assumes the .noise figure at the corner plus 1 mV rms of sampler noise, 2 ps rms of random jitter and a 20 ps aperture, and is printed at a floor of 1e-40. A statistical eye on the same pulse, law and noise gives the second sensitivity. The ramp fails at ss, where the logic trains at −40 °C on bw 2 and nothing revisits that code as the front end slows by half toward 125 °C. That row stays in `signoff/pending` with its three attempts, and so do the misses found outside CI: the crossed corners, and the lane at 80 µApp, where the codes trained on the model gave bit errors at tt and ff. The input range runs from the sensitivity to 60 µApp OMA, the highest OMA at which the transistor lane ran without error at tt, ss and ff (runs outside CI, listed in the datasheet with the dynamic range of 3.4 to 5.1 dB).

The training logic has 799 flops and three integrated clock gates. After lock the sequencer and every register that only training writes are stopped, the tracker's judgement runs only at the ends of its periods and through its judging steps, and the meter's totals only within a window. The tracker judges serially with one subtract-and-compare unit. The logic goes through the stock OpenROAD flow on the sky130hd cells (`flow/flow.tcl`) with 8,182 standard cells and 60,541 µm² of cell area in a 150,309 µm² core, meets setup and hold at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty with a 5 % derate and 0.28 ns of setup slack at the slow corner, and has no routing or antenna violation. At ss, 1.60 V and −40 °C, which the flow does not repair, setup misses by 0.74 ns. Its power comes from the switching activity of the routed netlist with its parasitics, replaying in Verilator the inputs of a training run of the RTL around the typical model at 40 µApp: 7.19 mW from reset release to lock (175,164 `ck100` cycles) and 2.67 mW in the 5,120 cycles after lock, 0.83 pJ per bit, against 11.5 mW by vectorless propagation at 10 % input activity. Lane and logic together take 5.35 pJ per bit after lock at tt. The routed cell count misses the 6,000 aimed at, the cold slow slack is negative, and the flow took 24.7 CPU minutes against the 20 aimed at when run alone on 2 cores with the same settings (36.3 to 42.4 on 8 threads in the rehearsals of 597569c, ac8e15f and d25063c and the fresh-clone run of 2c87c28); all three stand in `signoff/pending`.

In that rehearsal `signoff/sinduo.toml` ended SIGNOFF OPEN, with 22 of its 23 rows met and the ss ramp on the pending list, and its three faults were caught. `signoff/tia.toml` ended SIGNOFF PASS with its fault caught, and `.ci/run` exited 0. The rehearsal took 33 minutes (1,995 s) on 8 cores and 173 CPU minutes by `time` over the whole of `.ci/run` (201 in the rehearsal of 64b1790, the same benches but for one repair to the link budget). A later run of `.ci/run` on a fresh clone of commit 2c87c28 with an empty HOME, in which the ff link takes its corner transfer from the ramp's deck, gave the same figures in every table here, exited 0 in 35 minutes (2,085 s) and took 186 CPU minutes. Its CPU time by bench is below. The routed logic's figures were the same as in the rehearsal of 597569c. Every process's CPU time and working folder was sampled once a second and booked to the bench of that folder, which misses processes shorter than a second. The flow runs in the flow scripts' own folder, so its figure is the CPU time of the OpenROAD and Yosys processes that the flow bench prints, plus its power replay.

| Bench | Runs | CPU minutes |
|---|---|---|
| lane | tt, ss, ff | 45.5 |
| flow | once | 41.9 (flow 37.2 on eight threads, power replay 4.7) |
| link | tt, ss, ff | 31.2 |
| trim | 3 corners × 3 temperatures | 30.4 |
| logic | once, 18 cases | 7.3 |
| tdac, tdac_step | tt, ss, ff | 4.4 |
| sampler | 30 mismatch samples | 2.8 |
| unit tests, set-up, the flow bench's own processes, TIA layout and its configuration | once | 5.0 |
| faults | pad_diode_area (8.4), prbs_checker_wrong_tap (5.5), tdac_latch_clock_swapped (3.1) | 17.0 |

The decks of the front end, the samplers and the clock path are folded, which cut the trim bench at tt from 12.5 to 11.9 CPU minutes when run alone, because under the sign-off's simulator settings a deck sets up in seconds and the analyses take the time (see the design failure notes). The lane's transient ends at 51.3 ns instead of 60 ns, and at tt it took 492 CPU s in the rehearsal of d25063c against 681 in that of fa56dab. The link's dc transfers of the trained codes, 21 points at the corner and at each of the ramp's five conditions (one deck at ff, where the corner is the ramp's training condition), took 3.9 CPU minutes over the three corners. Between runs the same benches differ by up to 40 % in CPU time with the load on the machine.

The whole run is over the 100 CPU minutes that would let it finish within the hour on a 2-core machine, and the flow is over the 20 CPU minutes aimed at. Both stand in `signoff/pending`.

The plots below come from the rehearsal of d25063c, except the logic layout, which is from that of 597569c (the same logic and flow). The front-end response is the pulse from the AC sweep at the trained codes and the AC transimpedance in dBΩ from 10 MHz at every bandwidth code at vga 1 (tt, extracted TIA), the eye is the lane's differential sampler input around each channel's sampling instant with the data thresholds at the trained codes (tt, extracted TIA), the training trace is the logic's codes against time during the tt lane's training (logic on the model), and the margin plot is the model's bathtub and Q against OMA at ss. They are drawn by `model/plots.py`, `model/plot_training.py` and `model/plot_margin.py`, and the layouts, from `build/tia/tia.gds` and the routed logic, by `layout/plot.py`.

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
