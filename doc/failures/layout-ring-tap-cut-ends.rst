Tap ring cuts too close to the ring's ends
==========================================

Symptom
-------

The first DRC run on the lone unit fingers (``signoff run`` with ``--only
drc,lvs`` on a scratch configuration of the six unit cells, each drawn with
``layout/driverail_core.py --unit NAME``) failed three of the six cells. Magic
reported ``Metal1 overlap of local interconnect contact < 0.03um (met1.4)`` and
KLayout reported ``m1.4`` four times a cell, each at a corner of the tap ring.
The nfet_01v8 cell at L = 4 um, the nfet_01v8_lvt cell and the pfet_01v8 cell
passed.

Cause
-----

The side strips of the ring spread their licon and mcon columns over the full
height of the strip. Where the spare length left over by the contact pitch was
small, the first and last mcon landed within 30 nm of the end of the met1, which
stops at the ring's outer edge. Whether a cell failed depended only on its
height, so the other three passed by chance.

Fix
---

Cuts on every tap strip are kept at least 150 nm from both ends, the same margin
that the strip has across its width. All six unit cells and the core are then
clean in Magic and KLayout (``signoff run signoff/core.toml --only
drc,lvs,pex``).
