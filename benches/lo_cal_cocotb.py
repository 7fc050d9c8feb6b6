# ------------------------------------------------------------------------------
# lo_cal_cocotb.py  cocotb cases of lo_cal around the behavioural model
# ------------------------------------------------------------------------------
import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from lo10g import model
from lo10g.lo_cal_env import ModelOscillator, now_ps, raise_en, start_ref_clock

TIMEOUT_US = 12.0
HELD_NS    = 1000
OUTPUTS    = ("bypass", "hold", "band", "cal_done", "cal_error")


def read(signal):
    """Value of a signal, or None while any bit is X or Z."""
    value = signal.value
    return int(value) if value.is_resolvable else None


def outputs_quiet(dut):
    return all(read(getattr(dut, name)) == 0 for name in OUTPUTS)


# ---------------------------------------------------------------- count monitor
async def record_counts(dut, counts):
    """Band and count of each window, read where lo_cal reads them."""
    while True:
        await FallingEdge(dut.window)
        code = read(dut.band)
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await ReadOnly()
        counts.append([code, read(dut.count)])


# ---------------------------------------------------------------- bypass width
async def bypass_width(dut, start_ps, widths):
    await FallingEdge(dut.bypass)
    widths.append((now_ps() - start_ps) / 1000)


# ---------------------------------------------------------------- disturbance
async def disturb(dut, case, rng, start_ps):
    """Drop en or pulse rst_n mid-search; returns the time of the restart and the quiet check."""
    kind = case["disturb"]["kind"]
    await Timer(round(case["disturb"]["at_us"] * 1e6 - (now_ps() - start_ps)), "ps")
    low_ps = round(case["disturb"]["for_ns"] * 1000)
    if kind == "en_drop":
        dut.en.value = 0
    elif kind == "rst_pulse":
        dut.rst_n.value = 0
    else:
        raise ValueError(f"unknown disturbance {kind}")
    await Timer(low_ps // 2, "ps")
    quiet = outputs_quiet(dut)
    await Timer(low_ps - low_ps // 2, "ps")
    if kind == "en_drop":
        restart_ps = await raise_en(dut, 1 + rng.random() * 18)
    else:
        dut.rst_n.value = 1
        restart_ps = now_ps()
    return restart_ps, quiet


# ---------------------------------------------------------------- one case
async def run_case(dut, case):
    rng = random.Random(case["seed"])
    params = model.Params(**case["params"])

    dut.rst_n.value = 0
    dut.en.value = 0
    dut.cal_en.value = int(case.get("cal_en", 1))
    dut.band_manual.value = int(case.get("band_manual", 0))
    await Timer(100, "ns")
    dut.rst_n.value = 1
    await Timer(100, "ns")

    oscillator = ModelOscillator(dut, params, case["v_hold"], case["vctrl"], rng, case["threshold_vpp"],
                                 stuck=case.get("stuck", False),
                                 gate_ns=case.get("gate_ns", 0.0)).start()
    counts = []
    monitor = cocotb.start_soon(record_counts(dut, counts))

    start_ps = await raise_en(dut, 1 + rng.random() * 18)
    quiet = None
    if case.get("disturb"):
        start_ps, quiet = await disturb(dut, case, rng, start_ps)
        del counts[:]
    widths = []
    bypass_watch = cocotb.start_soon(bypass_width(dut, start_ps, widths))

    # cal_done, or the timeout
    done_ps = None
    timeout = Timer(round(TIMEOUT_US * 1e6), "ps")
    if read(dut.cal_done) or await First(RisingEdge(dut.cal_done), timeout) is not timeout:
        done_ps = now_ps()
    await ReadOnly()
    band, error = read(dut.band), read(dut.cal_error)

    # outputs must hold while en stays high
    await Timer(HELD_NS, "ns")
    await ReadOnly()
    held = (read(dut.band), read(dut.cal_error), read(dut.cal_done)) == (band, error, int(done_ps is not None))
    hold_end = read(dut.hold)
    await RisingEdge(dut.ref_clk)

    bypass_watch.cancel()
    monitor.cancel()
    oscillator.stop()
    dut.en.value = 0
    await Timer(100, "ns")

    return {
        "name":        case["name"],
        "band":        band,
        "cal_error":   error,
        "cal_done_us": None if done_ps is None else (done_ps - start_ps) / 1e6,
        "counts":      counts,
        "held":        held,
        "hold_end":    hold_end,
        "bypass_ns":   widths[0] if widths else None,
        "quiet":       quiet,
        "first_edges_us": [(edge - start_ps) / 1e6 for edge in oscillator.first_edges_ps],
    }


# ---------------------------------------------------------------- test
@cocotb.test()
async def lo_cal_cases(dut):
    path = os.environ["LO_CAL_CASES"]
    with open(path) as handle:
        job = json.load(handle)

    start_ref_clock(dut)
    dut.div_clk.value = 0
    results = []
    for case in job["cases"]:
        results.append(await run_case(dut, case))

    with open(job["results"], "w") as handle:
        json.dump(results, handle, indent=1)
