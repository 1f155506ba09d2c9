"""Supply-to-frequency transfer of the ring on its DAC, fitted from a supply step."""

import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.linalg import null_space
from scipy.optimize import least_squares

# smallest ratio between neighbouring time constants of a fit
SEPARATION = 2.0
# log grid of starting time constants, and how many of the best starts are refined
GRID = 12
REFINED = 4


@dataclass(frozen=True)
class SupplyTransfer:
    """H(s) = static + sum of amplitude * s tau / (1 + s tau), in Hz of ring frequency per volt of supply.

    Its step response is static + sum of amplitude * exp(-t / tau), so the frequency jumps by
    static + sum(amplitudes) at once and ends at static.
    """

    static: float
    terms: tuple = ()

    def __post_init__(self):
        if not math.isfinite(self.static):
            raise ValueError(f"static gain {self.static} is not finite")
        for amplitude, tau in self.terms:
            if not math.isfinite(amplitude) or not math.isfinite(tau) or tau <= 0:
                raise ValueError(f"term ({amplitude}, {tau}) is not an amplitude and a positive time constant")

    @property
    def peak(self):
        """Jump of the frequency per volt just after an ideal step."""
        return self.static + sum(amplitude for amplitude, _ in self.terms)

    def step(self, t):
        """Step response per volt at t after the step, zero before it."""
        t = np.asarray(t, dtype=float)
        after = np.clip(t, 0, None)
        value = np.full_like(after, self.static)
        for amplitude, tau in self.terms:
            value = value + amplitude * np.exp(-after / tau)
        return np.where(t >= 0, value, 0.0)

    def window_mean(self, starts, stops):
        """Mean of the step response over each window (start, stop), as a period's frequency sample sees it."""
        starts, stops = _windows(starts, stops)
        return _basis(starts, stops, [tau for _, tau in self.terms]) @ np.array(
            [self.static] + [amplitude for amplitude, _ in self.terms])

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        value = np.full(f.shape, self.static, dtype=complex)
        for amplitude, tau in self.terms:
            value = value + amplitude * s * tau / (1 + s * tau)
        return value


def _windows(starts, stops):
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if starts.ndim != 1 or starts.shape != stops.shape or starts.size == 0:
        raise ValueError("sample windows need one start and one stop each")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(stops))):
        raise ValueError("sample windows are not finite")
    if np.any(stops <= starts):
        raise ValueError("a sample window ends before it starts")
    return starts, stops


def _basis(starts, stops, taus):
    """Columns of window means: the static part, then exp(-t / tau) for each tau, zero before t = 0."""
    width = stops - starts
    low = np.clip(starts, 0, None)
    high = np.clip(stops, 0, None)
    columns = [(high - low) / width]
    for tau in taus:
        columns.append(tau * (np.exp(-low / tau) - np.exp(-high / tau)) / width)
    return np.column_stack(columns)


def fit_step(starts, stops, change, terms=3, static=None, peak=None):
    """Static gain and exponential terms of a measured step response.

    starts, stops are each frequency sample's window from the supply step (s), change the
    frequency change per volt over that window (Hz/V). A static gain given is held, and so is a
    peak, the jump just after the step (static plus the amplitudes). The time constants start
    from the best points of a log grid, from a quarter of the shortest window to a third of the
    record, and are then refined. The amplitudes are linear in them. Returns the transfer and
    the rms residual (Hz/V).
    """
    starts, stops = _windows(starts, stops)
    change = np.asarray(change, dtype=float)
    if change.shape != starts.shape or not np.all(np.isfinite(change)):
        raise ValueError("step response is not finite or does not match its windows")
    if isinstance(terms, bool) or not isinstance(terms, int) or terms < 0:
        raise ValueError(f"{terms!r} terms")
    for name, value in (("static gain", static), ("peak", peak)):
        if value is not None and not math.isfinite(value):
            raise ValueError(f"{name} {value} is not finite")
    if peak is not None and terms == 0:
        raise ValueError("a peak needs at least one term")
    if np.count_nonzero(stops > 0) < 4 * (terms + 1):
        raise ValueError("too few samples after the step for the fit")
    shortest = float(np.min(stops - starts))
    longest = float(stops.max())
    if longest <= 4 * shortest:
        raise ValueError("record after the step is too short for time constants")

    # held values as linear constraints on (static, amplitudes), solved in their null space
    rows, values = [], []
    if static is not None:
        rows.append(np.eye(terms + 1)[0])
        values.append(static)
    if peak is not None:
        rows.append(np.ones(terms + 1))
        values.append(peak)
    if rows:
        particular = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
        free = null_space(np.array(rows))
    else:
        particular, free = np.zeros(terms + 1), np.eye(terms + 1)

    # time constants as the first and the log ratios between neighbours, each ratio at least
    # SEPARATION, because two near-equal time constants trade huge amplitudes of opposite sign
    def taus(x):
        return np.exp(np.cumsum(x))

    def solve(x):
        basis = _basis(starts, stops, taus(x))
        if free.shape[1]:
            z, *_ = np.linalg.lstsq(basis @ free, change - basis @ particular, rcond=None)
            coefficients = particular + free @ z
        else:
            coefficients = particular
        return coefficients, basis @ coefficients - change

    ratio = math.log(SEPARATION)
    low = [math.log(shortest / 4)] + [ratio] * (terms - 1)
    high = [math.log(longest)] + [math.log(4 * longest / shortest)] * (terms - 1)
    starts_tried = []
    for start in itertools.combinations(np.linspace(low[0], math.log(longest / 3), GRID), terms):
        x = np.diff(np.concatenate([[0.0], start]))
        x[1:] = np.maximum(x[1:], ratio)
        starts_tried.append((float(np.sum(solve(x)[1] ** 2)), tuple(x)))
    best = None
    for _, x in sorted(starts_tried)[:REFINED]:
        if terms:
            x = least_squares(lambda y: solve(y)[1], np.clip(x, low, high), bounds=(low, high)).x
        cost = float(np.sum(solve(np.asarray(x))[1] ** 2))
        if best is None or cost < best[0]:
            best = (cost, np.asarray(x))
    coefficients, residual = solve(best[1])
    x = best[1]
    transfer = SupplyTransfer(static=float(coefficients[0]),
                              terms=tuple((float(a), float(tau)) for a, tau in zip(coefficients[1:], taus(x))))
    return transfer, math.sqrt(float(np.mean(residual ** 2)))


def record_transfer(starts, stops, change, static):
    """The transfer of a measured step record itself, H(s) = static + s * integral of (g - static) exp(-s t).

    It serves as a check on the fit below the ring's frequency, where the samples' period
    averaging does not matter. The record must have settled to static by its end.
    """
    starts, stops = _windows(starts, stops)
    change = np.asarray(change, dtype=float)
    if change.shape != starts.shape or not np.all(np.isfinite(change)) or not math.isfinite(static):
        raise ValueError("step response is not finite or does not match its windows")
    middle = 0.5 * (starts + stops)
    after = middle >= 0
    if np.count_nonzero(after) < 8:
        raise ValueError("too few samples after the step")
    time = np.concatenate([[0.0], middle[after]])
    excess = np.concatenate([[change[after][0]], change[after]]) - static

    def transfer(f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        s = 2j * np.pi * f[:, None]
        return static + s[:, 0] * trapezoid(excess * np.exp(-s * time), time, axis=1)
    return transfer


def jitter_per_mv(transfer, frequency, vco_transfer, f_low, f_high, points=600):
    """rms timing (s) for 1 mV rms of white supply noise spread evenly from f_low to f_high.

    vco_transfer(f) is the output timing (s) per unit of fractional frequency at the ring.
    """
    if not callable(transfer) or not callable(vco_transfer):
        raise ValueError("transfer and vco_transfer must be callable")
    if not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"ring frequency {frequency} is not positive")
    if not 0 < f_low < f_high:
        raise ValueError(f"integration band {f_low} to {f_high} Hz is empty")
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    gain = _over_band(transfer, f) / frequency
    vco = _over_band(vco_transfer, f)
    psd = (1e-3) ** 2 / (f_high - f_low)
    return math.sqrt(float(trapezoid(gain ** 2 * psd * vco ** 2 * f, np.log(f))))


def _over_band(function, f):
    """|function(f)| on the band's grid; a constant is taken as flat."""
    value = np.asarray(function(f), dtype=complex)
    if value.ndim == 0:
        value = np.full(f.shape, value)
    if value.shape != f.shape or not np.all(np.isfinite(value)):
        raise ValueError("supply or ring transfer is not finite over the band")
    return np.abs(value)
