# ==============================================================================
# make_butterfly_cases.py : writes the butterfly_*.txt test cases
# ==============================================================================
# The cases are ideal inverter curves in the wrdata form of the butterfly bench
# (wr_singlescale, wr_vecnames), on the bench's 1 mV grid at 1.2 V.

from pathlib import Path

import numpy as np

SUPPLY = 1.2
HERE = Path(__file__).resolve().parent


def linear(x, low):
    """Output at the supply up to low, then a straight fall to 0 at SUPPLY - low."""
    return np.clip(SUPPLY * (SUPPLY - low - x) / (SUPPLY - 2 * low), 0, SUPPLY)


def step(x, threshold):
    return np.where(x <= threshold + 1e-12, SUPPLY, 0.0)


def smooth(x, middle, gain):
    return SUPPLY / 2 * (1 - np.tanh(gain * (x - middle) / SUPPLY))


def write(name, sweep, qb_of_q, q_of_qb):
    lines = [" v-sweep         v(xq.qb)        v(xqb.q)"]
    lines += [f" {a:.8e}  {b:.8e}  {c:.8e}" for a, b, c in zip(sweep, qb_of_q, q_of_qb)]
    (HERE / name).write_text("\n".join(lines) + "\n")


sweep = np.arange(0, 1201) / 1000

# symmetric inverters flat to 400 mV and to 199 mV: each square's side equals that knee
write("butterfly_linear_400.txt", sweep, linear(sweep, 0.400), linear(sweep, 0.400))
write("butterfly_linear_199.txt", sweep, linear(sweep, 0.199), linear(sweep, 0.199))
write("butterfly_linear_201.txt", sweep, linear(sweep, 0.201), linear(sweep, 0.201))

# steps at 500 mV (QB of Q) and 400 mV (Q of QB): squares of 500 mV at Q low and 400 mV at Q high
write("butterfly_steps_500_400.txt", sweep, step(sweep, 0.500), step(sweep, 0.400))

# gain below 1: one crossing, two open wedges and no eye
write("butterfly_low_gain.txt", sweep, smooth(sweep, 0.6, 1.6), smooth(sweep, 0.6, 1.6))

# one inverter's threshold moved far down: the eye at Q high closes
write("butterfly_one_eye.txt", sweep, smooth(sweep, 0.6, 8), smooth(sweep, 0.08, 8))
