# driverail

driverail is a rail-to-rail input and output, class-AB unity-gain buffer in
SKY130 for a power-management chip. It copies the reference DAC's setpoint
onto regulator feedback nodes and the housekeeping ADC input, a rated load of
20 pF in parallel with 10 kOhm to VDD/2. It works from 1.62 V to 1.98 V and
from -40 C to 125 C, and draws about 206 uA at 1.8 V.

Complementary input pairs fold into a summing stage whose loads are
wide-swing cascode mirrors. The summing stage drives a common-source output
pair, and a floating translinear loop sets the output pair's quiescent
current. Two Miller capacitors, each with a nulling resistor, compensate the
loop.

```
                  NBIAS NCASC PBIAS PCASC
 IBIAS --> [ driverail_bias ]-----+----------------------+
                                  |                      |
 INP --+--> [ N pair ]--ND1,ND2-->[ folded  ]---GP--->[ driverail_output ]--> OUT
 INN --+--> [ P pair ]--PD1,PD2-->[ cascode ]---GN--->[ class-AB control ]
           (driverail_input)      [ summing ]--SP,SN->[ MOP, MON, CMP, CMN]
       \______________ driverail_core ______________/
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | 0 V, also the substrate |
| IBIAS | input | 5 uA sunk into the IP from an external reference |
| INP | input | setpoint, anywhere from VSS to VDD |
| INN | input | feedback sense, tied to OUT at the load for unity gain |
| OUT | output | drives the rated load |

## Results

Every figure below is on the schematic with estimated wire loads (nothing is
drawn or extracted yet). Each was made on 2026-12-25 by
`signoff sim signoff/driverail.toml BENCH --corner CORNER`, one bench at one
corner, on the circuit in `ip/` as committed. The worst corner is given, with
tt beside it.

| Row | Limit | Worst figure | Corner | tt | Bench |
|---|---|---|---|---|---|
| dc_gain | 75 dB min | 81.3 dB | ff_hot | 89.2 dB | openloop |
| ugf_near_rails | 1 MHz min | 1.88 MHz (0.3 V) | ss_hot | 2.30 MHz | openloop |
| phase_margin | 55 deg min | 64.9 deg | ff_cold, ff_hot | 67.6 deg | loopgain |
| follower_error | 5 mV max | 0.26 mV | ff_hot | 0.05 mV | follower |
| offset_sigma | 3 mV max | 1.77 mV (0.3 V) | tt, 40 samples | 1.77 mV | offset |
| settling | 3 us max | 0.74 us | ss_cold | 0.48 us | step |
| quiescent_current | 330 uA max | 205.7 uA | tt only | 205.7 uA | supply |
| function_typical | 5 mV max | 0.05 mV | tt only | 0.05 mV | function |
| function | 5 mV max | 0.26 mV | ff_hot | 0.05 mV | function |
| model_agreement | 20 % max | not built | | | model |
| psrr (stretch) | 40 dB min | 56.3 dB | ss_hot | 59.2 dB | psrr |
| input_noise (stretch) | 40 nV/rtHz max | 36.1 nV/rtHz | ss_hot | 28.3 nV/rtHz | noise |

The function bench ramps VDD from 0 V in 10 us and then steps the setpoint
through VDD/2, 0.15 V, VDD - 0.15 V, 0.4 V and 1.4 V, so every run of it also
shows power-up. The design's own rows (cascode margins, stack sources, class-AB
saturation, P pair headroom near VSS, output current against common mode,
pair gm over the input range, lone P pair mismatch and the open-loop bench's
self-check) are listed in `signoff/driverail.toml`.
What is not met or not built yet is listed in `signoff/pending`.

## Commands

Run every bench at one corner and print what each measures (the default
corner is tt):

    make results CORNER=tt

Run the tests as CI does (gm/ID tables, error budget, pytest, sign-off of every
configuration in `signoff/`, then the open items):

    make check

CI runs `.ci/run`, which installs the Python packages into `build/venv` and
then calls `make check`.

## Tools

The project needs these tools on PATH, with the SKY130 PDK under `PDK_ROOT`:

| Tool | Use |
|---|---|
| ngspice 45 | every bench and the gm/ID sweeps |
| signoff | the project's sign-off; its last line is the verdict |
| Python 3.11 with numpy, scipy, matplotlib and pytest | design inputs, block scripts and tests |

`signoff run signoff/driverail.toml` runs every bench at the five locked
corners and holds each figure to its row. Only a last line of SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Design inputs

`make gmid` sweeps the kit's devices in ngspice and writes gm/ID tables under
`build/gmid/` and the plot `doc/gmid.png`. Pass another corner and temperature
with `python3 -m driverail.gmid --corner ss --temp -40`. `make budget` prints
the follower error split, the random-offset split near each rail and the
supply-current budget.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the circuit, one hand-written SPICE subcircuit a block |
| bench/ | plain ngspice testbenches |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| driverail/ | Python: gm/ID tables, error budget, single-pair mismatch script |
| tests/ | pytest, with own inputs in tests/cases |
| doc/ | design review table, notes on design failures, plots |
