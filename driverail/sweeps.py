"""Temperature sweep table and plot"""

import argparse
import datetime
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from driverail.results import ResultError, commit_state, read_rows, read_values, supply, temperature

CONFIG = "signoff/driverail.toml"
SCHEMATIC_CONFIG = "signoff/schematic.toml"
TEMPERATURES = tuple(range(-40, 126, 15))
SUPPLIES = (1.62, 1.98)


@dataclass(frozen=True)
class Column:
    row: str
    setting: tuple | None
    title: str
    unit: str
    digits: int | None

    def text(self, value):
        # Give three significant figures where a column spans decades
        if self.digits is None:
            return f"{value:.3g}"
        return f"{value:.{self.digits}f}"


COLUMNS = (
    Column("dc_gain", ("vcm", "vdd/2"), "DC gain", "dB", 1),
    Column("ugf_near_rails", ("vcm", "0.3"), "UGF at 0.3 V", "MHz", 2),
    Column("ugf_near_rails", ("vcm", "vdd-0.3"), "UGF at VDD - 0.3 V", "MHz", 2),
    Column("phase_margin", ("vcm", "vdd/2"), "Phase margin", "deg", 1),
    Column("follower_error", None, "Follower error", "mV", 2),
    Column("settling", None, "Settling", "us", 2),
    Column("quiescent_current", None, "Quiescent current", "uA", 1),
    Column("output_current_low", None, "Output current ratio min", "", 3),
    Column("output_current_high", None, "Output current ratio max", "", 3),
    Column("standby_current", ("vset", "vdd/2"), "Standby current", "uA", None),
    Column("wake_time", ("vset", "vdd/2"), "Wake-up time", "us", 2),
    Column("wake_excursion", ("vset", "vdd/2"), "Wake-up excursion", "mV", 1),
)

# Settings that a bench's sweep holds fixed
FIXED = {"powerdown": "--at vset=vdd/2 "}


def read_sweep_rows():
    """Rows of the buffer's configuration, and the schematic configuration's output-current rows."""
    rows = read_rows(CONFIG)
    schematic = read_rows(SCHEMATIC_CONFIG)
    for column in COLUMNS:
        if column.row not in rows and column.row in schematic:
            rows[column.row] = schematic[column.row]
    return rows


def swept(rows):
    """Indices of the columns whose rows the configuration holds."""
    return [index for index, column in enumerate(COLUMNS) if column.row in rows]


def swept_benches(rows):
    """The testbenches that those columns read, in the order of the columns."""
    benches = []
    for index in swept(rows):
        bench = rows[COLUMNS[index].row].figure.split(".")[0]
        if bench not in benches:
            benches.append(bench)
    return benches


def bench_config(bench, rows):
    """The configuration whose rows read the bench."""
    for row in rows.values():
        if row.figure.split(".")[0] == bench:
            return row.config
    return CONFIG


def command_line(bench, out, rows=None):
    temps = ",".join(str(temp) for temp in TEMPERATURES)
    supplies = ",".join(f"{vdd:g}" for vdd in SUPPLIES)
    config = bench_config(bench, read_sweep_rows() if rows is None else rows)
    return (f"signoff sim {config} {bench} --corner tt --samples 0 {FIXED.get(bench, '')}--at temp={temps} "
            f"--at vdd={supplies} -j 2 --out {out}/{bench}")


def collect(runs, rows=None):
    """Figures by column, temperature and supply, and the runs that gave none."""
    rows = read_sweep_rows() if rows is None else rows
    indices = swept(rows)
    figures = {}
    for bench in swept_benches(rows):
        path = runs / bench / "spec" / "values.csv"
        print(f"reading {path}")
        for value in read_values(path):
            if value.corner != "tt":
                raise ResultError(f"{path}: corner {value.corner} in a tt sweep")
            temp, vdd = temperature(value), supply(value)
            if temp is None or vdd is None:
                raise ResultError(f"{path}: '{value.where}' has no temperature or supply")
            for index in indices:
                column = COLUMNS[index]
                if column.row != value.row:
                    continue
                if column.setting is not None and value.setting(column.setting[0]) != column.setting[1]:
                    continue
                key = (index, round(temp), round(vdd, 3))
                if key in figures:
                    raise ResultError(f"{path}: two figures for {column.title} at {value.where}")
                figures[key] = value.value

    missing = [(COLUMNS[index].title, temp, vdd)
               for index in indices for temp in TEMPERATURES for vdd in SUPPLIES
               if (index, temp, round(vdd, 3)) not in figures]
    return figures, missing


def plural(count, one, many):
    return f"{count} {one if count == 1 else many}"


def cell(figures, rows, index, temp, vdd):
    column = COLUMNS[index]
    value = figures.get((index, temp, round(vdd, 3)))
    if value is None:
        return "**no figure**", False
    text = column.text(value)
    if rows[column.row].misses(value):
        return f"**{text} miss**", True
    return text, False


def write_table(path, figures, missing, rows, out):
    commit, changed = commit_state()
    day = min(datetime.date.fromtimestamp((out / bench / "spec" / "values.csv").stat().st_mtime)
              for bench in swept_benches(rows))
    circuit = f"the circuit of commit {commit}" + (" with uncommitted changes" if changed else "")
    benches = swept_benches(rows)
    fixed = "".join(f", with ``{FIXED[bench].strip()}`` added for {bench}" for bench in benches if bench in FIXED)
    elsewhere = [bench for bench in benches if bench_config(bench, rows) != CONFIG]
    configs = "".join(f"``{bench_config(bench, rows)}`` for {bench}, " for bench in elsewhere)
    configs += f"``{CONFIG}`` for the rest" if elsewhere else f"``{CONFIG}``"
    lines = [
        "Temperature sweeps",
        "==================",
        "",
        ".. Generated by driverail/sweeps.py from the runs of make sweeps. Do not edit.",
        "",
        "The buffer is run at the typical process from -40 C to 125 C in steps of",
        "15 C, at each end of the supply range, with the rated load. The whole IP",
        "is simulated extracted from the top cell's layout as one netlist, except",
        "for the output current ratios, which probe the output devices and run on",
        "the schematics. Every figure is compared with the limit of its sign-off",
        "row, and a figure that misses it is marked as a miss.",
        "",
        "Note that the specification sets the supply current row",
        "(quiescent_current) at the typical corner only, at 1.8 V and 27 C. The",
        "swept figures are held to the same 330 uA here for reference.",
        "",
        "Running",
        "-------",
        "",
        "The table and ``doc/temperature_sweeps.png`` were written by",
        f"``driverail/sweeps.py`` from one run of ``make sweeps`` on {day.isoformat()},",
        f"on {circuit}. That target runs, for each testbench in turn::",
        "",
        f"    {command_line('BENCH', out, rows).replace(CONFIG, 'CONFIG')}",
        "",
        f"with BENCH one of {', '.join(benches)}{fixed}, and CONFIG {configs}, and then",
        f"``python3 -m driverail.sweeps {out}``. The runs are outside CI. Each",
        f"testbench's printout is in ``{out}/BENCH.log`` and its decks and",
        f"ngspice logs in ``{out}/BENCH/spec/``. The mismatch rows are left out",
        "(``--samples 0``).",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 2",
        "",
        "   * - Temperature",
        "     - VDD",
    ]
    lines += [f"     - {COLUMNS[index].title}" for index in swept(rows)]
    lines += ["   * - C", "     - V"]
    for column in (COLUMNS[index] for index in swept(rows)):
        unit = f" {column.unit}" if column.unit else ""
        lines.append(f"     - {rows[column.row].limit_text}{unit}")

    misses = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            lines += [f"   * - {temp}", f"     - {vdd:.2f}"]
            for index in swept(rows):
                column = COLUMNS[index]
                text, missed = cell(figures, rows, index, temp, vdd)
                lines.append(f"     - {text}")
                if missed:
                    misses.append(f"{column.title} at {temp} C and {vdd:.2f} V, "
                                  f"{text.strip('*').removesuffix(' miss')} {column.unit} "
                                  f"against {rows[column.row].limit_text} (row {column.row})")

    lines += [""]
    if misses:
        lines += [f"{plural(len(misses), 'figure misses', 'figures miss')} the limit:", ""]
        lines += [f"* {miss}" for miss in misses]
    else:
        lines.append("Every figure meets its limit.")
    if missing:
        lines += ["", f"{plural(len(missing), 'figure is', 'figures are')} missing, because the runs gave no value:", ""]
        lines += [f"* {title} at {temp} C and {vdd:.2f} V" for title, temp, vdd in missing]
    lines += [
        "",
        "The output current ratios are the least and largest output quiescent",
        "current over common mode from 0.15 V to VDD - 0.15 V, as a share of the",
        "same run's value at mid-supply. The UGF columns are the open-loop",
        "unity-gain frequency at those common modes, and the DC gain and phase",
        "margin are at mid-supply. Standby current is the current from VDD with",
        "EN low, and the wake-up time runs from EN's rising edge until OUT stays",
        "within 1 mV of the setpoint, both with the setpoint at VDD/2.",
        "",
    ]
    path.write_text("\n".join(lines))
    print(f"wrote {path}")
    return misses


def write_plot(path, figures, rows):
    indices = swept(rows)
    across = 3 if len(indices) <= 9 else 4
    fig, axes = plt.subplots(3, across, figsize=(3 + 2.7 * across, 7.5), sharex=True)
    colors = {1.62: "tab:blue", 1.98: "tab:orange"}
    for axis, index in zip(axes.flat, indices):
        column = COLUMNS[index]
        row = rows[column.row]
        for vdd in SUPPLIES:
            points = [(temp, figures[(index, temp, round(vdd, 3))]) for temp in TEMPERATURES
                      if (index, temp, round(vdd, 3)) in figures]
            if not points:
                continue
            temps, values = zip(*points)
            axis.plot(temps, values, "o-", markersize=3, color=colors[vdd], label=f"{vdd:.2f} V")
            missed = [(temp, value) for temp, value in points if row.misses(value)]
            if missed:
                axis.plot(*zip(*missed), "x", color="red", markersize=8, label="miss")
        for limit in (row.minimum, row.maximum):
            if limit is not None:
                axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        if column.digits is None:
            axis.set_yscale("log")
        unit = f" ({column.unit})" if column.unit else ""
        axis.set_title(f"{column.title}{unit}", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    for axis in axes.flat[len(indices):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("Temperature (C)", fontsize=8)
    axes.flat[0].legend(fontsize=7)
    fig.suptitle("driverail at tt, whole IP extracted, dashed lines at the limits", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description="Table and plot of the temperature sweeps.")
    parser.add_argument("runs", type=Path, nargs="?", default=Path("build/sweeps"))
    parser.add_argument("--table", type=Path, default=Path("doc/temperature_sweeps.rst"))
    parser.add_argument("--plot", type=Path, default=Path("doc/temperature_sweeps.png"))
    parser.add_argument("--command", metavar="BENCH", help="print the sweep's command for BENCH and stop")
    parser.add_argument("--benches", action="store_true", help="print the swept benches and stop")
    args = parser.parse_args()

    # Print one bench's command for make sweeps
    try:
        rows = read_sweep_rows()
    except ResultError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    # Print the swept benches, or one bench's command, for make sweeps
    if args.benches:
        print(" ".join(swept_benches(rows)))
        return 0
    if args.command:
        if args.command not in swept_benches(rows):
            print(f"sweeps: {args.command} is not swept", file=sys.stderr)
            return 1
        print(command_line(args.command, args.runs, rows))
        return 0

    try:
        figures, missing = collect(args.runs, rows)
        misses = write_table(args.table, figures, missing, rows, args.runs)
    except ResultError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    write_plot(args.plot, figures, rows)

    print(f"{len(misses)} figures miss their limit, {len(missing)} are missing")
    if missing:
        print("sweeps: runs gave no value, see the logs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
