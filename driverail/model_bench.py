"""Verilog-A model against transistors"""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from driverail import measure
from driverail.measure import MeasureError

OSDI = Path("build/model/driverail.osdi")
MODULE = "driverail_model"
TIMEOUT = 600

# Miller capacitance of the design, which the fitted gm and slew current scale with
MILLER_CAPACITANCE = 8e-12

EDGE = 10e-9
SMALL_STEP = 0.02
SMALL_BAND = 0.01 * SMALL_STEP
LARGE_STEP = (0.4, 1.4)
LARGE_BAND = 1e-3
RAIL_INPUT = 0.15
RAIL_COMMON_MODE = 0.3
CHECK_RAIL = 0.25
CHECK_GAIN_SPAN = 0.45

# Step waveform: the small step at mid-supply, then the large step from 0.4 V
SMALL_START, SMALL_END = 1e-6, 3.9e-6
LOW_START = 4e-6
LARGE_START, LARGE_END = 6e-6, 9.9e-6
STEP_STOP = 10e-6
STEP_MAX = 2e-9

AC_START, AC_STOP, AC_POINTS = 0.01, 100e6, 40
LOOP_START, LOOP_STOP = 1.0, 1e9

# Follower points near each rail, 20 mV apart from 30 mV of the rail
RAIL_POINTS = 15
RAIL_FIRST = 0.03
RAIL_PITCH = 0.02

# Wake-up run: awake, asleep from SLEEP_AT, woken at WAKE_AT; standby current is averaged over
# the last STANDBY_HOLD of the sleep and the awake current over the AWAKE_HOLD before it
SLEEP_AT = 1e-6
WAKE_AT = 8e-6
WAKE_STOP = 22e-6
WAKE_MAX = 10e-9
STANDBY_HOLD = 3e-6
AWAKE_HOLD = 0.8e-6
WAKE_BAND = 1e-3
WAKE_RUNS = ("low", "mid", "high", "step_low", "step_high")
WAKE_FIT = "low"
WAKE_CHECKS = ("high", "step_low", "step_high")

CELL = "driverail"
PORTS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT", "EN")

FAILURE = re.compile(r"^\s*error|failed|aborted|timestep too small|not available|iteration limit", re.IGNORECASE)

# ngspice's own path to an operating point: Newton, then gmin stepping, then source stepping, then
# a transient run. A stage that fails hands over to the next, and every deck here settles in that
# transient run (the open-loop deck's servo acts at once), so these warnings alone are no failure;
# a transient run that fails still is. Which stage converges turns on the matrix's numbers, so a
# 5 fF capacitor, or the run folder's name, decides it (the note "Operating points that tip on a
# capacitor").
OP_STAGE = re.compile(r"^Warning: (Dynamic gmin stepping|True gmin stepping|source stepping) failed$")

# The transient operating point runs 100 us instead of ngspice's 10 us, so that a buffer solved
# from power-up has woken and settled before it is read; the wake takes about 3 us at most.
OPTRAN = "optran 1 1 1 100n 100u 0"


class SimulationError(Exception):
    """An ngspice run that did not finish cleanly."""


@dataclass
class Wake:
    """One wake-up run: sleep, standby, wake."""
    wake_time: float
    standby_current: float
    awake_current: float
    output: float


@dataclass
class Side:
    """What one buffer, model or transistors, measured at one corner."""
    ugf: dict = field(default_factory=dict)
    gain_db: float = math.nan
    check_ugf: dict = field(default_factory=dict)
    check_gain_db: dict = field(default_factory=dict)
    openloop: tuple = None
    loop_pm: float = math.nan
    follower_inputs: np.ndarray = None
    follower_outputs: np.ndarray = None
    small_settle: float = math.nan
    large_settle: float = math.nan
    slew_rate: float = math.nan
    wake: dict = field(default_factory=dict)

    def follower_error(self, point):
        k = int(np.argmin(np.abs(self.follower_inputs - point)))
        if abs(self.follower_inputs[k] - point) > 1e-6:
            raise MeasureError(f"no follower point at {point:g} V")
        return abs(self.follower_outputs[k] - self.follower_inputs[k])


# decks

def rail_points(vdd):
    low = [RAIL_FIRST + k * RAIL_PITCH for k in range(RAIL_POINTS)]
    return low, [vdd / 2], [vdd - point for point in reversed(low)]


def openloop_common_modes(vdd):
    """Common modes of the open-loop runs that the gm fit uses."""
    points = {round(v, 6) for v in (0.2, RAIL_COMMON_MODE, vdd / 2, vdd - RAIL_COMMON_MODE, vdd - 0.2)}
    value = 0.4
    while value < vdd - 0.35:
        points.add(round(value, 6))
        value += 0.1
    return sorted(points)


def check_common_modes(vdd):
    """Common modes that the fit never sees, where the open-loop rows compare model and transistors.

    The unity-gain frequencies are compared halfway between the fit's 0.2 V and 0.3 V points and
    their mirror images, where one pair turns off. The gain is compared 0.45 V either side of
    mid-supply, which falls between the fit's points at every corner's supply.
    """
    return {
        "ugf_low": CHECK_RAIL,
        "ugf_high": round(vdd - CHECK_RAIL, 6),
        "gain_low": round(vdd / 2 - CHECK_GAIN_SPAN, 6),
        "gain_high": round(vdd / 2 + CHECK_GAIN_SPAN, 6),
    }


def wake_setpoints(vdd):
    """Setpoints of the wake-up runs, near each rail, at mid-supply and at the step's levels."""
    values = (RAIL_INPUT, vdd / 2, vdd - RAIL_INPUT, *LARGE_STEP)
    return {name: round(value, 6) for name, value in zip(WAKE_RUNS, values)}


def fixture(vdd, source, dut, enable="REN VDD EN 1k", reference="IB VDD IBIAS 5u"):
    """Supply, reference, enable and rated load around a buffer; source None leaves INP to the deck."""
    setpoint = ["* setpoint through the DAC's output resistance", source, "RIN INS INP 2k", ""] if source else []
    return [
        "* supply and bias reference",
        f"VDD VDD 0 {vdd:.6g}",
        reference,
        "RB VDD IBIAS 10meg",
        "CB VDD IBIAS 1p",
        "",
        *setpoint,
        "* enable, driven from the VDD domain through 1 kOhm",
        enable,
        "",
        dut,
        "",
        "* rated load",
        "RL OUT VMID 10k",
        "CL OUT 0 20p",
        f"VMID VMID 0 {vdd / 2:.6g}",
    ]


def control(lines):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTRAN, *lines,
            ".endc", ".end", ""]


def openloop_deck(vdd, prefix):
    mid = vdd / 2
    lines = [
        "* The inputs sit either side of the common mode CM by half of SD. A servo from OUT sets SD",
        "* at DC, so OUT rests at CM, and the AC drive rides on it, so the drive is purely",
        "* differential. The gain is v(out) over v(inp) - v(inn), which the servo's AC loop does not",
        "* change, and the servo acts at once, so a transient operating point settles. A servo",
        "* through 1 GH and 1 F did not, and left OUT on a rail where Newton gave up.",
        f"VCM CM 0 {mid:.6g}",
        "EFB S 0 CM OUT 1",
        "VAC SD S dc 0 ac 1",
        "EIP INP CM SD 0 0.5",
        "EIN INN CM SD 0 -0.5",
        *fixture(vdd, None, "XDUT VDD 0 IBIAS INP INN OUT EN driverail"),
    ]
    runs = list(enumerate(openloop_common_modes(vdd))) + list(check_common_modes(vdd).items())
    steps = ["save v(out) v(inp) v(inn)"]
    for name, common_mode in runs:
        steps += [
            f"alter VCM dc={common_mode:.6g}",
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let gain = v(out)/(v(inp)-v(inn))",
            f"wrdata {prefix}_{name}.txt gain",
        ]
    return lines + control(steps)


def loopgain_deck(vdd, prefix):
    mid = vdd / 2
    lines = [
        "* loop broken between OUT and INN",
        "VINJ INN OUT dc 0 ac 1",
        *fixture(vdd, f"VIN INS 0 {mid:.6g}", "XDUT VDD 0 IBIAS INP INN OUT EN driverail"),
    ]
    steps = [
        "save v(out) v(inn)",
        f"ac dec {AC_POINTS} {LOOP_START:g} {LOOP_STOP:g}",
        "let loop = -v(out)/v(inn)",
        f"wrdata {prefix}.txt loop",
    ]
    return lines + control(steps)


def follower_deck(vdd, prefix):
    lines = fixture(vdd, f"VIN INS 0 {vdd / 2:.6g}", "XDUT VDD 0 IBIAS INP OUT OUT EN driverail")
    low, mid, high = rail_points(vdd)
    steps = ["save v(inp) v(out)"]
    for name, points in (("low", low), ("mid", mid), ("high", high)):
        pitch = RAIL_PITCH if len(points) > 1 else 1.0
        steps += [f"dc VIN {points[0]:.6g} {points[-1]:.6g} {pitch:g}", f"wrdata {prefix}_{name}.txt v(inp) v(out)"]
    return lines + control(steps)


def step_source(vdd):
    mid = vdd / 2
    low, high = mid - SMALL_STEP / 2, mid + SMALL_STEP / 2
    corners = [
        (0, low), (SMALL_START, low), (SMALL_START + EDGE, high),
        (LOW_START, high), (LOW_START + EDGE, LARGE_STEP[0]),
        (LARGE_START, LARGE_STEP[0]), (LARGE_START + EDGE, LARGE_STEP[1]), (STEP_STOP, LARGE_STEP[1]),
    ]
    return "VIN INS 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in corners) + ")"


def step_deck(vdd, prefix):
    lines = fixture(vdd, step_source(vdd), "XDUT VDD 0 IBIAS INP OUT OUT EN driverail")
    steps = [
        "save v(ins) v(out)",
        f"tran 1n {STEP_STOP:g} 0 {STEP_MAX:g}",
        f"wrdata {prefix}.txt v(ins) v(out)",
    ]
    return lines + control(steps)


def enable_source(vdd):
    """EN low from SLEEP_AT to WAKE_AT, as a VDD-referred logic output with 10 ns edges."""
    corners = [(0, 0), (SLEEP_AT, 0), (SLEEP_AT + EDGE, vdd), (WAKE_AT, vdd), (WAKE_AT + EDGE, 0), (WAKE_STOP, 0)]
    return "VEN VDD ENS pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in corners) + ")\nREN ENS EN 1k"


def wake_deck(vdd, prefix, setpoint):
    # Feed IBIAS from ground as a mirror output that runs out of headroom near VDD, because the pin
    # opens in power-down and an ideal 5 uA would drive it far above the supply. The mirror is
    # behavioural, so that the model's deck needs no kit device.
    reference = "BIB 0 IBIAS i=5u*tanh((v(VDD)-v(IBIAS))/0.1)"
    dut = "VSENSE VDD VDDI 0\nXDUT VDDI 0 IBIAS INP OUT OUT EN driverail"
    lines = fixture(vdd, f"VIN INS 0 {setpoint:.6g}", dut, enable=enable_source(vdd), reference=reference)

    # Integrate by Gear, because trapezoidal ringing in the supply current would hide the standby current
    lines += ["", ".options method=gear"]
    steps = [
        "save v(en) v(out) vsense#branch",
        f"tran 2n {WAKE_STOP:g} 0 {WAKE_MAX:g}",
        "let ivdd = vsense#branch",
        f"wrdata {prefix}.txt v(en) v(out) ivdd",
    ]
    return lines + control(steps)


def wake_decks():
    return {f"wake_{name}": (lambda vdd, prefix, name=name: wake_deck(vdd, prefix, wake_setpoints(vdd)[name]))
            for name in WAKE_RUNS}


BENCHES = {
    "openloop": openloop_deck,
    "loopgain": loopgain_deck,
    "follower": follower_deck,
    "step": step_deck,
    **wake_decks(),
}


def transistor_deck(title, header, netlist, body):
    """A deck on the kit's models and the configured netlist, whose driverail the bench places."""
    return [f"* {title}", f".include {header}", f".include {netlist}", "", *body]


def subcircuit_ports(text, name):
    """Ports of a subcircuit that a netlist defines, in order, or None where it defines none."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return tuple(word.upper() for word in words[2:] if "=" not in word)
    return None


def check_netlist(netlist):
    """The configured netlist must define the whole buffer with the ports that the decks connect."""
    ports = subcircuit_ports(netlist.read_text(errors="replace"), CELL)
    if ports is None:
        raise SimulationError(f"{netlist} defines no {CELL} subcircuit; list {CELL} in the bench's cell")
    if ports != PORTS:
        raise SimulationError(f"{netlist}: {CELL} has ports {' '.join(ports)}, the decks connect {' '.join(PORTS)}")


def model_card(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model buffer {MODULE} {values}"


def model_deck(title, parameters, body):
    return [
        f"* {title}",
        model_card(parameters),
        f".subckt {CELL} {' '.join(PORTS)}",
        f"N1 {' '.join(PORTS)} buffer",
        f".ends {CELL}",
        "",
        *body,
    ]


# runs

def check_log(log):
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if FAILURE.search(line) and not OP_STAGE.match(line.strip()):
            raise SimulationError(f"{log}: line {number}: {line.strip()}")


def run_deck(deck):
    log = deck.with_suffix(".log")
    started = time.monotonic()
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                             stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if run.returncode != 0:
        raise SimulationError(f"ngspice exited with {run.returncode} on {deck.name}, see {log}")
    check_log(log)
    print(f"model_bench: {deck.stem} in {time.monotonic() - started:.1f} s", flush=True)


def write_decks(folder, side, wrap, vdd):
    """Every bench of one buffer, written out; wrap adds the buffer to a bench's body."""
    decks = []
    for bench, build in BENCHES.items():
        prefix = f"{side}_{bench}"
        for stale in folder.glob(f"{prefix}*"):
            stale.unlink()
        deck = folder / f"{prefix}.sp"
        deck.write_text("\n".join(wrap(f"driverail {side}, {bench} bench", build(vdd, prefix))))
        decks.append(deck)
    return decks


def simulate(folder, side, wrap, vdd):
    """Run every bench on one buffer and measure it."""
    for deck in write_decks(folder, side, wrap, vdd):
        run_deck(deck)
    return measure_side(folder, side, vdd)


def read_response(path, start, stop):
    frequency, (response,) = measure.read_ac(path)
    if not (math.isclose(frequency[0], start, rel_tol=1e-6) and math.isclose(frequency[-1], stop, rel_tol=1e-6)):
        raise MeasureError(f"{path}: sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, response


def measure_side(folder, side, vdd):
    mid = vdd / 2
    result = Side()

    # read the open loop at every common mode
    for index, common_mode in enumerate(openloop_common_modes(vdd)):
        frequency, gain = read_response(folder / f"{side}_openloop_{index}.txt", AC_START, AC_STOP)
        result.ugf[common_mode] = measure.unity_gain_frequency(frequency, gain)
        if math.isclose(common_mode, mid, abs_tol=1e-6):
            result.gain_db = measure.dc_gain_db(frequency, gain)
            result.openloop = (frequency, gain)

    # read the open loop where only the comparison looks
    for name, common_mode in check_common_modes(vdd).items():
        frequency, gain = read_response(folder / f"{side}_openloop_{name}.txt", AC_START, AC_STOP)
        result.check_ugf[name] = measure.unity_gain_frequency(frequency, gain)
        result.check_gain_db[name] = measure.dc_gain_db(frequency, gain)

    frequency, loop = read_response(folder / f"{side}_loopgain.txt", LOOP_START, LOOP_STOP)
    result.loop_pm = measure.phase_margin(frequency, loop)

    # read the follower sweeps, checked against the points asked for
    inputs, outputs = [], []
    for name, points in zip(("low", "mid", "high"), rail_points(vdd)):
        table = measure.read_table(folder / f"{side}_follower_{name}.txt", 3)
        if len(table) != len(points) or not np.allclose(table[:, 0], points, atol=1e-6):
            raise MeasureError(f"{side} follower {name}: sweep does not hold the {len(points)} points asked for")
        inputs.append(table[:, 1])
        outputs.append(table[:, 2])
    result.follower_inputs = np.concatenate(inputs)
    result.follower_outputs = np.concatenate(outputs)

    # measure both steps
    table = measure.read_table(folder / f"{side}_step.txt", 3)
    times, source, output = table[:, 0], table[:, 1], table[:, 2]
    if not math.isclose(times[-1], STEP_STOP, rel_tol=1e-6):
        raise MeasureError(f"{side} step: run ends at {times[-1]:g} s")
    check_edges(times, source)
    rise = np.interp(SMALL_END, times, output) - np.interp(SMALL_START, times, output)
    if abs(rise - SMALL_STEP) > 0.1 * SMALL_STEP:
        raise MeasureError(f"{side} step: output moved {rise * 1e3:.2f} mV on the {SMALL_STEP * 1e3:g} mV step")
    result.small_settle = measure.settling_time(times, output, SMALL_START, SMALL_BAND, SMALL_END)
    result.large_settle = measure.settling_time(times, output, LARGE_START, LARGE_BAND, LARGE_END)
    result.slew_rate = slew_rate(times, output, LARGE_START, LARGE_END, *LARGE_STEP)

    for name, setpoint in wake_setpoints(vdd).items():
        result.wake[name] = measure_wake(folder / f"{side}_wake_{name}.txt", setpoint)
    return result


def measure_wake(path, setpoint):
    """Wake time, from EN's rising 50 % crossing until OUT stays within 1 mV of its final value."""
    table = measure.read_table(path, 4)
    times, enable, output, current = table.T
    if not math.isclose(times[-1], WAKE_STOP, rel_tol=1e-6):
        raise MeasureError(f"{path}: run ends at {times[-1]:g} s")

    # EN must fall once at SLEEP_AT and rise once at WAKE_AT
    edges = measure.step_edges(times, enable)
    expected = [(SLEEP_AT, -1), (WAKE_AT, 1)]
    if len(edges) != 2 or any(sense != want or abs(at - near) > 2 * EDGE
                              for (at, sense), (near, want) in zip(edges, expected)):
        raise MeasureError(f"{path}: EN edges {edges} are not one fall at {SLEEP_AT:g} s and one rise at {WAKE_AT:g} s")
    woken = edges[1][0]

    # A buffer that never reaches its setpoint has no wake time
    final = output[-1]
    if abs(final - setpoint) > 20e-3:
        raise MeasureError(f"{path}: OUT ends at {final:.4f} V, the setpoint is {setpoint:.4f} V")
    wake_time = measure.settling_time(times, output, woken, WAKE_BAND)
    return Wake(wake_time=wake_time,
                standby_current=mean(times, current, WAKE_AT - STANDBY_HOLD, WAKE_AT),
                awake_current=mean(times, current, SLEEP_AT - AWAKE_HOLD, SLEEP_AT),
                output=final)


def mean(times, signal, start, end):
    """Time average of a signal from start to end."""
    chosen = (times > start) & (times < end)
    grid = np.concatenate([[start], times[chosen], [end]])
    return float(np.trapezoid(np.interp(grid, times, signal), grid) / (end - start))


def check_edges(times, source):
    """The source must rise once, at the large step; a swapped waveform is refused."""
    late = [edge for edge in measure.step_edges(times, source) if edge[0] > LARGE_START - EDGE]
    if len(late) != 1 or late[0][1] != 1 or late[0][0] > LARGE_START + 2 * EDGE:
        raise MeasureError(f"step source edges {late} after {LARGE_START:g} s are not the large rising step")


def slew_rate(times, signal, start, end, low, high):
    """Mean slope from 20% to 80% of a rising step."""
    window = (times >= start) & (times <= end)
    times, signal = times[window], signal[window]
    levels = [low + share * (high - low) for share in (0.2, 0.8)]
    crossings = []
    for level in levels:
        above = np.nonzero(signal >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"slew_rate: output never rises through {level:g} V")
        k = above[0]
        crossings.append(np.interp(level, signal[k - 1:k + 1], times[k - 1:k + 1]))
    if crossings[1] <= crossings[0]:
        raise MeasureError("slew_rate: output does not rise")
    return (levels[1] - levels[0]) / (crossings[1] - crossings[0])


# model equations, as in model/driverail.va

def logistic(z):
    return 0.5 * (1 + np.tanh(z / 2))


def pairs_on(parameters, common_mode, vdd):
    """How far each pair is on, from 0 to 1."""
    p = parameters
    return logistic((common_mode - p["vn"]) / p["wn"]), logistic(((vdd - p["vp"]) - common_mode) / p["wp"])


def transconductance(parameters, common_mode, vdd):
    on_n, on_p = pairs_on(parameters, common_mode, vdd)
    return parameters["gmn"] * on_n + parameters["gmp"] * on_p


def offset(parameters, common_mode, vdd):
    on_n, on_p = pairs_on(parameters, common_mode, vdd)
    return parameters["vos"] + parameters["dvosp"] * (1 - on_n) + parameters["dvosn"] * (1 - on_p)


def softplus(z, k):
    return k * np.logaddexp(0, z / k)


def clamp_current(parameters, v, vdd):
    p = parameters
    low = p["ilow"] * p["klow"] / (softplus(v - p["vlow"], p["klow"]) + 1e-9 * p["klow"])
    high = p["ihigh"] * p["khigh"] / (softplus(vdd - p["vhigh"] - v, p["khigh"]) + 1e-9 * p["khigh"])
    return high - low


def first_resistance(parameters, vdd):
    return parameters["a0"] / transconductance(parameters, vdd / 2, vdd)


def follower_error(parameters, output, vdd):
    """OUT - INP of the model's follower at DC, where the first node sits at OUT."""
    gm = transconductance(parameters, output, vdd)
    leak = (output - vdd / 2) / first_resistance(parameters, vdd) + clamp_current(parameters, output, vdd)
    return offset(parameters, output, vdd) - leak / gm


# extraction

def high_poles(frequency, response, ugf, a0):
    """fp2 and fp3 from the follower's closed loop, A/(1 + A), from a tenth of to three times the
    unity-gain frequency, with the open loop A taken from the transistors' open-loop response."""
    chosen = (frequency > 0.1 * ugf) & (frequency < 3 * ugf)
    if np.count_nonzero(chosen) < 8:
        raise MeasureError(f"only {np.count_nonzero(chosen)} points near the unity-gain frequency")
    frequency, response = frequency[chosen], response[chosen]
    closed = response / (1 + response)

    def residual(x):
        s = 2j * math.pi * frequency
        model = a0 / (1 + s * a0 / (2 * math.pi * x[0])) / (1 + s / (2 * math.pi * x[1])) / (1 + s / (2 * math.pi * x[2]))
        ratio = np.log(model / (1 + model) / closed)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residual, [ugf, 3 * ugf, 8 * ugf],
                        bounds=([0.2 * ugf, 0.5 * ugf, 0.5 * ugf], [5 * ugf, 100 * ugf, 100 * ugf]),
                        x_scale=[ugf, ugf, ugf])
    if not fit.success or np.sqrt(np.mean(fit.fun ** 2)) > 0.1:
        raise MeasureError(f"poles beyond the unity-gain frequency do not fit: {fit.message}")
    return tuple(sorted(float(pole) for pole in fit.x[1:]))


def fit_transconductance(common_modes, gm, vdd):
    """gmn, gmp and the pairs' turn-on edges, fitted on log gm."""
    common_modes = np.asarray(common_modes)
    gm = np.asarray(gm)
    mid = vdd / 2
    weights = np.where(np.isclose(common_modes, RAIL_COMMON_MODE) | np.isclose(common_modes, vdd - RAIL_COMMON_MODE)
                       | np.isclose(common_modes, mid), 10.0, 1.0)
    low = gm[np.argmin(np.abs(common_modes - RAIL_COMMON_MODE))]
    middle = gm[np.argmin(np.abs(common_modes - mid))]
    names = ("gmn", "gmp", "vn", "wn", "vp", "wp")

    def residual(x):
        parameters = dict(zip(names, x))
        return weights * np.log(transconductance(parameters, common_modes, vdd) / gm)

    start = [max(middle - low, 0.1 * middle), low, 0.45, 0.05, 0.3, 0.05]
    bounds = ([1e-7, 1e-7, 0, 0.02, 0, 0.02], [1e-2, 1e-2, mid, 0.3, mid, 0.3])
    fit = least_squares(residual, start, bounds=bounds, x_scale=[middle, middle, 0.1, 0.01, 0.1, 0.01])
    if not fit.success:
        raise MeasureError(f"gm fit failed: {fit.message}")
    return dict(zip(names, fit.x))


def fit_rail(parameters, inputs, errors, vdd, side):
    """Swing wall and offset shift on one side, fitted to the follower near that rail."""
    mid = vdd / 2
    if side == "low":
        chosen = (inputs < 0.35) & ~np.isclose(inputs, RAIL_INPUT, atol=1e-6)
        names = ("ilow", "vlow", "klow", "dvosp")
    else:
        chosen = (inputs > vdd - 0.35) & ~np.isclose(inputs, vdd - RAIL_INPUT, atol=1e-6)
        names = ("ihigh", "vhigh", "khigh", "dvosn")
    points, measured = inputs[chosen], errors[chosen]

    # Points far into the wall carry millivolts of error, so they are weighed by a tenth of it
    reference = errors[np.argmin(np.abs(inputs - mid))]
    scale = 20e-6 + 0.1 * np.abs(measured - reference)
    gm_mid = transconductance(parameters, mid, vdd)

    def trial(x):
        values = dict(parameters)
        values.update(zip(names, (gm_mid * math.exp(x[0]), x[1], math.exp(x[2]), x[3])))
        return values

    def residual(x):
        return (follower_error(trial(x), points, vdd) - measured) / scale

    # A wall sharper than 5 mV stalls the model's operating point, as at ff_cold with a high rail error under 0.07 mV
    start = [math.log(20e-6), 0.0, math.log(0.02), 0.0]
    bounds = ([math.log(1e-9), -0.3, math.log(5e-3), -5e-3], [math.log(1.0), 0.2, math.log(0.3), 5e-3])
    fit = least_squares(residual, start, bounds=bounds, x_scale=[1, 0.01, 1, 1e-4])
    if not fit.success:
        raise MeasureError(f"{side} swing fit failed: {fit.message}")
    fitted = trial(fit.x)
    return {name: float(fitted[name]) for name in names}


def extract(transistors, vdd):
    """Model parameters from the transistors' own runs at this corner."""
    mid = vdd / 2
    parameters = {"cc": MILLER_CAPACITANCE, "slew_rate": transistors.slew_rate,
                  "a0": 10 ** (transistors.gain_db / 20)}
    parameters.update({"ilow": 0.0, "vlow": 0.0, "klow": 0.02, "ihigh": 0.0, "vhigh": 0.0, "khigh": 0.02,
                       "vos": 0.0, "dvosp": 0.0, "dvosn": 0.0})

    # Fit two poles beyond the unity-gain frequency at mid-supply to the follower's closed loop. A
    # single pole matched to the phase margin gave a 2 mV step 3.1% of overshoot at tt against the
    # transistors' 2.0%. Two equal poles fitted to the open loop then undershot the extracted
    # transistors' 1.10% overshoot at ss_cold with 0.74%, across the 1% settling band.
    fp2, fp3 = high_poles(*transistors.openloop, lookup(transistors.ugf, mid), parameters["a0"])
    parameters.update({"fp2": fp2, "fp3": fp3})

    # take gm at each common mode from its unity-gain frequency, then fit the pairs to it
    common_modes = sorted(transistors.ugf)
    gm = [2 * math.pi * MILLER_CAPACITANCE * f * math.sqrt((1 + (f / fp2) ** 2) * (1 + (f / fp3) ** 2))
          for f in (transistors.ugf[v] for v in common_modes)]
    parameters.update(fit_transconductance(common_modes, gm, vdd))

    # refine the offset, the swing walls and the mid-supply gain together
    inputs = transistors.follower_inputs
    errors = transistors.follower_outputs - inputs
    measured_offset = errors[np.argmin(np.abs(inputs - mid))]
    gain = parameters["a0"]
    for _ in range(4):
        parameters["vos"] += measured_offset - follower_error(parameters, mid, vdd)
        parameters.update(fit_rail(parameters, inputs, errors, vdd, "low"))
        parameters.update(fit_rail(parameters, inputs, errors, vdd, "high"))

        # The walls leak a little at mid-supply too, so the first resistor makes up for them
        step = 1e-4
        leak_slope = (clamp_current(parameters, mid + step, vdd) - clamp_current(parameters, mid - step, vdd)) / (2 * step)
        gm_mid = transconductance(parameters, mid, vdd)
        conductance = gm_mid / gain - leak_slope
        if conductance <= 0:
            raise MeasureError("swing walls leak more at mid-supply than the gain allows")
        parameters["a0"] = gm_mid / conductance
    return parameters


def extract_supply(transistors):
    """Awake current at mid-supply, where the load takes nothing, and standby current at the fit's setpoint."""
    standby = transistors.wake[WAKE_FIT].standby_current
    if standby < -1e-9:
        raise MeasureError(f"transistors return {-standby * 1e9:.2f} nA into VDD in standby")
    return {"iq": transistors.wake["mid"].awake_current, "istandby": max(standby, 0.0)}


def fit_wake_delay(target, wake_time_of, tolerance=0.005, tries=8):
    """The model's wake_delay that gives the transistors' wake time, found by secant steps.

    wake_time_of(delay) runs the model and returns its wake time. Past the delay, the model's
    wake is its own slew and settling, so the wake time moves almost one for one with the delay.
    """
    floor = 0.01 * target
    delay = max(0.5 * target, floor)
    wake = wake_time_of(delay)
    slope = 1.0
    for _ in range(tries):
        if abs(wake - target) <= tolerance * target:
            return delay
        step = (target - wake) / slope
        following = max(delay + step, floor)
        if following == delay:
            raise MeasureError(f"the model wakes in {wake * 1e6:.3f} us at its least delay, the transistors in "
                               f"{target * 1e6:.3f} us")
        following_wake = wake_time_of(following)
        if following_wake != wake:
            slope = min(max((following_wake - wake) / (following - delay), 0.2), 5.0)
        delay, wake = following, following_wake
    if abs(wake - target) <= tolerance * target:
        return delay
    raise MeasureError(f"wake_delay did not converge: {wake * 1e6:.3f} us against {target * 1e6:.3f} us")


# comparison

def compare(transistors, model, vdd):
    low_cm, high_cm = RAIL_COMMON_MODE, vdd - RAIL_COMMON_MODE
    ugf_m = [lookup(model.ugf, v) for v in (low_cm, high_cm)]
    checks = {}
    for name in check_common_modes(vdd):
        if name.startswith("ugf"):
            checks[name] = measure.settle_error_pct(model.check_ugf[name], transistors.check_ugf[name])
        else:
            checks[name] = abs(model.check_gain_db[name] - transistors.check_gain_db[name])
    follower = {}
    for name, point in (("low", RAIL_INPUT), ("high", vdd - RAIL_INPUT)):
        follower[name] = (transistors.follower_error(point), model.follower_error(point))
    # UGF and large-step rows take the agreement row's formula
    return {
        "settle_error_pct": measure.settle_error_pct(model.small_settle, transistors.small_settle),
        "step_error_pct": measure.settle_error_pct(model.large_settle, transistors.large_settle),
        "ugf_low_error_pct": checks["ugf_low"],
        "ugf_high_error_pct": checks["ugf_high"],
        "gain_error_db": measure.worst([checks["gain_low"], checks["gain_high"]], "max"),
        "follower_low_error_mv": 1e3 * abs(follower["low"][1] - follower["low"][0]),
        "follower_high_error_mv": 1e3 * abs(follower["high"][1] - follower["high"][0]),
        "model_pm_deg": model.loop_pm,
        "model_ugf_mhz": measure.worst(ugf_m, "min") / 1e6,
        "wake_error_pct": measure.worst([measure.settle_error_pct(model.wake[name].wake_time,
                                                                  transistors.wake[name].wake_time)
                                         for name in WAKE_CHECKS], "max"),
        "model_standby_ua": measure.worst([model.wake[name].standby_current * 1e6 for name in WAKE_CHECKS], "max"),
    }


def record(transistors, model, vdd):
    """The figures compared, each side, for the log."""
    figures = {}
    for tag, side in (("transistors", transistors), ("model", model)):
        figures[f"settle_ns_{tag}"] = side.small_settle * 1e9
        figures[f"step_us_{tag}"] = side.large_settle * 1e6
        figures[f"ugf_low_mhz_{tag}"] = lookup(side.ugf, RAIL_COMMON_MODE) / 1e6
        figures[f"ugf_high_mhz_{tag}"] = lookup(side.ugf, vdd - RAIL_COMMON_MODE) / 1e6
        figures[f"ugf_mid_mhz_{tag}"] = lookup(side.ugf, vdd / 2) / 1e6
        figures[f"gain_db_{tag}"] = side.gain_db
        for name in check_common_modes(vdd):
            if name.startswith("ugf"):
                figures[f"{name}_check_mhz_{tag}"] = side.check_ugf[name] / 1e6
            else:
                figures[f"{name}_check_db_{tag}"] = side.check_gain_db[name]
        figures[f"pm_deg_{tag}"] = side.loop_pm
        figures[f"slew_v_us_{tag}"] = side.slew_rate / 1e6
        figures[f"follower_low_mv_{tag}"] = side.follower_error(RAIL_INPUT) * 1e3
        figures[f"follower_high_mv_{tag}"] = side.follower_error(vdd - RAIL_INPUT) * 1e3
        figures[f"offset_mv_{tag}"] = side.follower_error(vdd / 2) * 1e3
        for name, run in side.wake.items():
            figures[f"wake_{name}_us_{tag}"] = run.wake_time * 1e6
            figures[f"standby_{name}_ua_{tag}"] = run.standby_current * 1e6
        figures[f"awake_ua_{tag}"] = side.wake["mid"].awake_current * 1e6
    return figures


def model_wake_time(folder, parameters, vdd):
    """The model's wake time at the setpoint that the fit uses."""
    prefix = f"fit_wake_{WAKE_FIT}"
    deck = folder / f"{prefix}.sp"
    body = wake_deck(vdd, prefix, wake_setpoints(vdd)[WAKE_FIT])
    deck.write_text("\n".join(model_deck(f"driverail model, wake-up fit at {parameters['wake_delay']:.4g} s",
                                         parameters, body)))
    (folder / f"{prefix}.txt").unlink(missing_ok=True)
    run_deck(deck)
    return measure_wake(folder / f"{prefix}.txt", wake_setpoints(vdd)[WAKE_FIT]).wake_time


def lookup(values, common_mode):
    for key, value in values.items():
        if math.isclose(key, common_mode, abs_tol=1e-6):
            return value
    raise MeasureError(f"no result at {common_mode:g} V common mode")


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model_bench: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    osdi = OSDI.resolve()

    started = time.monotonic()
    try:
        if not osdi.is_file():
            raise SimulationError(f"no compiled model at {osdi}; run make model")
        check_netlist(netlist)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n" f"osdi '{osdi}'\n")

        print(f"model_bench: {corner}, transistors", flush=True)
        transistors = simulate(folder, "transistors",
                               lambda title, body: transistor_deck(title, header, netlist, body), vdd)
        parameters = extract(transistors, vdd)
        parameters.update(extract_supply(transistors))
        target = transistors.wake[WAKE_FIT].wake_time
        parameters["wake_delay"] = fit_wake_delay(
            target, lambda delay: model_wake_time(folder, dict(parameters, wake_delay=delay), vdd))
        print("model_bench: extracted " + " ".join(f"{k}={v:.4g}" for k, v in parameters.items()), flush=True)
        (folder / "model.params").write_text(model_card(parameters) + "\n")

        print(f"model_bench: {corner}, model", flush=True)
        model = simulate(folder, "model", lambda title, body: model_deck(title, parameters, body), vdd)
        figures = compare(transistors, model, vdd)
        figures.update(record(transistors, model, vdd))
    except (OSError, SimulationError, MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"model_bench: {corner} done in {time.monotonic() - started:.1f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
