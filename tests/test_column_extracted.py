# ==============================================================================
# test_column_extracted.py : the half-width row in the extracted column
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from copcolumnsizer import kit, sizes

PATCH = ROOT / "signoff" / "faults" / "half_width_pulldown.patch"
# RD's length in the committed sizes, which the fault keeps
RD_LENGTH = f"{sizes.load(ROOT / 'design' / 'sizes.toml')['RD'].l:g}u"


def read_stacks(text):
    """Width in um of each row's RD, keyed by row, from a flat extracted netlist (RD is gated by Q)."""
    widths = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 6 or words[5] != "sg13_lv_nmos" or f"l={RD_LENGTH}" not in words:
            continue
        gate = re.fullmatch(r"xrow_(\d+)_q(__\S*)?", words[2], re.I)
        if gate is None:
            raise AssertionError(f"an nmos of RD's length has the gate {words[2]}, not a row's Q: {line}")
        width = next(word for word in words if word.startswith("w="))
        widths.setdefault(int(gate[1]), []).append(float(width[2:].rstrip("u")))
    return widths


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The patched copy's extracted column."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the column cannot be extracted")
    copy = tmp_path_factory.mktemp("half_width") / "tree"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True, timeout=60)

    scratch = copy / "build" / "tmp"
    scratch.mkdir(parents=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.root() / "libs.tech" / "klayout"), TMPDIR=str(scratch))
    steps = [
        ["klayout", "-zz", "-rd", "sizes=design/sizes.toml", "-rd", "output=build/gds/cim_column.gds", "-r", "layout/cim_column.py"],
        [sys.executable, "-m", "copcolumnsizer", "netlist", "--cell", "cim_column", "--sizes", "design/sizes.toml",
         "--output", "build/netlist/cim_column.spice"],
        ["signoff", "extract", "signoff/cim.toml", "cim_column"],
    ]
    for step in steps:
        result = subprocess.run(step, cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, f"{' '.join(step)}\n{result.stdout}\n{result.stderr}"
    return (copy / "build" / "extracted" / "cim_column.spice").read_text()


def test_half_width_patch_narrows_rd_of_row_five_alone(patched):
    widths = read_stacks(patched)
    assert sorted(widths) == list(range(16))
    for row, found in widths.items():
        assert found == [pytest.approx(0.15 if row == 5 else 0.30)], row


def test_reader_refuses_a_long_device_off_a_row():
    line = f"X9 a xdriver_0_rwl_n VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l={RD_LENGTH} pre_layout=0"
    with pytest.raises(AssertionError, match="not a row's Q"):
        read_stacks(line)
    assert read_stacks(line.replace("xdriver_0_rwl_n", "xrow_12_q__a_124_1992t0")) == {12: [0.3]}
