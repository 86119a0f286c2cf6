Model operating point lost to a swing wall of 1 mV
==================================================

Symptom
-------

With the power-down circuit merged, ``signoff sim signoff/driverail.toml
model --corner ff_cold`` stopped with "Transient op failed, timestep too
small" in the model's first deck. Every model deck at that corner failed
alike, and the same parameters failed on the model from before EN was added.

Cause
-----

At ff_cold the transistors' follower error near VDD stays under 0.07 mV and
is not monotonic, so the high swing wall hardly matters to the fit. The fit
left ``khigh`` on its lower bound of 1 mV, where the wall's leak grows by e
every millivolt. Newton's iterations from the zero start then step far past
the wall, and the leak's slope is too steep for the operating point to be
found.

Fix
---

The model bench bounds ``klow`` and ``khigh`` at 5 mV or more. At 3 mV and
5 mV the same parameters gave an operating point in every model deck. The
other corners' fits lie between 17 mV and 46 mV, away from the bound.
