# ==============================================================================
# conftest.py : shared fixtures
# ==============================================================================

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from copcolumnsizer import kit, liberty
from copcolumnsizer.liberty import FF, INPUTS, NS, Table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def rules():
    return kit.rules()


def draw(sizes_path, output, cell="cim_bitcell", **defines):
    """The GDS of cell drawn by its layout script from sizes_path, read back; defines are more -rd values."""
    # the kit's PCell library writes fixed file names into TMPDIR
    scratch = output.parent / f"tmp_{cell}"
    scratch.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.root() / "libs.tech" / "klayout"), TMPDIR=str(scratch))
    more = [word for name, value in defines.items() for word in ("-rd", f"{name}={value}")]
    result = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes_path}", "-rd", f"output={output}", *more,
                             "-r", str(ROOT / "layout" / f"{cell}.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout


def liberty_table(base, step_1, step_2, index_1=(10e-12, 50e-12, 200e-12), index_2=(1 * FF, 5 * FF)):
    """A table that rises by step_1 along index_1 and by step_2 along index_2 from base."""
    return Table(list(index_1), list(index_2), [[base + i * step_1 + j * step_2 for j in range(len(index_2))]
                                                for i in range(len(index_1))])


def liberty_timing(**changes):
    """One corner's Liberty figures, every one distinct, with changes applied."""
    ps = 1e-12
    slews = ((10 * ps, 100 * ps), (10 * ps, 100 * ps))
    values = dict(corner="tt", process="tt", vdd=1.2, temp=27, area_um2=428.17,
                  capacitance={pin: (1 + 0.01 * number) * FF for number, pin in enumerate(INPUTS)},
                  read_delay=liberty_table(3.4 * NS, 10 * ps, 40 * ps), read_transition=liberty_table(450 * ps, 2 * ps, 30 * ps),
                  clear_delay=liberty_table(370 * ps, 20 * ps, 15 * ps), clear_transition=liberty_table(96 * ps, 3 * ps, 12 * ps),
                  read_setup_rise=liberty_table(9.5 * ps, 1.1 * ps, 2.3 * ps, (10 * ps, 50 * ps), (10 * ps, 100 * ps)),
                  read_setup_fall=liberty_table(-4.2 * ps, 0.7 * ps, -1.9 * ps, (10 * ps, 50 * ps), (10 * ps, 100 * ps)),
                  evaluation_setup_rise=liberty_table(450 * ps, 5 * ps, 10 * ps, *slews),
                  evaluation_setup_fall=liberty_table(520 * ps, -5 * ps, 15 * ps, *slews),
                  read_width=3.25 * NS, write_width=61 * ps, command="make liberty")
    values.update(changes)
    return liberty.Timing(**values)
