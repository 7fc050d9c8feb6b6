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
    or before gate_ns after en. A code that does not divide at its operating point
    (model.divides at threshold_vpp) gives no edge, and the next live code wakes
    from rest. With stuck set, div_clk never moves.
    """

    def __init__(self, dut, params, v_hold, vctrl, rng, threshold_vpp, stuck=False, gate_ns=0.0):
        self.dut       = dut
        self.params    = params
        self.v_hold    = v_hold
        self.vctrl     = vctrl
        self.rng       = rng
        self.threshold = threshold_vpp
        self.stuck     = stuck
        self.gate_ns   = gate_ns
        self.first_edges_ps = []
        self._frequency = {}
        self._live = {}
        self._task = None

        # a missing threshold or an unfitted model fails before the first edge
        model.divides(params, 8, v_hold, threshold_vpp)

    def operating_point(self):
        band = int(self.dut.band.value)
        voltage = self.v_hold if int(self.dut.hold.value) else self.vctrl
        return band, voltage

    def frequency(self, band, voltage):
        key = (band, voltage)
        if key not in self._frequency:
            self._frequency[key] = float(model.frequency(self.params, band, voltage))
        return self._frequency[key]

    def divides(self, band, voltage):
        key = (band, voltage)
        if key not in self._live:
            self._live[key] = model.divides(self.params, band, voltage, self.threshold)
        return self._live[key]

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

    async def _wait(self, until_ps, en_fall):
        """Wait to until_ps. Gives "en" on a falling en, "dead" as soon as lo_cal
        drives a code that does not divide, else "time"."""
        dut = self.dut
        read_only = False
        while True:
            delay = round(until_ps) - now_ps()
            if delay <= 0:
                if not read_only:
                    return "time" if int(dut.en.value) else "en"
                delay = 1
            timer = Timer(delay, "ps")
            fired = await First(timer, en_fall, dut.band.value_change, dut.hold.value_change)
            if fired is en_fall:
                return "en"
            if fired is timer:
                return "time" if int(dut.en.value) else "en"

            # band or hold moved: judge the settled operating point
            await ReadOnly()
            read_only = True
            if not int(dut.en.value) or not self.divides(*self.operating_point()):
                # no write in the read-only phase, so leave it first
                await Timer(1, "ps")
                return "dead" if int(dut.en.value) else "en"

    async def _burst(self, en_ps):
        dut = self.dut
        en_fall = FallingEdge(dut.en)
        earliest_ps = en_ps + self.gate_ns * 1000
        wake_from_ps = en_ps
        while True:
            # dead code: div_clk low until lo_cal drives a live one
            point = self.operating_point()
            while not self.divides(*point):
                if await First(en_fall, dut.band.value_change, dut.hold.value_change) is en_fall:
                    return
                await ReadOnly()
                if not int(dut.en.value):
                    await Timer(1, "ps")
                    return
                point = self.operating_point()
                wake_from_ps = now_ps()

            # a live code wakes from rest, like en
            wake_ps = float(model.wake_time(self.params, *point)) * 1e12
            period_ps = DIVIDE_RATIO / self.frequency(*point) * 1e12
            edge_ps = max(wake_from_ps + wake_ps, earliest_ps) + self.rng.random() * period_ps
            self.first_edges_ps.append(edge_ps)

            # Edge times are kept unrounded and each wait runs to an absolute time,
            # so the 1 ps step of the simulator never accumulates over a window.
            # The tank dies with en, so every wait also ends on a falling en.
            while True:
                state = await self._wait(edge_ps, en_fall)
                if state == "en":
                    return
                point = self.operating_point()
                if state == "dead" or not self.divides(*point):
                    break
                dut.div_clk.value = 1
                period_ps = DIVIDE_RATIO / self.frequency(*point) * 1e12

                state = await self._wait(edge_ps + period_ps / 2, en_fall)
                dut.div_clk.value = 0
                if state == "en":
                    return
                if state == "dead":
                    break
                edge_ps += period_ps
