# ==============================================================================
# test_column_rows.py : row spread post script and per-row sizes
# ==============================================================================

import pytest

from conftest import ROOT
from copcolumnsizer import column_bench, sizes
from copcolumnsizer.column_bench import ROWS

TOP = 1.2


def log(steps_mv, skip=None):
    lines = [f"column_rows vector x0 0 vout {TOP:.6f}"]
    lines += [f"column_rows vector one {row} vout {TOP - step / 1000:.9f}" for row, step in enumerate(steps_mv) if row != skip]
    return "\n".join(lines) + "\n"


def with_row(value, row=5, base=25.0):
    """Fifteen rows at base and one at value, in mV."""
    return [value if index == row else base for index in range(ROWS)]


def spread_of(steps_mv):
    return column_bench.spread(column_bench.row_steps(log(steps_mv)))


def test_equal_rows_give_zero():
    assert spread_of([25.0] * ROWS) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, meets", [(19.73, False), (19.74, True)])
def test_low_row_each_side_of_twenty_percent(low, meets):
    # one row at v among 15 at 25 mV departs by 15 (25 - v) / (15 x 25 + v) of the mean
    value = spread_of(with_row(low))
    mean = (15 * 25 + low) / 16
    assert value == pytest.approx(100 * (mean - low) / mean, rel=1e-6)
    assert (value <= 20) is meets


@pytest.mark.parametrize("high, meets", [(30.41, False), (30.40, True)])
def test_high_row_each_side_of_twenty_percent(high, meets):
    value = spread_of(with_row(high))
    assert (value <= 20) is meets


@pytest.mark.parametrize("steps", [with_row(15.56, row=5), with_row(15.56, row=5)[::-1], with_row(34.44, row=11)])
def test_largest_departure_in_either_order(steps):
    mean = sum(steps) / ROWS
    expected = 100 * max(abs(step - mean) for step in steps) / mean
    assert spread_of(steps) == pytest.approx(expected, rel=1e-6)
    assert spread_of(steps) > 30


def test_missing_row_fails():
    with pytest.raises(column_bench.InlError, match="one 7"):
        column_bench.row_steps(log([25.0] * ROWS, skip=7))


def test_garbled_line_fails():
    with pytest.raises(column_bench.InlError, match="cannot read"):
        column_bench.row_steps(log([25.0] * ROWS).replace("vector one 3 vout", "vector one 3 vuot"))
    with pytest.raises(column_bench.InlError, match="not a number"):
        column_bench.row_steps(log([25.0] * ROWS).replace("vout 1.175000000", "vout 1.17.5"))


def test_zero_mean_fails():
    with pytest.raises(column_bench.InlError, match="mean row step"):
        spread_of([0.0] * ROWS)
    with pytest.raises(column_bench.InlError, match="not 16"):
        column_bench.spread([0.025] * 15)


def test_missing_log_fails(tmp_path):
    with pytest.raises(column_bench.InlError, match="cannot read"):
        column_bench.rows_post(tmp_path)


# ------------------------------------------------------------------------------
# Per-row sizes
# ------------------------------------------------------------------------------

def test_row_override_reads(rules):
    devices = sizes.load(ROOT / "design" / "sizes.toml", rules)
    rows = sizes.parse_rows("[rows.5.RD]\nw = 0.15\nl = 0.69\n", devices)
    assert list(rows) == [5]
    assert rows[5]["RD"] == sizes.Size(0.15, 0.69) and rows[5]["RA"] == devices["RA"]


@pytest.mark.parametrize("text, words", [
    ("[rows.16.RD]\nw = 0.15\nl = 0.69\n", "not a row"),
    ("[rows.5.RX]\nw = 0.15\nl = 0.69\n", "unknown device RX"),
    ("[rows.5.RD]\nw = 0.15\n", "exactly w and l"),
    ("[rows.5.RD]\nw = -0.15\nl = 0.69\n", "positive"),
])
def test_bad_row_overrides_are_refused(text, words, rules):
    devices = sizes.load(ROOT / "design" / "sizes.toml", rules)
    with pytest.raises(sizes.SizesError, match=words):
        sizes.parse_rows(text, devices)


def test_half_width_row_gets_its_own_cell(rules, tmp_path):
    from copcolumnsizer.circuits import column
    from copcolumnsizer.measure import junction

    path = ROOT / "design" / "sizes.toml"
    devices = sizes.load(path, rules)
    rows = sizes.parse_rows(f"[rows.5.RD]\nw = 0.15\nl = {devices['RD'].l}\n", devices)
    text = column.write(devices, sizes.load_column(path), rules, tmp_path / "cim_column.spice", rows).read_text()
    models = {name: instance.model for name, instance in junction.instances(text, "cim_column").items() if name.startswith("xrow_")}
    assert models.pop("xrow_5") == "cim_bitcell_row5" and set(models.values()) == {"cim_bitcell"}
    assert junction.value(junction.instances(text, "cim_bitcell_row5")["xrd"].params["w"]) == pytest.approx(0.15e-6)


def test_the_fault_patch_puts_the_half_width_driver_in_row_5(tmp_path, rules):
    import shutil
    import subprocess

    from copcolumnsizer.circuits import column
    from copcolumnsizer.measure import junction

    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "sizes.toml", tmp_path / "design" / "sizes.toml")
    patch = (ROOT / "signoff" / "faults" / "half_width_pulldown.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=tmp_path, check=True)
    path = tmp_path / "design" / "sizes.toml"
    devices = sizes.load(path, rules)
    text = column.write(devices, sizes.load_column(path), rules, tmp_path / "cim_column.spice",
                        sizes.load_rows(path, devices)).read_text()
    rd = junction.instances(text, "cim_bitcell_row5")["xrd"].params
    assert junction.value(rd["w"]) == pytest.approx(0.15e-6)
    assert junction.value(rd["l"]) == pytest.approx(devices["RD"].l * 1e-6), "the fault keeps RD's length"
    assert junction.value(junction.instances(text, "cim_bitcell")["xrd"].params["w"]) == pytest.approx(0.30e-6)
