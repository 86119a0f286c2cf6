A 0.35 um res_high_po extracts under another model
==================================================

Symptom
-------

The lone resistor cell for driverail_bias (``layout/driverail_bias.py --unit
unit_res_20``, a 0.35 um body of 20 um against ``res_high_po w=0.35 l=20``)
matched, but the extracted netlist held ``sky130_fd_pr__res_high_po_0p35
l=20``. In ngspice at tt that device is 22.72 kOhm, and the schematic's is
20.39 kOhm. A trial meander of nine 19.105 um segments, shortened to make up
for the extra contact heads, failed the match: ``L=220 in the schematic and
L=210.16 in the layout``.

Cause
-----

Magic's device rule for a 0.35 um wide body names the 0p35 model and reports l
as the drawn poly.res length (its l + 0.16 gives back the 0.08 um that the
contact region takes at each end). The 0p35 model has its own sheet resistance
and a contact head of about 590 Ohm a device, 11 to 14 % above the generic
model at equal l. The match merges series segments and compares their length
within 1 %, so a drawn length cannot make up for the model.

Fix
---

The netlist names the 0p35 model and lists every drawn segment in series,
with lengths that keep the generic model's value at tt: XRNB as two segments
of 8.635 um (20.4 kOhm), XREN as four of 47.72 um (214.7 kOhm). Schematic and
extracted netlist then simulate the same devices. At the high and low resistor
corners a chain of the 0p35 model sits 2.9 % above and 3.1 % below the generic
device of the same value at tt (ngspice with the kit's ``hh`` and ``ll``
sections, nine-segment trial).
