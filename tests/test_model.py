# ------------------------------------------------------------------------------
# test_model.py  Fit of the behavioural model
# ------------------------------------------------------------------------------
import dataclasses
import math

import pytest

from lo10g import core_points, measure, model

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


# ---------------------------------------------------------------- divided edges
# 825 mVpp at code 0 and 50 mV less each code up: 400 mVpp falls between codes 8 and 9
FALLING = dataclasses.replace(SYNTHETIC, amp_offset=0.825, amp_code=-0.05, growth_rate=2e9,
                              growth_code=-0.1e9, t_bias=3e-9, v_hold=HOLD_V)
# 225 mVpp at code 0 and 50 mV more each code up: 400 mVpp is passed between codes 3 and 4
RISING = dataclasses.replace(FALLING, amp_offset=0.225, amp_code=0.05)
THRESHOLD = model.DIVIDER_INPUT_VPP


def test_divider_threshold_is_400_mvpp():
    assert THRESHOLD == pytest.approx(0.400)


def test_live_then_dead_across_codes():
    assert float(model.amplitude(FALLING, 8, HOLD_V)) == pytest.approx(0.425)
    assert float(model.amplitude(FALLING, 9, HOLD_V)) == pytest.approx(0.375)
    assert model.divides(FALLING, 8, HOLD_V, THRESHOLD)
    assert not model.divides(FALLING, 9, HOLD_V, THRESHOLD)
    assert [code for code in range(16) if model.divides(FALLING, code, HOLD_V, THRESHOLD)] == list(range(9))


def test_dead_then_live_across_codes():
    assert float(model.amplitude(RISING, 3, HOLD_V)) == pytest.approx(0.375)
    assert float(model.amplitude(RISING, 4, HOLD_V)) == pytest.approx(0.425)
    assert not model.divides(RISING, 3, HOLD_V, THRESHOLD)
    assert model.divides(RISING, 4, HOLD_V, THRESHOLD)
    assert [code for code in range(16) if model.divides(RISING, code, HOLD_V, THRESHOLD)] == list(range(4, 16))


def test_swing_just_either_side_of_threshold():
    # code 8 at 400 mVpp +- 0.1 mV
    above = dataclasses.replace(FALLING, amp_offset=0.8 + 1e-4)
    below = dataclasses.replace(FALLING, amp_offset=0.8 - 1e-4)
    assert model.divides(above, 8, HOLD_V, THRESHOLD)
    assert not model.divides(below, 8, HOLD_V, THRESHOLD)


def test_swing_is_judged_at_the_given_vctrl():
    # a falling plane in Vctrl: code 9 reaches 400 mVpp only below the hold voltage
    params = dataclasses.replace(FALLING, amp_vctrl=-0.4)
    assert not model.divides(params, 9, HOLD_V, THRESHOLD)
    assert model.divides(params, 9, 0.3, THRESHOLD)


@pytest.mark.parametrize("rate", [0.0, -0.2e9])
def test_tank_that_does_not_grow_is_dead(rate):
    # growth line through `rate` at code 5, swing well above the threshold
    params = dataclasses.replace(FALLING, growth_rate=rate + 0.5e9, growth_code=-0.1e9)
    assert float(model.amplitude(params, 5, HOLD_V)) > 0.5
    assert not model.divides(params, 5, HOLD_V, THRESHOLD)
    assert model.divides(params, 1, HOLD_V, THRESHOLD)


def test_divides_over_an_array_of_codes():
    live = model.divides(FALLING, [7, 8, 9], HOLD_V, THRESHOLD)
    assert list(live) == [True, True, False]


@pytest.mark.parametrize("threshold", [None, math.nan, 0.0, -0.4, math.inf, "400m"])
def test_missing_threshold_fails(threshold):
    with pytest.raises(model.ModelError, match="threshold"):
        model.divides(FALLING, 5, HOLD_V, threshold)


def test_divides_without_swing_fit_fails():
    with pytest.raises(model.ModelError, match="amplitude not fitted"):
        model.divides(dataclasses.replace(FALLING, amp_offset=math.nan), 5, HOLD_V, THRESHOLD)


def test_divides_without_growth_fit_fails():
    with pytest.raises(model.ModelError, match="growth rate not fitted"):
        model.divides(dataclasses.replace(FALLING, growth_rate=math.nan), 5, HOLD_V, THRESHOLD)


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
    (tmp_path / "points.txt").write_text("point 8 hold 0.62 9.8e9 0.7 0.7\n")
    with pytest.raises(core_points.SimulationError, match="unparsed line"):
        core_points.read_points(tmp_path)


def test_non_numeric_points_file_fails(tmp_path):
    (tmp_path / "points.txt").write_text("point 8 hold 0.62 nan 0.7 0.7 2e-12\n")
    with pytest.raises(core_points.SimulationError, match="unparsed line"):
        core_points.read_points(tmp_path)


def test_dead_point_is_not_sustained(tmp_path):
    (tmp_path / "points.txt").write_text("point 15 high 0.9 9.2e9 0.09 0.05 2e-12\n")
    points, _ = core_points.read_points(tmp_path)
    assert not points[0]["sustained"]


def test_points_carry_the_integrator_lag(tmp_path):
    (tmp_path / "points.txt").write_text("point 8 hold 0.62 9.8e9 0.7 0.7 2e-12\n")
    points, _ = core_points.read_points(tmp_path)
    assert points[0]["freq"] == pytest.approx(measure.tank_frequency(9.8e9, 2e-12, 2e-12), rel=1e-12)
    assert points[0]["freq"] > 9.81e9


def test_point_with_a_step_above_its_limit_fails(tmp_path):
    (tmp_path / "points.txt").write_text("point 8 hold 0.62 9.8e9 0.7 0.7 2.5e-12\n")
    with pytest.raises(core_points.SimulationError, match="exceeds the limit"):
        core_points.read_points(tmp_path)
