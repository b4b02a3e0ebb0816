# ==============================================================================
# run.py : zero products made both ways on the column schematic
# ==============================================================================
# Runs the column_inl deck on the schematic at tt, ss and ff, 27 C, and prints
# the INL of every code with its zero products as X = 0 and as X = 1 on weight 0.
# Run from the project root: build/venv/bin/python study/column_zero_products/run.py

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from copcolumnsizer import column_bench, kit, simulate, sizes, spec  # noqa: E402
from copcolumnsizer.circuits import column  # noqa: E402
from copcolumnsizer.column_bench import ROWS, Vector  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FOLDER = ROOT / "build" / "study" / "column_zero_products"


def run(corner):
    rules = kit.rules()
    sizes_path = ROOT / "design" / "sizes.toml"
    netlist = column.write(sizes.load(sizes_path, rules), sizes.load_column(sizes_path), rules, FOLDER / "cim_column.spice")
    point = spec.load(ROOT / spec.LIMITS).corner(corner, 27)
    text = simulate.deck(column_bench.inl_deck(sizes.load_column(sizes_path)), point)
    vout, _, _ = column_bench.read(simulate.run(text, FOLDER / corner, {"cells.spice": netlist}).log)
    reference = vout[Vector("x0", 0)]
    lsb = (reference - vout[Vector("x0", ROWS)]) / ROWS
    table = {}
    for kind in ("x0", "x1"):
        table[kind] = [((reference - vout[Vector(kind, code) if code < ROWS else Vector("x0", ROWS)]) - code * lsb) / lsb
                       for code in range(ROWS + 1)]
    return corner, lsb, table


with ThreadPoolExecutor(max_workers=simulate.workers(len(CORNERS))) as pool:
    results = list(pool.map(run, CORNERS))

print("| Code | " + " | ".join(f"{corner} X=0 | {corner} X=1" for corner, _, _ in results) + " |")
print("|---|" + "---|---|" * len(results))
for code in range(ROWS + 1):
    cells = [f"{table['x0'][code]:+.3f} | {table['x1'][code]:+.3f}" for _, _, table in results]
    print(f"| {code} | " + " | ".join(cells) + " |")
for corner, lsb, table in results:
    worst = {kind: max(abs(value) for value in values) for kind, values in table.items()}
    print(f"{corner}: LSB {1000 * lsb:.2f} mV, worst |INL| {worst['x0']:.3f} LSB (X=0) and {worst['x1']:.3f} LSB (X=1), "
          f"X all 1 on weights 0 {table['x1'][0]:+.3f} LSB, {table['x1'][0] / ROWS:.4f} LSB a row")
