"""Bench figures from waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from driverail import measure

SETTLE_BAND = 1e-3
SWING_BOUND = 5e-3
SWEEP_POINTS = 16
SHUTDOWN_CURRENT = 10e-6

# Release of the output stage: gate capacitances (MOP's gate and CMP, MON's gate and CMN),
# the gate levels' lead on the release edge, and the end of the run that must have settled
GP_CAPACITANCE = 5.4e-12
GN_CAPACITANCE = 4.4e-12
RELEASE_LEAD = 1e-9
SETTLED_SPAN = 2e-6
SETTLED_CURRENT = 0.01
SETTLED_GATE = 1e-3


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


def output_current(folder):
    # Check the sweep that the datasheet plots, since the deck prints this bench's figures itself
    table = measure.read_table(folder / "output_current.txt", 2)
    vdd = float(os.environ["SIGNOFF_VDD"])
    common_mode = table[:, 0]
    if len(table) != SWEEP_POINTS:
        raise measure.MeasureError(f"output_current.txt: {len(table)} common modes, {SWEEP_POINTS} expected")
    if abs(common_mode[0] - 0.15) > 1e-6 or abs(common_mode[-1] - (vdd - 0.15)) > 1e-6:
        raise measure.MeasureError(f"output_current.txt: common mode from {common_mode[0]:g} to "
                                   f"{common_mode[-1]:g} V, 0.15 to {vdd - 0.15:g} V expected")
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


def release_figures(time, enable, release, gp, gn, mop, mon, vdd):
    edges = measure.step_edges(time, enable)
    senses = [sense for _, sense in edges]
    if senses != [1]:
        raise measure.MeasureError(f"release: EN edge senses {senses}, expected [1] (one wake)")
    wake = edges[0][0]

    # Time the release on REL's rising crossing of VDD/2, and take the gates just before it
    instant = measure.first_rise(time, release, vdd / 2, wake)
    gp_release, gn_release = (float(np.interp(instant - RELEASE_LEAD, time, gate)) for gate in (gp, gn))

    # Take the quiescent levels at the end of the run, once the wake has settled
    gp_final = measure.settled_final(time, gp, SETTLED_SPAN, SETTLED_GATE, "release: v(gp)")
    gn_final = measure.settled_final(time, gn, SETTLED_SPAN, SETTLED_GATE, "release: v(gn)")
    figures = {"release_us": 1e6 * (instant - wake)}
    passages, quiescent = {}, {}
    for name, current in (("mop", mop), ("mon", mon)):
        final = measure.settled_final(time, current, SETTLED_SPAN, SETTLED_CURRENT * abs(current[-1]),
                                      f"release: {name} current")
        first, last = measure.passage(time, current, wake, instant, final)
        passages[name] = first
        figures[f"{name}_passage_ns"] = 1e9 * first
        figures[f"{name}_passage_last_ns"] = 1e9 * last
        quiescent[name] = final
    figures["passage_ns"] = 1e9 * measure.worst(list(passages.values()), "max")

    # Charge left between the gates, from their levels at release and from the rails
    residual = measure.residual_charge(gp_release, gp_final, gn_release, gn_final, GP_CAPACITANCE, GN_CAPACITANCE)
    rails = measure.residual_charge(vdd, gp_final, 0.0, gn_final, GP_CAPACITANCE, GN_CAPACITANCE)
    figures.update({
        "residual_pc": 1e12 * residual,
        "abs_residual_pc": 1e12 * abs(residual),
        "residual_rails_pc": 1e12 * rails,
        "gp_release_v": gp_release,
        "gn_release_v": gn_release,
        "gp_quiescent_v": gp_final,
        "gn_quiescent_v": gn_final,
        "mop_quiescent_ua": 1e6 * quiescent["mop"],
        "mon_quiescent_ua": 1e6 * quiescent["mon"],
    })
    return figures


def release(folder):
    table = measure.read_table(folder / "release.txt", 7)
    return release_figures(*table.T, float(os.environ["SIGNOFF_VDD"]))


BENCHES = {
    "openloop": openloop,
    "loopgain": loopgain,
    "step": step,
    "follower": follower,
    "output_current": output_current,
    "powerdown": powerdown,
    "release": release,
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
