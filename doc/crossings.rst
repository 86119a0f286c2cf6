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
``crossings/core.toml`` adds the same corners to ``signoff/core.toml`` for the
core's own row. Because both files lie outside ``signoff/``, CI never runs
them.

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
   * - driverail_core
     - core_gm
     - least transconductance of the drawn core from 0 V to VDD, extracted
       from its layout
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

The figures below were made on 2026-12-25 by one run of ``make crossings`` on
commit 936ddf6, whose driverail_bias has the 6 uA PMOS unit of the third
attempt described below. Each line is one ``signoff sim crossings/driverail.toml
BENCH --corner NAME``, or ``signoff sim crossings/core.toml core_gm --corner
NAME`` for the core, which is simulated extracted from its layout there. The
verdict names the row that holds the figure. The P stack reserve has no row.
It is the stack's room below VDD - 0.1 V that the Headroom section of the
driverail architecture asks for.

Commit 936ddf6 predates the power-down circuit. After it was merged, only
the core's row was run again at the crossing where it was tight
(``signoff sim crossings/core.toml core_gm --corner ff_hot_low_supply`` on
commit a5fca77: 73.9 uS). The other testbenches of this table were not run
on the buffer with power-down. The power-down testbenches are in the section
Power-down below.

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
     - stack sources 394 mV, class-AB 401 mV, P pair 595 mV, P stack
       reserve 294 mV, cascode margin 53.5 mV (XMPS1)
     - holds
   * - ss_cold_high_supply
     - input pairs
     - pairs
     - least gm 154.0 uS in range, 154.0 uS at 1.81 V
     - holds pair_gm_range
   * - ss_cold_high_supply
     - core, extracted
     - core_gm
     - least gm 141.6 uS at 1.98 V
     - holds core_gm_min
   * - ss_cold_high_supply
     - output stage
     - supply
     - 228.6 uA from VDD, 140.5 uA output, ratio 0.80 to 1.03
     - holds the window of 0.5 to 2
   * - ss_cold_high_supply
     - buffer
     - follower
     - error 0.38 mV
     - holds follower_error
   * - ff_hot_low_supply
     - bias
     - bias
     - stack sources 338 mV, class-AB 511 mV, P pair 56.4 mV, P stack
       reserve 744 mV, cascode margin 66.3 mV (XMNB2)
     - holds, P pair is row p_pair_headroom_low_supply
   * - ff_hot_low_supply
     - input pairs
     - pairs
     - least gm 100.2 uS in range, 51.7 uS at 0 V
     - holds pair_gm_range
   * - ff_hot_low_supply
     - core, extracted
     - core_gm
     - least gm 74.0 uS at 0 V
     - holds core_gm_min
   * - ff_hot_low_supply
     - output stage
     - supply
     - 219.7 uA from VDD, 131.4 uA output, ratio 0.80 to 1.00
     - holds the window of 0.5 to 2
   * - ff_hot_low_supply
     - buffer
     - follower
     - error 1.08 mV
     - holds follower_error
   * - ss_cold_low_passives
     - bias
     - bias
     - stack sources 42.2 mV, class-AB 57.5 mV, P pair 557 mV, P stack
       reserve -57.6 mV, cascode margin 54.3 mV (XMPS1)
     - rows hold, reserve missed as at ss_cold
   * - ss_cold_low_passives
     - input pairs
     - pairs
     - least gm 148.3 uS in range, 148.3 uS at 1.44 V
     - holds pair_gm_range
   * - ss_cold_low_passives
     - core, extracted
     - core_gm
     - least gm 136.7 uS at 1.62 V
     - holds core_gm_min
   * - ss_cold_low_passives
     - output stage
     - supply
     - 205.0 uA from VDD, 119.9 uA output, ratio 0.81 to 1.02
     - holds the window of 0.5 to 2
   * - ss_cold_low_passives
     - buffer
     - follower
     - error 0.07 mV
     - holds follower_error
   * - ss_cold_low_passives
     - compensation
     - loopgain, step
     - phase margin 64.1 deg at 5.82 MHz, settling 0.54 us (falling 0.47
       us)
     - holds phase_margin and settling
   * - ff_hot_high_passives
     - bias
     - bias
     - stack sources 692 mV, class-AB 860 mV, P pair 91.6 mV, P stack
       reserve 1100 mV, cascode margin 67.5 mV (XMNB2)
     - holds
   * - ff_hot_high_passives
     - input pairs
     - pairs
     - least gm 111.5 uS in range, 79.1 uS at 0 V
     - holds pair_gm_range
   * - ff_hot_high_passives
     - core, extracted
     - core_gm
     - least gm 90.6 uS at 0 V
     - holds core_gm_min
   * - ff_hot_high_passives
     - output stage
     - supply
     - 232.0 uA from VDD, 141.7 uA output, ratio 0.80 to 1.01
     - holds the window of 0.5 to 2
   * - ff_hot_high_passives
     - buffer
     - follower
     - error 1.30 mV
     - holds follower_error
   * - ff_hot_high_passives
     - compensation
     - loopgain, step
     - phase margin 72.0 deg at 3.50 MHz, settling 0.58 us (falling 0.57
       us)
     - holds phase_margin and settling

Every block works at every crossing, and every row holds. An earlier run, on
the 5 uA PMOS unit, missed one row: the core's least transconductance at
ff_hot_low_supply, 61.9 uS at 0 V common mode against the 72 uS of
core_gm_min. At 1.62 V and 125 C the P pair's common source sits lowest above
an input at VSS, because body effect lifts it least, and the bottom folding
nodes cannot follow it down without taking the mirror out of saturation, so
the pair runs with little VSD and loses gm. The third attempt mended it. The
PMOS unit of driverail_bias carries 6 uA instead of 5 uA (XMP0 at 50 um),
which gives the P pair 20 % more tail current and so more gm and VSG at VSS,
and NCASC is lowered further (XMN3 at 48 um). The PCASC replica XMP1 went to
60 um, 1.2 times the new unit, to hold the top sources' margin. The cause and
the three attempts are in ``doc/failures/core-gm-near-vss-at-low-supply.rst``.

At the five locked corners the bias, pairs, follower, openloop, loopgain,
supply and step testbenches and the core's core_gm were run on the same
circuit with ``signoff sim`` (without mismatch samples), and every row held:
cascode_margin 54.3 mV at ss_cold, core_gm_min 90.6 uS at ff_hot, dc_gain
78.6 dB at ff_hot, phase_margin 63.6 deg at ff_cold, follower_error 1.48 mV at
ff_hot and quiescent_current 223.8 uA at tt.

The P stack's reserve at ss_cold_low_passives is the same -57.6 mV as at
ss_cold, because the passives carry no DC current. The row stack_sources holds
the sink in saturation there (42.2 mV). The least pair gm over 0 V to VDD
falls near a rail at every crossing, at 0 V when hot and near VDD when cold,
and never at the crossover, so there is no dead band.

Power-down
----------

The powerdown testbench was run at the four crossings and three setpoints,
and both glitch testbenches at the four crossings, on the release with gate
presets and the EN filter (commit 6711ef9, whose circuit is that of cc95dff)::

    signoff sim crossings/driverail.toml powerdown --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives --at vset=0.15,vdd/2,vdd-0.15 -j 4
    signoff sim crossings/driverail.toml en_glitch_on --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives -j 4
    signoff sim crossings/driverail.toml en_glitch_off --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives -j 4

These runs are on the schematics of all four leaf blocks, because the
configuration includes ``signoff/schematic.toml``. ``make crossings`` now
runs the same benches. The rows' limits are those of ``signoff/driverail.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 14 12 12

   * - Crossing
     - wake_excursion (0.15 V, VDD/2, VDD - 0.15 V)
     - wake_time, worst
     - shutdown_time, worst
     - standby_current
     - powerup_excursion
   * - ss_cold_high_supply
     - 19.7, 17.7, 17.6 mV
     - 2.82 us
     - 0.69 us
     - 0.0008 uA
     - 36.8 mV
   * - ff_hot_low_supply
     - 24.9, 26.8, 6.6 mV
     - 2.12 us
     - 0.57 us
     - 0.96 uA
     - 16.5 mV
   * - ss_cold_low_passives
     - 13.7, 19.5, 22.3 mV
     - 2.46 us
     - 0.47 us
     - 0.0007 uA
     - 29.0 mV
   * - ff_hot_high_passives
     - 26.5, 29.1, 8.6 mV
     - 2.79 us
     - 0.86 us
     - 1.03 uA
     - 21.6 mV

Every power-down row holds at every crossing. The release of commit 9094c0c
gave 91.6 mV at ss_cold_high_supply and 83.3 mV at ss_cold_low_passives
(VDD/2, core extracted). The least margin is shutdown_time at
ff_hot_high_passives and VDD - 0.15 V, 0.86 us against 1 us. The EN filter's
RC is largest with high passives and takes about 0.4 us of it. en_glitch_on
reads at most 0.0003 mV, en_glitch_off at most 0.0014 mV, and
en_glitch_off_current at most 1.05 uA (ff_hot_high_passives), against 1 mV,
1 mV and 2 uA.

Not run
-------

The following were not run at the crossings:

* The offset, openloop, function, psrr and noise testbenches, so offset_sigma,
  dc_gain and ugf_near_rails have no figure at the crossings.
* The pair_mismatch command and every other mismatch sample.
* The loopgain and step testbenches at ss_cold_high_supply and
  ff_hot_low_supply.
* The other benches on the drawn and extracted core. Every run but core_gm
  is on the schematics, where the input pairs and summing stage carry no wire
  loads.
