Model with one pole beyond the first overshot the transistors
=============================================================

Symptom
-------

The first cut of ``model/driverail.va`` carried the dominant pole and one
more, with the second pole set so that the model's phase margin matched the
transistors' at mid-supply. On a 2 mV step at tt the model overshot by 3.1 %
against the transistors' 2.0 %. In the first runs of ``signoff sim
signoff/driverail.toml model`` at every corner, the 20 mV step's 1 % settling
time was 51 % off at ss_cold, against the 20 % of the model agreement row,
because the model's overshoot crossed the 1 % band and the transistors' did
not.

Cause
-----

The buffer's loop gain falls off beyond the unity-gain frequency through
several nearby poles (the output pole, the bottom mirror's doublet and the
folding nodes). One pole placed to give the right phase at the unity-gain
frequency gives the wrong magnitude slope around it, so the closed loop's
peaking differs even though the phase margin agrees.

Fix
---

The model carries the poles beyond the first as one coincident pair
(``fp2`` and ``fp3``, set equal). The model bench fits that pair and the
unity-gain frequency to the transistors' open-loop response from half to
twice the unity-gain frequency at mid-supply. The model then has three poles
in all, where the specification names two. In the CI run of commit a120c95
the model agreement row read 7.3 % at tt and less at the other corners, and
the model's phase margin stayed within 0.6 deg of the transistors' at every
corner.
