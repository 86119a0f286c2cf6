Narrow fingers in the class-AB control slow the loop
====================================================

Symptom
-------

The first drawn cut of driverail_output (commit 0adfa37) was clean in both
DRC decks and matched its schematic, but with the block extracted the
loop's crossover at tt fell from 4.65 MHz to 3.61 MHz and the phase margin
from 65.5 deg to 63.5 deg (``signoff sim CONFIG loopgain --corner tt``,
where CONFIG is signoff/driverail.toml, and a copy of it that gives
driverail_output its layout key). Extracted netlists with the wiring
capacitance on GP and GN, on OUT, or on the control lines and stacks taken
out gave 3.67 MHz to 3.75 MHz, so the wiring was not the cause.

Cause
-----

XMABN and XMFN were drawn in common centroid as four fingers of 2 um each,
which LVS accepts as one device of 8 um. The lvt NMOS model is binned by
finger width, and a 2 um finger has another threshold and another current
factor than the 8 um finger of the netlist. MABN sets the output pair's
current through the N translinear loop with XMTN1, XMTN2 and MON, so the
quiescent current and with it the loop's crossover moved.

Fix
---

XMABN and XMFN keep one 8 um finger each, placed mirrored about their
sources between shorted dummies. The crossover is then 4.39 MHz and the
phase margin 64.5 deg (commit f253a92, same command). A finger may be
split only where the netlist gives the same finger width (its W over nf).
