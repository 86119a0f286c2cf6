# Measurements and design inputs

The openloop, loopgain, step, follower, output_current, powerdown and release testbenches write their
waveforms into their run folder. Each has a post script in the
configurations, `python3 -m driverail.post BENCH`, which reads that file,
measures it with `driverail/measure.py` and prints the figures. A result file
that is missing or cannot be read makes the post script exit non-zero, and
signoff then fails the run. The output_current testbench prints its own
figures, and its post script only checks the sweep that it writes.

| Testbench | File | Columns | Figures |
|---|---|---|---|
| openloop | openloop.txt | frequency, v(OUT)/(v(INP) - v(INN)) and v(INN)/v(INP), each as real and imaginary part | gain_db at 0.01 Hz, ugf_mhz, inn_share_db at the unity-gain frequency |
| loopgain | loopgain.txt | frequency, -v(OUT)/v(INN) as real and imaginary part | pm_deg, f_loop_mhz |
| step | step.txt | time, v(INS), v(OUT) | settle_us and settle_fall_us, slew_rise_v_us and slew_fall_v_us, and slew_v_us, the lesser of the two |
| follower | follower.txt | swept source, v(INP), v(OUT) | error_mv, swing_low_v, swing_high_v |
| output_current | output_current.txt | common mode (V), output device current (A) | none beyond the deck's own |
| powerdown | powerdown.txt | time, v(EN), v(OUT), current drawn from VDD (A) | wake_us, wake_excursion_mv, shutdown_us, standby_ua |
| release | release.txt | time, v(EN), v(REL) inside driverail_output, v(GP), v(GN), MOP's and MON's drain currents (A) | passage_ns, mop_passage_ns and mon_passage_ns with their second readings, residual_pc, abs_residual_pc, residual_rails_pc, release_us, the gates' levels and the quiescent currents |

Settling is timed from the 50% point of each edge of v(INS) until OUT stays
within 1 mV of its final value. The final value is taken 1% of the plateau
before the next edge, or at the end of the run after the last edge. The slew
rate of each edge is the slope of OUT between 20 % and 80 % of its move from
the edge's 50% point to that final value. The
swing is the range of OUT around the middle of the sweep where abs(OUT - INP)
stays within 5 mV. Note that the follower sweep stops 0.15 V from each rail.
In `signoff sim signoff/driverail.toml follower --corner tt,ss_cold,ff_hot`
the error stayed within 5 mV over the whole sweep, so swing_low_v and
swing_high_v gave the ends of the sweep rather than the output's limits.

The release testbench wakes the buffer once and times the output stage's
release from REL's rising crossing of VDD/2. A passage runs from the
current's first rise through 5 % of its quiescent value after it was last
under 5 % at or before the release, to its first rise through 50 %. The
second reading starts at the last rise through 5 % before that, and is
printed but not judged. The residual charge is 5.4 pF times GP's fall less
4.4 pF times GN's rise, from their levels 1 ns before the release to those
at the end of the run. The quiescent values are taken at the end of the
run, and the post script fails the run unless the currents stayed within
1 % and the gates within 1 mV of them over its last 2 us.

`tests/test_measure.py` holds the measurement code to signals with a known
answer, which `tests/cases/make_cases.py` writes into `tests/cases/`.

## Design inputs

`make gmid` sweeps the kit's devices in ngspice and writes gm/ID tables under
`build/gmid/` and the plot `doc/gmid.png`. Pass another corner and temperature
with `python3 -m driverail.gmid --corner ss --temp -40`. `make budget` prints
the follower error split, the random-offset split near each rail and the
supply-current budget.
