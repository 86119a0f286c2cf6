Pairs testbench operating point at ss_cold
==========================================

Symptom
-------

Once the power-down circuit was added, ``signoff sim signoff/schematic.toml
pairs --corner ss_cold`` read a transconductance of 0.03 uS at about a dozen
of its 163 common modes, so pair_gm_range failed there. The circuit of that
commit (1e324a0 and later on the power-down work, with the 5 uA PMOS unit)
already needed gmin stepping at 158 of the points.

Cause
-----

The testbench solves one operating point a common mode, with OUT held at
mid-supply by a DC servo through 1 GH and 1 F. Where gmin and source stepping
fail, ngspice falls back to a transient operating point, which the servo's
1 F never lets settle, so gm is read on an unsettled circuit. Removing the
power-down devices one group at a time made it worse, not better, so the
Newton path as a whole is marginal there, not one element.

Status
------

With the 6 uA PMOS unit of the third crossing attempt, every point from
0.15 V to VDD - 0.15 V converges at the five locked corners (``signoff sim
signoff/schematic.toml pairs --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on
commit a5fca77: pair_gm_range 109.3 uS worst, at ff_hot). One point outside
the row's range still fails at ss_cold: gm_sum_min_us, the least gm from 0 V
to VDD, reads 0.035 uS at 0.02 V. No row reads that figure.
