"""Model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from driverail import measure, model_bench
from driverail.model_bench import Side, Wake

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
AGREEMENT_LIMIT = 20

# Stands in for ngspice: writes every wrdata file of the deck as the mode asks
FAKE_NGSPICE = """\
#!{python}
import os, re, sys
mode = os.environ["FAKE_NGSPICE"]
deck = open(sys.argv[-1]).read()
if mode == "crash":
    sys.exit(1)
for name, vectors in re.findall(r"^wrdata (\\S+) (.+)$", deck, re.MULTILINE):
    columns = 1 + 2 * len(vectors.split()) if "_openloop" in name or "_loopgain" in name else 1 + len(vectors.split())
    if mode == "missing":
        continue
    rows = [" ".join(["1.0"] * columns)] * 3
    if mode == "garbled":
        rows[1] = rows[1].replace("1.0", "1.O", 1)
    with open(name, "w") as handle:
        handle.write(" ".join(["x"] * columns) + "\\n" + "\\n".join(rows) + "\\n")
if mode == "error":
    print("Error: no such vector v(out)")
"""

MODEL = {
    "gmn": 120e-6, "gmp": 100e-6, "vn": 0.42, "wn": 0.05, "vp": 0.2, "wp": 0.04,
    "vos": 0.2e-3, "dvosp": -0.1e-3, "dvosn": 0.05e-3,
    "a0": 20e3, "cc": 8e-12, "fp2": 20e6, "fp3": 20e6, "slew_rate": 2e6,
    "vlow": 0.03, "klow": 0.02, "ilow": 20e-9, "vhigh": 0.03, "khigh": 0.02, "ihigh": 10e-9,
    "iq": 190e-6, "istandby": 4e-9, "wake_delay": 1.5e-6,
}


def side(small_settle=150e-9, large_settle=0.6e-6, ugf=2e6, gain_db=85.0, error=0.2e-3, wake=5e-6, standby=10e-9):
    """A made-up result of one buffer, enough for the comparison."""
    result = Side()
    result.ugf = {0.3: ugf, VDD / 2: 2 * ugf, VDD - 0.3: 2 * ugf}
    result.gain_db = gain_db
    result.check_ugf = {"ugf_low": ugf, "ugf_high": 2 * ugf}
    result.check_gain_db = {"gain_low": gain_db, "gain_high": gain_db}
    result.loop_pm = 65.0
    result.follower_inputs = np.array([0.15, VDD / 2, VDD - 0.15])
    result.follower_outputs = result.follower_inputs + error
    result.small_settle = small_settle
    result.large_settle = large_settle
    result.slew_rate = 2e6
    result.wake = {name: Wake(wake_time=wake, standby_current=standby, awake_current=185e-6, output=setpoint)
                   for name, setpoint in model_bench.wake_setpoints(VDD).items()}
    return result


@pytest.mark.parametrize("factor, passes", [(0.5, False), (1.5, False), (0.85, True), (1.15, True)])
def test_agreement_formula(factor, passes):
    transistors = side(small_settle=150e-9)
    model = side(small_settle=150e-9 * factor)
    figure = model_bench.compare(transistors, model, VDD)["settle_error_pct"]
    print(f"model at {factor} x the transistors' settling: settle_error_pct = {figure:.1f}")
    assert figure == pytest.approx(100 * abs(factor - 1))
    assert (figure <= AGREEMENT_LIMIT) == passes


def test_comparison_in_both_orders():
    slow, fast = side(large_settle=0.8e-6, ugf=2.5e6, gain_db=80), side(large_settle=0.6e-6, ugf=2e6, gain_db=85)
    forward = model_bench.compare(slow, fast, VDD)
    backward = model_bench.compare(fast, slow, VDD)
    print(f"step error {forward['step_error_pct']:.1f} and {backward['step_error_pct']:.1f} %")
    assert forward["step_error_pct"] == pytest.approx(25)
    assert backward["step_error_pct"] == pytest.approx(100 / 3)
    assert forward["gain_error_db"] == backward["gain_error_db"] == pytest.approx(5)
    assert forward["ugf_low_error_pct"] == pytest.approx(20)

    # The model's own UGF is the lesser of its two near the rails
    assert forward["model_ugf_mhz"] == pytest.approx(2)
    assert backward["model_ugf_mhz"] == pytest.approx(2.5)


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_open_loop_rows_compare_points_outside_the_fit(vdd):
    fitted = model_bench.openloop_common_modes(vdd)
    checked = model_bench.check_common_modes(vdd)
    print(f"VDD {vdd} V: fit at {fitted}, compared at {checked}")
    for name, common_mode in checked.items():
        assert min(abs(common_mode - point) for point in fitted) >= 0.03, name
    assert checked["ugf_low"] == pytest.approx(0.25)
    assert checked["ugf_high"] == pytest.approx(vdd - 0.25)


def test_gain_row_takes_the_worse_check_point():
    transistors, model = side(gain_db=85), side(gain_db=85)
    model.check_gain_db = {"gain_low": 84, "gain_high": 88.5}
    model.gain_db = 85
    figure = model_bench.compare(transistors, model, VDD)["gain_error_db"]
    print(f"gain errors 1 and 3.5 dB away from mid-supply: gain_error_db = {figure:g}")
    assert figure == pytest.approx(3.5)


def test_follower_rows_compare_error_magnitudes():
    transistors, model = side(error=0.3e-3), side(error=-0.25e-3)
    figures = model_bench.compare(transistors, model, VDD)
    print(f"follower rows {figures['follower_low_error_mv']:.3f} and {figures['follower_high_error_mv']:.3f} mV")
    assert figures["follower_low_error_mv"] == pytest.approx(0.05)
    assert figures["follower_high_error_mv"] == pytest.approx(0.05)


def test_slew_rate_of_a_ramp():
    times = np.linspace(0, 1e-6, 1001)
    ramp = np.clip(0.4 + 2e6 * (times - 0.1e-6), 0.4, 1.4)
    rate = model_bench.slew_rate(times, ramp, 0, 1e-6, 0.4, 1.4)
    print(f"slew rate {rate / 1e6:.4f} V/us")
    assert rate == pytest.approx(2e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model_bench.slew_rate(times, ramp[::-1], 0, 1e-6, 0.4, 1.4)


def test_two_poles_are_recovered():
    frequency = np.logspace(4, 9, 201)
    s = 2j * math.pi * frequency
    a0 = 2e4
    response = a0 / (1 + s * a0 / (2 * math.pi * 5e6)) / (1 + s / (2 * math.pi * 15e6)) / (1 + s / (2 * math.pi * 40e6))
    ugf = measure.unity_gain_frequency(frequency, response)
    poles = model_bench.high_poles(frequency, response, ugf, a0)
    print(f"unity-gain frequency {ugf / 1e6:.3f} MHz, poles at {poles[0] / 1e6:.3f} and {poles[1] / 1e6:.3f} MHz")
    assert poles[0] == pytest.approx(15e6, rel=1e-3)
    assert poles[1] == pytest.approx(40e6, rel=1e-3)


def test_double_pole_is_recovered():
    frequency = np.logspace(4, 9, 201)
    s = 2j * math.pi * frequency
    a0 = 2e4
    response = a0 / (1 + s * a0 / (2 * math.pi * 5e6)) / (1 + s / (2 * math.pi * 20e6)) ** 2
    ugf = measure.unity_gain_frequency(frequency, response)
    poles = model_bench.high_poles(frequency, response, ugf, a0)
    print(f"unity-gain frequency {ugf / 1e6:.3f} MHz, poles at {poles[0] / 1e6:.3f} and {poles[1] / 1e6:.3f} MHz")
    assert poles == pytest.approx((20e6, 20e6), rel=1e-2)


def test_transconductance_fit_recovers_pairs():
    common_modes = model_bench.openloop_common_modes(VDD)
    gm = model_bench.transconductance(MODEL, np.array(common_modes), VDD)
    fitted = model_bench.fit_transconductance(common_modes, gm, VDD)
    for v in (0.3, VDD / 2, VDD - 0.3):
        print(f"gm at {v:.2f} V: {model_bench.transconductance(fitted, v, VDD) * 1e6:.2f} uS")
        assert model_bench.transconductance(fitted, v, VDD) == pytest.approx(
            model_bench.transconductance(MODEL, v, VDD), rel=1e-3)


# Known wake-up: OUT leaves VDD/2 DELAY after EN rises and settles to the setpoint with TAU
DELAY = 1.2e-6
TAU = 0.15e-6
STANDBY = 3e-9
AWAKE = 200e-6


def wake_waveform(setpoint, delay=DELAY, enable_rises=True):
    """EN, OUT and the supply current of a buffer that sleeps, then wakes after a known delay."""
    bench = model_bench
    times = np.unique(np.concatenate([np.arange(0, bench.WAKE_STOP, 5e-9), [bench.WAKE_STOP]]))
    levels = [1.8, 1.8, 0, 0, 1.8 if enable_rises else 0, 1.8 if enable_rises else 0]
    corners = [0, bench.SLEEP_AT, bench.SLEEP_AT + bench.EDGE, bench.WAKE_AT, bench.WAKE_AT + bench.EDGE,
               bench.WAKE_STOP]
    enable = np.interp(times, corners, levels)

    # asleep the load pulls OUT to VDD/2 with 0.3 us, awake it settles to the setpoint
    output = np.full_like(times, setpoint)
    asleep = times >= bench.SLEEP_AT
    output[asleep] = VDD / 2 + (setpoint - VDD / 2) * np.exp(-(times[asleep] - bench.SLEEP_AT) / 0.3e-6)
    released = bench.WAKE_AT + bench.EDGE / 2 + delay
    waking = times >= released
    start = np.interp(released, times, output)
    output[waking] = setpoint + (start - setpoint) * np.exp(-(times[waking] - released) / TAU)
    current = np.where((times > bench.SLEEP_AT + bench.EDGE) & ~waking, STANDBY, AWAKE)
    return times, enable, output, current


def write_wake(path, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("time v(en) v(out) ivdd\n" + "\n".join(rows) + "\n")
    return path


def test_known_wake_waveform_gives_known_wake_time(tmp_path):
    setpoint = 0.15
    path = write_wake(tmp_path / "wake.txt", wake_waveform(setpoint))
    run = model_bench.measure_wake(path, setpoint)

    # OUT enters the 1 mV band TAU ln(move / 1 mV) after its release, the release DELAY after EN
    move = abs(VDD / 2 - setpoint)
    expected = DELAY + TAU * math.log(move / model_bench.WAKE_BAND)
    print(f"wake {run.wake_time * 1e6:.4f} us against {expected * 1e6:.4f} us, "
          f"standby {run.standby_current * 1e9:.3f} nA, awake {run.awake_current * 1e6:.1f} uA")
    assert run.wake_time == pytest.approx(expected, abs=10e-9)
    assert run.standby_current == pytest.approx(STANDBY, rel=1e-6)
    assert run.awake_current == pytest.approx(AWAKE, rel=1e-6)


def test_wake_fit_recovers_known_delay():
    # the model's own slew and settling add 0.6 us, and a gate that widens with the delay adds 10 %
    def model_wake(delay):
        return 1.1 * delay + 0.6e-6

    target = model_wake(DELAY)
    calls = []
    delay = model_bench.fit_wake_delay(target, lambda d: calls.append(d) or model_wake(d))
    print(f"delay {delay * 1e6:.4f} us after {len(calls)} model runs, known {DELAY * 1e6:.4f} us")
    assert model_wake(delay) == pytest.approx(target, rel=0.005)
    assert delay == pytest.approx(DELAY, rel=0.01)


def test_wake_fit_refuses_a_model_too_slow_to_match():
    with pytest.raises(measure.MeasureError):
        model_bench.fit_wake_delay(1e-6, lambda delay: delay + 2e-6)


@pytest.mark.parametrize("fault, message", [
    ("missing", "no such result file"),
    ("garbled", "could not convert"),
    ("short", "fields"),
    ("asleep", "EN edges"),
    ("stuck", "setpoint is"),
])
def test_broken_wake_file_fails(tmp_path, fault, message):
    setpoint = 0.15
    path = tmp_path / "wake.txt"
    if fault != "missing":
        columns = wake_waveform(setpoint, enable_rises=fault != "asleep")
        if fault == "stuck":
            columns = (columns[0], columns[1], np.full_like(columns[2], VDD / 2), columns[3])
        write_wake(path, columns)
        lines = path.read_text().splitlines()
        if fault == "garbled":
            lines[500] = lines[500].replace("e-0", "e-O", 1)
        if fault == "short":
            lines[500] = " ".join(lines[500].split()[:3])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError) as error:
        model_bench.measure_wake(path, setpoint)
    print(f"{fault}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("factor, passes", [(0.7, False), (1.3, False), (0.85, True), (1.15, True)])
def test_wake_error_catches_a_model_too_fast_or_too_slow(factor, passes):
    transistors = side(wake=2e-6)
    model = side(wake=2e-6 * factor)
    figure = model_bench.compare(transistors, model, VDD)["wake_error_pct"]
    print(f"model waking in {factor} x the transistors' time: wake_error_pct = {figure:.1f}")
    assert figure == pytest.approx(100 * abs(factor - 1))
    assert (figure <= AGREEMENT_LIMIT) == passes


def test_wake_error_takes_the_worst_setpoint_and_leaves_out_the_fit():
    transistors, model = side(wake=2e-6), side(wake=2e-6)
    model.wake["step_low"].wake_time = 2.5e-6
    model.wake[model_bench.WAKE_FIT].wake_time = 10e-6
    figure = model_bench.compare(transistors, model, VDD)["wake_error_pct"]
    print(f"one compared setpoint 25 % slow, the fit's setpoint 400 % slow: wake_error_pct = {figure:.1f}")
    assert figure == pytest.approx(25)
    assert model_bench.WAKE_FIT not in model_bench.WAKE_CHECKS


def test_standby_row_reads_the_model_own_runs():
    transistors, model = side(standby=3e-9), side(standby=3e-9)
    model.wake["high"].standby_current = 0.5e-6
    figures = model_bench.compare(transistors, model, VDD)
    print(f"model leaking 0.5 uA at VDD - 0.15 V: model_standby_ua = {figures['model_standby_ua']:.3f}")
    assert figures["model_standby_ua"] == pytest.approx(0.5)


# What a flat extraction of the top cell looks like to the bench
FLAT_NETLIST = """\
* The cells of bench model
* driverail, extracted by Magic
.subckt driverail VDD VSS IBIAS INP INN OUT EN
X0 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.5
.ends
"""

# The three-block netlist that signoff wrote while the blocks were listed in cell
BLOCK_NETLIST = """\
* The cells of bench model
.subckt driverail_bias VDD VSS IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB
.ends
.subckt driverail_core VDD VSS INP INN NBIAS NCASC PBIAS PCASC SP SN GP GN
.ends
.subckt driverail_output VDD VSS NBIAS PBIAS SP SN GP GN OUT RDY RDYB
.ends
"""


def fake_run(tmp_path, monkeypatch, mode, cells=FLAT_NETLIST):
    """Run the bench's main with a stand-in ngspice."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
    fake.chmod(0o755)
    osdi = tmp_path / "driverail.osdi"
    osdi.write_text("")
    folder = tmp_path / "run"
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(cells)

    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE", mode)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(model_bench, "OSDI", osdi)
    return model_bench.main(), folder, netlist


@pytest.mark.parametrize("mode, message", [
    ("missing", "no such result file"),
    ("garbled", "could not convert"),
    ("error", "Error: no such vector"),
    ("crash", "ngspice exited with 1"),
])
def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys, mode, message):
    status, _, _ = fake_run(tmp_path, monkeypatch, mode)
    captured = capsys.readouterr()
    print(f"{mode}: exit {status}, {captured.err.strip()}")
    assert status != 0
    assert message in captured.err
    assert not re.search(r"^\w+ = ", captured.out, re.MULTILINE)


def test_transistor_decks_place_the_netlist_driverail(tmp_path, monkeypatch):
    status, folder, netlist = fake_run(tmp_path, monkeypatch, "crash")
    assert status != 0
    decks = sorted(folder.glob("transistors_*.sp"))
    print("decks:", [deck.name for deck in decks])
    assert {deck.stem for deck in decks} == {f"transistors_{bench}" for bench in model_bench.BENCHES}
    for deck in decks:
        lines = deck.read_text().splitlines()
        includes = [line for line in lines if line.lower().startswith(".include")]
        assert not any(re.search(r"(^|/)ip/|driverail\w*\.spice", line) for line in includes), deck.name
        assert includes[-1] == f".include {netlist}", deck.name

        # The deck defines no subcircuit, since ngspice would keep its first definition of driverail
        assert not any(line.lower().startswith(".subckt") for line in lines), deck.name
        placed = [line for line in lines if line.startswith("XDUT ")]
        assert len(placed) == 1 and placed[0].split()[-1] == "driverail", deck.name
        assert lines.index(placed[0]) > lines.index(f".include {netlist}"), deck.name


@pytest.mark.parametrize("cells, message", [
    (BLOCK_NETLIST, "defines no driverail subcircuit"),
    (FLAT_NETLIST.replace("INN OUT EN", "INN EN OUT"), "has ports VDD VSS IBIAS INP INN EN OUT"),
    ("", "defines no driverail subcircuit"),
])
def test_netlist_without_the_whole_buffer_fails(tmp_path, monkeypatch, capsys, cells, message):
    status, folder, _ = fake_run(tmp_path, monkeypatch, "crash", cells=cells)
    captured = capsys.readouterr()
    print(f"exit {status}, {captured.err.strip()}")
    assert status != 0
    assert message in captured.err
    assert not list(folder.glob("transistors_*.sp"))


def test_ports_read_across_continuation_lines():
    text = ".SUBCKT Driverail VDD VSS IBIAS\n+ INP INN\n  + OUT EN\nX0 a b c d nfet\n.ends\n"
    ports = model_bench.subcircuit_ports(text, "driverail")
    print("ports:", ports)
    assert ports == model_bench.PORTS
    assert model_bench.subcircuit_ports(text, "driverail_core") is None


def test_model_decks_include_nothing():
    for bench, build in model_bench.BENCHES.items():
        lines = model_bench.model_deck(bench, MODEL, build(VDD, f"model_{bench}"))
        assert not any(line.lower().startswith(".include") for line in lines), bench
        assert sum(line.startswith("N1 ") for line in lines) == 1

        # EN is driven from VDD through 1 kOhm, tied high except in the wake-up runs
        text = "\n".join(lines)
        if bench.startswith("wake"):
            assert re.search(r"^VEN VDD ENS pwl\(.*\)\nREN ENS EN 1k$", text, re.MULTILINE), bench
        else:
            assert "\nREN VDD EN 1k\n" in text, bench
        assert re.search(r"^XDUT \S+ 0 IBIAS INP \S+ OUT EN driverail$", text, re.MULTILINE), bench


@pytest.fixture(scope="module")
def compiled_model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    osdi = ROOT / model_bench.OSDI
    assert osdi.is_file()
    return osdi


def model_folder(tmp_path, osdi):
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{osdi}'\n")
    return tmp_path


@pytest.mark.ngspice
def test_compiled_model_gain_and_unity_gain_frequency(tmp_path, compiled_model):
    folder = model_folder(tmp_path, compiled_model)
    parameters = dict(MODEL, ilow=0.0, ihigh=0.0)
    deck = folder / "model_openloop.sp"
    deck.write_text("\n".join(model_bench.model_deck("open loop", parameters,
                                                      model_bench.openloop_deck(VDD, "model_openloop"))))
    model_bench.run_deck(deck)

    common_modes = model_bench.openloop_common_modes(VDD)
    for index, v in enumerate(common_modes):
        if not any(math.isclose(v, point) for point in (0.3, VDD / 2, VDD - 0.3)):
            continue
        frequency, gain = model_bench.read_response(folder / f"model_openloop_{index}.txt",
                                                    model_bench.AC_START, model_bench.AC_STOP)

        # DC gain scales with gm from its mid-supply value a0
        gm = model_bench.transconductance(parameters, v, VDD)
        gm_mid = model_bench.transconductance(parameters, VDD / 2, VDD)
        expected_gain = 20 * math.log10(parameters["a0"] * gm / gm_mid)

        # UGF solves gm / (2 pi cc f) = 1 + (f / fp2)^2 with fp3 = fp2, a cubic in f / fp2
        ratio = gm / (2 * math.pi * parameters["cc"] * parameters["fp2"])
        roots = np.roots([1, 0, 1, -ratio])
        expected_ugf = parameters["fp2"] * float(roots[np.abs(roots.imag) < 1e-12].real[0])
        print(f"{v:.2f} V: gain {measure.dc_gain_db(frequency, gain):.3f} dB ({expected_gain:.3f}), "
              f"UGF {measure.unity_gain_frequency(frequency, gain) / 1e6:.4f} MHz ({expected_ugf / 1e6:.4f})")
        assert measure.dc_gain_db(frequency, gain) == pytest.approx(expected_gain, abs=0.02)
        assert measure.unity_gain_frequency(frequency, gain) == pytest.approx(expected_ugf, rel=1e-3)


@pytest.mark.ngspice
def test_extraction_recovers_a_known_model(tmp_path, compiled_model):
    folder = model_folder(tmp_path, compiled_model)
    known = model_bench.simulate(folder, "known", lambda title, body: model_bench.model_deck(title, MODEL, body), VDD)
    extracted = model_bench.extract(known, VDD)
    for name in ("a0", "slew_rate", "fp2"):
        print(f"{name}: {extracted[name]:.5g} against {MODEL[name]:.5g}")
    assert extracted["slew_rate"] == pytest.approx(MODEL["slew_rate"], rel=0.02)
    assert extracted["fp2"] == pytest.approx(MODEL["fp2"], rel=0.02)
    assert model_bench.follower_error(extracted, VDD / 2, VDD) == pytest.approx(
        model_bench.follower_error(MODEL, VDD / 2, VDD), abs=1e-6)

    # fit the supply currents and the wake delay, starting from another delay
    extracted.update(model_bench.extract_supply(known))
    extracted["wake_delay"] = model_bench.fit_wake_delay(
        known.wake[model_bench.WAKE_FIT].wake_time,
        lambda delay: model_bench.model_wake_time(folder, dict(extracted, wake_delay=delay), VDD))
    for name in ("iq", "istandby", "wake_delay"):
        print(f"{name}: {extracted[name]:.5g} against {MODEL[name]:.5g}")
        assert extracted[name] == pytest.approx(MODEL[name], rel=0.02), name

    # The extracted model must then agree with the known one on every row
    model = model_bench.simulate(folder, "model", lambda title, body: model_bench.model_deck(title, extracted, body), VDD)
    figures = model_bench.compare(known, model, VDD)
    print(", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    for name in ("settle_error_pct", "step_error_pct", "ugf_low_error_pct", "ugf_high_error_pct", "wake_error_pct"):
        assert figures[name] < 2, name
    assert figures["model_standby_ua"] == pytest.approx(MODEL["istandby"] * 1e6, rel=0.02)
    assert figures["gain_error_db"] < 0.1
    assert figures["follower_low_error_mv"] < 0.01
    assert figures["follower_high_error_mv"] < 0.01


@pytest.mark.parametrize("lines, fails", [
    (["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
      "Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"], False),
    (["Warning: Dynamic gmin stepping failed", "Note: Transient op started",
      "Error: Transient op failed, timestep too small"], True),
    (["Error: Transient op failed, cause unrecorded"], True),
    (["doAnalyses: TRAN:  Timestep too small; time = 1e-06"], True),
    (["Warning: gmin stepping failed badly"], True),
])
def test_log_check_passes_only_the_operating_point_stages(tmp_path, lines, fails):
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    print(f"{lines[-1]!r}: expect {'a failure' if fails else 'a pass'}")
    if fails:
        with pytest.raises(model_bench.SimulationError):
            model_bench.check_log(log)
    else:
        model_bench.check_log(log)
