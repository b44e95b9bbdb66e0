# ----------------------------------------------------------------------
# test_makefile.py  Targets that simulate build what they need
# ----------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def fresh_tree(tmp_path):
    """Makefile and the sources its rules name, with no build folder."""
    for name in ("Makefile", "layout/srmem_pair.py", "rtl/sequencer.sv", "rtl/seq_cosim.sv"):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHON_EXE": "python3", "PDK_ROOT": "/nonexistent"})
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", ["column", "crossings", "tolerance-gate"])
def test_simulating_target_draws_the_pair(tmp_path, target):
    text = dry_run(fresh_tree(tmp_path), target)
    assert "layout/srmem_pair.py build/gds/srmem_pair.gds" in text
    assert "vlnggen" in text


def test_drawn_pair_comes_before_the_runs(tmp_path):
    text = dry_run(fresh_tree(tmp_path), "column")
    assert text.index("srmem_pair.py") < text.index("column_table.py")


def test_missing_source_fails(tmp_path):
    tree = fresh_tree(tmp_path)
    (tree / "layout/srmem_pair.py").unlink()
    result = subprocess.run(["make", "-n", "column"], cwd=tree, capture_output=True, text=True)
    assert result.returncode != 0
