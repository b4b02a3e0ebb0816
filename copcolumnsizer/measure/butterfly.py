# ==============================================================================
# butterfly.py : largest square in each eye of a butterfly plot
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("v(xq.qb)", "v(xqb.q)")
GAP_V = 1e-5


class ButterflyError(ValueError):
    pass


@dataclass(frozen=True)
class Eyes:
    """Side of the largest square in each eye, in V: zero holds Q low, one holds Q high."""
    zero: float
    one: float

    @property
    def snm(self):
        return min(self.zero, self.one)


def read(path, columns=COLUMNS):
    """The sweep and the two responses of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as problem:
        raise ButterflyError(f"cannot read butterfly data {path}: {problem.strerror}") from None
    if not lines:
        raise ButterflyError(f"butterfly data {path} is empty")
    names = [name.lower() for name in lines[0]]
    if len(names) != 3 or names[1:] != [name.lower() for name in columns]:
        raise ButterflyError(f"butterfly data {path} has columns {lines[0]}, not a sweep and {', '.join(columns)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ButterflyError(f"{path}, line {number}: not a number in {' '.join(words)!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise ButterflyError(f"{path}, line {number}: expected three finite numbers, got {' '.join(words)!r}")
        rows.append(row)
    if len(rows) < 3:
        raise ButterflyError(f"butterfly data {path} has {len(rows)} points, too few for a curve")
    sweep, q_forced, qb_forced = np.array(rows).T
    return sweep, q_forced, qb_forced


def _rotated(x, y, name):
    """The curve in axes turned by 45 degrees, sorted along the new x axis."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    steps = np.diff(u)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ButterflyError(f"the {name} transfer curve is not monotonic, so its eye has no single diagonal")
    order = np.argsort(u)
    return u[order], v[order]


def eyes(sweep, qb_response, q_response):
    """Both squares from QB against forced Q and Q against forced QB, over one sweep.

    After turning the plot by 45 degrees, the diagonal of a square in an eye is vertical, so the largest square's
    side is the largest vertical distance between the two curves within that eye, divided by sqrt(2). Curve A
    lies above curve B in the eye at Q low and below it in the eye at Q high.
    """
    sweep, qb_response, q_response = (np.asarray(values, dtype=float) for values in (sweep, qb_response, q_response))
    if not (len(sweep) == len(qb_response) == len(q_response)) or len(sweep) < 3:
        raise ButterflyError("the butterfly curves need one sweep and two responses of equal length")

    # curve A: QB = f(Q); curve B: Q = g(QB)
    u_a, v_a = _rotated(sweep, qb_response, "QB(Q)")
    u_b, v_b = _rotated(q_response, sweep, "Q(QB)")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if low >= high:
        raise ButterflyError("the two transfer curves do not overlap")
    grid = np.unique(np.concatenate([u_a, u_b, [low, high]]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    return Eyes(*(_largest(gap, sign) / math.sqrt(2) for sign in (1, -1)))


def _largest(gap, sign):
    """Largest gap of one sign within a lobe that the curves close on both sides.

    A lobe that runs into the end of the sweep is the open wedge of a curve pair with one crossing, never an
    eye. Gaps within GAP_V of zero count as crossings, since the curves meet at the stable points to within
    the solver's tolerance, just inside the ends of the sweep.
    """
    signs = np.where(gap * sign > GAP_V, 1, np.where(gap * sign < -GAP_V, -1, 0))
    best, start = 0.0, None
    for index, value in enumerate(signs):
        if value == 1 and start is None:
            start = index
        if value != 1 and start is not None:
            if start > 0:
                best = max(best, float((gap[start:index] * sign).max()))
            start = None
    return best


def measure(path, columns=COLUMNS):
    return eyes(*read(path, columns))
