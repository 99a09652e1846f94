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

Figures from the transistor lane at the typical corner (tt, 1.80 V, 27 °C) with every block as a schematic, 40 µApp OMA, run by `make lane`. The whole-CI run of every corner prints the same table for ss and ff, and its verdict is the one that counts.

| Figure | Value | Limit | Source |
|---|---|---|---|
| bit errors, precoded PRBS7 | RESULT_ERRORS | 0 | lane, schematic |
| bits compared | RESULT_BITS | ≥ 127 | lane, schematic |
| smaller duobinary eye at the sampler input | RESULT_EYE mV | ≥ 60 mV at ss | lane, schematic |
| duobinary eye width | RESULT_WIDTH UI | ≥ 0.35 UI at ss | lane, schematic |
| energy per bit, clock buffers included | RESULT_ENERGY pJ | ≤ 14 pJ | lane, schematic |
| link model against transistors, eye height | RESULT_MODEL % | ≤ 20 % | lane, model and schematic |
| front end bandwidth at the chosen code | RESULT_BW GHz | 0.68 to 0.92 GHz | lane, schematic (AC) |
| threshold DAC common mode error | RESULT_TDAC mV | ≤ 30 mV | tdac, schematic |

The lane script chooses the codes (idac, bandwidth, gain, thresholds) from its own link model, standing in for the training logic, which is not built yet. The list of what is not built or not met is `signoff/pending`, printed by every CI run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It judges the configurations in `signoff/` against the specification's limits, which are copied unchanged into `signoff/sinduo.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | runs the typical-corner lane (block measurements, link model, code choice and the whole transistor lane) and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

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
