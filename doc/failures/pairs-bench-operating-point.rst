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

Since the EN filter and the gate release
-----------------------------------------

With the EN filter's Schmitt trigger and the release with gate presets in the
circuit, the fallback returned at ss_cold: in the CI run of commit e49b59b, 128
of the 163 points fell back to a transient operating point, and
pair_gm_range read 0.37 uS at 1.27 V (at least 72 uS). The other four
corners converge at every point and read 109 uS or more. Either change alone
tips it over: with the earlier output block and the new EN filter, or the new
output block and the earlier bias block, the row still fails at ss_cold.

Three changes to the testbench were tried on copies and dropped, because none
brought every point back: gmin raised from 1e-12 S to 1e-10 S (26 points still
fell back) and to 1e-9 S (22 points), initial node values for the power-down
logic and OUT (17 points before the run was stopped), and a sweep from mid-supply outward. A single
operating point at a failing common mode converges with gmin at 1e-10 S, so
the failures depend on the path that the sweep takes, not on a missing
solution. The pairs and the summing stage themselves did not change, and
core_gm_min, which reads the extracted core's transconductance at every corner
in ``signoff/core.toml``, holds.

Fix
---

The fallback itself was never the fault: the servo was. ngspice's transient
operating point runs 10 us, and a servo that has to pass DC and block the 1 kHz
test tone through 1 GH and 1 F takes hours of circuit time to settle, so
whatever the fallback returned was read as it stood. The testbench now servoes
the differential voltage directly (an E source from OUT against mid-supply),
adds the AC drive in series with it, and sets INP and INN about the common mode
at plus and minus half of that sum, so the AC drive stays purely differential
and the common mode carries no AC. gm is the pairs' AC drain currents over the
AC voltage between the inputs, which the servo's closed AC loop does not
change. The fallback now settles inside its run.

On commit fb25994 with this testbench (``signoff sim -j 2
signoff/schematic.toml pairs --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``),
125 of the 163 points at ss_cold still take the transient fallback, and each
of them finishes it. pair_gm_range reads 148.65 uS at ss_cold, and the other
four corners agree with the old testbench's figures of the CI run of commit
e3c8fb6 within 0.03 % (worst 109.32 uS at ff_hot, against 109.30 uS), as do
gm_n_mid_us and gm_p_mid_us at ss_cold (139.79 uS and 160.51 uS in both). The
row has left ``signoff/pending``.
