# ------------------------------------------------------------------------------
# test_logic_expected.py  Expected band of the lo_cal logic bench
# ------------------------------------------------------------------------------
import dataclasses
import math

import pytest

from lo10g import logic_bench, model
from lo10g.logic_bench import ERROR, expected_outcomes, nominal_outcome, possible_counts

TYPICAL = model.Params(c_drain=2.5225e-13, c_unit=6.9195e-15, c_source=3.1678e-13, c_var=7.177e-14,
                       v_mid=0.5768, amp_offset=0.98, amp_code=-0.027, amp_vctrl=-0.39,
                       growth_rate=2e9, t_bias=15e-9, v_hold=0.6)
HOLD_V = 0.6


def counts(params):
    return [logic_bench.exact_count(params, code, HOLD_V) for code in model.CODES]


def live_codes(params):
    return [code for code in model.CODES if model.divides(params, code, HOLD_V, model.DIVIDER_INPUT_VPP)]


def dead_from(params, code):
    """Amplitude plane lowered so that codes from `code` up stay below 400 mVpp."""
    return dataclasses.replace(params, amp_offset=model.DIVIDER_INPUT_VPP - params.amp_code * (code - 0.5))


def dead_below(params, code):
    """Amplitude rising 50 mV a code, so that codes below `code` stay below 400 mVpp."""
    return dataclasses.replace(params, amp_code=0.05, amp_offset=model.DIVIDER_INPUT_VPP - 0.05 * (code - 0.5))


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


# ---------------------------------------------------------------- dead codes
def test_dead_code_above_c_is_never_kept():
    # Band 6 is 0.2 counts from 250 but dead. Trials: 8 dead (0), 4 at 254,
    # 6 dead (0), 5 at 252, so the search ends at 5. Then 5 reads 252 and 6
    # reads 0, so 5 is kept.
    params = dead_from(logic_bench.band_at(TYPICAL, HOLD_V, 6, 250.2 / 250 * 10.0e9), 6)
    exact = counts(params)
    assert live_codes(params) == list(range(6))
    assert exact[6] == pytest.approx(250.2)
    assert 251 < exact[5] < 253 and exact[4] > 251
    assert expected_outcomes(params, HOLD_V) == {5}
    assert nominal_outcome(params, HOLD_V) == 5


def test_dead_code_0_gives_the_code_above():
    # Band 0 would read 250 or 251 but is dead, band 1 reads 248 or 249. Every
    # trial (8, 4, 2, 1) stays below 250, so the search ends at 0, which reads
    # 0 against 248 or 249 at code 1, and 1 is kept.
    params = dead_below(logic_bench.band_at(TYPICAL, HOLD_V, 1, 248.5 / 250 * 10.0e9), 1)
    exact = counts(params)
    assert live_codes(params) == list(range(1, 16))
    assert 250 < exact[0] < 251 and exact[1] == pytest.approx(248.5)
    assert expected_outcomes(params, HOLD_V) == {1}
    assert nominal_outcome(params, HOLD_V) == 1


def test_dead_codes_0_and_1_are_an_error():
    # Bands 0 and 1 are dead, band 2 reads 248 or 249. Trials 8, 4 and 2 stay
    # below 250 and trial 1 reads 0, so the search ends at 0. Codes 0 and 1
    # both read 0, the tie keeps 0, and a count of 0 is an error.
    params = dead_below(logic_bench.band_at(TYPICAL, HOLD_V, 2, 248.5 / 250 * 10.0e9), 2)
    exact = counts(params)
    assert live_codes(params) == list(range(2, 16))
    assert exact[0] > 250 and exact[1] > 250 and exact[2] == pytest.approx(248.5)
    assert expected_outcomes(params, HOLD_V) == {ERROR}
    assert nominal_outcome(params, HOLD_V) == ERROR


def test_search_walks_the_trial_codes():
    reach, below, dead = (255,), (245,), (0,)
    # 8 dead, then 4, 6 and 7 reach 250
    assert logic_bench.search_ends([reach] * 8 + [dead] * 8) == {7}
    # 8 and 12 reach, 14 dead, 13 reaches although 14 does not
    assert logic_bench.search_ends([reach] * 14 + [dead, below]) == {13}
    # a count that may fall either side of 250 at trial 4 splits the search
    assert logic_bench.search_ends([reach] * 4 + [(249, 250)] + [below] * 11) == {3, 4}


def test_missing_threshold_fails_the_expected_outcome():
    for threshold in (None, math.nan, 0.0):
        with pytest.raises(model.ModelError):
            expected_outcomes(TYPICAL, HOLD_V, threshold)


# ---------------------------------------------------------------- directed dead case
@pytest.mark.parametrize("name", ["dead_from_8_swing", "dead_from_8_growth"])
def test_dead_first_trial_case(name):
    # Band 8 runs at 10 GHz but is dead. Trials: 8 reads 0, then 4, 6 and 7
    # reach 250, so the search ends at 7, which is then compared with 8 (0).
    # Band 7 is one step (about 1.8 counts) above 250, so 7 is kept.
    case, expected, _ = next(entry for entry in logic_bench.build_cases() if entry[0]["name"] == name)
    params, hold = model.Params(**case["params"]), case["v_hold"]
    exact = [logic_bench.exact_count(params, code, hold) for code in model.CODES]
    live = [code for code in model.CODES if model.divides(params, code, hold, case["threshold_vpp"])]
    assert live == list(range(8))
    assert exact[8] == pytest.approx(250)
    assert 251 < exact[7] < 253 and min(exact[4], exact[6]) > 251
    assert expected == {7}
    assert nominal_outcome(params, hold) == 7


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
    # no fitted amplitude, so the wake time cannot be found
    unfitted = dataclasses.replace(TYPICAL, amp_offset=math.nan)
    table = {name: unfitted for name in ("tt", "ss_cold", "ss_hot", "ff_cold")}
    monkeypatch.setattr(model, "CORNERS", table, raising=False)
    with pytest.raises(logic_bench.BenchError, match="wake time|amplitude"):
        logic_bench.build_cases()
