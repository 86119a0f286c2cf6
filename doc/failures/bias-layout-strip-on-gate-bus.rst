Drain strips on a gate net left open
====================================

Symptom
-------

The first match of driverail_bias (``signoff extract`` on a scratch
configuration) found NBIAS, PBIAS, RDY, RDYB and DET each lacking a source or
drain, and the drain strips of the diode-connected XMP0 fingers as nets of
their own.

Cause
-----

A row sends each strip to its net's bus, and for a net that is also a gate of
the same row the bus is the gate bus under the channel. The core has no such
net, so the case had never been drawn. The stub ran down only to the bus's top
edge, leaving the via1 at the bus's middle without metal1, and it started 60 nm
below the strip's first mcon, which is where an upward stub starts.

Fix
---

A strip whose bus lies under the channel runs its stub over the whole strip
and to the bus's far edge (``draw_row`` in the layout primitives). The core's
GDS is polygon for polygon the same, and driverail_bias matches.
