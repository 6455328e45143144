# ------------------------------------------------------------------------------
# meter_bench.py   ring_meter's quarter counts against the ring's own time
# ------------------------------------------------------------------------------
"""Design review R33: a window end that falls between I's rising edge and div5's step must
not read a whole ring cycle low. The ring runs at a fixed period; I and Q (ph) follow its edge
by the phase buffers' delay, div5's state by the clock buffer's and div5's, and its copy sf
(qcap) by Q's fall and the copy's own delay. Window ends are
swept across one ring cycle in 10 ps steps (the ring slips 10 ps against clk between
windows), with the fast and slow delays, at a ring period that puts both ends at the same
phase and at one that does not. Each count must lie within one quarter of the window's true
length in quarters, 4 x len x T_clk / T_ring.
"""
import heapq

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

T_CLK_PS = 15000            # clk_half
SEQUENCE = (0b110, 0b100, 0b001, 0b011, 0b010)    # div5's states; fb is s0
QUADRANTS = (0b01, 0b11, 0b10, 0b00)               # {Q, I} a quarter each from I's rise
STEP_PS = 10
LEN = 4                     # clk_half cycles: the lock and trim windows' length
# (ph0, state) after I's differential crossing, ps: a transistor deck of the fifth-tap
# slices, the phase pair and div5, driven by the ring's phases at 667 MHz (2026-12-22): ph0
# 286 / 350 / 432 ps and the state 327-355 / 400-453 / 497-600 ps at fast / tt / slow; the
# sweep takes the fast corner's shortest gap and the slow corner's longest. sf, the state's
# copy as Q falls (qcap), moves after Q's fall by 32-67 ps at fast and 54-133 ps at slow
# (qcap bench at 800 MHz, 2026-12-23); the sweep takes the later end at each.
DELAYS = {"fast": (286, 327, 67), "slow": (432, 600, 133)}


class Ring:
    """I, Q and div5's state of a ring of period t_ps; slip() delays the next cycle."""

    def __init__(self, dut, t_ps, ph_ps, s_ps, sf_ps):
        self.dut, self.t, self.ph, self.s, self.sf = dut, t_ps, ph_ps, s_ps, sf_ps
        self.extra = 0
        self.step = 0

    def slip(self, ps):
        self.extra += ps

    def cycle_events(self, t_i):
        q = self.t / 4
        ev = [(round(t_i + self.ph + m * q), 0, ("ph", QUADRANTS[m])) for m in range(4)]
        ev.append((round(t_i + self.s), 1, ("s", None)))
        ev.append((round(t_i + self.ph + 3 * q + self.sf), 2, ("sf", None)))
        return ev

    async def run(self, t_first):
        heap = []
        t_i = float(t_first)
        n = 0
        for e in self.cycle_events(t_i):
            heapq.heappush(heap, (*e[:2], n, e[2]))
        while True:
            t, _, k, (kind, value) = heapq.heappop(heap)
            now = get_sim_time("ps")
            if t > now:
                await Timer(t - now, unit="ps")
            if kind == "ph":
                self.dut.ph.value = value
                if value == QUADRANTS[0]:
                    # this cycle's first event: schedule the next cycle's
                    t_i += self.t + self.extra
                    self.extra = 0
                    n += 1
                    for e in self.cycle_events(t_i):
                        heapq.heappush(heap, (*e[:2], n, e[2]))
            elif kind == "sf":
                self.dut.sf.value = SEQUENCE[self.step]
            else:
                self.step = (self.step + 1) % len(SEQUENCE)
                v = SEQUENCE[self.step]
                self.dut.s.value = v
                self.dut.fb_clk.value = v & 1


async def window(dut, length):
    """One window of `length` clk edges: its count."""
    await RisingEdge(dut.clk)
    dut.len.value = length
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    while True:
        await RisingEdge(dut.clk)
        await Timer(1, unit="ps")
        if int(dut.done.value):
            return int(dut.count.value)


async def sweep(dut, name, t_ring_ps):
    """Window ends over one ring cycle in STEP_PS steps: the worst count error, quarters."""
    ph_ps, s_ps, sf_ps = DELAYS[name]
    dut.rst_n.value = 0
    dut.fb_rst_n.value = 0
    dut.start.value = 0
    dut.clear.value = 0
    dut.len.value = 0
    dut.s.value = SEQUENCE[0]
    dut.sf.value = SEQUENCE[0]
    dut.ph.value = QUADRANTS[3]
    dut.fb_clk.value = 0
    clock = cocotb.start_soon(Clock(dut.clk, T_CLK_PS, unit="ps").start())
    await Timer(3 * T_CLK_PS, unit="ps")
    dut.rst_n.value = 1
    dut.fb_rst_n.value = 1
    ring = Ring(dut, t_ring_ps, ph_ps, s_ps, sf_ps)
    driver = cocotb.start_soon(ring.run(get_sim_time("ps") + 1000))
    await Timer(5 * T_CLK_PS, unit="ps")
    true = 4.0 * LEN * T_CLK_PS / t_ring_ps
    worst, errors = 0.0, []
    for k in range(int(t_ring_ps // STEP_PS)):
        count = await window(dut, LEN)
        err = count - true
        errors.append(err)
        worst = max(worst, abs(err))
        ring.slip(STEP_PS)
        await Timer(2 * T_CLK_PS, unit="ps")
    driver.cancel()
    clock.cancel()
    off = sum(1 for e in errors if abs(e) > 1.0 + 1e-9)
    dut._log.info(f"{name} delays (ph {ph_ps} ps, state {s_ps} ps, sf {sf_ps} ps after Q's "
                  f"fall), ring {t_ring_ps} ps: "
                  f"{len(errors)} window ends, worst error {worst:.2f} quarters, {off} over 1")
    assert off == 0, f"{name}, ring {t_ring_ps} ps: {off} of {len(errors)} counts more than " \
        f"one quarter off (worst {worst:.2f})"


@cocotb.test()
async def quarters_fast_locked(dut):
    await sweep(dut, "fast", 1500)


@cocotb.test()
async def quarters_slow_locked(dut):
    await sweep(dut, "slow", 1500)


@cocotb.test()
async def quarters_fast_free(dut):
    # a ring off the lock frequency: the window's two ends at different phases
    await sweep(dut, "fast", 1460)


@cocotb.test()
async def quarters_slow_free(dut):
    await sweep(dut, "slow", 1460)
