"""Phase-domain model of the loop: the sampled count law with saturation and the tail path's lags.

The plant advances one REF period at a time. Within a period the ring's frequency is the
response of two first-order lags (tau and a second lag that includes the replica pole) to a
drive that is constant between events, with the ring's control paths (direct term, feed-forward
and servo), a filtered reference and a band-change lag added as further exponentials. Its phase
is integrated in closed form and every FB edge is found by root-finding on it. The linear part
gives bandwidth, phase margin and the noise transfers.
"""

import math
import random
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BANDS = 8
CODE_MAX = 63
PRESCALER = 16
OPERATING_N = (8, 10, 12, 14, 16)

# controller's mode-change timing, in REF edges from the one that takes the go write
SEQUENCE = dict(hold_edge=1, release_edge=5, lock_cycles=32, lock_span=2)

# controller's start-up and band search, in REF cycles
SEARCH = dict(settle=256, band_settle=16, window=64)

# agreed samples at 63 or 0 before saturation restarts the lock window
SATURATION_GRACE = 16

# lowest and highest locked code that the controller keeps without a band move
WINDOW = (9, 54)

# The ring's frequency per unit of tail current at a fixed load bias, for sets that have no fit
# of their own: the fit's held-vbp step at typ on the schematic gave -0.39 (-0.26 slow, -0.36 fast).
DIRECT_DEFAULT = -0.39

# REF cycles of a limit-cycle run before and during the judged part
LIMIT_SETTLE = 150
LIMIT_JUDGED = 300

PSEL_P1 = 0b00
PSEL_P4 = 0b01
PSEL_P16 = 0b10

# acquisition gear: steps one way, each at most `gap` periods after the last, that drop P to 1;
# the most periods at P = 1; the largest sample difference that is a step
GEAR = dict(steps=3, gap=2, limit=64, largest_step=2)


def prescale(psel):
    return {0: 1, 1: 4}.get(psel & 3, 16)


def divide_ratio(msel):
    """N = 2M; msel 0 to 4 give M = 4 to 8, and the divider takes 5, 6 and 7 as M itself."""
    msel &= 7
    return 2 * (4 + msel if msel <= 4 else msel)


def msel_for(n):
    if n not in (8, 10, 12, 14, 16):
        raise ValueError(f"N = {n} is not an operating point")
    return n // 2 - 4


# parameters

@dataclass
class OperatingPoint:
    n: int
    band: int
    code: float
    frequency: float
    alpha_up: float
    alpha_dn: float
    epsilon: float
    tau: float
    second_pole: float = 0.0


@dataclass
class Parameters:
    corner: str = "nominal"
    f_ref: float = 50e6
    band_codes: list = field(default_factory=list)
    band_freqs: list = field(default_factory=list)
    ring_scale: float = 1.0
    band_gain: list = field(default_factory=lambda: [1.0] * BANDS)
    alpha_up: float = 0.17
    alpha_dn: float = 0.17
    epsilon: float = 0.0031
    t_g: float = 10e-9
    t_dz: float = 40e-12
    pulse_gain_per_ns: float = 0.1
    first_pulse: float = 5e-9
    tau: float = 27.5e-9
    replica_pole: float = 90e6
    # fitted second pole of the proportional path, the replica's included; 0 takes the replica pole
    second_pole: float = 0.0
    divider_delay: float = 0.32e-9
    control_delay: float = 0.2e-9
    # Ring's control as y = d + (1 - d) g F(s) + (1 - d)(1 - g) S(s) per unit of tail current,
    # with d (direct) its response at a fixed load bias. feed_forward_pole 0 leaves the fast path
    # in the fitted second lag, which already holds the measured replica, and servo_pole 0 means
    # no servo.
    direct: float = DIRECT_DEFAULT
    feed_forward: float = 1.0
    # the proportional step's own ratio where it is fed forward apart; negative takes feed_forward
    feed_forward_alpha: float = -1.0
    feed_forward_pole: float = 0.0
    servo_pole: float = 0.0
    # the share of a band change's frequency step that the ring still lacks as the band moves,
    # and its decay; the DAC's band current is slow at slow (about 200 ns)
    band_lag: float = 0.0
    band_lag_time: float = 200e-9
    # band bits whose share of the step lags
    band_lag_bits: int = 0b111
    points: list = field(default_factory=list)

    @classmethod
    def nominal(cls):
        """Budgets of the architecture: 310 MHz at band 0 code 0, g = 1.14, F = 20 %."""
        f_low, ratio, span = 310e6, 1.14, 0.20
        codes = [0, 32, CODE_MAX]
        freqs = [[f_low * ratio ** band * (1 + span * code / CODE_MAX) for code in codes]
                 for band in range(BANDS)]
        return cls(band_codes=[list(codes) for _ in range(BANDS)], band_freqs=freqs)

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def fitted_bands(self):
        """Bands that have a table; a fit made for one band leaves the others empty."""
        return [band for band in range(BANDS) if self.band_codes[band]]

    def table_frequency(self, band, code):
        """Ring frequency from the band table at a (possibly fractional) code, scale and gain applied."""
        codes = self.band_codes[band]
        freqs = self.band_freqs[band]
        if not codes:
            raise ValueError(f"band {band} has no table in these parameters")
        code = min(max(code, 0.0), float(CODE_MAX))
        if len(codes) == 1:
            base = freqs[0]
        else:
            k = 1
            while k < len(codes) - 1 and codes[k] < code:
                k += 1
            c0, c1 = codes[k - 1], codes[k]
            base = freqs[k - 1] + (freqs[k] - freqs[k - 1]) * (code - c0) / (c1 - c0)
        return base * self.ring_scale * self.band_gain[band]

    def code_for(self, band, frequency):
        """Fractional code at which a band gives the frequency, held to 0..63."""
        low = self.table_frequency(band, 0)
        high = self.table_frequency(band, CODE_MAX)
        if frequency <= low:
            return 0.0
        if frequency >= high:
            return float(CODE_MAX)
        return brentq(lambda code: self.table_frequency(band, code) - frequency, 0.0, float(CODE_MAX),
                      xtol=1e-13)

    def search_band(self, frequency):
        """Band whose code-32 point is nearest the frequency, as the controller's band search."""
        return min(self.fitted_bands, key=lambda b: abs(self.table_frequency(b, 32) - frequency))

    def local(self, frequency):
        """alpha_up, alpha_dn, tau and epsilon near a frequency, from the fitted operating points."""
        if not self.points:
            return self.alpha_up, self.alpha_dn, self.tau, self.epsilon
        points = sorted(self.points, key=lambda p: p.frequency)
        grid = [math.log(p.frequency) for p in points]
        x = math.log(max(frequency, 1.0))

        def interp(values):
            return float(np.interp(x, grid, values))

        return (interp([p.alpha_up for p in points]), interp([p.alpha_dn for p in points]),
                interp([p.tau for p in points]), interp([p.epsilon for p in points]))

    def second_time_constant(self, frequency):
        """Second lag of the tail path after tau, from the fitted points or else the replica pole."""
        poles = sorted((p.frequency, p.second_pole) for p in self.points if p.second_pole > 0)
        if poles:
            pole = float(np.interp(math.log(max(frequency, 1.0)), [math.log(f) for f, _ in poles],
                                   [q for _, q in poles]))
        else:
            pole = self.second_pole if self.second_pole > 0 else self.replica_pole
        return 1 / (2 * math.pi * pole) if pole > 0 else 0.0

    def point(self, n):
        for p in self.points:
            if p.n == n:
                return p
        return None

    def check(self):
        if len(self.band_codes) != BANDS or len(self.band_freqs) != BANDS or len(self.band_gain) != BANDS:
            raise ValueError("the band table needs eight bands")
        for band in range(BANDS):
            codes, freqs = self.band_codes[band], self.band_freqs[band]
            if len(codes) != len(freqs):
                raise ValueError(f"band {band}: {len(codes)} codes against {len(freqs)} frequencies")
            if any(b <= a for a, b in zip(codes, codes[1:])):
                raise ValueError(f"band {band}: codes not increasing")
            if any(not (f > 0 and math.isfinite(f)) for f in freqs):
                raise ValueError(f"band {band}: frequencies must be positive")
        if not self.fitted_bands:
            raise ValueError("the band table has no band with codes")
        for name in ("f_ref", "t_g", "first_pulse", "ring_scale"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        for name in ("alpha_up", "alpha_dn", "t_dz", "tau", "divider_delay", "control_delay"):
            value = getattr(self, name)
            if not (value >= 0 and math.isfinite(value)):
                raise ValueError(f"{name} = {value} is not a non-negative number")
        if self.t_dz >= self.first_pulse:
            raise ValueError("the dead zone must be shorter than the first MODIFY pulse")
        for name in ("feed_forward", "feed_forward_pole", "servo_pole", "band_lag_time"):
            value = getattr(self, name)
            if not (value >= 0 and math.isfinite(value)):
                raise ValueError(f"{name} = {value} is not a non-negative number")
        if not math.isfinite(self.direct):
            raise ValueError(f"direct = {self.direct} is not a number")
        if not 0 <= self.band_lag <= 4 or (self.band_lag > 0 and not self.band_lag_time > 0):
            raise ValueError(f"band lag {self.band_lag} over {self.band_lag_time} s is out of range")
        return self

    @property
    def alpha_apart(self):
        """True where the proportional step has a feed-forward ratio of its own."""
        return self.feed_forward_alpha >= 0 and self.feed_forward_alpha != self.feed_forward

    def ring_paths(self, alpha=False):
        """Weights of the feed-forward and servo paths in the deviation form of the ring's response.

        y = 1 + c_f (F - 1) + c_s (S - 1), with c_f = (1 - d) g and c_s = (1 - d)(1 - g). A fast
        path without its own pole adds nothing, and g = 1 takes the servo out. alpha gives the
        proportional step's weights.
        """
        ratio = self.feed_forward_alpha if alpha and self.alpha_apart else self.feed_forward
        spread = 1 - self.direct
        fast = spread * ratio if self.feed_forward_pole > 0 else 0.0
        servo = spread * (1 - ratio)
        return fast, servo

    # TOML

    def save(self, path, header=None):
        lines = [f"# {header}"] if header else []
        for item in fields(self):
            if item.name in ("band_codes", "band_freqs", "band_gain", "points"):
                continue
            lines.append(f"{item.name} = {_toml_value(getattr(self, item.name))}")
        for band in range(BANDS):
            lines += ["", "[[band]]", f"index = {band}",
                      f"gain = {_toml_value(self.band_gain[band])}",
                      f"codes = {_toml_value(list(self.band_codes[band]))}",
                      f"freqs = {_toml_value(list(self.band_freqs[band]))}"]
        for point in self.points:
            lines += ["", "[[point]]"]
            lines += [f"{key} = {_toml_value(value)}" for key, value in asdict(point).items()]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def load(cls, path):
        import tomllib
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        bands = sorted(data.pop("band", []), key=lambda b: b["index"])
        if [b["index"] for b in bands] != list(range(BANDS)):
            raise ValueError(f"{path}: bands must be 0 to 7")
        points = [OperatingPoint(**p) for p in data.pop("point", [])]
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
        params = cls(**data, band_codes=[list(b["codes"]) for b in bands],
                     band_freqs=[[float(f) for f in b["freqs"]] for b in bands],
                     band_gain=[float(b.get("gain", 1.0)) for b in bands], points=points)
        return params.check()

    def with_spread(self, scale=1.0, spread=0.0):
        """Copy with a ring scale and a band-gain spread, bands 0 and 7 moved by -/+ spread/2."""
        gains = [1 + spread * (band - 3.5) / 7 for band in range(BANDS)]
        return replace(self, ring_scale=scale, band_gain=gains, points=list(self.points))


def _toml_value(value):
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{value} can't be written to TOML")
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(v) for v in value) + "]"
    raise ValueError(f"can't write {value!r} to TOML")


# count law and counter

def pulse_count(error, t_dz, t_g):
    """MODIFY pulses of one error: 1 + floor((|e| - t_dz)/T_g) past the dead zone, else none."""
    size = abs(error)
    if size <= t_dz:
        return 0
    return 1 + int(math.floor((size - t_dz) / t_g))


class Counter:
    """Pre-counter of four bits modulo 16 below a saturating 6-bit code."""

    def __init__(self, code=32, prescaler=0):
        self.code = code
        self.prescaler = prescaler

    def load(self, preset):
        self.code = int(preset)
        self.prescaler = 0

    def count(self, up, p):
        mask = p - 1
        if up:
            carry = (self.prescaler & mask) == mask
            self.prescaler = (self.prescaler + 1) % PRESCALER
            if carry and self.code < CODE_MAX:
                self.code += 1
        else:
            carry = (self.prescaler & mask) == 0
            self.prescaler = (self.prescaler - 1) % PRESCALER
            if carry and self.code > 0:
                self.code -= 1


# plant

def _apart(tau, taken):
    """tau moved by 0.1 % from any time constant within 0.1 % of it, since equal lags have no closed form here."""
    for _ in range(8):
        if not any(k > 0 and k != math.inf and abs(tau - k) < 1e-3 * k for k in taken):
            break
        tau *= 0.999
    return tau


def _lag(inputs, x, state, tau):
    """Terms of a first-order lag from `state`, driven by x plus (amplitude, time constant) terms.

    A lag of zero follows its input, and an infinite one holds its state.
    """
    if tau <= 0:
        return list(inputs)
    if tau == math.inf:
        return [(state - x, math.inf)]
    terms, rest = [], state - x
    for amp, k in inputs:
        part = amp if k == math.inf else amp * k / (k - tau)
        terms.append((part, k))
        rest -= part
    terms.append((rest, tau))
    return terms


@dataclass
class ReferenceFilter:
    """A filtered reference that scales the drive, with its bypass.

    The default is a 3.5 kHz low-pass behind a bypass of about 100 ns.
    """
    released_tau: float = 1 / (2 * math.pi * 3.5e3)
    bypassed_tau: float = 100e-9
    # fractional move of the node when the bypass opens; the design keeps it within ε/4
    release_step: float = 0.0
    # a node that holds its old band's level when the band moves
    band_dependent: bool = False


@dataclass
class Controls:
    band: int = 0
    preset: int = 32
    load: int = 0
    psel: int = PSEL_P4
    hold: int = 0
    msel: int = 4
    ring_rst: int = 0
    div_rst: int = 0


@dataclass
class Cycle:
    fb_edges: list
    code: int
    sat_hi: bool
    sat_lo: bool
    frequency: float
    phase_error: float
    ck_edges: list = None


class _Error:
    __slots__ = ("start", "up", "pulses", "next_pulse")

    def __init__(self, start, up):
        self.start = start
        self.up = up
        self.pulses = None
        self.next_pulse = 0


class Plant:
    """Ring, DAC, detector, counter and divider in the phase domain, one REF period a call."""

    def __init__(self, params, seed=1, record_ck=False, start_band=None):
        """The ring starts at code 32 of start_band.

        By default that is band 0, as at power-on; parameters fitted for some bands alone start
        in the lowest of them, since the model never leaves the bands that have a table.
        """
        self.params = params.check()
        if start_band is None:
            start_band = 0 if 0 in params.fitted_bands else params.fitted_bands[0]
        self.rng = random.Random(seed)
        self.record_ck = record_ck
        self.counter = Counter(32, 0)
        self.controls = Controls(band=start_band, preset=32, load=1, psel=PSEL_P4, hold=1, msel=4,
                                 ring_rst=0, div_rst=1)
        start = params.table_frequency(start_band, 32)
        self.master = self.tail = start
        self.master_alpha = self.tail_alpha = 0.0
        self.paths = {}
        self.frequency = start
        self.band_shortfall = 0.0
        self.reference = None
        self.filtered = 1.0
        self.bypassed = False
        self.phase = self.rng.random()
        self.detector = 0
        self.errors = []
        self.fb_pending = []
        self.fb_target = None
        self.frequency_offset = 0.0
        self._start_phase = None
        self.time = 0.0
        self.cycles = 0
        self._ref_open = False
        self._next_edge = math.floor(self.phase) + 1

    def set_start_error(self, phase, frequency=0.0):
        """Start the next closed loop with an error.

        The first FB edge after the next divider release comes `phase` seconds after the REF
        edge that follows the release (negative: before it), and from now on the ring runs a
        fraction `frequency` off its band table.
        """
        if abs(phase) >= self.params.period or not abs(frequency) < 1:
            raise ValueError(f"start error {phase} s, {frequency} is out of range")
        self._start_phase = phase
        self.frequency_offset = frequency

    # filtered reference

    def attach_filter(self, reference, value=0.0, bypassed=True):
        """A filtered reference node in front of the drive, at `value` of its final level.

        The states of the tail path start at the same fraction, as at power-up.
        """
        limit = 0.25 * self.params.epsilon
        if abs(reference.release_step) > limit:
            raise ValueError(f"release step {reference.release_step} is above a quarter of an LSB ({limit})")
        if not (reference.bypassed_tau > 0 and reference.released_tau > 0):
            raise ValueError("the filter's time constants must be positive")
        self.reference = reference
        self.filtered = float(value)
        self.bypassed = bool(bypassed)
        level = self.frequency * self.filtered
        self.master = self.tail = self.frequency = level
        self.paths = {key: value * self.filtered for key, value in self.paths.items()}

    def set_bypass(self, bypassed):
        """Close or open the filter's bypass; opening it moves the node by the release step."""
        if self.reference is None:
            raise ValueError("the plant has no filtered reference")
        if self.bypassed and not bypassed:
            self.filtered += self.reference.release_step
        self.bypassed = bool(bypassed)

    # drive and closed-form segments

    def _drive(self):
        p = self.params
        base = p.table_frequency(self.controls.band, self.counter.code) * (1 + self.frequency_offset)
        alpha_up, alpha_dn, tau, _ = p.local(base)
        factor = 1 + (alpha_up if self.detector > 0 else 0) - (alpha_dn if self.detector < 0 else 0)
        tau_r = p.second_time_constant(base)
        if tau > 0 and tau_r > 0 and abs(tau - tau_r) < 1e-3 * tau:
            tau_r = 0.999 * tau
        x = base * factor
        inputs = []
        if self.reference is not None:
            tau_f = self.reference.bypassed_tau if self.bypassed else self.reference.released_tau
            inputs.append((x * (self.filtered - 1), _apart(tau_f, (tau, tau_r))))
        return x, tau, tau_r, inputs, base

    def _coefficients(self, drive):
        """x, the (amplitude, time constant) terms of the ring's frequency and those of each state."""
        x, tau, tau_r, inputs, base = drive
        p = self.params
        master = _lag(inputs, x, self.master, tau)
        tail = _lag(master, x, self.tail, tau_r)
        taken = [tau, tau_r] + [k for _, k in inputs]
        terms = list(tail)
        states = {"master": master, "tail": tail}
        fast_tau = servo_tau = None
        if p.feed_forward_pole > 0:
            fast_tau = _apart(1 / (2 * math.pi * p.feed_forward_pole), taken)
            taken.append(fast_tau)
        if p.feed_forward != 1 or p.alpha_apart:
            servo_tau = _apart(1 / (2 * math.pi * p.servo_pole), taken) if p.servo_pole > 0 else math.inf
            taken.append(servo_tau)

        # the proportional step apart from the code, by superposition on the same lags
        if p.alpha_apart:
            step = x - base
            share = [(amp * step / x, k) for amp, k in inputs] if x else []
            master_alpha = _lag(share, step, self.master_alpha, tau)
            tail_alpha = _lag(master_alpha, step, self.tail_alpha, tau_r)
            states["master_alpha"], states["tail_alpha"] = master_alpha, tail_alpha
            parts = [("code", x - step, tail + [(-amp, k) for amp, k in tail_alpha], p.ring_paths()),
                     ("alpha", step, tail_alpha, p.ring_paths(alpha=True))]
        else:
            parts = [("all", x, tail, p.ring_paths())]

        for name, level, path_tail, (fast_weight, servo_weight) in parts:
            for kind, weight, lag_tau in (("fast", fast_weight, fast_tau), ("servo", servo_weight, servo_tau)):
                if not weight:
                    continue
                held = self.paths.get((kind, name), self.tail if name != "alpha" else 0.0)
                path = _lag(path_tail, level, held, lag_tau)
                states[(kind, name)] = (level, path)
                terms += [(weight * amp, k) for amp, k in path] + [(-weight * amp, k) for amp, k in path_tail]
        if self.band_shortfall:
            terms.append((-self.band_shortfall, _apart(p.band_lag_time, taken)))
        return x, tuple(terms), states

    @staticmethod
    def _phase_gain(coef, h):
        x, terms = coef[0], coef[1]
        gain = x * h
        for amp, k in terms:
            gain += amp * h if k == math.inf else amp * k * -math.expm1(-h / k)
        return gain

    @staticmethod
    def _rate(coef, h):
        x, terms = coef[0], coef[1]
        rate = x
        for amp, k in terms:
            rate += amp if k == math.inf else amp * math.exp(-h / k)
        return rate

    def _advance_state(self, drive, coef, h):
        x, tau, _, inputs, _ = drive
        if self.controls.ring_rst == 0:
            self.phase += self._phase_gain(coef, h)
        states = coef[2]
        self.master = self._rate((x, states["master"]), h)
        self.tail = self._rate((x, states["tail"]), h)
        if "tail_alpha" in states:
            step = x - drive[4]
            self.master_alpha = self._rate((step, states["master_alpha"]), h)
            self.tail_alpha = self._rate((step, states["tail_alpha"]), h)
        for key, value in states.items():
            if isinstance(key, tuple):
                self.paths[key] = self._rate(value, h)
        if self.band_shortfall:
            self.band_shortfall *= math.exp(-h / self.params.band_lag_time)
        if inputs:
            amp, k = inputs[0]
            self.filtered = 1 + (self.filtered - 1) * math.exp(-h / k)
        self.frequency = self._rate(coef, h)

    def _time_of_phase(self, coef, target, span):
        """Time within span at which the phase reaches target; None if it does not."""
        need = target - self.phase
        if need <= 0:
            return 0.0
        if self._phase_gain(coef, span) < need:
            return None
        low, high = 0.0, span
        h = min(span, need / max(self._rate(coef, 0.0), 1.0))
        for _ in range(60):
            g = self._phase_gain(coef, h) - need
            if g < 0:
                low = h
            else:
                high = h
            if abs(g) < 1e-9:
                break
            rate = self._rate(coef, h)
            step = h - g / rate if rate > 0 else 0.5 * (low + high)
            h = step if low < step < high else 0.5 * (low + high)
        return h

    # events

    def _next_count(self):
        best, owner = None, None
        p = self.params
        for error in self.errors:
            if error.pulses is not None and error.next_pulse >= error.pulses:
                continue
            when = error.start + p.first_pulse + error.next_pulse * p.t_g
            if best is None or when < best:
                best, owner = when, error
        return best, owner

    def _count(self, error):
        error.next_pulse += 1
        if self.controls.load:
            return
        self.counter.count(error.up, prescale(self.controls.psel))

    def _end_error(self, now):
        error = self.errors[-1] if self.errors and self.errors[-1].pulses is None else None
        if error is not None:
            error.pulses = pulse_count(now - error.start, self.params.t_dz, self.params.t_g)
        self.detector = 0

    def _ref_edge(self, now, result):
        if self.controls.hold:
            return
        if self.detector == 0:
            self.detector = 1
            self.errors.append(_Error(now, True))
            self._ref_open = True
        elif self.detector < 0:
            start = self.errors[-1].start if self.errors else now
            result["phase_error"] = start - now
            self._end_error(now)

    def _fb_edge(self, now, result):
        result["fb_edges"].append(now)
        if self.controls.hold:
            return
        if self.detector == 0:
            self.detector = -1
            self.errors.append(_Error(now, False))
        elif self.detector > 0:
            if self._ref_open:
                result["phase_error"] = now - self.errors[-1].start
            self._ref_open = False
            self._end_error(now)

    def _apply(self, controls, now):
        old = self.controls
        self.controls = controls
        if controls.band != old.band:
            self._band_moved(old, controls)
        if controls.hold:
            self.detector = 0
            self.errors = []
            self._ref_open = False
        if controls.load:
            self.counter.load(controls.preset)
        if controls.ring_rst and not old.ring_rst:
            self.phase = math.floor(self.phase) + 0.5
            self._next_edge = math.floor(self.phase) + 1
        if controls.div_rst:
            self.fb_target = None
            self.fb_pending = []
        elif old.div_rst and self._start_phase is not None:
            # The target is fractional, which shifts FB off the ring's own edges. It takes the
            # present frequency, so the first error is off by the ring's drift until then.
            ahead = self.params.period - now + self._start_phase - self.params.divider_delay
            self.fb_target = self.phase + ahead * self.frequency
            self._start_phase = None
        elif old.div_rst:
            self.fb_target = math.floor(self.phase) + divide_ratio(controls.msel)

    def _band_moved(self, old, new):
        p = self.params
        code = new.preset if new.load else self.counter.code
        if p.band_lag > 0:
            # the ring starts from the new band with the lagging bits still at their old levels
            mask = p.band_lag_bits & (BANDS - 1)
            start = (new.band & ~mask) | (old.band & mask)
            step = p.table_frequency(new.band, code) - p.table_frequency(start, code)
            self.band_shortfall += p.band_lag * step * (1 + self.frequency_offset)
        if self.reference is not None and self.reference.band_dependent:
            # the node keeps the old band's level until it charges
            self.filtered *= p.table_frequency(old.band, code) / p.table_frequency(new.band, code)

    def advance(self, controls):
        """One REF period; controls take effect just after the REF edge that starts it."""
        p = self.params
        period = p.period
        controls = replace(controls)
        if not 0 <= controls.band < BANDS or not 0 <= controls.preset <= CODE_MAX:
            raise ValueError(f"band {controls.band} or preset {controls.preset} out of range")
        result = {"fb_edges": [], "phase_error": float("nan")}
        start_phase = self.phase
        ck_edges = [] if self.record_ck else None
        self._ref_open = False
        sampled = None
        applied = False

        now = 0.0
        self._ref_edge(now, result)
        while True:
            count_time, owner = self._next_count()
            fixed = [(period, "end")]
            if not applied:
                fixed.append((p.control_delay, "controls"))
            if sampled is None:
                fixed.append((period / 2, "sample"))
            if self.fb_pending:
                fixed.append((self.fb_pending[0], "fb"))
            if count_time is not None:
                fixed.append((count_time, "count"))
            when, kind = min(fixed, key=lambda item: item[0])
            when = max(when, now)

            # divider crossing first, then the ring's edges up to it
            drive = self._drive()
            coef = self._coefficients(drive)
            span = when - now
            running = self.controls.ring_rst == 0
            divided = None
            if running and self.fb_target is not None:
                divided = self._time_of_phase(coef, self.fb_target, span)
            reach = span if divided is None else divided
            if running and ck_edges is not None:
                edge = max(math.floor(self.phase) + 1, self._next_edge)
                while divided is None or edge < self.fb_target:
                    h = self._time_of_phase(coef, edge, reach)
                    if h is None or h > reach:
                        break
                    ck_edges.append(now + h)
                    edge += 1
                # the divider's own edge, at exactly the time found for it
                if divided is not None and edge == self.fb_target:
                    ck_edges.append(now + divided)
                    edge += 1
                self._next_edge = edge
            if divided is not None:
                self._advance_state(drive, coef, divided)
                now += divided
                self.fb_pending.append(now + p.divider_delay)
                self.fb_pending.sort()
                self.fb_target += divide_ratio(self.controls.msel)
                continue
            self._advance_state(drive, coef, span)
            now = when

            if kind == "end":
                break
            if kind == "controls":
                self._apply(controls, now)
                applied = True
            elif kind == "sample":
                sampled = self.counter.code
            elif kind == "fb":
                self.fb_pending.pop(0)
                self._fb_edge(now, result)
            elif kind == "count":
                self._count(owner)
            self.errors = [e for e in self.errors if e.pulses is None or e.next_pulse < e.pulses]

        # carry pending events into the next period
        self.fb_pending = [t - period for t in self.fb_pending]
        for error in self.errors:
            error.start -= period
        self.time += period
        self.cycles += 1
        gained = self.phase - start_phase
        # keep the phase small; the divider's target moves with it
        whole = math.floor(self.phase / 1024) * 1024
        if whole:
            self.phase -= whole
            self._next_edge -= whole
            if self.fb_target is not None:
                self.fb_target -= whole
        return Cycle(fb_edges=result["fb_edges"], code=sampled, sat_hi=sampled == CODE_MAX,
                     sat_lo=sampled == 0, frequency=gained / period,
                     phase_error=result["phase_error"], ck_edges=ck_edges)


# reference controller for the model's own sweeps

class Sequencer:
    """Mode change, acquisition gear and lock declaration, edge for edge as rakkel_ctrl.

    The code is sampled in the middle of each period and counts once two samples in a row
    agree, so an edge acts on the agreed code of the period before last.
    """

    def __init__(self, plant, p_lock=PSEL_P16, gear=True):
        self.plant = plant
        self.p_lock = p_lock
        self.use_gear = gear
        self.controls = replace(plant.controls)
        self.edge = None
        self.target = None
        self.locked = False
        self.lock_edge = None
        self.gear = False
        self.gear_edges = []
        code = plant.counter.code
        self._recent = self._earlier = self.seen = code
        self.agreed = self.rose = self.fell = False
        self._restart(code)

    def go(self, band, preset, n):
        """A CTRL write with go, taken on the next REF edge (edge 0)."""
        self.target = (band, preset, msel_for(n))
        self.edge = 0
        self.locked = False
        self.lock_edge = None
        self.gear_edges = []
        self._restart(preset)

    def _restart(self, code):
        """State of ACQUIRE as the release edge leaves it."""
        self._window = (code, code)
        self._count = 0
        self._saturated = 0
        self._run = 0
        self._run_up = True
        self._gap = 0
        self.gear = False
        self._gear_count = 0
        self._gear_spent = False

    def sample(self, code):
        """The falling-edge flops: a new sample, and the agreed code of the two before it."""
        self.agreed = self._recent == self._earlier
        if self.agreed:
            self.seen = self._recent
        step = self._recent - self._earlier
        self.rose = 0 < step <= GEAR["largest_step"]
        self.fell = 0 < -step <= GEAR["largest_step"]
        self._earlier, self._recent = self._recent, code

    def _acquire(self):
        """One ACQUIRE edge: saturation run, lock window and gear on the agreed code."""
        seen, agreed = self.seen, self.agreed
        saturated = seen in (0, CODE_MAX)
        if agreed:
            self._saturated = min(self._saturated + 1, CODE_MAX) if saturated else 0
        counted = self._saturated >= SATURATION_GRACE

        # the run of steps in one direction
        rose, fell = self.rose, self.fell
        back = (rose and not self._run_up) or (fell and self._run_up)
        late = self._gap >= GEAR["gap"]
        if rose or fell:
            self._run = 1 if back or late else min(self._run + 1, GEAR["steps"])
            self._run_up = rose
            self._gap = 0
        elif not late:
            self._gap += 1

        # lock window: lowest and highest agreed code within 2 * lock_span
        if agreed:
            low, high = self._window
            low, high = min(low, seen), max(high, seen)
            if counted or high - low > 2 * SEQUENCE["lock_span"]:
                self._window = (seen, seen)
                self._count = 0
            elif self._count == SEQUENCE["lock_cycles"] - 1:
                self.locked = True
                self.lock_edge = self.edge
                self._shift(False)
                return self.p_lock
            else:
                self._window = (low, high)
                self._count += 1

        # gear: a run of steps one way drops P to 1, a step back or saturation ends it
        if self.gear:
            if back or saturated or self._gear_count == GEAR["limit"] - 1:
                self._shift(False)
            else:
                self._gear_count += 1
        elif (self.use_gear and not self._gear_spent and (rose or fell) and not saturated
              and self._run == GEAR["steps"]):
            self._shift(True)
        return PSEL_P1 if self.gear else PSEL_P4

    def _shift(self, engage):
        if engage == self.gear:
            return
        self.gear = engage
        self._gear_spent = self._gear_spent or engage
        self._gear_count = 0
        self.gear_edges.append(("engage" if engage else "release", self.edge))

    def step(self):
        hold_edge, release_edge = SEQUENCE["hold_edge"], SEQUENCE["release_edge"]
        c = self.controls
        if self.edge is not None:
            band, preset, msel = self.target
            if hold_edge <= self.edge < release_edge:
                c = replace(c, band=band, preset=preset, msel=msel, psel=PSEL_P4,
                            hold=1, load=1, div_rst=1, ring_rst=0)
            elif self.edge == release_edge:
                c = replace(c, hold=0, load=0, div_rst=0)
                self._restart(self.seen)
            elif self.edge > release_edge and not self.locked:
                c = replace(c, psel=self._acquire())
                if self.locked:
                    # the upper code of the limit cycle, with the pre-counter cleared
                    upper = self.seen if self._run_up or self.seen == CODE_MAX else self.seen + 1
                    c = replace(c, load=1, preset=upper)
            elif self.locked and c.load:
                c = replace(c, load=0)
        self.controls = c
        cycle = self.plant.advance(c)
        self.sample(cycle.code)
        if self.edge is not None:
            self.edge += 1
        return cycle


def settle_time(values, target, tolerance, period, start=0):
    """Time from cycle `start` until every later value stays within tolerance of target.

    A NaN counts as outside. Returns None when the last value is outside.
    """
    values = list(values)
    if not values:
        raise ValueError("no values to judge")
    last = None
    for k, value in enumerate(values):
        if not (value == value) or abs(value - target) > tolerance:
            last = k
    if last == len(values) - 1:
        return None
    return ((last + 1 if last is not None else 0) - start) * period


@dataclass
class Relock:
    start: int
    end: int
    frequency_time: float
    phase_time: float
    locked: bool
    code_span: int = 0
    gear_edges: list = field(default_factory=list)


def lock_at(params, band, preset, n, seed=1, cycles=200, ring_scale=None, gear=True):
    """Plant and sequencer locked at one point, after a go from the plant's start state."""
    if ring_scale is not None:
        params = replace(params, ring_scale=ring_scale, points=list(params.points))
    plant = Plant(params, seed=seed)
    sequencer = Sequencer(plant, gear=gear)
    sequencer.go(band, preset, n)
    codes = [sequencer.step().code for _ in range(cycles)]
    return plant, sequencer, codes


def relock(params, start, end, presets, cycles=300, seed=1, offset=0, gear=True):
    """One move between operating points: go at edge 0, times to 0.5 % and to FB within 1 ns."""
    band_a, code_a = presets[start]
    plant, sequencer, _ = lock_at(params, band_a, code_a, start, seed=seed, gear=gear)
    band_b, code_b = presets[end]
    preset = min(CODE_MAX, max(0, code_b + offset))
    sequencer.go(band_b, preset, end)
    history = [sequencer.step() for _ in range(cycles)]
    target = end * params.f_ref
    period = params.period
    frequency_time = settle_time([c.frequency for c in history], target, 0.005 * target, period)
    phase_time = settle_time([c.phase_error for c in history], 0.0, 1e-9, period)
    tail = [c.code for c in history[-64:]]
    return Relock(start=start, end=end, frequency_time=frequency_time, phase_time=phase_time,
                  locked=sequencer.locked, code_span=max(tail) - min(tail),
                  gear_edges=list(sequencer.gear_edges))


def period_jitter_pp(edges):
    """Peak-to-peak of the periods between successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError("need at least three edges for period jitter")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")
    periods = np.diff(edges)
    return float(periods.max() - periods.min())


def lock_code(params, n, band):
    """Lower of the two codes between which the band reaches N f_ref at ring scale 1, held to 1..61."""
    base = replace(params, ring_scale=1.0, points=list(params.points))
    code = int(math.floor(base.code_for(band, n * params.f_ref)))
    return min(max(code, 1), CODE_MAX - 2)


def _limit_cycle_run(params, n, band, fraction, start, code, settle, judged, seed):
    """Period jitter and the codes of every judged cycle of one limit-cycle run."""
    if code is None:
        code = lock_code(params, n, band)
    if int(code) != code or not 1 <= code <= CODE_MAX - 2:
        raise ValueError(f"lower code {code} is not a whole code from 1 to {CODE_MAX - 2}")
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction {fraction} of a code is outside 0 to 1")
    if start not in (0, 1, 2):
        raise ValueError(f"start state {start} is not 0, 1 or 2")
    code = int(code)
    target = n * params.f_ref
    base = replace(params, ring_scale=1.0, points=list(params.points))
    scale = target / base.table_frequency(band, code + fraction)
    tuned = replace(params, ring_scale=scale, points=list(params.points))
    plant = Plant(tuned, seed=seed, record_ck=True)
    first = code + (1 if start == 1 else 0)
    sequencer = Sequencer(plant)
    sequencer.go(band, first, n)
    cycles = [sequencer.step() for _ in range(SEQUENCE["release_edge"])]
    if start == 2:
        plant.counter.prescaler = PRESCALER // 2
    # the loop starts in lock, so P is 16 from the release
    sequencer.locked = True
    sequencer.controls = replace(sequencer.controls, psel=PSEL_P16)
    cycles = [sequencer.step() for _ in range(settle + judged)]
    kept = cycles[settle:]
    edges = [k * params.period + edge for k, c in enumerate(kept) for edge in c.ck_edges]
    return period_jitter_pp(edges), [c.code for c in kept]


def limit_cycle(params, n, band, fraction, start, code=None, settle=LIMIT_SETTLE, judged=LIMIT_JUDGED, seed=1):
    """Lock with the target at a fractional code; period jitter and code span over the judged cycles.

    The ring scale places the target at code + fraction of the band, where code defaults to the
    lock code at ring scale 1. start is 0 (lower code, cleared pre-counter), 1 (upper code,
    cleared pre-counter) or 2 (lower code, pre-counter half way).
    """
    jitter, codes = _limit_cycle_run(params, n, band, fraction, start, code, settle, judged, seed)
    return jitter, max(codes) - min(codes)


@dataclass
class LimitCycle:
    n: int
    band: int
    code: int
    fraction: float
    start: int
    jitter: float
    low: int
    high: int

    @property
    def span(self):
        return self.high - self.low


def limit_cycle_sweep(params, n, band, fractions, starts, codes=None):
    """limit_cycle over lower codes, fractions and start states at one point.

    The codes default to the lock code and both ends of the centring window, because the fine
    LSB is largest at the low end and a lock can sit anywhere in the window.
    """
    if codes is None:
        codes = sorted({lock_code(params, n, band), *WINDOW})
    records = []
    for code in codes:
        for fraction in fractions:
            for start in starts:
                jitter, visited = _limit_cycle_run(params, n, band, fraction, start, code,
                                                   LIMIT_SETTLE, LIMIT_JUDGED, seed=1)
                records.append(LimitCycle(n=n, band=band, code=int(code), fraction=fraction, start=start,
                                          jitter=jitter, low=min(visited), high=max(visited)))
    if not records:
        raise ValueError("limit-cycle sweep has no codes, fractions or start states")
    return records


# linear part

class Linear:
    """L(s) = (alpha/T)(s R_a(s) + w_z R(s))/s^2 * exp(-sT/2)/(1 + s tau)/(1 + s/w_2), w_z = epsilon/(P alpha T_g).

    w_2 is the fitted second pole of the proportional path, or the replica pole without a fit.
    R(s) is the ring's response to its tail current, 1 + c_f (F - 1) + c_s (S - 1), and R_a(s)
    that of the proportional step, which is R(s) unless the step is fed forward apart. Both are
    1 for the fitted circuit. feed_forward overrides the parameters' g.
    """

    def __init__(self, params, p=16, alpha=None, epsilon=None, tau=None, second_pole=None,
                 feed_forward=None):
        self.period = params.period
        self.alpha = 0.5 * (params.alpha_up + params.alpha_dn) if alpha is None else alpha
        self.epsilon = params.epsilon if epsilon is None else epsilon
        self.tau = params.tau if tau is None else tau
        self.t_g = params.t_g
        self.p = p
        self.replica = params.replica_pole
        if second_pole is None:
            second_pole = params.second_pole if params.second_pole > 0 else params.replica_pole
        self.second = second_pole
        if feed_forward is not None:
            params = replace(params, feed_forward=feed_forward, points=list(params.points))
        self.weights = params.ring_paths()
        self.alpha_weights = params.ring_paths(alpha=True)
        self.fast_pole = params.feed_forward_pole
        self.servo_pole = params.servo_pole
        if not self.alpha > 0 or not self.period > 0:
            raise ValueError("alpha and the reference period must be positive")

    @classmethod
    def at_point(cls, params, point, p=16, feed_forward=None):
        return cls(params, p=p, alpha=0.5 * (point.alpha_up + point.alpha_dn),
                   epsilon=point.epsilon, tau=point.tau,
                   second_pole=point.second_pole if point.second_pole > 0 else None,
                   feed_forward=feed_forward)

    @property
    def zero(self):
        return self.epsilon / (self.p * self.alpha * self.t_g)

    def _lags(self, s):
        lag = np.exp(-s * self.period / 2) / (1 + s * self.tau)
        if self.second > 0:
            lag = lag / (1 + s / (2 * np.pi * self.second))
        return lag

    @property
    def shaped(self):
        """True where the ring's response is not the fitted one."""
        return any(self.weights) or any(self.alpha_weights)

    def ring_response(self, s, alpha=False):
        """R(s), the ring's fractional frequency per unit fractional tail current, of the code or the step."""
        fast_weight, servo_weight = self.alpha_weights if alpha else self.weights
        response = 1.0 + 0 * s
        if fast_weight:
            response = response + fast_weight * (1 / (1 + s / (2 * np.pi * self.fast_pole)) - 1)
        if servo_weight:
            servo = 1 / (1 + s / (2 * np.pi * self.servo_pole)) if self.servo_pole > 0 else 0.0
            response = response + servo_weight * (servo - 1)
        return response

    def _paths(self, s):
        """The proportional and integral paths, s + w_z where the ring's response is the fitted one."""
        if not self.shaped:
            return s + self.zero
        return s * self.ring_response(s, alpha=True) + self.zero * self.ring_response(s)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.alpha / self.period) * self._paths(s) / s ** 2 * self._lags(s)

    def closed_loop(self, f):
        loop = self.open_loop(f)
        return loop / (1 + loop)

    def error_transfer(self, f):
        """Output phase per unit of the ring's free-running phase: 1/(1 + L)."""
        return 1 / (1 + self.open_loop(f))

    def vco_transfer(self, f):
        """Output timing (s) per unit fractional frequency modulation at vtail.

        The ring follows vtail through the replica pole, and the loop suppresses the
        result by 1/(1 + L). The tail master's tau is not in it, because noise taken at
        vtail already carries the master's own filtering.
        """
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        replica = 1 / (1 + s / (2 * np.pi * self.replica)) if self.replica > 0 else 1.0
        return replica / s / (1 + self.open_loop(f))

    def bandwidth(self, f_low=1e3, f_high=1e9):
        """Closed-loop -3 dB frequency in Hz, the first on a rising frequency."""
        return _first_fall(lambda f: np.abs(self.closed_loop(f)), 1 / np.sqrt(2), f_low, f_high,
                           "closed loop has no -3 dB point in the search range")

    def crossover(self, f_low=1e3, f_high=1e9):
        return _first_fall(lambda f: np.abs(self.open_loop(f)), 1.0, f_low, f_high,
                           "open loop does not cross unity in the search range")

    def phase_margin(self):
        """180 degrees plus the open loop's phase at its unity crossover."""
        f = self.crossover()
        s = 2j * np.pi * f
        # unwrapped: the zero, the double integrator, tau, half a period of delay, the second pole;
        # the ring's shaping is taken as a correction to s + w_z, so that its angle does not wrap
        phase = (np.angle(s + self.zero) + np.angle(self._paths(s) / (s + self.zero))
                 - np.pi - np.arctan(2 * np.pi * f * self.tau)
                 - np.pi * f * self.period
                 - (np.arctan(f / self.second) if self.second > 0 else 0.0))
        return float(180 + np.degrees(phase))


def _first_fall(gain, level, f_low, f_high, failure="gain does not fall through the level"):
    """Lowest frequency at which gain(f) falls through level, found on a log grid and refined in log f."""
    grid = np.logspace(np.log10(f_low), np.log10(f_high), 4000)
    below = np.flatnonzero(gain(grid) < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError(failure)
    crossing = brentq(lambda x: float(gain(np.exp(x))) - level,
                      np.log(grid[below[0] - 1]), np.log(grid[below[0]]), xtol=1e-12)
    return float(np.exp(crossing))


def find_presets(params, points=OPERATING_N, cycles=400, seed=1):
    """Band search and lock at each operating point, as the controller stores its presets.

    The band is the one with its code-32 point nearest the target. The loop then locks from
    code 32, and a locked code outside 9 to 54 moves the band once towards it, re-preset to
    the same frequency, where such a band exists.
    """
    presets = {}
    for n in points:
        target = n * params.f_ref
        band = params.search_band(target)
        _, sequencer, codes = lock_at(params, band, 32, n, cycles=cycles, seed=seed)
        code = int(round(float(np.median(codes[-64:]))))
        move = -1 if code < WINDOW[0] else 1 if code > WINDOW[1] else 0
        if move and band + move in params.fitted_bands:
            band += move
            preset = int(round(params.code_for(band, target)))
            _, sequencer, codes = lock_at(params, band, preset, n, cycles=cycles, seed=seed)
            code = int(round(float(np.median(codes[-64:]))))
        presets[n] = (band, code)
    return presets


@dataclass
class ColdStart:
    band: int
    counts: list
    locked: bool
    lock_edge: int
    code: int
    frequency: float


def cold_start(params, n, reference=None, release=None, cycles=400, seed=1):
    """Start-up, band search at code 32 and the first lock at N, as the controller runs them.

    reference is an optional ReferenceFilter, discharged at power-up. release says when its
    bypass opens: "power-up" (never bypassed), "search" (as ring_rst falls, before the band
    search) or "close" (as the loop closes after the search). The design opens a static node's
    bypass at "search" and a band-dependent node's at "close", which are the defaults.
    lock_edge counts REF edges from the go that closes the loop.
    """
    if release is None:
        release = "close" if reference is not None and reference.band_dependent else "search"
    if release not in ("power-up", "search", "close"):
        raise ValueError(f"bypass release '{release}' is not power-up, search or close")
    msel = msel_for(n)
    plant = Plant(params, seed=seed)
    if reference is not None:
        plant.attach_filter(reference, value=0.0, bypassed=release != "power-up")

    # ring held while the bias settles
    held = Controls(band=plant.controls.band, preset=32, load=1, psel=PSEL_P4, hold=1, msel=msel,
                    ring_rst=1, div_rst=1)
    for _ in range(SEARCH["settle"]):
        plant.advance(held)
    if reference is not None and release == "search":
        plant.set_bypass(False)

    # each band from 0 up: settle, then count FB against the window's 64
    counts, best, distance = [], None, None
    for band in range(BANDS):
        if band not in params.fitted_bands:
            raise ValueError(f"band search needs every band, and band {band} has no table")
        searching = replace(held, band=band, ring_rst=0, div_rst=0)
        count = 0
        for k in range(SEARCH["band_settle"] + SEARCH["window"]):
            cycle = plant.advance(searching)
            if k >= SEARCH["band_settle"]:
                count += len(cycle.fb_edges)
        counts.append(count)
        if best is None or abs(count - SEARCH["window"]) < distance:
            best, distance = band, abs(count - SEARCH["window"])
        if count >= SEARCH["window"]:
            break

    # close the loop in the band found, from code 32
    sequencer = Sequencer(plant)
    sequencer.go(best, 32, n)
    history = []
    for _ in range(cycles):
        if reference is not None and release == "close" and sequencer.edge == SEQUENCE["release_edge"]:
            plant.set_bypass(False)
        history.append(sequencer.step())
    tail = history[-32:]
    return ColdStart(band=best, counts=counts, locked=sequencer.locked, lock_edge=sequencer.lock_edge,
                     code=tail[-1].code, frequency=float(np.mean([c.frequency for c in tail])))


def relock_sweep(params, presets, offset=0, cycles=300, seed=1):
    """Every ordered move between the operating points, with the new point's preset offset."""
    moves = []
    for start in presets:
        for end in presets:
            if start != end:
                moves.append(relock(params, start, end, presets, cycles=cycles, seed=seed,
                                    offset=offset))
    return moves
