# ==============================================================================
# kit.py : process kit location and rule values
# ==============================================================================

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


class KitError(ValueError):
    pass


def check_name(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; the only kit is {KIT}")
    return name


def root(name=KIT):
    check_name(name)
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({base})")
    return path


def rules(name=KIT):
    """Rule values in um, keyed as the kit's PCell library names them (Act_b, Gat_c, M1_b)."""
    path = root(name) / RULE_FILE
    try:
        values = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as problem:
        raise KitError(f"cannot read the kit's rule values from {path}: {problem}") from None
    return values


def rule(values, key):
    try:
        return float(values[key])
    except (KeyError, TypeError, ValueError):
        raise KitError(f"the kit gives no numeric rule {key}") from None
