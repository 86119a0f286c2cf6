Operating points that tip on a capacitor
========================================

Symptom
-------

The CI run of commit d2dadac, the first with GN's drain switch as a
transmission gate, ended driverail.toml SIGNOFF FAIL. The model bench
stopped at ss_hot, because its transistor open-loop deck's log held
"Warning: Dynamic gmin stepping failed", and at two of its common modes
ngspice went on to its transient operating point. Every model row lost its
ss_hot figure, and the planted fault aimed at model_phase_margin could catch
nothing. The locked open-loop testbench's logs at ff_hot held the same
warning, but there gmin or source stepping converged.

Cause
-----

The model bench rejects a log with any failed stage, because a transient
operating point under its decks' DC servo (1 GH and 1 F) never settles, so
the figures read from it would be wrong. The stages failed because the first
Newton solve gave up at ngspice's limit of 100 iterations, and where it gives
up depends on the matrix's numbers, not on the circuit's solution. On the
deck written by that CI run, run with ngspice alone:

.. list-table::
   :header-rows: 1

   * - Netlist, ss_hot
     - Lines with "failed"
     - Transient operating points
   * - as in commit d2dadac
     - 13
     - 2
   * - without the two new PMOS switches
     - 0
     - 0
   * - without them, and 5 fF from DABP to GN
     - 24
     - 5
   * - with XMABPT's gate on VDD, so it is always off
     - 8
     - 2
   * - as in commit d2dadac, itl1=1000
     - 0
     - 0

A capacitor takes no part in an operating point, so the 5 fF case shows that
the earlier clean logs were luck. Raising gmin to 1e-10 S or adding 1 TOhm
from every node to ground (rshunt) still left a transient fallback; more
gmin steps made it worse.

Fix
---

signoff/driverail.toml sets itl1=1000 beside reltol, so the first Newton
solve may take up to 1000 iterations. With it every case of the table gives
no failed stage, and so do the cases with only one of the two switches and
with both as lvt. The model bench at the five corners (``signoff sim -j 2
signoff/driverail.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on
a copy of commit d2dadac with the option) ran every deck with no failed
stage and met every model row: model_agreement 3.88 % at tt (3.90 % in the
CI run of commit c797b9a), model_phase_margin 63.16 deg at ff_cold
(63.18 deg), model_wake_time 5.89 % at ff_hot (5.89 %).

The option does not loosen a tolerance: a point that converges meets
reltol, abstol and vntol as before. signoff/schematic.toml and the crossing
configuration keep ngspice's default; the pairs testbench in schematic.toml
has its own fix (the note "Pairs testbench operating point at ss_cold").
