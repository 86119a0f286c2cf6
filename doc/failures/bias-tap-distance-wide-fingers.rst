Wide fingers too far from a substrate tap
=========================================

Symptom
-------

Magic's DRC of driverail_bias reported LU.2 (``N-diff distance to P-tap must
be < 15.0um``) six times, along the middle of XMNA's 15 um fingers.

Cause
-----

XMNA sat in the logic row, whose twelve strip buses and seven gate buses put
the tap strips 7.8 um under and 11.5 um over its diffusion. The middle of a
15 um finger was then 16.9 um from either strip.

Fix
---

XMNA, three NMOS units, moved to the end of the unit row, whose single gate bus
and five strip buses keep every point of a 15 um finger within 10 um of a tap.
Its netlist line is unchanged, and Magic and KLayout are clean.
