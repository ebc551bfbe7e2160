# ============================================================================
# test_plot_restore.py : restore plot from a small run
# ============================================================================
import matplotlib.image
import numpy as np
import pytest

from nvsram import plot_restore

NAMES = ["time", "v(vdda)", "v(q1)", "v(qb1)", "v(q0)", "v(qb0)", "v(bl)"]


def write_run(path, names=NAMES):
    time = np.linspace(0, 1.2e-6, 25)
    vdda = np.clip((time - 0.1e-6) / 0.8e-6, 0, 1) * 1.2
    rows = np.column_stack([time, vdda, vdda, 0.1 * vdda, 0.1 * vdda, vdda,
                            0.01 * vdda])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_png_written(tmp_path):
    data = tmp_path / "restore.txt"
    png = tmp_path / "restore.png"
    write_run(data)
    assert plot_restore.main([str(data), str(png), "--run", "restore_cell typ"]) == 0
    image = matplotlib.image.imread(png)
    assert image.shape[:2] == (500, 800)


def test_missing_column_fails(tmp_path, capsys):
    data = tmp_path / "restore.txt"
    png = tmp_path / "restore.png"
    write_run(data, NAMES[:-1] + ["v(blb)"])
    assert plot_restore.main([str(data), str(png)]) != 0
    assert "v(bl)" in capsys.readouterr().err
    assert not png.exists()


def test_missing_data_fails(tmp_path, capsys):
    png = tmp_path / "restore.png"
    assert plot_restore.main([str(tmp_path / "none.txt"), str(png)]) != 0
    assert "none.txt" in capsys.readouterr().err
    assert not png.exists()


@pytest.mark.parametrize("window, message", [
    (("1500", "2000"), "window"),
    (("900", "100"), "window"),
    (("100", "1500"), "reaches past"),
])
def test_bad_window_fails(tmp_path, capsys, window, message):
    data = tmp_path / "restore.txt"
    png = tmp_path / "restore.png"
    write_run(data)
    assert plot_restore.main([str(data), str(png), "--from-ns", window[0],
                              "--to-ns", window[1]]) != 0
    assert message in capsys.readouterr().err
    assert not png.exists()


def test_window_inside_run(tmp_path):
    data = tmp_path / "restore.txt"
    png = tmp_path / "restore.png"
    write_run(data)
    assert plot_restore.main([str(data), str(png), "--from-ns", "100",
                              "--to-ns", "900"]) == 0
    assert png.exists()
