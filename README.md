# sinduo

sinduo is the receive slice of a short-reach IMDD optical link in SKY130 at 1.8 V. It takes photodiode current at 3.2 Gb/s NRZ and delivers 16 bits at 200 MHz to the logic that builds the 32-bit word at 100 MHz. The front end is held to a −3 dB bandwidth of about 0.8 GHz, so the response sampled half a UI after the NRZ eye centre is close to 1 + z⁻¹. Four quarter-rate channels slice the upper and lower duobinary eyes with two StrongARM samplers each, and a DCVS XOR recovers the data that the far end has precoded. No decision is fed back.

```
 far end (bench)                      rx_lane (transistors)
 precoded PRBS7 -> photocurrent --+     +-----+   +-----+   +-----+   +-----+       +----------+   +-----+   +-------+
 40 uApp OMA, 10 dB ER            |     |     |   |     |   |     |   |     |  afe  | samplers |-->| xor |-->| demux |--> d[15:0]
 100 ps edges                 120 fF PD | pad |-->| tia |-->| s2d |-->| vga |--+--->|  high,   |   |     |   |  1:4  |    ck200, ck100
                                  |     | ESD |   |     |   |     |   |     |  |    |  low     |   +-----+   | TSPC  |
                              250 pH    +-----+   +-----+   +-----+   +-----+  |    +----------+  x4 channels +-------+
                                           ^ idac     ^ bw code  ^ gain code |    +----------+
                                                                            +--->| monitor  |--> mon[3:0]
                     tdac high, tdac low, tdac monitor --> sampler thresholds     +----------+
 bench clocks ck0 ck90 ck180 ck270 (800 MHz, 100 ohm) --> clkbuf x4 --> samplers, demux slices, div
```

## Results

Figures of the lane bench in `signoff run signoff/sinduo.toml`, with every block a schematic with estimated wire loads, at 40 µApp OMA. Each lane run compares 128 bits of precoded PRBS7 carried through pad, front end, samplers, XOR and demux, so it proves no low error rate. The model figures come from the link model that the lane script fits at the same corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | lane, schematic |
| bits compared | 128 | 128 | 128 | ≥ 127 | lane, schematic |
| smaller duobinary eye at the sampler input (mV) | 67.6 | 117.0 | 62.0 | ≥ 60 at ss | lane, schematic |
| duobinary eye width (UI) | 0.82 | 0.80 | 0.71 | ≥ 0.35 at ss | lane, schematic |
| energy per bit, clock buffers included (pJ) | 4.50 | 3.90 | 6.00 | ≤ 14 at tt | lane, schematic |
| model eye against the lane eye (%) | 16.4 | 15.8 | 41.6 | ≤ 20 | lane, model and schematic |
| front end −3 dB bandwidth at the chosen code (GHz) | 0.85 | 0.84 | 0.88 | 0.68 to 0.92 after trim | lane, schematic (AC) |
| threshold DAC common mode error (mV) | 13.4 | 17.9 | 7.9 | ≤ 30 | tdac, schematic |

The model eye misses the lane eye by more than 20 % at ff, so that row stays on the pending list. The lane script chooses the codes (idac, bandwidth, gain, thresholds) and places the bench clock edges from its own measurements and link model, standing in for the training logic, which is not built yet. Everything not built or not met is listed in `signoff/pending`, which every CI run prints.

![Front end response](doc/frontend_response.png)

![Typical lane eye](doc/lane_eye.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the configurations in `signoff/` against the specification's limits, which are copied unchanged into `signoff/sinduo.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | runs the typical-corner lane (block measurements, link model, code choice and the whole transistor lane) and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make benches` runs the block testbenches at tt (TIA AC at every code, front end AC, threshold DACs and their code step, sampler, demux from each divider state, clock path). No row uses them, so `signoff run` leaves them out. `make plots` redraws the two plots in `doc/` from the last `make lane` run.

The tools are ngspice 45, Python 3 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages into `build/venv` and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file, and `lane.spice` with `rx_afe` and `rx_lane` |
| `benches/` | ngspice testbenches of single blocks |
| `model/` | the lane script, the link model and the measurements |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | unit tests, with `cases/` for inputs written here |
| `doc/` | datasheet, design review, design failures and plots |
