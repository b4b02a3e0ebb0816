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

    unknown = sorted(set(table) - set(DEVICES))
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


def load(path, rules=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise SizesError(f"cannot read sizes file {path}: {problem.strerror}") from None
    return parse(text, rules)
