# ------------------------------------------------------------------------------
# test_model.py  Fit of the behavioural model
# ------------------------------------------------------------------------------
import dataclasses

import pytest

from lo10g import core_points, model

SYNTHETIC = model.Params(c_drain=240e-15, c_unit=7.5e-15, c_source=330e-15,
                         c_var=80e-15, v_mid=0.55)
HOLD_V    = 0.612


def synthetic_points(params, codes, levels=(0.3, HOLD_V, 0.9)):
    return [(code, vctrl, float(model.frequency(params, code, vctrl)), 0.8 - 0.02 * code)
            for code in codes for vctrl in levels]


# ---------------------------------------------------------------- recovery
def test_synthetic_network_recovered_at_held_out_codes():
    fitted = model.fit(synthetic_points(SYNTHETIC, model.FIT_CODES), HOLD_V)
    for code in range(16):
        for vctrl in (0.3, 0.45, HOLD_V, 0.75, 0.9):
            truth = float(model.frequency(SYNTHETIC, code, vctrl))
            assert abs(float(model.frequency(fitted, code, vctrl)) / truth - 1) < 0.002


def test_hold_point_is_fitted_not_interpolated():
    fitted = model.fit(synthetic_points(SYNTHETIC, model.FIT_CODES), HOLD_V)
    for code in model.HELD_OUT:
        truth = float(model.frequency(SYNTHETIC, code, HOLD_V))
        assert abs(float(model.frequency(fitted, code, HOLD_V)) / truth - 1) < 0.0005


def test_amplitude_plane_recovered():
    fitted = model.fit(synthetic_points(SYNTHETIC, model.FIT_CODES), HOLD_V)
    assert float(model.amplitude(fitted, 8, HOLD_V)) == pytest.approx(0.8 - 0.16, abs=1e-6)


def test_wake_time_grows_with_weaker_growth():
    params = dataclasses.replace(SYNTHETIC, amp_offset=0.8, amp_code=-0.02, v_hold=HOLD_V)
    params = model.with_wake(params, [2, 13], [2.0e9, 1.0e9], 3e-9)
    assert float(model.wake_time(params, 13, HOLD_V)) > float(model.wake_time(params, 2, HOLD_V)) > 3e-9


# ---------------------------------------------------------------- bad input
def test_too_few_points_fail():
    with pytest.raises(model.ModelError, match="at least 6"):
        model.fit(synthetic_points(SYNTHETIC, (2,)), HOLD_V)


def test_missing_hold_level_fails():
    with pytest.raises(model.ModelError, match="three Vctrl"):
        model.fit(synthetic_points(SYNTHETIC, model.FIT_CODES, levels=(0.3, 0.9)), HOLD_V)


def test_wake_without_fit_fails():
    with pytest.raises(model.ModelError, match="wake time not fitted"):
        model.wake_time(dataclasses.replace(SYNTHETIC, amp_offset=0.8), 8, HOLD_V)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(core_points.SimulationError, match="no such file"):
        core_points.read_points(tmp_path)


def test_garbled_points_file_fails(tmp_path):
    (tmp_path / "points.txt").write_text("point 8 hold 0.62 9.8e9 0.7\n")
    with pytest.raises(core_points.SimulationError, match="unparsed line"):
        core_points.read_points(tmp_path)


def test_non_numeric_points_file_fails(tmp_path):
    (tmp_path / "points.txt").write_text("point 8 hold 0.62 nan 0.7 0.7\n")
    with pytest.raises(core_points.SimulationError, match="unparsed line"):
        core_points.read_points(tmp_path)


def test_dead_point_is_not_sustained(tmp_path):
    (tmp_path / "points.txt").write_text("point 15 high 0.9 9.2e9 0.09 0.05\n")
    points, _ = core_points.read_points(tmp_path)
    assert not points[0]["sustained"]


def test_missing_growth_file_fails(tmp_path):
    with pytest.raises(core_points.SimulationError, match="no such file"):
        core_points.growth_rate(tmp_path, 8)


def test_model_file_garbled_fails(tmp_path):
    (tmp_path / "model.json").write_text("{\"c_drain\": ")
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "model.json")
