Design changes and their runs
=============================

Each section compares the worst figure of every row before and after one
change, and explains every move of more than a tenth of the row's margin.

Whole IP extracted as one netlist
---------------------------------

The top cell driverail places the three drawn blocks and joins them, and
signoff/driverail.toml lists it alone, so every row runs on one flat
extraction that holds the wires between the blocks. Before, the three blocks
were extracted apart and joined by the schematic top level. The figures are
the worst of each row in the CI run of commit c1677a2 (three blocks
extracted) and in the CI run of commit 78a860c (whole IP extracted), both
``signoff run signoff/driverail.toml`` inside ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Three blocks
     - Whole IP
     - Corner
     - Move, share of the margin
   * - dc_gain
     - 75 dB min
     - 78.52 dB
     - 78.52 dB
     - ff_hot
     - 0.0 %
   * - ugf_near_rails
     - 1 MHz min
     - 2.039 MHz
     - 2.038 MHz
     - ss_hot, 0.3 V
     - 0.1 %
   * - phase_margin
     - 55 deg min
     - 61.30 deg
     - 61.16 deg
     - ff_cold
     - 2.2 %
   * - follower_error
     - 5 mV max
     - 1.180 mV
     - 1.181 mV
     - ff_hot
     - 0.0 %
   * - offset_sigma
     - 3 mV max
     - 1.824 mV
     - 2.396 mV
     - tt, 0.3 V
     - 48.7 %
   * - settling
     - 3 us max
     - 0.746 us
     - 0.745 us
     - ss_cold
     - 0.1 %
   * - quiescent_current
     - 330 uA max
     - 234.6 uA
     - 234.6 uA
     - tt
     - 0.0 %
   * - model_agreement
     - 20 % max
     - 3.14 %
     - 3.27 %
     - tt
     - 0.8 %
   * - psrr (stretch)
     - 40 dB min
     - 55.68 dB
     - 55.66 dB
     - ss_hot
     - 0.1 %
   * - input_noise (stretch)
     - 40 nV/rtHz max
     - 39.55 nV/rtHz
     - 39.55 nV/rtHz
     - ss_hot
     - 0.7 %
   * - wake_excursion
     - 50 mV max
     - 40.35 mV
     - 40.57 mV
     - ff_cold, 0.15 V
     - 2.3 %
   * - powerup_excursion
     - 50 mV max
     - 37.14 mV
     - 37.49 mV
     - ss_cold
     - 2.8 %
   * - model_step_settling
     - 20 % max
     - 5.64 %
     - 6.01 %
     - tt
     - 2.6 %
   * - model_wake_time
     - 20 % max
     - 6.04 %
     - 6.32 %
     - ff_hot
     - 2.0 %

Every other row of the configuration moved by less than 1.1 % of its
margin. The extraction adds 36 fF to SP, 25 fF to SN and RDY, 23 fF to
NCASC, 21 fF to PCASC, 14 fF to NBIAS and PBIAS, and 6 fF and 5 fF to GP
and GN over the three blocks' own extractions (nets summed from the
extracted netlists of ``signoff run signoff/top.toml`` and of ``signoff
extract`` on each block, commit d467221). Those loads are the only change
to the circuit, and the small moves above (0.14 deg of phase margin at
ff_cold, 0.2 mV and 0.4 mV of wake-up and power-up excursion) were not
traced to single nets.

offset_sigma is the sigma of 40 fixed mismatch seeds. ngspice gives each
device its draw in the order in which it meets the devices, and the flat
extraction numbers and orders the devices of the whole IP differently from
three block netlists, so the same 40 seeds draw a different sample. Over 200
seeds at tt and 0.3 V (``signoff sim CONFIG offset --corner tt --samples 200
--at vcm=0.3``, commit 1501daf) the sigma is 1.85 mV on three blocks
extracted and 2.05 mV on the whole IP. With 200 samples each estimate
carries a standard error of about 5 %, so the 11 % between them lies within
the sampling spread, and most of the move of the 40-seed figure is the
sample. The row keeps 0.60 mV of margin.

Three blocks extracted
----------------------

The bias and output blocks were drawn, and signoff/driverail.toml listed all
three blocks with their layouts, joined by the schematic top level. The
figures compare the CI run of commit c1677a2 (three blocks extracted) with
the CI run of commit 27a8a2e, in which only the core was extracted and the
bias and output blocks ran as schematics with estimated wire loads.

These locked rows moved by more than a tenth of their margins. The phase
margin at ff_cold fell from 62.7 to 61.3 deg and the unity-gain frequency at
ss_hot from 2.12 to 2.04 MHz. The output block's wiring adds about 180 fF
from OUT to each Miller capacitor's inner plate and 107 fF to 185 fF on GP,
GN and the control lines (``signoff extract signoff/driverail.toml
driverail_output`` on commit c1677a2), against the 40 fF and 10 fF estimated
before, and the core's dummies now load the folding nodes PD1 and ND1
(0.4 deg at tt, ``doc/layout.md``). Settling at ss_cold rose from
0.72 to 0.75 us with the slower loop. The offset sigma at 0.3 V rose from
1.78 to 1.82 mV, because the drawn resistors and XMN3's new fingers draw
other mismatch samples. The other locked rows moved by less than a tenth of
their margins (DC gain 78.4 to 78.5 dB, follower error 1.17 to 1.18 mV,
quiescent current unchanged at 234.6 uA, supply rejection 56.2 to 55.7 dB,
noise 39.5 to 39.6 nV/rtHz). The model's agreement row first missed in this
step (26.7 % at ss_cold), and the model bench now fits its two upper poles
to the follower's closed loop
(``doc/failures/model-overshoot-under-the-settling-band.rst``).

The power-down rows, worst figures:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Three blocks, c1677a2
     - Corner
     - Core alone, 27a8a2e
   * - standby_current_typical
     - 0.1 uA max, tt
     - 0.0026 uA
     - tt
     - 0.0020 uA
   * - standby_current
     - 2 uA max
     - 1.05 uA
     - ff_hot
     - 1.03 uA
   * - standby_ibias
     - 10 nA max
     - 0.163 nA
     - ff_hot
     - 0.144 nA
   * - output_leakage
     - 1.5 uA max
     - 0.93 uA
     - ff_hot
     - 0.91 uA
   * - wake_time
     - 10 us max
     - 3.25 us (0.15 V)
     - ss_cold
     - 2.96 us
   * - wake_excursion
     - 50 mV max
     - 40.4 mV (0.15 V)
     - ff_cold
     - 28.1 mV (ss_hot, VDD/2)
   * - powerup_excursion
     - 50 mV max
     - 37.1 mV
     - ss_cold
     - 31.5 mV
   * - shutdown_time
     - 1 us max
     - 0.58 us
     - ss_cold
     - 0.55 us
   * - en_glitch_on
     - 1 mV max
     - 0.096 mV
     - ff_cold
     - 0.0005 mV
   * - en_glitch_off
     - 1 mV max
     - 0.015 mV
     - ss_hot
     - 0.012 mV
   * - en_glitch_off_current
     - 2 uA max
     - 1.26 uA
     - ff_hot
     - 1.20 uA

Every row is met, but three moved by more than a tenth of their margins.
wake_excursion at ff_cold rose from 17.0 mV to 37.6 mV at VDD/2 and to
40.4 mV at 0.15 V. Runs at ff_cold with each block left as its schematic in
turn, and with the extracted capacitances placed on the bias schematic one
group at a time, trace most of it to the 69 fF of wiring on DET, the bias
ready detector's output, which delays ready, so the wake-up aid pulls PBIAS
further before the output stage is released
(``doc/failures/wake-excursion-ready-detector-wiring.rst``). wake_time at
ss_cold rose from 2.96 to 3.25 us, and powerup_excursion at ss_cold from 31.5
to 37.1 mV; these two were not traced further.
