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

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the configurations in `signoff/` against the specification's limits, which are copied unchanged into `signoff/sinduo.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which every CI run prints.

## Use

Two commands do all the set-up. Each makes `build/venv` with the packages of `requirements.txt` first (cocotb among them) and needs ngspice, Icarus Verilog and `signoff` on the path.

| Command | What it does |
|---|---|
| `make lane` | runs the typical-corner lane: block measurements, the link model, training by the logic in Icarus around the model, and the whole transistor lane on the codes that the logic found |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make logic` runs the logic bench alone, `make benches` the block testbenches at tt (no row uses them except `tdac_step`, `tdac` and `sampler`), and `make cases` regenerates the typical parameter set in `tests/cases/typical.json` from the `params` bench at tt. `make plots` redraws the front-end and eye plots in `doc/` from the last `make lane` run, and `model/plot_training.py` and `model/plot_margin.py` draw the training trace and the margin plot from a training result and a link run.

The tools are ngspice 45, Icarus Verilog 13, Python 3 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs make, Icarus and the Python venv module where they are missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and `lane.spice` with `rx_afe` and `rx_lane` |
| `benches/` | ngspice testbenches of single blocks |
| `rtl/` | the training logic, one module a file, top `sinduo_logic` |
| `tb/` | the cocotb logic bench around the behavioural lane |
| `model/` | the lane, link and trim script (`receiver.py`), the characterisation, the behavioural lane, the link budget and ramp, the measurements and plots |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | unit tests, with `cases/` for inputs written here and `faults/` for the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
