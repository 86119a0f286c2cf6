Open-loop bench stopped on db of zero
=====================================

Symptom
-------

The openloop bench at ff_hot with vcm = 0.3 V stopped with ``argument out of
range for db``, so the row ugf_near_rails had no value at that corner.

Cause
-----

The self-check took ``db(v(inn)/v(inp))``. With the 1 GH choke and the 1 F
capacitor, v(INN) underflows to exactly zero at some frequencies, and ngspice
refuses the logarithm of zero.

Fix
---

The ratio is taken as a magnitude with a floor of 1e-15 before the logarithm.
The check still reads about -260 dB at the unity-gain frequency, far below the
input's drive.
