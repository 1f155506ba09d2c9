"""Block simulations at one corner, fitted into the model's Parameters."""

import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Optional

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import minimize_scalar

from . import meas
from .model import BANDS, CODE_MAX, OPERATING_N, OperatingPoint, Parameters
from .spice import ROOT, Context, SimulationError, parallel_runs, read_wrdata, write_spiceinit

BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import detector  # noqa: E402
import ring_step  # noqa: E402
import ringdac  # noqa: E402

# the PLL's leaf cells, which the fit and the benches that call it simulate
CELLS = [
    "bias_core", "dac_band", "dac_fine", "dac_tail",
    "ring_stage", "ring_replica", "ring_buffer",
    "det_pfd", "det_modosc", "det_dirlatch",
    "cnt_bit", "cnt_carry",
    "div_tspc2", "div_count",
]

OPERATING_POINTS = OPERATING_N
F_REF = 50e6
TABLE_CODES = (0, 32, CODE_MAX)
EDGES = 12
# four runs at once on 8 cores: the planted fault on the proportional branch ends CI with its
# model benches and little else on the machine, so their fits set its wall time
THREADS = 4

# proportional step run: UP, then DN, each long against the master's tau
# the ring settles for FIRST_EDGE cycles, then 24 steady ones come before the UP step
STEADY_CYCLES = ringdac.FIRST_EDGE + 24
STEP_WIDTH = 80e-9
STEP_TAIL = 30e-9
STEPS_PER_CYCLE = 50
# the first and last output periods of each step segment carry the switching itself
EDGE_MARGIN = 2e-9
TAU_LOW, TAU_HIGH = 1e-9, 200e-9
SECOND_LOW, SECOND_HIGH = 0.2e-9, 40e-9


@dataclass
class BlockRuns:
    """Ring and divider results that the calling bench has already simulated at this corner.

    Frequencies are keyed by (band, code) and must be the ring on its DAC from ck edge
    ringdac.FIRST_EDGE over EDGES edges, as the model's own table runs measure it.
    """
    frequencies: dict = field(default_factory=dict)
    divider: Optional[tuple] = None

    def check(self):
        for key, value in self.frequencies.items():
            if (not isinstance(key, tuple) or len(key) != 2
                    or not all(isinstance(k, (int, np.integer)) for k in key)
                    or not 0 <= key[0] < BANDS or not 0 <= key[1] <= CODE_MAX):
                raise SimulationError(f"given ring frequency has no band and code: {key!r}")
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
                raise SimulationError(f"given ring frequency at {key} is not a frequency: {value!r}")
        if self.divider is not None:
            count, delay = self.divider
            if not (isinstance(count, (int, np.integer)) and count > 0):
                raise SimulationError(f"given divider count {count!r} is not a count")
            if not (isinstance(delay, (int, float, np.floating)) and math.isfinite(delay) and delay > 0):
                raise SimulationError(f"given divider delay {delay!r} is not a delay")
        return self

    def split(self, points):
        """The points still to run, and the given frequencies of the others by point."""
        given = {(int(b), int(c)): float(f) for (b, c), f in self.frequencies.items()}
        missing = [point for point in points if point not in given]
        return missing, {point: given[point] for point in points if point in given}


class _Folder:
    """A run folder below the bench's own, so that the fit's decks and waveforms never clash."""

    def __init__(self, ctx, name):
        self.parent = ctx
        self.dir = Path(ctx.dir) / name
        self.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.dir)
        for key in ("corner", "vdd", "temp", "process", "seed", "header", "netlist", "bench"):
            setattr(self, key, getattr(ctx, key))
        self.cpu_s = 0.0
        self.cpu_by_run = {}
        self.lock = threading.Lock()

    def includes(self, *blocks):
        return self.parent.includes(*blocks)

    def run(self, name, deck, timeout_s=3600):
        try:
            return Context.run(self, name, deck, timeout_s)
        finally:
            with self.parent.lock:
                self.parent.cpu_by_run[f"{self.dir.name}/{name}"] = self.cpu_by_run.get(name, 0.0)
                self.parent.cpu_s += self.cpu_by_run.get(name, 0.0)


# measurement functions

def periods_of(edges):
    """Period midpoints and frequencies of successive rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise SimulationError("too few ck edges for a frequency")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SimulationError("ck edges are not finite and increasing")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def lag_step(t, tau, tau_r):
    """Unit step through a first-order tau and the replica's tau_r, zero before t = 0."""
    t = np.asarray(t, dtype=float)
    out = np.zeros_like(t)
    on = t > 0
    x = t[on]
    if tau_r <= 0:
        out[on] = -np.expm1(-x / tau)
    else:
        if abs(tau - tau_r) < 1e-6 * tau:
            tau_r = tau * (1 - 1e-6)
        out[on] = 1 - (tau * np.exp(-x / tau) - tau_r * np.exp(-x / tau_r)) / (tau - tau_r)
    return out


def period_average(edges, response):
    """Mean of response(t) over each period between edges, by the integral of the step."""
    fine = np.linspace(edges[0], edges[-1], 20 * edges.size)
    area = cumulative_trapezoid(response(fine), fine, initial=0.0)
    total = np.interp(edges, fine, area)
    return np.diff(total) / np.diff(edges)


def _log_minimum(function, low, high, tolerance=1e-8):
    """Minimum of a function of one variable on [low, high], searched on a log scale.

    The search runs on the position within the log range (0 to 1), because the bounded search's
    tolerance grows with the size of its variable and a log of nanoseconds would loosen it.
    """
    span = math.log(high / low)
    result = minimize_scalar(lambda u: function(low * math.exp(u * span)), bounds=(0.0, 1.0),
                             method="bounded", options=dict(xatol=tolerance))
    if not result.success:
        raise SimulationError(f"minimum search between {low:.3g} and {high:.3g} failed: {result.message}")
    return low * math.exp(result.x * span)


def fit_proportional(edges, up_on, switch, dn_off, tau_r=None):
    """alpha_up, alpha_dn and the two lags of a ring on its DAC stepped by UP then DN.

    UP rises at up_on, falls at switch where DN rises, and DN falls at dn_off. Every period's
    frequency is the period mean of f0 (1 + a s(t - up_on) - (a + b) s(t - switch) + b s(t - dn_off)),
    with s the step through two lags; f0, f0 a and f0 b are fitted by least squares for each
    pair of lags. The second lag is fitted too unless tau_r is given.
    """
    edges = np.asarray(edges, dtype=float)
    mid, freq = periods_of(edges)
    if not (edges[0] < up_on - EDGE_MARGIN < switch < dn_off < edges[-1]):
        raise SimulationError("ck edges do not cover the UP and DN steps")
    if np.count_nonzero(mid < up_on) < 5:
        raise SimulationError("fewer than five ck periods before the UP step")

    def residual(tau, second):
        def one(at):
            return period_average(edges, lambda t: lag_step(t - at, tau, second))
        s_up, s_switch, s_dn = one(up_on), one(switch), one(dn_off)
        design = np.column_stack([np.ones_like(mid), s_up - s_switch, -(s_switch - s_dn)])
        coef, *_ = np.linalg.lstsq(design, freq, rcond=None)
        return float(np.sum((design @ coef - freq) ** 2)), coef

    def best_tau(second):
        return _log_minimum(lambda tau: residual(tau, second)[0], TAU_LOW, TAU_HIGH)

    if tau_r is None:
        second = _log_minimum(lambda second: residual(best_tau(second), second)[0], SECOND_LOW, SECOND_HIGH,
                              tolerance=1e-6)
    else:
        second = tau_r
    tau = best_tau(second)
    if second > tau:
        tau, second = second, tau
    error, coef = residual(tau, second)
    base, up, down = coef
    if not base > 0 or not up > 0 or not down > 0:
        raise SimulationError(f"proportional steps have the wrong sign: {coef}")
    if tau >= 0.99 * TAU_HIGH or tau <= 1.01 * TAU_LOW:
        raise SimulationError(f"tau fit ran to its bound: {tau:.3g} s")
    rms = math.sqrt(error / freq.size)
    if rms > 0.1 * min(up, down):
        raise SimulationError(f"proportional step fit leaves {rms:.3g} Hz rms")
    return dict(frequency=float(base), alpha_up=float(up / base), alpha_dn=float(down / base),
                tau=float(tau), second=float(second), rms=rms)


def epsilon_at(codes_freqs, code):
    """Relative step per code at a fractional code, from measured neighbouring codes."""
    pairs = sorted(codes_freqs.items())
    if len(pairs) < 2:
        raise SimulationError("need two codes for an LSB")
    codes = np.array([c for c, _ in pairs], dtype=float)
    freqs = np.array([f for _, f in pairs], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise SimulationError(f"codes {codes} have no frequency: {freqs}")
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"frequency does not rise with code: {freqs}")
    slope = np.diff(freqs) / np.diff(codes)
    centres = 0.5 * (codes[1:] + codes[:-1])
    local = float(np.interp(code, centres, slope))
    return local / float(np.interp(code, codes, freqs))


def band_and_code(params, target):
    """Nearest code-32 band, then one move if the code is outside 9 to 54, as the controller.

    Only bands with a table take part, so a fit made for one band stays in it.
    """
    band = params.search_band(target)
    code = params.code_for(band, target)
    move = -1 if code < 9 else 1 if code > 54 else 0
    if move and band + move in params.fitted_bands:
        moved = params.code_for(band + move, target)
        if 0 < moved < CODE_MAX:
            band, code = band + move, moved
    return band, code


def worst(values, key=None):
    """Largest of a non-empty sequence, by key; NaN or None refuses."""
    values = list(values)
    if not values:
        raise SimulationError("nothing to pick a worst from")
    scores = [key(v) if key else v for v in values]
    for score in scores:
        if score is None or not np.isfinite(score):
            raise SimulationError(f"no value to compare: {score}")
    return values[int(np.argmax(scores))]


# decks

def _name(band, code):
    return f"f_b{band}_c{code}"


def _frequency(results, name):
    return ringdac.need(results, name)


def _table_jobs(ctx, points, guess, spread):
    return [ringdac.set_code(ctx.vdd, band, code)
            + ringdac.measure(_name(band, code), ctx.vdd, guess(band, code) / 1e6, ringdac.FIRST_EDGE,
                              EDGES, spread)
            for band, code in points]


def _decks(jobs, count):
    if not jobs:
        return []
    count = min(count, len(jobs))
    return [sum(jobs[k::count], []) for k in range(count)]


def _step_deck(ctx, band, code, frequency):
    """Ring on its DAC at one code, UP then DN held, ck written out."""
    base = ringdac.circuit(ctx)
    vdd = ctx.vdd
    up_on = ringdac.RELEASE + STEADY_CYCLES / frequency
    switch = up_on + STEP_WIDTH
    dn_off = switch + STEP_WIDTH
    stop = dn_off + STEP_TAIL
    edge = 50e-12

    def pulse(start, end):
        return (f"pwl(0 0 {start:.6g} 0 {start + edge:.6g} {vdd:g} "
                f"{end:.6g} {vdd:g} {end + edge:.6g} 0)")

    for bit, wave in (("up", pulse(up_on, switch)), ("dn", pulse(switch, dn_off))):
        line = f"v{bit} {bit}_level 0 dc 0"
        if line not in base:
            raise SimulationError(f"ringdac circuit has no {bit} source to drive")
        base = base.replace(line, f"v{bit} {bit}_level 0 {wave}")
    step = 1 / (STEPS_PER_CYCLE * 1.25 * frequency)
    steps = ringdac.set_code(vdd, band, code) + [
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata step_b{band}_c{code}.txt v(ck)",
    ]
    # the buffers add their delay to each switching time
    return base + ringdac.control(steps), (up_on + edge / 2, switch + edge / 2, dn_off + edge / 2)


def _step_edges(folder, band, code, vdd):
    """Rising ck edges from edge FIRST_EDGE on, after the ring's own start."""
    time, (ck,) = read_wrdata(folder.dir / f"step_b{band}_c{code}.txt", 1)
    edges = meas.crossings(time, ck, vdd / 2, "rise")
    if edges.size <= ringdac.FIRST_EDGE + 5:
        raise SimulationError(f"step run at band {band} code {code} has {edges.size} ck edges")
    return edges[ringdac.FIRST_EDGE:]


def _detector(folder):
    """Dead zone, MODIFY period, pulse gain and the first count's delay, as the detector bench."""
    dead_up, dead_dn = detector.bisect(folder)
    error = 45e-9
    count, period, dir_right, _ = detector.gain(folder, error, 2 * dead_up * 1e-12, 2 * dead_dn * 1e-12)
    if not dir_right:
        raise SimulationError("detector gave a wrong DIRECTION in the gain run")
    time, wave = detector.waves(folder)
    falls = detector.falls(time, wave["modify"], folder.vdd / 2, detector.FIRST_EDGE,
                           detector.FIRST_EDGE + error)
    if not falls:
        raise SimulationError("no MODIFY pulse in the gain run")
    return dict(t_dz=max(dead_up, dead_dn) * 1e-12, t_dz_up=dead_up * 1e-12, t_dz_dn=dead_dn * 1e-12,
                t_g=period, pulse_gain_per_ns=count / (error * 1e9),
                first_pulse=falls[0] - detector.FIRST_EDGE)


def step_response(time, ck, vbp, level, settled_from=8e-9):
    """The ring's frequency step over ALPHA and vbp's move, from before the step to its last ns."""
    mid, inst = ring_step.instantaneous_frequency(time, ck, level)
    start, end = ring_step.STEP_AT, ring_step.STEP_AT + ring_step.STEP_WIDTH
    base = inst[(mid > start - 5e-9) & (mid < start)]
    settled = inst[(mid > end - settled_from) & (mid < end)]
    vbp_base = vbp[(time > start - 5e-9) & (time < start)]
    vbp_settled = vbp[(time > end - settled_from) & (time < end)]
    if base.size == 0 or settled.size == 0 or vbp_base.size == 0 or vbp_settled.size == 0:
        raise SimulationError("ring step run has no periods around its step")
    return (settled.mean() / base.mean() - 1) / ring_step.ALPHA, vbp_settled.mean() - vbp_base.mean()


def direct_term(frozen, free):
    """d from the step with vbp held and the free one, (gain, vbp move) each.

    The held vbp still moves a little, so the two gains are taken as d + k·Δvbp and solved for d.
    """
    (held_gain, held_move), (free_gain, free_move) = frozen, free
    if not all(math.isfinite(v) for v in (held_gain, held_move, free_gain, free_move)):
        raise SimulationError("ring step gains are not numbers")
    if free_move == 0 or not abs(held_move / free_move) < 0.2:
        raise SimulationError(f"vbp was not held: it moved {held_move:.4g} V against {free_move:.4g} V")
    ratio = held_move / free_move
    return (held_gain - ratio * free_gain) / (1 - ratio)


# cap_cmim of 100u by 100u on vbp, about 300 pF, which slows the replica by some 600 times
FREEZE_CAPS = 20


def frozen_ring(folder):
    """The ring block with vbp held by large capacitors to VDD, written into the run folder."""
    source = ROOT / "spice" / "ring.spice"
    text = source.read_text()
    caps = "\n".join(f"xfreeze{k} vbp VDD cap_cmim w=100u l=100u" for k in range(FREEZE_CAPS))
    if ".ends ring" not in text:
        raise SimulationError(f"{source} has no end of the ring block")
    path = folder.dir / "ring_frozen.spice"
    path.write_text(text.replace(".ends ring", f"* vbp held\n{caps}\n.ends ring"))
    return source, path


def _replica(folder):
    low, high = ring_step.master_levels(folder)
    folder.run("ring_step", ring_step.circuit(folder, low, high) + ring_step.control(folder))
    freq, (gain,) = read_wrdata(folder.dir / "ac.txt", 1)
    time, (ck, vbp, _) = read_wrdata(folder.dir / "step.txt", 3)
    # frequency step for the master step of ALPHA, as a ratio: the ring's own current gain
    gain_ratio, _ = step_response(time, ck, vbp, folder.vdd / 2, settled_from=4e-9)
    free = step_response(time, ck, vbp, folder.vdd / 2)

    # the same step with vbp held gives the direct term
    source, frozen = frozen_ring(folder)
    deck = ring_step.circuit(folder, low, high)
    if str(source) not in deck:
        raise SimulationError("the ring step deck does not include the ring block")
    step = 1 / (ring_step.STEPS_PER_CYCLE * 1.3 * ring_step.F_GUESS)
    deck = deck.replace(str(source), str(frozen)) + "\n".join([
        ".control", "set noaskquit", f"tran {step:.4g} {ring_step.STOP:g} 0 {step:.4g}",
        "wrdata held.txt v(ck) v(xring.vbp)", "quit", ".endc", ".end", ""])
    folder.run("ring_step_held", deck)
    time, (ck, vbp) = read_wrdata(folder.dir / "held.txt", 2)
    held = step_response(time, ck, vbp, folder.vdd / 2)
    return dict(replica_pole=ring_step.pole_mhz(freq, gain) * 1e6, ring_gain=float(gain_ratio),
                direct=float(direct_term(held, free)))


def _divider(folder):
    import loop
    count, delay = loop.divider_timing(folder)
    return dict(divider_count=count, divider_delay=delay)


def corner_parameters(ctx, points=OPERATING_POINTS, report=None, block_runs=None, bands=None):
    """Fitted Parameters at ctx's corner, from block runs of this call and those given in block_runs.

    bands are the bands that get a table, all of them unless given; a caller that needs the
    model in one band alone (the loop bench) leaves the others empty and saves their runs.
    """
    folder = _Folder(ctx, "model_fit")
    vdd = ctx.vdd
    note = report if report is not None else {}
    given = (block_runs if block_runs is not None else BlockRuns()).check()
    bands = sorted(set(range(BANDS) if bands is None else bands))
    if not bands or not all(isinstance(b, (int, np.integer)) and 0 <= b < BANDS for b in bands):
        raise SimulationError(f"bands {bands} are not bands 0 to {BANDS - 1}")
    results, taken = {}, {}

    def take(wanted):
        """The points of wanted still to run; the given ones go into results."""
        missing, more = given.split(wanted)
        taken.update(more)
        results.update({_name(*point): value for point, value in more.items()})
        return missing

    with ThreadPoolExecutor(max_workers=parallel_runs(THREADS)) as pool:
        detecting = pool.submit(_detector, folder)

        # the band table; a missing point is sized from the two ends of the range, which are run
        # first with a loose guess where they are not given
        table_points = [(b, c) for b in bands for c in TABLE_CODES]
        missing = take(table_points)
        jobs = []
        if missing:
            def nominal(band, code):
                return ringdac.MHZ_PER_UA * ringdac.nominal_ua(band, code) * 1e6

            ends_missing = take(ringdac.ENDS)
            # through the pool, so that a pool of one runs one deck at a time
            ends_runs = [pool.submit(folder.run, f"model_ends{k}", ringdac.circuit(folder) + ringdac.control(d))
                         for k, d in enumerate(_decks(_table_jobs(folder, ends_missing, nominal, 0.5), 2))]
            for run in ends_runs:
                results.update(run.result())
            ends = [_frequency(results, _name(b, c)) / 1e6 for b, c in ringdac.ENDS]
            rest = [point for point in missing if point not in ringdac.ENDS]
            jobs = _table_jobs(folder, rest, lambda b, c: ringdac.guess_mhz(ends, b, c) * 1e6, 0.15)
        runs = [pool.submit(folder.run, f"model_table{k}", ringdac.circuit(folder) + ringdac.control(d))
                for k, d in enumerate(_decks(jobs, THREADS))]
        replica = pool.submit(_replica, folder)
        if given.divider is None:
            divider = pool.submit(_divider, folder)
        for run in runs:
            results.update(run.result())
        table = {b: {c: _frequency(results, _name(b, c)) for c in TABLE_CODES} for b in bands}
        params = Parameters(corner=ctx.corner, f_ref=F_REF,
                            band_codes=[list(TABLE_CODES) if b in table else [] for b in range(BANDS)],
                            band_freqs=[[table[b][c] for c in TABLE_CODES] if b in table else []
                                        for b in range(BANDS)])
        params.check()

        # band search and the codes next to each lock
        located = {}
        neighbours = []
        for n in points:
            band, code = band_and_code(params, n * F_REF)
            low = min(max(int(math.floor(code)), 0), CODE_MAX - 1)
            located[n] = (band, code, low)
            neighbours += [(band, c) for c in (low, low + 1) if c not in TABLE_CODES]
        neighbours = sorted(set(neighbours))
        missing = take(neighbours)
        jobs = _table_jobs(folder, missing, lambda b, c: params.table_frequency(b, c), 0.1)
        near = [pool.submit(folder.run, f"model_codes{k}", ringdac.circuit(folder) + ringdac.control(d))
                for k, d in enumerate(_decks(jobs, 2))]

        # UP and DN held at each lock code
        steps = {}
        for n in points:
            band, code, _ = located[n]
            whole = int(round(code))
            deck, times = _step_deck(folder, band, whole, params.table_frequency(band, whole))
            steps[n] = (pool.submit(folder.run, f"model_step_n{n}", deck), times, band, whole)

        for run in near:
            results.update(run.result())
        tail_pole = replica.result()
        detected = detecting.result()
        if given.divider is None:
            divided = divider.result()
        else:
            divided = dict(divider_count=int(given.divider[0]), divider_delay=float(given.divider[1]))
        fitted = {}
        for n, (run, times, band, whole) in steps.items():
            run.result()
            fitted[n] = fit_proportional(_step_edges(folder, band, whole, vdd), *times)

    # band table with the measured neighbours
    for band in bands:
        codes = dict(zip(params.band_codes[band], params.band_freqs[band]))
        for b, c in neighbours:
            if b == band:
                codes[c] = _frequency(results, _name(b, c))
        ordered = sorted(codes)
        freqs = [codes[c] for c in ordered]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            raise SimulationError(f"band {band} does not rise with code: {freqs}")
        params.band_codes[band] = ordered
        params.band_freqs[band] = freqs

    operating = []
    for n in points:
        band, code, low = located[n]
        code = params.code_for(band, n * F_REF)
        measured = {c: params.table_frequency(band, c) for c in (low, low + 1)}
        step = fitted[n]
        operating.append(OperatingPoint(
            n=n, band=band, code=code, frequency=n * F_REF,
            alpha_up=step["alpha_up"], alpha_dn=step["alpha_dn"],
            epsilon=epsilon_at(measured, code), tau=step["tau"],
            second_pole=1 / (2 * math.pi * step["second"])))

    mean = lambda name: float(np.mean([getattr(p, name) for p in operating]))  # noqa: E731
    params = replace(params, alpha_up=mean("alpha_up"), alpha_dn=mean("alpha_dn"),
                     epsilon=mean("epsilon"), tau=mean("tau"), second_pole=mean("second_pole"),
                     t_g=detected["t_g"], t_dz=detected["t_dz"],
                     pulse_gain_per_ns=detected["pulse_gain_per_ns"],
                     first_pulse=detected["first_pulse"],
                     replica_pole=tail_pole["replica_pole"], direct=tail_pole["direct"],
                     divider_delay=divided["divider_delay"], points=operating)
    note.update(detected)
    note.update(tail_pole)
    note.update(divided)
    note["steps"] = fitted
    note["taken"] = sorted(taken)
    return params.check()
