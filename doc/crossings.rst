Crossing runs
=============

The five locked corners move process, supply and passives together: ss at
1.62 V with high resistors and capacitors, ff at 1.98 V with low ones. The
ranges also allow the crossings below, where headroom and compensation are
pushed in other directions. Each block's shortest testbench is run once at
each crossing, outside CI, before the corners count as closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 125 C
     - high

The corners are defined in ``crossings/driverail.toml``. That configuration
includes ``signoff/schematic.toml``, so all four leaf blocks are simulated as
schematics and the design's own rows on the bias and pairs benches are judged
at every crossing. The locked rows are not included. Their figures are printed
by the whole-buffer testbenches and compared with the limits in the table below.
Because the file lies outside ``signoff/``, CI never runs it.

Running
-------

Run every crossing with::

    make crossings

Each run's printout is written to ``build/crossings/BENCH.CORNER.log`` and its
deck and ngspice log to ``build/crossings/BENCH.CORNER/``. The target goes on
after a missed row and exits non-zero at the end, naming the runs that failed.
You can repeat a single run with::

    signoff sim crossings/driverail.toml bias --corner ff_hot_low_supply

The bias testbench runs a second time at 1.62 V at every crossing, because
the row p_pair_headroom_low_supply carries ``at = {vdd = 1.62}``. Those extra
runs are in the logs but not in the table.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Figures read
   * - driverail_bias
     - bias
     - margins of the stack sources, the class-AB control and the P pair at
       an input of 0.15 V, and the P stack's reserve below VDD
   * - driverail_input
     - pairs
     - least gm of both pairs from 0.15 V to VDD - 0.15 V, and where the
       least over 0 V to VDD falls (a dead band would put it at the
       crossover)
   * - driverail_summing
     - bias
     - least margin of the wide-swing cascodes' lower devices
   * - driverail_output
     - supply
     - supply current, output quiescent current at mid-supply and its least
       and largest ratio over common mode
   * - driverail
     - follower
     - largest follower error from 0.15 V to VDD - 0.15 V
   * - compensation
     - loopgain, step
     - phase margin at mid-supply and the 0.4 V to 1.4 V settling time, at
       the two passive crossings only

The DC testbenches cannot see the resistor and capacitor corners, so at the
passive crossings they repeat the figures of the same process, temperature
and supply. The loopgain and step testbenches are added there, because the
Miller capacitors and nulling resistors are what those crossings move.

Results
-------

The figures below were made on 2026-12-25 by the runs that ``make crossings``
makes, ``signoff sim crossings/driverail.toml BENCH --corner NAME``, one run
each, on the schematics in ``ip/`` as committed on that date. The verdict
names the row that holds the figure. The P stack reserve has no row. It is the
stack's room below VDD - 0.1 V that the Headroom section of the driverail
architecture asks for, so its limit is 0 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 38 22

   * - Crossing
     - Block
     - Testbench
     - Figures
     - Verdict
   * - ss_cold_high_supply
     - bias
     - bias
     - stack sources 394 mV, class-AB 420 mV, P pair 586 mV, P stack
       reserve 294 mV
     - holds (rows at 0 mV, reserve at 0 mV)
   * - ss_cold_high_supply
     - input pairs
     - pairs
     - least gm 137.5 uS, least over 0 V to VDD 134.4 uS at 0 V
     - holds pair_gm_range (50 uS)
   * - ss_cold_high_supply
     - summing stage
     - bias
     - cascode margin 68.1 mV (XMPS1)
     - holds cascode_margin (50 mV)
   * - ss_cold_high_supply
     - output stage
     - supply
     - 210.3 uA from VDD, 134.1 uA output, ratio 0.80 to 1.02
     - holds the window of 0.5 to 2
   * - ss_cold_high_supply
     - buffer
     - follower
     - error 0.27 mV
     - holds follower_error (5 mV)
   * - ff_hot_low_supply
     - bias
     - bias
     - stack sources 379 mV, class-AB 535 mV, P pair 44.4 mV, P stack
       reserve 744 mV
     - holds, P pair is row p_pair_headroom_low_supply
   * - ff_hot_low_supply
     - input pairs
     - pairs
     - least gm 83.7 uS, least over 0 V to VDD 36.0 uS at 0 V
     - holds pair_gm_range (50 uS)
   * - ff_hot_low_supply
     - summing stage
     - bias
     - cascode margin 81.1 mV (XMNB2)
     - holds cascode_margin (50 mV)
   * - ff_hot_low_supply
     - output stage
     - supply
     - 205.8 uA from VDD, 129.4 uA output, ratio 0.79 to 1.00
     - holds the window of 0.5 to 2
   * - ff_hot_low_supply
     - buffer
     - follower
     - error 0.86 mV
     - holds follower_error (5 mV)
   * - ss_cold_low_passives
     - bias
     - bias
     - stack sources 42.2 mV, class-AB 76.8 mV, P pair 548 mV, P stack
       reserve -57.6 mV
     - rows hold, reserve missed by 58 mV as at ss_cold
   * - ss_cold_low_passives
     - input pairs
     - pairs
     - least gm 130.6 uS, least over 0 V to VDD 127.5 uS at 0 V
     - holds pair_gm_range (50 uS)
   * - ss_cold_low_passives
     - summing stage
     - bias
     - cascode margin 68.9 mV (XMPS1)
     - holds cascode_margin (50 mV)
   * - ss_cold_low_passives
     - output stage
     - supply
     - 188.1 uA from VDD, 114.5 uA output, ratio 0.80 to 1.02
     - holds the window of 0.5 to 2
   * - ss_cold_low_passives
     - buffer
     - follower
     - error 0.07 mV
     - holds follower_error (5 mV)
   * - ss_cold_low_passives
     - compensation
     - loopgain, step
     - phase margin 64.0 deg at 5.38 MHz, settling 0.56 us (falling
       0.55 us)
     - holds phase_margin (55 deg) and settling (3 us)
   * - ff_hot_high_passives
     - bias
     - bias
     - stack sources 733 mV, class-AB 884 mV, P pair 78.7 mV, P stack
       reserve 1100 mV
     - holds (rows at 0 mV, reserve at 0 mV)
   * - ff_hot_high_passives
     - input pairs
     - pairs
     - least gm 94.8 uS, least over 0 V to VDD 61.8 uS at 0 V
     - holds pair_gm_range (50 uS)
   * - ff_hot_high_passives
     - summing stage
     - bias
     - cascode margin 82.6 mV (XMNB2)
     - holds cascode_margin (50 mV)
   * - ff_hot_high_passives
     - output stage
     - supply
     - 217.7 uA from VDD, 139.6 uA output, ratio 0.79 to 1.00
     - holds the window of 0.5 to 2
   * - ff_hot_high_passives
     - buffer
     - follower
     - error 0.89 mV
     - holds follower_error (5 mV)
   * - ff_hot_high_passives
     - compensation
     - loopgain, step
     - phase margin 72.6 deg at 3.24 MHz, settling 0.64 us (falling
       0.64 us)
     - holds phase_margin (55 deg) and settling (3 us)

No block stopped working and no row was missed at a crossing, so nothing was
mended and no row was added. The fast, hot, low-supply case of the P pair's
drain headroom is already held by the row p_pair_headroom_low_supply in
``signoff/schematic.toml``. The least pair gm over 0 V to VDD falls at 0 V at
every crossing, so there is no dead band at the crossover.

Two figures deserve attention. The P stack's reserve at ss_cold_low_passives
is the same -57.6 mV as at ss_cold, because the passives carry no DC current.
It stands in ``signoff/pending`` as review_R3_stack_reserve. The phase margin
of 64.0 deg at ss_cold_low_passives is the lowest seen so far, below the
66.1 deg of ff_cold from ``signoff sim crossings/driverail.toml loopgain
--corner ff_cold`` on the same date, because low capacitors raise the
unity-gain frequency.

Not run
-------

The following were not run at the crossings:

* The offset, openloop, function, psrr and noise testbenches, so offset_sigma,
  dc_gain and ugf_near_rails have no figure at the crossings.
* The pair_mismatch command and every other mismatch sample.
* The loopgain and step testbenches at ss_cold_high_supply and
  ff_hot_low_supply.
* The drawn and extracted core. Every run here is on the schematics, and the
  input pairs and summing stage carry no wire loads.
