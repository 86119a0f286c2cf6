"""Sign-off rows and their values"""

import csv
import math
import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class ResultError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool
    samples: int
    statistic: str
    config: str

    @property
    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"min {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"max {self.maximum:g}")
        return ", ".join(parts)

    def misses(self, value):
        if self.minimum is not None and value < self.minimum:
            return True
        return self.maximum is not None and value > self.maximum


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    settings: dict = field(hash=False)
    value: float = math.nan
    unit: str = ""
    netlist: str = ""
    where: str = ""
    note: str = ""

    def setting(self, name):
        return self.settings.get(name)


def read_config(path, root=Path(".")):
    """Every table of a configuration, its includes first."""
    path = Path(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultError(f"{path}: {error}") from error

    # Follow includes
    merged = {}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(include, root).items():
            merged.setdefault(key, [] if isinstance(value, list) else value)
            if isinstance(value, list):
                merged[key] = merged[key] + value
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def read_rows(path, root=Path(".")):
    """The rows of a configuration by name, in the order written."""
    config = read_config(path, root)
    corners = tuple(corner["name"] for corner in config.get("corner", []))
    rows = {}
    for spec in config.get("spec", []):
        if "figure" not in spec or "name" not in spec:
            raise ResultError(f"{path}: a row without a name or figure: {spec}")
        rows[spec["name"]] = Row(
            name=spec["name"],
            about=spec.get("about", ""),
            figure=spec["figure"],
            unit=spec.get("unit", ""),
            minimum=spec.get("min"),
            maximum=spec.get("max"),
            corners=tuple(spec.get("corners", corners)),
            stretch=bool(spec.get("stretch", False)),
            samples=int(spec.get("samples", 0)),
            statistic=spec.get("statistic", ""),
            config=str(path),
        )
    if not rows:
        raise ResultError(f"{path}: no rows")
    return rows


def parse_where(where):
    """Corner, settings and note of a values.csv place.

    Places read 'tt temp=-40.0 vcm=0.3', 'tt sample 3' or 'tt vcm=0.3, sigma of 40 samples'.
    """
    place, _, note = where.partition(",")
    words = place.split()
    if not words or "=" in words[0]:
        raise ResultError(f"no corner in '{where}'")
    settings = {}
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise ResultError(f"no sample number in '{where}'")
            settings["sample"] = number
            continue
        name, equals, setting = word.partition("=")
        if not equals or not name or not setting:
            raise ResultError(f"unreadable setting '{word}' in '{where}'")
        settings[name] = setting
    return words[0], settings, note.strip()


def read_values(path):
    """The figures of a run's spec/values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultError(f"{path}: {error}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ResultError(f"{path}:{number}: {len(fields)} fields")
        row, where, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError as error:
            raise ResultError(f"{path}:{number}: value '{text_value}' is not a number") from error
        if not math.isfinite(value):
            raise ResultError(f"{path}:{number}: value {text_value}")
        corner, settings, note = parse_where(where)
        values.append(Value(row, corner, settings, value, unit, netlist, where, note))
    return values


def temperature(value):
    text = value.setting("temp")
    return None if text is None else float(text)


def supply(value):
    text = value.setting("vdd")
    return None if text is None else float(text)


def commit_state(paths=("ip", "bench", "layout", "signoff/*.toml")):
    """Short commit of the work tree, and whether the circuit differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *paths], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultError(f"git: {error}") from error
    return commit, bool(changes)


def run_commit(folder, paths=("ip", "bench", "layout", "signoff/*.toml")):
    """Short commit of the work tree that holds a run folder, and whether its circuit differed from it."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise ResultError(f"no finished run in {folder}")
    try:
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        committed = subprocess.run(["git", "-C", str(folder), "log", "-1", "--format=%ct"], capture_output=True,
                                   text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--", *[
            f":(top){path}" for path in paths]], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultError(f"{folder} is in no git work tree, so its commit is unknown: {error}") from error

    # Refuse a run older than the commit, since the tree has moved on and its commit is not the run's
    if int(committed) > values.stat().st_mtime:
        raise ResultError(f"{folder} is older than commit {commit} of its work tree, so the commit it ran is unknown")
    return commit, bool(changes)


def run_command(folder, config):
    """The signoff command that made a run folder, from the folder's name as signoff gives it."""
    name = Path(folder).resolve().name
    stem = Path(config).stem
    if name == stem:
        return f"signoff run {config}"
    prefix = f"{stem}.sim."
    if name.startswith(prefix):
        return f"signoff sim {config} {name[len(prefix):]}"
    raise ResultError(f"{folder}: not a folder that signoff names after {config}")


def shown_path(path):
    """A folder as a document may name it: relative to the work tree, or by its own name outside it."""
    path = Path(path).resolve()
    here = Path.cwd().resolve()
    if path.is_relative_to(here):
        return os.path.relpath(path, here)
    return path.name
