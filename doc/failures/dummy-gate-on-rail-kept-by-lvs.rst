Dummies with their gates on the rail are kept by LVS
====================================================

Symptom
-------

The core's dummies were moved from islands of their own onto the end strips
of their rows, each dummy's drain and source on the end strip's net and its
gate on the row's rail. ``signoff extract signoff/core.toml driverail_core``
then failed the match: six nfet_01v8_lvt and six pfet_01v8_lvt devices in the
layout against four of each in the schematic, with two extra gates on VSS and
two on VDD.

Cause
-----

signoff's LVS drops a device as a shorted dummy only when its drain, gate and
source are all on one net. A dummy with both terminals on NTAIL and its gate
on VSS is an off transistor between two nets, so it stays in the layout's
netlist as an extra device. The rows whose end strip is already the rail
(the tails, the bottom mirror and the top sources) were never affected,
because there all three terminals sit on the rail.

Fix
---

Each dummy's gate is tied to the end strip's own net by a short met1 bar from
its gate contact to that strip's contact column, on the outer side, so the
tie stays clear of the next finger's gate stub (a first cut that tied the
right-hand dummy to the inner strip broke met1 spacing in the P pair row).
The dummy conducts nothing, since its gate and both terminals are on one net.
``signoff run signoff/core.toml --only drc,lvs,pex`` then passes Magic's and
KLayout's rules and the match.
