P pair and top cascode in triode at ff_hot near VSS
===================================================

Symptom
-------

In the first cut, the follower error at ff_hot rose from 0.4 mV at mid-supply
to 2.4 mV at an input of 0.15 V (``signoff sim signoff/driverail.toml follower
--corner ff_hot``). The other four corners stayed under 0.5 mV.

Cause
-----

An operating point of the follower deck at ff_hot with the input at 0.15 V
showed two devices out of saturation:

* The P pair's common source sat at 0.35 V and its drains at 0.31 V, because
  the bottom mirror was held 90 mV above its VDsat of 0.22 V. The pair had
  34 mV of VSD against a VDsat of 71 mV.
* The output stage sank the load current, so MOP fell to 62 uA and GP rose to
  VDD - 0.30 V. The top source needed 0.21 V and the top cascode was left
  with 91 mV against a VDsat of 160 mV.

Both bias units ran at gm/ID 12, so every mirrored source and tail had a VDsat
near 0.16 V at 125 C.

Fix
---

* The NMOS unit moved to gm/ID 16 (nfet_01v8, W = 15 um, L = 4 um) and the
  PMOS unit to gm/ID 14 (pfet_01v8, W = 60 um, L = 4 um). Every source, tail
  and the bottom mirror scale with them.
* The top cascodes were doubled to W = 160 um and the bottom cascodes to
  W = 20 um, to lower their VDsat.
* The NCASC generator's lvt diode was widened from 0.5 um to 1.3 um, which
  lowers the bottom folding nodes. The same operating point at ff_hot now
  leaves the bottom mirror 66 mV above VDsat with the input at 0.15 V.

In the sign-off run of ``make check`` on the first circuit (commit 438d6cd)
the follower error at ff_hot was 0.26 mV, the P pair kept 27 mV of VSD above
VDsat at 0.15 V (row p_pair_headroom), and the least cascode margin at
mid-supply was 68 mV at ss_cold (row cascode_margin). The bottom mirror has
changed since (``p-pair-drain-room-at-low-supply.rst``); the current figures
are in the README's results table.
