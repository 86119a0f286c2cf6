Wake-up excursion doubled by the ready detector's wiring at ff_cold
====================================================================

Symptom
-------

With all three blocks extracted, CI's run of signoff/driverail.toml on commit
c1677a2 gave wake_excursion 40.35 mV at ff_cold with the setpoint at 0.15 V
and 37.6 mV at VDD/2, against 17.0 mV at ff_cold, VDD/2, in the CI run of
commit 27a8a2e, where only the core was extracted. The row is met at every
corner and setpoint (50 mV), but its margin fell from 21.9 mV to 9.65 mV.

Cause
-----

``signoff sim ... powerdown --corner ff_cold --at vset=0.15`` on copies of
signoff/driverail.toml that leave one block as its schematic gave 20.4 mV with
the bias block as schematic, 30.8 mV with the output block and 40.2 mV with
the core. Grounded capacitors placed on the bias schematic at the extracted
nets' totals then split the bias block's share: the ready and EN nodes
together gave 40.6 mV, the bias lines and generators together 17.8 mV, and
69 fF on DET alone 40.5 mV (RDYB alone 22.5 mV, RDY alone 20.5 mV).

DET is the ready detector's output, where a PMOS unit on PBIAS works against
half an NMOS unit on NBIAS. Near the switching point the two currents almost
cancel, so DET slews on a small difference, and its 69 fF of wiring (a bus in
each of four rows and a trunk lane) delays ready. The wake-up aid on PBIAS
runs until ready, so it pulls PBIAS further, and the output stage is released
from a bias that has further to recover.

Status
------

Not fixed. Shortening every bus of the bias block's rows to its last via, on
a copy of commit 8517c37, cut DET to 60 fF and left the excursion at
40.1 mV, so most of DET's capacitance is in its trunk and crossings. A
detector that slews on more current, or DET's devices placed side by side
with a local route, is the next step when the bias block is changed again.
