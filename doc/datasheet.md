# driverail datasheet

driverail is a unity-gain buffer with rail-to-rail input and output in SKY130.
It copies a reference DAC's setpoint, anywhere between VSS and VDD, onto
regulator feedback nodes and the housekeeping ADC input of a power-management
chip. Complementary input pairs fold into a summing stage whose loads are
wide-swing cascode mirrors. The summing stage drives a class-AB output pair
whose quiescent current is set by a floating translinear loop, and two Miller
capacitors with nulling resistors compensate the loop.

The IP contains three blocks. driverail_bias turns the 5 uA reference into the
cascode bias voltages, driverail_core holds the input pairs and the summing
stage and is the drawn part, and driverail_output holds the class-AB control,
the output pair and the compensation. Offset is not trimmed, and the buffer
has no power-down pin.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | 0 V, also the substrate |
| IBIAS | input | 5 uA reference current, sunk by the IP |
| INP | input | setpoint, anywhere from VSS to VDD |
| INN | input | feedback sense, tied to OUT at the load for unity gain |
| OUT | output | drives the rated load |

The subcircuit is `driverail` in `ip/driverail.spice`, with its ports in the
order VDD VSS IBIAS INP INN OUT.

## Operating conditions

| Condition | Value |
|---|---|
| Supply (VDD) | 1.62 V to 1.98 V |
| Temperature | -40 C to 125 C |
| Rated load | 20 pF in parallel with 10 kOhm to VDD/2 |
| Reference current into IBIAS | 5 uA |
| Input range | VSS to VDD, with the follower error specified from 0.15 V to VDD - 0.15 V |
| Setpoint source resistance | 2 kOhm, as characterized |

## Biasing and loading

You must feed IBIAS from a current source referred to VDD (for example the
output of a PMOS mirror) that delivers 5 uA into the pin. Every current inside
the IP is a ratio of that reference, so the quiescent current and the
bandwidth scale with it. The testbenches model the source as 5 uA with
10 MOhm and 1 pF in parallel. Inside the IP a gate filter of a poly resistor
and a MIM capacitor keeps the reference's noise off the tails and current
sources.

Tie INN to OUT at the load, not at the buffer, so that the drop along the
output route is inside the loop. INN is a separate port for that reason, and
because it lets a testbench break the loop there.

The buffer is stable and meets every row with the rated load of 20 pF in
parallel with 10 kOhm to VDD/2. Other loads were not simulated.

The supply current at the typical corner is the quiescent_current row of the
key-parameter table. It is the current from VDD alone, and the 5 uA reference
that enters at IBIAS comes on top of it. The output pair's quiescent current
moves with common mode, as the output current plot shows.

## Key parameters

The key-parameter table is [datasheet_table.md](datasheet_table.md), written by
`driverail/datasheet.py`. Its first line names the runs that made it. The
committed table and plots come from the CI run of commit a120c95 on
2026-12-25 (`.ci/run` on a clean clone with an empty HOME, in which every
configuration ended SIGNOFF PASS), read by `make datasheet` with RUN,
RUN_SCHEMATIC and RUN_CORE pointing at that clone's `build/signoff/` folders.

At a glance, from that run (least figure over the five corners where the row
has a minimum, largest where it has a maximum):

| Parameter | Figure | Corner | Limit | Netlist |
|---|---|---|---|---|
| Open-loop DC gain at mid-supply | 81.0 dB | ff_hot | 75 dB min | extracted |
| Unity-gain frequency at 0.3 V and VDD - 0.3 V | 1.87 MHz | ss_hot, 0.3 V | 1 MHz min | extracted |
| Phase margin at mid-supply | 63.7 deg | ff_cold | 55 deg min | extracted |
| Follower error, 0.15 V to VDD - 0.15 V | 1.07 mV | ff_hot | 5 mV max | extracted |
| Input offset sigma, 40 samples | 1.68 mV | tt, 0.3 V | 3 mV max | extracted |
| Settling of a 0.4 V to 1.4 V step to 1 mV | 0.75 us | ss_cold | 3 us max | extracted |
| Supply current | 208.0 uA | tt | 330 uA max | extracted |
| Supply rejection at 10 kHz | 55.8 dB | ss_hot | 40 dB min (stretch) | extracted |
| Input noise at 100 kHz | 38.3 nV/rtHz | ss_hot | 40 nV/rtHz max (stretch) | extracted |
| Model against transistors, 20 mV step settling | 7.3 % | tt | 20 % max | model against extracted | You can
regenerate it, with the plots below, after the sign-off runs:

    signoff run signoff/driverail.toml
    signoff run signoff/schematic.toml
    signoff run signoff/core.toml
    make datasheet

`make datasheet` reads each run's `spec/values.csv` and the waveforms that the
testbenches write into their run folders. It gives every row of the three
configurations with its least figure, its figure at tt and its largest figure
over the five corners, the limit and a verdict. Each figure is tagged by the
netlist that made it:

| Tag | Netlist |
|---|---|
| extracted | driverail_core extracted from its layout (Magic, wire capacitance only), with driverail_bias and driverail_output as schematics. The rows of `signoff/driverail.toml` and `signoff/core.toml` |
| schematic | every block as its schematic. The rows of `signoff/schematic.toml`, which probe devices inside the blocks |
| model | the Verilog-A model alone. The model bench's own rows, model_phase_margin and model_ugf |
| model against extracted | the Verilog-A model and the extracted netlist, run side by side by the model bench at the same corner. The rows model_agreement, model_step_settling, model_ugf_low, model_ugf_high, model_dc_gain, model_follower_low and model_follower_high |

The rows, their limits and the corners are locked in the specification's
sign-off limits. The corners are tt at 1.8 V and 27 C, ss at 1.62 V at -40 C
and at 125 C with high resistors and capacitors, and ff at 1.98 V at -40 C and
at 125 C with low ones.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| driverail_core | 12095 | drawn, 79.96 um by 151.26 um |
| driverail_bias | 3493 (estimate) | 2.77 x 1224 um2 of devices + 100 um2 of MIM |
| driverail_output | 6319 (estimate) | 2.77 x 818 um2 of devices + 4050 um2 of MIM |
| driverail | 21907 (estimate) | sum of the three |

The core's area is driverail_core.area_um2 as printed by
`signoff run signoff/core.toml`, and agrees with the bounding box of
`build/gds/driverail_core.gds` as drawn by `make layout`. The bias and output
blocks are not drawn yet, so their areas are estimates, printed by
`python3 -m driverail.datasheet --area`. Each transistor's active area (W x L
plus the source and drain areas of its netlist) and each resistor's body area
are scaled by the drawn core's ratio of layout area to device area (12095 um2
over 4362 um2, or 2.77). The MIM capacitors are added at their plate area
without overhead. Most of the output block is its two 45 um by 45 um Miller
capacitors.

## Plots

The plots are written by `make datasheet` from the same runs as the table.
The near-rail loop gains and the open-loop sweep of common mode come from extra
runs at tt, whose commands are listed at the end of the table.

![Loop gain](loop_gain.png)

The loop gain of the follower, broken at INN, at tt with the common mode at
0.3 V, VDD/2 and VDD - 0.3 V. The vertical bars mark the phase margin at each
unity-gain crossing, and the dashed line marks the specification's 55 deg.
The sign-off row judges the mid-supply curve at every corner.

![Open-loop gain against common mode](openloop_common_mode.png)

The open-loop DC gain and unity-gain frequency at tt against common mode, from
0.15 V to 1.65 V in steps of 0.15 V. Both fall near each rail. The rows hold
the gain at mid-supply and the unity-gain frequency at 0.3 V and
VDD - 0.3 V.

![Output quiescent current](output_current.png)

The current of the output PMOS against common mode from 0.15 V to
VDD - 0.15 V, at each corner. The load returns to the setpoint in this
testbench, so only the class-AB current flows. The legend gives its least
and largest value as a share of the mid-supply value, which the design holds
between 0.5 and 2.

![Step response](step_response.png)

The follower's response to a 0.4 V to 1.4 V step and back at each corner, and
below it the rising edge's distance from its final value, with the 1 mV band
and the 3 us limit.

## Behavioural model

`model/driverail.va` is the buffer's Verilog-A model, for system simulations
where the transistors would take too long. Compile it with `make model` and
load `build/model/driverail.osdi` in ngspice (`osdi` in `.spiceinit`). The
module `driverail_model` has the ports VDD VSS IBIAS INP INN OUT. Its
parameters for a corner are written by the model bench into `model.params` in
its run folder, for example
`build/signoff/driverail/spec/model/tt/model.params` after a sign-off run.

| Parameter | Meaning |
|---|---|
| gmn, vn, wn | N pair transconductance, and the common mode and width of its turn-on |
| gmp, vp, wp | P pair transconductance, and the distance below VDD and width of its turn-off |
| vos, dvosp, dvosn | offset with both pairs on, and its shift where the P or the N pair works alone |
| a0 | DC gain at mid-supply |
| cc | internal compensation capacitance, which scales gm and the slew current alike |
| fp2, fp3 | the poles beyond the first, fitted as a coincident pair |
| slew_rate | slew rate, from the 20 % to 80 % slope of the 0.4 V to 1.4 V step |
| vlow, klow, ilow, vhigh, khigh, ihigh | the output swing walls near VSS and VDD |
| rbias | load that IBIAS sees |

The model was held to the transistors, with the core extracted, at every
corner of the CI run named above. Its 20 mV step settles within 7.3 % of the
transistors' time, its 0.4 V to 1.4 V step within 11.4 %, its unity-gain
frequency near each rail within 0.03 %, its DC gain within 0.001 dB and its
follower error at 0.15 V and VDD - 0.15 V within 0.032 mV. Its own phase
margin is 64.2 deg at ff_cold, against 63.7 deg for the transistors. The
model does not carry mismatch, supply current, supply rejection, noise or
behaviour outside the operating conditions, and its settling after a large
step does not show the transistors' ringing of a few millivolts.

## Temperature sweeps

![Temperature sweeps](temperature_sweeps.png)

The buffer was run at the typical process from -40 C to 125 C in steps of
15 C, at 1.62 V and at 1.98 V, with the core extracted. The table, the command
that made it and the date are in `doc/temperature_sweeps.rst`, which
`make sweeps` regenerates outside CI. The figures below come from one run of
`make sweeps` on 2026-12-25 on the circuit of commit 5a937a8, which is the
circuit signed off here, with the testbenches as they were before their
figures moved to the post script (settling was then timed from the start of
each 10 ns edge, 5 ns longer than now). The run took 11.5 minutes with two
simulations at a time. Every figure met its limit.

| Figure | Least | Largest | Limit |
|---|---|---|---|
| DC gain at mid-supply | 83.4 dB (125 C, 1.62 V) | 89.1 dB (-40 C, 1.98 V) | 75 dB min |
| Unity-gain frequency at 0.3 V | 2.07 MHz (80 C, 1.62 V) | 2.47 MHz (-40 C, 1.98 V) | 1 MHz min |
| Unity-gain frequency at VDD - 0.3 V | 3.34 MHz (-40 C, 1.98 V) | 4.44 MHz (5 C, 1.98 V) | 1 MHz min |
| Phase margin at mid-supply | 64.3 deg (-10 C, 1.62 V) | 69.7 deg (-25 C, 1.98 V) | 55 deg min |
| Follower error | 0.09 mV (-40 C, 1.62 V) | 0.95 mV (125 C, 1.98 V) | 5 mV max |
| Settling, 0.4 V to 1.4 V | 0.52 us (125 C, 1.62 V) | 0.61 us (-10 C, 1.98 V) | 3 us max |
| Supply current | 195.0 uA (-40 C, 1.62 V) | 218.4 uA (125 C, 1.98 V) | 330 uA max, at tt only |
| Output current ratio | 0.785 (125 C, 1.62 V) | 1.015 (-40 C, 1.98 V) | 0.5 to 2 |

The specification sets the supply current row at the typical corner alone, so
the swept figures are shown against the same limit for reference. The follower
error grows with temperature and the DC gain falls, as expected. Note that at
1.98 V the loop's unity-gain crossing at mid-supply drops to 3.73 MHz at
-25 C, against 4.69 MHz at -40 C and 4.21 MHz at -10 C, which raises the phase
margin there to 69.7 deg. The unity-gain frequency near VDD also moves
unevenly below 5 C at 1.98 V. The cause has not been looked into.
