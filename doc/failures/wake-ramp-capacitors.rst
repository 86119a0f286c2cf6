MOS capacitors skewed the class-AB release ramps
================================================

Symptom
-------

The release ramps on VABP and VABN first used MOS capacitors of about 5 pF.
With an nfet_01v8 on VABP and a pfet_01v8 on VABN, VABN sped up from 1 V/us to
2.5 V/us over the last 0.3 V of its swing at tt. With lvt devices returned to
the other rails, VABP crossed its first 0.6 V at 3 V/us, and wake_excursion
read 77 mV at tt, VDD/2 (``signoff sim signoff/driverail.toml powerdown
--corner tt``).

Cause
-----

A MOS capacitor's value falls by several times below its threshold. VABP and
VABN swing over 1.1 V to 1.5 V, so either the start or the end of each swing
runs through the low-capacitance region, and the two lines reach the
class-AB thresholds at different times.

Fix
---

Each line carries 5 pF of MIM (50 um by 50 um), so both ramps are straight at
5 uA / 5 pF = 1 V/us. Ramps of 2.5 pF and 10 pF were tried on a copy and moved
wake_excursion at ss_cold by less than 10 mV, so the area was kept at 5 pF.
