A weak Schmitt trigger stretched the EN filter's delay at ss
=============================================================

Symptom
-------

The first cut of the EN filter had 170 kOhm and 1 pF into a Schmitt trigger
whose stacks were 0.42 um by 4 um (PMOS) and 1 um by 4 um (NMOS). On a scratch
deck of the filter and one inverter alone, with the kit's models, the shortest
low pulse that switched it was about 220 ns at ff_cold, but it took 517 ns from
EN's falling edge to the trigger's output at ss_hot. Added to the 0.37 us that the buffer
already needed at ss_hot and VDD - 0.15 V, shutdown_time would have been
about 0.9 us against 1 us.

Cause
-----

At ss_hot ENRC reached 0.55 V, just above the trigger's static threshold of
0.50 V, about 250 ns after EN, which the RC accounts for. The output then took
another 200 ns to start moving. Near the threshold the long, narrow PMOS stack
carries little current, so it charges ENFB and its power-up MIM slowly until
ENRC has fallen well past the threshold.

Fix
---

The stacks are 1 um by 2 um (PMOS) and 2 um by 2 um (NMOS), with the
feedback devices widened to keep the hysteresis. The trigger then added
little to the RC's delay, so the resistor could grow to 220 kOhm. Measured on
the whole buffer (the commands are in the EN filter note), the shortest low
pulse that shuts it down is 209 ns at ff_cold and shutdown_time is 0.78 us
at ss_hot. A rejected high pulse in power-down costs about 0.17 uA of supply
current averaged over 2 us at ff_hot, against 0.72 uA of room under
standby_current.
