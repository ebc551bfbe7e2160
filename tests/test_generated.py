# ============================================================================
# test_generated.py : committed netlists equal their generators' output
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = [
    ("cells/make_array.py", ["rnv8t_tile.spice", "rnv8t_array.spice", "nvsram.spice"]),
    ("benches/make_cycle.py", ["cycle_checker.sp", "cycle_inverse.sp", "read.sp",
                               "cycle_checker.schedule.json", "cycle_inverse.schedule.json"]),
]


@pytest.mark.parametrize("script, files", GENERATED)
def test_committed_equals_generated(tmp_path, script, files):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True)
    for name in files:
        committed = (ROOT / script).parent / name
        assert committed.read_text() == (tmp_path / name).read_text(), f"{committed} differs from {script}'s output"
