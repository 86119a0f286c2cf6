Follower sweep solved every point from scratch
==============================================

Symptom
-------

The follower testbench, a DC sweep of INP from 0.15 V to VDD - 0.15 V in
10 mV steps, took about 2 s a point, and its log held "Starting dynamic gmin
stepping" once for nearly every point. Because the planted P pair well fault
reruns the row at every corner, the bench alone cost CI several minutes a
corner twice over.

Cause
-----

The run folders of ``signoff sim`` set ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``). In that mode ngspice 45 solves each point of a DC sweep
as a new operating point from its initial junction guesses, and it does not
start from the point before. Solved from scratch, the buffer's first Newton
solve gives up after itl1 iterations and dynamic gmin stepping finds the
point, so every point pays both.

The circuit has no second DC solution behind this. The decks below were cut
from the tt run of commit 1336ae5 and run with ngspice alone. On the
schematic, a sweep of a dummy source that touches nothing else still started
gmin stepping at every point. An 11-point sweep of INP started it at every
point with the compatibility mode, and at 3 points with the mode taken out of
the run folder's ngspice start-up file. Tolerances (reltol from 1e-2 to 1e-6,
abstol, vntol, rshunt, gshunt), itl2 up to 1000, the KLU solver and the
pivoting options changed nothing.

Fix
---

bench/follower.sp sweeps in segments of 11 points and gives each segment
nodesets: OUT at the segment's middle, and the bias lines, the logic of
power-down and release, the output gates and the class-AB stacks at the last
point of the segment before. Each segment is rebuilt with ``alterparam`` and
``reset`` to take its nodesets. The first segment has two points and starts
from the tt operating point at VDD/2, so that the carried guesses fit the
corner before the long segments start. Every point is still the DC operating
point at its setpoint, and the setpoints are the same as before.

From the nodesets, the last Newton step of a point stopped as soon as it met
reltol, which at the configuration's 1e-4 left OUT up to 50 uV away from the
old sweep at tt. The deck therefore sets reltol to 1e-6.

The table compares ``signoff sim signoff/driverail.toml follower --corner
CORNER`` on commit 1336ae5 (before) and on commit dedf2ab (after).

.. list-table::
   :header-rows: 1

   * - Corner
     - Points
     - Gmin stepping, before
     - Gmin stepping, after
     - Time, before
     - Time, after
     - error_mv, before
     - error_mv, after
   * - tt
     - 151
     - 146
     - 0
     - 241 s
     - 19 s
     - 0.2571523
     - 0.2571529
   * - ss_cold
     - 133
     - 127
     - 1
     - 215 s
     - 22 s
     - 0.0792268
     - 0.0792268
   * - ff_hot
     - 169
     - 163
     - 0
     - 264 s
     - 22 s
     - 1.1802233
     - 1.1802234

OUT moved by at most 0.56 uV at any point of the three corners.

With tests/faults/p_pair_well_on_source.patch applied and ``make layout`` run
on a copy of commit dedf2ab, the bench gave 8.858 mV at ff_hot, against the
5 mV limit, and 0.294 mV at tt, each in 19 s with no gmin stepping. The same
copy with the deck of commit 1336ae5 gave 8.858 mV at ff_hot in 286 s, and
OUT differed by at most 0.34 uV between the two decks.

The runs above had the three blocks extracted and joined by the schematic
top level. signoff resolves the inner nodes of the nodesets in the flat
netlist of the whole IP as well: on commit 1501daf, with the top cell
listed alone, ``signoff sim signoff/driverail.toml follower --corner tt``
took 20 s with no gmin stepping and gave 0.2571529 mV.

Not changed
-----------

The model bench writes its own transistor follower deck, three DC sweeps of
31 points in all, and meets the same behaviour. In ``signoff sim
signoff/driverail.toml model --corner tt`` on commit dedf2ab that deck took
56 s of the bench's 181 s and started gmin stepping at all 31 points. The same
segments and nodesets would apply there.
