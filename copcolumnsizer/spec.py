# ==============================================================================
# spec.py : corners and rows of the locked limits file
# ==============================================================================

import math
import tomllib
from pathlib import Path

from . import kit
from .simulate import Corner

LIMITS = "signoff/cim.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(ValueError):
    pass


def _corner(entry):
    if not isinstance(entry, dict):
        raise SpecError(f"a [[corner]] entry is not a table: {entry!r}")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise SpecError(f"corner {entry.get('name', '?')} lacks {', '.join(missing)}")
    if entry["process"] not in PROCESSES:
        raise SpecError(f"corner {entry['name']} has unknown process {entry['process']!r}")
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"corner {entry['name']}: {key} must be a number, not {value!r}")
    return Corner(str(entry["name"]), entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typ"), entry.get("cap", "typ"))


class Limits:
    """The corners and rows of a limits file, with the kit that it names."""

    def __init__(self, table):
        kit.check_name(table.get("kit", ""))
        self.corners = [_corner(entry) for entry in table.get("corner", [])]
        if not self.corners:
            raise SpecError("the limits file names no corner")
        names = [corner.name for corner in self.corners]
        if len(set(names)) != len(names):
            raise SpecError(f"corner names repeat: {names}")
        self.rows = table.get("spec", [])
        for row in self.rows:
            if not isinstance(row, dict) or "name" not in row or "figure" not in row:
                raise SpecError(f"a [[spec]] row lacks a name or a figure: {row!r}")
            if not any(key in row for key in ("min", "max")) and not row.get("stretch") and "statistic" not in row:
                raise SpecError(f"row {row['name']} has no bound")
        self.goals = table.get("goal", [])

    def corner(self, name, temp=None):
        for corner in self.corners:
            if corner.name == name:
                return corner if temp is None else Corner(corner.name, corner.process, corner.vdd, float(temp),
                                                          corner.res, corner.cap)
        raise SpecError(f"no corner {name!r} in the limits file; it has {', '.join(c.name for c in self.corners)}")

    def row(self, name):
        for row in self.rows:
            if row["name"] == name:
                return row
        raise SpecError(f"no row {name!r} in the limits file")

    def goal(self, figure):
        for goal in self.goals:
            if isinstance(goal, dict) and goal.get("figure") == figure:
                return goal
        raise SpecError(f"no goal {figure!r} in the limits file")

    def temperatures(self, row):
        """The temperatures that a row adds to each corner, or the corners' own."""
        temps = row.get("at", {}).get("temp")
        if temps is None:
            return sorted({corner.temp for corner in self.corners})
        return [float(temp) for temp in (temps if isinstance(temps, list) else [temps])]

    def points(self, row_name):
        """Every (corner, temperature) pair at which a row must hold."""
        row = self.row(row_name)
        names = row.get("corners", [corner.name for corner in self.corners])
        return [self.corner(name, temp) for name in names for temp in self.temperatures(row)]


def load(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as problem:
        raise SpecError(f"cannot read limits file {path}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise SpecError(f"limits file {path} is not valid TOML: {problem}") from None
    return Limits(table)
