# ============================================================================
# test_snm.py : butterfly noise margin on analytic curves
# ============================================================================
import pytest

from nvsram import snm


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def write_vtc(path, names, forced, driven):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [f" {x: .8e}  {y: .8e}" for x, y in zip(forced, driven)]
    path.write_text("\n".join(lines) + "\n")


def inverter(vdd, start, stop):
    """Piecewise-linear transfer curve, high below start, low above stop."""
    return [0.0, start, stop, vdd], [vdd, vdd, 0.0, 0.0]


def write_pair(folder, left, right):
    write_vtc(folder / "vtc_left.txt", ["qb_forced", "q_out"], *left)
    write_vtc(folder / "vtc_right.txt", ["q_forced", "qb_out"], *right)


def run(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = snm.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def figures_of(folder, capsys, monkeypatch):
    code, figures, error = run(folder, capsys, monkeypatch)
    assert code == 0, error
    assert list(figures) == ["snm_mv", "snm_high_mv", "snm_low_mv"]
    return figures


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [1.08, 1.2])
def test_ideal_inverters_give_half_supply(tmp_path, capsys, monkeypatch, vdd):
    curve = inverter(vdd, vdd / 2, vdd / 2)
    write_pair(tmp_path, curve, curve)
    figures = figures_of(tmp_path, capsys, monkeypatch)
    for name in figures:
        assert figures[name] == pytest.approx(vdd / 2 * 1e3, rel=1e-5)


# Gain g = 1.2 / (stop - start). The largest square has its upper corner on
# the knee of L at (start, 1.2) and its lower corner on the slope of R, so
# its side is (g - 1)(1.2 - start)/(g + 1).
@pytest.mark.parametrize("start, stop, side_mv", [
    (0.3, 0.9, 300.0),
    (0.4, 1.0, 800.0 / 3),
])
def test_linear_inverters(tmp_path, capsys, monkeypatch, start, stop, side_mv):
    curve = inverter(1.2, start, stop)
    write_pair(tmp_path, curve, curve)
    figures = figures_of(tmp_path, capsys, monkeypatch)
    for name in figures:
        assert figures[name] == pytest.approx(side_mv, rel=1e-5)


# Steps at 0.4 V (driving q) and 0.6 V (driving qb) leave rectangular lobes,
# 0.4 x 0.6 V with q high and 0.8 x 0.6 V with q low.
@pytest.mark.parametrize("left, right, high_mv, low_mv", [
    (0.4, 0.6, 400.0, 600.0),
    (0.6, 0.4, 600.0, 400.0),
])
def test_asymmetric_pair_in_both_orders(tmp_path, capsys, monkeypatch,
                                        left, right, high_mv, low_mv):
    write_pair(tmp_path, inverter(1.2, left, left), inverter(1.2, right, right))
    figures = figures_of(tmp_path, capsys, monkeypatch)
    assert figures["snm_high_mv"] == pytest.approx(high_mv, rel=1e-5)
    assert figures["snm_low_mv"] == pytest.approx(low_mv, rel=1e-5)
    assert figures["snm_mv"] == pytest.approx(400.0, rel=1e-5)


# ----------------------------------------------------------------------------
# monostable cells
# ----------------------------------------------------------------------------
def test_low_gain_pair_has_no_margin(tmp_path, capsys, monkeypatch):
    forced = [0.0, 0.6, 1.2]
    driven = [0.9 - 0.5 * x for x in forced]
    write_pair(tmp_path, (forced, driven), (forced, driven))
    figures = figures_of(tmp_path, capsys, monkeypatch)
    assert figures == {"snm_mv": 0.0, "snm_high_mv": 0.0, "snm_low_mv": 0.0}


def test_weak_pull_up_holds_one_state_only(tmp_path, capsys, monkeypatch):
    # qb rises to 0.6 V at most, which cannot pull q below its 0.7 V step
    weak = ([0.0, 0.6, 0.6, 1.2], [0.6, 0.6, 0.0, 0.0])
    write_pair(tmp_path, inverter(1.2, 0.7, 0.7), weak)
    figures = figures_of(tmp_path, capsys, monkeypatch)
    assert figures["snm_mv"] == 0.0
    assert figures["snm_low_mv"] == 0.0


# ----------------------------------------------------------------------------
# missing or garbled inputs
# ----------------------------------------------------------------------------
def check_fails(folder, capsys, monkeypatch, fragment):
    code, figures, error = run(folder, capsys, monkeypatch)
    assert code != 0
    assert figures == {}
    assert len(error.strip().splitlines()) == 1
    assert fragment in error


def test_missing_file(tmp_path, capsys, monkeypatch):
    curve = inverter(1.2, 0.6, 0.6)
    write_pair(tmp_path, curve, curve)
    (tmp_path / "vtc_right.txt").unlink()
    check_fails(tmp_path, capsys, monkeypatch, "vtc_right.txt")


def test_garbled_entry(tmp_path, capsys, monkeypatch):
    curve = inverter(1.2, 0.3, 0.9)
    write_pair(tmp_path, curve, curve)
    path = tmp_path / "vtc_left.txt"
    path.write_text(path.read_text().replace("9.00000000e-01", "9.0000000Oe-01"))
    check_fails(tmp_path, capsys, monkeypatch, "non-numeric")


def test_extra_column(tmp_path, capsys, monkeypatch):
    curve = inverter(1.2, 0.3, 0.9)
    write_pair(tmp_path, curve, curve)
    path = tmp_path / "vtc_left.txt"
    lines = [line + "  1.0" for line in path.read_text().splitlines()]
    path.write_text("\n".join(["qb_forced q_out extra"] + lines[1:]) + "\n")
    check_fails(tmp_path, capsys, monkeypatch, "not 2")


def test_no_header(tmp_path, capsys, monkeypatch):
    curve = inverter(1.2, 0.3, 0.9)
    write_pair(tmp_path, curve, curve)
    path = tmp_path / "vtc_right.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    check_fails(tmp_path, capsys, monkeypatch, "header")


def test_rising_curve(tmp_path, capsys, monkeypatch):
    curve = inverter(1.2, 0.3, 0.9)
    write_pair(tmp_path, curve, ([0.0, 0.6, 1.2], [0.0, 0.9, 1.2]))
    check_fails(tmp_path, capsys, monkeypatch, "not a falling transfer curve")


def test_missing_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = snm.main()
    assert code != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
