"""Sign-off values, rows and the sweep table"""

import dataclasses
from pathlib import Path

import pytest

from driverail import sweeps
from driverail.results import ResultError, read_rows, read_values

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def test_values_and_places():
    values = read_values(CASES / "values_openloop.csv")
    print(f"read {len(values)} values")
    assert len(values) == 5
    rail = values[2]
    assert (rail.row, rail.corner, rail.value, rail.unit) == ("ugf_near_rails", "tt", 3.87, "MHz")
    assert rail.settings == {"temp": "-40.0", "vcm": "vdd-0.3", "vdd": "1.62"}
    assert values[4].corner == "ss_cold" and values[4].settings == {}


def test_samples_and_statistics():
    values = read_values(CASES / "values_samples.csv")
    sample = values[4]
    assert (sample.row, sample.corner, sample.settings) == ("output_current_mismatch_low", "tt", {"sample": "2"})
    spread = values[7]
    assert (spread.corner, spread.settings, spread.note) == ("tt", {}, "sigma/mean of 2 samples")
    offset = values[8]
    assert (offset.settings, offset.note, offset.value) == ({"vcm": "0.3"}, "sigma of 3 samples", 0.3352252203406986)


@pytest.mark.parametrize("text", [
    HEADER + "dc_gain,tt vcm=vdd/2,nan,dB,schematic\n",
    HEADER + "dc_gain,tt vcm=vdd/2,87.5dB,dB,schematic\n",
    HEADER + "dc_gain,tt vcm=vdd/2,87.5,dB\n",
    HEADER + "dc_gain,vcm=vdd/2,87.5,dB,schematic\n",
    HEADER + "dc_gain,tt vcm,87.5,dB,schematic\n",
    HEADER + "output_current_low,tt sample,0.8,,schematic\n",
    "row,value\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultError):
        read_values(tmp_path / "values.csv")


def test_rows_carry_locked_limits():
    rows = read_rows("signoff/driverail.toml")
    assert rows["dc_gain"].minimum == 75 and rows["dc_gain"].maximum is None
    assert rows["follower_error"].maximum == 5
    assert rows["quiescent_current"].corners == ("tt",)
    assert len(rows["settling"].corners) == 5


def test_rows_of_the_schematic_configuration():
    rows = read_rows("signoff/schematic.toml")
    assert rows["output_current_low"].minimum == 0.5
    assert rows["output_current_mismatch_high"].corners == ("tt", "ss_cold", "ff_hot")


def test_misses_in_both_senses():
    rows = read_rows("signoff/driverail.toml")
    assert rows["dc_gain"].misses(74.9) and not rows["dc_gain"].misses(75.1)
    assert rows["follower_error"].misses(5.1) and not rows["follower_error"].misses(4.9)
    assert rows["quiescent_current"].misses(331) and not rows["quiescent_current"].misses(329)


def write_sweep(runs, skip=None, change=None, powerdown=None):
    """A full sweep of plain figures, less one point and with one figure replaced."""
    # Write the power-down figures where the configuration holds their rows, unless told
    if powerdown is None:
        powerdown = "standby_current" in sweeps.read_sweep_rows()
    names = {
        "openloop": [("dc_gain", "vdd/2", 85.0), ("ugf_near_rails", "0.3", 2.0), ("ugf_near_rails", "vdd-0.3", 4.0)],
        "loopgain": [("phase_margin", "vdd/2", 66.0)],
        "follower": [("follower_error", None, 0.5)],
        "step": [("settling", None, 0.6)],
        "supply": [("quiescent_current", None, 200.0)],
        "output_current": [("output_current_low", None, 0.8), ("output_current_high", None, 1.01)],
    }
    if powerdown:
        names["powerdown"] = [("standby_current", "vdd/2", 0.012), ("wake_time", "vdd/2", 6.5),
                              ("standby_current_typical", "vdd/2", 0.012), ("wake_excursion", "vdd/2", 20.0)]
    for bench, rows in names.items():
        lines = [HEADER.strip()]
        for temp in sweeps.TEMPERATURES:
            for vdd in sweeps.SUPPLIES:
                for row, vcm, value in rows:
                    if skip == (row, temp, vdd):
                        continue
                    if change and change[:3] == (row, temp, vdd):
                        value = change[3]
                    setting = "vset" if bench == "powerdown" else "vcm"
                    place = f"tt temp={float(temp)}" + (f" {setting}={vcm}" if vcm else "") + f" vdd={vdd}"
                    lines.append(f"{row},{place},{value},,schematic")
        folder = runs / bench / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_sweep_table_marks_misses_and_gaps(tmp_path):
    runs = tmp_path / "sweeps"
    write_sweep(runs, skip=("settling", 125, 1.62), change=("phase_margin", 110, 1.98, 54.0))
    figures, missing = sweeps.collect(runs)
    assert missing == [("Settling", 125, 1.62)]

    table = tmp_path / "table.rst"
    misses = sweeps.write_table(table, figures, missing, sweeps.read_sweep_rows(), runs)
    text = table.read_text()
    print(text.splitlines()[-12:])
    assert len(misses) == 1 and "110 C and 1.98 V" in misses[0]
    assert "**54.0 miss**" in text
    assert "**no figure**" in text
    assert "1 figure is missing" in text
    assert "``signoff/schematic.toml`` for output_current" in text


def test_sweep_runs_each_bench_from_the_configuration_of_its_rows(tmp_path):
    assert sweeps.command_line("output_current", tmp_path).startswith("signoff sim signoff/schematic.toml output_current ")
    assert sweeps.command_line("step", tmp_path).startswith("signoff sim signoff/driverail.toml step ")


def test_sweep_with_a_doubled_point_fails(tmp_path):
    runs = tmp_path / "sweeps"
    write_sweep(runs)
    path = runs / "step" / "spec" / "values.csv"
    path.write_text(path.read_text() + "settling,tt temp=-40.0 vdd=1.62,0.7,us,schematic\n")
    with pytest.raises(ResultError):
        sweeps.collect(runs)


def with_powerdown_rows(rows):
    # Add the power-down rows as the configuration gives them once the buffer has EN
    quiescent = rows["quiescent_current"]
    added = {
        "standby_current": dataclasses.replace(quiescent, name="standby_current", figure="powerdown.standby_ua",
                                               maximum=2, unit="uA"),
        "wake_time": dataclasses.replace(quiescent, name="wake_time", figure="powerdown.wake_us", maximum=10,
                                         unit="us"),
    }
    return {**rows, **{name: row for name, row in added.items() if name not in rows}}


def test_sweep_reads_powerdown_where_rows_hold_it(tmp_path):
    runs = tmp_path / "sweeps"
    write_sweep(runs, change=("wake_time", 125, 1.62, 10.5), powerdown=True)
    rows = with_powerdown_rows(sweeps.read_sweep_rows())
    print(f"swept benches: {sweeps.swept_benches(rows)}")
    assert sweeps.swept_benches(rows)[-1] == "powerdown"
    assert "--at vset=vdd/2" in sweeps.command_line("powerdown", runs)
    figures, missing = sweeps.collect(runs, rows)
    assert missing == []

    table = tmp_path / "table.rst"
    misses = sweeps.write_table(table, figures, missing, rows, runs)
    text = table.read_text()
    assert "- Standby current" in text and "- Wake-up time" in text
    assert "- 0.012" in text
    assert len(misses) == 1 and "Wake-up time at 125 C and 1.62 V" in misses[0]
    sweeps.write_plot(tmp_path / "sweeps.png", figures, rows)


def test_sweep_missing_powerdown_run_fails(tmp_path):
    runs = tmp_path / "sweeps"
    write_sweep(runs, powerdown=False)
    with pytest.raises(ResultError, match="powerdown"):
        sweeps.collect(runs, with_powerdown_rows(sweeps.read_sweep_rows()))
