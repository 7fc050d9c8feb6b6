# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the bench measurements
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

from lo10g import measure

ROOT = Path(__file__).resolve().parents[1]


def sampled(function, stop, step):
    time = [index * step for index in range(int(stop / step) + 1)]
    return time, [function(t) for t in time]


# ---------------------------------------------------------------- edges and frequency
def test_frequency_of_a_sine():
    time, value = sampled(lambda t: math.sin(2 * math.pi * 10e9 * t + 0.3), 5e-9, 1e-12)
    assert measure.frequency(measure.crossings(time, value)) == pytest.approx(10e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    # 25% duty square wave of 1 ns period: rising at 0.1 ns, falling at 0.35 ns
    time, value = sampled(lambda t: 1.0 if ((t - 0.1e-9) % 1e-9) < 0.25e-9 else 0.0, 3e-9, 1e-12)
    rising = measure.crossings(time, value, 0.5, rising=True)
    falling = measure.crossings(time, value, 0.5, rising=False)
    assert rising[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.35e-9, abs=2e-12)


def test_divide_ratio_catches_a_factor_of_two():
    tank = [index / 10e9 for index in range(2000)]
    assert measure.divide_ratio(tank, [index * 32 / 10e9 for index in range(50)]) == pytest.approx(32, rel=1e-6)
    assert measure.divide_ratio(tank, [index * 16 / 10e9 for index in range(100)]) == pytest.approx(16, rel=1e-6)


def test_steady_start_skips_a_stray_toggle():
    edges = [1e-9] + [20e-9 + index * 3.2e-9 for index in range(20)]
    assert measure.steady_start(edges) == pytest.approx(20e-9)
    edges = [20e-9 + index * 3.2e-9 for index in range(20)]
    assert measure.steady_start(edges) == pytest.approx(20e-9)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.divide_ratio([index / 10e9 for index in range(100)], [0.0])


# ---------------------------------------------------------------- amplitude and wake
def growing_tank(tau, delay):
    def value(t):
        envelope = 0.0 if t < delay else 1.0 - math.exp(-(t - delay) / tau)
        return 0.25 * envelope * math.sin(2 * math.pi * 10e9 * t) + 1e-6 * math.sin(2 * math.pi * 10e9 * t)
    return value


def test_wake_of_a_known_envelope():
    tau, delay = 10e-9, 20e-9
    time, tank = sampled(growing_tank(tau, delay), 300e-9, 2e-12)
    divided = [1.2 if (t % 3.2e-9) < 1.6e-9 else 0.0 for t in time]
    enable = [1.2 if t >= 5e-9 else 0.0 for t in time]
    figures, missing = measure.chain_figures(time, tank, divided, enable, 1.2)
    assert missing == []
    expected = (delay + tau * math.log(10) - 5e-9) * 1e9
    assert figures["wake_ns"] == pytest.approx(expected, abs=0.3)
    assert figures["final_vpp_diff_mv"] == pytest.approx(500, rel=0.01)
    assert figures["divide_ratio"] == pytest.approx(32, rel=1e-3)


def test_dead_divider_leaves_only_its_figures_out():
    time, tank = sampled(growing_tank(10e-9, 20e-9), 300e-9, 2e-12)
    divided = [0.0 for _ in time]
    enable = [1.2 if t >= 5e-9 else 0.0 for t in time]
    figures, missing = measure.chain_figures(time, tank, divided, enable, 1.2)
    assert "divide_ratio" not in figures and "wake_ns" in figures
    assert len(missing) == 1


def test_ratio_is_read_over_the_steady_edges_of_the_last_33_ns():
    # divided by 16 until 250 ns, then by 32: only the steady last part counts
    time, tank = sampled(growing_tank(10e-9, 20e-9), 320e-9, 2e-12)
    divided = [1.2 if (t < 250e-9 and (t % 1.6e-9) < 0.8e-9) or (t >= 250e-9 and ((t - 250e-9) % 3.2e-9) < 1.6e-9)
               else 0.0 for t in time]
    enable = [1.2 if t >= 5e-9 else 0.0 for t in time]
    figures, missing = measure.chain_figures(time, tank, divided, enable, 1.2)
    assert missing == []
    assert figures["divide_ratio"] == pytest.approx(32, rel=1e-3)
    # the /16 wave's last rise is at 249.6 ns, so the first steady rise is 253.2 ns
    assert figures["first_divided_edge_ns"] == pytest.approx(248.2, abs=0.1)


def test_sparse_divided_edges_leave_the_ratio_out():
    # a rising edge every 43 ns, like a latch that hardly toggles
    time, tank = sampled(growing_tank(10e-9, 20e-9), 300e-9, 2e-12)
    divided = [1.2 if (t % 43e-9) < 20e-9 else 0.0 for t in time]
    enable = [1.2 if t >= 5e-9 else 0.0 for t in time]
    figures, missing = measure.chain_figures(time, tank, divided, enable, 1.2)
    assert "divide_ratio" not in figures
    assert "steady divided edges" in missing[0]


def test_noise_on_a_dead_tank_fails():
    time, tank = sampled(lambda t: 0.5e-3 * math.sin(2 * math.pi * 9.5e9 * t), 300e-9, 2e-12)
    divided = [0.0 for _ in time]
    enable = [1.2 if t >= 5e-9 else 0.0 for t in time]
    with pytest.raises(measure.MeasureError, match="does not oscillate"):
        measure.chain_figures(time, tank, divided, enable, 1.2)


def test_settle_time_takes_the_last_dip():
    cycles = [(1.0, 0.2), (2.0, 0.95), (3.0, 0.5), (4.0, 1.0), (5.0, 1.0)]
    assert measure.settle_time(cycles, 1.0) == 3.0
    cycles = [(1.0, 0.5), (2.0, 0.95), (3.0, 0.2), (4.0, 1.0), (5.0, 1.0)]
    assert measure.settle_time(cycles, 1.0) == 3.0


def test_dead_oscillator_fails():
    time, tank = sampled(lambda t: 1e-3 * math.sin(2 * math.pi * 10e9 * t) if t < 1e-9 else 0.0, 300e-9, 2e-12)
    divided = [0.0 for _ in time]
    enable = [1.2 for _ in time]
    enable[0] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.chain_figures(time, tank, divided, enable, 1.2)


# ---------------------------------------------------------------- tuning coverage
def sweep(tops):
    """Bands of 6% tuning below each top frequency, hold in the middle."""
    points = {}
    for code, top in enumerate(tops):
        points[(code, 0.3)] = top
        points[(code, 0.6)] = top * 0.97
        points[(code, 0.9)] = top * 0.94
    return points


def test_coverage_margin_of_known_bands():
    ranges = {0: (10.2e9, 10.6e9), 1: (9.9e9, 10.3e9), 2: (9.5e9, 10.0e9)}
    # ends 200 and 100 MHz, overlaps 100 and 100 MHz
    assert measure.coverage_margin(ranges) == pytest.approx(100e6)
    ranges = {0: (10.2e9, 10.45e9), 1: (9.9e9, 10.3e9), 2: (9.5e9, 10.0e9)}
    assert measure.coverage_margin(ranges) == pytest.approx(50e6)
    ranges = {0: (10.2e9, 10.6e9), 1: (9.9e9, 10.3e9), 2: (9.58e9, 10.0e9)}
    assert measure.coverage_margin(ranges) == pytest.approx(20e6)


def test_coverage_gap_is_negative_in_either_order():
    gap = {0: (10.2e9, 10.6e9), 1: (9.5e9, 10.1e9)}
    assert measure.coverage_margin(gap) == pytest.approx(-100e6)
    swapped = {0: (9.5e9, 10.1e9), 1: (10.2e9, 10.6e9)}
    assert measure.coverage_margin(swapped) == pytest.approx(-100e6)


def test_tuning_figures_pick_the_worst_step_in_both_orders():
    small_then_large = sweep([10.8e9, 10.7e9, 10.4e9])
    large_then_small = sweep([10.8e9, 10.5e9, 10.4e9])
    assert measure.tuning_figures(small_then_large)["band_step_pct"] == pytest.approx(100 * 0.3 / 10.7, rel=1e-6)
    assert measure.tuning_figures(large_then_small)["band_step_pct"] == pytest.approx(100 * 0.3 / 10.8, rel=1e-6)
    figures = measure.tuning_figures(sweep([10.8e9]))
    assert figures["room_above_pct"] == pytest.approx(100 * 0.03 / 0.97)
    assert figures["room_below_pct"] == pytest.approx(100 * 0.03 / 0.97)


def test_missing_end_point_fails():
    points = sweep([10.8e9])
    del points[(0, 0.9)]
    with pytest.raises(measure.MeasureError):
        measure.tuning_figures(points)


# ---------------------------------------------------------------- files and command
def test_garbled_files_fail(tmp_path):
    (tmp_path / "tuning.txt").write_text("0 0.3 1.0e10\n0 0.6 nope\n")
    with pytest.raises(measure.MeasureError):
        measure.tuning_main(tmp_path)
    (tmp_path / "tuning.txt").write_text("0 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.tuning_main(tmp_path)
    (tmp_path / "chain.txt").write_text("0 0.1 0 0\n1e-12 0.2 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "chain.txt", 3)
    (tmp_path / "chain.txt").write_text("1e-12 0.1 0 0\n0 0.2 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "chain.txt", 3)


def test_point_repeated_at_a_stop_is_merged(tmp_path):
    (tmp_path / "swing.txt").write_text("0 0.1 0\n1e-12 0.2 0\n1e-12 0.3 1\n2e-12 0.4 1\n")
    time, (tank, enable) = measure.read_wrdata(tmp_path / "swing.txt", 2)
    assert time == [0, 1e-12, 2e-12]
    assert tank == [0.1, 0.3, 0.4]


def test_chain_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.chain_main(tmp_path)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lo10g.measure", "tuning"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def tuning_file(path, points, swings=None, name="tuning.txt", step=2e-12):
    swings = swings or {}
    lines = [f"{code} {vctrl} {hertz} " + "{} {} ".format(*swings.get((code, vctrl), (0.8, 0.8))) + f"{step} {step}"
             for (code, vctrl), hertz in points.items()]
    (path / name).write_text("\n".join(lines) + "\n")


def band_ends(points):
    top = max(points, key=points.get)
    bottom = min(points, key=points.get)
    return {top: points[top], bottom: points[bottom]}


def run_command(name, folder, **environment):
    return subprocess.run([sys.executable, "-m", "lo10g.measure", name], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin", **environment},
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    points = sweep([10.6e9, 10.45e9, 10.3e9, 10.15e9, 10.0e9, 9.85e9, 9.7e9])
    tuning_file(tmp_path, points)
    tuning_file(tmp_path, band_ends(points), name="tuning_fine.txt", step=1e-12)
    result = run_command("tuning", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "coverage_margin_mhz = " in result.stdout
    assert "dead_points = 0" in result.stdout
    assert "step_halving_mhz = " in result.stdout


def test_command_needs_the_fine_ends(tmp_path):
    tuning_file(tmp_path, sweep([10.6e9, 10.45e9, 10.3e9]))
    result = run_command("tuning", tmp_path)
    assert result.returncode != 0
    assert "tuning_fine.txt: no such file" in result.stderr


# ---------------------------------------------------------------- integrator lag
def trapezoidal_read(hertz, step):
    """Frequency that a trapezoidal integration at a fixed step shows for a
    circuit that runs at hertz."""
    return 2 * math.atan(math.pi * hertz * step) / (2 * math.pi * step)


def test_tank_frequency_undoes_the_trapezoidal_lag():
    read = trapezoidal_read(9.62e9, 2e-12)
    assert read == pytest.approx(9.62e9 * (1 - (2 * math.pi * 9.62e9 * 2e-12) ** 2 / 12), rel=1e-5)
    assert measure.tank_frequency(read, 2e-12, 2e-12) == pytest.approx(9.62e9, rel=1e-12)


def test_tank_frequency_scales_with_the_step_squared():
    lag_2ps = measure.tank_frequency(10e9, 2e-12, 2e-12) / 10e9 - 1
    lag_1ps = measure.tank_frequency(10e9, 1e-12, 2e-12) / 10e9 - 1
    assert lag_2ps == pytest.approx((2 * math.pi * 10e9 * 2e-12) ** 2 / 12, rel=1e-2)
    assert lag_2ps / lag_1ps == pytest.approx(4, rel=1e-2)


def test_unequal_steps_act_as_their_cube_mean():
    steps = [2e-12] * 300 + [1e-12] * 200
    phase = sum(2 * math.atan(2 * math.pi * 10e9 * step / 2) for step in steps)
    read = phase / (2 * math.pi * sum(steps))
    effective = math.sqrt(sum(step ** 3 for step in steps) / sum(steps))
    assert measure.tank_frequency(read, effective, 2e-12) == pytest.approx(10e9, rel=2e-6)
    assert abs(measure.tank_frequency(read, 2e-12, 2e-12) / 10e9 - 1) > 2e-4


def test_tank_frequency_refuses_a_step_above_its_limit():
    with pytest.raises(measure.MeasureError, match="exceeds the limit"):
        measure.tank_frequency(10e9, 2.1e-12, 2e-12)


@pytest.mark.parametrize("values", [(0, 2e-12, 2e-12), (-1e10, 2e-12, 2e-12), (math.nan, 2e-12, 2e-12),
                                    (1e10, 0, 2e-12), (1e10, 2e-12, -1), (1e12, 2e-12, 2e-12)])
def test_tank_frequency_refuses_bad_input(values):
    with pytest.raises(measure.MeasureError):
        measure.tank_frequency(*values)


def test_step_halving_takes_the_larger_move_in_both_orders():
    coarse = {(0, 0.3): 10.5e9, (15, 0.9): 9.5e9}
    assert measure.step_halving(coarse, {(0, 0.3): 10.5003e9, (15, 0.9): 9.5008e9}) == pytest.approx(0.8e6)
    assert measure.step_halving(coarse, {(0, 0.3): 10.5008e9, (15, 0.9): 9.4997e9}) == pytest.approx(0.8e6)


def test_step_halving_skips_a_dead_end():
    coarse = {(0, 0.3): 10.5e9}
    assert measure.step_halving(coarse, {(0, 0.3): 10.5002e9, (15, 0.9): 9.7e9}) == pytest.approx(0.2e6)
    assert measure.step_halving(coarse, {(15, 0.9): 9.7e9}) is None


def test_repeated_point_fails(tmp_path):
    (tmp_path / "tuning.txt").write_text("0 0.3 1e10 0.8 0.8 2e-12 2e-12\n0 0.3 1.01e10 0.8 0.8 2e-12 2e-12\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.tuning_points(tmp_path / "tuning.txt")


# ---------------------------------------------------------------- sustained oscillation
def test_sustained_needs_the_floor_and_a_flat_envelope():
    assert measure.sustained(0.8, 0.8)
    assert measure.sustained(0.5, 0.52)
    assert not measure.sustained(0.8, 0.7)
    assert not measure.sustained(0.09, 0.095)


def test_ringing_point_withholds_coverage(tmp_path):
    points = sweep([10.6e9, 10.45e9, 10.3e9, 10.15e9, 10.0e9, 9.85e9, 9.7e9])
    tuning_file(tmp_path, points, {(6, 0.3): (0.6, 0.4)})
    tuning_file(tmp_path, band_ends(points), name="tuning_fine.txt", step=1e-12)
    result = run_command("tuning", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "coverage_margin_mhz" not in result.stdout.replace("coverage_live_margin_mhz", "")
    assert "dead_points = 1" in result.stdout
    assert "code 6 at Vctrl 0.3 V" in result.stderr


# ---------------------------------------------------------------- swing and wake
def wrdata_file(path, time, columns):
    rows = []
    for index, stamp in enumerate(time):
        rows.append(" ".join([f"{stamp:.9e}"] + [f"{column[index]:.9e}" for column in columns]))
    path.write_text("\n".join(rows) + "\n")


def woken_tank(amplitude, rise, stop=60e-9, step=2e-12):
    """Tank that starts 1 ns after en and grows as 1 - exp(-t/rise)."""
    def tank(t):
        if t < 1e-9:
            return 0.0
        return amplitude * (1 - math.exp(-(t - 1e-9) / rise)) * math.sin(2 * math.pi * 10e9 * t)
    time, value = sampled(tank, stop, step)
    enable = [0.0 if t < 0.5e-9 else 1.2 for t in time]
    return time, value, enable


def test_swing_case_reads_amplitude_and_wake():
    time, tank, enable = woken_tank(0.25, 4e-9)
    swing, wake = measure.swing_case(time, tank, enable, 1.2)
    assert swing == pytest.approx(0.5, rel=0.01)
    # 90% of the final amplitude at 1 ns + rise * ln(10), from en at 0.5 ns
    assert wake == pytest.approx(0.5e-9 + 4e-9 * math.log(10), abs=0.3e-9)


def test_unsettled_swing_fails():
    time, tank, enable = woken_tank(0.25, 20e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.swing_case(time, tank, enable, 1.2)


def test_swing_command_withholds_the_row_on_a_dead_case(tmp_path):
    time, tank, enable = woken_tank(0.25, 4e-9)
    wrdata_file(tmp_path / "swing_0_0.3.txt", time, [tank, enable])
    wrdata_file(tmp_path / "swing_15_0.9.txt", time, [[0.0 for _ in time], enable])
    result = run_command("swing", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode == 0, result.stderr
    assert "swing_mv_0_03 = " in result.stdout
    assert "vpp_diff_mv" not in result.stdout
    assert "wake_all_ns" not in result.stdout
    assert "case 15_0.9" in result.stderr


def test_swing_command_prints_the_least_swing_and_latest_wake(tmp_path):
    for name, amplitude, rise in (("0_0.3", 0.25, 4e-9), ("15_0.9", 0.22, 6e-9)):
        time, tank, enable = woken_tank(amplitude, rise)
        wrdata_file(tmp_path / f"swing_{name}.txt", time, [tank, enable])
    result = run_command("swing", tmp_path, SIGNOFF_VDD="1.2")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vpp_diff_mv"]) == pytest.approx(440, rel=0.01)
    assert float(figures["wake_all_ns"]) == pytest.approx(0.5 + 6 * math.log(10), abs=0.3)


def test_swing_needs_the_supply(tmp_path):
    result = run_command("swing", tmp_path)
    assert result.returncode != 0


def test_dead_tank_leaves_the_chain_figures_out(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    lines = [f"{k * 1e-11:.6e} {1e-4 * (-1) ** k:.6e} 0 {1.08 if k > 10 else 0}" for k in range(400)]
    (tmp_path / "chain.txt").write_text("\n".join(lines) + "\n")
    figures, missing = measure.chain_main(tmp_path)
    assert figures == {}
    assert missing and "does not oscillate" in missing[0]
