# ------------------------------------------------------------------------------
# calibration.py  Band calibration of lo_cal around the fitted model
# ------------------------------------------------------------------------------
"""Run as `python3 -m lo10g.calibration` (a signoff command bench). Fits the
model at the corner, measures the hold voltage, the growth rate and the bias
settling on the transistors, then runs lo_cal in cocotb around the model."""
import os
import sys
from pathlib import Path

from lo10g import core_points, model
from lo10g.agreement import MODES, fit_points, hold_voltage

TARGET_HZ = 10.0e9
SEED      = 7
WAKE_CODE = 8


def contain_margin_mhz(params, band):
    """Distance of 10.0 GHz inside the band's range over Vctrl 0.3 to 0.9 V."""
    low, high = model.band_range(params, band)
    return min(float(high) - TARGET_HZ, TARGET_HZ - float(low)) / 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    wanted = [(code, mode) for code in model.FIT_CODES for mode in MODES]
    deck = folder / "calibration.sp"
    core_points.write_deck(deck, f"lo10g calibration at {corner}: model fit, growth and bias settling",
                           wanted, growth_codes=model.FIT_CODES, wake_code=WAKE_CODE)
    core_points.run(deck, folder)
    points, wake = core_points.read_points(folder)
    if sorted((point["code"], point["mode"]) for point in points) != sorted(wanted) or wake is None:
        raise core_points.SimulationError("points.txt does not hold every point and the wake run of the deck")

    # Model at the corner
    v_hold = hold_voltage(points)
    fitted = fit_points(points, model.FIT_CODES)
    params = model.fit(fitted, v_hold, temp_c=float(os.environ.get("SIGNOFF_TEMP", "27")))
    rates = [core_points.growth_rate(folder, code)[0] for code in model.FIT_CODES]
    bias_at, _ = wake
    if bias_at <= 1e-9:
        raise core_points.SimulationError(f"vbias never settled within 1% in the wake run ({bias_at:.3g} s)")
    params = model.with_wake(params, model.FIT_CODES, rates, bias_at - 1e-9)
    model.save(params, folder / "model.json")
    print(f"fit_points = {len(fitted)}")
    print(f"fit_error_pct = {model.fit_error(params, fitted):.4f}")
    print(f"hold_v = {v_hold:.4f}")
    print(f"bias_settle_ns = {params.t_bias * 1e9:.3f}")
    for code, rate in zip(model.FIT_CODES, rates):
        print(f"growth_code{code}_per_ns = {rate * 1e-9:.4f}")
    print(f"model_wake_code{WAKE_CODE}_ns = {float(model.wake_time(params, WAKE_CODE, v_hold)) * 1e9:.3f}")

    # lo_cal around the model
    from lo10g.lo_cal_run import run_calibration
    result = run_calibration(params, v_hold, SEED, folder / "cocotb", model.DIVIDER_INPUT_VPP)
    for step, (code, count) in enumerate(result["counts"], 1):
        print(f"# step {step}: code {code}, {count} counts")
        print(f"count_step{step} = {count}")
    print(f"band = {result['band']}")
    print(f"cal_error = {int(bool(result['cal_error']))}")
    if result["cal_done_us"] is None:
        print("# cal_done never rose")
    else:
        print(f"cal_time_us = {result['cal_done_us']:.4f}")
    print(f"contain_margin_mhz = {contain_margin_mhz(params, result['band']):.2f}")
    print(f"cpu_s = {core_points.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(core_points.run_bench(main))
