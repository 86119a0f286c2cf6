Model overshoot under the settling band at ss_cold
==================================================

Symptom
-------

Once driverail_bias and driverail_output were extracted as well as the core,
CI's run of signoff/driverail.toml on commit ab95ac3 failed model_agreement at
ss_cold: the model's 20 mV step settled within 1 % in 89.2 ns against the
transistors' 121.7 ns, 26.7 % apart against 20 %. The other corners agreed
within 5.9 %.

Cause
-----

The transistors' step overshot by 1.10 % at ss_cold and the model's by
0.74 %. The transistors therefore left the 1 % band on the overshoot and
settled only when it decayed, about 30 ns later, while the model entered the
band once. The waveforms were otherwise alike. Extraction of the output block
had raised the transistors' overshoot, which had stayed under 1 % with that
block as a schematic. The model's two coincident poles were fitted to the
open loop from half to twice the unity-gain frequency, which matched the
phase margin within 0.5 deg but gave the closed loop less peaking than the
transistors at every corner but ss_hot (3.27 % against 4.69 % at tt).

Fix
---

The model bench fits two separate poles, with the unity-gain frequency, to
the follower's closed loop A/(1 + A) from a tenth of to three times the
unity-gain frequency, A being the transistors' open-loop response at
mid-supply. ``signoff sim signoff/driverail.toml model`` at the five corners
on the same netlists then gave model_agreement 3.1 % at worst (tt) and
1.3 % at ss_cold, with the model's overshoot at 1.05 % against the
transistors' 1.10 % there. Note that both still sit just above the band at
ss_cold: a drop of 0.06 points in the model's overshoot would bring the
disagreement back.
