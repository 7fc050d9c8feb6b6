# ------------------------------------------------------------------------------
# model.py  Behavioural model of the VCO and its band bank
# ------------------------------------------------------------------------------
"""Frequency, amplitude and wake time of the VCO against band code and Vctrl.

The half circuit of the tank is the T1 drain winding across the drain node,
which carries the drain capacitance, the band bank and C1 in series with the
source capacitance:

    1/w^2 = L_eff (C_d + code C_u + C1 C_s / (C1 + C_s))
    C_s   = C_s0 + C_var tanh((vctrl - v_mid) / v_width)

The amplitude is a plane in code and Vctrl through the fitted points. The wake
time is the bias settling time plus the growth of the tank from its thermal
level, kT/C, to 90% of the settled amplitude at the small-signal growth rate,
-G / 2C of the admittance across the drains at rest, a line in code. A code
gives divided edges only where that rate is positive and the amplitude reaches
the divider's design input of 400 mVpp.
"""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- design values
# Half circuit of the drawn core and T1: one drain winding with half the
# coupling to its twin (367.4 pH, k = 0.5), and C1 of 387 fF.
L_EFF_H   = 367.4e-12 * 1.5
C1_F      = 387e-15
# Width of the varactor's tanh. Three Vctrl points fix the centre, the span and
# the offset of C_s, so the width is held at the thin-oxide accumulation
# varactor's value rather than fitted.
V_WIDTH_V = 0.25
BOLTZMANN = 1.380649e-23
# Least differential swing at the buffer input for which the divide-by-32
# chain is designed. Below it the chain gives no divided edge.
DIVIDER_INPUT_VPP = 0.400

FIT_CODES    = (2, 5, 11, 13)
HELD_OUT     = (0, 8, 15)
CODES        = range(16)
VCTRL_LOW    = 0.3
VCTRL_HIGH   = 0.9


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Params:
    c_drain:     float
    c_unit:      float
    c_source:    float
    c_var:       float
    v_mid:       float
    amp_offset:  float = math.nan
    amp_code:    float = 0.0
    amp_vctrl:   float = 0.0
    growth_rate: float = math.nan
    growth_code: float = 0.0
    t_bias:      float = math.nan
    temp_c:      float = 27.0
    v_hold:      float = 0.6


# ---------------------------------------------------------------- network
def source_capacitance(params, vctrl):
    return params.c_source + params.c_var * np.tanh((np.asarray(vctrl) - params.v_mid) / V_WIDTH_V)


def tank_capacitance(params, code, vctrl):
    c_s = source_capacitance(params, vctrl)
    return params.c_drain + np.asarray(code) * params.c_unit + C1_F * c_s / (C1_F + c_s)


def frequency(params, code, vctrl):
    """Oscillation frequency in Hz."""
    return 1 / (2 * math.pi * np.sqrt(L_EFF_H * tank_capacitance(params, code, vctrl)))


def amplitude(params, code, vctrl):
    """Differential swing at the buffer input in Vpp."""
    if not math.isfinite(params.amp_offset):
        raise ModelError("amplitude not fitted")
    swing = params.amp_offset + params.amp_code * np.asarray(code) + params.amp_vctrl * (np.asarray(vctrl) - params.v_hold)
    return np.maximum(swing, 0.0)


def wake_time(params, code, vctrl):
    """Enable to the settled amplitude, in seconds."""
    if not (math.isfinite(params.growth_rate) and math.isfinite(params.t_bias)):
        raise ModelError("wake time not fitted: growth rate or bias settling missing")
    rate = growth(params, code)
    if np.any(rate <= 0):
        raise ModelError(f"the tank does not grow at code {code}")
    thermal_vpp = 2 * math.sqrt(2) * np.sqrt(BOLTZMANN * (params.temp_c + 273.15) / tank_capacitance(params, code, vctrl))
    return params.t_bias + np.log(0.9 * amplitude(params, code, vctrl) / thermal_vpp) / rate


def growth(params, code):
    """Small-signal growth rate of the tank at rest, 1/s."""
    if not (math.isfinite(params.growth_rate) and math.isfinite(params.growth_code)):
        raise ModelError("growth rate not fitted")
    return params.growth_rate + params.growth_code * np.asarray(code)


def divides(params, code, vctrl, threshold_vpp):
    """Whether the divider sees edges: the tank grows and its settled swing at
    the buffer input reaches threshold_vpp."""
    try:
        threshold = float(threshold_vpp)
    except (TypeError, ValueError):
        raise ModelError(f"divider threshold {threshold_vpp!r} is not a number") from None
    if not (math.isfinite(threshold) and threshold > 0):
        raise ModelError(f"divider threshold {threshold_vpp!r} is not a positive swing")
    live = (growth(params, code) > 0) & (amplitude(params, code, vctrl) >= threshold)
    return bool(live) if np.ndim(live) == 0 else live


def band_range(params, code, low=VCTRL_LOW, high=VCTRL_HIGH):
    """Lowest and highest frequency of a band over the Vctrl range."""
    return frequency(params, code, high), frequency(params, code, low)


# ---------------------------------------------------------------- fit
def fit(points, v_hold, temp_c=27.0):
    """Fit the network to (code, vctrl, frequency_hz, swing_vpp) points.

    Every point must come from a sustained oscillation. Vctrl of the hold points
    is the measured hold voltage, never 0.6 V by name.
    """
    from scipy.optimize import least_squares

    points = [tuple(float(value) for value in point) for point in points]
    if len(points) < 6:
        raise ModelError(f"{len(points)} sustained points, at least 6 are needed")
    codes = sorted({point[0] for point in points})
    levels = sorted({round(point[1], 3) for point in points})
    if len(codes) < 2 or len(levels) < 3:
        raise ModelError(f"points span codes {codes} and Vctrl {levels}: two codes and three Vctrl values are needed")
    code, vctrl, freq, swing = (np.array(column) for column in zip(*points))
    if np.any(freq <= 0) or np.any(~np.isfinite(freq)):
        raise ModelError("a frequency is not a positive number")

    # Frequencies in GHz and capacitances in fF keep the problem scaled.
    def residual(x):
        trial = Params(c_drain=x[0] * 1e-15, c_unit=x[1] * 1e-15, c_source=x[2] * 1e-15,
                       c_var=x[3] * 1e-15, v_mid=x[4])
        return (frequency(trial, code, vctrl) - freq) / freq

    start = [250.0, 12.0, 300.0, 60.0, 0.5]
    bounds = ([0.0, 0.0, 1.0, 0.0, -0.5], [2000.0, 100.0, 5000.0, 2000.0, 1.5])
    result = least_squares(residual, start, bounds=bounds, x_scale=[100, 10, 100, 50, 0.2])
    if not result.success:
        raise ModelError(f"least squares did not converge: {result.message}")

    # Amplitude plane
    design = np.column_stack([np.ones_like(code), code, vctrl - v_hold])
    amp, *_ = np.linalg.lstsq(design, swing, rcond=None)
    x = result.x
    return Params(c_drain=x[0] * 1e-15, c_unit=x[1] * 1e-15, c_source=x[2] * 1e-15,
                  c_var=x[3] * 1e-15, v_mid=float(x[4]), amp_offset=float(amp[0]),
                  amp_code=float(amp[1]), amp_vctrl=float(amp[2]), temp_c=temp_c, v_hold=v_hold)


def with_wake(params, codes, rates, t_bias):
    """Growth rates at the hold voltage against code, and the bias settling time."""
    slope, offset = np.polyfit(np.asarray(codes, float), np.asarray(rates, float), 1)
    return dataclasses.replace(params, growth_rate=float(offset), growth_code=float(slope), t_bias=float(t_bias))


def fit_error(params, points):
    """Worst relative frequency error over the points, in percent."""
    return max(abs(float(frequency(params, point[0], point[1])) / point[2] - 1) * 100 for point in points)


# ---------------------------------------------------------------- files
def save(params, path):
    Path(path).write_text(json.dumps(dataclasses.asdict(params), indent=2) + "\n")


def load(path):
    try:
        values = json.loads(Path(path).read_text())
        return Params(**values)
    except (OSError, ValueError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None


# ---------------------------------------------------------------- corner sets
def _corner_sets():
    path = Path(__file__).with_name("model_corners.json")
    if not path.is_file():
        return {}
    return {name: Params(**values) for name, values in json.loads(path.read_text())["corners"].items()}


# Fitted at each locked corner by the calibration bench; the logic bench runs
# lo_cal around these.
CORNERS = _corner_sets()
