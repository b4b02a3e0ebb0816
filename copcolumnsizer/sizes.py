# ==============================================================================
# sizes.py : bitcell device sizes from design/sizes.toml
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

DEVICES = ("PU", "PD", "PG", "RD", "RA")
GRID_NM = 5


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float


def _number(device, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{device}.{key} must be a number in um, not {value!r}")
    if value <= 0:
        raise SizesError(f"{device}.{key} must be positive, not {value}")
    if round(value * 1000) % GRID_NM or abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise SizesError(f"{device}.{key} = {value} um is off the {GRID_NM} nm grid")
    return float(value)


def parse(text, rules=None):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise SizesError(f"sizes file is not valid TOML: {problem}") from None

    unknown = sorted(set(table) - set(DEVICES) - {COLUMN, ROWS})
    if unknown:
        raise SizesError(f"unknown device {', '.join(unknown)}; expected {', '.join(DEVICES)}")
    sizes = {}
    for device in DEVICES:
        entry = table.get(device)
        if not isinstance(entry, dict):
            raise SizesError(f"device {device} is missing from the sizes file")
        extra = sorted(set(entry) - {"w", "l"})
        if extra or "w" not in entry or "l" not in entry:
            raise SizesError(f"device {device} needs exactly w and l in um")
        sizes[device] = Size(_number(device, "w", entry["w"]), _number(device, "l", entry["l"]))

    if rules is not None:
        check_rules(sizes, rules)
    return sizes


def check_rules(sizes, rules):
    width = kit.rule(rules, "Act_a")
    length = kit.rule(rules, "Gat_a")
    for device, size in sizes.items():
        if size.w < width - 1e-9:
            raise SizesError(f"{device} width {size.w} um is below the kit's minimum {width} um")
        if size.l < length - 1e-9:
            raise SizesError(f"{device} length {size.l} um is below the kit's minimum {length} um")

        # The kit's MOS PCells draw no contacts on a finger under 0.3 um off the 10 nm grid
        if size.w < 0.3 and round(size.w * 1000) % 10:
            raise SizesError(f"{device} width {size.w} um is under 0.3 um and not a multiple of 10 nm")


# ------------------------------------------------------------------------------
# Column periphery
# ------------------------------------------------------------------------------

COLUMN = "column"

# key, least value; widths and lengths in um, C_S in fF, the pulse in ps. The column floorplan turns each
# capacitance into a plate (architecture section 1.5); rbl_cs_ff = 0 leaves RBL without a plate.
COLUMN_KEYS = {
    "t_pulse_ps": 1.0,
    "cs_ff": 1.0,
    "rbl_cs_ff": 0.0,
    "switch_n_w": 0.15, "switch_p_w": 0.15, "switch_l": 0.13, "switch_fingers": 1,
    "driver_nand_n_w": 0.15, "driver_nand_p_w": 0.15, "driver_inv_n_w": 0.15, "driver_inv_p_w": 0.15, "driver_l": 0.13,
    "precharge_w": 0.15, "precharge_l": 0.13,
    "write_n_w": 0.15, "write_p_w": 0.15,
    "sense_n_w": 0.15, "sense_p_w": 0.15,
}


def parse_column(text):
    """The [column] table: the periphery's device sizes, both C_S capacitances and the pulse width."""
    try:
        table = tomllib.loads(text).get(COLUMN)
    except tomllib.TOMLDecodeError as problem:
        raise SizesError(f"sizes file is not valid TOML: {problem}") from None
    if not isinstance(table, dict):
        raise SizesError("the sizes file has no [column] table")
    missing = sorted(set(COLUMN_KEYS) - set(table))
    unknown = sorted(set(table) - set(COLUMN_KEYS))
    if missing or unknown:
        raise SizesError(f"[column] lacks {', '.join(missing) or 'nothing'} and has unknown {', '.join(unknown) or 'nothing'}")
    column = {}
    for key, least in COLUMN_KEYS.items():
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizesError(f"column.{key} must be a number, not {value!r}")
        if value < least - 1e-12 or (least > 0 and value <= 0):
            raise SizesError(f"column.{key} = {value} is below its least value {least}")
        column[key] = value
    if int(column["switch_fingers"]) != column["switch_fingers"]:
        raise SizesError("column.switch_fingers must be a whole number")
    return column


ROWS = "rows"


def parse_rows(text, devices, rows=16):
    """Per-row device sizes, [rows.N.DEVICE] tables, as a map of row to the sizes of that row's cell."""
    try:
        table = tomllib.loads(text).get(ROWS, {})
    except tomllib.TOMLDecodeError as problem:
        raise SizesError(f"sizes file is not valid TOML: {problem}") from None
    if not isinstance(table, dict):
        raise SizesError("[rows] must hold tables [rows.N.DEVICE]")
    result = {}
    for key, entries in table.items():
        if not key.isdigit() or not 0 <= int(key) < rows:
            raise SizesError(f"row {key!r} is not a row of the column (0 to {rows - 1})")
        if not isinstance(entries, dict) or not entries:
            raise SizesError(f"row {key} names no device")
        cell = dict(devices)
        for device, entry in entries.items():
            if device not in DEVICES:
                raise SizesError(f"row {key}: unknown device {device}")
            if not isinstance(entry, dict) or sorted(entry) != ["l", "w"]:
                raise SizesError(f"row {key}: device {device} needs exactly w and l in um")
            cell[device] = Size(_number(f"rows.{key}.{device}", "w", entry["w"]), _number(f"rows.{key}.{device}", "l", entry["l"]))
        result[int(key)] = cell
    return result


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as problem:
        raise SizesError(f"cannot read sizes file {path}: {problem.strerror}") from None


def load_rows(path, devices):
    return parse_rows(_read(path), devices)


def load_column(path):
    return parse_column(_read(path))


def column_text(path):
    """The [column] table of a sizes file as written, or nothing when it has none."""
    try:
        text = Path(path).read_text()
    except OSError:
        return ""
    # the column's table and any per-row tables after it
    start = text.find(f"[{COLUMN}]")
    return text[start:].rstrip("\n") + "\n" if start >= 0 else ""


def load(path, rules=None):
    return parse(_read(path), rules)
