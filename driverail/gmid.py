"""gm/ID tables"""

import argparse
import csv
import functools
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gmid"
PLOT = ROOT / "doc" / "gmid.png"

WIDTH = 10.0
VDS = 0.9
STEP = 0.005
VGS_MAX = 1.8

DEVICES = [
    ("nfet_01v8_lvt", 0.35),
    ("nfet_01v8_lvt", 1.0),
    ("pfet_01v8_lvt", 0.35),
    ("pfet_01v8_lvt", 1.0),
    ("nfet_01v8", 1.0),
    ("nfet_01v8", 2.0),
    ("nfet_01v8", 4.0),
    ("pfet_01v8", 1.0),
    ("pfet_01v8", 2.0),
    ("pfet_01v8", 4.0),
]

PARAMETERS = ("id", "gm", "gds", "vdsat", "vth")
COLUMNS = ("vgs", "id", "id_w", "gm", "gds", "gm_id", "gm_gds", "vdsat", "vth")
RESULT = "sweep.txt"
VECTOR = re.compile(r"^@m\.(xd\d+)\.msky130_fd_pr__(\w+)\[(\w+)\]$")


@dataclass
class Table:
    device: str
    length: float
    width: float
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = os.environ.get("PDK", "sky130A")
    library = Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"no combined model library at {library}")
    return library


def kit_corners(library):
    names = re.findall(r"^\.lib\s+(\w+)", library.read_text(), re.MULTILINE | re.IGNORECASE)
    return set(names)


def table_folder(corner, temp):
    return BUILD / f"{corner}_{temp:g}"


def table_name(device, length):
    return f"{device}_L{length:g}.csv"


def is_pmos(device):
    return device.startswith("pfet")


def vector(index, device, parameter):
    return f"@m.xd{index}.msky130_fd_pr__{device}[{parameter}]"


def write_deck(path, library, corner, temp, devices, vds=VDS, step=STEP):
    # PMOS gate and drain are driven below ground, so one VGS sweep serves both types
    lines = [
        "gm/ID sweep of single devices",
        f".lib {library} {corner}",
        f".temp {temp:g}",
        "",
        "vg g 0 0",
        "egp gp 0 g 0 -1",
        f"vdn dn 0 {vds:g}",
        f"vdp dp 0 {-vds:g}",
        "",
    ]

    # Place devices, body tied to source
    for index, (device, length) in enumerate(devices):
        drain, gate = ("dp", "gp") if is_pmos(device) else ("dn", "g")
        diffusion = WIDTH * 0.29
        perimeter = 2 * (WIDTH + 0.29)
        lines.append(
            f"xd{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 "
            f"ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g}"
        )

    vectors = " ".join(
        vector(index, device, parameter)
        for index, (device, _) in enumerate(devices)
        for parameter in PARAMETERS
    )
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {vectors}",
        f"dc vg 0 {VGS_MAX:g} {step:g}",
        f"wrdata {RESULT} {vectors}",
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(lines))


def read_sweep(path, devices):
    """Parse a wrdata file into one Table a device, raising on anything unexpected."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep result at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: {max(len(rows) - 1, 0)} data rows, too few for a sweep")

    # Map header to instance and parameter
    header = rows[0]
    if header[0] != "v-sweep":
        raise ValueError(f"{path}: first column is {header[0]!r}, not the sweep")
    positions = {}
    for position, name in enumerate(header[1:], start=1):
        match = VECTOR.match(name)
        if not match:
            raise ValueError(f"{path}: unknown column {name!r}")
        positions[(match.group(1), match.group(2), match.group(3))] = position

    # Convert data, every field a finite number
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} fields against {len(header)} header columns")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed data row ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the sweep")
    vgs = data[:, 0]
    if np.any(np.diff(vgs) <= 0):
        raise ValueError(f"{path}: sweep column is not increasing")

    tables = {}
    for index, (device, length) in enumerate(devices):
        values = {}
        for parameter in PARAMETERS:
            key = (f"xd{index}", device, parameter)
            if key not in positions:
                raise ValueError(f"{path}: no {parameter} column for {device} L = {length:g}")
            values[parameter] = np.abs(data[:, positions[key]])
        tables[(device, length)] = derive(device, length, WIDTH, vgs, values)
    return tables


def derive(device, length, width, vgs, values):
    current = values["id"]
    if not np.all(current > 0):
        raise ValueError(f"{device} L = {length:g}: drain current is zero somewhere in the sweep")
    columns = {
        "vgs": vgs,
        "id": current,
        "id_w": current / width,
        "gm": values["gm"],
        "gds": values["gds"],
        "gm_id": values["gm"] / current,
        "gm_gds": values["gm"] / np.maximum(values["gds"], 1e-30),
        "vdsat": values["vdsat"],
        "vth": values["vth"],
    }
    return Table(device, length, width, columns)


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(table[name] for name in COLUMNS)):
            writer.writerow(f"{value:.6e}" for value in row)


def read_table(path, device, length):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table at {path}, run python3 -m driverail.gmid first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(row)} fields against {len(COLUMNS)} columns")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from None
    if len(data) < 3:
        raise ValueError(f"{path}: {len(data)} rows, too few for a table")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the table")
    columns = {name: data[:, position] for position, name in enumerate(COLUMNS)}
    return Table(device, length, WIDTH, columns)


def build(corner="tt", temp=27.0, devices=DEVICES, folder=None, vds=VDS, step=STEP):
    library = kit_library()
    if corner not in kit_corners(library):
        raise ValueError(f"corner {corner!r} is not a section of {library}")
    folder = Path(folder) if folder else table_folder(corner, temp)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.spice"
    result = folder / RESULT
    log = folder / "sweep.log"
    if result.exists():
        result.unlink()

    # Run one deck for every device
    write_deck(deck, library, corner, temp, devices, vds, step)
    print(f"gmid: {corner} {temp:g} C, {len(devices)} devices, VDS {vds:g} V, deck {deck}", flush=True)
    started = time.monotonic()
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT, timeout=600)
    print(f"gmid: ngspice finished in {time.monotonic() - started:.1f} s", flush=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}, see {log}")

    # Parse and write one table a device
    tables = read_sweep(result, devices)
    for (device, length), table in tables.items():
        path = folder / table_name(device, length)
        write_table(path, table)
        print(f"gmid: wrote {path.name}, gm/ID {table['gm_id'].min():.1f} to {table['gm_id'].max():.1f} /V",
              flush=True)
    load.cache_clear()
    return tables


@functools.lru_cache(maxsize=None)
def load(device, length, corner="tt", temp=27.0, folder=None):
    folder = Path(folder) if folder else table_folder(corner, temp)
    return read_table(folder / table_name(device, length), device, length)


def monotonic_branch(table):
    """Indices of the run that ends at the top of the sweep and over which gm/ID falls with VGS.

    The run stops at the subthreshold hump of pfet_01v8, below which one gm/ID
    maps to more than one VGS.
    """
    gm_id = table["gm_id"]
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return np.arange(start, len(gm_id))


def operating_point(table, gm_id=None, id_w=None):
    """Interpolate one point of a table by gm/ID or by ID/W (A/um)."""
    if (gm_id is None) == (id_w is None):
        raise ValueError("give exactly one of gm_id and id_w")
    branch = monotonic_branch(table)
    if len(branch) < 2:
        raise ValueError(f"{table.device} L = {table.length:g}: no falling gm/ID branch")
    if gm_id is not None:
        axis = table["gm_id"][branch][::-1]
        picked = branch[::-1]
        target = gm_id
    else:
        axis = np.log(table["id_w"][branch])
        picked = branch
        target = math.log(id_w)
    if not axis[0] <= target <= axis[-1]:
        wanted = f"gm/ID {gm_id:g}" if gm_id is not None else f"ID/W {id_w:g} A/um"
        raise ValueError(f"{table.device} L = {table.length:g}: {wanted} is outside the table")

    point = {name: float(np.interp(target, axis, table[name][picked]))
             for name in ("vgs", "gm_id", "gm_gds", "vdsat", "vth")}
    point["id_w"] = float(np.exp(np.interp(target, axis, np.log(table["id_w"][picked]))))
    return point


def lookup(device, length, gm_id=None, id_w=None, corner="tt", temp=27.0, folder=None):
    """Operating point of a built table, by gm/ID or by ID/W (A/um)."""
    return operating_point(load(device, length, corner, temp, folder), gm_id=gm_id, id_w=id_w)


def plot(tables, corner, temp, vds=VDS, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for (device, length), table in tables.items():
        style = "-" if "lvt" in device else "--"
        axes.semilogx(table["id_w"] * 1e6, table["gm_id"], style, linewidth=1.2,
                      label=f"{device} L = {length:g} um")
    axes.set_xlim(1e-4, 1e2)
    axes.set_ylim(0, 35)
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"SKY130 gm/ID at {corner}, {temp:g} C, VDS = {vds:g} V", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"gmid: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def summary(tables):
    print("gmid: device            L (um)  VGS at gm/ID 10, 15, 20 (V)   ID/W at gm/ID 10, 15, 20 (uA/um)  gm/gds at 15")
    for (device, length), table in tables.items():
        points = []
        for target in (10, 15, 20):
            try:
                points.append(operating_point(table, gm_id=target))
            except ValueError:
                points.append(None)
        voltages = " ".join(f"{point['vgs']:7.3f}" if point else f"{'-':>7s}" for point in points)
        densities = " ".join(f"{point['id_w'] * 1e6:7.3f}" if point else f"{'-':>7s}" for point in points)
        gain = f"{points[1]['gm_gds']:6.0f}" if points[1] else f"{'-':>6s}"
        print(f"gmid: {device:15s} {length:6.2f}  {voltages}         {densities}        {gain}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverail.gmid", description="Build gm/ID tables of the kit's devices.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vds", type=float, default=VDS)
    parser.add_argument("--plot", action="store_true", help=f"also write {PLOT.relative_to(ROOT)}")
    arguments = parser.parse_args(argv)

    try:
        tables = build(arguments.corner, arguments.temp, vds=arguments.vds)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    summary(tables)
    if arguments.plot:
        plot(tables, arguments.corner, arguments.temp, arguments.vds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
