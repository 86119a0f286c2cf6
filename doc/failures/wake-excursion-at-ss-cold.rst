Wake-up rings past 50 mV in the cold
====================================

wake_excursion is met at every corner and setpoint since the release with gate
presets (commit 044d790 and cc95dff), worst 28.0 mV. The figure that stands for
it on the schematic, release_residual, still misses at the rail setpoints and
stays in ``signoff/pending``, for the reason given in Charge left at the rail
setpoints below.

Symptom
-------

At commit 726b11b, ``signoff sim -j 3 signoff/driverail.toml powerdown
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15``
gives every wake_excursion figure within 50 mV except two at ss_cold: 90.8 mV
at VDD/2 and 57.1 mV at VDD - 0.15 V (45.5 mV at 0.15 V). The worst elsewhere
is 42.2 mV at ff_cold, 0.15 V. OUT rings at about 2.5 MHz for about 1 us after
GP and GN are freed, while the wake itself is short (2.3 us to 2.8 us at
ss_cold).

The temperature sweeps show that the cold drives it more than the slow
process. ``make sweeps`` on commit 4e905b4 (tt, setpoint VDD/2,
``doc/temperature_sweeps.rst``) gives 80.7 mV at -40 C and 71.1 mV at -25 C
at 1.62 V, and 82.3 mV, 72.7 mV and 54.3 mV from -40 C to -10 C at 1.98 V.
From 5 C up every point is within 39 mV. ff_cold is within 42.2 mV at every
setpoint, so the fast process alone holds it at -40 C.

Cause
-----

GP and GN are freed as the class-AB control starts to conduct. At ss_cold
VABP must still fall from about 0.9 V to its final 0.13 V, only 42 mV above
the P stack sink's VDsat (row stack_sources), so for the next 0.8 us the
output pair runs at a fraction of its quiescent current. The output pole sits low while the loop takes over
the gates' travel, and the loop rings.

Each gate must travel from its rail to its quiescent level, and the two
travels differ by an amount that changes sign over the corners:

======== ============= =============
Corner   GP from VDD   GN from VSS
======== ============= =============
ss_cold  0.81 V        0.66 V
tt       0.63 V        0.63 V
ff_hot   0.41 V        0.58 V
======== ============= =============

Any path that lets the gates go while the control lines are near their final
levels moves charge from GP to GN, through MABP and MABN. GN has the smaller
capacitance, so at ss_cold it reaches its level first and MON sinks while MOP
is still off. A fixed skew or capacitance between the two sides can therefore
not cure every corner.

What was tried
--------------

Every trial was made on a scratch copy, the last seven on 726b11b. Their
figures come from the same powerdown command, or from ngspice on a copy of its
run deck followed by ``python3 -m driverail.post powerdown``, and are at
ss_cold, VDD/2 unless stated otherwise. None of them was kept.

.. list-table::
   :header-rows: 1

   * - Trial
     - wake_excursion
   * - Ramps of 2.5 pF and 10 pF instead of 5 pF
     - 83 mV and 94 mV
   * - Gates freed at half a unit or a whole unit in the copies instead of a quarter
     - 85 mV and 56.4 mV, ff_hot 55.9 mV
   * - Gates held until both control lines are near their final levels, sensed by copies of the translinear stacks
     - 50 mV, tt 865 mV
   * - Clamps that let go over about 1 us (larger MIMs on GDN and GDNB, weak inverter pull-up)
     - 88.9 mV, tt 76.2 mV
   * - XCKP alone resized, sides of 35 um to 50 um (XCKN at 50 um)
     - 31.4 mV to 95.4 mV
   * - Series switches in the drains of MABP and MABN, open while the gates are held, gates freed when copies of XMTP1 and XMTN1 carry half a unit
     - 113 mV
   * - As above, the switch gates ramped by quarter units into 1 pF
     - 57 mV to 105 mV
   * - As the series switches, with GN's clamp and MABN's switch on a second inverter after GDNB, so the gates are freed in about 10 ns
     - 90.4 mV, tt 35.7 mV, ff_hot 37.6 mV
   * - As above, with a MIM from GP to that inverter's output, so the release edge pulls GP down
     - 29.9 mV to 70.2 mV, ff_hot 96.5 mV at 0.45 pF
   * - Stack sink and source gates fed through about 120 kOhm and 2 pF, held off until ready, with the ramps kept and cut
     - 92.6 mV, 796 mV with the ramps cut
   * - Control drains to the rails while waking, then handed over to the opposite gate
     - 291 mV, tt 227 mV

Notes on these trials:

* The resized XCKP is a knife edge. 44 um gives 31.4 mV here, but 43 um and
  45 um give 54.6 mV and 62.5 mV, and 44 um still gives 56.5 mV at VDD - 0.15 V
  and 52.5 mV at ff_hot, VDD/2.
* The series switches stop the crowbar that defeated the held-gate trial.
  Freed in one step, the gates cross in about 50 ns and GN arrives about
  20 ns ahead of GP. With ramped switch gates, each switch bounds only one
  gate, and the other path still moves GN with GP. The switches also raise
  the quiescent supply current by about 3 uA at tt and ff_hot, so the locked
  rows would need a fresh run.
* The fast release still leaves GP about 20 ns behind GN. A kick from the
  release edge onto GP makes up the charge at ss_cold (0.45 pF gives
  47.3 mV, 0.65 pF 29.9 mV), but the kick has the wrong sign at ff_hot, where
  GN has the longer travel.
* With the 5 pF ramps kept, the stack soft start changes nothing, because the
  lines still slew at 1 V/us before their stacks conduct. With XCKP removed
  and XCKN cut to 1 pF, the lines reach their levels while the gates are
  still held.
* Routing the control drains to the rails lets each gate settle on its own
  line, but the rail paths overpower the gate clamps before release, and the
  handover kicks GP by 0.4 V. While the drains go to the rails, the gates are
  low-impedance nodes, so the loop has little gain and OUT sits 110 mV low.

A hazard was found on the way. A PMOS pass device cannot carry PBIAS at
ss_cold (0.385 V there), so a switch on that line must be an NMOS. With such
a fault the N stack never started and OUT settled 174 mV above the setpoint,
yet every wake row read as met, because wake_time and wake_excursion are
judged against OUT's own final level. When you try a candidate, check OUT's
final level and the supply current against the setpoint and the quiescent
figure as well.

Transition figures
------------------

Two rows of ``signoff/schematic.toml`` judge a release of the output stage on
the first wake, at every corner and at setpoints of 0.15 V, VDD/2 and
VDD - 0.15 V. The release testbench (``bench/release.sp``) ramps the supply
with EN low, raises EN at 15 us and runs 15 us past it. The gates count as
freed when node REL inside driverail_output rises through VDD/2. The gate
levels at release are taken 1 ns before that edge, and the quiescent currents
and gate levels at the end of the run, which must have settled.

* release_passage judges the longer of MOP's and MON's passages, each from
  the current's first rise through 5 % of its quiescent value after it was
  last under 5 % at or before the release, to its first rise through 50 %
  after that. Its limit is 30 ns.
* release_residual judges the magnitude of 5.4 pF x (GP at release - GP
  quiescent) - 4.4 pF x (GN quiescent - GN at release). Its limit is 0.35 pC.

The testbench also prints a second reading of each passage, which starts at
the last rise through 5 % before the 50 % crossing, so it leaves out the
spikes that come before the current's main rise (mop_passage_last_ns and
mon_passage_last_ns), and the residual taken from the rails, with GP from VDD
and GN from 0 V (residual_rails_pc). Neither is judged.

Today's circuit has no REL node, so both rows fail and stand in
``signoff/pending``. The figures below come from a scratch copy of commit
6e4b15f in which GDNB, the node that frees GP's clamp, was renamed REL. The
copy was not committed. The command was ``signoff sim -j 2
signoff/schematic.toml release --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at vset=0.15,vdd/2,vdd-0.15``. At VDD/2 it gave the following, with the
second reading of each passage in parentheses:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOP passage
     - MON passage
     - Residual at release
     - Residual from the rails
   * - ss_cold
     - 323 ns (70 ns)
     - 646 ns (257 ns)
     - +2.04 pC
     - +1.42 pC
   * - ss_hot
     - 344 ns (344 ns)
     - 420 ns (420 ns)
     - +0.36 pC
     - +0.32 pC
   * - tt
     - 234 ns (234 ns)
     - 352 ns (190 ns)
     - +0.70 pC
     - +0.64 pC
   * - ff_cold
     - 216 ns (216 ns)
     - 367 ns (158 ns)
     - +0.95 pC
     - +0.74 pC
   * - ff_hot
     - 411 ns (411 ns)
     - 384 ns (384 ns)
     - -0.35 pC
     - -0.35 pC

Every one of the 15 runs misses release_passage, the best with 159 ns
(ff_cold, VDD - 0.15 V). Near a rail the device that carries the load current passes
quickly (MON in 26 ns to 51 ns at 0.15 V, MOP in 41 ns to 174 ns at
VDD - 0.15 V), and the other takes 159 ns to 405 ns. release_residual misses
at 13 of the 15 runs, worst +2.04 pC at ss_cold, VDD/2. It is met only at
ff_hot, with -0.12 pC at 0.15 V and -0.02 pC at VDD - 0.15 V. ss_hot and
ff_hot at VDD/2 miss by a few fC.

The first reading reproduces the passages that the architecture gives for
commit 9094c0c within 5 ns, except MOP at tt (234 ns against 220 ns), where
both readings agree. Runs of the same copy with a 20 ns time step (234 ns)
and with the core extracted (229 ns) did not close that gap. The residual
from the rails matches the architecture's +1.42, +0.64 and -0.35 pC. The
residual at release is larger at ss_cold, because GN's clamp lets go as GDN
falls, before REL rises: at the release GN has already risen by 157 mV,
whereas GP has fallen by only 13 mV.

To judge a candidate, run the same command on your copy of the circuit. Its
output block must contain a node named REL that rises when the gates are
freed.

Three attempts on the release
-----------------------------

Every attempt keeps the core as it is and changes driverail_output alone. All
three share these parts:

* Drain switches on MABP and MABN, open until release, so that the control
  lines settle on their stacks while nothing crowbars between the gate clamps
  (an lvt NMOS on GN's side, an lvt transmission gate on GP's side), and
  always-on copies of them in the floating source MFP and MFN. After the
  attempts, GN's side became a transmission gate as well, with a
  standard-Vt PMOS, because the NMOS alone capped GN in overload (the note
  "Sunk short-circuit current cut by a drain switch").
* A release detector on copies of the stacks' top diodes XMTP1 and XMTN1,
  whose current stays near zero while the lines slew, followed by three
  inverters, so that REL and RELB switch within a few ns.
* Gate presets that take GP and GN from their rails to a level just short of
  conduction while the lines settle, so that only a short, balanced travel is
  left for the control after release.

They differ in how the presets are made. Each was judged by wake_excursion
at five corners and three setpoints, OUT's final level against the setpoint,
the supply current after the wake against the supply testbench's quiescent
figure, and the two transition figures. Sizes were tuned at ss_cold, tt and
ff_hot at VDD/2 before each full run.

The first two attempts were run on scratch copies of commit 9094c0c, with
``signoff sim signoff/driverail.toml powerdown --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15`` on a copy of
the powerdown testbench that also wrote the @m currents of XMOP and XMON, GP,
GN and REL. Their transition figures were read from that copy with the gate
levels at REL's crossing and each passage from the last time under 5 % before
the first 50 % crossing, so they are close to, but not the same reading as,
the release testbench's. The third attempt was run on the committed circuit
with the powerdown and release testbenches themselves.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 20 18

   * - Attempt
     - Presets
     - wake_excursion, worst
     - Passage, worst
     - Residual at VDD/2
   * - 1
     - copies of MABP and MABN, narrower, with their drains switched to the
       rails (S followers on the control lines)
     - 37.0 mV (ff_hot, VDD/2)
     - 22 ns at VDD/2, 444 ns at 0.15 V
     - +0.03 pC to +0.43 pC
   * - 2
     - as 1, with two units of standing current on each gate so that the
       followers' level moves less with the branch current
     - 39.6 mV (ff_hot, VDD/2)
     - 27 ns at VDD/2, 125 ns at 0.15 V
     - +0.24 pC to +0.50 pC
   * - 3
     - flipped voltage followers on the control lines, which sink or source
       the whole branch current, with smaller line ramps
     - 28.0 mV (ss_hot, VDD/2)
     - 18.6 ns (ss_hot, VDD - 0.15 V)
     - -0.10 pC to +0.21 pC

Attempt 1 met wake_excursion everywhere, but its presets follow the summing
stage's branch current. Before the loop closes OUT sits at its power-down
value, so at a setpoint of 0.15 V the input pairs are fully steered and GN's
branch draws only about 2 uA instead of 15 uA. The narrow follower then holds
GN 0.25 V higher, MON conducts about 20 % of its current before release and
OUT starts to slew early. Its residual at 0.15 V was +0.9 pC to +1.0 pC, and
MON's passage 444 ns at ss_cold. Two more sizings of the same presets (MABP
copy 6 um or 5.5 um, MABN copy 0.6 um or 0.55 um) moved the residual at VDD/2
within 0.35 pC at every corner but raised wake_excursion at ss_hot to 43 mV.

Attempt 2 added two PMOS units into GP and two NMOS units out of GN during the
hold. The steering moved GN by half as much, but the residual rose at every
setpoint, and the devices would have cost about 600 um2.

Attempt 3 is the one kept. The followers carry a unit each and are biased
from the control lines, XMFAO and XMFBO take whatever branch current reaches
the gates, and four NMOS units keep GN's follower regulating when its branch
draws less than the follower's own current. The gates' presets no longer
move with the setpoint. The 5 pF release ramps went down to 1.25 pF each
(1,250 um2 of MIM against 5,000 um2). Without ramps, wake_excursion rose to
49 mV at ff_hot, because the gates then leave their rails within a few tens
of ns and their unequal travels reach OUT through CMP and CMN before the load
can take them up. Its release detector first compared the stacks' copies
with three quarters of a unit, which gave the same wake_excursion but left
two of 30 mismatch samples at tt with the gates never released (the supply
testbench's output_current_spread read 0.27 against 0.12). The detector now
compares with half a unit and 0.8 pF on RDN lets the lines finish settling,
and output_current_spread reads 0.047 at tt. With the GP follower's well on
its own source, the model bench's operating point at ff_hot needed source
stepping, so the well now sits on GP.

The figures of attempt 3 come from commit cc95dff::

    signoff sim -j 3 signoff/driverail.toml powerdown --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15
    signoff sim -j 2 signoff/schematic.toml release --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_excursion (0.15 V, VDD/2, VDD - 0.15 V)
     - MOP and MON passage at VDD/2
     - Residual (0.15 V, VDD/2, VDD - 0.15 V)
   * - ss_cold
     - 15.1, 21.8, 24.3 mV
     - 12.7 ns, 12.3 ns
     - +0.03, +0.14, +0.26 pC
   * - ss_hot
     - 19.2, 28.0, 11.2 mV
     - 13.8 ns, 14.3 ns
     - -0.53, -0.03, +0.49 pC
   * - tt
     - 16.7, 17.6, 19.6 mV
     - 11.6 ns, 11.8 ns
     - -0.32, +0.13, +0.62 pC
   * - ff_cold
     - 14.6, 17.0, 19.0 mV
     - 9.1 ns, 7.6 ns
     - -0.22, +0.21, +0.67 pC
   * - ff_hot
     - 25.5, 27.2, 8.7 mV
     - 15.5 ns, 10.3 ns
     - -0.66, -0.10, +0.51 pC

release_passage is met at every run, worst 18.6 ns (MON at ss_hot,
VDD - 0.15 V). OUT's final level after the wake is within 1.2 mV of the
setpoint at every run (1.18 mV at ff_hot, 0.15 V, the buffer's own follower
error there), and the supply current after the wake is the quiescent figure
of the supply testbench (234.7 uA at tt and VDD/2 against 234.6 uA).
wake_time is at most 2.96 us (ss_cold), inside the 5 us goal, and
shutdown_time at most 0.76 us (ss_hot, VDD - 0.15 V) with the EN filter's
delay included.

Charge left at the rail setpoints
---------------------------------

release_residual misses at 6 of the 15 runs, all at 0.15 V or VDD - 0.15 V,
worst +0.67 pC at ff_cold and VDD - 0.15 V. The presets cannot know the load
current that the loop will set after release. At 0.15 V MON carries the load
current and MOP about half its mid-supply current, and at VDD - 0.15 V the
other way round, so the gates' quiescent levels move with the setpoint. From
0.15 V to VDD - 0.15 V, GP's level falls by 0.11 V at ss_cold and 0.19 V at
ff_hot, and GN's by 0.03 V to 0.08 V. At 5.4 pF and 4.4 pF that is 0.7 pC at
ss_cold, 1.0 pC at tt and 1.4 pC at ff_hot, so the residual spans twice the
0.35 pC limit or more at every corner for any preset fixed before the loop
closes. Attempt 3 centres it at VDD/2, where it is within 0.21 pC at every
corner. At the rail setpoints OUT slews toward the setpoint after release,
so the charge left between the gates adds to that slew, and wake_excursion
there stays at 25.5 mV or less. A preset that followed the setpoint would
have to follow the steered input pairs by a set amount, which attempt 1 shows
the followers do by 0.25 V where 0.03 V was needed. The row stays in
``signoff/pending`` with these figures.
