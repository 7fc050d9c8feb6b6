# ------------------------------------------------------------------------------
# lo_cal_env.py  Model oscillator and clock drivers for lo_cal in cocotb
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from lo10g import model

REF_PERIOD_NS = 20
DIVIDE_RATIO  = 32


def now_ps():
    return get_sim_time("ps")


# ---------------------------------------------------------------- reference clock and en
def start_ref_clock(dut):
    return cocotb.start_soon(Clock(dut.ref_clk, REF_PERIOD_NS, unit="ns").start())


async def raise_en(dut, before_edge_ns):
    """Raise en before_edge_ns ahead of a ref_clk rising edge (0 < before_edge_ns < 20)."""
    if not 0 < before_edge_ns < REF_PERIOD_NS:
        raise ValueError(f"en offset {before_edge_ns} ns is outside one ref_clk period")
    await RisingEdge(dut.ref_clk)
    await Timer(round((REF_PERIOD_NS - before_edge_ns) * 1000), "ps")
    dut.en.value = 1
    return now_ps()


# ---------------------------------------------------------------- model oscillator
class ModelOscillator:
    """Drives div_clk at the model's frequency over 32 for the band that lo_cal drives.

    The tuning voltage is v_hold while hold is asserted and vctrl otherwise. Every
    rise of en wakes the tank again, and no edge comes before the model's wake time
    or before gate_ns after en. With stuck set, div_clk never moves.
    """

    def __init__(self, dut, params, v_hold, vctrl, rng, stuck=False, gate_ns=0.0):
        self.dut     = dut
        self.params  = params
        self.v_hold  = v_hold
        self.vctrl   = vctrl
        self.rng     = rng
        self.stuck   = stuck
        self.gate_ns = gate_ns
        self.first_edges_ps = []
        self._frequency = {}
        self._task = None

    def operating_point(self):
        band = int(self.dut.band.value)
        voltage = self.v_hold if int(self.dut.hold.value) else self.vctrl
        return band, voltage

    def frequency(self, band, voltage):
        key = (band, voltage)
        if key not in self._frequency:
            self._frequency[key] = float(model.frequency(self.params, band, voltage))
        return self._frequency[key]

    def start(self):
        self.dut.div_clk.value = 0
        if not self.stuck:
            self._task = cocotb.start_soon(self._run())
        return self

    def stop(self):
        if self._task is not None and not self._task.done():
            self._task.cancel()
        self._task = None
        self.dut.div_clk.value = 0

    async def _run(self):
        dut = self.dut
        while True:
            if not int(dut.en.value):
                await RisingEdge(dut.en)
                await ReadOnly()
            await self._burst(now_ps())
            dut.div_clk.value = 0

    async def _burst(self, en_ps):
        dut = self.dut
        band, voltage = self.operating_point()
        wake_ps = float(model.wake_time(self.params, band, voltage)) * 1e12
        period_ps = DIVIDE_RATIO / self.frequency(band, voltage) * 1e12
        edge_ps = en_ps + max(wake_ps, self.gate_ns * 1000) + self.rng.random() * period_ps
        self.first_edges_ps.append(edge_ps)

        # Edge times are kept unrounded and each wait runs to an absolute time,
        # so the 1 ps step of the simulator never accumulates over a window.
        # The tank dies with en, so every wait also ends on a falling en.
        en_fall = FallingEdge(dut.en)
        while True:
            delay = round(edge_ps) - now_ps()
            if delay > 0 and await First(Timer(delay, "ps"), en_fall) is en_fall:
                return
            if not int(dut.en.value):
                return
            dut.div_clk.value = 1
            period_ps = DIVIDE_RATIO / self.frequency(*self.operating_point()) * 1e12

            delay = round(edge_ps + period_ps / 2) - now_ps()
            if delay > 0 and await First(Timer(delay, "ps"), en_fall) is en_fall:
                return
            dut.div_clk.value = 0
            edge_ps += period_ps
