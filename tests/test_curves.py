# ============================================================================
# test_curves.py : datasheet curves from small run folders
# ============================================================================
import json

import numpy as np
import pytest

from nvsram import MeasureError, curves


def write_restore(folder, names=("time", "v(xdut.vdda)")):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.array([1.70e-6, 1.77e-6, 2.27e-6, 2.97e-6])
    vdda = np.array([0.0, 0.0, 0.6, 1.2])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [f" {t: .8e}  {v: .8e}" for t, v in zip(time, vdda)]
    (folder / "restore.txt").write_text("\n".join(lines) + "\n")


def write_schedule(path, rise_ns=1770.0):
    path.write_text(json.dumps({"pwr_en_rise_ns": rise_ns}))


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


# printed figures
def test_printed_figure_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("other = 3\naccess_ns           =  6.22081e-01\n")
    assert curves.printed_figure(log, "access_ns") == pytest.approx(0.622081)


def test_printed_figure_two_values_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = 9.0e-01\naccess_ns = 6.22081e-01\n")
    with pytest.raises(MeasureError, match="more than one value"):
        curves.printed_figure(log, "access_ns")


def test_printed_figure_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access = 0.6\n")
    with pytest.raises(MeasureError, match="no meas line access_ns"):
        curves.printed_figure(log, "access_ns")


def test_printed_figure_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = 0.6x\n")
    with pytest.raises(MeasureError, match="not a number"):
        curves.printed_figure(log, "access_ns")


def test_printed_figure_failed_meas_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = failed\n")
    with pytest.raises(MeasureError, match="failed"):
        curves.printed_figure(log, "access_ns")


def test_access_by_corner(tmp_path):
    write_log(tmp_path / "spec/read/typ", "access_ns = 0.62\n")
    write_log(tmp_path / "spec/read/ss_cold", "access_ns = 1.01\n")
    times = curves.access_times(tmp_path, "read", ["ss_cold", "typ"])
    assert times == {"ss_cold": pytest.approx(1.01), "typ": pytest.approx(0.62)}


def test_access_missing_corner_fails(tmp_path):
    write_log(tmp_path / "spec/read/typ", "access_ns = 0.62\n")
    with pytest.raises(MeasureError, match="ss_cold"):
        curves.access_times(tmp_path, "read", ["typ", "ss_cold"])


# supply ramp
def test_ramp_time_from_pwr_en(tmp_path):
    write_restore(tmp_path / "spec/cycle_checker/typ")
    schedule = tmp_path / "schedule.json"
    write_schedule(schedule)
    found = curves.ramp_curves(tmp_path, "cycle_checker", schedule, ["typ"])
    time_us, vdda = found["typ"]
    assert time_us == pytest.approx([-0.07, 0.0, 0.5, 1.2])
    assert vdda[2] == pytest.approx(0.6)


def test_ramp_schedule_without_rise_fails(tmp_path):
    write_restore(tmp_path / "spec/cycle_checker/typ")
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps({"restore_end_ns": 2970.0}))
    with pytest.raises(MeasureError, match="pwr_en_rise_ns"):
        curves.ramp_curves(tmp_path, "cycle_checker", schedule, ["typ"])


def test_ramp_missing_vdda_fails(tmp_path):
    write_restore(tmp_path / "spec/cycle_checker/typ", names=("time", "v(vdda)"))
    schedule = tmp_path / "schedule.json"
    write_schedule(schedule)
    with pytest.raises(MeasureError, match="v\\(xdut.vdda\\)"):
        curves.ramp_curves(tmp_path, "cycle_checker", schedule, ["typ"])


def test_main_writes_png(tmp_path):
    write_restore(tmp_path / "spec/cycle_checker/typ")
    write_restore(tmp_path / "spec/cycle_checker/ss_cold")
    schedule = tmp_path / "schedule.json"
    write_schedule(schedule)
    png = tmp_path / "ramp.png"
    assert curves.main(["ramp", str(tmp_path), str(png), "--run", "test",
                        "--schedule", str(schedule), "--corners", "typ,ss_cold"]) == 0
    assert png.stat().st_size > 1000


def test_main_missing_folder_fails(tmp_path, capsys):
    png = tmp_path / "access.png"
    assert curves.main(["access", str(tmp_path), str(png), "--run", "test"]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not png.exists()
