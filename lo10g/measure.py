# ------------------------------------------------------------------------------
# measure.py  Figures from the benches' waveform and sweep files
# ------------------------------------------------------------------------------
"""Run as `python3 -m lo10g.measure tuning|swing|chain` in the bench's run folder
($SIGNOFF_DIR); prints `name = number` lines and exits non-zero on bad input."""
import math
import os
import sys
from pathlib import Path

import numpy as np

BAND_LOW_HZ  = 9.6e9
BAND_HIGH_HZ = 10.4e9
VCTRL_LOW    = 0.3
VCTRL_HOLD   = 0.6
VCTRL_HIGH   = 0.9
CHAIN_RATIO  = 32
# A tank below this swing is taken as not oscillating: an eighth of the swing
# row's 400 mVpp and far above the seeded noise, so a wake time is never read
# off noise.
OSCILLATING_VPP = 0.05
# A tuning point counts only while it oscillates: its buffer input swing at the
# end of the read window must reach this floor and may have fallen by at most
# this share from the start of the window. A kicked tank that rings down falls
# by far more; the sampling error of the swing at 2 ps steps is about 0.2%.
SUSTAINED_VPP = 0.1
SUSTAINED_FALL = 0.02


class MeasureError(Exception):
    pass


class DeadTank(MeasureError):
    """The tank never oscillated: a result of the design, not a broken run."""


# ---------------------------------------------------------------- files
def read_columns(path, count):
    """Rows of `count` numbers from a whitespace table; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    return rows


def read_wrdata(path, signals):
    """Time and signal columns of an ngspice wrdata file written with
    wr_singlescale set: one time column, then one column a vector."""
    rows = read_columns(path, 1 + signals)
    # A run stopped and resumed repeats the point at each stop; keep the last.
    rows = [row for row, following in zip(rows, rows[1:]) if following[0] != row[0]] + rows[-1:]
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, [[row[index + 1] for row in rows] for index in range(signals)]


# ---------------------------------------------------------------- waveforms
def crossings(time, value, level=0.0, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def frequency(edges):
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges are too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tank_frequency(read_hz, step_s, limit_s):
    """Frequency of the circuit whose simulated limit cycle has period
    1 / read_hz on ngspice's trapezoidal method at the effective step step_s,
    below the limit limit_s.

    The trapezoidal rule is the bilinear transform: a step h turns the phase
    of a signal at w by 2 atan(w h / 2) instead of w h, and adds no damping. So
    every reactance of the circuit, and the tank with them, runs at
    (2 / h) atan(w h / 2), and the read frequency is taken back through the
    tangent. The lag of one step goes as h^3, so a window of unequal steps
    acts as one step of sqrt(sum h^3 / sum h). The tank lags by about
    (w h)^2 / 12, 0.13% at 10 GHz and 2 ps."""
    if not all(math.isfinite(value) and value > 0 for value in (read_hz, step_s, limit_s)):
        raise MeasureError(f"tank period read at {read_hz:g} Hz, step {step_s:g} s, limit {limit_s:g} s")
    if step_s > limit_s * 1.001:
        raise MeasureError(f"effective step {step_s:.4g} s in the read window exceeds the limit {limit_s:.4g} s")
    theta = 2 * math.pi * read_hz * step_s
    if theta >= math.pi / 2:
        raise MeasureError(f"{read_hz:g} Hz is not resolved at a step of {step_s:g} s")
    return math.tan(theta / 2) / (math.pi * step_s)


def divide_ratio(tank_edges, divided_edges):
    """Tank cycles between the first and last divided edge over the divided
    periods there. The tank's cycle count is interpolated between its edges, so
    a tank whose frequency still drifts in the window is counted exactly."""
    if len(divided_edges) < 2:
        raise MeasureError(f"{len(divided_edges)} divided edges are too few")
    start, stop = divided_edges[0], divided_edges[-1]
    if len(tank_edges) < 2 or start < tank_edges[0] or stop > tank_edges[-1]:
        raise MeasureError("the tank edges do not span the divided edges")
    cycles = np.interp([start, stop], tank_edges, np.arange(len(tank_edges)))
    return (cycles[1] - cycles[0]) / (len(divided_edges) - 1)


def steady_start(edges, tolerance=0.05):
    """First edge of the run of periods, up to the last edge, that stay within
    tolerance of the last period; a stray toggle at bias-up is not counted."""
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges are too few for a steady clock")
    final = edges[-1] - edges[-2]
    index = len(edges) - 2
    while index > 0 and abs((edges[index] - edges[index - 1]) - final) <= tolerance * final:
        index -= 1
    return edges[index]


def cycle_amplitudes(time, value, edges):
    """Peak-to-peak value of each cycle between consecutive rising edges."""
    cycles, index = [], 0
    for start, stop in zip(edges, edges[1:]):
        while index < len(time) and time[index] < start:
            index += 1
        low = high = None
        scan = index
        while scan < len(time) and time[scan] <= stop:
            low = value[scan] if low is None else min(low, value[scan])
            high = value[scan] if high is None else max(high, value[scan])
            scan += 1
        if low is not None:
            cycles.append(((start + stop) / 2, high - low))
    return cycles


def settle_time(cycles, final, share=0.9):
    """Time after which every cycle stays at or above share of final."""
    if final <= 0:
        raise MeasureError("final amplitude is not positive")
    below = [when for when, amplitude in cycles if amplitude < share * final]
    if not cycles or cycles[-1][1] < share * final:
        raise MeasureError("amplitude never settles at the final level")
    return below[-1] if below else cycles[0][0]


def mean_amplitude(cycles, start, stop):
    inside = [amplitude for when, amplitude in cycles if start <= when <= stop]
    if not inside:
        raise MeasureError(f"no cycle between {start:g} and {stop:g} s")
    return sum(inside) / len(inside)


# ---------------------------------------------------------------- tuning
def band_ranges(points):
    """{code: (low_hz, high_hz)} over the Vctrl ends, from {(code, vctrl): hz}."""
    ranges = {}
    for code in sorted({code for code, _ in points}):
        try:
            ends = points[(code, VCTRL_LOW)], points[(code, VCTRL_HIGH)]
        except KeyError:
            raise MeasureError(f"code {code} lacks a Vctrl end point") from None
        ranges[code] = (min(ends), max(ends))
    return ranges


def coverage_margin(ranges, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Least margin of the covered span's two ends and of each overlap of
    neighbouring codes whose junction lies inside low..high; negative is a gap."""
    margins = [max(top for _, top in ranges.values()) - high,
               low - min(bottom for bottom, _ in ranges.values())]
    codes = sorted(ranges)
    for code, following in zip(codes, codes[1:]):
        (bottom_a, top_a), (bottom_b, top_b) = ranges[code], ranges[following]
        upper, lower = (bottom_a, top_b) if bottom_a >= bottom_b else (bottom_b, top_a)
        junction = (upper + lower) / 2
        if low <= junction <= high:
            margins.append(lower - upper)
    return min(margins)


def tuning_figures(points):
    ranges = band_ranges(points)
    codes = sorted(ranges)
    figures = {"coverage_margin_mhz": coverage_margin(ranges) / 1e6}
    above, below, spans = [], [], []
    for code in codes:
        hold = points.get((code, VCTRL_HOLD))
        if hold is None:
            raise MeasureError(f"code {code} lacks the hold point")
        bottom, top = ranges[code]
        above.append(100 * (top - hold) / hold)
        below.append(100 * (hold - bottom) / hold)
        spans.append(100 * (top - bottom) / hold)
        figures[f"room_above_pct_{code}"] = above[-1]
        figures[f"room_below_pct_{code}"] = below[-1]
    figures["room_above_pct"] = min(above)
    figures["room_below_pct"] = min(below)
    figures["band_tuning_pct"] = min(spans)
    steps = [100 * abs(points[(a, VCTRL_HOLD)] - points[(b, VCTRL_HOLD)]) / points[(a, VCTRL_HOLD)]
             for a, b in zip(codes, codes[1:])]
    if steps:
        figures["band_step_pct"] = max(steps)
    return figures


def sustained(swing_start, swing_end):
    return swing_end >= SUSTAINED_VPP and swing_end >= (1 - SUSTAINED_FALL) * swing_start


def tuning_points(path):
    """{(code, vctrl): hz} of the sustained points of a tuning file, with the
    dead ones described. Each row: code, Vctrl, read frequency, swing at the
    start and end of the read window, effective step there and the step limit."""
    points, dead = {}, []
    for code, vctrl, read_hz, swing_start, swing_end, step, limit in read_columns(path, 7):
        if read_hz <= 0 or code != int(code) or swing_start < 0 or swing_end < 0:
            raise MeasureError(f"bad tuning point: {code:g} {vctrl:g} {read_hz:g}")
        key = (int(code), round(vctrl, 3))
        if key in points or any(key == (entry[0], entry[1]) for entry in dead):
            raise MeasureError(f"{path}: code {key[0]} at Vctrl {key[1]:g} V twice")
        if sustained(swing_start, swing_end):
            points[key] = tank_frequency(read_hz, step, limit)
        else:
            dead.append((key[0], key[1], swing_start, swing_end))
    return points, dead


def step_halving(coarse, fine):
    """Largest move of a band end, in Hz, between the coarse and fine reads;
    None where no end sustains in both."""
    moves = [abs(fine[key] - coarse[key]) for key in fine if key in coarse]
    return max(moves) if moves else None


def tuning_main(folder):
    """Figures of a tuning run. A point that does not sustain its oscillation
    covers nothing: the coverage figure is then withheld, so its row fails, and
    the margin of the live points alone is printed beside it."""
    points, dead_rows = tuning_points(Path(folder) / "tuning.txt")
    ends, _ = tuning_points(Path(folder) / "tuning_fine.txt")
    dead = [f"code {code} at Vctrl {vctrl:g} V ({start * 1e3:.3g} to {end * 1e3:.3g} mVpp)"
            for code, vctrl, start, end in dead_rows]
    missing = []
    figures = {"dead_points": len(dead)}
    halving = step_halving(points, ends)
    if halving is None:
        missing.append("step halving: no band end sustains at both steps")
    else:
        figures["step_halving_mhz"] = halving / 1e6
    if dead:
        missing.append("coverage: no sustained oscillation at " + ", ".join(dead))
        live_codes = {code for code, _ in points
                      if all((code, vctrl) in points for vctrl in (VCTRL_LOW, VCTRL_HOLD, VCTRL_HIGH))}
        live = {key: hertz for key, hertz in points.items() if key[0] in live_codes}
        if live:
            figures["coverage_live_margin_mhz"] = coverage_margin(band_ranges(live)) / 1e6
        return figures, missing
    figures.update(tuning_figures(points))
    return figures, missing


# ---------------------------------------------------------------- chain
def woken_tank(time, tank, enable, vdd, window):
    """en edges, tank edges, cycle amplitudes and the mean amplitude of the
    last `window` of a tank woken from en; a tank that never oscillated is an
    error."""
    enable_edges = crossings(time, enable, vdd / 2)
    if not enable_edges:
        raise MeasureError("en never rises")
    tank_edges = crossings(time, tank, 0.0)
    if len(tank_edges) < 10:
        raise DeadTank(f"the tank made only {len(tank_edges)} cycles")
    end = time[-1]
    cycles = cycle_amplitudes(time, tank, tank_edges)
    final = mean_amplitude(cycles, end - window, end)
    if final < OSCILLATING_VPP:
        raise DeadTank(f"the tank does not oscillate: {final * 1e3:.3g} mVpp at the end")
    return enable_edges, tank_edges, cycles, final


# The chain run ends 35 ns after its divided clock is steady, with no stop in
# between, so the ratio is read over the steady edges of the last 33 ns.
DIVIDED_WINDOW = 33e-9
DIVIDED_LEAST  = 9


def chain_figures(time, tank, divided, enable, vdd):
    """Wake, divide ratio and amplitude drift of the whole-circuit run. A figure
    that cannot be taken is left out and its reason returned, so that the row
    reading it fails while the others are still judged."""
    enable_edges, tank_edges, cycles, final = woken_tank(time, tank, enable, vdd, 20e-9)
    end = time[-1]
    earlier = mean_amplitude(cycles, end - 50e-9, end - 40e-9)
    figures = {
        "wake_ns": (settle_time(cycles, final) - enable_edges[0]) * 1e9,
        "final_vpp_diff_mv": final * 1e3,
        "amplitude_drift_pct": 100 * (final - earlier) / final,
        "tank_ghz": frequency([edge for edge in tank_edges if edge >= end - DIVIDED_WINDOW]) / 1e9,
    }
    missing = []
    divided_edges = crossings(time, divided, vdd / 2)
    try:
        steady = steady_start(divided_edges)
        settled = [edge for edge in divided_edges if edge >= max(steady, end - DIVIDED_WINDOW)]
        if len(settled) < DIVIDED_LEAST:
            raise MeasureError(f"only {len(settled)} steady divided edges in the last {DIVIDED_WINDOW * 1e9:.0f} ns")
        figures["divide_ratio"] = divide_ratio(tank_edges, settled)
        figures["div_clk_mhz"] = frequency(settled) / 1e6
        figures["first_divided_edge_ns"] = (steady - enable_edges[0]) * 1e9
    except MeasureError as error:
        missing.append(f"divided clock: {error}")
    return figures, missing


def chain_main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    time, (tank, divided, enable) = read_wrdata(Path(folder) / "chain.txt", 3)
    # A dead tank is a result of the design, not of the run: its rows get no
    # figure and fail, while the figures ngspice printed still stand.
    try:
        return chain_figures(time, tank, divided, enable, vdd)
    except DeadTank as error:
        return {}, [f"tank: {error}"]


# ---------------------------------------------------------------- swing
SETTLED_WINDOW = 5e-9
SETTLED_DRIFT  = 0.01


def swing_case(time, tank, enable, vdd):
    """Settled swing and wake of one case woken from en. The swing is the mean
    cycle amplitude of the last 5 ns, which must be within 1% of the 5 ns
    before it."""
    enable_edges, _, cycles, final = woken_tank(time, tank, enable, vdd, SETTLED_WINDOW)
    end = time[-1]
    earlier = mean_amplitude(cycles, end - 2 * SETTLED_WINDOW, end - SETTLED_WINDOW)
    if abs(final - earlier) > SETTLED_DRIFT * final:
        raise MeasureError(f"the swing has not settled: {earlier * 1e3:.4g} then {final * 1e3:.4g} mVpp")
    return final, settle_time(cycles, final) - enable_edges[0]


def swing_main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    files = sorted(Path(folder).glob("swing_*.txt"))
    if not files:
        raise MeasureError(f"{folder}: no swing_*.txt")
    figures, missing, swings, wakes = {}, [], [], []
    for path in files:
        case = path.stem[len("swing_"):]
        time, (tank, enable) = read_wrdata(path, 2)
        try:
            swing, wake = swing_case(time, tank, enable, vdd)
        except MeasureError as error:
            missing.append(f"case {case}: {error}")
            continue
        label = case.replace(".", "")
        figures[f"swing_mv_{label}"] = swing * 1e3
        figures[f"wake_ns_{label}"] = wake * 1e9
        swings.append(swing)
        wakes.append(wake)
    if not missing:
        figures["vpp_diff_mv"] = min(swings) * 1e3
        figures["wake_all_ns"] = max(wakes) * 1e9
    return figures, missing


# ---------------------------------------------------------------- command
def main(argv):
    commands = {"tuning": tuning_main, "swing": swing_main, "chain": chain_main}
    if len(argv) != 2 or argv[1] not in commands:
        sys.exit("usage: python3 -m lo10g.measure tuning|swing|chain")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = commands[argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"measure {argv[1]}: {error}")
    figures, missing = result if isinstance(result, tuple) else (result, [])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in missing:
        print(f"measure {argv[1]}: not measured: {reason}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
