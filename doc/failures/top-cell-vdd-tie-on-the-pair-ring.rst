Top cell tied the core's VDD to the P pair's own ring
=====================================================

Symptom
-------

The first top cell (commit ff1ddad) passed DRC and LVS, but a copy with the
planted P pair well fault applied and ``make layout`` run failed the match
of the whole macro (``signoff extract`` on a configuration that lists
driverail). The core's main n-well, with the top sources and the P tail, was
a net of its own, and VDD also reached the P pair's well, which the fault
puts on PTAIL. A fault that fails the match is no catch, so the fault check
of signoff/driverail.toml would have failed.

Cause
-----

The script tied each block's supply to the lowest or the highest long tap
strip of the block. The core's highest strip is the top of the P pair's own
ring, which is on VDD in the product only through the core's strap between
the two rings. The fault removes that strap and the well bridge, so the top
cell's met5 tie then held the pair's ring on VDD and left the main ring
without a supply.

Fix
---

``layout/driverail.py`` now finds the ring that carries the block's own VDD
or VSS label, and ties VSS to that ring's bottom strip and VDD to its top
strip (``Block.ring``). In the core that is the main PMOS ring, and the P
pair's ring is left to the core. The four circuit faults of
signoff/driverail.toml were then applied to copies of commit bff20c3, each
with ``make layout``, and each whole macro matched its patched schematic.

The same first drafts also broke two drawing rules that the script now
keeps in its own clearance check. Met3 and met4 shapes wider than 3 um need
0.4 um to other metal (met4.5b), so every top-level shape keeps 0.4 um, and
met3 keeps 1.34 um from another net's capm (capm.11), which a via stack on
the bias block's VSS ring broke beside one of its MIMs.
