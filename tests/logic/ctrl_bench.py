# ------------------------------------------------------------------------------
# ctrl_bench.py   restrobe_ctrl closed around the plant model
# ------------------------------------------------------------------------------
import math

import cocotb
from cocotb.triggers import First, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import calibration as cal
from model.plant import DRAWN_RING_SLOW
from plant_bench import T_HOST_PS, T_REF_PS, corner, start

# the flag's budget (architecture, section 3): the schedule to the loop's release (7.5 us)
# and ACQUIRE's 2.5 us; the lock-time row itself is the model's settled lock (design review R27)
BUDGET_US = 10.0
ROW_US = 10.0                # the lock-time row: a second band pass adds a coarse window
A_CTRL, A_RING_OVR, A_BAND_OVR, A_TRIM_OFS, A_STATUS, A_FAIL, A_RING_CODE, A_BAND = range(8)
STATES = ("IDLE", "BIAS", "TRIM", "BAND", "ACQUIRE", "LOCKED", "FAIL")
OUTPUTS = ("ring_code", "band", "vco_en", "bias_en", "cp_en", "preset", "div_rstb", "locked",
           "lol", "cal_fail", "rdata", "busy")


# ---- helpers -------------------------------------------------------------------------
def now_us():
    return get_sim_time("ps") * 1e-6


READ_BACK_NS = 250           # a write reaches the host's read-back within two shadow loops


async def settled_port(dut):
    """busy low, then the read-back's time to follow."""
    while int(dut.busy.value):
        await RisingEdge(dut.clk_host)
    await Timer(READ_BACK_NS, unit="ns")


async def write(dut, addr, data, then=None):
    """One write on the host's clock: wait for busy low, hold we over one clk_host edge (and
    over a second with `then` as the data, which must not be taken), wait for the port."""
    while int(dut.busy.value):
        await RisingEdge(dut.clk_host)
    await FallingEdge(dut.clk_host)
    dut.addr.value = addr
    dut.wdata.value = data
    dut.we.value = 1
    await RisingEdge(dut.clk_host)
    await FallingEdge(dut.clk_host)
    if then is not None:
        assert int(dut.busy.value) == 1, "busy not raised by a write"
        dut.wdata.value = then
        await RisingEdge(dut.clk_host)
        await FallingEdge(dut.clk_host)
    dut.we.value = 0
    await settled_port(dut)


async def read(dut, addr):
    dut.addr.value = addr
    await Timer(1, unit="ps")
    return int(dut.rdata.value)


async def state(dut):
    return STATES[await read(dut, A_STATUS) & 7]


async def until(dut, signal, limit_us):
    """Wait for signal to rise, or cal_fail, or the limit; returns time waited (us)."""
    t = now_us()
    if not int(signal.value):
        await First(RisingEdge(signal), RisingEdge(dut.cal_fail), Timer(limit_us, unit="us"))
    waited = now_us() - t
    await Timer(1, unit="ns")
    return waited


async def until_state(dut, name, limit_us):
    t = now_us()
    while await state(dut) != name:
        assert now_us() - t < limit_us, f"no {name} within {limit_us} us"
        await Timer(30, unit="ns")


def band_error(plant, band):
    """|oscillator at v_mid - 15 f_ref| in bands at the chosen band, less the best's."""
    aim = plant.f_ref * plant.n_div5 * plant.n_ilfd
    dist = [abs(plant.band_centre(b) - aim) for b in range(16)]
    step = abs(plant.band_centre(band) - plant.band_centre(band + 1 if band < 15 else 14))
    return (dist[band] - min(dist)) / step


async def calibrates(dut, plant, label, budget_us=BUDGET_US, tie=False, **options):
    """Reset, calibrate and hold lock 1 us; checks the codes against the model's run. tie:
    the target lies midway between two bands, so a count one quarter apart may pick either
    (both are checked against the nearest); the lock time is then compared with the model's
    only where both picked the same band."""
    bench, t_reset = await start(dut, plant, **options)
    waited = await until(dut, dut.locked, 14.0)
    cause = await read(dut, A_FAIL)
    assert int(dut.locked.value) == 1, f"{label}: not locked after {waited:.2f} us " \
        f"(state {await state(dut)}, fail causes {cause:#04x})"
    lock_us = now_us() - t_reset * 1e-6
    # the flag against the plant, not against the state register it is decoded from: locked
    # says the last N_LOCK windows saw lks low, so the phase is inside the lks window now
    assert bench.theta is not None and abs(bench.theta) <= plant.lks_window, \
        f"{label}: locked with the phase {bench.theta} s outside the lks window"
    # the model's quarters as the bench drives them; the ring's phase at div5's release is
    # the model's own after some 2400 ring cycles, not the bench's, so the flag is compared
    # with the model's over eight starting phases (the lks window, 338 ps at fast, lets one
    # window more or less pass as the phase starts)
    kept = cal.STATE_AFTER_PH
    cal.STATE_AFTER_PH = options.get("state_after_ph", kept)
    try:
        model = cal.calibrate(plant, options.get("start_phase_deg", 0.0))
        flags = [model.us] + [cal.calibrate(plant, 45.0 * k).us for k in range(8)]
    finally:
        cal.STATE_AFTER_PH = kept
    ring, band = int(dut.ring_code.value), int(dut.band.value)
    dut._log.info(f"{label}: locked at {lock_us:.3f} us, ring {ring}, band {band}; model "
                  f"{model.us:.3f} us ({min(flags):.3f} to {max(flags):.3f} over eight starting phases), "
                  f"ring {model.ring_code}, band {model.band}")
    assert lock_us <= budget_us, f"{label}: lock at {lock_us:.3f} us > {budget_us} us"
    assert abs(ring - model.ring_code) <= 1, f"{label}: ring {ring}, model {model.ring_code}"
    assert band_error(plant, band) <= 0.15, f"{label}: band {band} is " \
        f"{band_error(plant, band):.2f} band further than the nearest"
    if band == model.band or not tie:
        assert min(flags) - 0.2 <= lock_us <= max(flags) + 0.2, \
            f"{label}: the model locks at {min(flags):.3f} to {max(flags):.3f} us"

    # lock kept, phase and vctrl in the window
    await Timer(1, unit="us")
    assert int(dut.locked.value) == 1 and int(dut.lol.value) == 0, f"{label}: lock not kept"
    v = bench.loop.vctrl
    assert plant.v_low <= v <= plant.v_high, f"{label}: vctrl {v:.3f} V outside the window"
    assert abs(bench.theta) < 100e-12, f"{label}: phase error {bench.theta * 1e12:.0f} ps"
    return bench, lock_us


async def rises(signal, seen):
    await RisingEdge(signal)
    seen.append(get_sim_time("ps"))


async def fails(dut, plant, label, **options):
    bench, t_reset = await start(dut, plant, **options)
    locks = []
    watcher = cocotb.start_soon(rises(dut.locked, locks))
    # six acquire attempts of up to M_ACQ windows each (2.7 us) after calibration (R27)
    await until(dut, dut.cal_fail, 32.0)
    await settled_port(dut)                    # the host's copy follows within two loops
    cause = await read(dut, A_FAIL)
    assert int(dut.cal_fail.value) == 1, f"{label}: no cal_fail (state {await state(dut)})"
    dut._log.info(f"{label}: cal_fail at {now_us() - t_reset * 1e-6:.2f} us, causes {cause:#04x}")
    await Timer(0.5, unit="us")
    assert int(dut.locked.value) == 0 and int(dut.cal_fail.value) == 1
    assert not locks, f"{label}: locked rose at {locks[0] * 1e-6:.2f} us"
    watcher.cancel()
    return cause


def midway(plant):
    """The plant with 15 f_ref at v_mid midway between its nominal band and the next."""
    k = cal.calibrate(plant).band
    a = plant.band_step
    aim = plant.f_ref * plant.n_div5 * plant.n_ilfd
    top = 2 * aim / (1 / math.sqrt(1 + a * k) + 1 / math.sqrt(1 + a * (k + 1)))
    return plant.but(vco_f_top=top), k


# ---- the ring code as wide as the top's pins ---------------------------------------------
@cocotb.test()
async def ring_code_width(dut):
    pins = corner("tt").ring_pins
    assert len(dut.ring_code) == pins, \
        f"ring_code is {len(dut.ring_code)} bits, the top's ring code has {pins} pins"


# ---- nominal calibration -------------------------------------------------------------
@cocotb.test()
async def nominal_tt(dut):
    await calibrates(dut, corner("tt"), "tt", jitter_ps=2.0)


@cocotb.test()
async def nominal_slow(dut):
    await calibrates(dut, corner("slow"), "slow", jitter_ps=2.0)


@cocotb.test()
async def nominal_fast(dut):
    await calibrates(dut, corner("fast"), "fast", jitter_ps=2.0)


# ---- target midway between two bands (design review R1) ----------------------------------
async def midway_case(dut, name):
    plant, k = midway(corner(name))
    bench, _ = await calibrates(dut, plant, f"midway {name}", tie=True)
    band = int(dut.band.value)
    assert band in (k, k + 1), f"band {band}, not {k} or {k + 1}"
    half = abs(plant.band_centre(k) - plant.band_centre(k + 1)) / 2 / plant.kvco(band)
    assert abs(abs(bench.loop.vctrl - plant.v_mid) - half) < 0.05, \
        f"vctrl {bench.loop.vctrl:.3f} V, half a band from v_mid is {half:.3f} V"


@cocotb.test()
async def midway_slow(dut):
    await midway_case(dut, "slow")


@cocotb.test()
async def midway_fast(dut):
    await midway_case(dut, "fast")


# ---- R9: a dead oscillator, injection too weak ------------------------------------------
@cocotb.test()
async def vco_dead(dut):
    await fails(dut, corner("tt", vco_alive=False), "dead VCO")


@cocotb.test()
async def injection_weak(dut):
    # a lock range of -1.1 to +0.8 %, a third of the probe step (one code, 3.3 %): no band
    # follows at two codes, and the band search ends at its rail
    cause = await fails(dut, corner("tt", injection=0.1), "weak injection")
    assert cause & 0b110, f"causes {cause:#04x}: neither the band search nor the proof"


def marginal_injection(plant):
    """The middle of the injection factors at which the model's calibration fails by the
    injection proof alone (design review R9: the band search's two codes)."""
    hits = [k / 400 for k in range(8, 400)
            if cal.calibrate(plant.but(injection=k / 400)).cause == "injection"]
    assert hits, "no injection factor fails the proof alone on this plant"
    return 0.5 * (hits[0] + hits[-1])


@cocotb.test()
async def injection_marginal(dut):
    # the lock range leaves the target between the searched band and the next: the band
    # kept lies beyond the tuning window's reach and the band across the target runs free
    # (the bank 1 % slow puts the target there at tt)
    plant = corner("tt")
    plant = plant.but(vco_f_top=0.99 * plant.vco_f_top)
    cause = await fails(dut, plant.but(injection=marginal_injection(plant)), "marginal injection")
    assert cause & 0b100, f"caught by causes {cause:#04x}, not by the injection proof"


# ---- R9: a healthy fast divider, upper lock edge 5 % above the aim, passes the proof
@cocotb.test()
async def proof_narrow_fast(dut):
    plant = corner("fast")
    code = cal.calibrate(plant).ring_code
    high = 1.05 * plant.ring_aim / plant.ring_free(code)
    await calibrates(dut, plant.but(lock_high=high), "fast, upper edge 5 % above the aim")


# ---- the drawn divider's ring at slow: 0.25 % a code and a lock range of about +-3 % --------
@cocotb.test()
async def drawn_slow(dut):
    await calibrates(dut, corner("slow", **DRAWN_RING_SLOW), "slow, the drawn divider's ring",
                     jitter_ps=2.0)


# ---- bands below the lower lock edge read the ring's free run ------------------------------
def free_below(plant, edge_hz, trial_band):
    """The plant with its lower lock edge at edge_hz; trial_band must then be below it."""
    code = cal.calibrate(plant).ring_code
    out = plant.but(lock_low=edge_hz / (plant.n_ilfd * plant.ring_free(code)))
    assert not out.injected(code, out.vco(trial_band, out.v_mid)), \
        f"band {trial_band} still locks: the case does not test a free run"
    return out


@cocotb.test()
async def free_run_below_slow(dut):
    # the specification's lower edge, 1.90 GHz: bands 8 and 12 read the free run
    plant = free_below(corner("slow"), 1.90e9, 8)
    await calibrates(dut, plant, "slow, lower edge 1.90 GHz", budget_us=ROW_US)


@cocotb.test()
async def free_run_below_fast(dut):
    # bank 3 % slower, lower edge 1.94 GHz: band 12 reads the free run after band 8 locked
    plant = corner("fast")
    plant = free_below(plant.but(vco_f_top=0.97 * plant.vco_f_top), 1.94e9, 12)
    await calibrates(dut, plant, "fast, bank -3 %, lower edge 1.94 GHz", budget_us=ROW_US)


# ---- trim offset 0: the ring's free run on the aim (R9) -------------------------------------
def centred(plant):
    """The plant with its lock range moved onto its trimmed free run (a divider whose free run
    sits at 3 f_ref), for a trim offset of 0."""
    k = 1 + cal.TRIM_OFFSET / 1024
    return plant.but(lock_low=plant.lock_low * k, lock_high=plant.lock_high * k)


async def offset_zero_case(dut, name):
    # a band whose ring runs free counts the aim at the trimmed code as a locked one does;
    # the band search's second code tells them apart
    plant = centred(corner(name))
    bench, t_reset = await start(dut, plant, jitter_ps=2.0)
    await Timer(100, unit="ns")
    await write(dut, A_TRIM_OFS, 0)
    t = now_us()
    await write(dut, A_CTRL, 0x81)
    await until(dut, dut.locked, 14.0)
    assert int(dut.locked.value) == 1, f"offset 0, {name}: not locked ({await state(dut)}, " \
        f"causes {await read(dut, A_FAIL):#04x})"
    lock_us = now_us() - t
    model = cal.calibrate(plant, trim_offset=0)
    ring, band = int(dut.ring_code.value), int(dut.band.value)
    dut._log.info(f"offset 0, {name}: locked {lock_us:.3f} us after the restart, ring {ring}, "
                  f"band {band}; model {model.us:.3f} us, ring {model.ring_code}, band {model.band}")
    assert abs(ring - model.ring_code) <= 1, f"ring {ring}, model {model.ring_code}"
    assert band_error(plant, band) <= 0.15, f"band {band}: {band_error(plant, band):.2f} band off"
    assert lock_us <= BUDGET_US, f"lock {lock_us:.3f} us after the restart"
    await Timer(1, unit="us")
    assert int(dut.locked.value) == 1 and abs(bench.theta) < 100e-12, "lock not kept"


@cocotb.test()
async def offset_zero_tt(dut):
    await offset_zero_case(dut, "tt")


@cocotb.test()
async def offset_zero_slow(dut):
    await offset_zero_case(dut, "slow")


# ---- calibration can't succeed: the ring can't reach its target ---------------------------
@cocotb.test()
async def ring_short(dut):
    # the ring's top code 10 % short of the trim's aim
    plant = corner("tt")
    aim = plant.ring_aim * (1 + cal.TRIM_OFFSET / 1024)
    speed = 0.9 * aim / plant.ring_free(cal.RING_TOP)
    cause = await fails(dut, plant.but(ring_speed=speed), f"ring at {speed:.2f} x speed")
    assert cause & 0b1, f"causes {cause:#04x}: trim did not end at its rail"


# ---- no lock: the pump is dead, every acquire attempt fails --------------------------------
@cocotb.test()
async def pump_dead(dut):
    cause = await fails(dut, corner("tt", pump_gain=0.0), "pump dead")
    assert cause & 0b10000, f"causes {cause:#04x}: not ended by the acquire attempts"


# ---- S3: one-count ambiguity kept in lock; loss and re-acquire ----------------------------
async def watch_counts(dut, seen):
    while True:
        await RisingEdge(dut.meas_done)
        await Timer(1, unit="ps")
        if int(dut.locked.value):
            seen.append(int(dut.meas_count.value))


@cocotb.test()
async def lock_loss(dut):
    plant = corner("tt")
    # ring edges jittered 10 ps rms about fb's static phase (the pump curve's zero, a few ps),
    # the state 10 ps after ph0 (the deck's shortest gap was 40 ps): window ends then fall on
    # a quarter boundary now and then, and read either neighbour
    bench, _ = await calibrates(dut, plant, "loss", jitter_ps=10.0, smear_ps=20,
                                state_after_ph=10e-12)
    counts = []
    watcher = cocotb.start_soon(watch_counts(dut, counts))
    await Timer(4, unit="us")
    aim = cal.RATIO * cal.W_LOCK
    off = [c for c in counts if c != aim]
    dut._log.info(f"counts in lock: {len(counts)} windows, {len(off)} off by one: {sorted(set(counts))}")
    assert counts and all(abs(c - aim) <= 1 for c in counts), f"counts {sorted(set(counts))}"
    assert off, "no one-count ambiguity met: the case does not test it"
    assert int(dut.locked.value) == 1 and int(dut.lol.value) == 0, "lock lost to the ambiguity"
    watcher.cancel()

    # injection gone for 1.5 us
    bench.set_plant(plant.but(vco_alive=False))
    await until(dut, dut.lol, 2.0)
    assert int(dut.lol.value) == 1 and int(dut.locked.value) == 0, "no lol"
    await Timer(1.5, unit="us")
    bench.set_plant(plant)
    waited = await until(dut, dut.locked, 8.0)
    assert int(dut.locked.value) == 1, f"not locked again ({await state(dut)})"
    dut._log.info(f"locked again {waited:.2f} us after the oscillator came back")
    assert int(dut.lol.value) == 0
    status = await read(dut, A_STATUS)
    assert status & 0x10, "lol sticky not set"
    assert (await read(dut, A_FAIL)) >> 6 == 1, "loss not counted"
    await write(dut, A_STATUS, 0x10)
    assert not (await read(dut, A_STATUS)) & 0x10, "lol sticky not cleared"


@cocotb.test()
async def three_losses(dut):
    plant = corner("tt")
    bench, _ = await calibrates(dut, plant, "three losses")
    for loss in range(3):
        bench.set_plant(plant.but(vco_alive=False))
        await until(dut, dut.lol, 2.0)
        assert int(dut.lol.value) == 1, f"loss {loss + 1}: no lol"
        if loss == 2:
            await until_state(dut, "TRIM", 1.0)
        await Timer(0.5, unit="us")
        bench.set_plant(plant)
        await until(dut, dut.locked, 12.0)
        assert int(dut.locked.value) == 1, f"loss {loss + 1}: not locked again"
    status = await read(dut, A_STATUS)
    assert status & 0x40, "re-calibration not flagged"
    assert (await read(dut, A_FAIL)) >> 6 == 0, "losses not cleared by re-calibration"


# ---- R11: the ring drifts out of its lock range; re-acquisition fails, so it re-calibrates
@cocotb.test()
async def drift_recal(dut):
    plant = corner("tt")
    bench, _ = await calibrates(dut, plant, "drift")
    code = int(dut.ring_code.value)
    bench.set_plant(plant.but(ring_speed=0.85))
    await until(dut, dut.lol, 2.0)
    assert int(dut.lol.value) == 1, "the drift did not lose lock"
    # up to six re-acquire attempts of M_ACQ windows each (R27) before it re-calibrates
    await until_state(dut, "TRIM", 20.0)
    waited = await until(dut, dut.locked, 14.0)
    assert int(dut.locked.value) == 1, f"not locked after re-calibration ({await state(dut)})"
    status = await read(dut, A_STATUS)
    assert status & 0x40, "re-calibration not flagged"
    new = int(dut.ring_code.value)
    dut._log.info(f"re-calibrated: ring {code} -> {new}, locked {waited:.2f} us after TRIM")
    assert new > code, "a slower ring needs a higher code"


# ---- reset in mid-state ---------------------------------------------------------------------
@cocotb.test()
async def reset_mid_band(dut):
    plant = corner("tt")
    bench, _ = await start(dut, plant)
    await until_state(dut, "BAND", 6.0)
    await Timer(0.4, unit="us")
    dut.rst_n.value = 0
    await Timer(50, unit="ns")
    for name in OUTPUTS:
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown in reset"
    assert int(dut.bias_en.value) == 0 and int(dut.vco_en.value) == 0
    assert int(dut.div_rstb.value) == 0 and int(dut.preset.value) == 1
    assert int(dut.locked.value) == 0 and int(dut.cal_fail.value) == 0
    dut.rst_n.value = 1
    t = now_us()
    await until(dut, dut.locked, 14.0)
    assert int(dut.locked.value) == 1, "no lock after the reset"
    assert now_us() - t <= BUDGET_US + 0.1, f"lock {now_us() - t:.2f} us after the reset"


@cocotb.test()
async def restart_mid_band(dut):
    plant = corner("tt")
    bench, _ = await start(dut, plant)
    await until_state(dut, "BAND", 6.0)
    await Timer(1.7, unit="us")
    t = now_us()
    await write(dut, A_CTRL, 0x81)
    await until(dut, dut.locked, 14.0)
    assert int(dut.locked.value) == 1, "no lock after the restart"
    assert now_us() - t <= BUDGET_US, f"lock {now_us() - t:.2f} us after the restart"
    model = cal.calibrate(plant)
    assert (int(dut.ring_code.value), int(dut.band.value)) == (model.ring_code, model.band)


# ---- registers --------------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    plant = corner("tt")
    bench, _ = await start(dut, plant)
    await Timer(100, unit="ns")
    resets = {A_CTRL: 0x01, A_RING_OVR: 32, A_BAND_OVR: 7, A_TRIM_OFS: cal.TRIM_OFFSET}
    for addr, value in resets.items():
        got = await read(dut, addr)
        assert got == value, f"register {addr} reads {got:#04x} after reset, not {value:#04x}"
    for addr in range(8, 16):
        assert await read(dut, addr) == 0, f"unused address {addr} reads non-zero"

    for addr, value, mask in ((A_RING_OVR, 0x55, 0x7F), (A_BAND_OVR, 0x0A, 0x0F),
                              (A_TRIM_OFS, 0x40, 0xFF)):
        await write(dut, addr, value)
        assert await read(dut, addr) == value & mask, f"register {addr} does not keep {value:#04x}"

    # overrides reach the outputs and the read-back
    await write(dut, A_CTRL, 0x07)
    await Timer(20, unit="ns")
    assert int(dut.ring_code.value) == 0x55 and int(dut.band.value) == 0x0A, "override not applied"
    assert await read(dut, A_RING_CODE) == 0x55 and await read(dut, A_BAND) == 0x0A

    # disable, restart
    await write(dut, A_CTRL, 0x00)
    await Timer(20, unit="ns")
    assert await state(dut) == "IDLE" and int(dut.bias_en.value) == 0, "disable ignored"
    await write(dut, A_TRIM_OFS, cal.TRIM_OFFSET)
    await write(dut, A_CTRL, 0x01)
    await until_state(dut, "TRIM", 1.0)
    await write(dut, A_CTRL, 0x81)
    await Timer(40, unit="ns")
    assert await read(dut, A_CTRL) == 0x01, "restart does not clear itself"
    assert await state(dut) == "BIAS", "restart ignored"
    await until(dut, dut.locked, 14.0)
    assert int(dut.locked.value) == 1, "no lock after restart"
    await settled_port(dut)                    # the host's copy follows within two loops
    status = await read(dut, A_STATUS)
    assert status & 0x0F == 0x0D, f"status {status:#04x} in lock"
    assert await read(dut, A_RING_CODE) == int(dut.ring_code.value)
    assert await read(dut, A_BAND) == int(dut.band.value)


# ---- R29: writes from a host clock unrelated to the reference ---------------------------------
async def watch_values(signal, seen):
    while True:
        await signal.value_change
        seen.append(int(signal.value))


async def crossing_case(dut, host_ps, writes, seed):
    import random
    rnd = random.Random(seed)
    plant = corner("tt")
    await start(dut, plant, host_ps=host_ps)
    await Timer(200, unit="ns")
    # the control side's trim offset: every value it takes must be one the host wrote
    trim = dut.u_regs.trim_offset
    taken = []
    watcher = cocotb.start_soon(watch_values(trim, taken))
    written = []
    for k in range(writes):
        value = rnd.randrange(256)
        # a random wait moves the write across clk_half's phase
        await Timer(rnd.randrange(1, 3 * T_REF_PS), unit="ps")
        await write(dut, A_TRIM_OFS, value)
        written.append(value)
        got = await read(dut, A_TRIM_OFS)
        assert got == value, f"write {k}: {value:#04x} reads back {got:#04x} (host {host_ps} ps)"
        assert int(trim.value) == value, f"write {k}: control side holds {int(trim.value):#04x}"
    watcher.cancel()
    stray = [v for v in taken if v not in written]
    assert not stray, f"control side took values never written: {stray[:5]}"
    # a write while busy is not taken: the host waits for busy low
    await write(dut, A_RING_OVR, 0x11, then=0x22)
    assert await read(dut, A_RING_OVR) == 0x11, "a write while busy was taken"
    dut._log.info(f"host clock {host_ps} ps: {writes} writes read back; a write while busy ignored")


@cocotb.test()
async def register_host_clock(dut):
    await crossing_case(dut, T_HOST_PS, 40, 3)


@cocotb.test()
async def register_slow_host_clock(dut):
    # a host slower than clk_half (43.7 MHz against 66.7 MHz)
    await crossing_case(dut, 22870, 20, 5)


# ---- S4: starting phases --------------------------------------------------------------------
async def phase_case(dut, degrees):
    bench, lock_us = await calibrates(dut, corner("tt"), f"start {degrees} deg",
                                      start_phase_deg=degrees, jitter_ps=2.0)
    first = bench.release_theta
    dut._log.info(f"fb against ref at div5's release: {[round(x * 1e12) for x in first]} ps")
    assert len(first) == 1, f"{len(first)} releases: acquisition took more than one attempt"
    # S4 as stated: div5 and preset are released half a reference period before a ref edge,
    # and fb's first edge follows two ring edges (the first, one to two ring cycles after
    # the release) and the divider's delay: fb - ref within [1, 2] ring cycles + fb_delay -
    # T_ref / 2 (-1.74 .. -0.24 ns at tt)
    plant = corner("tt")
    t_ring = 1.0 / plant.ring_aim
    lo = t_ring + plant.fb_delay - plant.t_ref / 2 - 10e-12
    hi = 2 * t_ring + plant.fb_delay - plant.t_ref / 2 + 10e-12
    assert lo <= first[0] <= hi, f"fb's first edge {first[0] * 1e12:.0f} ps against ref, " \
        f"outside S4's {lo * 1e12:.0f} .. {hi * 1e12:.0f} ps"


@cocotb.test()
async def start_phase_72(dut):
    await phase_case(dut, 72)


@cocotb.test()
async def start_phase_144(dut):
    await phase_case(dut, 144)


@cocotb.test()
async def start_phase_216(dut):
    await phase_case(dut, 216)


@cocotb.test()
async def start_phase_288(dut):
    await phase_case(dut, 288)
