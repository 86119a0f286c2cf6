GN rose on the P pair's current when every clamp let go at ready
================================================================

Symptom
-------

In the first cut of the power-down circuit, bias ready released every clamp
at once (NCASC, PCASC, SP, SN, GP, GN, VABP and VABN). In ``signoff sim
signoff/driverail.toml powerdown --corner tt`` OUT rose 25 mV as ready fired
and then fell 52 mV below the setpoint, so wake_excursion read 61.6 mV at
VDD/2 against 50 mV.

Cause
-----

While SN is clamped the bottom mirror is off. Once NCASC rises, the P pair's
10 uA can only leave PD1 and PD2 backwards through the bottom cascodes, into
GN and SN. GN rose 0.2 V to 0.3 V within 0.3 us while GP stayed at VDD, and
CMN put the step on OUT (20 pF of load and 8 pF of Miller capacitance). GP
fell about 0.5 us later, when VABP had come far enough down for MABP to
conduct, and pulled OUT the other way.

Fix
---

* SN and SP are freed at ready, so the bottom mirror comes up on the P pair's
  current before GN is let go.
* GP and GN stay clamped until copies of MABP and MABN both conduct a quarter
  unit. One signal frees both, so the gates leave their rails together and
  their moves cancel on OUT.

A release by two separate detectors, whose devices did not match MABP and
MABN, freed GP 0.1 us to 0.15 us before GN and gave 48 mV and then 62 mV at
tt. With the copies and one signal, tt reads 18.9 mV to 37.2 mV over the
three setpoints.
