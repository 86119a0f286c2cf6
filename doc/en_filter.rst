EN filter
=========

EN comes from the chip's logic, and a short pulse on it must not shut the
buffer down or wake it. EN therefore reaches the EN buffer in driverail_bias
through an RC filter and a Schmitt trigger, all of kit devices. A pulse of up
to 100 ns in either direction leaves the buffer in its state at every corner,
and the shortest pulse that gets through is about twice that at the fastest
corner.

::

    EN --XREN--+-- ENRC --[ Schmitt trigger ]-- ENFB --[ inverter ]-- ENI --[ inverter ]-- ENB
               |
              XCEN
               |
              VSS

The trigger inverts, so ENFB is high in power-down. The EN buffer now makes ENI
from ENFB and then ENB from ENI, and each keeps its polarity, its power-up
capacitor and its choice of devices. In every stage the device that holds the
power-down level is lvt and the device that is off in power-down is
standard-Vt.

Circuit
-------

The trigger is the usual six-device type. Each stack drives ENFB through two
devices in series, and a feedback device from ENFB lifts the NMOS stack's
middle node or pulls down the PMOS stack's middle node, which sets the
hysteresis.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Reason
   * - XREN
     - res_high_po
     - 0.35 um by 220 um, 220 kOhm at tt
     - with XCEN, an RC of 163 ns at ff_cold (low passives), where the
       shortest pulse that switches the trigger is 209 ns
   * - XCEN
     - cap_mim_m3_1
     - 22 um by 22 um, about 1 pF
     - the same RC. At ss_hot it is 284 ns, so the filter's delay stays near
       0.4 us and shutdown stays within 1 us
   * - XMSP1, XMSP2
     - pfet_01v8_lvt
     - 1 um by 2 um
     - hold ENFB high from the first few hundred mV of a supply ramp. Strong
       enough at ss that the trigger adds little to the RC's delay
   * - XMSN1, XMSN2
     - nfet_01v8
     - 2 um by 2 um
     - off in power-down. Twice the PMOS width puts the thresholds near 0.35
       and 0.7 of VDD
   * - XMSPF
     - pfet_01v8
     - 2 um by 0.5 um
     - feedback for the lower threshold, off in power-down
   * - XMSNF
     - nfet_01v8
     - 2 um by 1 um
     - feedback for the upper threshold
   * - XCENF
     - cap_mim_m3_1
     - 5 um by 5 um
     - power-up state of ENFB, from ENFB to VDD

The thresholds come from a slow ramp of the trigger alone on a scratch deck
with the kit's models. They are near 0.35 and 0.7 of VDD at all five corners.
The trigger's gates add about 0.1 pF to XCEN.

EN drives only XREN and XCEN, so the pin draws current only while it
switches.

Pulse rejection and delay
-------------------------

A low pulse that passes the filter shuts the buffer down, and OUT then moves
by 670 mV to 876 mV at a setpoint of VDD - 0.15 V. A high pulse that passes
starts a wake that the filter's return ends, and OUT moves by 6 mV to 11 mV at
a setpoint of 0.15 V. The delay runs from EN's 50 % crossing to ENFB's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest low pulse that shuts down
     - Shortest high pulse that wakes
     - Delay, EN falling
     - Delay, EN rising
   * - tt
     - 280 ns
     - 303 ns
     - 298 ns
     - 313 ns
   * - ss_cold
     - 358 ns
     - 385 ns
     - 388 ns
     - 394 ns
   * - ss_hot
     - 377 ns
     - 389 ns
     - 405 ns
     - 404 ns
   * - ff_cold
     - 209 ns
     - 233 ns
     - 220 ns
     - 238 ns
   * - ff_hot
     - 237 ns
     - 241 ns
     - 250 ns
     - 249 ns

Each shortest pulse is the width, between EN's 50 % crossings, at which ENFB
crosses VDD/2. A pulse 4 ns shorter leaves ENFB on its side and OUT within
0.02 mV.

Rows
----

The testbenches en_glitch_on and en_glitch_off drive EN as the powerdown
testbench does, from a source referred to VDD with 10 ns edges through
1 kOhm, feed IBIAS from the same pfet_01v8 mirror with 10 MOhm and 1 pF across
it, carry the rated load and ramp the supply from 0 V in 10 us. The pulse is
100 ns wide between its 50 % crossings and comes at 15 us, when OUT has
settled to within a few uV. Each figure is read over the 5 us from the pulse,
which holds a whole shutdown and wake if the filter lets the pulse through.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - en_glitch_on
     - 1 mV
     - 0.00024 mV
     - 0.000009 mV
     - 0.000015 mV
     - 0.00016 mV
     - 0.00033 mV
   * - en_glitch_off
     - 1 mV
     - 0.0014 mV
     - 0.0013 mV
     - 0.011 mV
     - 0.0013 mV
     - 0.0017 mV
   * - en_glitch_off_current
     - 2 uA
     - 0.023 uA
     - 0.008 uA
     - 0.059 uA
     - 0.119 uA
     - 1.453 uA

en_glitch_off_current at ff_hot is the standby current of 1.28 uA and about
0.17 uA drawn by the trigger while ENRC returns from near its upper threshold.

The planted fault en_filter_cap_left_out removes XCEN, so that only the
trigger's gates load XREN. On a patched copy en_glitch_on read 778 mV at tt,
711 mV at ss_cold, 666 mV at ss_hot, 875 mV at ff_cold and 799 mV at ff_hot.

Power-down rows
---------------

The filter's delay adds to shutdown_time and wake_time. The trigger's leakage
adds about 0.04 nA to the standby current at tt and 0.2 nA at ff_hot, and the
other rows barely moved. The worst figures over the five corners and
three setpoints, before the filter and with it:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - With the filter
   * - standby_current_typical
     - 0.1 uA, tt
     - 0.00185 uA
     - 0.00189 uA
   * - standby_current
     - 2 uA
     - 1.2799 uA, ff_hot
     - 1.2801 uA, ff_hot
   * - standby_ibias
     - 10 nA
     - 0.144 nA, ff_hot
     - 0.144 nA, ff_hot
   * - output_leakage
     - 1.5 uA
     - 0.993 uA, ff_hot
     - 0.993 uA, ff_hot
   * - wake_time
     - 10 us, goal 5 us
     - 2.84 us, ss_cold, 0.15 V
     - 3.23 us, ss_cold, 0.15 V
   * - wake_excursion
     - 50 mV
     - 90.8 mV, ss_cold, VDD/2
     - 90.5 mV, ss_cold, VDD/2
   * - powerup_excursion
     - 50 mV
     - 31.7 mV, ss_cold
     - 31.7 mV, ss_cold
   * - shutdown_time
     - 1 us
     - 0.37 us, ss_hot, VDD - 0.15 V
     - 0.78 us, ss_hot, VDD - 0.15 V

wake_excursion is still missed at ss_cold (VDD/2 and VDD - 0.15 V), as before
the filter, because of the output stage's release. The filter moved it by
less than 0.3 mV. The model's row model_wake_time went from 16.7 % to 14.7 % at
ff_hot, its worst corner. The filter's delay is the same at every setpoint, and
the model's wake delay, fitted at 0.15 V, takes it up.

How the figures were made
-------------------------

Before the filter means commit 9094c0c, with the filter commit ae9edad. Run
each of these on both::

    signoff sim signoff/driverail.toml powerdown --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vset=0.15,vdd/2,vdd-0.15 -j 2
    signoff sim signoff/driverail.toml powerdown_leak --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
    signoff sim signoff/driverail.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

and these on ae9edad::

    signoff sim signoff/driverail.toml en_glitch_on --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
    signoff sim signoff/driverail.toml en_glitch_off --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

The shortest pulses and the delays come from scratch copies of the run decks
that the last two commands wrote, which are not kept in the project. In each
copy the pulse width was set and ENFB was saved, and ngspice ran it directly.
The width was bisected from 100 ns to 600 ns down to 4 ns, and the delays
were read with a 3 us pulse.

Not run
-------

The filter has not been run with mismatch, in the temperature sweeps or
drawn. The crossings were run once on commit 9a17341, which has the same circuit,
with the same commands and a scratch configuration that adds the four
crossing corners to signoff/driverail.toml.
Every EN row held there. The shortest low pulse that shuts down was 217 ns at
ff, 1.62 V, 125 C with low passives. shutdown_time was 0.87 us at ff, 1.98 V,
125 C with high passives and a setpoint of VDD - 0.15 V, against 0.47 us
before the filter, which is the least margin found. The Verilog-A model
carries no filter, so it would answer a short pulse on EN that the
transistors reject.
