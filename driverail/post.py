"""Bench figures from waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from driverail import measure

SETTLE_BAND = 1e-3
SWING_BOUND = 5e-3
SUPPLY_POINTS = 16
SHUTDOWN_CURRENT = 10e-6


def openloop(folder):
    frequency, (gain, share) = measure.read_ac(folder / "openloop.txt", responses=2)
    ugf = measure.unity_gain_frequency(frequency, gain)
    return {
        "gain_db": measure.dc_gain_db(frequency, gain),
        "ugf_mhz": ugf / 1e6,
        "inn_share_db": measure.gain_db_at(frequency, share, ugf),
    }


def loopgain(folder):
    frequency, (loop,) = measure.read_ac(folder / "loopgain.txt")
    return {
        "pm_deg": measure.phase_margin(frequency, loop),
        "f_loop_mhz": measure.unity_gain_frequency(frequency, loop) / 1e6,
    }


def step(folder):
    table = measure.read_table(folder / "step.txt", 3)
    time, source, output = table[:, 0], table[:, 1], table[:, 2]
    rise, fall = measure.step_settling(time, source, output, SETTLE_BAND)
    slew_rise, slew_fall = measure.step_slew(time, source, output)
    return {
        "settle_us": 1e6 * rise,
        "settle_fall_us": 1e6 * fall,
        "slew_rise_v_us": 1e-6 * slew_rise,
        "slew_fall_v_us": 1e-6 * slew_fall,
        "slew_v_us": 1e-6 * measure.worst([slew_rise, slew_fall], "min"),
    }


def follower(folder):
    table = measure.read_table(folder / "follower.txt", 3)
    inputs, outputs = table[:, 1], table[:, 2]
    low, high = measure.swing(inputs, outputs, SWING_BOUND)
    return {
        "error_mv": 1e3 * measure.largest_error(inputs, outputs),
        "swing_low_v": low,
        "swing_high_v": high,
    }


def supply(folder):
    # Check the sweep that other tools read, since the deck prints this bench's figures itself
    table = measure.read_table(folder / "supply.txt", 2)
    vdd = float(os.environ["SIGNOFF_VDD"])
    common_mode = table[:, 0]
    if len(table) != SUPPLY_POINTS:
        raise measure.MeasureError(f"supply.txt: {len(table)} common modes, {SUPPLY_POINTS} expected")
    if abs(common_mode[0] - 0.15) > 1e-6 or abs(common_mode[-1] - (vdd - 0.15)) > 1e-6:
        raise measure.MeasureError(f"supply.txt: common mode from {common_mode[0]:g} to {common_mode[-1]:g} V, "
                                   f"0.15 to {vdd - 0.15:g} V expected")
    return {}


def powerdown_figures(time, enable, output, supply_current):
    edges = measure.step_edges(time, enable)
    senses = [sense for _, sense in edges]
    if senses != [1, -1, 1]:
        raise measure.MeasureError(f"powerdown: EN edge senses {senses}, expected [1, -1, 1] (wake, shut down, wake)")
    (wake, _), (shutdown, _), (rewake, _) = edges

    # Settle each wake against its final value, taken 1% of the plateau before the next edge
    wakes, excursions = [], []
    for start, end in ((wake, shutdown - 0.01 * (shutdown - wake)), (rewake, time[-1])):
        wakes.append(measure.settling_time(time, output, start, SETTLE_BAND, end))
        resting, final = np.interp([start, end], time, output)
        excursions.append(measure.band_excursion(time, output, start, end, min(resting, final), max(resting, final)))

    # Average the standby current over the second half of the hold, clear of the next edge
    hold = rewake - shutdown
    hold_end = rewake - 0.01 * hold
    standby = measure.mean_over(time, supply_current, shutdown + hold / 2, hold_end)
    figures = {
        "wake_us": 1e6 * measure.worst(wakes, "max"),
        "wake_excursion_mv": 1e3 * measure.worst(excursions, "max"),
        "standby_ua": 1e6 * standby,
    }

    # Leave shutdown_us out when the current never falls under the limit, so signoff
    # fails that row as not measured while the standby current still gets judged
    try:
        figures["shutdown_us"] = 1e6 * measure.time_under(time, supply_current, shutdown, SHUTDOWN_CURRENT, hold_end)
    except measure.MeasureError as error:
        print(f"post powerdown: shutdown_us not measured: {error}", file=sys.stderr)
    return figures


def powerdown(folder):
    table = measure.read_table(folder / "powerdown.txt", 4)
    return powerdown_figures(*table.T)


BENCHES = {
    "openloop": openloop,
    "loopgain": loopgain,
    "step": step,
    "follower": follower,
    "supply": supply,
    "powerdown": powerdown,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m driverail.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"post {bench}: {' and '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = os.environ["SIGNOFF_DIR"]

    # Measure, and fail the run on any result that cannot be judged
    try:
        figures = BENCHES[bench](Path(folder))
    except measure.MeasureError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
