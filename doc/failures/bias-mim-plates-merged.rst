Overlapping MIMs merged into one
================================

Symptom
-------

A match of driverail_bias reported one cap_mim_m3_1 fewer than the schematic,
one of them extracted as 10 um by 14.67 um, and NBIAS shorted to ENI.

Cause
-----

Each MIM stood on a tap strip of its bottom rail. XCNB (10 um) stood on the
strip under the NMOS unit row, which is only 9.7 um tall, so it reached over
the next strip into XCENI. Their capm and top plates merged.

Fix
---

The MIMs stand beside the short rows, and the layout script stops when two
bottom plates come within 1.2 um (capm.2b), so an overlap can no longer
reach the extraction.
