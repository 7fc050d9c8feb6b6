# ------------------------------------------------------------------------------
# test_logic_expected.py  Expected band of the lo_cal logic bench
# ------------------------------------------------------------------------------
import dataclasses

import pytest

from lo10g import logic_bench, model
from lo10g.logic_bench import ERROR, expected_outcomes, nominal_outcome, possible_counts

TYPICAL = model.Params(c_drain=2.5225e-13, c_unit=6.9195e-15, c_source=3.1678e-13, c_var=7.177e-14,
                       v_mid=0.5768, growth_rate=2e9, t_bias=15e-9, v_hold=0.6)
HOLD_V = 0.6


def counts(params):
    return [logic_bench.exact_count(params, code, HOLD_V) for code in model.CODES]


# ---------------------------------------------------------------- counts
def test_count_at_10_ghz_is_250():
    # f / 32 over 800 ns
    assert 10.0e9 / 32 * 800e-9 == pytest.approx(250)


def test_possible_counts_are_floor_and_ceiling():
    assert list(possible_counts(251.5)) == [251, 252]
    assert list(possible_counts(250.0)) == [249, 250, 251]


# ---------------------------------------------------------------- step cases
@pytest.mark.parametrize("share, band", [(0.1, 7), (0.9, 8)])
def test_step_share_picks_nearer_band(share, band):
    params = logic_bench.step_case_params(TYPICAL, HOLD_V, share)
    assert expected_outcomes(params, HOLD_V) == {band}
    assert nominal_outcome(params, HOLD_V) == band


def test_step_is_the_largest_of_the_plan():
    params = logic_bench.step_case_params(TYPICAL, HOLD_V, 0.5)
    upper = float(model.frequency(params, 7, HOLD_V))
    lower = float(model.frequency(params, 8, HOLD_V))
    assert 1 - lower / upper == pytest.approx(logic_bench.STEP_SHARE, rel=1e-6)
    assert upper - 0.5 * (upper - lower) == pytest.approx(10.0e9, rel=1e-9)


def test_neighbour_is_the_code_above_never_below():
    # 10 GHz just above band 8, so band 7 is 1.2% high and band 9 is far low
    params = logic_bench.step_case_params(TYPICAL, HOLD_V, 0.9)
    exact = counts(params)
    assert exact[8] < 250 <= exact[7]
    assert 6 not in expected_outcomes(params, HOLD_V)


# ---------------------------------------------------------------- errors
def test_above_band_0_is_an_error():
    params = logic_bench.band_at(TYPICAL, HOLD_V, 0, 10.0e9 * 0.97)
    assert expected_outcomes(params, HOLD_V) == {ERROR}


def test_below_band_15_is_an_error():
    params = logic_bench.band_at(TYPICAL, HOLD_V, 15, 10.0e9 * 1.03)
    assert expected_outcomes(params, HOLD_V) == {ERROR}


def test_band_15_within_error_counts_is_kept():
    params = logic_bench.band_at(TYPICAL, HOLD_V, 15, 10.0e9 * 1.01)
    assert expected_outcomes(params, HOLD_V) == {15}


def test_error_rule_edges():
    assert logic_bench.judge(255, 3) == 3
    assert logic_bench.judge(245, 3) == 3
    assert logic_bench.judge(256, 3) == ERROR
    assert logic_bench.judge(244, 3) == ERROR
    assert logic_bench.judge(0, 3) == ERROR


# ---------------------------------------------------------------- quantisation
def test_count_near_threshold_accepts_both_bands():
    # band 7 lands 0.4 counts above 250, so the search may stop at 6 or 7
    params = logic_bench.band_at(TYPICAL, HOLD_V, 7, 250.4 / 250 * 10.0e9)
    outcomes = expected_outcomes(params, HOLD_V)
    assert nominal_outcome(params, HOLD_V) in outcomes
    assert 7 in outcomes and outcomes <= {6, 7, 8}


def test_nominal_is_always_accepted():
    for scale in (0.9, 0.95, 1.0, 1.05, 1.1):
        params = dataclasses.replace(TYPICAL, c_unit=TYPICAL.c_unit * scale)
        for offset in (-0.02, 0.0, 0.02):
            assert nominal_outcome(params, HOLD_V + offset) in expected_outcomes(params, HOLD_V + offset)


# ---------------------------------------------------------------- missing corners
def test_missing_corners_fail(monkeypatch):
    monkeypatch.delattr(model, "CORNERS", raising=False)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build_cases()


def test_incomplete_corners_fail(monkeypatch):
    monkeypatch.setattr(model, "CORNERS", {"tt": TYPICAL}, raising=False)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build_cases()


def test_corner_without_wake_time_fails(monkeypatch):
    # the typical set above has no fitted amplitude, so the wake time cannot be found
    table = {name: TYPICAL for name in ("tt", "ss_cold", "ss_hot", "ff_cold")}
    monkeypatch.setattr(model, "CORNERS", table, raising=False)
    with pytest.raises(logic_bench.BenchError, match="wake time|amplitude"):
        logic_bench.build_cases()
