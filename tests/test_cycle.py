# ============================================================================
# test_cycle.py : power-cycle figures on a synthetic run
# ============================================================================
# tests/cases/cycle holds a piecewise-linear run at VDD 1.2 V:
#   reads   50 ns 0x5555, q0 rising and q1 falling between 40 and 52 ns
#           2100 ns 0x5555 after restore, q3 high (flipped), q4 at 0.8 V
#           (0.67 VDD, undecided)
#           2300 ns 0x0F0F, q15 high (flipped)
#   stores  word 3, 100-140 ns at 1 mA flat, 48 pJ
#           word 7, 200-215 and 215-230 ns, current linear from 0.5 mA at
#           195 ns to 4 mA at 235 ns, 0.9375 to 3.5625 mA across the two
#           windows, 81 pJ in all (28.6875 and 52.3125 pJ)
#   ramp    vdda falls 300-400 ns, pwr_en at 1000 ns, vdda rises linearly
#           from 0 at 1100 ns to 1.17 V at 1880 ns (1.5 mV/ns)
#   devices hrs x 0.05/0.2 and 0.1/0.06, lrs x 0.99/0.98 and 0.995/0.9
#           (after store/after restore)
#   start   VDDA 0.2 mV as pwr_en rises; word 3 bit 0 q at -3.1 mV and qb
#           at 1.5 mV (split 4.6 mV), word 7 bit 1 at 2.0 and 2.5 mV
#   pins    RESET of words 3 and 7 12.1 and 11.9 ns wide, SET 25.3 and
#           24.7 ns, nv_restore 50.1 ns ahead of pwr_en and 999.95 ns after
#           it; every edge 0.05 to 0.5 ns after its schedule time
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nvsram import cycle

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cycle"

EXPECTED = {
    "errors":             3,
    "restore_errors":     2,
    "store_pj":           81.0,
    "ramp_us":            0.72,
    "ramp_delay_us":      0.14,
    "ramp_total_us":      0.86,
    "leftover_mv":        4.6,
    "vdda_start_mv":      0.2,
    "vdda_drop_mv":       30.0,
    "hrs_min_kohm":       91.0,
    "lrs_max_kohm":       10.9,
    "lrs_after_kohm":     19.0,
    "hrs_after_min_kohm": 82.0,
    "bits_read":          48,
    "reset_ns":           11.9,
    "set_ns":             24.7,
    "restore_lead_ns":    50.1,
    "restore_ns":         999.95,
}


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
@pytest.fixture
def case(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return folder


def edit_schedule(folder, change):
    path = folder / "schedule.json"
    schedule = json.loads(path.read_text())
    change(schedule)
    path.write_text(json.dumps(schedule))


def edit_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def run(folder, capsys):
    code = cycle.main([str(folder / "schedule.json")])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def figures_of(folder, capsys):
    code, figures, error = run(folder, capsys)
    assert code == 0, error
    return figures


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_known_answers(case, capsys):
    figures = figures_of(case, capsys)
    assert list(figures) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_ramp_levels_follow_corner_supply(case, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    figures = figures_of(case, capsys)
    assert figures["ramp_us"] == pytest.approx(0.648, rel=1e-5)
    assert figures["ramp_delay_us"] == pytest.approx(0.136, rel=1e-5)
    assert figures["ramp_total_us"] == pytest.approx(0.784, rel=1e-5)


def test_restore_flag_selects_reads(case, capsys):
    def all_restore(schedule):
        for read in schedule["reads"]:
            read["restore"] = True
    edit_schedule(case, all_restore)
    figures = figures_of(case, capsys)
    assert figures["restore_errors"] == 3
    assert figures["errors"] == 3


def test_command_line(case):
    result = subprocess.run(
        [sys.executable, "-m", "nvsram.cycle", str(case / "schedule.json")],
        cwd=ROOT, env=os.environ.copy(), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "store_pj = 81" in result.stdout.splitlines()


# ----------------------------------------------------------------------------
# worst values in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key", ["stores", "devices", "start_pairs"])
def test_worst_in_either_order(case, capsys, key):
    edit_schedule(case, lambda schedule: schedule[key].reverse())
    figures = figures_of(case, capsys)
    for name in ("store_pj", "hrs_min_kohm", "lrs_max_kohm", "lrs_after_kohm",
                 "hrs_after_min_kohm", "leftover_mv"):
        assert figures[name] == pytest.approx(EXPECTED[name], rel=1e-5), name


def test_overshoot_is_not_clamped(case, capsys):
    # hrs device at x = 1.02 after store reads 8.2 kOhm, as the model gives it
    edit_text(case / "run.log", "store_r03c01r       =  1.000000e-01",
              "store_r03c01r       =  1.020000e+00")
    assert figures_of(case, capsys)["hrs_min_kohm"] == pytest.approx(8.2, rel=1e-5)


@pytest.mark.parametrize("figure", ["reset_ns", "set_ns"])
def test_shortest_pulse_in_either_order(case, capsys, figure):
    edit_schedule(case, lambda schedule: schedule["pulses"][figure].reverse())
    figures = figures_of(case, capsys)
    for name in ("reset_ns", "set_ns"):
        assert figures[name] == pytest.approx(EXPECTED[name], rel=1e-5), name


def test_split_not_level(case, capsys):
    # both nodes of a latch at the same level leave no split: word 3's q
    # at its qb's 1.5 mV leaves word 7's 0.5 mV
    edit_text(case / "run.log", "start_r03c00q       = -3.100000e-03",
              "start_r03c00q       =  1.500000e-03")
    assert figures_of(case, capsys)["leftover_mv"] == pytest.approx(0.5, rel=1e-5)


def test_split_either_sign(case, capsys):
    # qb below q counts the same as q below qb
    edit_text(case / "run.log", "start_r07c01qb      =  2.500000e-03",
              "start_r07c01qb      = -8.000000e-03")
    assert figures_of(case, capsys)["leftover_mv"] == pytest.approx(10.0, rel=1e-5)


def test_smaller_store_alone(case, capsys):
    edit_schedule(case, lambda schedule: schedule["stores"].pop())
    assert figures_of(case, capsys)["store_pj"] == pytest.approx(48.0, rel=1e-5)


def test_windows_of_a_word_add_up(case, capsys):
    # word 7 without its SET window: 28.7 pJ, below word 3's 48 pJ
    edit_schedule(case, lambda schedule: schedule["stores"][1]["windows"].pop())
    assert figures_of(case, capsys)["store_pj"] == pytest.approx(48.0, rel=1e-5)
    # word 7's SET window alone, 52.3 pJ, is the larger
    edit_schedule(case, lambda schedule: schedule["stores"][1].update(windows=[[215, 230]]))
    assert figures_of(case, capsys)["store_pj"] == pytest.approx(52.3125, rel=1e-5)


# ----------------------------------------------------------------------------
# missing or garbled inputs
# ----------------------------------------------------------------------------
def drop_key(key):
    return lambda folder: edit_schedule(folder, lambda schedule: schedule.pop(key))


def set_field(change):
    return lambda folder: edit_schedule(folder, change)


def data_text(old, new):
    return lambda folder: edit_text(folder / "cycle_data.txt", old, new)


def log_text(old, new):
    return lambda folder: edit_text(folder / "run.log", old, new)


SCHEDULE_KEYS = ["data", "q", "vdd", "vdda", "supply_current", "reads", "stores",
                 "pwr_en_rise_ns", "restore_end_ns", "devices", "log", "start_pairs", "start_vdda",
                 "edges", "edge_lag_ns", "pulses"]

BROKEN = {
    "schedule_missing": (lambda folder: (folder / "schedule.json").unlink(),
                         "cannot read schedule"),
    "schedule_garbled": (lambda folder: (folder / "schedule.json").write_text('{"data": '),
                         "not valid JSON"),
    "read_key_missing": (set_field(lambda s: s["reads"][1].pop("t_ns")), "no key 't_ns'"),
    "q_count":          (set_field(lambda s: s["q"].pop()), "not 16"),
    "expect_range":     (set_field(lambda s: s["reads"][0].update(expect=65536)), "expect"),
    "restore_flag":     (set_field(lambda s: s["reads"][0].update(restore="yes")), "restore"),
    "no_restore_read":  (set_field(lambda s: s["reads"].pop(1)), "no read after restore"),
    "read_outside":     (set_field(lambda s: s["reads"][2].update(t_ns=2500)), "outside the data"),
    "store_outside":    (set_field(lambda s: s["stores"][1]["windows"][1].__setitem__(1, 2500)),
                         "outside the data"),
    "store_reversed":   (set_field(lambda s: s["stores"][0]["windows"][0].__setitem__(1, 90)),
                         "not after"),
    "store_no_windows": (set_field(lambda s: s["stores"][0].pop("windows")), "no key 'windows'"),
    "store_window_pair": (set_field(lambda s: s["stores"][0]["windows"][0].append(150)),
                          "not a pair"),
    "store_window_text": (set_field(lambda s: s["stores"][0]["windows"][0].__setitem__(0, "100")),
                          "not a number"),
    "restore_end_outside": (set_field(lambda s: s.update(restore_end_ns=-5)), "outside the data"),
    "column_missing":   (set_field(lambda s: s["q"].__setitem__(5, "v(q99)")),
                         "no column 'v(q99)'"),
    "device_state":     (set_field(lambda s: s["devices"][0].update(state="xrs")), "'hrs' or 'lrs'"),
    "no_lrs_device":    (set_field(lambda s: s.update(devices=s["devices"][0::2])), "no lrs device"),
    "already_ramped":   (set_field(lambda s: s.update(pwr_en_rise_ns=1950)), "already"),
    "data_missing":     (lambda folder: (folder / "cycle_data.txt").unlink(), "cannot read"),
    "data_garbled":     (data_text("1.17000000e+00", "1.17000000e+0x"), "non-numeric"),
    "data_nan":         (data_text("1.17000000e+00", "nan"), "nan"),
    "data_short_row":   (data_text(" 1.20000000e+00 \n", "\n"), "fields"),
    "log_missing":      (lambda folder: (folder / "run.log").unlink(), "cannot read log"),
    "meas_missing":     (log_text("restore_r03c01l     =  9.000000e-01\n", ""),
                         "no meas line restore_r03c01l"),
    "meas_failed":      (log_text("store_r03c01r       =  1.000000e-01\n",
                                  " .meas tran store_r03c01r find v(x.s) at=3u failed!\n"),
                         "failed"),
    "meas_garbled":     (log_text("9.900000e-01", "9.9e-0q"), "not a number"),
    "meas_range":       (log_text("9.900000e-01", "3.3"), "outside 0 to 1"),
    "edge_early":       (set_field(lambda s: s["edges"][4].update(ns=200.2)), "set_w03_rise"),
    "edge_late":        (set_field(lambda s: s["edges"][9].update(ns=999)), "pwr_en_rise"),
    "edge_meas_missing": (log_text("restore_fall        =  2.000250e-06\n", ""),
                          "no meas line restore_fall"),
    "edge_meas_garbled": (log_text("1.143000e-07", "1.14300e-0x"), "not a number"),
    "edge_no_name":     (set_field(lambda s: s["edges"][0].pop("meas")), "no key 'meas'"),
    "pulse_unknown":    (set_field(lambda s: s["pulses"]["set_ns"][0].__setitem__(1, "set_w09_fall")),
                         "not an edge"),
    "pulse_swapped":    (set_field(lambda s: s["pulses"]["reset_ns"][1].reverse()), "not after"),
    "pulse_pair":       (set_field(lambda s: s["pulses"]["restore_ns"][0].pop()), "not a pair"),
    "start_not_name":   (set_field(lambda s: s["start_pairs"][1].__setitem__(1, 3)), "not a name"),
    "start_not_pair":   (set_field(lambda s: s["start_pairs"][0].pop()), "not a pair"),
    "start_empty":      (set_field(lambda s: s.update(start_pairs=[])), "non-empty list"),
    "start_missing":    (log_text("start_r03c00q       = -3.100000e-03\n", ""),
                         "no meas line start_r03c00q"),
    "start_qb_missing": (log_text("start_r07c01qb      =  2.500000e-03\n", ""),
                         "no meas line start_r07c01qb"),
    "start_garbled":    (log_text("-3.100000e-03", "-3.1e-0q"), "not a number"),
    "start_vdda_missing": (log_text("start_vdda          =  2.000000e-04\n", ""),
                           "no meas line start_vdda"),
    "pulses_empty":     (set_field(lambda s: s.update(pulses={})), "non-empty object"),
    "pulse_list":       (set_field(lambda s: s["pulses"].update(set_ns=[])), "non-empty list"),
}


def check_fails(folder, capsys, fragment):
    code, figures, error = run(folder, capsys)
    assert code != 0
    assert figures == {}
    assert len(error.strip().splitlines()) == 1
    assert fragment in error


@pytest.mark.parametrize("key", SCHEDULE_KEYS)
def test_schedule_key_missing(case, capsys, key):
    drop_key(key)(case)
    check_fails(case, capsys, f"no key '{key}'")


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input(case, capsys, name):
    damage, fragment = BROKEN[name]
    damage(case)
    check_fails(case, capsys, fragment)


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_environment_missing(case, capsys, monkeypatch, variable):
    monkeypatch.delenv(variable)
    check_fails(case, capsys, variable)


def test_corner_supply_garbled(case, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "typ")
    check_fails(case, capsys, "SIGNOFF_VDD")


def test_ramp_never_reaches_top(case, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.3")
    check_fails(case, capsys, "never rises")
