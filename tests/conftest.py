# ==============================================================================
# conftest.py : shared fixtures
# ==============================================================================

import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from copcolumnsizer import kit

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
