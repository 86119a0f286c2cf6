Wake-up rings past 50 mV at ss_cold
===================================

This item is open: wake_excursion stands in ``signoff/pending``.

Symptom
-------

In ``signoff sim signoff/driverail.toml powerdown --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15`` every
wake_excursion figure is within 50 mV except two at ss_cold: 91.1 mV at VDD/2
and 56.5 mV at VDD - 0.15 V (46.8 mV at 0.15 V). The worst elsewhere is
47.1 mV at ff_hot, VDD/2. OUT rings at about 2.5 MHz for about 1 us after GP
and GN are freed, while the wake itself is short (2.5 us to 2.9 us at
ss_cold).

Cause
-----

GP and GN are freed as the class-AB control starts to conduct. At ss_cold
VABP must still fall from about 0.9 V to its final 0.13 V, where the P stack's
sink is in triode, so for the next 0.8 us the output pair runs at a fraction
of its quiescent current. The output pole sits low while the loop takes over
the gates' 0.8 V (GP) and 0.66 V (GN) of travel, and the loop rings. The
gates' travel differs by 0.14 V at ss_cold, about 0.56 pC through the Miller
capacitors, which starts the ringing.

What was tried
--------------

* Ramps of 2.5 pF and 10 pF instead of 5 pF: 83 mV and 94 mV at VDD/2.
* The gates freed when the copies of MABP and MABN conduct half a unit or a
  whole unit instead of a quarter: 85 mV and 56.4 mV at ss_cold, VDD/2, but
  the whole unit raised ff_hot, VDD/2 from 47.1 mV to 55.9 mV.
* GP and GN held until both control lines were within a few tens of mV of
  their final levels, sensed by copies of the translinear stacks: 50 mV at
  ss_cold, but 865 mV at tt, because the fully biased control then drives
  crowbar current between the clamps and pulls GP far enough down for MOP to
  lift OUT towards VDD.

* Clamps that let go gradually (GDN and GDNB slowed to about 1 us by
  larger MIMs and a weak inverter pull-up): 88.9 mV at ss_cold, and worse
  elsewhere (76.2 mV at tt, 65.8 mV at ff_hot, both at VDD/2).

Each trial was made on a scratch copy with the same powerdown command at
ss_cold, ff_hot and tt and the three setpoints. The next attempt is a release
that keeps the output pair's quiescent current up while the gates travel.
