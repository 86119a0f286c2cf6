P pair out of saturation at ff, 1.62 V and 125 C
================================================

Symptom
-------

With the input at 0.15 V, the P pair had 1 mV less VSD than VDsat at the
fast, hot, low-supply crossing (``signoff sim signoff/driverail.toml bias
--corner ff_hot --at vdd=1.62`` on the first circuit, commit 438d6cd:
p_pair_headroom_mv = -0.97). At 1.98 V and the same process and temperature
it kept 27 mV, and every locked row still held.

Cause
-----

An operating point on a scratch copy of that circuit, at the same crossing,
put the P pair's common source at 0.279 V and its drains at 0.212 V. The
bottom mirror (nfet_01v8, W = 60 um, L = 4 um, 25 uA) had a VDsat of 0.151 V
there, so the NCASC generator held it at 0.212 V. The pair itself had 67 mV
of VSD against 68 mV of VDsat. Body effect lifts the pair's source less at
1.62 V than at 1.98 V, because its n-well sits on VDD, so the low supply
lowered the source by about 28 mV while the drains stayed put.

Fix
---

* The bottom mirror went to W = 120 um, L = 2 um (W/L of 60 in place of 15,
  the same 240 um2 of gate), so its gate capacitance stayed the same.
  At the crossing its VDsat fell from 0.151 V to 0.093 V.
* The NCASC generator's triode device (XMN3) was widened from 18 um to
  36 um, which lowers the bottom folding nodes. The same operating point on
  the mended circuit puts the drains at 0.144 V and the common source at
  0.263 V, so the pair has 119 mV of VSD against 67 mV of VDsat. The mirror
  keeps 65 to 85 mV above VDsat at mid-supply on every corner.
* The mirror's larger gm/ID raises its share of the random offset near VSS
  from 1.0 mV to 1.3 mV in the budget (``make budget``).

The case is kept as the row p_pair_headroom_low_supply in
``signoff/schematic.toml`` (ff_hot at 1.62 V). The figures after the fix are
in the design review table under D1.
