Short lvt clamps on GP and GN cost DC gain at ff_hot
====================================================

Symptom
-------

With the GP and GN clamps at W = 1 um and L = 0.5 um, dc_gain at ff_hot fell
from 81.0 dB to 79.0 dB (``signoff sim signoff/driverail.toml openloop
--corner ff_hot``), while tt stayed at 87.6 dB.

Cause
-----

GP and GN are the summing stage's high-impedance outputs. An lvt device at
0.5 um, off with 0.4 V to 0.6 V across it, has an output conductance at
125 C and the fast corner that is no longer small against the cascodes'.

Fix
---

Both clamps are 2 um long. dc_gain at ff_hot read 80.9 dB again, and the
power-down figures moved by a few mV (powerup_excursion at most 31.7 mV, at
ss_cold).
