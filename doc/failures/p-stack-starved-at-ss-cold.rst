P translinear stack starved at ss_cold
======================================

Symptom
-------

The bias bench at ss_cold showed the P stack's sink (XMNS) at 17 mV of VDS,
carrying 1.6 uA of its 5 uA. XMABP was nearly off, and MOP idled at 79 uA
against 124 uA at tt (``signoff sim signoff/driverail.toml bias --corner
ss_cold`` and ``supply --corner ss_cold``).

Cause
-----

The stack copies VSG of MOP plus VSG of XMABP, so it needs the same voltage as
the class-AB loop itself. XMTP2 and XMABP sat in the VDD well, which added about
0.16 V of body effect, and at W = 8 um and 5.3 um they ran in moderate inversion. At 1.62 V
and -40 C the two diodes took 1.60 V and left nothing for the sink.

Fix
---

* XMABP, XMFP and XMTP2 sit in wells tied to their own sources, which removes
  the body effect. The stack and the loop keep the same bias, so the
  translinear relation is unchanged.
* XMABP and XMFP were widened to 48 um and XMTP2 to 32 um, and the N side
  (XMABN, XMFN, XMTN2) was doubled, to lower VGS in weak inversion.

In the sign-off run of ``make check`` on the first circuit (commit 438d6cd)
the sink kept 42 mV above VDsat at ss_cold (row stack_sources), and the supply
bench at ss_cold showed MOP idling at 115 uA. The CI run of commit 272b398,
with the core extracted, gives the same 42.2 mV.
The P stack still misses the plan's reserve of 0.1 V below VDD by 58 mV at
ss_cold. The row stack_sources holds the saturation of both stack sources at
every corner, and is the reserve's guard; the design review says why, below
its second table. The reserve is not listed in signoff/pending.
