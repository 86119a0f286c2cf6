"""Datasheet plots and key-parameter table"""

import argparse
import json
import sys
from pathlib import Path

import gdstk
import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from driverail.measure import MeasureError, phase_margin, read_ac, read_table, step_slew, unity_gain_frequency
from driverail.results import ResultError, read_rows, read_values, run_command, run_commit, shown_path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CONFIGS = {
    "driverail": "signoff/driverail.toml",
    "schematic": "signoff/schematic.toml",
    "core": "signoff/core.toml",
    "bias": "signoff/bias.toml",
    "output": "signoff/output.toml",
    "top": "signoff/top.toml",
}
TAGS = {"driverail": "extracted", "schematic": "schematic", "core": "block extracted", "bias": "block extracted",
        "output": "block extracted", "top": "extracted"}
BLOCKS = ("bias", "core", "output")
MODEL_ROWS = ("model_phase_margin", "model_ugf", "model_standby_current_typical", "model_standby_current")
COMPARISON_ROWS = ("model_agreement", "model_step_settling", "model_ugf_low", "model_ugf_high", "model_dc_gain",
                   "model_follower_low", "model_follower_high", "model_wake_time")

POWERDOWN_ROWS = ("standby_current", "standby_ibias", "output_leakage", "wake_time", "shutdown_time")
SETPOINTS = ("0.15", "vdd/2", "vdd-0.15")

# Common modes of the extra runs at tt (VDD = 1.8 V)
RAIL_VCM = ("0.3", "vdd-0.3")
OPENLOOP_VCM = tuple(f"{round(0.15 * step, 2):g}" for step in range(1, 12))

DPI = 72


# Runs and their folders

def run_folder(run, bench, corner, **settings):
    """A run's folder, named as signoff names it (tt_vcm_vdd_2 for tt at vcm=vdd/2)."""
    words = [corner] + [f"{name}_{value}" for name, value in sorted(settings.items())]
    folder = Path(run) / "spec" / bench / "_".join(words).replace("/", "_")
    if not folder.is_dir():
        raise ResultError(f"no run folder {folder}")
    return folder


def figures(values, row, **settings):
    """Values of one row by corner, at the settings given."""
    found = {}
    for value in values:
        if value.row != row:
            continue
        if any(value.setting(name) != setting for name, setting in settings.items()):
            continue
        found.setdefault(value.corner, []).append(value.value)
    return found


def run_corners(values, row):
    """The locked corners at which a run holds a row, in their usual order."""
    found = {value.corner for value in values if value.row == row}
    corners = [corner for corner in CORNERS if corner in found]
    if not corners:
        raise ResultError(f"the run holds no figure of {row}")
    return corners


def one_figure(values, row, corner, **settings):
    found = figures(values, row, **settings).get(corner, [])
    if len(found) != 1:
        where = " ".join([corner] + [f"{name}={setting}" for name, setting in settings.items()])
        raise ResultError(f"{len(found)} values of {row} at {where}")
    return found[0]


# Plots

def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


def plot_loop_gain(run, rails_run, out):
    curves = [("0.3 V", run_folder(rails_run, "loopgain", "tt", vcm="0.3")),
              ("VDD/2", run_folder(run, "loopgain", "tt", vcm="vdd/2")),
              ("VDD - 0.3 V", run_folder(rails_run, "loopgain", "tt", vcm="vdd-0.3"))]
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for (label, folder), color in zip(curves, ("tab:blue", "tab:green", "tab:orange")):
        frequency, (loop,) = read_ac(folder / "loopgain.txt")
        crossing = unity_gain_frequency(frequency, loop)
        margin = phase_margin(frequency, loop)
        print(f"loop gain at {label}: {crossing / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
        phase = np.degrees(np.unwrap(np.angle(loop)))
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color,
                           label=f"common mode {label}")
        phase_axis.semilogx(frequency, phase, color=color,
                            label=f"{label}: {margin:.1f} deg at {crossing / 1e6:.2f} MHz")
        phase_axis.plot([crossing, crossing], [-180, margin - 180], color=color, linewidth=2)
        gain_axis.plot([crossing], [0], "o", color=color, markersize=4)

    limit = read_rows(CONFIGS["driverail"])["phase_margin"].minimum
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    phase_axis.axhline(limit - 180, color="black", linestyle="--", linewidth=0.8,
                       label=f"phase margin limit, {limit:g} deg")
    gain_axis.axhline(0, color="black", linewidth=0.8)
    gain_axis.set_ylim(-60, 100)
    phase_axis.set_ylim(-270, 10)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.set_title("Follower loop gain at tt, 1.8 V, 27 C, rated load, whole IP extracted", fontsize=10)
    gain_axis.legend(fontsize=8)
    phase_axis.legend(fontsize=8, title="Phase margin", title_fontsize=8, loc="lower left")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    save(fig, out / "loop_gain.png")


def plot_openloop(openloop_run, out):
    values = read_values(Path(openloop_run) / "spec" / "values.csv")
    levels = [float(vcm) for vcm in OPENLOOP_VCM]
    gains = [one_figure(values, "dc_gain", "tt", vcm=vcm) for vcm in OPENLOOP_VCM]
    crossings = [one_figure(values, "ugf_near_rails", "tt", vcm=vcm) for vcm in OPENLOOP_VCM]
    rows = read_rows(CONFIGS["driverail"])

    fig, (gain_axis, ugf_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    gain_axis.plot(levels, gains, "o-")
    gain_axis.plot([0.9], [rows["dc_gain"].minimum], "v", color="black",
                   label=f"limit at mid-supply, {rows['dc_gain'].minimum:g} dB")
    ugf_axis.plot(levels, crossings, "o-")
    ugf_axis.plot([0.3, 1.5], [rows["ugf_near_rails"].minimum] * 2, "v", color="black",
                  label=f"limit at 0.3 V and VDD - 0.3 V, {rows['ugf_near_rails'].minimum:g} MHz")
    gain_axis.set_ylabel("DC gain (dB)")
    ugf_axis.set_ylabel("Unity-gain frequency (MHz)")
    ugf_axis.set_xlabel("Common mode (V)")
    ugf_axis.set_ylim(bottom=0)
    gain_axis.set_title("Open-loop gain at tt, 1.8 V, 27 C, rated load, whole IP extracted", fontsize=10)
    for axis in (gain_axis, ugf_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(fig, out / "openloop_common_mode.png")
    for vcm, gain, crossing in zip(OPENLOOP_VCM, gains, crossings):
        print(f"open loop at {vcm} V: {gain:.1f} dB, {crossing:.2f} MHz")


def plot_output_current(run, values, out):
    fig, axis = plt.subplots(figsize=(7, 4))
    for corner in run_corners(values, "output_current_low"):
        table = read_table(run_folder(run, "output_current", corner) / "output_current.txt", 2)
        if len(table) != 16:
            raise ResultError(f"output_current.txt at {corner} has {len(table)} points, expected 16")
        low = one_figure(values, "output_current_low", corner)
        high = one_figure(values, "output_current_high", corner)
        axis.plot(table[:, 0], 1e6 * table[:, 1], "o-", markersize=3,
                  label=f"{corner}: {low:.2f} to {high:.2f} of mid-supply")
    axis.set_xlabel("Common mode (V)")
    axis.set_ylabel("Output quiescent current (uA)")
    axis.set_ylim(bottom=0)
    axis.set_title("Output device current against common mode, every block as its schematic", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    save(fig, out / "output_current.png")


def plot_step(run, values, out):
    fig, (wave_axis, error_axis) = plt.subplots(2, 1, figsize=(7, 6))
    for corner in run_corners(values, "settling"):
        table = read_table(run_folder(run, "step", corner) / "step.txt", 3)
        time, source, output = table[:, 0], table[:, 1], table[:, 2]
        settle = one_figure(values, "settling", corner)
        final = np.interp(11.9e-6, time, output)
        if corner == "tt":
            wave_axis.plot(1e6 * time, source, color="black", linestyle=":", linewidth=0.8,
                           label="source before 2 kOhm")
        wave_axis.plot(1e6 * time, output, label=f"{corner}: settles in {settle:.2f} us")
        error_axis.plot(1e6 * time, 1e3 * (output - final), label=corner)

    limit = read_rows(CONFIGS["driverail"])["settling"].maximum
    for band in (-1, 1):
        error_axis.axhline(band, color="black", linestyle="--", linewidth=0.8)
    error_axis.axvline(2 + limit, color="red", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} us")
    error_axis.set_xlim(1.9, 6)
    error_axis.set_ylim(-5, 5)
    wave_axis.set_ylabel("OUT (V)")
    wave_axis.set_xlabel("Time (us)")
    error_axis.set_ylabel("OUT - final (mV)")
    error_axis.set_xlabel("Time (us), rising step at 2 us")
    wave_axis.set_title("Follower step 0.4 V to 1.4 V and back, rated load, whole IP extracted", fontsize=10)
    wave_axis.legend(fontsize=7)
    error_axis.legend(fontsize=7, ncol=2)
    for axis in (wave_axis, error_axis):
        axis.grid(alpha=0.3)
    save(fig, out / "step_response.png")


def plot_wake(run, out):
    fig, (out_axis, current_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    labels = {"0.15": "0.15 V", "vdd/2": "VDD/2", "vdd-0.15": "VDD - 0.15 V"}
    for setpoint, color in zip(SETPOINTS, ("tab:blue", "tab:green", "tab:orange")):
        table = read_table(run_folder(run, "powerdown", "tt", vset=setpoint) / "powerdown.txt", 4)
        time, enable, output, current = (table[:, k] for k in range(4))
        if setpoint == "vdd/2":
            out_axis.plot(1e6 * time, enable, color="black", linestyle=":", linewidth=0.8, label="EN")
        out_axis.plot(1e6 * time, output, color=color, label=f"OUT, setpoint {labels[setpoint]}")
        current_axis.semilogy(1e6 * time, np.maximum(1e6 * np.abs(current), 1e-4), color=color,
                              label=labels[setpoint])
    out_axis.set_ylabel("Voltage (V)")
    current_axis.set_ylabel("Current from VDD (uA)")
    current_axis.set_xlabel("Time (us)")
    out_axis.set_title("Supply ramp with EN low, wake, shutdown and wake again, tt, rated load", fontsize=10)
    out_axis.legend(fontsize=7)
    current_axis.legend(fontsize=7)
    for axis in (out_axis, current_axis):
        axis.grid(alpha=0.3, which="both")
    save(fig, out / "wake_up.png")


# Area

def area_lines(runs):
    """Each drawn cell's area as its configuration's lvs printed it, and its outline from the GDS."""
    lines = [
        "| Cell | Area (um2) | Outline (um) | Source |",
        "|---|---|---|---|",
    ]
    total = 0.0
    for block in BLOCKS + ("top",):
        cell = "driverail" if block == "top" else f"driverail_{block}"
        report = Path(runs[block]) / "report.json"
        try:
            figures = json.loads(report.read_text())["figures"]
            area = float(figures[f"{cell}.area_um2"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ResultError(f"{report}: no {cell}.area_um2 ({error})") from error
        gds = Path(f"build/gds/{cell}.gds")
        try:
            tops = gdstk.read_gds(str(gds)).top_level()
        except (OSError, RuntimeError) as error:
            raise ResultError(f"{gds}: {error}") from error
        if len(tops) != 1:
            raise ResultError(f"{gds}: {len(tops)} top cells")
        (left, bottom), (right, top) = tops[0].bounding_box()
        if block == "top":
            lines.append(f"| three blocks | {total:.0f} | | sum of the rows above |")
        total += area
        lines.append(f"| {cell} | {area:.0f} | {right - left:.2f} x {top - bottom:.2f} | "
                     f"`{run_command(runs[block], CONFIGS[block])}` |")
    return lines


# Key-parameter table

def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def table_lines(rows, values, tag_of):
    lines = []
    for row in rows.values():
        found = [value.value for value in values if value.row == row.name]
        typical = [value.value for value in values if value.row == row.name and value.corner == "tt"]
        limit = row.limit_text + (" (stretch)" if row.stretch else "")
        tag = tag_of(row)
        if not found:
            lines.append(f"| {row.name} | {row.about} | | | | {limit} | {row.unit} | {tag} | no figure |")
            continue

        # Typical is the worst tt figure where a row has several
        if typical:
            worst = min(typical) if row.minimum is not None else max(typical)
            typical_text = number(worst)
        else:
            typical_text = "not run at tt"
        missed = [value for value in found if row.misses(value)]
        verdict = "met"
        if missed:
            verdict = f"**missed** ({len(missed)} of {len(found)})"
        if row.stretch:
            verdict = f"stretch, {verdict}"
        low, high = number(min(found)), number(max(found))
        if missed and row.minimum is not None:
            low = f"**{low}**"
        if missed and row.maximum is not None:
            high = f"**{high}**"
        lines.append(f"| {row.name} | {row.about} | {low} | {typical_text} | {high} | {limit} | "
                     f"{row.unit} | {tag} | {verdict} |")
    return lines


def worst_over(values, row, corner, sense):
    found = figures(values, row).get(corner, [])
    if not found:
        raise ResultError(f"no value of {row} at {corner}")
    return max(found) if sense == "max" else min(found)


def corner_lines(run, values, rows):
    """Figures that a user checks first, one line a corner."""
    columns = [("Slew rate, rising (V/us)", None), ("Slew rate, falling (V/us)", None),
               ("Short to VSS, sourced (mA)", "short_circuit_source"),
               ("Short to VDD, sunk (mA)", "short_circuit_sink")]
    powerdown = all(name in rows for name in POWERDOWN_ROWS)
    if powerdown:
        columns += [("Standby current (uA)", "standby_current"), ("IBIAS in standby (nA)", "standby_ibias"),
                    ("Output leakage (uA)", "output_leakage"), ("Wake-up time, worst setpoint (us)", "wake_time"),
                    ("Shutdown time at VDD/2 (us)", "shutdown_time")]
    lines = ["| Corner | " + " | ".join(title for title, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for corner in run_corners(values, "settling"):
        table = read_table(run_folder(run, "step", corner) / "step.txt", 3)
        rise, fall = step_slew(table[:, 0], table[:, 1], table[:, 2])
        cells = [f"{rise / 1e6:.2f}", f"{fall / 1e6:.2f}"]
        cells += [number(worst_over(values, row, corner, "max")) for _, row in columns[2:]]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def origin_text(runs):
    """The runs named by command and commit."""
    origins = {}
    for name, run in runs.items():
        commit, changed = run_commit(run)
        circuit = f"commit {commit}" + (" with uncommitted changes to the circuit" if changed else "")
        origins.setdefault(circuit, []).append(f"`{run_command(run, CONFIGS[name])}`")
    parts = [f"{', '.join(commands)} on {circuit}" for circuit, commands in origins.items()]
    return "; ".join(parts)


def extra_origin(extra):
    circuits = set()
    for folder in ("loopgain_rails", "openloop_common_mode"):
        commit, changed = run_commit(Path(extra) / folder)
        circuits.add(f"commit {commit}" + (" with uncommitted changes to the circuit" if changed else ""))
    return " and ".join(sorted(circuits))


def write_table(path, runs, extra):
    lines = [
        f"Generated by driverail/datasheet.py (`make datasheet`) from the runs of {origin_text(runs)}.",
        "",
        "| Row | Parameter | Min | Typ (tt) | Max | Limit | Unit | Netlist | Verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, run in runs.items():
        rows = read_rows(CONFIGS[name])
        values = read_values(Path(run) / "spec" / "values.csv")
        unknown = sorted({value.row for value in values} - set(rows))
        if unknown:
            raise ResultError(f"{run}: rows {', '.join(unknown)} are not in {CONFIGS[name]}")

        def tag_of(row, name=name):
            if row.name in MODEL_ROWS:
                return "model"
            if row.name in COMPARISON_ROWS:
                return "model against extracted"
            return TAGS[name]

        lines += table_lines(rows, values, tag_of)

    run = runs["driverail"]
    values = read_values(Path(run) / "spec" / "values.csv")
    lines += ["", "## By corner", "", f"From the same run of `{run_command(run, CONFIGS['driverail'])}`. "
              "The slew rates are measured on the step testbench's waveform by driverail/measure.py, between "
              "20 % and 80 % of each edge, and the worst of each power-down row is given.", ""]
    lines += corner_lines(run, values, read_rows(CONFIGS["driverail"]))
    lines += ["", "## Area", ""] + area_lines(runs) + [
        "",
        "## Notes",
        "",
        "Min and Max are taken over every corner, common mode and sample that the run holds, and Typ "
        "is the worst figure at tt. Netlist extracted means the top cell driverail, the three blocks "
        "and the wires between them, extracted from its layout by Magic as one netlist (wire capacitance, "
        "no wire resistance). Block extracted means that block alone extracted, in its own configuration. "
        "Schematic means every block as its schematic, and model the Verilog-A model. Model against "
        "extracted rows compare the model with the extracted netlist at the same corner, in the model bench.",
        "",
        f"The plots were made from the same runs and from these, at tt, on {extra_origin(extra)}:",
        "",
    ]
    lines += [f"    {command}" for command in extra_commands(Path(shown_path(extra)))]
    lines.append("")
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


def extra_commands(extra):
    return [
        f"signoff sim signoff/driverail.toml loopgain --corner tt --samples 0 --at vcm={','.join(RAIL_VCM)} "
        f"-j 2 --out {extra}/loopgain_rails",
        f"signoff sim signoff/driverail.toml openloop --corner tt --samples 0 --at vcm={','.join(OPENLOOP_VCM)} "
        f"-j 2 --out {extra}/openloop_common_mode",
    ]


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots and key-parameter table.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/driverail"))
    parser.add_argument("--schematic-run", type=Path, default=Path("build/signoff/schematic"))
    parser.add_argument("--core-run", type=Path, default=Path("build/signoff/core"))
    parser.add_argument("--bias-run", type=Path, default=Path("build/signoff/bias"))
    parser.add_argument("--output-run", type=Path, default=Path("build/signoff/output"))
    parser.add_argument("--top-run", type=Path, default=Path("build/signoff/top"))
    parser.add_argument("--extra", type=Path, default=Path("build/datasheet"),
                        help="folder of the extra runs at tt")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--commands", action="store_true", help="print the extra runs' commands and stop")
    parser.add_argument("--area", action="store_true", help="print the area table and stop")
    args = parser.parse_args()
    runs = {"driverail": args.run, "schematic": args.schematic_run, "core": args.core_run,
            "bias": args.bias_run, "output": args.output_run, "top": args.top_run}

    # Print the area alone
    if args.area:
        try:
            print("\n".join(area_lines(runs)))
        except ResultError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        return 0

    # Print the extra runs for make datasheet
    if args.commands:
        print("\n".join(extra_commands(args.extra)))
        return 0

    try:
        values = read_values(args.run / "spec" / "values.csv")
        write_table(args.out / "datasheet_table.md", runs, args.extra)
        plot_loop_gain(args.run, args.extra / "loopgain_rails", args.out)
        plot_openloop(args.extra / "openloop_common_mode", args.out)
        plot_output_current(args.schematic_run, read_values(args.schematic_run / "spec" / "values.csv"), args.out)
        plot_step(args.run, values, args.out)
        if all(name in read_rows(CONFIGS["driverail"]) for name in POWERDOWN_ROWS):
            plot_wake(args.run, args.out)
    except (ResultError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
