Design review findings
======================

The plan was reviewed before design work by working failing cases through it
with hand calculation. A second reading of the plan and the specification
added two cases (S1 and S2). Every finding in the first table was checked
against the first circuit with the bench or run named in the last column. Its
figures come from ``signoff sim signoff/driverail.toml BENCH --corner
CORNER`` on the schematic with estimated wire loads, run on 2026-12-25 on the
first circuit (commit 438d6cd), unless the row says otherwise. The bottom
mirror and the NCASC generator have changed since (D1), and the core is now
drawn, so the current figures are those of the second table and of the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The P pair at L = 0.35 um and gm/ID 15 gives 7 to 12 mV of offset
       sigma near VSS, against 3 mV.
     - serious
     - Both pairs are sized by area and run in weak inversion: P pair
       W = 350 um (122.5 um2 a device), N pair W = 60 um, L = 1 um
       (60 um2).
     - Row offset_sigma at 0.3 V, VDD/2 and VDD - 0.3 V, tt, 40 samples:
       1.77, 0.89 and 0.87 mV. Row p_pair_sigma at tt: 1.29 mV for a lone
       P pair at the drawn area, 11.3 mV um a device against the kit card's
       10.89.
   * - R2
     - The phase-margin budget left out the mirror doublet and the folding
       nodes, and a nulling resistor of 1/gm of the whole output stage
       leaves a right-half-plane zero.
     - serious
     - One nulling resistor per Miller capacitor, each of res_high_po near
       1/gm of its own output device. Phase is bought with output current,
       not with Cc.
     - Row phase_margin at every corner: 64.9 deg at ff_cold and ff_hot,
       67.6 deg at tt. With the core extracted (CI run of commit a120c95):
       63.7 deg at ff_cold, 66.8 deg at tt. The datasheet's loop-gain plot
       (doc/loop_gain.png) shows tt at 0.3 V, VDD/2 and VDD - 0.3 V: 80.9,
       66.8 and 66.6 deg.
   * - R3
     - Standard-Vt output devices leave the class-AB loop no headroom at
       ss_cold.
     - serious
     - Every device of the translinear loop is lvt. The P-side loop devices
       (XMABP, XMFP, XMTP2) sit in wells tied to their sources, because body
       effect still starved the P stack at ss_cold
       (doc/failures/p-stack-starved-at-ss-cold.rst).
     - Bias bench at every corner, rows stack_sources (42 mV at ss_cold) and
       class_ab_saturation (77 mV at ss_cold). The plan's 0.1 V stack reserve
       is missed by 58 mV at ss_cold, and the row stack_sources is its guard
       (below the second table). Supply bench at tt, function at every
       corner.
   * - R4
     - Sources and mirror at low gm/ID fail headroom at ff_hot.
     - serious
     - Sources, tails and the mirror run at gm/ID 14 to 16 with large areas
       (top sources 960 um2, bottom mirror 240 um2), which keeps VDsat near
       0.1 V and their offset share under 1.2 mV.
     - Row cascode_margin at every corner: 68 mV at ss_cold, 86 mV at
       ff_hot. Rows follower_error and dc_gain at ff_hot: 0.26 mV and
       81.3 dB.
   * - R5
     - A dead band between the pairs at ss_cold, 1.62 V.
     - serious
     - Weak-inversion pairs and tails at VDsat near 0.1 V leave an overlap
       of both pairs.
     - Row pair_gm_range at every corner: the least gm of both pairs from
       0.15 V to VDD - 0.15 V is 82 uS at ff_hot, against 50 uS. Over the
       whole range from 0 V to VDD the least sum lies at 0 V, never at the
       crossover (127 uS at ss_cold). Row follower_error
       at ss_cold: 0.06 mV. Row core_gm_min in signoff/core.toml, on the
       extracted core from 0 V to VDD in 10 mV steps: least 76.0 uS at
       ff_hot (0 V), against 72 uS.
   * - R6
     - The output drive rule counted the summing stage's 0.30 V twice.
     - minor
     - MOP is W/L = 160 and MON W/L = 40, so each drives the rail load with
       VDD - 0.45 V of gate drive.
     - Row follower_error from 0.15 V to VDD - 0.15 V at every corner, worst
       0.26 mV at ff_hot.
   * - R7
     - The output quiescent current sat on the 0.6 floor across common mode.
     - minor
     - Top sources carry 20 uA each.
     - Rows output_current_low and output_current_high: 0.78 to 1.02 times
       the mid-supply value at every corner, against 0.5 to 2.
   * - R8
     - The open-loop bench could drive INN with the input's AC.
     - minor
     - The large capacitor returns to a DC-only source, and gain is
       v(OUT) / (v(INP) - v(INN)).
     - Row openloop_drive_check: v(INN) is 260 dB below v(INP) at the
       unity-gain frequency, every corner.
   * - R9
     - The bottom mirror carried less than the P tail during large steps.
     - minor
     - Top sources of 20 uA keep every branch at 10 uA or more.
     - Step bench prints the falling step's settling beside the rising one:
       0.71 us at ss_cold, 0.55 us at tt. Row function at every corner.
   * - R10
     - The near-rail UGF ignored the output stage's gain at the rail load.
     - minor
     - The small-signal budget takes A2/(1 + A2) at the rail load. No
       circuit change was needed.
     - Row ugf_near_rails at every corner: 1.88 MHz at ss_hot, 0.3 V.
   * - S1
     - At ff_hot with the input at 0.15 V the P pair has no drain headroom
       and the N pair is off.
     - serious
     - The P pair's n-well is tied to VDD, so body effect lifts its source,
       and the bottom folding nodes were lowered
       (doc/failures/ff-hot-headroom-near-vss.rst). The first cut showed the
       case: 2.4 mV of follower error at 0.15 V.
     - Row p_pair_headroom at every corner: 27 mV of VSD over VDsat at
       ff_hot. Row follower_error at ff_hot.
   * - S2
     - A signed settling-time error lets a model that settles too fast pass
       the model agreement row.
     - serious
     - The error will be 100 x abs(model - transistors) / transistors, with
       tests of a model that is too fast and one that is too slow.
     - ``measure.settle_error_pct`` takes the absolute difference, and
       tests/test_model_bench.py holds a model at 0.5 and 1.5 times the
       transistors' time failing and 0.85 and 1.15 times passing. Row
       model_agreement at every corner: 7.3 % at tt at most (CI run of
       commit a120c95).

Review of the first circuit and of the layout and model plans
-------------------------------------------------------------

The first circuit, its benches and configuration were read again, the
crossings were simulated once, and the plan's Layout, Planted faults and Model
sections were read for faults in the next steps. The figures in this table
come from ``signoff sim CONFIG BENCH --corner CORNER`` on the circuit as
committed on 2026-12-25 with the core drawn, one bench at one corner, unless
the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At ff, 1.62 V and 125 C with the input at 0.15 V the P pair left
       saturation by 1 mV, because body effect lifts its source least at low
       supply and the bottom mirror's VDsat is largest there.
     - serious
     - The bottom mirror went to W/L = 60 at the same area, and the NCASC
       generator lowers the folding nodes
       (doc/failures/p-pair-drain-room-at-low-supply.rst).
     - Row p_pair_headroom_low_supply in signoff/schematic.toml, ff_hot at
       1.62 V: 52.2 mV. Row cascode_margin: 65.7 mV at ff_cold, the least.
   * - D2
     - Benches that probe devices inside the core fail once the core is
       extracted, because extraction renumbers devices.
     - serious
     - The bias, pairs and pair_mismatch benches and their rows moved to
       signoff/schematic.toml, where no block is drawn. The core row reads
       gm from currents at GP and GN.
     - signoff/schematic.toml in CI. bench/core_gm.sp probes no device and
       no net inside the core.
   * - D3
     - The README's supply current leaves out the 5 uA reference that enters
       at IBIAS.
     - minor
     - The README says so beside the figure.
     - README, Results.
   * - L1
     - A halved Miller capacitor cannot fail model_agreement, because the
       model's parameters and the transistors carry the same fault.
     - serious
     - The model's own phase margin and unity-gain frequency get rows at the
       specification's limits, and the fault is aimed at one of them and at
       phase_margin on the transistors.
     - Rows model_phase_margin and model_ugf, and two [[fault]] entries in
       signoff/driverail.toml with tests/faults/miller_caps_half_area.patch.
       In the CI run of commit a120c95 the fault gave 41.6 deg on the
       transistors and 42.8 deg on the model at ff_cold, and both missed 55
       deg at all five corners. model_ugf cannot catch it, because halving
       the capacitors raises the unity-gain frequency.
   * - L2
     - A 20 mV agreement step passes a model with wrong slew, swing, offset
       or gm against common mode.
     - serious
     - Rows of model against transistors at every corner: large-step
       settling, unity-gain frequency near each rail, DC gain and follower
       error near each rail.
     - Rows model_step_settling, model_ugf_low, model_ugf_high,
       model_dc_gain, model_follower_low and model_follower_high, from the
       model bench at every corner. Worst in the CI run of commit a120c95:
       11.4 %, 0.03 %, 0.02 %, 0.0007 dB, 0.032 mV and 0.021 mV. The
       follower rows' 0.1 mV limit was tried against the model with its
       swing walls removed (0.149 mV at ss_hot) and with its offsets
       removed (0.80 mV at ff_hot), as the row's comment records.
   * - L3
     - A model command that includes an ip/ file before $SIGNOFF_NETLIST
       simulates the schematic core while the run is tagged extracted.
     - serious
     - The model bench includes no ip/ file and places the driverail that
       $SIGNOFF_NETLIST defines, now the whole IP extracted.
     - driverail/model_bench.py writes its decks with the header, then the
       netlist, then the bench around XDUT, and stops unless the netlist
       defines driverail with the ports that the decks connect.
       tests/test_model_bench.py checks that no written deck includes an
       ip/ file or defines a subcircuit, and that a netlist of the three
       blocks alone fails.
   * - L4
     - An unmatched tail route cannot be caught as a layout fault, because
       the tail is one net and capacitance-only extraction barely sees it.
     - serious if chosen
     - The planted layout fault is a dummy of the N pair with its gate on
       INP, an extra device for LVS.
     - [[fault]] in signoff/core.toml, tests/faults/dummy_gate_on_signal.patch.
       Its trial on a copy failed lvs: 5 nfet_01v8_lvt in the layout against
       4 in the schematic.
   * - L5
     - A missing nulling resistor cannot fail phase_margin (59.6 deg with
       both shorted).
     - serious if chosen
     - The planted circuit fault is the P pair's n-well returned to its
       common source, drawn in the layout and the schematic alike.
     - [[fault]] in signoff/driverail.toml aimed at follower_error,
       tests/faults/p_pair_well_on_source.patch. Its trial on a copy, with the
       core extracted: 11.2 mV at ff_hot against 5 mV.
   * - M1
     - The core's cw_* wire loads are ideal capacitors, which LVS refuses.
     - minor
     - The drawn core's schematic has no cw_* lines. The other blocks keep
       theirs. signoff/schematic.toml says that its input pairs and summing
       stage run without wire loads.
     - lvs in signoff/core.toml.

The P translinear stack still misses the plan's 0.1 V reserve below VDD at
ss_cold, by 58 mV (bias bench, also at the ss_cold_low_passives crossing in
``doc/crossings.rst``). The item is no longer listed as open. The reserve was
the plan's allowance for the stack's current sink, and what the loop needs is
that sink in saturation, because a sink in triode would starve the stack and
drop the output into class B. The row stack_sources holds that sink at least
0 mV above VDsat at every corner (42.2 mV at ss_cold), and the output current
rows hold the idle current within 0.5 to 2 times its mid-supply value under
mismatch at ss_cold.

Review of the signed-off buffer and of the power-down plan
-----------------------------------------------------------

The signed-off buffer was run again on a clean clone, its README commands were
tried in a fresh clone, and the power-down plan was worked through by hand
calculation. Unless a row names another run, its figures come from the CI run
of commit 4e905b4 (``.ci/run`` on a clean clone with an empty HOME), with the
core extracted and the bias and output blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - NBIAS wakes about 4 us before PBIAS, and in the gap the summing stage
       drives OUT with no working loop, 0.15 to 0.2 V above the setpoint.
     - serious
     - EN releases only NBIAS, PBIAS and the IBIAS switch. A ready detector
       (a PMOS unit on PBIAS against half an NMOS unit on NBIAS) releases
       the cascodes, SP, SN and the class-AB ramps. Three NMOS units pull
       PBIAS down until ready, which brings the wake to under 3 us.
     - Rows wake_time and wake_excursion at every corner and at 0.15 V,
       VDD/2 and VDD - 0.15 V: wake 2.84 us worst (ss_cold, 0.15 V). The
       excursion is met everywhere but at ss_cold (see P2).
   * - P2
     - Releasing the class-AB control lines fast and unevenly kicks OUT
       through the Miller capacitors.
     - serious
     - VABP and VABN ramp on 5 pF of MIM each from the stack sink and
       source, and GP and GN are freed together once copies of MABP and
       MABN both conduct. MIM was chosen over MOS capacitors, whose value
       moves over the ramp (doc/failures/wake-ramp-capacitors.rst).
     - Row wake_excursion: 41.7 mV worst away from ss_cold. At ss_cold it
       misses, 90.8 mV at VDD/2 and 57.1 mV at VDD - 0.15 V, after eleven
       recorded release schemes, and stands open in signoff/pending
       (doc/failures/wake-excursion-at-ss-cold.rst). The temperature sweeps
       at tt miss it below about -10 C as well (82.3 mV at -40 C).
   * - P3
     - An ideal reference current into the open IBIAS switch drives the pin
       far above the rails, and dumps its charge into NBIAS on waking.
     - serious
     - The powerdown testbench feeds IBIAS from a pfet_01v8 mirror on its
       own supply, and the series switch is an nfet_01v8 of W/L = 5.
     - Row standby_ibias: 0.14 nA worst (ff_hot) against 10 nA. Row
       wake_time as in P1.
   * - P4
     - During a supply ramp with EN low, the lvt output pair conducts before
       standard-Vt clamps and inverters hold.
     - serious
     - The GP and GN clamps are lvt, and in the EN, ready and release
       buffers the device that holds the power-down level is lvt, each node
       held to its rail by a small MIM at power-up. The device that is off in
       power-down stays standard-Vt for leakage
       (doc/failures/powerdown-buffer-leakage.rst).
     - Row powerup_excursion: 31.7 mV worst (ss_cold) against 50 mV.
   * - P5
     - The plan put the stack sink and source in the bias block's rows, and
       XMN3 and XMP1 have no finger width common to their rows.
     - serious
     - XMNS and XMPS are drawn in driverail_output, each beside its stack
       with a dummy. XMN3 is three 15 um fingers, the NMOS unit's finger
       (W = 45 um instead of 48 um). Sixteen 3 um fingers would have kept
       W, but put the units in another model bin than the output block's
       15 um NBIAS mirrors: the supply current rose by 19 uA and
       stack_sources at ss_cold fell from 42.3 mV to 12.2 mV. XMP1 already
       had the PMOS units' 10 um fingers.
     - lvs of signoff/bias.toml and signoff/output.toml. With W = 45 um,
       p_pair_headroom at ff_hot went from 91.5 mV to 89.2 mV and the
       other schematic rows and the supply current did not move (``signoff
       sim`` of the bias and supply testbenches before and after).
   * - N1
     - The README's two commands failed in a fresh clone, because only
       .ci/run built the Python environment.
     - serious
     - The Makefile builds build/venv from requirements.txt when it is
       missing, runs every Python step from it, and puts it first on PATH
       for the post scripts and the model command.
     - ``make results CORNER=tt`` in a fresh clone of commit ab9a57d with
       an empty HOME and a PATH of the system's directories and the EDA
       tools only (its python3 is the system's 3.13, with no project
       package): exit 0 in 5 min 43 s, every row met at tt. .ci/run, which
       now only checks the tools and calls ``make check``, in the CI run
       above.
   * - N2
     - Three model rows compared points that the fit itself used.
     - serious
     - model_ugf_low and model_ugf_high compare 0.25 V and VDD - 0.25 V,
       and model_dc_gain the worse of VDD/2 - 0.45 V and VDD/2 + 0.45 V,
       none of them read by the fit. Each row's text names its points.
     - Model bench rows at every corner: 1.67 %, 1.91 % and 1.90 dB worst.
   * - N3
     - The crossing's core gm row stood open after two attempts.
     - minor
     - Third attempt: every PMOS mirror carries 6 uA instead of 5 uA (XMP0
       narrowed), NCASC is lowered by a wider XMN3, and XMP1 is narrowed
       to hold the top sources' cascode margin. Lowering NCASC alone levels
       off at 69.3 uS.
     - ``signoff sim crossings/core.toml core_gm --corner
       ff_hot_low_supply`` on commit a5fca77: 73.9 uS against 72 uS.
       The supply current rises to 229 uA, over the plan's 220 uA budget
       (listed open) and under the specification's 330 uA.
   * - N4
     - A generated file named its run folders by absolute path.
     - minor
     - The datasheet generator names each run by its signoff command and
       the commit of the tree that ran it, and refuses a run older than
       that commit.
     - The first line of doc/datasheet_table.md.
   * - N5
     - The datasheet left out load capacitance, short-circuit current and
       slew rate, and its temperature sweeps predated the benches.
     - minor
     - ``make loadcap`` gives phase margin against load capacitance,
       the short_circuit testbench and the step's post script give the
       other two at every corner, and the sweeps were run again with
       standby current and wake time.
     - Rows short_circuit_source and short_circuit_sink (15.1 and 10.6 mA
       at ff_cold) and slew_rate (2.08 V/us at ss_cold); doc/datasheet.md,
       doc/load_capacitance.md and doc/temperature_sweeps.rst.
   * - N6
     - The core's dummies sit on diffusion islands of their own.
     - minor
     - Each dummy continues its row's end strip, with drain, gate and source
       on that strip's net, its gate tied beside its contact. A gate on the
       rail, as first planned, leaves an off device between two nets, which
       LVS keeps (doc/failures/dummy-gate-on-rail-kept-by-lvs.rst).
     - lvs of signoff/core.toml. The core's figures before and after, in
       doc/layout.md.

Review of the buffer with power-down and of the release, EN filter and top-cell plan
-----------------------------------------------------------------------------------

The buffer with power-down was run again on a clean clone of commit 9094c0c,
its wake-up was plotted at three corners, the loop's margin was measured at
reduced output current, and EN glitches were simulated (W1, W2). The plan for
the release, the EN filter and the top cell was then worked through by hand
(X1 to X8). Unless a row names another run, its figures come from ``signoff
sim`` runs of the named benches at the five corners on commit cc95dff, with
the core extracted and the bias and output blocks as schematics. A whole
``.ci/run`` of commit e49b59b gave the same circuit SIGNOFF PASS in
driverail.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The release handed OUT to the loop while the output pair idled far
       below its current, and OUT rang to 90.8 mV at ss_cold, VDD/2.
     - serious
     - The class-AB control's drains are switched, so the control lines
       settle while flipped voltage followers hold GP and GN just short of
       conduction. Copies of the stacks' top diodes then free the gates in
       one edge. Three attempts are in the wake-excursion note.
     - wake_excursion at five corners and three setpoints, worst 28.0 mV;
       release_passage in signoff/schematic.toml, worst 18.6 ns. The
       residual charge misses at the rail setpoints and stays in
       signoff/pending (release_residual).
   * - W2
     - A 50 ns low pulse on EN shut the buffer down.
     - serious
     - EN passes through 220 kOhm and 1 pF of kit devices into a Schmitt
       trigger ahead of the EN buffer. The shortest pulse that switches it
       is 209 ns at ff_cold.
     - en_glitch_on, en_glitch_off and en_glitch_off_current at every
       corner; the planted fault en_filter_cap_left_out, caught by
       en_glitch_on.
   * - X1
     - Benches that probe devices fail once a block has a layout key, and
       the model bench's wrapper does not fit the top cell.
     - serious
     - The supply testbench keeps iq_ua from its ammeter alone. The
       output-current sweep and its five rows moved to
       bench/output_current.sp in signoff/schematic.toml, beside the
       release testbench. With the top cell drawn, signoff/driverail.toml
       lists driverail alone, and the model bench lists it in cell and
       places the netlist's own driverail. No bench of that configuration
       probes a device or an inner node.
     - quiescent_current in signoff/driverail.toml and the output-current
       rows in signoff/schematic.toml. The model bench on the whole IP
       extracted, commit 5371351 at tt (``signoff sim
       signoff/driverail.toml model --corner tt``): model_agreement
       3.27 %.
   * - X2
     - Planted circuit faults in a drawn block stop reaching the netlist.
     - serious
     - The GP clamp, the half-area Miller capacitors and the EN filter's
       capacitor each patch the block's layout script with its netlist,
       and rebuild with ``make layout``. Each patched copy matches its
       schematic.
     - The faults check of signoff/driverail.toml. On copies of commit
       1a2e4ca at tt: standby_current 12.3 uA, phase_margin 43.5 deg and
       en_glitch_on 756 mV. With the top cell rebuilt from the patched
       block, a copy of commit 5371351 gave standby_current 12.25 uA at tt.
   * - X3
     - A 5 ns arrival window cannot be met and is the wrong measure.
     - serious
     - The second condition is the residual charge, measured from GP and
       GN 1 ns before REL rises to their levels after the wake.
     - release_residual in signoff/schematic.toml: within 0.21 pC at VDD/2
       at every corner, missed at 6 of the 15 runs at the rail setpoints,
       where the gates' quiescent levels move with the load current
       (signoff/pending).
   * - X4
     - en_glitch_off as first written fails at ff_hot.
     - serious
     - The row holds OUT within 1 mV of its power-down value, and a second
       row averages the supply current over the 2 us after the pulse.
     - en_glitch_off and en_glitch_off_current, worst 1.20 uA at ff_hot
       against 2 uA.
   * - X5
     - Half of the quiescent current before hand-over is not reachable.
     - serious
     - The first condition is a passage from under 5 % to over 50 % of
       each output device's quiescent current within 30 ns. The presets
       hold MOP under 1 % and MON under 0.03 % of their quiescent current
       before release.
     - release_passage at every corner and setpoint, worst 18.6 ns (MON at
       ss_hot, VDD - 0.15 V).
   * - X6
     - A switch on GP's side of MABN must pass about 0.81 V at ss_cold.
     - minor
     - An lvt transmission gate, W/L of 10 each, and always-on copies in
       MFP and MFN, so both branches drop alike.
     - class_ab_saturation in signoff/schematic.toml, 59.2 mV at ss_cold
       (57.6 mV before).
   * - X7
     - The EN filter's first stage flips the EN buffer's polarity.
     - minor
     - The trigger's output is high in power-down, so the buffer now makes
       ENI first and ENB from it. In every stage the device that holds the
       power-down level is lvt and the one that is off is standard-Vt.
     - standby_current, 1.03 uA at ff_hot against 2 uA (1.28 uA before,
       the drain switches also cut the class-AB control's leakage).
   * - X8
     - A function row in top.toml would repeat the locked function rows.
     - minor
     - signoff/top.toml carries one short row of its own, the quiescent
       current from the supply testbench's ammeter at every corner, held to
       the specification's 330 uA. The function rows run on the same
       extracted netlist in signoff/driverail.toml only.
     - top_quiescent_current in signoff/top.toml, 215.0 uA (ss_cold) to
       247.3 uA (ff_hot) on commit 9728c9f. The planted GP and GN swap at
       the output stage's entry is caught by lvs there.

Plan changes
------------

* The P pair's n-well is on VDD, not on its common source (S1).
* The P translinear stack keeps its sink in saturation at ss_cold but not the
  plan's 0.1 V reserve (R3). The row stack_sources is its guard.
* The bottom mirror is W = 120 um, L = 2 um, not 60 um by 4 um (D1).
* All three blocks are judged extracted in signoff/driverail.toml, the
  device-probing rows run in signoff/schematic.toml, and signoff/core.toml,
  signoff/bias.toml and signoff/output.toml hold each block's DRC, LVS,
  extraction and one row of its own.
* The res_high_po resistors of the bias block are chains of drawn segments
  of the kit's 0.35 um device (sky130_fd_pr__res_high_po_0p35), which is
  what Magic extracts; the generic device reads 11 % to 14 % lower at equal
  length, so the segments are 8.635 um and 47.72 um long to keep the tt
  values (doc/failures/res-high-po-extracted-model.rst).
* OUT and the output block's supply straps are drawn 13.4 um wide in met4 and
  met3 for 20 mA at 1.5 mA/um. The kit's technology LEF gives 6.8 mA/um for
  met3 and met4 at 90 C and no figure at 125 C, so the straps use a lower
  density than the kit's. The drain and source stubs inside the output rows
  are drawn for the quiescent and load currents, not for a lasting short
  (see the datasheet's section Output drive and short circuit).
* The top cell puts every pin on met4 and runs VDD and VSS from their pins
  to the output stage's straps in met5 spines 13.4 um wide. Magic's LEF
  obstructs met5 only over the macro's own met5, so the datasheet asks the
  chip for a met5 routing blockage over the whole outline. No bias line runs
  beside OUT or a VDD strap, so no shield beyond the VSS spine over the
  channel between the blocks is drawn.
* The model carries two poles beyond the first, so it has three poles in
  all where the plan named two, because one pole overshot the transistors
  (doc/failures/model-single-second-pole.rst). They are fitted to the
  follower's closed loop, because a coincident pair fitted to the open loop
  undershot the extracted transistors at ss_cold
  (doc/failures/model-overshoot-under-the-settling-band.rst).
* The output idles at 137 uA at tt, not 110 uA, and the whole buffer draws
  229 uA (CI run of commit 4e905b4, core extracted), 9 uA over the plan's
  220 uA budget, because the PMOS unit carries 6 uA (N3) and the power-down
  detectors draw 5 uA. The current budget in ``driverail/budget.py`` carries
  the new figure, and the miss is listed in signoff/pending.
* Power-down adds the clamp-release detector of GP and GN (copies of MABP
  and MABN), linear MIM ramps on VABP and VABN, and a wake-up aid of three
  NMOS units on PBIAS, which the plan did not name (P1, P2). The ramps are
  1.25 pF each since the release with gate presets (W1), down from 5 pF.
* The release adds drain switches on the class-AB control, each a
  transmission gate (GN's side was an NMOS alone until it cut the sunk
  short-circuit current, in the note "Sunk short-circuit current cut by a
  drain switch"), two flipped voltage followers with four NMOS units of
  standing current on GN, and a gate-release detector drawing 5.5 uA, which
  the plan did not name (W1).
  The supply current at tt is 234.6 uA.
* The model's EN has no filter, so the model answers a short pulse on EN
  that the transistors reject. No row compares the two there.
* The model's wake-up fit reads the transistors' wake at 0.15 V and is
  compared at 0.4 V, 1.4 V and VDD - 0.15 V. It is not compared at VDD/2,
  where the load already holds OUT at the setpoint in power-down, so the
  model wakes in no time while the transistors settle the release
  disturbance.
