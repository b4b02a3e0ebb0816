# ==============================================================================
# test_draw.py : failures of the shared layout helpers under klayout -zz
# ==============================================================================

import subprocess

from conftest import ROOT


def test_missing_pcell_fails_the_klayout_run(tmp_path):
    # klayout -zz exits 0 on a SystemExit, so the helper must raise an error that it reports
    script = tmp_path / "missing.py"
    script.write_text(f"import sys\nsys.path.insert(0, {str(ROOT / 'layout')!r})\nimport draw\n"
                      "draw.pcell(draw.new_layout(), 'nokit_mos', {})\n")
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, timeout=120,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "KLAYOUT_PATH": str(tmp_path), "HOME": str(tmp_path)})
    assert result.returncode != 0
    assert "PCell nokit_mos is missing" in result.stdout + result.stderr
