# ============================================================================
# test_rnvm.py : memristor model against its fitted behaviour
# ============================================================================
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "rnvm.osdi"
DECK = ROOT / "tests" / "cases" / "rnvm_switching.sp"
MODEL = ROOT / "devices" / "rnvm.va"
FIT = ROOT / "devices" / "fit_rnvm.py"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# ----------------------------------------------------------------------------
# one ngspice run for the module
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make to build it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")

    folder = tmp_path_factory.mktemp("rnvm")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" f"osdi {OSDI}\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{log}")

    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figure(values, name):
    if name not in values:
        pytest.fail(f"ngspice printed no value for {name} (failed meas?)")
    return values[name]


# ----------------------------------------------------------------------------
# switching times at 1.2 V
# ----------------------------------------------------------------------------
def test_set_time(figures):
    assert figure(figures, "set_time") == pytest.approx(19e-9, rel=0.05)


def test_reset_time(figures):
    assert figure(figures, "reset_time") == pytest.approx(8e-9, rel=0.05)


# ----------------------------------------------------------------------------
# bounds
# ----------------------------------------------------------------------------
def test_hrs_bound_leaves_under_set(figures):
    assert figure(figures, "away_set_state") > 0.01


def test_lrs_bound_leaves_under_reset(figures):
    assert figure(figures, "away_reset_state") < 0.99


def test_bounds_hold_when_driven_further(figures):
    assert figure(figures, "stay_lrs_state") == pytest.approx(1.0, abs=1e-3)
    assert figure(figures, "stay_hrs_state") == pytest.approx(0.0, abs=1e-3)


# ----------------------------------------------------------------------------
# hold and operating point
# ----------------------------------------------------------------------------
def test_no_current_keeps_state(figures):
    assert figure(figures, "idle_state") == pytest.approx(2 / 3, abs=1e-4)


def test_operating_point_keeps_r0(figures):
    assert figure(figures, "op_state") == pytest.approx(7 / 9, abs=1e-4)
    assert figure(figures, "op_current") == pytest.approx(1.2 / 30e3, rel=1e-3)


# ----------------------------------------------------------------------------
# model defaults against the fit
# ----------------------------------------------------------------------------
def model_default(name):
    text = MODEL.read_text()
    match = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        pytest.fail(f"{MODEL} has no default for {name}")
    return float(match.group(1))


def test_model_charges_match_fit():
    spec = importlib.util.spec_from_file_location("fit_rnvm", FIT)
    fit_rnvm = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fit_rnvm)
    qset, qreset = fit_rnvm.fit()
    assert model_default("qset") == pytest.approx(qset, rel=5e-4)
    assert model_default("qreset") == pytest.approx(qreset, rel=5e-4)
