# ==============================================================================
# test_schematic_sim.py : schematic netlist in ngspice with the kit models
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from copcolumnsizer import kit, simulate, sizes
from copcolumnsizer.circuits import bitcell

DECK = """cim_bitcell hold and read current, schematic at tt 27 C
.lib cornerMOSlv.lib mos_tt
.include cim_bitcell.spice
vdd vdd 0 1.2
vwwl wwl 0 0
vrwl rwl 0 1.2
vwbl wbl 0 1.2
vwblb wblb 0 1.2
vrbl rbl 0 1.2
xdut wwl wbl wblb rwl rbl vdd 0 cim_bitcell
.nodeset v(xdut.q)={q} v(xdut.qb)={qb}
.control
op
let q = v(xdut.q)
let qb = v(xdut.qb)
let iread = -i(vrbl)
print q qb iread
.endc
.end
"""


def run(folder, q):
    folder.mkdir()
    rules = kit.rules()
    bitcell.write(sizes.load(ROOT / "design" / "sizes.toml", rules), rules, folder / "cim_bitcell.spice")
    simulate.write_spiceinit(folder)
    (folder / "hold.cir").write_text(DECK.format(q=q, qb=1.2 - q))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hold.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(q|qb|iread)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(figures) == {"q", "qb", "iread"}, result.stdout
    return {name: float(value) for name, value in figures.items()}


def test_cell_holds_and_reads_only_a_one(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the cell cannot be simulated")
    one = run(tmp_path / "one", 1.2)
    zero = run(tmp_path / "zero", 0.0)

    # both states hold with the wordline low
    assert one["q"] > 1.15 and one["qb"] < 0.05
    assert zero["q"] < 0.05 and zero["qb"] > 1.15

    # the stack conducts only for Q = 1; planning runs gave 36 uA for a 0.30/0.50 stack at tt
    assert 25e-6 < one["iread"] < 50e-6
    assert abs(zero["iread"]) < 1e-9
