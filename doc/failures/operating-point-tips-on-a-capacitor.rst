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

Two changes, because no solver option alone is safe.

signoff/driverail.toml sets itl1=1000 beside reltol, so the first Newton
solve may take up to 1000 iterations. With it every case of the table gives
no failed stage, and so do the cases with only one of the two switches and
with both as lvt. It is not enough on its own: in ``make sweeps`` on commit
8c6d74a, which carries it, the open-loop testbench at tt, -40 C, 1.62 V and a
common mode of 0.3 V still fell to the transient operating point and its
post script read a gain under 1 at 0.01 Hz. The same deck, copied to another
folder with only the path of its netlist include changed, converged with no
failed stage: the stage that converges turns even on the length of a file
name.

The model bench therefore no longer needs Newton to win. Its open-loop deck
sets the inputs either side of the common mode by a differential voltage
that an ideal servo from OUT sets at DC and the AC drive rides on. The drive
is purely differential, the gain is still v(out) over v(inp) - v(inn), and
the servo acts at once, so ngspice's transient operating point settles. Every
deck of the bench now settles that way, so its log check passes ngspice's
warnings that gmin or source stepping failed, which only hand over to the
next stage, and still fails on a transient operating point that fails, on a
time step too small and on every other failure. The transient operating
point runs 100 us instead of 10 us, so a buffer solved from power-up has
woken before it is read. Forced onto the transient operating point alone
(``optran 0 0 0 100n 100u 0``), the new open-loop deck at ss_hot gave the same
gain curves as by Newton within 5e-5 at every frequency of six common modes.
Against the old deck at ss_hot, the transistors' unity-gain frequency at
0.25 V moved from 2.1239 MHz to 2.1269 MHz (the inputs are no longer fed
through 2 kOhm) and the DC gain at mid-supply by 0.0001 dB (``signoff sim
signoff/driverail.toml model --corner ss_hot`` on copies of commit 8c6d74a
with each deck). With the 5 fF capacitor in place and without itl1, the new
deck converged at every common mode.

The option does not loosen a tolerance: a point that converges meets
reltol, abstol and vntol as before. The locked open-loop testbench keeps its
servo through 1 GH and 1 F, because the row openloop_drive_check holds INN
quiet there; where its operating point falls to the transient run, its post
script fails the run, as in the sweep above, so it cannot pass on a wrong
figure. signoff/schematic.toml and the crossing configuration keep ngspice's
default; the pairs testbench in schematic.toml has its own fix (the note
"Pairs testbench operating point at ss_cold").
