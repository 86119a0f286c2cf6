Gate release held off by mismatch
=================================

Symptom
-------

The first gate-release detector of the release with gate presets compared
half-size copies of XMTP1 and XMTN1 with three quarters of their stacks'
current. wake_excursion was met at every corner, but the supply testbench's
30 mismatch samples at tt gave output_current_spread 0.27 against 0.12, with
two samples whose output pair carried 0.3 uA and 0.5 uA instead of about
137 uA (``signoff sim signoff/driverail.toml supply --corner tt`` on a copy of
commit 629904d with that detector).

Cause
-----

In those samples the copy of XMTN1 (0.9 um by 1 um, lvt) carried less than
three quarters of the stack's current, so RDN never fell, REL never rose and
the gates stayed on their presets. A copy that small differs from XMTN1 by
tens of percent in weak inversion, so a threshold 25 % below the copy's
settled current fails a few samples in a hundred.

Fix
---

The copies are full size and are compared with half a unit, which leaves
twice the margin. A release at half a unit comes while the lines still have
a few tens of mV to settle, and at ss_hot it raised wake_excursion from
31 mV to 48 mV, so RDN carries 0.8 pF (20 um by 20 um of MIM) and falls over
a few hundred ns, by which time the lines have settled. On commit 3cb6ece,
``signoff sim signoff/driverail.toml supply --corner tt`` gives
output_current_spread 0.047 and every sample releases. A scratch run of the
same detector at tt, ss_cold and ff_hot gave 0.054 at worst.

Sensing the ramp capacitors' own current instead, which falls to zero when a
line stops whatever the mismatch, was tried on a copy. Its sense diodes in
series with the ramps let the lines jump by a diode's voltage when released,
and wake_excursion reached 43 mV at ss_cold, so it was not kept.
