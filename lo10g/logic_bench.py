# ------------------------------------------------------------------------------
# logic_bench.py  Self-checking cocotb bench of lo_cal around the model
# ------------------------------------------------------------------------------
"""Run as `python3 -m lo10g.logic_bench [FOLDER]` (default $SIGNOFF_DIR); prints
one line per case and `failures = N`, and exits non-zero when a run fails."""
import dataclasses
import math
import os
import random
import sys

from lo10g import model
from lo10g.lo_cal_run import RunError, make_case, run_cases, work_folder

TARGET_HZ      = 10.0e9
TARGET_COUNT   = 250
WINDOW_S       = 800e-9
DIVIDE_RATIO   = 32
ERROR_COUNTS   = 5
DONE_LIMIT_US  = 10.0
BYPASS_NS      = (20.0, 40.0)
# The simulator places each div_clk edge on a 1 ps grid, which can move a
# count by a hundredth at most.
EDGE_SLACK     = 0.01
STEP_CODE      = 7
STEP_SHARE     = 0.012
OUTSIDE_SHARE  = 0.03
BAND_MANUAL    = 5
RANDOM_CASES   = 40
RANDOM_SEED    = 20
CAP_SPREAD     = 0.10
HOLD_SPREAD_V  = 0.020
DEAD_FROM      = 7.5
ERROR          = "error"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- expected result
def exact_count(params, code, v_hold):
    return float(model.frequency(params, code, v_hold)) / DIVIDE_RATIO * WINDOW_S


def possible_counts(exact):
    """A window of fixed length holds the floor or the ceiling of the exact count, by phase."""
    return range(math.floor(exact - EDGE_SLACK), math.ceil(exact + EDGE_SLACK) + 1)


def judge(count, code):
    distance = abs(count - TARGET_COUNT)
    return ERROR if count == 0 or distance > ERROR_COUNTS else code


def code_counts(params, v_hold, threshold_vpp=model.DIVIDER_INPUT_VPP):
    """Counts that each code can give in one window; a code that does not divide gives 0."""
    return [tuple(possible_counts(exact_count(params, code, v_hold)))
            if model.divides(params, code, v_hold, threshold_vpp) else (0,)
            for code in model.CODES]


def search_ends(counts):
    """Codes at which the MSB-first search of lo_cal can end.

    A trial bit is kept when its count reaches 250. A dead code reads 0 and so
    clears its bit even where the codes below it are all above 10 GHz, which is
    why the trial codes are walked rather than taking the largest c that reaches
    250.
    """
    ends = set()

    def walk(code, bit):
        if bit == 0:
            ends.add(code)
            return
        for reached in {count >= TARGET_COUNT for count in counts[code]}:
            walk((code if reached else code & ~bit) | (bit >> 1), bit >> 1)

    walk(8, 8)
    return ends


def expected_outcomes(params, v_hold, threshold_vpp=model.DIVIDER_INPUT_VPP):
    """Every band (or ERROR) that a correct lo_cal can give at this hold voltage.

    The search ends at code c, which is then counted again, and the nearer of c
    and c+1 is kept (c alone at 15). A code whose exact count lies within one
    count of 250 can be measured on either side of it, so every outcome that
    such a count allows is accepted, in the search and in the comparison alike.
    """
    counts = code_counts(params, v_hold, threshold_vpp)
    outcomes = set()
    for code in search_ends(counts):
        for count in counts[code]:
            if code == 15:
                outcomes.add(judge(count, code))
                continue
            for count_next in counts[code + 1]:
                if abs(count_next - TARGET_COUNT) < abs(count - TARGET_COUNT):
                    outcomes.add(judge(count_next, code + 1))
                else:
                    outcomes.add(judge(count, code))
    return outcomes


def nominal_outcome(params, v_hold, threshold_vpp=model.DIVIDER_INPUT_VPP):
    """The outcome without quantisation: the search on exact counts, 0 where a
    code does not divide, then the nearer of c and c+1."""
    exact = [exact_count(params, code, v_hold) if model.divides(params, code, v_hold, threshold_vpp) else 0.0
             for code in model.CODES]
    (code,) = search_ends([(value,) for value in exact])
    if code < 15 and abs(exact[code + 1] - TARGET_COUNT) < abs(exact[code] - TARGET_COUNT):
        code += 1
    return ERROR if round(exact[code]) == 0 or abs(exact[code] - TARGET_COUNT) > ERROR_COUNTS else code


# ---------------------------------------------------------------- shifted models
def solve(function, low, high):
    """Root of a falling function between low and high, by bisection."""
    if function(low) < 0 or function(high) > 0:
        raise BenchError(f"no root between {low:.4g} and {high:.4g}")
    for _ in range(60):
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def band_at(params, v_hold, code, frequency_hz):
    """Params with c_drain moved so that band code runs at frequency_hz."""
    def trial(delta):
        return dataclasses.replace(params, c_drain=params.c_drain + delta)
    return trial(solve(lambda delta: float(model.frequency(trial(delta), code, v_hold)) - frequency_hz,
                       -0.9 * params.c_drain, params.c_drain))


def step_case_params(params, v_hold, share, code=STEP_CODE, step=STEP_SHARE):
    """10 GHz at the given share of the step from band code down to code+1.

    The unit capacitance is set as well, so that the step is the largest that
    the band plan allows whatever the corner's own step is.
    """
    upper_hz = TARGET_HZ / (1 - share * step)
    lower_hz = upper_hz * (1 - step)

    def trial(scale):
        return band_at(dataclasses.replace(params, c_unit=params.c_unit * scale), v_hold, code, upper_hz)
    scale = solve(lambda scale: float(model.frequency(trial(scale), code + 1, v_hold)) - lower_hz, 0.2, 3.0)
    return trial(scale)


# ---------------------------------------------------------------- cases
def corners():
    table = getattr(model, "CORNERS", None)
    if not isinstance(table, dict) or not {"tt", "ss_cold", "ss_hot", "ff_cold"} <= set(table):
        raise BenchError("lo10g.model has no CORNERS table with tt, ss_cold, ss_hot and ff_cold")
    for name, params in table.items():
        try:
            model.wake_time(params, 8, params.v_hold)
        except model.ModelError as error:
            raise BenchError(f"corner {name}: {error}") from None
    return table


def build_cases():
    """Cases in a fixed order, each with the outcomes that it accepts."""
    table = corners()
    typical = table["tt"]
    v_hold = typical.v_hold
    cases = []

    def add(case, expected, kind="calibrate"):
        cases.append((case, expected, kind))

    def new_case(name, params, hold, seed, **options):
        return make_case(name, params, hold, seed, model.DIVIDER_INPUT_VPP, **options)

    def calibrate(name, params, hold, seed, **options):
        add(new_case(name, params, hold, seed, **options), expected_outcomes(params, hold, model.DIVIDER_INPUT_VPP))

    # directed
    for share in (0.1, 0.5, 0.7, 0.9):
        calibrate(f"step_{round(share * 100)}pct", step_case_params(typical, v_hold, share), v_hold, 1)
    calibrate("above_band_0", band_at(typical, v_hold, 0, TARGET_HZ * (1 - OUTSIDE_SHARE)), v_hold, 2)
    calibrate("below_band_15", band_at(typical, v_hold, 15, TARGET_HZ * (1 + OUTSIDE_SHARE)), v_hold, 3)
    add(new_case("stuck_div_clk", typical, v_hold, 4, stuck=True), {ERROR})
    calibrate("gated_150ns", typical, v_hold, 5, gate_ns=150.0)
    calibrate("en_drop", typical, v_hold, 6, disturb={"kind": "en_drop", "at_us": 2.3, "for_ns": 90.0})
    calibrate("rst_pulse", typical, v_hold, 7, disturb={"kind": "rst_pulse", "at_us": 3.1, "for_ns": 50.0})
    add(new_case("manual", typical, v_hold, 8, cal_en=0, band_manual=BAND_MANUAL), {BAND_MANUAL}, "manual")
    for number, corner in enumerate(("ff_cold", "ss_hot")):
        calibrate(f"corner_{corner}", table[corner], table[corner].v_hold, 9 + number)

    # Dead from code 8 up: band 8 runs at 10 GHz at the hold voltage but gives
    # no edge, so the first trial reads 0 and the search must settle on band 7.
    # The swing case lowers the amplitude plane so that codes 8 to 15 stay
    # below 400 mVpp, the growth case tilts the growth line so that the tank
    # no longer grows from code 8.
    on_band_8 = band_at(typical, v_hold, 8, TARGET_HZ)
    swing_dead = dataclasses.replace(on_band_8, amp_offset=model.DIVIDER_INPUT_VPP - on_band_8.amp_code * DEAD_FROM)
    growth_dead = dataclasses.replace(on_band_8, growth_rate=-on_band_8.growth_code * DEAD_FROM)
    calibrate("dead_from_8_swing", swing_dead, v_hold, 11)
    calibrate("dead_from_8_growth", growth_dead, v_hold, 12)

    # seeded random
    rng = random.Random(RANDOM_SEED)
    for number in range(RANDOM_CASES):
        corner = rng.choice(sorted(table))
        scale = rng.uniform(1 - CAP_SPREAD, 1 + CAP_SPREAD)
        offset = rng.uniform(-HOLD_SPREAD_V, HOLD_SPREAD_V)
        params = dataclasses.replace(table[corner], c_unit=table[corner].c_unit * scale)
        calibrate(f"random_{number:02d}_{corner}", params, table[corner].v_hold + offset, rng.randrange(1 << 30))
    return cases


# ---------------------------------------------------------------- checks
def outcome(result):
    if result["band"] is None or result["cal_error"] is None:
        return "unknown"
    return ERROR if result["cal_error"] else result["band"]


def check(result, expected, kind):
    """Reasons why a result fails; empty when it passes."""
    reasons = []
    got = outcome(result)
    if kind == "manual":
        if got != min(expected):
            reasons.append("band is not band_manual")
        if result["cal_done_us"] is not None:
            reasons.append("cal_done rose in MANUAL")
    else:
        if got not in expected:
            reasons.append("outcome not expected")
        if result["cal_done_us"] is None:
            reasons.append("no cal_done")
        elif result["cal_done_us"] > DONE_LIMIT_US:
            reasons.append(f"cal_done after {result['cal_done_us']:.2f} us")
    if result["bypass_ns"] is None or not BYPASS_NS[0] <= result["bypass_ns"] <= BYPASS_NS[1]:
        reasons.append(f"bypass of {result['bypass_ns']} ns")
    if result["hold_end"] != 0:
        reasons.append("hold not released")
    if not result["held"]:
        reasons.append("outputs moved while en was high")
    if result["quiet"] is False:
        reasons.append("outputs not 0 while en or rst_n was low")
    return reasons


def describe(outcomes):
    return "|".join(str(item) for item in sorted(outcomes, key=str))


def main(argv):
    folder = work_folder(argv)
    if folder is None:
        return 2
    try:
        cases = build_cases()
        results = run_cases([case for case, _, _ in cases], folder / "logic_bench")
    except (BenchError, RunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures = 0
    print(f"{'case':28s} {'expected':14s} {'got':8s} {'done_us':>8s}  verdict")
    for (case, expected, kind), result in zip(cases, results):
        reasons = check(result, expected, kind)
        failures += bool(reasons)
        done = "-" if result["cal_done_us"] is None else f"{result['cal_done_us']:.3f}"
        verdict = "ok" if not reasons else "FAIL " + ", ".join(reasons)
        print(f"{case['name']:28s} {describe(expected):14s} {str(outcome(result)):8s} {done:>8s}  {verdict}")

    times = os.times()
    print(f"failures = {failures}")
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
