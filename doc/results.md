# Sign-off results in detail

The figures on this page come from the CI run named in the README's section
Results (`.ci/run` on a clean clone of commit 78a860c), unless a paragraph
names another run. The README gives the locked rows.

## Design rows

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

These figures come from the CI run of commit 78a860c, with the whole IP
extracted. wake_time and wake_excursion are read at the setpoints
0.15 V, VDD/2 and VDD - 0.15 V, the other rows at VDD/2. Run at all three
setpoints (`signoff sim -j 2 signoff/driverail.toml powerdown --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15` on the
circuit of commit e7ea897, before the blocks were drawn), shutdown_time was
longest at VDD - 0.15 V, 0.76 us at ss_hot. On the whole IP extracted it is
0.80 us there (`signoff sim signoff/driverail.toml powerdown --corner ss_hot
--at vset=vdd-0.15` on commit 7adf440), the longest of the five corners run
one at a time; the datasheet's power-down table gives the others.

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
