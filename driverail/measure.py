"""driverail measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A result that cannot be judged."""


# result files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None

    # Skip blank lines and comment lines, so that test inputs can name their generator
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # skip the vector names that wr_vecnames writes
    header = lines[0][1].split()
    if len(header) != columns:
        raise MeasureError(f"{path}: header has {len(header)} names, {columns} expected")

    # Refuse a file without names, whose first data row would otherwise be dropped as a header
    if all(_is_number(name) for name in header):
        raise MeasureError(f"{path}: first row holds numbers, not vector names (set wr_vecnames)")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    return np.array(rows)


def read_ac(path, responses=1):
    table = read_table(path, 1 + 2 * responses)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must rise from above zero")
    return frequency, [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(responses)]


def _check_pair(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{name}: need two equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: values not finite")
    return x, y


# gain

def dc_gain_db(frequency, response):
    frequency, response = _check_pair(frequency, response, "dc_gain_db")
    magnitude = abs(response[np.argmin(frequency)])
    if magnitude <= 0:
        raise MeasureError("dc_gain_db: zero response")
    return 20 * math.log10(magnitude)


def _unity_index(frequency, response, name):
    magnitude = np.abs(response)
    if magnitude[0] <= 1:
        raise MeasureError(f"{name}: gain at {frequency[0]:g} Hz is not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"{name}: gain stays above 1 up to {frequency[-1]:g} Hz")
    return below[0]


def unity_gain_frequency(frequency, response):
    frequency, response = _check_pair(frequency, response, "unity_gain_frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("unity_gain_frequency: frequencies must rise from above zero")
    k = _unity_index(frequency, response, "unity_gain_frequency")

    # interpolate log magnitude on log frequency
    f0, f1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    m0, m1 = math.log10(abs(response[k - 1])), math.log10(abs(response[k]))
    return 10 ** (f0 + (f1 - f0) * m0 / (m0 - m1))


def gain_db_at(frequency, response, at, floor_db=-300):
    frequency, response = _check_pair(frequency, response, "gain_db_at")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("gain_db_at: frequencies must rise from above zero")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"gain_db_at: {at:g} Hz lies outside the result")

    # Hold the magnitude at a floor, because ngspice can return an exact zero for a response at its noise floor
    magnitude = np.maximum(np.abs(response), 10 ** (floor_db / 20))

    # interpolate dB on log frequency
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(magnitude)))


# phase margin

def phase_margin(frequency, loop):
    frequency, loop = _check_pair(frequency, loop, "phase_margin")
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # a negative-feedback loop gain starts near 0 deg; near 180 deg is a flipped sign
    if abs(phase[0]) > 45:
        raise MeasureError(f"phase_margin: loop phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, sign flipped")

    unity = unity_gain_frequency(frequency, loop)
    phase_at_unity = np.interp(math.log10(unity), np.log10(frequency), phase)
    return 180 + phase_at_unity


# settling

def settling_time(time, signal, start, band, end=None):
    time, signal = _check_pair(time, signal, "settling_time")
    if band <= 0:
        raise MeasureError("settling_time: band must be above zero")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("settling_time: time must rise")
    if end is None:
        end = time[-1]
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"settling_time: window {start:g} to {end:g} s lies outside the result")
    final = np.interp(end, time, signal)

    # find the last sample outside the band, then the crossing after it
    window = (time >= start) & (time <= end)
    times, error = time[window], np.abs(signal[window] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(times) - 1:
        raise MeasureError("settling_time: signal still outside the band at the end of the window")
    fraction = (error[k] - band) / (error[k] - error[k + 1])
    return times[k] + fraction * (times[k + 1] - times[k]) - start


def step_edges(time, signal):
    time, signal = _check_pair(time, signal, "step_edges")
    low, high = np.min(signal), np.max(signal)
    if high - low <= 0:
        raise MeasureError("step_edges: signal never moves")
    middle = (low + high) / 2
    above = signal > middle
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (middle - signal[k]) / (signal[k + 1] - signal[k])
        edges.append((time[k] + fraction * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return edges


def edge_windows(time, source, senses, name):
    """Each edge of source as (start, end, sense), ending 1% of the plateau before the next edge."""
    edges = step_edges(time, source)
    found = tuple(sense for _, sense in edges)
    if found != tuple(senses):
        raise MeasureError(f"{name}: edge senses {list(found)}, expected {list(senses)} (1 rising, -1 falling)")

    # End each window clear of the next edge's own ramp, the last at the end of the run
    windows = []
    for k, (start, sense) in enumerate(edges):
        end = time[-1]
        if k + 1 < len(edges):
            end = edges[k + 1][0] - 0.01 * (edges[k + 1][0] - start)
        windows.append((start, end, sense))
    return windows


def step_settling(time, source, output, band, senses=(1, -1)):
    time, source = _check_pair(time, source, "step_settling")
    time, output = _check_pair(time, output, "step_settling")
    windows = edge_windows(time, source, senses, "step_settling")
    return [settling_time(time, output, start, band, end) for start, end, _ in windows]


def edge_slew(time, output, start, end, sense, low=0.2, high=0.8):
    """Slope of one edge between the low and high fractions of its swing, V/s, positive."""
    time, output = _check_pair(time, output, "edge_slew")
    if not 0 <= low < high <= 1:
        raise MeasureError(f"edge_slew: fractions {low:g} and {high:g} must rise within 0 to 1")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"edge_slew: window {start:g} to {end:g} s lies outside the result")
    initial = np.interp(start, time, output)
    final = np.interp(end, time, output)
    swing = final - initial
    if swing * sense <= 0:
        direction = "rises" if swing > 0 else "falls" if swing < 0 else "stays"
        raise MeasureError(f"edge_slew: output {direction} on the edge at {start:g} s, expected it to "
                           f"{'rise' if sense > 0 else 'fall'}")

    # Time the first crossing of each level after the edge, on the edge's own sense
    window = (time >= start) & (time <= end)
    times, moved = time[window], (output[window] - initial) / swing
    crossings = []
    for fraction in (low, high):
        beyond = np.nonzero(moved >= fraction)[0]
        if len(beyond) == 0 or beyond[0] == 0:
            raise MeasureError(f"edge_slew: output never crosses {100 * fraction:g} % of the edge at {start:g} s")
        k = beyond[0]
        share = (fraction - moved[k - 1]) / (moved[k] - moved[k - 1])
        crossings.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return (high - low) * abs(swing) / (crossings[1] - crossings[0])


def step_slew(time, source, output, senses=(1, -1), low=0.2, high=0.8):
    """Slew rate of every edge of a step, V/s, from the low to the high fraction of its swing."""
    time, source = _check_pair(time, source, "step_slew")
    time, output = _check_pair(time, output, "step_slew")
    windows = edge_windows(time, source, senses, "step_slew")
    return [edge_slew(time, output, start, end, sense, low, high) for start, end, sense in windows]


def settle_error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError("settle_error_pct: value not finite")
    if transistors <= 0 or model < 0:
        raise MeasureError("settle_error_pct: settling times must be positive")
    return 100 * abs(model - transistors) / transistors


# power-down

def _window(time, signal, start, end, name):
    time, signal = _check_pair(time, signal, name)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time must rise")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{name}: window {start:g} to {end:g} s lies outside the result")
    return time, signal


def mean_over(time, signal, start, end):
    time, signal = _window(time, signal, start, end, "mean_over")

    # integrate the samples inside, with both ends interpolated
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


def band_excursion(time, signal, start, end, low, high):
    time, signal = _window(time, signal, start, end, "band_excursion")
    if low > high:
        raise MeasureError("band_excursion: band's low end above its high end")
    window = signal[(time >= start) & (time <= end)]
    beyond = np.maximum(window - high, low - window)
    return max(0.0, float(np.max(beyond)))


def time_under(time, signal, start, limit, end=None):
    if end is None:
        end = np.asarray(time, dtype=float)[-1]
    time, signal = _window(time, signal, start, end, "time_under")

    # find the last sample above the limit, then the crossing after it
    window = (time >= start) & (time <= end)
    times, values = time[window], signal[window]
    above = np.nonzero(values > limit)[0]
    if len(above) == 0:
        return 0.0
    k = above[-1]
    if k == len(times) - 1:
        raise MeasureError("time_under: signal still above the limit at the end of the window")
    fraction = (values[k] - limit) / (values[k] - values[k + 1])
    return times[k] + fraction * (times[k + 1] - times[k]) - start


# output stage release

def _rises(signal, level):
    """Indices k at which signal[k - 1] lies under level and signal[k] at or above it."""
    return np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0] + 1


def _rise_time(time, signal, level, k):
    share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def first_rise(time, signal, level, start):
    """First time after start at which signal rises through level, interpolated."""
    time, signal = _check_pair(time, signal, "first_rise")
    time, signal = _window(time, signal, start, time[-1], "first_rise")
    rises = [k for k in _rises(signal, level) if time[k] > start]
    if not rises:
        raise MeasureError(f"first_rise: signal never rises through {level:g} after {start:g} s")
    return _rise_time(time, signal, level, rises[0])


def settled_final(time, signal, span, band, name):
    """Last value of signal, refused unless the signal stayed within band of it over the last span."""
    time, signal = _check_pair(time, signal, name)
    if not 0 < span < time[-1] - time[0]:
        raise MeasureError(f"{name}: settling span {span:g} s does not fit in the result")
    final = float(signal[-1])
    spread = float(np.max(np.abs(signal[time >= time[-1] - span] - final)))
    if spread > band:
        raise MeasureError(f"{name}: not settled, moves by {spread:g} over the last {span:g} s, {band:g} allowed")
    return final


def passage(time, current, start, release, final, low=0.05, high=0.5):
    """Rise of a current from low to high shares of its final value through a release, in two readings.

    The current must be under low x final at some time from start to release; the last such sample
    anchors both readings. The rise through high x final is the first after the anchor. The first
    reading starts at the first rise through low x final after the anchor, the second at the last
    rise through low x final before the rise through high x final, so it leaves out early spikes.
    """
    time, current = _window(time, current, start, release, "passage")
    if not 0 < low < high < 1:
        raise MeasureError(f"passage: shares {low:g} and {high:g} must rise within 0 to 1")
    if not (math.isfinite(final) and final > 0):
        raise MeasureError(f"passage: final current {final:g} A is not above zero")

    # Anchor both readings at the last sample under the low share up to the release
    under = np.nonzero((time >= start) & (time <= release) & (current < low * final))[0]
    if len(under) == 0:
        raise MeasureError(f"passage: current never under {100 * low:g} % of {final:g} A "
                           f"from {start:g} s to the release at {release:g} s")
    anchor = under[-1]

    # Find the rises through each share after the anchor
    low_rises = _rises(current, low * final)
    low_rises = low_rises[low_rises > anchor]
    high_rises = _rises(current, high * final)
    high_rises = high_rises[high_rises > anchor]
    if len(high_rises) == 0:
        raise MeasureError(f"passage: current never reaches {100 * high:g} % of {final:g} A after the release")
    top = high_rises[0]
    first = low_rises[0]
    last = low_rises[low_rises <= top][-1]
    end = _rise_time(time, current, high * final, top)
    return (end - _rise_time(time, current, low * final, first),
            end - _rise_time(time, current, low * final, last))


def residual_charge(gp_release, gp_final, gn_release, gn_final, gp_capacitance, gn_capacitance):
    """Charge that GP sheds less the charge that GN takes, from release to quiescence, C."""
    return gp_capacitance * (gp_release - gp_final) - gn_capacitance * (gn_final - gn_release)


# follower error and swing

def largest_error(inputs, outputs):
    inputs, outputs = _check_pair(inputs, outputs, "largest_error")
    return worst(np.abs(outputs - inputs), "max")


def swing(inputs, outputs, bound):
    inputs, outputs = _check_pair(inputs, outputs, "swing")
    if bound <= 0:
        raise MeasureError("swing: bound must be above zero")
    inside = np.abs(outputs - inputs) <= bound
    middle = len(inputs) // 2
    if not inside[middle]:
        raise MeasureError("swing: error exceeds the bound at the middle of the sweep")

    # grow the run both ways from the middle
    first = middle
    while first > 0 and inside[first - 1]:
        first -= 1
    last = middle
    while last < len(inputs) - 1 and inside[last + 1]:
        last += 1
    span = outputs[first:last + 1]
    return float(np.min(span)), float(np.max(span))


# worst case

def worst(values, sense):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("worst: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("worst: value not finite")
    if sense == "min":
        return float(np.min(values))
    if sense == "max":
        return float(np.max(values))
    raise MeasureError(f"worst: unknown sense {sense!r}")
