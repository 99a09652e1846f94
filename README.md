# sinduo

sinduo is the receive slice of a short-reach IMDD optical link in SKY130 at 1.8 V. It takes photodiode current at 3.2 Gb/s NRZ and delivers a 32-bit word at 100 MHz. The front end is held to a −3 dB bandwidth of about 0.8 GHz, so the response sampled half a UI after the NRZ eye centre is close to 1 + z⁻¹. Four quarter-rate channels slice the upper and lower duobinary eyes with two StrongARM samplers each, and a DCVS XOR recovers the data that the far end has precoded. No decision is fed back. A SystemVerilog logic block trains the lane from reset (offsets, photocurrent, gain, bandwidth code, thresholds) with a monitor sampler and a PRBS checker, and tracks temperature and supply drift by dithering after lock.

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

Figures of one clean-clone CI run (`.ci/run`, which runs `signoff run` on `signoff/sinduo.toml` and `signoff/tia.toml`) of commit 80a2e5a, at 40 µApp OMA and 10 dB extinction ratio. The TIA is drawn, and every lane, trim and link bench simulates its extraction (capacitance only). Every other block is a schematic with estimated wire loads, so signoff's own tables label these rows as schematic. The lane carries 128 bits of precoded PRBS7 through pad, front end, samplers, XOR and demux on the codes that the logic found by training on the model at the same corner, so it proves no low error rate. The link figures are estimates of the model, built from block simulations at the corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors in 128 bits | 0 | 0 | 0 | 0 | lane, extracted TIA |
| smaller duobinary eye at the sampler input (mV) | 120.6 | 87.1 | 80.5 | ≥ 60 at ss | lane, extracted TIA |
| duobinary eye width (UI) | 0.87 | 0.70 | 0.85 | ≥ 0.35 at ss | lane, extracted TIA |
| energy per bit, clock buffers included (pJ) | 4.51 | 3.91 | 5.99 | ≤ 14 at tt | lane, extracted TIA |
| model eye against the lane eye (%) | 3.6 | 5.3 | 10.3 | ≤ 20 | lane, model and extracted TIA |
| codes found by the logic: idac, bw, vga, thh, thl | 60, 4, 2, 51, 52 | 58, 6, 1, 37, 38 | 67, 4, 2, 49, 49 | | logic on the model |
| AFE bandwidth after training at −40, 27, 125 °C (GHz) | 0.76, 0.76, 0.81 | 0.81, 0.81, 0.83 | 0.73, 0.80, 0.75 | 0.68 to 0.92 | trim, extracted TIA |
| TIA peaking at the worst bandwidth code (dB) | 0.09 | 0.77 | 0.00 | ≤ 1 | tia_peaking, extracted TIA |
| BER estimate at 40 µApp | < 1e-40 | 2.0e-28 | 4.9e-38 | ≤ 1e-12 at ss | link, model |
| sensitivity at 1e-12 (µApp OMA) | 17.4 | 24.9 | 19.2 | ≤ 30 (stretch) | link, model |
| errors through the −40 to 125 °C ramp, in 2,097,152 bits | 0 | 409,912 | 0 | 0 | link, model |
| sampler offset after trim, worst of 30 samples (mV) | 1.45 | | | ≤ 12 | sampler, schematic |
| threshold DAC common mode error (mV) | 12.6 | 17.5 | 6.5 | ≤ 30 | tdac, schematic |
| threshold glitch of a skewed code step (LSB) | 0.05 | 0.10 | 0.09 | ≤ 0.25 | tdac_step, schematic |
| logic bench: failed checks, cases, unknown bits after reset | 0, 15, 0 | | | 0, ≥ 4, 0 | logic, Icarus |
| routed logic: worst setup and hold slack over the slow and fast Liberty (ns) | 0.299, 0.127 | | | ≥ 0 | flow, routed layout |
| routed logic: routing and antenna violations, derate (%) | 0, 5 | | | 0, ≥ 5 | flow, routed layout |
| logic power at 100 MHz (mW) and per bit (pJ) | 22.6, 7.07 | | | | flow, routed layout, vectorless |

The TIA occupies 97.5 µm by 42.7 µm (4,185 µm²) and passes DRC in the kit's KLayout deck and Magic's full rules and LVS against its schematic. The extraction lowers its lowest bandwidth code by 15 to 18 %, moves its highest by −8 to +4 %, and raises the peaking at ss from 0.01 to 0.77 dB. On the whole lane, the first run with the extraction (commit 9d2e406) moved the eye at ss from 113.7 to 87.3 mV and at tt from 132.8 to 120.1 mV, and left ff at 79 mV. The datasheet gives these figures for both netlists and says what moved. The BER estimate assumes the .noise figure at the corner plus 1 mV rms of sampler noise and 2 ps rms of random jitter, and is printed at a floor of 1e-40. The ramp fails at ss, where the logic trains at −40 °C on bw 2 and nothing revisits that code as the front end slows by half toward 125 °C. That row stays in `signoff/pending` with its three attempts, and so do the misses found outside CI: the crossed corners, and the lane at 80 µApp, where the codes trained on the model gave bit errors at tt and ff. The lane is specified from 10 to 60 µApp OMA, where it ran without error at every corner.

The logic goes through the stock OpenROAD flow on the sky130hd cells (`flow/flow.tcl`). It has 12,139 standard cells with 109,864 µm² of cell area in a 243,452 µm² core, and it meets setup and hold at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty with a 5 % derate and no routing or antenna violation. Its input constraints come from the demux bench at ss and ff. At tt and 100 MHz it draws 22.6 mW (vectorless, every input toggling in 10 % of cycles), 7.07 pJ per bit, against the lane's 4.51 pJ per bit, so lane and logic together take 11.6 pJ per bit.

In that run `signoff/sinduo.toml` ended SIGNOFF OPEN, with 21 of its 22 rows met and the ss ramp the one open row, and its three faults caught, and `signoff/tia.toml` ended SIGNOFF PASS with its fault caught. The run took 51 minutes (3,056 s, with 435 s of fault reruns) on 8 cores and 238 CPU minutes in all. Its CPU time by bench is below, in CPU minutes. The lane, trim and link figures are the CPU seconds that their ngspice runs and their own training in Icarus logged, the logic figure is the sum over its cases, and the flow figure is the CPU time of its OpenROAD and Yosys processes. The block decks and the faults log no CPU time, so their figures come from separate runs of the same decks in an earlier release, whose blocks are unchanged. The flow runs on four threads and is now the longest bench, so the run is well over the 30 minutes that CI aims at.

| Bench | Runs | CPU minutes |
|---|---|---|
| lane | tt, ss, ff | 50.6 (ngspice 15.6, 14.3, 19.4, training 1.3) |
| trim | 3 corners × 3 temperatures | 34.6 (ngspice 32.2, training 2.4) |
| link | tt, ss, ff | 30.8 |
| logic | once | 5.3 |
| flow | once | 93.4 (32 minutes on four threads) |
| tdac, tdac_step | tt, ss, ff | 3.4 |
| sampler | 30 mismatch samples | 2.7 |
| tia_peaking, DRC, LVS, extraction | tt, ss, ff | under 1 |
| faults | ber at ss, logic, tdac_glitch at three corners, and the TIA layout (5 s) | 11.7 |

The plots below come from the same CI run. The front-end response is the pulse from the AC sweep and the AC transimpedance at every bandwidth code (tt, extracted TIA), the eye is the lane's differential sampler input around each channel's sampling instant (tt, extracted TIA), the training trace is the logic's codes against time during the tt lane's training (logic on the model), and the margin plot is the model's bathtub and Q against OMA at ss. They are drawn by `model/plots.py`, `model/plot_training.py` and `model/plot_margin.py`, and the layouts, from `build/tia/tia.gds` and the routed logic of the same run, by `layout/plot.py`.

![Front end response](doc/frontend_response.png)

![Typical lane eye](doc/lane_eye.png)

![Training trace](doc/training_trace.png)

![Margin at ss](doc/margin_ss.png)

![TIA layout](doc/tia_layout.png)

![Routed logic](doc/logic_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the configurations in `signoff/` against the specification's limits, which are copied unchanged into `signoff/sinduo.limits.toml`. `signoff/tia.toml` holds the drawn TIA alone, with DRC, LVS, its extraction and its peaking row. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which every CI run prints.

## Use

Two commands set up and check the whole design. They need ngspice, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, Tcl, `signoff` and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make setup` | makes `build/venv` with the packages of `requirements.txt` (cocotb among them) |
| `make test` | runs the unit tests, draws the TIA, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make lane` runs the typical-corner lane alone: block measurements, the link model, training by the logic in Icarus around the model, and the whole transistor lane on the codes that the logic found. `make gds` draws the TIA with Magic into `build/tia/tia.gds`, and `make layout` also writes its extracted netlist to `build/extracted/tia.spice`. `make logic` runs the logic bench alone and `make flow` takes the logic through the OpenROAD flow (`flow/flow.tcl`). `make benches` runs the block testbenches at tt (of these, rows use only `tdac` and `tdac_step`), and `make cases` regenerates the typical parameter set in `tests/cases/typical.json` from the `params` bench at tt. `make plots` redraws the front-end and eye plots in `doc/` from the last `make lane` run, the TIA layout plot from its GDS and the logic layout plot from the last `make flow` run, and `model/plot_training.py` and `model/plot_margin.py` draw the training trace and the margin plot from a training result and a link run.

The tools are ngspice 45, Icarus Verilog 13, Magic 8.3, OpenROAD and Yosys as installed with OpenROAD-flow-scripts, Python 3 with the packages in `requirements.txt`, KLayout's Python module for the layout plot, and the SKY130 PDK. `.ci/run` installs make, Icarus, Tcl and the Python venv module where they are missing and calls `make test`.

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
