# ==============================================================================
# cim_array16x8.py : eight abutted columns of the 16x8 array
# ==============================================================================

from dataclasses import dataclass, field

from .cim_tile import Placement
from .geometry import Box, FloorplanError, Outline

COLUMNS = 8

# nets that every column shares by abutment, and nets that each column keeps
SHARED = ("PULSE", "PRE_N", "SAMPLE", "SAMPLE_N", "VDD", "VSS")
OWN = ("DIN", "WE", "VOUT", "DOUT")


@dataclass
class ArrayPlan(Outline):
    box: Box
    placements: list = field(default_factory=list)
    labels: list = field(default_factory=list)


def _row_net(text):
    """Whether a column label names one of the row nets X_i or WWL_i."""
    name, _, index = text.rpartition("_")
    return name in ("X", "WWL") and index.isdigit()


def array(column):
    """cim_array16x8: eight columns at the column pitch, the shared nets labelled once and the own nets a column."""
    pitch = column.box.x1 - column.box.x0
    height = column.box.y1 - column.box.y0
    plan = ArrayPlan(Box(0, 0, COLUMNS * pitch, height))

    # columns
    for index in range(COLUMNS):
        plan.placements.append(Placement("cim_column", index * pitch - column.box.x0, -column.box.y0))

    # pins
    found = set()
    for layer, text, x, y in column.labels:
        x, y = x - column.box.x0, y - column.box.y0
        if text in SHARED or _row_net(text):
            plan.labels.append((layer, text, x, y))
        elif text in OWN:
            plan.labels += [(layer, f"{text}_{index}", x + index * pitch, y) for index in range(COLUMNS)]
        else:
            raise FloorplanError(f"the column's label {text} is neither a shared nor an own net of the array")
        found.add(text)
    missing = sorted({*SHARED, *OWN} - found)
    if missing:
        raise FloorplanError(f"the column labels no {', '.join(missing)}")
    return plan
