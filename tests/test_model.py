# ============================================================================
# test_model.py : restore and read equations of the model and its bench
# ============================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from nvsram import MeasureError, model, model_bench, records

CASES = Path(__file__).parent / "cases" / "model"

# slope of the case's pull-ups, V per e-fold
SLOPE = 0.036


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def exponential(ratio):
    """Pull-up of the case files, ratio times the reference current."""
    source_gate = np.arange(0.0, 1.2001, 0.05)
    return model.PullUp(source_gate, ratio * 1e-12 * np.exp(source_gate / SLOPE), "case")


def ramp_model(low_ratio, high_ratio, series_ohm=500.0, coupling=0.0):
    time = np.linspace(0.0, 1e-6, 2001)
    vdda = 0.7 * time / 1e-6
    flat = np.zeros_like(time)

    def side(ratio):
        return model.Side(pull_up=exponential(ratio), series_ohm=series_ohm,
                          capacitance=1e-15, edge_charge=0.0, bitline=flat)
    return model.Restore(time=time, vdda=vdda, low=side(low_ratio),
                         high=side(high_ratio), coupling=coupling)


@pytest.fixture
def no_disturb(monkeypatch):
    """Switching charges so large that no device moves."""
    monkeypatch.setattr(model, "QSET", 1.0)
    monkeypatch.setattr(model, "QRESET", 1.0)


def found_values(hrs_on_q):
    return {"hrs_on_q": hrs_on_q,
            "path_q_ohm": model.RON + 500.0,
            "path_qb_ohm": model_bench.COLUMN_HRS + 500.0,
            "capacitance_q": 1e-15, "capacitance_qb": 1e-15,
            "coupling_q": 0.0, "coupling_qb": 0.0, "t_decision": 3e-7}


def case_folder(tmp_path):
    for name in ("latch_dc.txt", "ramp.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


# ----------------------------------------------------------------------------
# memristor
# ----------------------------------------------------------------------------
def test_resistance_and_state_are_inverse():
    assert model.resistance(1.0) == pytest.approx(10e3)
    assert model.resistance(0.0) == pytest.approx(100e3)
    assert model.state_of(50e3) == pytest.approx(5 / 9)
    assert model.resistance(model.state_of(37e3)) == pytest.approx(37e3)


def test_reset_current_moves_toward_hrs():
    # at LRS the RESET window is 1: dx/dt = -i / QRESET
    assert model.state_rate(1.0, 1e-6) == pytest.approx(-1e-6 / model.QRESET, rel=1e-6)
    # at HRS the SET window is 1: dx/dt = i / QSET for a SET current
    assert model.state_rate(0.0, -1e-6) == pytest.approx(1e-6 / model.QSET, rel=1e-6)
    # each window closes at the bound its current runs toward
    assert model.state_rate(0.0, 1e-6) == pytest.approx(0.0, abs=1e-3)
    assert model.state_rate(1.0, -1e-6) == pytest.approx(0.0, abs=1e-3)


def test_reset_charge_known_answer():
    # from x = 1 to x = 1/2: QRESET (ln 1 - ln(1/3)) / 2
    assert model.reset_charge(1.0, 0.5) == pytest.approx(
        0.5 * np.log(3.0) * model.QRESET, rel=1e-9)
    assert model.state_after_reset(1.0, 0.5 * np.log(3.0) * model.QRESET) == \
        pytest.approx(0.5, rel=1e-9)
    assert model.state_after_reset(0.0, 1e-13) == 0.0
    with pytest.raises(MeasureError):
        model.reset_charge(0.0, 0.0)


# ----------------------------------------------------------------------------
# pull-up
# ----------------------------------------------------------------------------
def test_pull_up_interpolates_and_continues_exponentially():
    pull_up = exponential(1.0)
    for source_gate in (0.125, 0.4, 1.3, -0.1):
        assert pull_up(source_gate) == pytest.approx(
            1e-12 * np.exp(source_gate / SLOPE), rel=1e-9)


@pytest.mark.parametrize("source_gate, current, fragment", [
    ([0.0, 0.1], [1e-9, 2e-9], "fewer than three"),
    ([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9], "not ascending"),
    ([0.0, 0.1, 0.2], [1e-9, -2e-9, 3e-9], "not positive"),
    ([0.0, 0.1, 0.2], [1e-9, np.nan, 3e-9], "not positive"),
])
def test_pull_up_refuses_bad_curves(source_gate, current, fragment):
    with pytest.raises(MeasureError, match=fragment):
        model.PullUp(source_gate, current, "case")


# ----------------------------------------------------------------------------
# restore
# ----------------------------------------------------------------------------
# Without disturb or bitline lift the nodes follow v = I R, and the latch
# takes the side whose pull-up current times path resistance is larger:
# the smallest HRS is (RON + series) I_low / I_high - series.
@pytest.mark.parametrize("low_ratio, high_ratio, expected", [
    (1.5, 1.0, 1.5 * 10.5e3 - 500.0),
    (2.0, 1.0, 2.0 * 10.5e3 - 500.0),
    (3.0, 1.5, 2.0 * 10.5e3 - 500.0),
])
def test_smallest_hrs_without_disturb(no_disturb, low_ratio, high_ratio, expected):
    found = model.smallest_hrs(ramp_model(low_ratio, high_ratio))
    assert found == pytest.approx(expected, rel=5e-3)


def test_stronger_pull_up_on_the_hrs_side_restores_at_ron(no_disturb):
    # the mirror of the 1.5 case: the cell restores down to the search's end
    assert model.smallest_hrs(ramp_model(1.0, 1.5)) == model.RON + model.EXCESS_LOW


def test_margin_sign_follows_the_devices(no_disturb):
    balanced = ramp_model(1.0, 1.0)
    assert model.restore(balanced, 20e3).margin > 0
    assert model.restore(ramp_model(2.5, 1.0), 20e3).margin < 0


def test_disturb_raises_both_devices_before_the_decision():
    decision = model.restore(ramp_model(1.0, 1.0), 50e3)
    assert decision.margin > 0
    assert decision.lrs_ohm > 12e3
    assert decision.hrs_ohm > 50e3
    # RESET charge moves both devices up, so the ratio falls from its stored 5
    assert decision.hrs_ohm / decision.lrs_ohm < 4.0


def test_bitline_lift_on_the_lrs_side_works_against_the_restore(no_disturb):
    clean = ramp_model(1.5, 1.0)
    lifted = ramp_model(1.5, 1.0)
    lifted.low.bitline = np.full_like(lifted.time, 0.005)
    assert model.smallest_hrs(lifted) > 1.05 * model.smallest_hrs(clean)


def test_restore_refuses_bad_parameters():
    with pytest.raises(MeasureError, match="coupling"):
        ramp_model(1.0, 1.0, coupling=2e-15)
    with pytest.raises(MeasureError, match="series"):
        ramp_model(1.0, 1.0, series_ohm=-1.0)


def test_latch_that_never_decides_fails():
    weak = ramp_model(1e-9, 1e-9)
    with pytest.raises(MeasureError, match="did not decide"):
        model.restore(weak, 50e3)


# ----------------------------------------------------------------------------
# statistics and read
# ----------------------------------------------------------------------------
def test_bit_fail_probability_is_the_half_normal_tail():
    # excesses of 1, 5 and 7 kOhm have an rms of 5 kOhm
    samples = model.RON + np.array([1e3, 5e3, 7e3])
    assert model.bit_fail_probability(model.RON, samples) == pytest.approx(1.0)
    assert model.bit_fail_probability(model.RON + 5e3, samples) == \
        pytest.approx(2 * norm.sf(1.0), rel=1e-9)
    assert model.bit_fail_probability(model.RON + 15e3, samples) == \
        pytest.approx(2 * norm.sf(3.0), rel=1e-9)
    with pytest.raises(MeasureError):
        model.bit_fail_probability(20e3, [model.RON] * 3)
    with pytest.raises(MeasureError):
        model.bit_fail_probability(20e3, [15e3, np.nan, 16e3])
    with pytest.raises(MeasureError):
        model.bit_fail_probability(20e3, [15e3, 9e3, 16e3])


def test_array_fail_probability():
    assert model.array_fail_probability(1e-3) == pytest.approx(1 - 0.999 ** 256, rel=1e-9)
    assert model.array_fail_probability(1e-3, bits=16) == pytest.approx(1 - 0.999 ** 16, rel=1e-9)


def test_read_error_rate_known_answers():
    # offset 3 mV and noise 4 mV make 5 mV of sigma
    assert model.read_error_rate(0.0, 0.0, 3e-3, 4e-3) == pytest.approx(0.5)
    assert model.read_error_rate(5e-3, 0.0, 3e-3, 4e-3) == pytest.approx(norm.sf(1.0))
    assert model.read_error_rate(10e-3, 0.0, 3e-3, 4e-3) == pytest.approx(norm.sf(2.0))


@pytest.mark.parametrize("mean", [4e-3, -4e-3])
def test_read_error_rate_with_a_mean_offset_in_both_signs(mean):
    # one data value sees 1 sigma, the other 3 sigma
    expected = 0.5 * (norm.sf(1.0) + norm.sf(3.0))
    assert model.read_error_rate(8e-3, mean, 4e-3, 0.0) == pytest.approx(expected)


def test_read_error_rate_without_spread_fails():
    with pytest.raises(MeasureError):
        model.read_error_rate(5e-3, 0.0, 0.0, 0.0)


# ----------------------------------------------------------------------------
# bench: bisection, logs and inputs
# ----------------------------------------------------------------------------
def trial_lines(pairs):
    return "\n".join(f"trial {hrs:g} split {split:g} vdda 0.6" for hrs, split in pairs)


@pytest.mark.parametrize("pairs", [
    [(13000, -0.3), (26000, 0.3), (17000, -0.3), (20000, 0.3), (18000, 0.3), (17500, -0.3)],
    [(13000, -0.3), (17500, -0.3), (17000, -0.3), (26000, 0.3), (18000, 0.3), (20000, 0.3)],
])
def test_bisection_takes_the_tightest_bracket_in_any_order(pairs):
    found, unresolved = model_bench.bisection(trial_lines(pairs), "case")
    assert found == pytest.approx(model.RON + np.sqrt(7500.0 * 8000.0))
    assert unresolved == 0


def test_bisection_of_a_cell_that_restores_everywhere():
    pairs = [(13000, 0.3), (11000, 0.3), (10500, 0.3),
             (10300, 0.3), (10200, 0.3), (10150, 0.05)]
    found, unresolved = model_bench.bisection(trial_lines(pairs), "case")
    assert found == pytest.approx(model.RON + np.sqrt(model.EXCESS_LOW * 150.0))
    assert unresolved == 1


@pytest.mark.parametrize("pairs, fragment", [
    ([(30000, -0.3)] * 6, "no trial restored"),
    ([(13000, 0.3), (26000, -0.3)] + [(20000, 0.3)] * 4, "failed above"),
    ([(13000, -0.3)] * 5, "5 trials"),
])
def test_bisection_refuses_bad_trials(pairs, fragment):
    with pytest.raises(MeasureError, match=fragment):
        model_bench.bisection(trial_lines(pairs), "case")


def test_garbled_trial_fails():
    text = trial_lines([(13000, -0.3)] * 6).replace("split -0.3", "split -0.3x", 1)
    with pytest.raises(MeasureError, match="garbled"):
        model_bench.bisection(text, "case")


def test_log_check_excuses_only_a_met_stop():
    stopped = ("1 : condition met: stop  when v(vdda) > 0.78\n"
               "doAnalyses: Too many iterations without convergence\n\n"
               "tran simulation interrupted\n")
    model_bench.check_log(stopped, "case")
    with pytest.raises(MeasureError, match="too many iterations"):
        model_bench.check_log("doAnalyses: Too many iterations without convergence\n", "case")
    with pytest.raises(MeasureError, match="timestep too small"):
        model_bench.check_log(stopped + "Error: timestep too small\n", "case")
    # stderr comes after stdout, so the report may precede its stop
    model_bench.check_log("tran simulation interrupted\n"
                          "1 : condition met: stop  when v(vdda) > 0.78\n", "case")
    with pytest.raises(MeasureError, match="interrupted"):
        model_bench.check_log(stopped + "tran simulation interrupted\n", "case")


def test_log_check_on_operating_points():
    recovered = ("Warning: singular matrix:  check node n.x1\n"
                 "Warning: Dynamic gmin stepping failed\n"
                 "Warning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n")
    model_bench.check_log(recovered, "case")
    with pytest.raises(MeasureError, match="source stepping failed"):
        model_bench.check_log(recovered.replace("Source stepping completed",
                                                "Warning: source stepping failed"), "case")


def test_values_need_every_name():
    output = "value path_q_ohm 10500\nvalue path_qb_ohm nan\n"
    with pytest.raises(MeasureError, match="path_qb_ohm is not finite"):
        model_bench.values(output, ["path_q_ohm", "path_qb_ohm"], "case")
    with pytest.raises(MeasureError, match="no value for t_decision"):
        model_bench.values(output, ["path_q_ohm", "t_decision"], "case")


# Case files: q's pull-up 1.5 times qb's, no disturb. Holding '0' puts the HRS
# on qb, the weaker side; holding '1' puts it on q, the stronger.
@pytest.mark.parametrize("hrs_on_q, expected", [
    (0.0, 1.5 * 10.5e3 - 500.0),
    (1.0, model.RON + model.EXCESS_LOW),
])
def test_case_files_in_both_polarities(tmp_path, no_disturb, hrs_on_q, expected):
    restore = model_bench.restore_model(case_folder(tmp_path), found_values(hrs_on_q))
    assert restore.low.series_ohm == pytest.approx(500.0)
    assert restore.high.series_ohm == pytest.approx(500.0)
    assert model.smallest_hrs(restore) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("name", ["latch_dc.txt", "ramp.txt"])
def test_missing_case_file_fails(tmp_path, name):
    folder = case_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=name):
        model_bench.restore_model(folder, found_values(0.0))


def test_garbled_ramp_fails(tmp_path):
    folder = case_folder(tmp_path)
    path = folder / "ramp.txt"
    path.write_text(path.read_text().replace("1.0000000000e+00", "1.0000000000e+0O", 1))
    with pytest.raises(MeasureError, match="non-numeric"):
        model_bench.restore_model(folder, found_values(0.0))


def test_bad_polarity_fails(tmp_path):
    with pytest.raises(MeasureError, match="hrs_on_q"):
        model_bench.restore_model(case_folder(tmp_path), found_values(0.5))


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------
def write_run(folder, corner, sample, text):
    run = folder / "spec" / "model" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_records_read_runs_in_sample_order(tmp_path):
    for sample, hrs in ((10, 12.0), (2, 20.0), (1, 15.0)):
        write_run(tmp_path, "typ", sample,
                  f"hrs_model_kohm = {hrs}\nhrs_tran_kohm = {hrs}\nbitline_noise_mv = 1.1\n")
    runs = records.model_runs(tmp_path)
    assert [figures["hrs_model_kohm"] for figures in runs["typ"]] == [15.0, 20.0, 12.0]


def test_records_refuse_a_failed_run(tmp_path):
    write_run(tmp_path, "typ", 1, "nvsram.model_bench: no trial restored\n")
    with pytest.raises(MeasureError, match="hrs_model_kohm"):
        records.model_runs(tmp_path)


def write_offset(folder, corner, sample, text):
    run = folder / "spec" / "sa_offset" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_records_offsets_by_corner(tmp_path):
    write_offset(tmp_path, "typ", 1, "Note: x\noffset_mv = 4.0\ndelay_ps = 500\n")
    write_offset(tmp_path, "ff_hot", 1, "offset_mv = -6.0\n")
    write_offset(tmp_path, "typ", 2, "offset_mv = -2.0\n")
    found = records.offsets(tmp_path)
    assert sorted(found["typ"]) == pytest.approx([-2e-3, 4e-3])
    assert found["ff_hot"] == pytest.approx([-6e-3])


def test_records_refuse_a_run_without_offset(tmp_path):
    write_offset(tmp_path, "typ", 1, "offset_mv = 4.0\n")
    write_offset(tmp_path, "typ", 2, "error: q did not flip within +-100 mV, no offset\n")
    with pytest.raises(MeasureError, match="no meas line offset_mv"):
        records.offsets(tmp_path)


def test_records_crossing_of_a_falling_curve():
    axis = np.linspace(0.0, 10.0, 11)
    curve = np.exp(-axis)
    assert records.crossing(axis, curve, np.exp(-4.5)) == pytest.approx(4.5, rel=0.02)
    assert np.isnan(records.crossing(axis, curve, 1e-9))
