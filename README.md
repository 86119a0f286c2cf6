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
moved by more than a tenth of its margin, from 1.82 to 2.40 mV at 0.3 V. The
flat netlist orders the devices differently, so the 40 fixed seeds draw
another mismatch sample. Over 200 seeds the sigma is 1.85 mV on three blocks
and 2.05 mV on the whole IP, within the sampling spread.
`doc/design_changes.rst` gives every row before and after, and keeps the
comparisons of the earlier steps.

The design's own rows, from the same CI run. The output current rows, with
and without mismatch, read the output_current testbench's sweep of common
mode from 0.15 V to VDD - 0.15 V in 15 equal steps, on the schematics,
because they probe the output devices. The power-down rows are in the
section Power-down below.

| Row | Limit | Worst figure | Corner | Netlist | Configuration |
|---|---|---|---|---|---|
| core_gm_min | 72 uS min | 89.9 uS | ff_hot | core alone extracted | core |
| bias_unit_ratio | 1 min | 1.18 | ss_cold | bias alone extracted | bias |
| output_quiescent_window | 2 max | 1.23 | ss_hot | output alone extracted | output |
| top_quiescent_current | 330 uA max | 247.3 uA (215.0 uA at ss_cold) | ff_hot | whole IP extracted | top |
| openloop_drive_check | -40 dB max | -258.2 dB | ff_cold | whole IP extracted | driverail |
| slew_rate | 0.5 V/us min | 1.97 V/us | ss_cold | whole IP extracted | driverail |
| short_circuit_source | 20 mA max | 15.0 mA | ff_cold | whole IP extracted | driverail |
| short_circuit_sink | 20 mA max | 10.6 mA | ff_cold | whole IP extracted | driverail |
| model_step_settling | 20 % max | 6.0 % | tt | model against whole IP extracted | driverail |
| model_ugf_low | 20 % max | 1.7 % (0.25 V) | ff_hot | model against whole IP extracted | driverail |
| model_ugf_high | 20 % max | 2.3 % (VDD - 0.25 V) | ss_cold | model against whole IP extracted | driverail |
| model_dc_gain | 3 dB max | 1.91 dB (VDD/2 +- 0.45 V) | ss_cold | model against whole IP extracted | driverail |
| model_follower_low | 0.1 mV max | 0.012 mV | ff_hot | model against whole IP extracted | driverail |
| model_follower_high | 0.1 mV max | 0.020 mV | ff_cold | model against whole IP extracted | driverail |
| model_wake_time | 20 % max | 6.3 % | ff_hot | model against whole IP extracted | driverail |
| model_standby_current_typical | 0.1 uA max | 0.0032 uA | tt only | model | driverail |
| model_standby_current | 2 uA max | 1.05 uA | ff_hot | model | driverail |
| model_phase_margin | 55 deg min | 61.6 deg | ff_cold | model | driverail |
| model_ugf | 1 MHz min | 2.04 MHz | ss_hot | model | driverail |
| output_current_low | 0.5 min | 0.786 | ss_hot | schematic | schematic |
| output_current_high | 2 max | 1.023 | ff_cold | schematic | schematic |
| output_current_mismatch_low | 0.5 min | 0.780 | ff_hot, 30 samples | schematic | schematic |
| output_current_mismatch_high | 2 max | 1.025 | ss_cold, 30 samples | schematic | schematic |
| output_current_spread | 0.12 max (sigma/mean) | 0.061 | ss_cold, 30 samples | schematic | schematic |
| cascode_margin | 50 mV min | 54.3 mV | ss_cold | schematic | schematic |
| stack_sources | 0 mV min | 42.3 mV | ss_cold | schematic | schematic |
| class_ab_saturation | 0 mV min | 59.2 mV | ss_cold | schematic | schematic |
| p_pair_headroom | 0 mV min | 89.2 mV | ff_hot | schematic | schematic |
| p_pair_headroom_low_supply | 0 mV min | 54.1 mV | ff_hot at 1.62 V | schematic | schematic |
| pair_gm_range | 72 uS min | 109.0 uS | ff_hot | schematic | schematic |
| p_pair_sigma | 1.4 mV max | 1.29 mV | tt, 100 seeds | schematic | schematic |
| release_passage | 30 ns max | 18.6 ns (VDD - 0.15 V) | ss_hot | schematic | schematic |
| release_residual | 0.35 pC max | 0.67 pC (0.15 V), missed at 6 of 15 runs | ff_hot | schematic | schematic |

The short-circuit rows' 20 mA is the current that OUT and the output block's
supply straps are drawn for, because the output has no current limit.

In the same CI run bias.toml, core.toml, driverail.toml, output.toml and
top.toml ended SIGNOFF PASS, and schematic.toml ended SIGNOFF OPEN on one
row, release_residual, which three recorded attempts left out of reach and
which stands in `signoff/pending` (section Power-down). Every other row was
met, and each planted fault was caught, the circuit faults drawn into the
layouts as well as the netlists and the top cell rebuilt from the patched
block: the P pair's well on its common source by follower_error (8.86 mV at
ff_hot), both Miller capacitors at half area by phase_margin (39.7 deg at
ff_cold) and by model_phase_margin (40.8 deg at ff_cold), the GP clamp left
out by standby_current (15.3 uA at ff_hot, and 9.8 uA or more at every
corner), the EN filter's capacitor left out by en_glitch_on (655 mV to
845 mV at every corner), a dummy's gate left on a signal net by the core's
LVS, a Miller MIM with its plates swapped by the output block's LVS, and GP
and GN swapped where they enter the output stage by the macro's LVS. The
runs at the crossings of corner, supply and temperature outside the locked
corners are in `doc/crossings.rst`; they ran on the release of commit
cc95dff, before GN's drain switch became a transmission gate and before the
blocks were drawn.

The datasheet, `doc/datasheet.md`, gives every row with its least, typical
and largest figure over the corners, the area and the main curves. The
temperature sweeps from -40 C to 125 C at both ends of the supply range are in
`doc/temperature_sweeps.rst`.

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
layout-plot` the pictures below.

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

The bias block sits at the lower left and the core above it, both mirrored
so that the lanes they share with the output stage face it across one
vertical channel, and the output stage fills the right side with its Miller
plate at the right edge. GP and GN each run as one straight met4 track of
about 27 um from the core's lane to the output stage's, away from OUT. A
channel between the bias block and the core takes NCASC, PCASC, PBIAS, RDY,
SP and SN. VDD and VSS reach the output stage's straps through met4 bands
and met5 spines 13.4 um wide, for the short-circuit rows' 20 mA at
1.5 mA/um, with at least 189 via3 and 37 via4 on each path (the kit's
technology LEF figures at 90 C, scaled by the same ratio). No bias line
runs beside OUT or a VDD strap. The VSS spine covers the channel's NBIAS,
RDY, RDYB and IBIAS lines from above. Extraction of the whole cell adds
36 fF to SP, 25 fF to SN and RDY, 23 fF to NCASC, 21 fF to PCASC, 14 fF to
NBIAS and PBIAS, and 6 fF and 5 fF to GP and GN over the three blocks'
own extractions (the extracted netlists of top.toml, bias.toml, core.toml
and output.toml in the CI run named in the section Results, each net's
capacitors summed). The whole cell holds 5923 fF of wiring.
Matched devices sit in interdigitated or common-centroid rows, and each row
ends in shorted dummies that continue its end strip (drain, gate and source
on the end strip's net, so LVS drops them).

| Block | Outline (um) | Area (um2) | Contents |
|---|---|---|---|
| driverail_bias | 132.30 x 119.78 | 15846 | NMOS units XMN0 to XMN3 in one row of 15 um fingers, PMOS units XMP0, XMP1, XMP3 and XMPD in one row of 10 um fingers, the gate filter beside the reference, the EN filter, trigger, buffers and ready detector at the edges |
| driverail_core | 79.96 x 151.26 | 12095 | input pairs and summing stage, common-centroid rows with matched tail routes |
| driverail_output | 116.28 x 244.95 | 28483 | output pair as unit-finger rows, each translinear stack beside its output device, the class-AB control in common centroid with the floating source, the Miller MIMs on one OUT plate beside the output rows, the release and power-down devices |
| three blocks | | 56425 | sum of the rows above |
| driverail | 256.08 x 280.04 | 71713 | the macro: the three blocks, the channels between them and the supply spines |

The areas are each cell's area_um2 from `signoff run signoff/CONFIG.toml`
(bias, core, output and top) in the CI run named in the section Results. In
that run every cell had no violation in Magic's DRC nor in the kit's
KLayout DRC (density and antenna rules are not run), Netgen matched each to
its schematic, and signoff's lef check passed on the macro's LEF.

OUT is strapped in met4 and VDD and VSS in met3, 13.4 um wide, for the
short-circuit rows' 20 mA at 1.5 mA/um. The kit's technology LEF gives
6.8 mA/um for met3 and met4 at 90 C and nothing at 125 C, so the straps use
a lower density than the kit's. The drain and source stubs inside the output
rows (one via1 and a 0.29 um met1 stub a strip) are drawn for the quiescent
and load currents: at 10.6 mA sunk, a strip of XMON carries about 5 mA
against 0.8 mA for its stub at 2.8 mA/um. A short on OUT is meant to be a
fault that the chip clears, not a lasting load.

![driverail_bias layout](doc/driverail_bias_layout.png)
![driverail_core layout](doc/driverail_core_layout.png)
![driverail_output layout](doc/driverail_output_layout.png)

The core's dummies moved from islands of their own onto the end strips of
their rows (review N6). Before and after, on commits bcb0432 and 65f8b00,
with `signoff sim signoff/core.toml core_gm` at the five corners,
`signoff run signoff/core.toml --only drc,lvs,pex` and `signoff sim
signoff/driverail.toml follower loopgain openloop --corner tt` (bias and
output then as schematics):

| Figure | Before | After |
|---|---|---|
| core_gm_min, ff_hot | 90.585 uS | 90.593 uS |
| core_gm_min at the other corners | 107.11 to 143.68 uS | 107.12 to 143.68 uS |
| area | 12095 um2 | 12095 um2 |
| wiring capacitance | 1599.4 fF | 1596.2 fF |
| DC gain at VDD/2, tt | 85.94 dB | 85.94 dB |
| unity-gain frequency at 0.3 V, tt | 2.614 MHz | 2.613 MHz |
| phase margin, tt | 65.89 deg | 65.49 deg |
| follower error, tt | 0.258 mV | 0.258 mV |

The dummies of the N and P cascode rows now add their diffusion to PD1 and
ND1, the end strips' nets, which costs 0.4 deg of phase margin at tt.
Capacitance-only extraction cannot show the diffusion-edge effect that the
move removes.

## Power-down

With EN low the buffer draws only leakage, IBIAS sinks at most a few tenths of
a nA with the chip's reference left on, and OUT is high-impedance, so the load
holds it. Note that the two Miller capacitors still hang 8 pF on OUT through
the clamped gates. EN is appended to the ports, `driverail VDD VSS IBIAS INP
INN OUT EN`, and every bench but the power-down benches ties it high through
1 kOhm from a source referred to VDD.

EN passes through an RC of 215 kOhm and 1 pF (kit res_high_po and MIM) into a
Schmitt trigger before the EN buffer, so a pulse of up to 100 ns in either
direction leaves the buffer in its state. The shortest pulse that switches it
is 209 ns (ff_cold) to 389 ns (ss_hot), and the filter delays EN by 220 ns to
405 ns. `doc/en_filter.rst` gives the figures by corner.

| Node | In power-down | Released by |
|---|---|---|
| IBIAS | reference path opened by a series NMOS (W/L of 5) | EN, after the filter |
| NBIAS, PBIAS | NBIAS to VSS, PBIAS to VDD | EN, after the filter |
| NCASC, PCASC, SP, SN | NCASC and SN to VSS, PCASC and SP to VDD | bias ready |
| VABP, VABN | VABP to VDD, VABN to VSS, then ramps on 1.25 pF of MIM each | bias ready |
| GP, GN | GP to VDD, GN to VSS (lvt clamps), then held on presets | copies of MABP and MABN both conducting |
| class-AB drains, presets | control drains open, presets hold GP and GN | copies of XMTP1 and XMTN1 past half a unit (REL) |

Bias ready compares a PMOS unit on PBIAS with half an NMOS unit on NBIAS and
fires once the PMOS unit conducts about 40 % of its current. Until then three more
NMOS units pull PBIAS down, which brings the wake-up time inside the 5 us goal.
The output stage is then released in two steps. The control lines settle on
their stacks while the class-AB control's drains are open, and two flipped
voltage followers hold GP and GN where MOP and MON carry under 1 % of their
quiescent current (release testbench on commit cc95dff, the design review's
row X5). Once the stacks carry their current, REL closes the drains and frees
the gates in one edge, so each output device passes from 5 % to 50 % of its
current within 18.6 ns (release_passage, worst of every corner and setpoint
in the CI run of commit 78a860c, on the schematics). The buffers for EN and ready, and the GP
and GN clamps, hold their power-down state from the first few hundred mV of a
supply ramp.

These figures come from the CI run of commit 78a860c above, with the whole IP
extracted. wake_time and wake_excursion are read at the setpoints
0.15 V, VDD/2 and VDD - 0.15 V, the other rows at VDD/2. Run at all three
setpoints (`signoff sim -j 2 signoff/driverail.toml powerdown --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15` on the
circuit of commit e7ea897, before the blocks were drawn), shutdown_time was
longest at VDD - 0.15 V, 0.76 us at ss_hot; that run was not repeated on the
drawn blocks.

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| standby_current_typical | 0.1 uA max, tt | 0.0026 uA | tt |
| standby_current | 2 uA max | 1.05 uA | ff_hot |
| standby_ibias | 10 nA max | 0.163 nA | ff_hot |
| output_leakage | 1.5 uA max | 0.93 uA | ff_hot |
| wake_time | 10 us max (goal 5 us) | 3.26 us (0.15 V) | ss_cold |
| wake_excursion | 50 mV max | 40.6 mV (0.15 V) | ff_cold |
| powerup_excursion | 50 mV max | 37.5 mV | ss_cold |
| shutdown_time | 1 us max | 0.58 us | ss_cold |
| en_glitch_on | 1 mV max | 0.095 mV | ff_cold |
| en_glitch_off | 1 mV max | 0.014 mV | ss_hot |
| en_glitch_off_current | 2 uA max | 1.25 uA | ff_hot |

wake_excursion at ff_cold is the row with the least margin. It doubled when
the bias block was drawn, because of the 69 fF of wiring on DET, the bias
ready detector's output, which delays ready
(`doc/failures/wake-excursion-ready-detector-wiring.rst`). The history of
these rows over the drawing steps is in `doc/design_changes.rst`.

The release's two transition figures are rows of `signoff/schematic.toml`
(release testbench). release_passage is met at every corner and setpoint.
release_residual is met at VDD/2 but misses at the rail setpoints, because
the gates' quiescent levels move with the load current, and stands in
`signoff/pending`. `doc/failures/wake-excursion-at-ss-cold.rst` records the
earlier release, the three attempts on this one and that analysis.

The limits of standby_current and output_leakage come from a leakage estimate
of the off devices, one operating point per corner (`signoff sim
estimates/standby.toml standby_leakage --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`),
given beside the rows in `signoff/driverail.toml`.

## Model

`model/driverail.va` is a Verilog-A model of the buffer for system
simulation, compiled by OpenVAF (`make model` writes
`build/model/driverail.osdi`). It has the ports of the transistor buffer, EN
included, and carries the input transconductance of each pair against common
mode, the offset with both pairs on and its shift where one pair works alone,
the DC gain, the dominant pole, two poles beyond it, the
slew rate, the output swing, the supply current and the power-down mode. Every
function is smooth, so the model holds no event.

EN drives an internal awake state through an RC that charges in `wake_delay`
to half way and discharges in `sleep_time`. A steep logistic of that state
gates the input stage, the output stage and the supply current, which runs
from `istandby` asleep to `iq` awake. Asleep, OUT is a high impedance with the
two 4 pF Miller capacitors on it, half to each rail as the clamped gates hang
them, and the first node is held at OUT. On waking, the model therefore waits
about `wake_delay`, then slews and settles as the buffer does. It does not
carry the transistors' release disturbance: with the setpoint at VDD/2, where
the load already holds OUT, the model is settled at once, whereas the
transistors' OUT moves by 15.1 mV (tt) to 37.7 mV (ff_cold) as the
output stage is released (wake_excursion at VDD/2), and settles within 1 mV
1.94 us to 2.65 us after EN rises (the model bench's transistor wake at
VDD/2), both in the CI run of commit 78a860c.

You get its parameters for a corner from the model bench, which signoff runs
as a command (`python3 -m driverail.model_bench`). At the corner it simulates
the transistor buffer, with the whole IP extracted, in an open-loop sweep of 15
common modes plus four that only the comparison reads, a loop-gain run,
follower points near each rail, one transient with a 20 mV step at mid-supply
and a 0.4 V to 1.4 V step, and five wake-up runs. Each wake-up run sleeps the
buffer for 7 us and wakes it with EN driven from VDD through 1 kOhm with 10 ns
edges, at a setpoint of 0.15 V, 0.4 V, VDD/2, 1.4 V or VDD - 0.15 V. The bench
fits the model to those results, writes the model card to `model.params` in
its run folder, runs the same decks on the model and prints both sides. Every
other deck ties EN high through 1 kOhm from VDD. The decks include the netlist
that signoff gives it and place its own driverail, and include no file from
`ip/`, so they always simulate the netlist being judged. The bench stops
unless that netlist defines driverail with the ports that the decks connect. The poles beyond the
first are a pair because one pole overshot the transistors
(`doc/failures/model-single-second-pole.rst`), fitted to the follower's closed
loop, A/(1 + A), from a tenth of to three times the unity-gain frequency,
because a coincident pair fitted to the open loop undershot the extracted
transistors at ss_cold
(`doc/failures/model-overshoot-under-the-settling-band.rst`), and the fit keeps the swing
walls 5 mV wide or wider because a sharper wall lost the model's operating
point at ff_cold (`doc/failures/model-sharp-swing-wall.rst`).

The open-loop deck drives the inputs differentially about the common mode,
with an ideal servo from OUT that sets the differential voltage at DC, so
every deck of the bench settles when ngspice reaches its operating point by
a transient run. The bench fails on any failed ngspice run or transient
operating point, but passes the warnings by which gmin and source stepping
hand over to the next stage: which stage converges turns on the matrix's
numbers, and even on the run folder's name
(`doc/failures/operating-point-tips-on-a-capacitor.rst`).

The comparison rows look where the fit does not, as far as they can:

| Row | Fit uses | Compared at |
|---|---|---|
| model_ugf_low, model_ugf_high | gm at 0.2 V, 0.3 V, every 0.1 V from 0.4 V to VDD - 0.35 V, VDD/2, VDD - 0.3 V and VDD - 0.2 V | 0.25 V and VDD - 0.25 V |
| model_dc_gain | the gain at VDD/2 | VDD/2 - 0.45 V and VDD/2 + 0.45 V |
| model_wake_time | the wake time at 0.15 V | VDD - 0.15 V, 0.4 V and 1.4 V |
| model_standby_current_typical, model_standby_current | the standby current at 0.15 V, iq at VDD/2 | the model's own standby current at VDD - 0.15 V, 0.4 V and 1.4 V |

The wake-up runs feed IBIAS from a behavioural mirror output that loses its
current as the pin nears VDD, because the pin opens in power-down and the
other decks' ideal 5 uA would drive it far above the supply.

## Configurations

| File | Kind | What it judges |
|---|---|---|
| signoff/driverail.toml | models | every locked row, the slew rate and short-circuit rows, the power-down rows and the model's rows, on the whole IP extracted from the top cell as one netlist, the wires between the blocks included; the planted P pair well fault, the half-area Miller capacitors (aimed at phase_margin and at model_phase_margin), the GP clamp left out (aimed at standby_current) and the EN filter's capacitor left out (aimed at en_glitch_on), each drawn into its block's layout as well |
| signoff/schematic.toml | models | rows that probe devices inside the blocks (cascode margins, stack sources, P pair headroom, pair gm, lone P pair mismatch, the output current over common mode, the output stage's release), on the schematics of all four leaf blocks, which carry no estimated wire loads |
| signoff/core.toml | analog | driverail_core alone: Magic and KLayout DRC, Netgen LVS, extraction, its least transconductance over common mode, and the planted dummy gate fault |
| signoff/bias.toml | analog | driverail_bias alone: DRC, LVS, extraction, and the ratio of the PMOS and NMOS unit currents that it sets in replica units, loaded by the core and output schematics |
| signoff/output.toml | analog | driverail_output alone: DRC, LVS, extraction, its quiescent current over common mode from its own VDD, fed by the bias and core schematics, and the planted Miller MIM with its plates swapped, caught by LVS |
| signoff/top.toml | analog | the macro driverail: DRC, LVS, extraction and its LEF, its quiescent current at every corner, and the planted swap of GP and GN where they enter the output stage, caught by LVS |
| crossings/driverail.toml, crossings/core.toml | models, analog | the same, at four crossings outside the locked corners; run by `make crossings`, not by CI |
| estimates/standby.toml | models | the leakage estimate of the off devices in power-down, which sets the limits of standby_current and output_leakage; run by hand, not by CI |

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

Draw the three blocks into `build/gds/BLOCK.gds` and the top cell into
`build/gds/driverail.gds`, write the macro's LEF into `build/lef/driverail.lef`,
and redraw the pictures in `doc/`:

    make layout
    make lef
    make layout-plot

Run each block's shortest bench once at the four crossings (outside CI; logs
in `build/crossings/`):

    make crossings

Compile the model:

    make model

Run the temperature sweeps outside CI, which rewrite
`doc/temperature_sweeps.rst` and its plot. The last run, on commit 27a8a2e,
took about 43 minutes with two simulations at a time while CI ran beside it,
34 of them in the follower testbench (about 18 minutes alone on commit
4e905b4). It exits non-zero when a testbench misses a row or gives no figure,
and the table lists each miss and each missing figure. In that run no figure
missed its limit, and the unity-gain frequencies have none, because one
open-loop operating point fell to ngspice's transient run (the datasheet's
section Temperature sweeps). The powerdown testbench also exits non-zero
there, because it judges the typical standby row, whose limit holds at 27 C,
at every temperature.

    make sweeps

Sweep the load capacitance from 5 pF to 200 pF, with and without the 10 kOhm,
at tt and ff_cold (outside CI), which rewrites `doc/load_capacitance.md` and
its plot:

    make loadcap

Write the datasheet's key-parameter table and plots from finished sign-off
runs (by default those under `build/signoff/`):

    make datasheet RUN=build/signoff/driverail RUN_SCHEMATIC=build/signoff/schematic RUN_CORE=build/signoff/core \
        RUN_BIAS=build/signoff/bias RUN_OUTPUT=build/signoff/output RUN_TOP=build/signoff/top

Run the tests as CI does (gm/ID tables, error budget, pytest, sign-off of every
configuration in `signoff/`, then the open items):

    make check

Every target that runs Python first builds `build/venv` from
`requirements.txt` when it is missing, and runs Python from it. The Makefile
puts `build/venv/bin` first on PATH, so the post scripts and the model command
that signoff starts use the same packages. Nothing needs to be installed beyond
the tools below. CI runs `.ci/run`, which checks the tools and then calls
`make check`. `make check` prints how long each configuration's sign-off took.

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

## Design inputs

`make gmid` sweeps the kit's devices in ngspice and writes gm/ID tables under
`build/gmid/` and the plot `doc/gmid.png`. Pass another corner and temperature
with `python3 -m driverail.gmid --corner ss --temp -40`. `make budget` prints
the follower error split, the random-offset split near each rail and the
supply-current budget.

## Measurements

The openloop, loopgain, step, follower, output_current, powerdown and release testbenches write their
waveforms into their run folder. Each has a post script in the
configurations, `python3 -m driverail.post BENCH`, which reads that file,
measures it with `driverail/measure.py` and prints the figures. A result file
that is missing or cannot be read makes the post script exit non-zero, and
signoff then fails the run. The output_current testbench prints its own
figures, and its post script only checks the sweep that it writes.

| Testbench | File | Columns | Figures |
|---|---|---|---|
| openloop | openloop.txt | frequency, v(OUT)/(v(INP) - v(INN)) and v(INN)/v(INP), each as real and imaginary part | gain_db at 0.01 Hz, ugf_mhz, inn_share_db at the unity-gain frequency |
| loopgain | loopgain.txt | frequency, -v(OUT)/v(INN) as real and imaginary part | pm_deg, f_loop_mhz |
| step | step.txt | time, v(INS), v(OUT) | settle_us and settle_fall_us, slew_rise_v_us and slew_fall_v_us, and slew_v_us, the lesser of the two |
| follower | follower.txt | swept source, v(INP), v(OUT) | error_mv, swing_low_v, swing_high_v |
| output_current | output_current.txt | common mode (V), output device current (A) | none beyond the deck's own |
| powerdown | powerdown.txt | time, v(EN), v(OUT), current drawn from VDD (A) | wake_us, wake_excursion_mv, shutdown_us, standby_ua |
| release | release.txt | time, v(EN), v(REL) inside driverail_output, v(GP), v(GN), MOP's and MON's drain currents (A) | passage_ns, mop_passage_ns and mon_passage_ns with their second readings, residual_pc, abs_residual_pc, residual_rails_pc, release_us, the gates' levels and the quiescent currents |

Settling is timed from the 50% point of each edge of v(INS) until OUT stays
within 1 mV of its final value. The final value is taken 1% of the plateau
before the next edge, or at the end of the run after the last edge. The slew
rate of each edge is the slope of OUT between 20 % and 80 % of its move from
the edge's 50% point to that final value. The
swing is the range of OUT around the middle of the sweep where abs(OUT - INP)
stays within 5 mV. Note that the follower sweep stops 0.15 V from each rail.
In `signoff sim signoff/driverail.toml follower --corner tt,ss_cold,ff_hot`
the error stayed within 5 mV over the whole sweep, so swing_low_v and
swing_high_v gave the ends of the sweep rather than the output's limits.

The release testbench wakes the buffer once and times the output stage's
release from REL's rising crossing of VDD/2. A passage runs from the
current's first rise through 5 % of its quiescent value after it was last
under 5 % at or before the release, to its first rise through 50 %. The
second reading starts at the last rise through 5 % before that, and is
printed but not judged. The residual charge is 5.4 pF times GP's fall less
4.4 pF times GN's rise, from their levels 1 ns before the release to those
at the end of the run. The quiescent values are taken at the end of the
run, and the post script fails the run unless the currents stayed within
1 % and the gates within 1 mV of them over its last 2 us.

`tests/test_measure.py` holds the measurement code to signals with a known
answer, which `tests/cases/make_cases.py` writes into `tests/cases/`.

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
| doc/ | datasheet, design review table, crossings and temperature sweeps, notes on design failures, plots |
