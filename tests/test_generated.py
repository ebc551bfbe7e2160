# ============================================================================
# test_generated.py : committed netlists equal their generators' output
# ============================================================================
import json
import re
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


# ----------------------------------------------------------------------------
# charge floor of the cycle decks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["cycle_checker", "cycle_inverse"])
def test_default_floor_covers_judged_stretch(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    schedule = json.loads((ROOT / "benches" / f"{name}.schedule.json").read_text())
    stops = [float(value) for value in re.findall(r"^stop when time = ([0-9.]+)n$", deck, re.M)]
    assert len(stops) == 2
    start, end = stops
    assert re.search(r"^run\noption chgtol=1e-14\nresume\noption chgtol=1e-13\nresume$", deck, re.M)
    assert re.search(r"^\.option chgtol=1e-13$", deck, re.M)

    windows = [window for store in schedule["stores"] for window in store["windows"]]
    assert start < min(window[0] for window in windows)
    assert schedule["restore_end_ns"] < end
    measured = [float(value) for value in re.findall(r"^meas tran \w+ find .* at=([0-9.]+)n$", deck, re.M)]
    assert len(measured) == 1024
    assert all(start < moment < end for moment in measured)
    assert not re.search(r"^\.meas", deck, re.M)
