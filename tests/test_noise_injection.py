# ==============================================================================
# test_noise_injection.py : latch gates behind the series noise sources
# ==============================================================================

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from copcolumnsizer import kit, sizes
from copcolumnsizer.circuits import bitcell
from copcolumnsizer.measure import noise_injection


def devices(text):
    """Instance name to its four nets, for every MOS line of a flat netlist."""
    found = {}
    for line in noise_injection._joined(text):
        device = noise_injection._device(line)
        if device:
            found[device[0]] = device[1]
    return found


def sources(text):
    return sorted(line.split()[:3] for line in text.split("\n") if line.lower().startswith("vnoise"))


# ------------------------------------------------------------------------------
# Netlists in extraction and schematic form
# ------------------------------------------------------------------------------

def test_rc_pieces_are_traced_to_their_nets():
    before = (CASES / "noise_flat_rc.spice").read_text()
    after = noise_injection.inject(before)
    moved, kept = devices(after), devices(before)

    # the inverter that drives Q (X2, X6) listens to noise_q, the one that drives QB (X0, X3) to noise_qb
    assert [moved[name][1] for name in ("X0", "X2", "X3", "X6")] == ["noise_qb", "noise_q", "noise_qb", "noise_q"]
    for name in ("X1", "X4", "X5", "X7"):
        assert moved[name] == kept[name]
    for name in ("X0", "X2", "X3", "X6"):
        assert [moved[name][index] for index in (0, 2, 3)] == [kept[name][index] for index in (0, 2, 3)]

    # each source hangs from the first piece of the inverter's input, inside the subcircuit
    assert sources(after) == [["vnoise_q", "noise_q", "qb__2"], ["vnoise_qb", "noise_qb", "q__1"]]
    assert after.index("vnoise_q ") < after.lower().index(".ends")
    assert "R0 q q__1 12.5" in after


def test_schematic_with_continuation_lines(rules):
    text = bitcell.netlist(sizes.load(ROOT / "design" / "sizes.toml", rules), {"RA": None, "RD": None})
    after = devices(noise_injection.inject(text))
    assert after["xpu_q"][1] == after["xpd_q"][1] == "noise_q"
    assert after["xpu_qb"][1] == after["xpd_qb"][1] == "noise_qb"
    assert after["xrd"][1] == "q"


def test_netlist_that_signoff_extracts(tmp_path):
    # signoff extract writes build/extracted from the views that make built
    for view in ("build/gds/cim_bitcell.gds", "build/netlist/cim_bitcell.spice"):
        assert (ROOT / view).is_file(), f"{view} is missing; run make views first"
    assert shutil.which("signoff"), "the signoff command is not installed"
    done = subprocess.run(["signoff", "extract", "signoff/cim.toml", "cim_bitcell"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr

    target = noise_injection.write(ROOT / "build" / "extracted" / "cim_bitcell.spice", tmp_path / "noisy.spice")
    text = target.read_text()
    gates = sorted(nets[1] for nets in devices(text).values() if nets[1].startswith("noise"))
    assert gates == ["noise_q", "noise_q", "noise_qb", "noise_qb"]
    assert [source[0] for source in sources(text)] == ["vnoise_q", "vnoise_qb"]


# ------------------------------------------------------------------------------
# Netlists that the edit must refuse
# ------------------------------------------------------------------------------

def test_no_latch_device_fails():
    with pytest.raises(noise_injection.InjectionError, match="0 latch devices"):
        noise_injection.inject((CASES / "noise_no_latch.spice").read_text())


def test_five_latch_devices_fail():
    with pytest.raises(noise_injection.InjectionError, match="5 latch devices"):
        noise_injection.inject((CASES / "noise_five_latch.spice").read_text())


def test_garbled_netlist_fails():
    with pytest.raises(noise_injection.InjectionError, match="0 times"):
        noise_injection.inject((CASES / "noise_garbled.spice").read_text())


def test_subcircuit_without_end_fails():
    text = (CASES / "noise_flat_rc.spice").read_text().replace(".ends cim_bitcell", "")
    with pytest.raises(noise_injection.InjectionError, match="no .ends"):
        noise_injection.inject(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(noise_injection.InjectionError, match="cannot read"):
        noise_injection.write(tmp_path / "absent.spice", tmp_path / "noisy.spice")


# ------------------------------------------------------------------------------
# Row 0 of the extracted column
# ------------------------------------------------------------------------------

def test_flat_column_row_zero_alone_is_injected():
    before = (CASES / "noise_flat_column.spice").read_text()
    after = noise_injection.inject(before, "cim_column", ("xrow_0_q", "xrow_0_qb"))
    moved, kept = devices(after), devices(before)

    # row 0's inverter that drives Q (X169, X251) listens to noise_xrow_0_q, the one that drives QB to noise_xrow_0_qb
    assert [moved[name][1] for name in ("X115", "X169", "X228", "X251")] == [
        "noise_xrow_0_qb", "noise_xrow_0_q", "noise_xrow_0_qb", "noise_xrow_0_q"]
    for name in ("X0", "X1", "X2", "X3", "X35", "X50", "X111"):
        assert moved[name] == kept[name]
    assert sources(after) == [["vnoise_q", "noise_xrow_0_q", "xrow_0_qb"], ["vnoise_qb", "noise_xrow_0_qb", "xrow_0_q"]]


def test_flat_column_without_the_row_fails():
    text = (CASES / "noise_flat_column.spice").read_text()
    with pytest.raises(noise_injection.InjectionError, match="0 latch devices"):
        noise_injection.inject(text, "cim_column", ("xrow_2_q", "xrow_2_qb"))
    with pytest.raises(noise_injection.InjectionError, match="not four"):
        noise_injection.inject(text.replace("X251 ", "* X251 "), "cim_column", ("xrow_0_q", "xrow_0_qb"))


def test_column_latch_follows_the_netlist(rules, tmp_path):
    from copcolumnsizer import benches
    from copcolumnsizer.circuits import column

    schematic = column.write(sizes.load(ROOT / "design" / "sizes.toml", rules), sizes.load_column(ROOT / "design" / "sizes.toml"),
                             rules, tmp_path / "cim_column.spice").read_text()
    assert benches.column_latch(schematic) is benches.COLUMN
    flat = benches.column_latch((CASES / "noise_flat_column.spice").read_text())
    assert flat is benches.FLAT_COLUMN
    assert flat.node("xq.xrow_0", "qb") == "xq.xrow_0_qb" and flat.source_path("xone.xrow_0") == "xone"
    assert benches.COLUMN.node("xq.xrow_0", "qb") == "xq.xrow_0.qb"
    assert benches.COLUMN.source_path("xone.xrow_0") == "xone.xrow_0"


def test_column_snm_without_its_netlist_fails(tmp_path):
    from copcolumnsizer import benches

    context = benches.Context(tmp_path, tmp_path / "header.spice", tmp_path / "absent.spice", 1.2)
    with pytest.raises(benches.BenchError, match="cannot read netlist"):
        benches.column_snm(context)
