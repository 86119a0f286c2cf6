Core transconductance at VSS, fast, hot and low supply
======================================================

Symptom
-------

At the crossing of ff, 1.62 V and 125 C the drawn core's least
transconductance over common mode is 61.9 uS at 0 V, against the 72 uS of the
row core_gm_min (``signoff sim crossings/core.toml core_gm --corner
ff_hot_low_supply``, extracted, 2026-12-25). The same bench gives 76.0 uS at
ff_hot with 1.98 V and 124 uS or more at the other locked corners.

Cause
-----

With the input at VSS the P pair works alone, and its common source sits one
VSG above VSS. That VSG is smallest at ff and 125 C, and at 1.62 V body effect
adds least to it, because the pair's n-well is on VDD. The pair's drains are
the bottom folding nodes, which sit one VDsat of the bottom mirror plus its
margin above VSS. At this crossing the pair is left near the edge of
saturation, so its gm falls as the input nears 0 V. From
0.15 V up the pair keeps its drain room (row p_pair_headroom_low_supply,
52 mV).

Attempts
--------

1. The NCASC generator's triode device went from 30 um to 36 um
   (committed), which lowers the folding nodes by about 10 mV: 59.5 uS to
   62.5 uS on the schematic at this crossing, and 74.4 uS to 76.8 uS at
   ff_hot.
2. At 42 um on a scratch copy: 64.4 uS, with the cascode margin at ff_cold
   down to 61.5 mV against its 50 mV row. The gain does not reach 72 uS
   before the mirror's margin runs out. Lowering NCASC alone levels off
   below the row: with XMN3 at 80 um the figure was 67.7 uS, and at 200 um,
   with NREP almost at VSS, 69.3 uS.
3. The PMOS unit's diode XMP0 went from 60 um to 50 um, so every PMOS unit
   and the P tail carry 6 uA instead of 5 uA, with XMN3 at 48 um and the
   PCASC replica XMP1 at 60 um (1.2 times the new unit, as before). The P
   pair's larger current raises both its gm and its VSG, so its drains have
   more room. The figure is 74.0 uS at this crossing (``make crossings`` on
   commit 936ddf6, before the power-down circuit was merged) and 73.9 uS
   with it (``signoff sim crossings/core.toml core_gm --corner
   ff_hot_low_supply`` on commit a5fca77), and 90.6 uS at ff_hot. Without
   the smaller replica the top sources' cascode margin fell to 33 mV at
   ss_cold. The supply current at tt rises from 208 uA to 224 uA, and to
   229 uA with the power-down detectors.

Status
------

Mended by the third attempt. The case stays a row of the crossing runs,
``signoff sim crossings/core.toml core_gm --corner ff_hot_low_supply``.
