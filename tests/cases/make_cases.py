"""Measurement test cases"""

import math
import sys
from pathlib import Path

import numpy as np

NOTE = "# Written by tests/cases/make_cases.py, do not edit"

# two-pole loop gain of known margin
GAIN = 1e4
POLE_1 = 400.0
POLE_2 = 6e6
SHARE_CORNER = 1e9

# step with 10 ns edges at 2 us and 12 us, first-order settling
LOW, HIGH = 0.4, 1.4
RISE = 2e-6
FALL = 12e-6
EDGE = 10e-9
STOP = 22e-6
RISE_TAU = 80e-9
FALL_TAU = 100e-9

# the same step slewing linearly, each edge in turn the slower one
SLOW_SLEW = 1.0e6
FAST_SLEW = 2.5e6
SLEW_CASES = {"slew_rise_slower.txt": (SLOW_SLEW, FAST_SLEW), "slew_fall_slower.txt": (FAST_SLEW, SLOW_SLEW)}

# follower sweep at 1.8 V, error growing towards each rail
VDD = 1.8
SWEEP_STEP = 0.01
RAIL_ERRORS = {"follower_low_worst.txt": (8e-3, 6e-3), "follower_high_worst.txt": (6e-3, 8e-3)}
LOW_LENGTH = 0.03
HIGH_LENGTH = 0.02

# power-down: EN rises at 15 us, falls at 35 us and rises again at 50 us, 10 ns edges
WAKE, SHUTDOWN, REWAKE = 15e-6, 35e-6, 50e-6
POWERDOWN_STOP = 70e-6
RESTING = VDD / 2
SETPOINT = 0.4
WAKE_DELAY = 0.5e-6
BUMP_AT = 0.3e-6
BUMP_HALF = 50e-9
SHUT_TAU = 50e-9
ACTIVE_CURRENT = 200e-6
STANDBY_CURRENT = 1e-6
# Each wake settles with its time constant, the first with a bump above the resting value
# and the second with a dip below the setpoint 15 time constants after it starts
POWERDOWN_WAKES = {"powerdown_first_worst.txt": ((0.3e-6, 30e-3), (0.1e-6, 20e-3)),
                   "powerdown_second_worst.txt": ((0.1e-6, 20e-3), (0.3e-6, 30e-3))}

# output stage release: EN rises at 2 us and REL at 4 us, 10 ns edges; piecewise-linear gates and currents
RELEASE_WAKE, RELEASE_EDGE, RELEASE_STOP = 2e-6, 4e-6, 10e-6
GATE_MOVES = (3e-6, 3.5e-6, 4.1e-6, 5e-6)
MOP_FINAL, MON_FINAL = 100e-6, 120e-6
# A spiky current rises to 20 % and falls back before its main ramp; a smooth one starts
# before the release and is already over 5 % at the release edge
SPIKY_CURRENT = ((4.1e-6, 0), (4.2e-6, 0.2), (4.3e-6, 0), (4.5e-6, 0), (4.6e-6, 1))
SMOOTH_CURRENT = ((3.96e-6, 0), (4.56e-6, 1))
# Each case: GP at release and quiescent, GN at release and quiescent, and the shape of MOP's and MON's currents
RELEASE_CASES = {
    "release_mop_worst.txt": ((1.5, 1.0), (0.2, 0.6), SPIKY_CURRENT, SMOOTH_CURRENT),
    "release_mon_worst.txt": ((1.7, 1.2), (0.0, 0.75), SMOOTH_CURRENT, SPIKY_CURRENT),
}


def two_pole(frequency, gain=GAIN):
    return gain / ((1 + 1j * frequency / POLE_1) * (1 + 1j * frequency / POLE_2))


def decades(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def step_time():
    # Sample finely for 1.5 us after each edge and coarsely elsewhere, as a simulator would
    fine = [np.arange(edge, edge + 1.5e-6, 10e-9) for edge in (RISE, FALL)]
    coarse = np.arange(0, STOP + 1e-12, 250e-9)
    corners = [RISE + EDGE, FALL + EDGE]
    return np.unique(np.round(np.concatenate(fine + [coarse, corners]) / 1e-12) * 1e-12)


def step_source(time):
    return np.interp(time, [0, RISE, RISE + EDGE, FALL, FALL + EDGE, STOP], [LOW, LOW, HIGH, HIGH, LOW, LOW])


def step_output(time):
    # Settle each step from its edge's midpoint, from the level reached before it
    rise_start = RISE + EDGE / 2
    fall_start = FALL + EDGE / 2
    output = np.full_like(time, LOW)
    rising = (time >= rise_start) & (time < fall_start)
    output[rising] = HIGH - (HIGH - LOW) * np.exp(-(time[rising] - rise_start) / RISE_TAU)
    reached = HIGH - (HIGH - LOW) * math.exp(-(fall_start - rise_start) / RISE_TAU)
    falling = time >= fall_start
    output[falling] = LOW + (reached - LOW) * np.exp(-(time[falling] - fall_start) / FALL_TAU)
    return output


def slew_output(time, rise_slew, fall_slew):
    # Ramp from each edge's midpoint at a constant rate, then hold
    rise_start = RISE + EDGE / 2
    fall_start = FALL + EDGE / 2
    rising = np.clip(LOW + rise_slew * (time - rise_start), LOW, HIGH)
    falling = np.clip(HIGH - fall_slew * (time - fall_start), LOW, HIGH)
    return np.where(time < fall_start, rising, falling)


def follower_sweep(low_error, high_error):
    sweep = np.round(np.arange(0.15, VDD - 0.15 + SWEEP_STEP / 2, SWEEP_STEP), 6)
    error = low_error * np.exp(-(sweep - 0.15) / LOW_LENGTH) - high_error * np.exp(-(VDD - 0.15 - sweep) / HIGH_LENGTH)
    return sweep, sweep, sweep + error


def output_current_sweep():
    common_mode = 0.15 + np.arange(16) * (VDD - 0.3) / 15
    return common_mode, 110e-6 * (1 + 0.2 * (common_mode - VDD / 2))


def triangle(time, centre, half, height):
    return height * np.clip(1 - abs(time - centre) / half, 0, None)


def powerdown_time(wakes):
    # Sample every 10 ns for 5.5 us after each wake and 1 us after the shutdown, and every 100 ns elsewhere
    fine = [np.arange(edge, edge + length, 10e-9)
            for edge, length in ((WAKE, 5.5e-6), (SHUTDOWN, 1e-6), (REWAKE, 5.5e-6))]
    coarse = np.arange(0, POWERDOWN_STOP + 1e-12, 100e-9)
    corners = []
    for edge, (tau, _) in zip((WAKE, REWAKE), wakes):
        start = edge + EDGE / 2 + WAKE_DELAY
        corners += [edge + EDGE, start, edge + EDGE / 2 + BUMP_AT + np.array([-1, 0, 1]) * BUMP_HALF,
                    start + 15 * tau + np.array([-1, 0, 1]) * BUMP_HALF]
    corners += [SHUTDOWN + EDGE, REWAKE + EDGE]
    corners = np.concatenate([np.atleast_1d(corner) for corner in corners])
    return np.unique(np.round(np.concatenate(fine + [coarse, corners]) / 1e-12) * 1e-12)


def powerdown_enable(time):
    return np.interp(time, [0, WAKE, WAKE + EDGE, SHUTDOWN, SHUTDOWN + EDGE, REWAKE, REWAKE + EDGE, POWERDOWN_STOP],
                     [0, 0, VDD, VDD, 0, 0, VDD, VDD])


def powerdown_output(time, wakes):
    output = np.full_like(time, RESTING)
    (first_tau, bump), (second_tau, dip) = wakes
    for edge, end, tau in ((WAKE, SHUTDOWN, first_tau), (REWAKE, POWERDOWN_STOP, second_tau)):
        start = edge + EDGE / 2 + WAKE_DELAY
        moving = (time >= start) & (time <= end)
        output[moving] = SETPOINT + (RESTING - SETPOINT) * np.exp(-(time[moving] - start) / tau)
    output += triangle(time, WAKE + EDGE / 2 + BUMP_AT, BUMP_HALF, bump)
    output -= triangle(time, REWAKE + EDGE / 2 + WAKE_DELAY + 15 * second_tau, BUMP_HALF, dip)

    # Return to the resting value after the shutdown, quickly enough to stay clear of the figures
    after = (time > SHUTDOWN) & (time < REWAKE)
    output[after] = RESTING + (SETPOINT - RESTING) * np.exp(-(time[after] - SHUTDOWN) / 0.2e-6)
    return output


def powerdown_current(time):
    current = np.full_like(time, STANDBY_CURRENT)
    middle = [edge + EDGE / 2 for edge in (WAKE, SHUTDOWN, REWAKE)]
    current[(time >= middle[0]) & (time < middle[1])] = STANDBY_CURRENT + ACTIVE_CURRENT
    falling = (time >= middle[1]) & (time < middle[2])
    current[falling] += ACTIVE_CURRENT * np.exp(-(time[falling] - middle[1]) / SHUT_TAU)
    current[time >= middle[2]] = STANDBY_CURRENT + ACTIVE_CURRENT
    return current


def release_time():
    # Sample every 5 ns through the release and every 50 ns elsewhere, with every breakpoint
    fine = np.arange(3.9e-6, 4.7e-6, 5e-9)
    coarse = np.arange(0, RELEASE_STOP + 1e-12, 50e-9)
    corners = [RELEASE_WAKE + EDGE, RELEASE_EDGE + EDGE, *GATE_MOVES]
    for shape in (SPIKY_CURRENT, SMOOTH_CURRENT):
        corners += [at for at, _ in shape]
    return np.unique(np.round(np.concatenate([fine, coarse, corners]) / 1e-12) * 1e-12)


def release_columns(time, gp, gn, mop_shape, mon_shape):
    enable = np.interp(time, [0, RELEASE_WAKE, RELEASE_WAKE + EDGE, RELEASE_STOP], [0, 0, VDD, VDD])
    release = np.interp(time, [0, RELEASE_EDGE, RELEASE_EDGE + EDGE, RELEASE_STOP], [0, 0, VDD, VDD])

    # Move each gate from its rail to its level at release, hold it through the edge, then settle it
    gp_line = np.interp(time, [0, *GATE_MOVES, RELEASE_STOP], [VDD, VDD, gp[0], gp[0], gp[1], gp[1]])
    gn_line = np.interp(time, [0, *GATE_MOVES, RELEASE_STOP], [0, 0, gn[0], gn[0], gn[1], gn[1]])

    def current(shape, final):
        times = [0] + [at for at, _ in shape] + [RELEASE_STOP]
        shares = [0] + [share for _, share in shape] + [1]
        return final * np.interp(time, times, shares)

    return [time, enable, release, gp_line, gn_line, current(mop_shape, MOP_FINAL), current(mon_shape, MON_FINAL)]


# Lay out names and values as ngspice's wrdata does with wr_vecnames and wr_singlescale
def header_text(names):
    return " " + "".join(f"{name:<15} " for name in names)


def row_text(row):
    return "".join(f"{value: .8e} " for value in row)


def table_text(names, columns):
    lines = [NOTE, header_text(names)] + [row_text(row) for row in np.column_stack(columns)]
    return "\n".join(lines) + "\n"


def loop_rows(count):
    frequency = decades(1, 1e9, 40)[:count]
    loop = two_pole(frequency)
    return [row_text(row) for row in np.column_stack([frequency, loop.real, loop.imag])]


def cases():
    files = {}

    # gain and phase margin
    frequency = decades(0.01, 1e8, 20)
    gain = two_pole(frequency)
    share = 1j * frequency / SHARE_CORNER
    files["two_pole_openloop.txt"] = table_text(
        ["frequency", "gain", "gain", "share", "share"],
        [frequency, gain.real, gain.imag, share.real, share.imag])
    frequency = decades(1, 1e9, 40)
    loop = two_pole(frequency)
    files["two_pole_loop.txt"] = table_text(["frequency", "loop", "loop"], [frequency, loop.real, loop.imag])
    files["flipped_loop.txt"] = table_text(["frequency", "loop", "loop"], [frequency, -loop.real, -loop.imag])

    # settling
    time = step_time()
    files["step.txt"] = table_text(["time", "v(ins)", "v(out)"], [time, step_source(time), step_output(time)])

    # slew rate
    for name, (rise_slew, fall_slew) in SLEW_CASES.items():
        files[name] = table_text(["time", "v(ins)", "v(out)"],
                                 [time, step_source(time), slew_output(time, rise_slew, fall_slew)])

    # follower error and swing
    for name, (low_error, high_error) in RAIL_ERRORS.items():
        files[name] = table_text(["v-sweep", "v(inp)", "v(out)"], follower_sweep(low_error, high_error))

    # output current against common mode
    files["output_current.txt"] = table_text(["common_mode", "output_current"], output_current_sweep())

    # power-down, wake, standby and wake again
    for name, wakes in POWERDOWN_WAKES.items():
        time = powerdown_time(wakes)
        files[name] = table_text(["time", "v(en)", "v(out)", "ivdd"],
                                 [time, powerdown_enable(time), powerdown_output(time, wakes), powerdown_current(time)])

    # output stage release, each output device in turn the slower
    for name, (gp, gn, mop_shape, mon_shape) in RELEASE_CASES.items():
        files[name] = table_text(["time", "v(en)", "v(xdut.xoutput.rel)", "v(xdut.gp)", "v(xdut.gn)", "imop", "imon"],
                                 release_columns(release_time(), gp, gn, mop_shape, mon_shape))

    # garbled loop gain results, ten rows each with one fault in the sixth or the last
    header = [NOTE, header_text(["frequency", "loop", "loop"])]
    rows = loop_rows(10)
    values = [float(field) for field in rows[5].split()]
    faults = {
        "loop_short_row.txt": rows[:9] + [rows[9][:32]],
        "loop_word.txt": rows[:5] + [row_text(values[:1]) + " open           " + row_text(values[2:])] + rows[6:],
        "loop_nan.txt": rows[:5] + [row_text(values[:2] + [math.nan])] + rows[6:],
        "loop_extra_column.txt": rows[:5] + [rows[5] + " 1.00000000e+00 "] + rows[6:],
    }
    for name, lines in faults.items():
        files[name] = "\n".join(header + lines) + "\n"
    files["loop_header_only.txt"] = "\n".join(header) + "\n"
    files["loop_no_names.txt"] = "\n".join([NOTE] + rows) + "\n"

    # Leave the empty case without a note, since any line would make it non-empty
    files["empty.txt"] = ""
    return files


def main(folder):
    folder = Path(folder)
    for name, text in cases().items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
