# ------------------------------------------------------------------------------
# plant.py   the analog loop as the logic sees it
# ------------------------------------------------------------------------------
"""Ring, oscillator bands, divider lock and the loop's phase, per reference cycle.

Frequencies in Hz, times in s, voltages in V. Every figure comes from the caller (a
corner file of tests/cases/ or the model bench's block runs).
"""
import math
import re
import tomllib
from dataclasses import MISSING, dataclass, field, fields, replace
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent / "circuits" / "restrobe.sp"


def ring_code_pins(top=TOP):
    """Bits of the ring code that reach the divider: the top's pins c0..cN-1, as N."""
    try:
        lines = Path(top).read_text().splitlines()
    except OSError as e:
        raise ValueError(f"{top}: the top netlist can't be read ({e.strerror})") from None
    ports = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "restrobe":
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            break
    if ports is None:
        raise ValueError(f"{top}: no .subckt restrobe line")
    bits = sorted(int(p[1:]) for p in ports if re.fullmatch(r"c\d+", p))
    if not bits or bits != list(range(len(bits))):
        raise ValueError(f"{top}: the ring code's pins are not c0..cN (c{bits})")
    return len(bits)


# The drawn divider's ring at slow, as a plant's ring fields: free runs on the ilfd_drawn bench's
# deck (the extracted divider with the bias block, its slicers, div5 and the top's wire loads; ten
# cycles from 50 ns; scratch run, 2026-12-25) of 601.0 / 628.1 / 648.7 / 659.0 / 667.0 / 673.6 /
# 681.8 / 690.3 / 699.8 / 714.3 MHz at codes 64 / 72 / 80 / 85 / 89 / 93 / 98 / 104 / 112 / 127.
# The law runs through code 89 (the trim there) with the exponent of a fit over codes 80-104
# (within 0.25 % there; 2.6 % high at 64, 1.6 % at 127). The lock range about it at the least
# swing: 1.9375-2.0625 GHz (ilfd_drawn bench at slow, the last locked points).
DRAWN_RING_SLOW = {"ring_f_at": 666.96e6, "ring_code_at": 89, "ring_units": 0.0,
                   "ring_exponent": 0.2372, "lock_low": 1.9375e9 / (3 * 666.96e6),
                   "lock_high": 2.0625e9 / (3 * 666.96e6)}


@dataclass(frozen=True)
class Plant:
    # ---- reference and division
    f_ref: float               # reference
    n_ilfd: int                # ring cycles a VCO cycle: 1/3
    n_div5: int                # ring cycles an fb cycle

    # ---- ring free-run: f = f_code * ((units + code) / (units + code_at))^exponent
    ring_f_at: float
    ring_code_at: int
    ring_units: float
    ring_exponent: float
    ring_speed: float          # layout or drift factor on every code

    # ---- divider lock: f_inj within [low, high] x n_ilfd x free-run
    lock_low: float
    lock_high: float
    injection: float           # scales the lock range about the free-run (1 as measured)

    # ---- oscillator: f = f_top / sqrt(1 + band_step x band) + K(band) (v - v_mid)
    vco_f_top: float
    band_step: float
    kvco_top: float            # K at band 0, Hz/V
    kvco_bottom: float         # K at band 15
    v_mid: float
    v_low: float               # tuning window: the pump's compliance
    v_high: float
    vco_alive: bool

    # ---- pump and filter
    icp: float                 # small-signal pump gain (slope of the charge curve), A
    pump_gain: float           # loop-gain factor on the measured charge (1 as measured)
    pump_dt: tuple             # the measured charge a cycle against fb - ref (s; > 0 fb late)
    pump_q: tuple              # at those phases (C; > 0 raises vctrl)
    r1: float
    c1: float
    c2: float

    # ---- PFD and divider timing
    lks_window: float          # lks high beyond this phase error
    fb_delay: float            # ring edge to fb edge (buffer and div5)

    # ---- the top's wiring, never a corner file's
    ring_pins: int = field(default_factory=ring_code_pins)   # code bits that reach the ring

    @classmethod
    def from_file(cls, path, **changes):
        with open(path, "rb") as f:
            table = tomllib.load(f)
        values = {}
        for group in table.values():
            if isinstance(group, dict):
                values.update(group)
        names = {f.name for f in fields(cls)
                 if f.default is MISSING and f.default_factory is MISSING}
        missing = names - values.keys()
        unknown = values.keys() - names
        if missing or unknown:
            raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        values["pump_dt"] = tuple(float(x) for x in values["pump_dt"])
        values["pump_q"] = tuple(float(x) for x in values["pump_q"])
        return replace(cls(**values), **changes)

    def __post_init__(self):
        dt, q = self.pump_dt, self.pump_q
        if len(dt) < 5 or len(dt) != len(q) or any(b <= a for a, b in zip(dt, dt[1:])):
            raise ValueError("pump curve: five or more increasing phases, one charge each")
        if not (q[0] < 0 < q[-1]):
            raise ValueError("pump curve: early fb must pump down and late fb up")

    def charge(self, theta):
        """Charge a reference cycle at phase theta: the measured curve (linear between its
        points), beyond it the pump's full current for the extra width; the PFD saturates at
        one reference period."""
        dt, q = self.pump_dt, self.pump_q
        theta = max(-self.t_ref, min(self.t_ref, theta))
        if theta >= dt[-1]:
            return self.pump_gain * (q[-1] + self.icp * (theta - dt[-1]))
        if theta <= dt[0]:
            return self.pump_gain * (q[0] + self.icp * (theta - dt[0]))
        k = next(i for i in range(1, len(dt)) if theta <= dt[i])
        w = (theta - dt[k - 1]) / (dt[k] - dt[k - 1])
        return self.pump_gain * (q[k - 1] + w * (q[k] - q[k - 1]))

    def but(self, **changes):
        return replace(self, **changes)

    GROUPS = {"reference": ("f_ref", "n_ilfd", "n_div5"),
              "ring": ("ring_f_at", "ring_code_at", "ring_units", "ring_exponent", "ring_speed",
                       "lock_low", "lock_high", "injection"),
              "oscillator": ("vco_f_top", "band_step", "kvco_top", "kvco_bottom", "v_mid",
                             "v_low", "v_high", "vco_alive"),
              "loop": ("icp", "pump_gain", "pump_dt", "pump_q", "r1", "c1", "c2",
                       "lks_window", "fb_delay")}

    def to_toml(self, banner):
        """The plant as a corner file that from_file reads back; banner: comment lines."""
        def text(v):
            if isinstance(v, bool):
                return "true" if v else "false"
            if isinstance(v, tuple):
                return "[" + ", ".join(repr(float(x)) for x in v) + "]"
            if isinstance(v, int):
                return str(v)
            return repr(float(v))
        out = [f"# {line}".rstrip() for line in banner] + [""]
        for group, names in self.GROUPS.items():
            out.append(f"[{group}]")
            out += [f"{n} = {text(getattr(self, n))}" for n in names]
            out.append("")
        return "\n".join(out)

    # ---- ring and oscillator ------------------------------------------------------
    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def ring_aim(self):
        """Ring frequency in lock: f_ref x N / n_ilfd."""
        return self.f_ref * self.n_div5

    def ring_free(self, code):
        # a code bit with no pin on the top reaches nothing
        code &= (1 << self.ring_pins) - 1
        ratio = (self.ring_units + code) / (self.ring_units + self.ring_code_at)
        return self.ring_speed * self.ring_f_at * ratio ** self.ring_exponent

    def kvco(self, band):
        return self.kvco_top + (self.kvco_bottom - self.kvco_top) * band / 15.0

    def band_centre(self, band):
        """Oscillator at v_mid in a band (a higher band has more MIM, so it is slower)."""
        return self.vco_f_top / math.sqrt(1.0 + self.band_step * band)

    def vco(self, band, vctrl):
        if not self.vco_alive:
            return 0.0
        v = min(max(vctrl, self.v_low), self.v_high)
        return self.band_centre(band) + self.kvco(band) * (v - self.v_mid)

    def injected(self, code, f_vco):
        """Does the divider lock to f_vco at this code?"""
        if f_vco <= 0.0:
            return False
        centre = self.n_ilfd * self.ring_free(code)
        low = 1.0 - (1.0 - self.lock_low) * self.injection
        high = 1.0 + (self.lock_high - 1.0) * self.injection
        return low * centre <= f_vco <= high * centre

    def ring(self, code, band, vctrl, vco_on):
        """Ring frequency: the oscillator's /3 when injected, else its free-run."""
        f_vco = self.vco(band, vctrl) if vco_on else 0.0
        if self.injected(code, f_vco):
            return f_vco / self.n_ilfd
        return self.ring_free(code)

    # ---- loop filter ------------------------------------------------------------------
    # C1 in series with R1, C2 across both. q = C1 v1 + C2 v2 and d = v2 - v1 obey
    # dq/dt = i and dd/dt = i / C2 - d / tau, tau = R1 C1 C2 / (C1 + C2).
    @property
    def tau(self):
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)


class Loop:
    """Filter state and the pump's charge per reference cycle."""

    def __init__(self, plant):
        self.plant = plant
        self.q = 0.0
        self.d = 0.0
        self.preset()

    def preset(self):
        p = self.plant
        self.q = (p.c1 + p.c2) * p.v_mid
        self.d = 0.0

    @property
    def vctrl(self):
        p = self.plant
        return (self.q + p.c1 * self.d) / (p.c1 + p.c2)

    def kick(self, dv):
        """A step on vctrl (C2's node alone)."""
        p = self.plant
        self.q += p.c2 * dv
        self.d += dv

    def _hold(self, i, t):
        p = self.plant
        if t <= 0.0:
            return
        d_end = i * p.tau / p.c2
        self.q += i * t
        self.d = d_end + (self.d - d_end) * math.exp(-t / p.tau)

    def cycle(self, theta):
        """One reference cycle: the pump on for |theta| (fb late is positive: up) with the
        measured charge of that phase, then off. At (nearly) zero width the charge (the
        curve's offset) lands at once."""
        p = self.plant
        width = min(abs(theta), p.t_ref)
        q = p.charge(theta)
        if width < 1e-15:
            self.kick(q / p.c2)
            self._hold(0.0, p.t_ref)
        else:
            self._hold(q / width, width)
            self._hold(0.0, p.t_ref - width)
        # the pump cannot drive vctrl past its rails
        v = self.vctrl
        limit = min(max(v, 0.0), 2.0 * p.v_mid)
        if limit != v:
            self.q += (p.c1 + p.c2) * (limit - v)

    def lks(self, theta):
        return abs(theta) > self.plant.lks_window
