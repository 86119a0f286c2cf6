"""Input pair mismatch against area"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SEEDS = tuple(range(1, 101))
JOBS = 2
FINGER_WIDTH = 10.0
SIDE_CURRENT = 5e-6
P_DRAIN = 0.3
N_DRAIN_DROP = 0.3

# Pelgrom constants of the kit's mismatch cards, mV um per device
KIT_AVT = {"p": 10.89, "n": 5.456}

FAMILIES = {
    "p": {"device": "pfet_01v8_lvt", "instance": "XMP1", "length": 0.35, "areas": (10.0, 30.0, 60.0)},
    "n": {"device": "nfet_01v8_lvt", "instance": "XMN1", "length": 1.0, "areas": (10.0, 30.0)},
}

RESULT = re.compile(r"^(off_[pn]_\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Pair:
    kind: str
    device: str
    width: float
    length: float
    fingers: int
    current: float

    @property
    def area(self):
        return self.width * self.length

    @property
    def label(self):
        return f"{self.area:.4g}".replace(".", "p")

    @property
    def name(self):
        return f"{self.kind}_{self.label}"


def drawn_size(netlist_text, instance):
    """W, L and nf of one instance in a SPICE netlist."""
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].upper() != instance.upper():
            continue
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        try:
            return float(values["w"]), float(values["l"]), int(float(values.get("nf", 1)))
        except (KeyError, ValueError):
            raise ValueError(f"{instance} has no readable w, l and nf: {line.strip()}") from None
    raise ValueError(f"no instance {instance} in the netlist")


def build_pairs(netlist_text):
    """Pairs at each family's areas plus the drawn one, all at the drawn current density."""
    pairs = []
    for kind, family in FAMILIES.items():
        width, length, fingers = drawn_size(netlist_text, family["instance"])
        if not math.isclose(length, family["length"]):
            raise ValueError(f"{family['instance']} is drawn at L = {length:g}, not {family['length']:g}")
        density = SIDE_CURRENT / width

        # Keep fingers near the drawn finger width, so the same model bin is used
        sizes = [(area / length, max(1, round(area / length / FINGER_WIDTH))) for area in family["areas"]]
        if not any(math.isclose(size, width) for size, _ in sizes):
            sizes.append((width, fingers))
        for size, count in sorted(sizes):
            pairs.append(Pair(kind, family["device"], size, length, count, density * size))
    return pairs


def device_line(name, drain, gate, source, bulk, pair):
    diffusion = 0.29 * pair.width
    perimeter = 2 * (pair.width + 0.29 * pair.fingers)
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{pair.device} w={pair.width:.6g} "
            f"l={pair.length:g} nf={pair.fingers} ad={diffusion:.6g} as={diffusion:.6g} "
            f"pd={perimeter:.6g} ps={perimeter:.6g}")


def write_deck(path, header, netlist, seed, pairs):
    # The first seed option of a deck wins, so this one goes ahead of the header's
    lines = [
        f"* input pair mismatch, seed {seed}",
        f".option seed={seed}",
        f".include {header}",
        ".param MC_MM_SWITCH=1",
        f".include {netlist}",
        "",
        "VDD VDD 0 {vdd}",
        "VG GATE 0 {vdd/2}",
        f"VDP DP 0 {P_DRAIN:g}",
        f"VDN DN 0 {{vdd-{N_DRAIN_DROP:g}}}",
    ]

    # Place pairs on ideal tails, gates tied, drains held near the folding nodes
    measures = []
    for pair in pairs:
        tail = f"s_{pair.name}"
        halves = [f"{pair.name}_{half}" for half in ("a", "b")]
        if pair.kind == "p":
            lines.append(f"I{tail} VDD {tail} {2 * pair.current:.6g}")
        else:
            lines.append(f"I{tail} {tail} 0 {2 * pair.current:.6g}")
        for half in halves:
            drain, bulk = ("DP", "VDD") if pair.kind == "p" else ("DN", "0")
            lines.append(f"V{half} d_{half} {drain} 0")
            lines.append(device_line(half, f"d_{half}", "GATE", tail, bulk, pair))
        gm = [f"@m.x{half}.msky130_fd_pr__{pair.device}[gm]" for half in halves]

        # Refer the current split to the gate by the mean gm of the halves
        measures.append(f"let off_{pair.name} = 2000*(i(V{halves[0]}) - i(V{halves[1]}))/({gm[0]} + {gm[1]})")

    lines += ["", ".control", "set num_threads=1", "op", *measures]
    lines += [f"print off_{pair.name}" for pair in pairs]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def read_offsets(path, pairs):
    """Offsets in mV of one seed's log, one for every pair."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no result at {path}")
    offsets = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.lstrip().lower().startswith("error"):
            raise ValueError(f"{path}: line {number}: {line.strip()}")
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: line {number}: unparsed value {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: {name} is not finite")
        if name in offsets:
            raise ValueError(f"{path}: {name} printed twice")
        offsets[name] = value
    missing = [pair.name for pair in pairs if f"off_{pair.name}" not in offsets]
    if missing:
        raise ValueError(f"{path}: no offset for {', '.join(missing)}")
    return {pair.name: offsets[f"off_{pair.name}"] for pair in pairs}


def sigma(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError(f"{values.size} samples, too few for a sigma")
    return float(np.std(values, ddof=1))


def pelgrom(areas, sigmas):
    """Least-squares AVT of sigma = AVT/sqrt(WL) through the origin."""
    scale = 1 / np.sqrt(np.asarray(areas, dtype=float))
    sigmas = np.asarray(sigmas, dtype=float)
    if scale.size == 0 or scale.size != sigmas.size:
        raise ValueError("areas and sigmas differ in length")
    return float(np.dot(scale, sigmas) / np.dot(scale, scale))


def run_seed(folder, header, netlist, seed, pairs):
    deck = folder / f"seed_{seed}.spice"
    log = folder / f"seed_{seed}.log"
    if log.exists():
        log.unlink()
    write_deck(deck, header, netlist, seed, pairs)
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT, timeout=120)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode} on seed {seed}, see {log}")
    return read_offsets(log, pairs)


def measure(folder, header, netlist, pairs, seeds=SEEDS, jobs=JOBS):
    folder.mkdir(parents=True, exist_ok=True)

    # Match the deck benches' ngspice settings
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    started = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_seed, folder, header, netlist, seed, pairs): seed for seed in seeds}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                if len(results) % 20 == 0:
                    print(f"pair_mismatch: {len(results)} of {len(seeds)} seeds done", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    print(f"pair_mismatch: {len(seeds)} seeds in {time.monotonic() - started:.1f} s", flush=True)

    # Check that every seed drew its own mismatch
    draws = {tuple(results[seed][pair.name] for pair in pairs) for seed in seeds}
    if len(draws) < len(seeds):
        raise ValueError(f"{len(seeds)} seeds gave only {len(draws)} distinct draws")
    return {pair.name: [results[seed][pair.name] for seed in seeds] for pair in pairs}


def report(pairs, offsets):
    figures = {}
    for kind in FAMILIES:
        group = [pair for pair in pairs if pair.kind == kind]
        sigmas = []
        for pair in group:
            value = sigma(offsets[pair.name])

            # Identical draws on every seed mean mismatch never reached the devices
            if value == 0:
                raise ValueError(f"{pair.device} at {pair.area:g} um2: every seed gave the same offset")
            sigmas.append(value)
            figures[f"sigma_{kind}_{pair.label}um2_mv"] = value

        # Divide by sqrt(2), since a pair's sigma holds two devices
        per_device = pelgrom([pair.area for pair in group], sigmas) / math.sqrt(2)
        figures[f"avt_{kind}_mv_um"] = per_device
        print(f"pair_mismatch: {group[0].device} AVT {per_device:.3f} mV um a device, "
              f"kit card {KIT_AVT[kind]:g}", flush=True)
    return figures


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"pair_mismatch: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    try:
        pairs = build_pairs(netlist.read_text())
        sizes = ", ".join(f"{pair.kind} {pair.area:g}" for pair in pairs)
        print(f"pair_mismatch: {corner}, {len(SEEDS)} seeds, {JOBS} at a time, pairs of {sizes} um2", flush=True)
        offsets = measure(folder, header.resolve(), netlist.resolve(), pairs)
        figures = report(pairs, offsets)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"pair_mismatch: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
