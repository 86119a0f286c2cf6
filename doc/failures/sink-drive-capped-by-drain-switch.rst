Sunk short-circuit current cut by a drain switch
================================================

Symptom
-------

In the CI run of commit c797b9a, the first with the release with gate
presets, short_circuit_sink read 1.28 mA at ss_cold, 2.39 mA at tt and
4.49 mA at ff_cold, against 6.29 mA, 6.83 mA and 10.58 mA in the CI run of
commit 4e905b4 before it. The row was still met, because its limit is a
largest current (20 mA), and short_circuit_source had not moved (15.02 mA
against 15.07 mA at ff_cold). No other row moved by more than a tenth of its
margin.

Cause
-----

The release put a drain switch in each branch of the class-AB control. On
GP's side it was a transmission gate, because GP sits up to 0.81 V below VDD,
but on GN's side an lvt NMOS alone (XMABPS), because GN sits near 0.6 V in
use. With OUT held at VDD and the setpoint at VSS, the loop drives GN to VDD
through MABP and that switch, and an NMOS passes only up to a threshold below
its gate, so GN stopped there and MON was never fully on. A copy of the
circuit with a PMOS beside XMABPS gave 10.57 mA at ff_cold again
(``signoff sim signoff/driverail.toml short_circuit --corner ff_cold`` on a
copy of commit c797b9a).

Fix
---

GN's switch is a transmission gate too: XMABPT, a PMOS of the same size with
its gate on RELB, and XMFPT, its always-on copy in the floating source so
both branches still drop the same. The first trial made both PMOS lvt, which
raised standby_current at ff_hot from 1.03 uA to 1.17 uA, because the off
switch pulled DABP down and opened the full supply across MABP's off
leakage. Both are standard-Vt: the PMOS conducts only with GN high, where
its gate drive is near VDD. With them, on a copy of commit c797b9a
(``signoff sim -j 2 signoff/driverail.toml short_circuit --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``, and the powerdown testbench the same way
at the setpoints 0.15 V, VDD/2 and VDD - 0.15 V), short_circuit_sink reads
6.27 mA at ss_cold and 10.57 mA at ff_cold, standby_current 1.031 uA at
ff_hot, and wake_excursion 28.14 mV at worst (28.03 mV before). At tt,
against the CI run of commit c797b9a: quiescent current 234.61 uA (234.61),
phase margin 65.89 deg (65.91), follower error 0.2582 mV (0.2581),
output_leakage and both en_glitch rows unchanged in their first three
digits, and release_residual 0.321, 0.134 and 0.615 pC at the three
setpoints (0.321, 0.134 and 0.616). Phase margin at ff_cold reads 62.72 deg
(62.74 deg).

The short_circuit rows guard only the largest current. A sink drive cut by
five would have stayed within them, so this was found by comparing the two
CI runs' figures, not by a row.
