lvt buffers doubled the standby current at ff_hot
=================================================

Symptom
-------

With every EN and ready buffer built of lvt devices, standby_current read
2.4 uA at ff_hot (``signoff sim signoff/driverail.toml powerdown --corner
ff_hot``), against 1.24 uA from the leakage estimate of the output pair, the
class-AB control and the floating source.

Cause
-----

Device currents averaged over the standby hold showed the off device of each
buffer leaking 0.26 uA to 0.37 uA with the whole supply across it (ENI, RDY
and GDNB PMOS, W = 2 um to 4 um, L = 0.5 um), and the 48 um copy of MABP
leaking 0.28 uA into the reset that held its drain low.

Fix
---

* In each buffer only the device that holds the power-down level stays lvt,
  because it must act from the first few hundred mV of a supply ramp. The
  device that is off in power-down is standard-Vt.
* The copy of MABP has no reset, because GDN's own reset holds the clamps in
  power-down.

standby_current then read 1.28 uA at ff_hot, the estimate's 1.24 uA and a few
tens of nA from the rest.
