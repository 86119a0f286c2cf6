"""Measurement code"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from driverail import measure, post
from driverail.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

GARBLED = {
    "loop_short_row.txt": "2 fields, 3 expected",
    "loop_word.txt": "could not convert",
    "loop_nan.txt": "not finite",
    "loop_extra_column.txt": "4 fields, 3 expected",
    "loop_header_only.txt": "no data rows",
    "loop_no_names.txt": "not vector names",
    "empty.txt": "no data rows",
    "two_pole_openloop.txt": "header has 5 names, 3 expected",
}


# closed forms

def two_pole_unity():
    a = 1 / (cases.POLE_1 * cases.POLE_2) ** 2
    b = 1 / cases.POLE_1 ** 2 + 1 / cases.POLE_2 ** 2
    c = 1 - cases.GAIN ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def two_pole_margin():
    unity = two_pole_unity()
    return 180 - math.degrees(math.atan(unity / cases.POLE_1) + math.atan(unity / cases.POLE_2))


def settle(tau):
    return tau * math.log((cases.HIGH - cases.LOW) / 1e-3)


GAIN_DB = 20 * math.log10(cases.GAIN)
UNITY = two_pole_unity()
MARGIN = two_pole_margin()
RISE_SETTLE = settle(cases.RISE_TAU)
FALL_SETTLE = settle(cases.FALL_TAU)

# Tolerances that a factor of 2 in gain or frequency exceeds many times over
GAIN_TOLERANCE_DB = 0.01
UNITY_TOLERANCE = 0.002
MARGIN_TOLERANCE_DEG = 0.05
SETTLE_TOLERANCE = 0.005


def run_post(bench, folder, vdd=cases.VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, "-m", "driverail.post", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(f"post {bench}: exit {result.returncode}, {result.stdout.strip()!r} {result.stderr.strip()!r}")
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def case_folder(tmp_path, case, result_name):
    shutil.copy(CASES / case, tmp_path / result_name)
    return tmp_path


def step_case():
    table = measure.read_table(CASES / "step.txt", 3)
    return table[:, 0], table[:, 1], table[:, 2]


def follower_case(name):
    table = measure.read_table(CASES / name, 3)
    return table[:, 1], table[:, 2]


# case files

def test_cases_match_generator(tmp_path):
    cases.main(tmp_path)
    for written in sorted(tmp_path.iterdir()):
        print(f"compare {written.name}")
        assert written.read_text() == (CASES / written.name).read_text()


# two-pole response of known margin

def test_two_pole_loop_margin():
    frequency, (loop,) = measure.read_ac(CASES / "two_pole_loop.txt")
    margin = measure.phase_margin(frequency, loop)
    unity = measure.unity_gain_frequency(frequency, loop)
    print(f"two-pole loop: margin {margin:.4f} deg against {MARGIN:.4f}, unity {unity:.1f} Hz against {UNITY:.1f}")
    assert margin == pytest.approx(MARGIN, abs=MARGIN_TOLERANCE_DEG)
    assert unity == pytest.approx(UNITY, rel=UNITY_TOLERANCE)
    assert measure.dc_gain_db(frequency, loop) == pytest.approx(GAIN_DB, abs=GAIN_TOLERANCE_DB)


def test_two_pole_openloop():
    frequency, (gain, share) = measure.read_ac(CASES / "two_pole_openloop.txt", responses=2)
    gain_db = measure.dc_gain_db(frequency, gain)
    unity = measure.unity_gain_frequency(frequency, gain)
    share_db = measure.gain_db_at(frequency, share, unity)
    expected_share_db = 20 * math.log10(UNITY / cases.SHARE_CORNER)
    print(f"two-pole open loop: {gain_db:.4f} dB, unity {unity:.1f} Hz, share {share_db:.3f} dB "
          f"against {GAIN_DB:.4f} dB, {UNITY:.1f} Hz, {expected_share_db:.3f} dB")
    assert gain_db == pytest.approx(GAIN_DB, abs=GAIN_TOLERANCE_DB)
    assert unity == pytest.approx(UNITY, rel=UNITY_TOLERANCE)
    assert share_db == pytest.approx(expected_share_db, abs=0.02)


def test_gain_at_zero_response_floor():
    frequency = np.array([1e3, 1e4, 1e5])
    response = np.array([1e-13, 0, 1e-13], dtype=complex)
    print(f"zero share: {measure.gain_db_at(frequency, response, 1e4):.1f} dB, "
          f"{measure.gain_db_at(frequency, response, 1e3):.1f} dB beside it")
    assert measure.gain_db_at(frequency, response, 1e4) == pytest.approx(-300)
    assert measure.gain_db_at(frequency, response, 1e3) == pytest.approx(-260)


def test_gain_at_outside_result_raises():
    frequency, (gain, _) = measure.read_ac(CASES / "two_pole_openloop.txt", responses=2)
    with pytest.raises(MeasureError, match="outside the result"):
        measure.gain_db_at(frequency, gain, 2 * frequency[-1])


# factor of 2

def test_doubled_gain_shows():
    frequency, (loop,) = measure.read_ac(CASES / "two_pole_loop.txt")
    gain_db = measure.dc_gain_db(frequency, 2 * loop)
    unity = measure.unity_gain_frequency(frequency, 2 * loop)
    margin = measure.phase_margin(frequency, 2 * loop)
    print(f"doubled gain: {gain_db:.3f} dB, unity {unity:.1f} Hz, margin {margin:.2f} deg")
    assert gain_db == pytest.approx(GAIN_DB + 20 * math.log10(2), abs=GAIN_TOLERANCE_DB)
    assert abs(gain_db - GAIN_DB) > 100 * GAIN_TOLERANCE_DB
    assert abs(unity / UNITY - 1) > 100 * UNITY_TOLERANCE
    assert abs(margin - MARGIN) > 100 * MARGIN_TOLERANCE_DEG


def test_doubled_frequency_shows():
    frequency, (loop,) = measure.read_ac(CASES / "two_pole_loop.txt")
    unity = measure.unity_gain_frequency(2 * frequency, loop)
    print(f"doubled frequency: unity {unity:.1f} Hz against {2 * UNITY:.1f} Hz")
    assert unity == pytest.approx(2 * UNITY, rel=UNITY_TOLERANCE)
    assert abs(unity / UNITY - 1) > 100 * UNITY_TOLERANCE


def test_doubled_time_shows():
    time, source, output = step_case()
    rise, fall = measure.step_settling(2 * time, source, output, 1e-3)
    print(f"doubled time: rise {rise * 1e9:.1f} ns, fall {fall * 1e9:.1f} ns")
    assert rise == pytest.approx(2 * RISE_SETTLE, rel=SETTLE_TOLERANCE)
    assert fall == pytest.approx(2 * FALL_SETTLE, rel=SETTLE_TOLERANCE)
    assert abs(rise / RISE_SETTLE - 1) > 100 * SETTLE_TOLERANCE


# flipped sign

def test_flipped_sign_raises():
    frequency, (loop,) = measure.read_ac(CASES / "flipped_loop.txt")
    print(f"flipped loop: phase {np.degrees(np.angle(loop[0])):.1f} deg at {frequency[0]:g} Hz")
    with pytest.raises(MeasureError, match="sign flipped"):
        measure.phase_margin(frequency, loop)


def test_flipped_sign_fails_post(tmp_path):
    result, _ = run_post("loopgain", case_folder(tmp_path, "flipped_loop.txt", "loopgain.txt"))
    assert result.returncode == 1
    assert "sign flipped" in result.stderr


# missing and garbled results

def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        measure.read_ac(tmp_path / "loopgain.txt")


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_raises(case):
    print(f"{case}: expect {GARBLED[case]!r}")
    with pytest.raises(MeasureError, match=GARBLED[case]):
        measure.read_ac(CASES / case)


@pytest.mark.parametrize("bench", ["openloop", "loopgain", "step", "follower", "output_current", "powerdown", "release"])
def test_missing_file_fails_post(tmp_path, bench):
    result, _ = run_post(bench, tmp_path)
    assert result.returncode == 1
    assert "no such result file" in result.stderr


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails_post(tmp_path, case):
    result, _ = run_post("loopgain", case_folder(tmp_path, case, "loopgain.txt"))
    assert result.returncode == 1
    assert "loopgain.txt" in result.stderr


def test_unset_folder_fails_post():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "driverail.post", "loopgain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(f"post without SIGNOFF_DIR: exit {result.returncode}, {result.stderr.strip()!r}")
    assert result.returncode != 0


# step edges and settling

def test_step_case_edges():
    time, source, _ = step_case()
    edges = measure.step_edges(time, source)
    print(f"step edges: {[(round(edge * 1e9, 3), sense) for edge, sense in edges]}")
    assert [sense for _, sense in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(cases.RISE + cases.EDGE / 2, abs=1e-12)
    assert edges[1][0] == pytest.approx(cases.FALL + cases.EDGE / 2, abs=1e-12)


def test_step_case_settling():
    time, source, output = step_case()
    rise, fall = measure.step_settling(time, source, output, 1e-3)
    print(f"step: rise {rise * 1e9:.2f} ns against {RISE_SETTLE * 1e9:.2f}, "
          f"fall {fall * 1e9:.2f} ns against {FALL_SETTLE * 1e9:.2f}")
    assert rise == pytest.approx(RISE_SETTLE, rel=SETTLE_TOLERANCE)
    assert fall == pytest.approx(FALL_SETTLE, rel=SETTLE_TOLERANCE)


def test_falling_step_first_refused():
    time, source, output = step_case()
    inverted = cases.LOW + cases.HIGH - source
    print(f"inverted source edges: {[sense for _, sense in measure.step_edges(time, inverted)]}")
    with pytest.raises(MeasureError, match="edge senses"):
        measure.step_settling(time, inverted, cases.LOW + cases.HIGH - output, 1e-3)


def test_rise_measured_on_fall_differs():
    time, source, output = step_case()
    (rise_edge, _), (fall_edge, _) = measure.step_edges(time, source)
    on_rise = measure.settling_time(time, output, rise_edge, 1e-3, fall_edge - 0.1e-6)
    on_fall = measure.settling_time(time, output, fall_edge, 1e-3)
    print(f"settling on the rising edge {on_rise * 1e9:.1f} ns, on the falling edge {on_fall * 1e9:.1f} ns")
    assert on_rise == pytest.approx(RISE_SETTLE, rel=SETTLE_TOLERANCE)
    assert abs(on_fall / on_rise - 1) > 10 * SETTLE_TOLERANCE


def test_single_edge_refused():
    time, source, output = step_case()
    keep = time < cases.FALL
    with pytest.raises(MeasureError, match="edge senses"):
        measure.step_settling(time[keep], source[keep], output[keep], 1e-3)


def bumps(first, last):
    # Settle at 1 V by 1 us, then leave the band twice, at 4 us and at 7 us
    time = np.linspace(0, 10e-6, 10001)
    output = np.interp(time, [0, 1e-6, 10e-6], [0, 1, 1])
    for centre, height in ((4e-6, first), (7e-6, last)):
        output += height * np.clip(1 - abs(time - centre) / 0.1e-6, 0, None)
    return time, output


@pytest.mark.parametrize("first, last", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_settling_takes_last_exit(first, last):
    time, output = bumps(first, last)
    settled = measure.settling_time(time, output, 0, 1e-3)
    expected = 7e-6 + 0.1e-6 * (1 - 1e-3 / last)
    print(f"bumps of {first * 1e3:.0f} then {last * 1e3:.0f} mV: settled at {settled * 1e6:.4f} us")
    assert settled == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(0.999, 1e-6 * (1 - 1e-3)), (1.001, 7e-6 + 0.1e-6 * (1 - 1 / 1.001))])
def test_settling_band_edge(scale, expected):
    time, output = bumps(0, scale * 1e-3)
    settled = measure.settling_time(time, output, 0, 1e-3)
    print(f"last bump at {scale} of the band: settled at {settled * 1e6:.5f} us")
    assert settled == pytest.approx(expected, abs=1e-9)


# slew rate

SLEW_TOLERANCE = 1e-6


def slew_case(name):
    table = measure.read_table(CASES / name, 3)
    return table[:, 0], table[:, 1], table[:, 2]


@pytest.mark.parametrize("name", sorted(cases.SLEW_CASES))
def test_slew_known_answer(name):
    rise, fall = measure.step_slew(*slew_case(name))
    expected = cases.SLEW_CASES[name]
    print(f"{name}: rise {rise / 1e6:.6f} V/us, fall {fall / 1e6:.6f} V/us, "
          f"expected {expected[0] / 1e6:g} and {expected[1] / 1e6:g}")
    assert (rise, fall) == pytest.approx(expected, rel=SLEW_TOLERANCE)


def test_slew_doubled_time_shows():
    time, source, output = slew_case("slew_rise_slower.txt")
    rise, fall = measure.step_slew(2 * time, source, output)
    print(f"doubled time: rise {rise / 1e6:.4f} V/us, fall {fall / 1e6:.4f} V/us")
    assert rise == pytest.approx(cases.SLOW_SLEW / 2, rel=SLEW_TOLERANCE)
    assert fall == pytest.approx(cases.FAST_SLEW / 2, rel=SLEW_TOLERANCE)


def test_slew_doubled_swing_shows():
    time, source, output = slew_case("slew_rise_slower.txt")
    rise, _ = measure.step_slew(time, 2 * source, 2 * output)
    print(f"doubled swing: rise {rise / 1e6:.4f} V/us")
    assert rise == pytest.approx(2 * cases.SLOW_SLEW, rel=SLEW_TOLERANCE)


def test_slew_of_first_order_step():
    # A first-order edge passes 20 % and 80 % of its swing tau x ln(4) apart
    time, source, output = step_case()
    keep = (time < cases.RISE + 1.5e-6) | (time >= cases.FALL)
    rise, fall = measure.step_slew(time[keep], source[keep], output[keep])
    print(f"first-order step: rise {rise / 1e6:.3f} V/us, fall {fall / 1e6:.3f} V/us")
    assert rise == pytest.approx(0.6 * (cases.HIGH - cases.LOW) / (cases.RISE_TAU * math.log(4)), rel=0.05)
    assert fall == pytest.approx(0.6 * (cases.HIGH - cases.LOW) / (cases.FALL_TAU * math.log(4)), rel=0.05)


def test_slew_output_against_edge_refused():
    time, source, output = slew_case("slew_rise_slower.txt")
    with pytest.raises(MeasureError, match="output falls on the edge"):
        measure.step_slew(time, source, cases.LOW + cases.HIGH - output)


def test_slew_swapped_edges_refused():
    time, source, output = slew_case("slew_rise_slower.txt")
    inverted = cases.LOW + cases.HIGH - source
    with pytest.raises(MeasureError, match="edge senses"):
        measure.step_slew(time, inverted, cases.LOW + cases.HIGH - output)


def test_slew_still_output_refused():
    time, source, _ = slew_case("slew_rise_slower.txt")
    with pytest.raises(MeasureError, match="output stays on the edge"):
        measure.step_slew(time, source, np.full_like(time, cases.LOW))


@pytest.mark.parametrize("name", sorted(cases.SLEW_CASES))
def test_post_slew_worst(tmp_path, name):
    _, figures = run_post("step", case_folder(tmp_path, name, "step.txt"))
    rise, fall = cases.SLEW_CASES[name]
    print(f"{name}: worst {figures['slew_v_us']:.4f} V/us")
    assert figures["slew_rise_v_us"] == pytest.approx(rise / 1e6, rel=SLEW_TOLERANCE)
    assert figures["slew_fall_v_us"] == pytest.approx(fall / 1e6, rel=SLEW_TOLERANCE)
    assert figures["slew_v_us"] == pytest.approx(cases.SLOW_SLEW / 1e6, rel=SLEW_TOLERANCE)


def test_post_step_garbled_fails(tmp_path):
    result, _ = run_post("step", case_folder(tmp_path, "loop_word.txt", "step.txt"))
    assert result.returncode == 1
    assert "could not convert" in result.stderr


# worst values in both orders

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_both_orders(values):
    print(f"worst of {values}: max {measure.worst(values, 'max')}, min {measure.worst(values, 'min')}")
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


def test_worst_refuses_unknown_sense():
    with pytest.raises(MeasureError, match="unknown sense"):
        measure.worst([1.0], "mean")


@pytest.mark.parametrize("name, largest", [("follower_low_worst.txt", 8e-3), ("follower_high_worst.txt", 8e-3)])
def test_largest_error_both_orders(name, largest):
    inputs, outputs = follower_case(name)
    error = measure.largest_error(inputs, outputs)
    print(f"{name}: largest error {error * 1e3:.4f} mV")
    assert error == pytest.approx(largest, abs=1e-8)
    reversed_error = measure.largest_error(inputs[::-1], outputs[::-1])
    assert reversed_error == error


def swing_ends(low_error, high_error):
    # Find the last inputs within 5 mV, 0.01 V apart, then the outputs there
    sweep = np.round(np.arange(0.15, cases.VDD - 0.15 + 0.005, 0.01), 6)
    error = (low_error * np.exp(-(sweep - 0.15) / cases.LOW_LENGTH)
             - high_error * np.exp(-(cases.VDD - 0.15 - sweep) / cases.HIGH_LENGTH))
    inside = np.nonzero(abs(error) <= 5e-3)[0]
    return sweep[inside[0]] + error[inside[0]], sweep[inside[-1]] + error[inside[-1]]


@pytest.mark.parametrize("name", sorted(cases.RAIL_ERRORS))
def test_swing_both_orders(name):
    inputs, outputs = follower_case(name)
    low, high = measure.swing(inputs, outputs, 5e-3)
    expected = swing_ends(*cases.RAIL_ERRORS[name])
    print(f"{name}: swing {low:.6f} to {high:.6f} V against {expected[0]:.6f} to {expected[1]:.6f} V")
    assert (low, high) == pytest.approx(expected, abs=1e-8)
    assert measure.swing(inputs[::-1], outputs[::-1], 5e-3) == (low, high)


def test_swing_ends_differ_between_cases():
    low_worst = measure.swing(*follower_case("follower_low_worst.txt"), 5e-3)
    high_worst = measure.swing(*follower_case("follower_high_worst.txt"), 5e-3)
    print(f"swing, low rail worse {low_worst}, high rail worse {high_worst}")
    assert low_worst[0] > high_worst[0]
    assert low_worst[1] > high_worst[1]


@pytest.mark.parametrize("scale, inside", [(0.999, True), (1.001, False)])
def test_swing_bound_edge(scale, inside):
    inputs = np.linspace(0.15, 1.65, 151)
    outputs = inputs.copy()
    outputs[0] += scale * 5e-3
    outputs[-1] -= scale * 5e-3
    low, high = measure.swing(inputs, outputs, 5e-3)
    print(f"end errors at {scale} of the bound: swing {low:.6f} to {high:.6f} V")
    if inside:
        assert (low, high) == (outputs[0], outputs[-1])
    else:
        assert (low, high) == (outputs[1], outputs[-2])


def test_swing_refuses_error_at_middle():
    inputs = np.linspace(0.15, 1.65, 151)
    outputs = inputs + 6e-3
    with pytest.raises(MeasureError, match="middle"):
        measure.swing(inputs, outputs, 5e-3)


# post script on the cases

def test_post_openloop(tmp_path):
    _, figures = run_post("openloop", case_folder(tmp_path, "two_pole_openloop.txt", "openloop.txt"))
    assert set(figures) == {"gain_db", "ugf_mhz", "inn_share_db"}
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=GAIN_TOLERANCE_DB)
    assert figures["ugf_mhz"] == pytest.approx(UNITY / 1e6, rel=UNITY_TOLERANCE)
    assert figures["inn_share_db"] == pytest.approx(20 * math.log10(UNITY / cases.SHARE_CORNER), abs=0.02)


def test_post_loopgain(tmp_path):
    _, figures = run_post("loopgain", case_folder(tmp_path, "two_pole_loop.txt", "loopgain.txt"))
    assert set(figures) == {"pm_deg", "f_loop_mhz"}
    assert figures["pm_deg"] == pytest.approx(MARGIN, abs=MARGIN_TOLERANCE_DEG)
    assert figures["f_loop_mhz"] == pytest.approx(UNITY / 1e6, rel=UNITY_TOLERANCE)


def test_post_step(tmp_path):
    _, figures = run_post("step", case_folder(tmp_path, "step.txt", "step.txt"))
    assert set(figures) == {"settle_us", "settle_fall_us", "slew_rise_v_us", "slew_fall_v_us", "slew_v_us"}
    assert figures["settle_us"] == pytest.approx(RISE_SETTLE * 1e6, rel=SETTLE_TOLERANCE)
    assert figures["settle_fall_us"] == pytest.approx(FALL_SETTLE * 1e6, rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("name", sorted(cases.RAIL_ERRORS))
def test_post_follower(tmp_path, name):
    _, figures = run_post("follower", case_folder(tmp_path, name, "follower.txt"))
    low, high = swing_ends(*cases.RAIL_ERRORS[name])
    assert set(figures) == {"error_mv", "swing_low_v", "swing_high_v"}
    assert figures["error_mv"] == pytest.approx(8, abs=1e-4)
    assert figures["swing_low_v"] == pytest.approx(low, abs=1e-6)
    assert figures["swing_high_v"] == pytest.approx(high, abs=1e-6)


def test_post_output_current(tmp_path):
    result, figures = run_post("output_current", case_folder(tmp_path, "output_current.txt", "output_current.txt"))
    assert result.returncode == 0
    assert figures == {}


def test_post_output_current_wrong_range_fails(tmp_path):
    result, _ = run_post("output_current", case_folder(tmp_path, "output_current.txt", "output_current.txt"), vdd=1.62)
    assert result.returncode == 1
    assert "common mode" in result.stderr


# power-down

def powerdown_case(name):
    table = measure.read_table(CASES / name, 4)
    return table.T


def wake_time(tau, dip=None):
    if dip is None:
        return cases.WAKE_DELAY + tau * math.log((cases.RESTING - cases.SETPOINT) / 1e-3)
    return cases.WAKE_DELAY + 15 * tau + cases.BUMP_HALF * (1 - 1e-3 / dip)


def expected_powerdown(name):
    (first_tau, bump), (second_tau, dip) = cases.POWERDOWN_WAKES[name]
    return {
        "wake_us": 1e6 * max(wake_time(first_tau), wake_time(second_tau, dip)),
        "wake_excursion_mv": 1e3 * max(bump, dip),
        "shutdown_us": 1e6 * cases.SHUT_TAU * math.log(cases.ACTIVE_CURRENT / (10e-6 - cases.STANDBY_CURRENT)),
        "standby_ua": 1e6 * cases.STANDBY_CURRENT,
    }


@pytest.mark.parametrize("name", sorted(cases.POWERDOWN_WAKES))
def test_powerdown_figures(name):
    figures = post.powerdown_figures(*powerdown_case(name))
    expected = expected_powerdown(name)
    print(f"{name}: {figures} against {expected}")
    assert figures["wake_us"] == pytest.approx(expected["wake_us"], rel=SETTLE_TOLERANCE)
    assert figures["wake_excursion_mv"] == pytest.approx(expected["wake_excursion_mv"], abs=1e-3)
    assert figures["shutdown_us"] == pytest.approx(expected["shutdown_us"], rel=SETTLE_TOLERANCE)
    assert figures["standby_ua"] == pytest.approx(expected["standby_ua"], rel=1e-6)


def test_powerdown_worst_wake_in_both_orders():
    first = post.powerdown_figures(*powerdown_case("powerdown_first_worst.txt"))
    second = post.powerdown_figures(*powerdown_case("powerdown_second_worst.txt"))
    print(f"first wake worse: {first['wake_us']:.4f} us, second wake worse: {second['wake_us']:.4f} us")
    (slow, _), (fast, dip) = cases.POWERDOWN_WAKES["powerdown_first_worst.txt"]
    assert first["wake_us"] == pytest.approx(1e6 * wake_time(slow), rel=SETTLE_TOLERANCE)
    (fast, _), (slow, dip) = cases.POWERDOWN_WAKES["powerdown_second_worst.txt"]
    assert second["wake_us"] == pytest.approx(1e6 * wake_time(slow, dip), rel=SETTLE_TOLERANCE)


def test_powerdown_doubled_time_shows():
    time, enable, output, current = powerdown_case("powerdown_first_worst.txt")
    figures = post.powerdown_figures(2 * time, enable, output, current)
    expected = expected_powerdown("powerdown_first_worst.txt")
    print(f"doubled time: {figures}")
    assert figures["wake_us"] == pytest.approx(2 * expected["wake_us"], rel=SETTLE_TOLERANCE)
    assert figures["shutdown_us"] == pytest.approx(2 * expected["shutdown_us"], rel=SETTLE_TOLERANCE)
    assert abs(figures["wake_us"] / expected["wake_us"] - 1) > 100 * SETTLE_TOLERANCE


def test_powerdown_doubled_current_shows():
    time, enable, output, current = powerdown_case("powerdown_first_worst.txt")
    figures = post.powerdown_figures(time, enable, output, 2 * current)
    print(f"doubled current: standby {figures['standby_ua']:.4f} uA, shutdown {figures['shutdown_us']:.4f} us")
    assert figures["standby_ua"] == pytest.approx(2 * 1e6 * cases.STANDBY_CURRENT, rel=1e-6)
    expected = 1e6 * cases.SHUT_TAU * math.log(2 * cases.ACTIVE_CURRENT / (10e-6 - 2 * cases.STANDBY_CURRENT))
    assert figures["shutdown_us"] == pytest.approx(expected, rel=SETTLE_TOLERANCE)


def test_powerdown_current_left_on_omits_shutdown(capsys):
    time, enable, output, current = powerdown_case("powerdown_first_worst.txt")
    leaking = current + 20e-6
    figures = post.powerdown_figures(time, enable, output, leaking)
    print(f"20 uA left on in standby: {figures}")
    assert "shutdown_us" not in figures
    assert figures["standby_ua"] == pytest.approx(1e6 * cases.STANDBY_CURRENT + 20, rel=1e-6)
    assert "shutdown_us not measured" in capsys.readouterr().err


def test_powerdown_swapped_edges_refused():
    time, enable, output, current = powerdown_case("powerdown_first_worst.txt")
    inverted = cases.VDD - enable
    print(f"inverted EN edges: {[sense for _, sense in measure.step_edges(time, inverted)]}")
    with pytest.raises(MeasureError, match="EN edge senses"):
        post.powerdown_figures(time, inverted, output, current)


def test_post_powerdown(tmp_path):
    _, figures = run_post("powerdown", case_folder(tmp_path, "powerdown_second_worst.txt", "powerdown.txt"))
    expected = expected_powerdown("powerdown_second_worst.txt")
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=SETTLE_TOLERANCE)


@pytest.mark.parametrize("bench, case", [
    ("powerdown", "loop_short_row.txt"), ("powerdown", "two_pole_loop.txt"), ("powerdown", "empty.txt"),
    ("release", "loop_short_row.txt"), ("release", "powerdown_first_worst.txt"), ("release", "empty.txt"),
])
def test_garbled_table_fails_post(tmp_path, bench, case):
    result, _ = run_post(bench, case_folder(tmp_path, case, f"{bench}.txt"))
    assert result.returncode == 1
    assert f"{bench}.txt" in result.stderr


def test_mean_over_ramp():
    time = np.linspace(0, 10e-6, 101)
    signal = 1e-6 * time / 10e-6
    value = measure.mean_over(time, signal, 2.05e-6, 6.05e-6)
    print(f"ramp mean from 2.05 to 6.05 us: {value:.6e}")
    assert value == pytest.approx(1e-6 * 4.05 / 10, rel=1e-9)


@pytest.mark.parametrize("above, below", [(3e-3, 5e-3), (5e-3, 3e-3)])
def test_band_excursion_both_sides(above, below):
    time, signal = bumps(above, 0)
    signal = signal - triangle_dip(time, below)
    value = measure.band_excursion(time, signal, 2e-6, 9e-6, 0.999, 1.0)
    print(f"bump {above * 1e3:.0f} mV above, dip {below * 1e3:.0f} mV below: {value * 1e3:.4f} mV")
    assert value == pytest.approx(max(above, below - 1e-3), abs=1e-9)


def triangle_dip(time, depth):
    return depth * np.clip(1 - abs(time - 8e-6) / 0.1e-6, 0, None)


def test_band_excursion_inside_is_zero():
    time, signal = bumps(0, 0)
    assert measure.band_excursion(time, signal, 2e-6, 9e-6, 0.99, 1.01) == 0.0


@pytest.mark.parametrize("first, last", [(5e-6, 20e-6), (20e-6, 5e-6)])
def test_time_under_takes_last_exit(first, last):
    time = np.linspace(0, 10e-6, 10001)
    current = 1e-6 + first * np.clip(1 - abs(time - 3e-6) / 0.1e-6, 0, None)
    current += last * np.clip(1 - abs(time - 6e-6) / 0.1e-6, 0, None)
    value = measure.time_under(time, current, 1e-6, 10e-6)
    peak = max(first, last)
    centre = 6e-6 if last > 9e-6 else 3e-6
    expected = centre + 0.1e-6 * (1 - 9e-6 / peak) - 1e-6
    print(f"pulses of {first * 1e6:.0f} then {last * 1e6:.0f} uA: under 10 uA after {value * 1e6:.4f} us")
    assert value == pytest.approx(expected, abs=1e-9)


def test_time_under_still_above_raises():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="still above"):
        measure.time_under(time, np.full_like(time, 20e-6), 1e-6, 10e-6)


# output stage release

# The spiky current passes 5 % on its spike at 4.125 us and 50 % on its ramp at 4.55 us, after
# leaving 5 % behind for good at 4.505 us; the smooth one passes 5 % at 3.99 us and 50 % at 4.26 us
SPIKY_PASSAGE = (4.55e-6 - 4.125e-6, 4.55e-6 - 4.505e-6)
SMOOTH_PASSAGE = (4.26e-6 - 3.99e-6, 4.26e-6 - 3.99e-6)
RELEASE_TOLERANCE = 1e-6


def release_case(name):
    return measure.read_table(CASES / name, 7).T


def expected_release(name):
    (gp_release, gp_final), (gn_release, gn_final), mop_shape, mon_shape = cases.RELEASE_CASES[name]
    passages = {cases.SPIKY_CURRENT: SPIKY_PASSAGE, cases.SMOOTH_CURRENT: SMOOTH_PASSAGE}
    mop, mon = passages[mop_shape], passages[mon_shape]
    residual = 5.4 * (gp_release - gp_final) - 4.4 * (gn_final - gn_release)
    return {
        "release_us": 1e6 * (cases.RELEASE_EDGE - cases.RELEASE_WAKE),
        "mop_passage_ns": 1e9 * mop[0],
        "mop_passage_last_ns": 1e9 * mop[1],
        "mon_passage_ns": 1e9 * mon[0],
        "mon_passage_last_ns": 1e9 * mon[1],
        "passage_ns": 1e9 * max(mop[0], mon[0]),
        "residual_pc": residual,
        "abs_residual_pc": abs(residual),
        "residual_rails_pc": 5.4 * (cases.VDD - gp_final) - 4.4 * gn_final,
        "gp_release_v": gp_release,
        "gn_release_v": gn_release,
        "gp_quiescent_v": gp_final,
        "gn_quiescent_v": gn_final,
        "mop_quiescent_ua": 1e6 * cases.MOP_FINAL,
        "mon_quiescent_ua": 1e6 * cases.MON_FINAL,
    }


def assert_figures(figures, expected):
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=RELEASE_TOLERANCE, abs=1e-9), name


@pytest.mark.parametrize("name", sorted(cases.RELEASE_CASES))
def test_release_known_answer(name):
    figures = post.release_figures(*release_case(name), cases.VDD)
    print(f"{name}: {figures}")
    assert_figures(figures, expected_release(name))


def test_release_worst_in_both_orders():
    mop_worst = post.release_figures(*release_case("release_mop_worst.txt"), cases.VDD)
    mon_worst = post.release_figures(*release_case("release_mon_worst.txt"), cases.VDD)
    print(f"MOP slower: {mop_worst['passage_ns']:.3f} ns, MON slower: {mon_worst['passage_ns']:.3f} ns")
    assert mop_worst["mop_passage_ns"] > mop_worst["mon_passage_ns"]
    assert mon_worst["mon_passage_ns"] > mon_worst["mop_passage_ns"]
    assert mop_worst["passage_ns"] == pytest.approx(1e9 * SPIKY_PASSAGE[0], rel=RELEASE_TOLERANCE)
    assert mon_worst["passage_ns"] == pytest.approx(1e9 * SPIKY_PASSAGE[0], rel=RELEASE_TOLERANCE)


def test_release_residual_both_signs():
    positive = post.release_figures(*release_case("release_mop_worst.txt"), cases.VDD)["residual_pc"]
    negative = post.release_figures(*release_case("release_mon_worst.txt"), cases.VDD)["residual_pc"]
    print(f"residual charge: {positive:.4f} pC with GP's share larger, {negative:.4f} pC with GN's")
    assert positive == pytest.approx(0.94, rel=RELEASE_TOLERANCE)
    assert negative == pytest.approx(-0.6, rel=RELEASE_TOLERANCE)


def test_release_doubled_time_shows():
    time, *columns = release_case("release_mop_worst.txt")
    figures = post.release_figures(2 * time, *columns, cases.VDD)
    print(f"doubled time: {figures['mop_passage_ns']:.3f} ns and {figures['mon_passage_ns']:.3f} ns")
    assert figures["mop_passage_ns"] == pytest.approx(2e9 * SPIKY_PASSAGE[0], rel=RELEASE_TOLERANCE)
    assert figures["mon_passage_ns"] == pytest.approx(2e9 * SMOOTH_PASSAGE[0], rel=RELEASE_TOLERANCE)
    assert figures["release_us"] == pytest.approx(4.0, rel=RELEASE_TOLERANCE)


def test_release_swapped_gates_show():
    time, enable, release, gp, gn, mop, mon = release_case("release_mop_worst.txt")
    figures = post.release_figures(time, enable, release, gn, gp, mop, mon, cases.VDD)
    print(f"GP and GN swapped: residual {figures['residual_pc']:.4f} pC against 0.94 pC")
    assert figures["residual_pc"] == pytest.approx(-5.4 * 0.4 + 4.4 * 0.5, rel=RELEASE_TOLERANCE)


def test_release_inverted_enable_refused():
    time, enable, *columns = release_case("release_mop_worst.txt")
    with pytest.raises(MeasureError, match="EN edge senses"):
        post.release_figures(time, cases.VDD - enable, *columns, cases.VDD)


def test_release_falling_release_node_refused():
    time, enable, release, *columns = release_case("release_mop_worst.txt")
    with pytest.raises(MeasureError, match="never rises"):
        post.release_figures(time, enable, cases.VDD - release, *columns, cases.VDD)


def test_release_current_never_at_half_refused():
    time, _, _, _, _, mop, _ = release_case("release_mop_worst.txt")
    with pytest.raises(MeasureError, match="never reaches 50 %"):
        measure.passage(time, mop, 2.005e-6, 4.005e-6, 2.5 * cases.MOP_FINAL)


def test_release_current_never_under_five_percent_refused():
    time, enable, release, gp, gn, mop, mon = release_case("release_mop_worst.txt")
    with pytest.raises(MeasureError, match="never under 5 %"):
        post.release_figures(time, enable, release, gp, gn, mop, mon + 10e-6, cases.VDD)


def test_release_negative_current_refused():
    time, enable, release, gp, gn, mop, mon = release_case("release_mop_worst.txt")
    with pytest.raises(MeasureError, match="not above zero"):
        post.release_figures(time, enable, release, gp, gn, -mop, mon, cases.VDD)


@pytest.mark.parametrize("column", [3, 6])
def test_release_unsettled_end_refused(column):
    columns = list(release_case("release_mop_worst.txt"))
    late = columns[0] > cases.RELEASE_STOP - 1e-6
    columns[column] = columns[column].copy()
    columns[column][late] *= 1.05
    with pytest.raises(MeasureError, match="not settled"):
        post.release_figures(*columns, cases.VDD)


@pytest.mark.parametrize("name", sorted(cases.RELEASE_CASES))
def test_post_release(tmp_path, name):
    _, figures = run_post("release", case_folder(tmp_path, name, "release.txt"))
    assert_figures(figures, expected_release(name))
