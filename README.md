# driverail

driverail is a rail-to-rail input and output, class-AB unity-gain buffer in
SKY130 for a power-management chip. It copies the reference DAC's setpoint
onto regulator feedback nodes and the housekeeping ADC input, a rated load of
20 pF in parallel with 10 kOhm to VDD/2. It works from 1.62 V to 1.98 V and
from -40 C to 125 C, and draws 235 uA from VDD at 1.8 V and the typical
corner, beside the 5 uA reference that it sinks at IBIAS.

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
| EN | input | high: on, low: power-down; CMOS levels of the VDD domain |

## Results

Every figure below comes from one run of CI on 2026-12-26: `.ci/run` on a
clean clone of commit 78a860c with an empty HOME, which runs `signoff run`
on each configuration in `signoff/`. It took 1462 s: bias.toml 6 s,
core.toml 106 s, driverail.toml 1004 s, output.toml 16 s, schematic.toml
271 s, top.toml 18 s, and the tests and build the rest. pytest passed 208
tests, with the one listed expected failure (the supply-current budget). The
column "Netlist" says what was simulated:

| Netlist | Meaning |
|---|---|
| whole IP extracted | the top cell driverail, the three blocks and the wires between them, extracted from its layout by Magic as one netlist with wire capacitance (no wire resistance) |
| BLOCK alone extracted | that block extracted, in its own configuration, with the blocks around it as schematics |
| schematic | every block as its schematic, without wire loads |

The worst corner is given, with tt beside it. The column "Model" gives the
Verilog-A model's figure at the same corner, as the model bench printed it in
the same run beside the transistors' figure. The model's DC gain at
mid-supply is the transistors' by construction, because the fit takes it
there. The model has no mismatch, supply rejection or noise, and the
function bench is not run on it, so those rows have no model figure.

| Row | Limit | Worst figure | Corner | tt | Model | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| dc_gain | 75 dB min | 78.5 dB | ff_hot | 86.0 dB | 78.5 dB (fitted) | whole IP extracted | openloop |
| ugf_near_rails | 1 MHz min | 2.04 MHz (0.3 V) | ss_hot | 2.49 MHz | 2.04 MHz | whole IP extracted | openloop |
| phase_margin | 55 deg min | 61.2 deg | ff_cold | 64.3 deg | 61.6 deg | whole IP extracted | loopgain |
| follower_error | 5 mV max | 1.18 mV | ff_hot | 0.26 mV | 1.19 mV (at 0.15 V) | whole IP extracted | follower |
| offset_sigma | 3 mV max | 2.40 mV (0.3 V) | tt, 40 samples | 2.40 mV | | whole IP extracted | offset |
| settling | 3 us max | 0.75 us | ss_cold | 0.57 us | 0.73 us | whole IP extracted | step |
| quiescent_current | 330 uA max | 234.6 uA | tt only | 234.6 uA | 234.6 uA (fitted) | whole IP extracted | supply |
| function_typical | 5 mV max | 0.23 mV | tt only | 0.23 mV | | whole IP extracted | function |
| function | 5 mV max | 1.18 mV | ff_hot | 0.23 mV | | whole IP extracted | function |
| model_agreement | 20 % max | 3.3 % | tt | 3.3 % | 148 ns against 153 ns | model against whole IP extracted | model |
| psrr (stretch) | 40 dB min | 55.7 dB | ss_hot | 58.3 dB | | whole IP extracted | psrr |
| input_noise (stretch) | 40 nV/rtHz max | 39.6 nV/rtHz | ss_hot | 32.0 nV/rtHz | | whole IP extracted | noise |

quiescent_current is the current drawn from VDD. The 5 uA reference that
enters at IBIAS is not in it: the supply bench feeds IBIAS from outside the
ammeter in VDD, as the reference's own supply would.

Against the CI run of commit c1677a2, in which the three blocks were
extracted apart and joined by the schematic top level, only offset_sigma
moved by more than a tenth of its margin, because the flat netlist draws
another mismatch sample from the same 40 seeds (`doc/design_changes.rst`).

In that run bias.toml, core.toml, driverail.toml, output.toml and top.toml
ended SIGNOFF PASS with every planted fault caught, and schematic.toml ended
SIGNOFF OPEN on one row, release_residual. That row measures the residual
charge on GP and GN when the output stage is released after power-down, and
it misses at the rail setpoints (0.67 pC at worst against 0.35 pC). Three
recorded attempts left it out of reach, and it stands in `signoff/pending`.
The wake-up excursion that it stands for is met at every corner and
setpoint.

More results are on these pages:

| Page | Contents |
|---|---|
| `doc/datasheet.md` | every row with its least, typical and largest figure, the integration notes, the area and the main curves |
| `doc/results.md` | the design's own rows, the planted faults, the power-down mode and the configurations |
| `doc/design_changes.rst` | each design step's figures before and after, with the runs |
| `doc/layout.md` | the blocks' layouts, the floorplan, the straps and the wiring between the blocks |
| `doc/model.md` | the Verilog-A model and its fit |
| `doc/measurements.md` | what each testbench writes and how it is measured, and the design inputs |
| `doc/design_review.rst` | the review findings and the tests that cover them |
| `doc/crossings.rst`, `doc/temperature_sweeps.rst`, `doc/load_capacitance.md` | runs outside CI |
| `doc/failures/` | one note a design failure, with its cause and fix |

## Layout

The IP is one macro, the top cell `driverail`, 256.08 um by 280.04 um
(71713 um2). `layout/driverail.py` places the three drawn blocks from their
own GDS and joins them by straight tracks, and Magic writes its LEF from the
GDS (`make lef`, `build/lef/driverail.lef`, CLASS BLOCK). Each of the three
blocks is drawn by a short gdstk script in `layout/`
(`driverail_bias.py`, `driverail_core.py`, `driverail_output.py`), which
share the drawing primitives of `layout/primitives.py`: the unit finger,
rows of diffusion islands with their gate and strip buses, tap strips and
rings, met3 trunks, the MIM unit and the res_high_po segment. `make layout`
writes `build/gds/BLOCK.gds` and then `build/gds/driverail.gds`, and `make
layout-plot` the picture below and the blocks' pictures in `doc/layout.md`.

![driverail macro](doc/driverail_layout.png)

Every pin is on met4 at the cell's edge. Positions are from the cell's
lower left corner.

| Port | Side | Metal | Width (um) | Position (um) |
|---|---|---|---|---|
| VDD | top | met4 | 13.4 | x 136.30 to 149.70 |
| VSS | bottom | met4 | 13.4 | x 136.30 to 149.70 |
| IBIAS | bottom | met4 | 1.0 | x 131.30 to 132.30 |
| EN | bottom | met4 | 1.0 | x 6.40 to 7.40 |
| INP | top | met4 | 1.0 | x 126.50 to 127.50 |
| INN | top | met4 | 1.0 | x 57.14 to 58.14 |
| OUT | right | met4 | 13.4 | y 189.83 to 203.23 |

## Commands

Run every bench at one corner and print what each measures (the default
corner is tt):

    make results CORNER=tt

It runs every bench even when one misses a row, then names the benches that
missed and exits non-zero. Today it does so at every locked corner but
ss_cold for the release testbench, whose row release_residual misses at the
rail setpoints and stands in `signoff/pending`. In a fresh clone with an
empty HOME, on commit 751c577, it took 600 s at tt, printed all 56 rows,
the top cell's own last, and named the release testbench alone.

Draw the three blocks and the top cell into `build/gds/`, write the macro's
LEF into `build/lef/driverail.lef`, and redraw the pictures in `doc/`:

    make layout
    make lef
    make layout-plot

Run the tests as CI does (gm/ID tables, error budget, pytest, sign-off of every
configuration in `signoff/`, then the open items):

    make check

Every target that runs Python first builds `build/venv` from
`requirements.txt` when it is missing, and runs Python from it. The Makefile
puts `build/venv/bin` first on PATH, so the post scripts and the model command
that signoff starts use the same packages. Nothing needs to be installed beyond
the tools below. CI runs `.ci/run`, which checks the tools and then calls
`make check`. `make check` prints how long each configuration's sign-off took.

The targets that run outside CI (crossings, sweeps, load capacitance, the
datasheet) are in `doc/commands.md`.

## Tools

The project needs these tools on PATH, with the SKY130 PDK under `PDK_ROOT`:

| Tool | Use |
|---|---|
| ngspice 45 | every bench and the gm/ID sweeps |
| OpenVAF | compiles the Verilog-A model for ngspice |
| signoff | the project's sign-off; its last line is the verdict |
| Magic, Netgen and KLayout | run by signoff for DRC, extraction and LVS of the drawn cells; Magic also writes the macro's LEF (`layout/lef.tcl`) |
| Python 3.11 | design inputs, block scripts, the layout scripts and tests, in `build/venv` with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest and gdstk) |
| KLayout's Python module (`$PYTHON_EXE`) | the layout pictures (`make layout-plot`) |

`signoff run signoff/driverail.toml` runs every bench at the five locked
corners, on the whole IP extracted from the top cell's layout, and holds each figure to its
row. Only a last line of SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | the circuit, one hand-written SPICE subcircuit a block |
| bench/ | plain ngspice testbenches |
| model/ | the Verilog-A model |
| layout/ | the gdstk scripts that draw driverail_bias, driverail_core, driverail_output and the top cell driverail, their shared primitives, the Magic script that writes the LEF, and the plot script |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| crossings/ | configurations for the crossing runs outside CI |
| estimates/ | the configuration of the standby leakage estimate, outside CI |
| driverail/ | Python: gm/ID tables, error budget, single-pair mismatch script, measurement code, the testbenches' post script, the model bench, the temperature sweeps, the load-capacitance sweep and the datasheet's table and plots |
| tests/ | pytest, with own inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, detailed results, layout, model, measurements, other make targets, design changes, design review table, crossings and temperature sweeps, notes on design failures, plots |
