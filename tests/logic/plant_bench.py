# ------------------------------------------------------------------------------
# plant_bench.py   the plant closed around the logic, edge by edge
# ------------------------------------------------------------------------------
"""Drives fb_clk, s[2:0], sf[2:0], ph[1:0] and lks of restrobe_ctrl from a model.plant.Plant.

The ring advances continuously at the frequency the plant gives for the controls read at
each reference edge. Each ring edge steps div5 (held at 110 while div_rstb is low); fb is
s0. The PFD pairs the n-th fb edge after div5's release with the n-th reference edge, and
the pump acts once a reference cycle on that phase. The ring's buffered phases ph = {Q, I}
read 01, 11, 10, 00 a quarter cycle each from I's rising edge; div5's state moves
STATE_AFTER_PH after ph0 rises, and its copy sf takes it SF_AFTER_Q after Q falls
(model.calibration).
"""
import math
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.calibration import SF_AFTER_Q, STATE_AFTER_PH
from model.plant import Loop, Plant

CASES = Path(__file__).resolve().parent.parent / "cases"
T_REF_PS = 7500
T_HOST_PS = 9730            # the host's register clock, unrelated to the reference (R29)
SEQUENCE = (0b110, 0b100, 0b001, 0b011, 0b010)
QUADRANTS = (0b01, 0b11, 0b10, 0b00)   # {Q, I} from I's rising edge, a quarter each


def corner(name, **changes):
    return Plant.from_file(CASES / f"plant_{name}.toml", **changes)


class PlantBench:
    def __init__(self, dut, plant, start_phase_deg=0.0, jitter_ps=0.0, smear_ps=0, seed=1,
                 state_after_ph=STATE_AFTER_PH):
        self.dut = dut
        self.plant = plant
        self.loop = Loop(plant)
        self.position = start_phase_deg / 360.0
        self.jitter_ps = jitter_ps
        self.smear_ps = smear_ps
        self.random = random.Random(seed)
        self.step = 0
        self.div_running = False
        self.ref_times = []
        self.fb_times = []
        self.theta = None
        self.release_theta = []
        self.f_ring = 0.0
        self.controls = {}
        self.t0 = None
        # the marks of a ring cycle, as fractions of it from the edge that steps div5 (0):
        # ph0 rose state_after_ph before it (at the lock frequency)
        lead = state_after_ph * plant.ring_aim
        self.marks = sorted([(0.0, None)] + [((m / 4 - lead) % 1.0, m) for m in range(4)]
                            + [((3 / 4 - lead + SF_AFTER_Q * plant.ring_aim) % 1.0, "sf")],
                            key=lambda mark: mark[0])
        self.state = SEQUENCE[0]

    def set_plant(self, plant):
        self.plant = plant
        self.loop.plant = plant

    # ---- controls ---------------------------------------------------------------------
    def read_controls(self):
        d = self.dut
        c = {name: int(getattr(d, name).value) for name in
             ("bias_en", "vco_en", "cp_en", "preset", "div_rstb", "ring_code", "band")}
        self.controls = c
        return c

    def ring_frequency(self):
        c = self.controls
        if not c.get("bias_en"):
            return 0.0
        return self.plant.ring(c["ring_code"], c["band"], self.loop.vctrl, bool(c["vco_en"]))

    # ---- events -------------------------------------------------------------------------
    def drive_state(self, value):
        self.dut.s.value = value
        self.dut.fb_clk.value = value & 1
        self.state = value

    def copy_state(self):
        # qcap's copy as Q falls: the state then, settled long since
        self.dut.sf.value = self.state

    def ring_edge(self, now):
        # events come fb_delay after the ring edge that clocks div5; div_rstb moves only on
        # clk_ref's falling edge, so a release inside that delay is seen at the next edge
        released = int(self.dut.div_rstb.value)
        if released and not self.div_running:
            fall = self.t0 - T_REF_PS // 2
            t_rise = fall + ((now - fall) // T_REF_PS) * T_REF_PS
            released = now - self.plant.fb_delay * 1e12 >= t_rise
        if not released:
            self.step = 0
            self.div_running = False
            self.drive_state(SEQUENCE[0])
            return None
        if not self.div_running:
            self.div_running = True
            self.ref_times, self.fb_times = [], []
        old = SEQUENCE[self.step]
        self.step = (self.step + 1) % len(SEQUENCE)
        new = SEQUENCE[self.step]
        if new == 0b001:
            self.fb_times.append(now)
        if self.smear_ps and (old, new) == (0b100, 0b001):
            # the two bits of this change part by a few ps: a sample can read 000 or 101
            self.drive_state(self.random.choice((0b000, 0b101)))
            return new
        self.drive_state(new)
        return None

    def ref_edge(self, now):
        c = self.read_controls()
        if c["preset"]:
            self.loop.preset()
        lks = 1
        if self.div_running:
            self.ref_times.append(now)
            k = len(self.ref_times) - 2
            if k >= 0:
                fb = self.fb_times[k] if len(self.fb_times) > k else now
                self.theta = (fb - self.ref_times[k]) * 1e-12
                if k == 0 and c["cp_en"]:
                    self.release_theta.append(self.theta)
                if c["cp_en"]:
                    self.loop.cycle(self.theta)
                lks = int(self.loop.lks(self.theta))
        self.dut.lks.value = lks

    def next_mark(self, phase):
        """The first mark after phase (ring cycles): (its phase, its tag)."""
        base = math.floor(phase)
        for n in (base, base + 1):
            for x, tag in self.marks:
                if n + x > phase + 1e-9:
                    return n + x, tag
        raise AssertionError("no mark within two ring cycles")

    async def run(self):
        # the ring's phase (cycles) at an anchor time (ps), and the pending mark as (ideal
        # time, emitted time, phase, tag); a new frequency applies from the anchor on
        self.t0 = get_sim_time("ps")
        next_ref = self.t0
        anchor, phase = float(self.t0), self.position % 1.0
        pending = None
        next_mark = None
        cycle_jitter = 0.0
        while True:
            now = get_sim_time("ps")
            if next_mark is None and self.f_ring > 0:
                p, tag = self.next_mark(phase)
                t_ideal = anchor + (p - phase) / self.f_ring * 1e12
                # one jitter a ring cycle, from I's rise: I, Q and the state it clocks move
                # together, as they come from the same ring edge
                if tag == 0 and self.jitter_ps:
                    cycle_jitter = self.random.gauss(0.0, self.jitter_ps)
                next_mark = (t_ideal, max(round(t_ideal + cycle_jitter), now + 1), p, tag)
            times = [next_ref] + ([next_mark[1]] if next_mark else []) + \
                    ([pending[0]] if pending else [])
            t_next = min(times)
            if t_next > now:
                await Timer(t_next - now, unit="ps")
            now = t_next
            if pending and pending[0] == now:
                self.drive_state(pending[1])
                pending = None
            if next_mark and next_mark[1] == now:
                anchor, phase, tag = next_mark[0], next_mark[2], next_mark[3]
                next_mark = None
                if tag is None:
                    state = self.ring_edge(now)
                    if state is not None:
                        pending = (now + self.smear_ps, state)
                elif tag == "sf":
                    self.copy_state()
                else:
                    self.dut.ph.value = QUADRANTS[tag]
            if next_ref == now:
                self.ref_edge(now)
                f_new = self.ring_frequency()
                if next_mark is None or next_mark[0] > now:
                    # re-anchored at now, unless a mark emitted late (its jitter) leaves the
                    # ring's ideal phase past the next mark: that mark is not skipped
                    ahead = phase + self.f_ring * (now - anchor) * 1e-12
                    if now > anchor and ahead < self.next_mark(phase)[0]:
                        phase, anchor = ahead, float(now)
                    next_mark = None
                self.f_ring = f_new
                next_ref += T_REF_PS


async def start(dut, plant, host_ps=T_HOST_PS, **options):
    """Reset, clocks and plant; returns the bench and the time reset was released (ps)."""
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.fb_clk.value = 0
    dut.s.value = 0b110
    dut.sf.value = 0b110
    dut.ph.value = 0b00
    dut.lks.value = 1
    bench = PlantBench(dut, plant, **options)
    Clock(dut.clk_ref, T_REF_PS, unit="ps").start(start_high=False)
    Clock(dut.clk_host, host_ps, unit="ps").start(start_high=False)
    await Timer(T_REF_PS // 2, unit="ps")
    cocotb.start_soon(bench.run())
    await Timer(4 * T_REF_PS, unit="ps")
    dut.rst_n.value = 1
    return bench, get_sim_time("ps")
