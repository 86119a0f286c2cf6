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
stage, and driverail_output holds the class-AB control, the output pair and
the compensation. Each block is drawn and checked alone, and the top cell
`driverail` places the three and joins them into one macro of 256.08 um by
280.04 um. Offset is not trimmed. A power-down pin (EN) turns every current
off and leaves OUT at high impedance.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | 0 V, also the substrate |
| IBIAS | input | 5 uA reference current, sunk by the IP |
| INP | input | setpoint, anywhere from VSS to VDD |
| INN | input | feedback sense, tied to OUT at the load for unity gain |
| OUT | output | drives the rated load |
| EN | input | high: on, low: power-down, CMOS levels of VDD |

The subcircuit is `driverail` in `ip/driverail.spice`, with its ports in the
order VDD VSS IBIAS INP INN OUT EN.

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

The supply current at the typical corner is the quiescent_current row of the
key-parameter table. It is the current from VDD alone, and the 5 uA reference
that enters at IBIAS comes on top of it. The output pair's quiescent current
moves with common mode, as the output current plot shows.

The buffer is stable and meets every row with the rated load of 20 pF in
parallel with 10 kOhm to VDD/2. The phase margin falls as the load
capacitance grows, and a little faster without the 10 kOhm.
[load_capacitance.md](load_capacitance.md) gives it from 5 pF to 200 pF at
tt and at ff_cold, the corner of least margin, with the largest capacitance
that still leaves the specification's 55 deg. Keep the load on OUT below that
figure. The table and its plot are written by `make loadcap`, outside CI, and
name the run that made them.

![Phase margin against load capacitance](load_capacitance.png)

## Integration

The macro is delivered in four views. Each is built from the sources by the
command beside it, and none of the built files is committed.

| View | File | Built by |
|---|---|---|
| SPICE | `ip/driverail.spice`, which includes the three block files | hand-written, nothing to build |
| Verilog-A | `model/driverail.va`, compiled to `build/model/driverail.osdi` for ngspice | `make model` |
| GDS | `build/gds/driverail.gds`, the top cell with the three blocks under it | `make layout` |
| LEF | `build/lef/driverail.lef`, CLASS BLOCK, written by Magic from the GDS | `make lef` |

Every pin is a met4 shape on the edge of the 256.08 um by 280.04 um outline,
with the origin at the lower left corner.

| Port | Side | Metal | Width (um) | Position (um) |
|---|---|---|---|---|
| VDD | top | met4 | 13.4 | x 136.30 to 149.70 |
| VSS | bottom | met4 | 13.4 | x 136.30 to 149.70 |
| IBIAS | bottom | met4 | 1.0 | x 131.30 to 132.30 |
| EN | bottom | met4 | 1.0 | x 6.40 to 7.40 |
| INP | top | met4 | 1.0 | x 126.50 to 127.50 |
| INN | top | met4 | 1.0 | x 57.14 to 58.14 |
| OUT | right | met4 | 13.4 | y 189.83 to 203.23 |

VDD, VSS and OUT are 13.4 um wide because they carry the short-circuit
current (the section Output drive and short circuit). Route them at that
width, or at the width that your current-density rule gives for 20 mA, up to
the pin. Inside the macro VDD and VSS run in met5 spines from their pins to
the output stage, with at least 189 via3 and 37 via4 on each path.

The macro needs the following from the chip:

* A 5 uA reference sunk at IBIAS from a source referred to VDD (the section
  Biasing and loading). IBIAS may stay fed in power-down, where the IP draws
  at most the standby_ibias row from it.
* A supply of 1.62 V to 1.98 V on VDD, with VSS as the substrate. The macro
  has no decoupling of its own beyond its devices and wiring.
* EN from logic of the VDD domain, at CMOS levels. The EN filter rejects
  pulses of 100 ns (the section Power-down), so EN needs no synchronizer.
* INN tied to OUT at the load.

Keep chip wiring off the macro. The lanes of the high-impedance nets (GP,
GN, SP, SN and the bias lines NBIAS, PBIAS, NCASC and PCASC) run in met2 to
met4 inside it, and no VDD strap or OUT wire runs beside a bias line. The
macro's VSS spine in met5 covers the channel between the blocks. The LEF obstructs li1 to
met4 over nearly the whole outline, but Magic obstructs met5 only over the
extent of the macro's own met5, from x = 59.54 um to 149.70 um. Over the
rest of the outline, a chip met5 wire would pass over the bias block's
cascode bias lines on the left or over the Miller capacitors on the right,
so place a met5 routing blockage over the whole outline as well.

## Output drive and short circuit

The output pair has no current limit. If OUT is shorted to VSS while the
setpoint is above it, the loop turns the output PMOS fully on, and if OUT is
shorted to VDD, the output NMOS. The current is then set only by that device
at its corner. The short_circuit rows of
the key-parameter table give it at every corner, with OUT held at VSS while
the setpoint asks for VDD (sourced) and OUT held at VDD while the setpoint
asks for VSS (sunk). The largest of them, at ff_cold, is the current that
the OUT route and the VDD and VSS routes to the buffer must carry. The rows
hold it under 20 mA, the current that the output block's straps are drawn
for: OUT in met4 and VDD and VSS in met3, 13.4 um wide at 1.5 mA/um. The
drain and source stubs inside the output rows are drawn for the quiescent
and load currents, and a lasting short loads them past the kit's current
density (about 5 mA in one of XMON's drain strips at the largest sunk
current, against 0.8 mA for its 0.29 um met1 stub at the technology LEF's
2.8 mA/um for 90 C). The IP does not protect itself against a lasting
short, so the chip must clear it.

The slew rate is the slope of the 0.4 V to 1.4 V follower step between 20 %
and 80 % of each edge, with the rated load. The table's slew_rate row gives
the lesser of the two edges, and its section By corner gives the rising and
falling edge at each corner.

## Power-down

EN is a CMOS input of the VDD domain, driven by the chip's logic. Drive it
high to run the buffer and low to power it down. EN has no default, so it
must never be left floating. In power-down the bias lines and every gate of
the core and output stage are clamped to their off rails, the output pair is
off and OUT is left at high impedance, where the load holds it. The IBIAS
path is opened by a series switch, so the chip's reference can stay on, and
the pin then sinks at most the standby_ibias row's limit.

| Figure | Row | Condition |
|---|---|---|
| Standby current from VDD | standby_current, standby_current_typical | EN low, reference fed |
| Current into IBIAS | standby_ibias | EN low, reference fed |
| Output leakage | output_leakage | EN low, OUT forced to VSS and to VDD, no load |
| Wake-up time | wake_time | EN's rising 50 % point until OUT stays within 1 mV of its final value, setpoint at 0.15 V, VDD/2 and VDD - 0.15 V |
| Wake-up excursion | wake_excursion | how far OUT goes beyond its power-down value and the setpoint while waking |
| Power-up excursion | powerup_excursion | abs(OUT - VDD/2) while VDD ramps from 0 V with EN low |
| Shutdown time | shutdown_time | EN's falling 50 % point until the current from VDD stays under 10 uA, setpoint at VDD/2. It is longer with the setpoint near VDD, where the output PMOS is sourcing the load when EN falls: at VDD - 0.15 V it is 0.80 us at ss_hot, the longest of the five corners, and 0.43 us at ff_cold, the shortest (`signoff sim signoff/driverail.toml powerdown --corner CORNER --at vset=vdd-0.15`, one corner a run, on commit 7adf440, whole IP extracted) |

The figures are in the key-parameter table, and each corner's worst is in its
section By corner. Standby current and output leakage are set by the lvt
output and class-AB devices, so they grow steeply with temperature and are
largest at ff_hot. The temperature sweeps give the standby current and the
wake-up time at VDD/2 from -40 C to 125 C.

EN reaches the buffer through a filter: 215 kOhm and 1 pF of kit resistor
and MIM into a Schmitt trigger. A pulse on EN of up to 100 ns in either
direction leaves the buffer in its state at every corner (rows en_glitch_on
and en_glitch_off). The filter also delays every change of EN, so the wake-up
and shutdown times above include it. The figures below are from the
en_glitch testbenches' trials on the circuit of the EN filter, recorded in
`doc/en_filter.rst` with their runs. The delay runs from EN's 50 % crossing
to the filter output's. Those trials ran on the schematic before the bias
block was drawn; the drawn filter adds 85 fF of wiring to its 1 pF
(`signoff extract signoff/driverail.toml driverail_bias` on commit c1677a2),
so expect pulses and delays about a tenth longer. They were not measured
again.

| Corner | Shortest low pulse that shuts down | Shortest high pulse that wakes | Delay, EN falling | Delay, EN rising |
|---|---|---|---|---|
| tt | 280 ns | 303 ns | 298 ns | 313 ns |
| ss_cold | 358 ns | 385 ns | 388 ns | 394 ns |
| ss_hot | 377 ns | 389 ns | 405 ns | 404 ns |
| ff_cold | 209 ns | 233 ns | 220 ns | 238 ns |
| ff_hot | 237 ns | 241 ns | 250 ns | 249 ns |

Pulses between 100 ns and the shortest that switches are not guaranteed to
be rejected; keep EN's glitches under 100 ns, and hold a change of EN for at
least 0.5 us.

On waking, only the bias lines are released at first. The cascodes, the
output stage's gates and the class-AB control stay clamped until the bias is
ready. The class-AB control's lines then ramp onto their translinear stacks
while the control's drains are held open, and two small followers hold GP
and GN where the output pair carries under 1 % of its quiescent current
(release testbench on commit cc95dff, the design review's row X5). Once the
stacks carry their current, one edge closes the drains and frees the gates,
so each output device passes from 5 % to 50 % of its quiescent current
within 18.6 ns (release_passage in the CI run of commit 78a860c, on the
schematics) and the
loop takes OUT over at full gain. OUT
moves from its power-down value to the setpoint with a kick of at most the
wake_excursion figure in the key-parameter table. Do not rely on OUT before
the wake-up time has passed.

![Wake-up](wake_up.png)

The plot shows the power-down testbench at tt for the three setpoints, with
the rated load: VDD ramps from 0 V with EN low, then EN wakes the buffer,
shuts it down and wakes it again. Below is the current drawn from VDD, on a
log scale to show the standby current.

In power-down OUT is not free of the IP. The two 4 pF Miller capacitors
connect it to the clamped gates of the output stage, so OUT carries about
8 pF to AC ground, and the output leakage above. If OUT is a node that
another driver takes over while the buffer is powered down, that driver must
allow for the 8 pF and the leakage.

## Key parameters

The key-parameter table is [datasheet_table.md](datasheet_table.md), written by
`driverail/datasheet.py`. Its first line names the sign-off runs that made it
by their command and commit, and its section By corner gives the slew rates,
short-circuit currents and power-down figures at each corner. The committed
table and plots come from the CI run of commit 78a860c on 2026-12-26
(`.ci/run` on a clean clone with an empty HOME), read by `make datasheet` in
that clone. In that run bias.toml, core.toml, driverail.toml, output.toml and
top.toml ended SIGNOFF PASS, and schematic.toml ended SIGNOFF OPEN, because
release_residual, one of the two figures by which the output stage's release
is judged, misses at the rail setpoints (0.67 pC at worst against 0.35 pC)
after three recorded attempts and stands in `signoff/pending`. The wake-up excursion that it stands for is
met at every corner and setpoint. Every other row was met.

At a glance, from that run (least figure over the five corners where the row
has a minimum, largest where it has a maximum):

| Parameter | Figure | Corner | Limit | Netlist |
|---|---|---|---|---|
| Open-loop DC gain at mid-supply | 78.5 dB | ff_hot | 75 dB min | extracted |
| Unity-gain frequency at 0.3 V and VDD - 0.3 V | 2.04 MHz | ss_hot, 0.3 V | 1 MHz min | extracted |
| Phase margin at mid-supply | 61.2 deg | ff_cold | 55 deg min | extracted |
| Follower error, 0.15 V to VDD - 0.15 V | 1.18 mV | ff_hot | 5 mV max | extracted |
| Input offset sigma, 40 samples | 2.40 mV | tt, 0.3 V | 3 mV max | extracted |
| Settling of a 0.4 V to 1.4 V step to 1 mV | 0.75 us | ss_cold | 3 us max | extracted |
| Slew rate, lesser edge | 1.97 V/us | ss_cold | 0.5 V/us min | extracted |
| Supply current | 234.6 uA | tt | 330 uA max | extracted |
| Short-circuit current, sourced | 15.0 mA | ff_cold | 20 mA max | extracted |
| Short-circuit current, sunk | 10.6 mA | ff_cold | 20 mA max | extracted |
| Standby current | 1.05 uA | ff_hot | 2 uA max (0.1 uA at tt) | extracted |
| Wake-up time | 3.26 us | ss_cold, 0.15 V | 10 us max | extracted |
| Wake-up excursion | 40.6 mV | ff_cold, 0.15 V | 50 mV max | extracted |
| Shutdown time at VDD/2 | 0.58 us | ss_cold | 1 us max | extracted |
| Supply rejection at 10 kHz | 55.7 dB | ss_hot | 40 dB min (stretch) | extracted |
| Input noise at 100 kHz | 39.6 nV/rtHz | ss_hot | 40 nV/rtHz max (stretch) | extracted |
| Model against transistors, 20 mV step settling | 3.3 % | tt | 20 % max | model against extracted |

You can
regenerate it, with the plots below, after the sign-off runs:

    signoff run signoff/driverail.toml
    signoff run signoff/schematic.toml
    signoff run signoff/core.toml
    signoff run signoff/bias.toml
    signoff run signoff/output.toml
    signoff run signoff/top.toml
    make datasheet

`make datasheet` reads each run's `spec/values.csv` and the waveforms that the
testbenches write into their run folders. It gives every row of the six
configurations with its least figure, its figure at tt and its largest figure
over the five corners, the limit and a verdict. Each figure is tagged by the
netlist that made it:

| Tag | Netlist |
|---|---|
| extracted | the top cell driverail, the three blocks and the wires between them, extracted from its layout by Magic as one netlist (wire capacitance only). The rows of `signoff/driverail.toml` and `signoff/top.toml` |
| block extracted | one block alone, extracted, with the blocks around it as schematics. The rows of `signoff/core.toml`, `signoff/bias.toml` and `signoff/output.toml` |
| schematic | every block as its schematic. The rows of `signoff/schematic.toml`, which probe devices inside the blocks |
| model | the Verilog-A model alone. The model bench's own rows, model_phase_margin, model_ugf, model_standby_current_typical and model_standby_current |
| model against extracted | the Verilog-A model and the extracted netlist, run side by side by the model bench at the same corner. The rows model_agreement, model_step_settling, model_ugf_low, model_ugf_high, model_dc_gain, model_follower_low, model_follower_high and model_wake_time |

The rows, their limits and the corners are locked in the specification's
sign-off limits. The corners are tt at 1.8 V and 27 C, ss at 1.62 V at -40 C
and at 125 C with high resistors and capacitors, and ff at 1.98 V at -40 C and
at 125 C with low ones.

## Area

| Cell | Outline (um) | Area (um2) |
|---|---|---|
| driverail_bias | 132.30 x 119.78 | 15846 |
| driverail_core | 79.96 x 151.26 | 12095 |
| driverail_output | 116.28 x 244.95 | 28483 |
| three blocks | | 56425 |
| driverail (the macro) | 256.08 x 280.04 | 71713 |

Each area is the cell's area_um2 as `signoff run signoff/CONFIG.toml`
printed it (bias, core, output and top), and each outline is the bounding
box of `build/gds/CELL.gds` as drawn by `make layout`. The macro is 27 %
larger than the three blocks, for the channels between them and the supply
spines. Half of the output block is MIM: the two 45 um by 45 um Miller
capacitors on one OUT plate beside the output rows, the two 25 um by 25 um
ramps of the class-AB control's release and the 20 um by 20 um delay of the
gate release.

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
module `driverail_model` has the ports VDD VSS IBIAS INP INN OUT EN. Its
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
| fp2, fp3 | the poles beyond the first, fitted to the follower's closed loop from a tenth of to three times the unity-gain frequency at mid-supply |
| slew_rate | slew rate, from the 20 % to 80 % slope of the 0.4 V to 1.4 V step |
| vlow, klow, ilow, vhigh, khigh, ihigh | the output swing walls near VSS and VDD |
| rbias | load that IBIAS sees |
| iq, istandby | supply current awake and in power-down |
| wake_delay, wake_width, sleep_time | time for the awake state to reach half way after EN rises, the width of its gate, and its fall time after EN falls |
| cout | capacitance that OUT carries in power-down, the Miller capacitors through the clamped gates |

The model was held to the transistors, with the whole IP extracted, at
every corner of the CI run named above. Its 20 mV step settles within 3.3 %
of the transistors' time, its 0.4 V to 1.4 V step within 6.0 %, its
unity-gain frequency at 0.25 V and VDD - 0.25 V within 2.3 %, its DC gain at
VDD/2 +- 0.45 V within 1.9 dB, its follower error at 0.15 V and
VDD - 0.15 V within 0.020 mV and its wake-up time within 6.3 % (ff_hot). Its
own phase margin is 61.6 deg at ff_cold, against 61.2 deg for the
transistors. The
model does not carry mismatch, supply rejection, noise or behaviour outside
the operating conditions. Its settling after a large step does not show the
transistors' ringing of a few millivolts, and its wake-up does not show the
disturbance of the output stage's release, which the transistors show most
at VDD/2.

## Temperature sweeps

![Temperature sweeps](temperature_sweeps.png)

The buffer is run at the typical process from -40 C to 125 C in steps of
15 C, at 1.62 V and at 1.98 V. The last run, on commit 27a8a2e, had the core
extracted and the bias and output blocks as schematics; it was not repeated
on the drawn blocks. The table, with the
command, commit and date of the run that made it, is in
`doc/temperature_sweeps.rst`, which `make sweeps` regenerates outside CI
together with the plot. It holds the open-loop and loop figures, the follower
error, settling, supply current and output current ratios, and the standby
current, wake-up time and wake-up excursion with the setpoint at VDD/2. Every
figure is held to the limit of its sign-off row, and the specification sets
the supply current row at the typical corner alone, so the swept supply
current is shown against the same limit for reference only. In the run of
commit 27a8a2e every figure that the run gave met its limit, the wake-up
excursion included (15.6 mV to 25.0 mV; it missed below about -10 C with the
earlier release). The unity-gain frequencies have no figure in that run: at
-40 C, 1.62 V and a common mode of 0.3 V the open-loop testbench's operating
point fell to ngspice's transient run, whose servo cannot settle, the post
script failed that run, and signoff keeps none of the row's 48 figures when
one run gives none (the note "Operating points that tip on a capacitor").
The run of commit 4e905b4, on the earlier release, gave 2.07 MHz or more at
0.3 V and 3.34 MHz or more at VDD - 0.3 V at every point. In the run of
commit 27a8a2e the standby current rises from about 2 nA near room
temperature to 0.22 uA at 125 C and 1.98 V.
