"""Waveform measurements for the benches."""

from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")

# REF must run within this fraction of the stated f_ref for a lock verdict
REFERENCE_MATCH = 0.01


@dataclass(frozen=True)
class LockVerdict:
    locked: bool
    worst_phase_error: float
    frequency_error: float
    frequency: float


# input checks

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not a number: {value!r}") from err
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not numeric") from err
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _trace(t, v, name="trace"):
    t = _increasing(t, f"{name} time")
    v = _vector(v, f"{name} values")
    if t.size != v.size:
        raise ValueError(f"{name}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise ValueError(f"{name} has fewer than two points")
    return t, v


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return edge


def _window(window, t):
    if window is None:
        return t[0], t[-1]
    try:
        start, stop = window
    except (TypeError, ValueError) as err:
        raise ValueError(f"window must be a pair (start, stop), got {window!r}") from err
    start = _number(start, "window start")
    stop = _number(stop, "window stop")
    if not start < stop:
        raise ValueError(f"window ({start}, {stop}) is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window ({start}, {stop}) reaches outside the trace ({t[0]}, {t[-1]})")
    return start, stop


# edges and periods

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t, v = _trace(t, v)
    level = _number(level, "level")
    _edge(edge)

    # A sample exactly at level counts as above, so a flat top at level gives one edge
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level} in the trace")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _edges_in(edges, window):
    start, stop = window
    return edges[(edges >= start) & (edges <= stop)]


def periods(t, v, level, edge="rise"):
    """Successive periods between crossings of one edge."""
    edges = crossings(t, v, level, edge)
    if edges.size < 2:
        raise ValueError(f"only one {edge} crossing, no period")
    return np.diff(edges)


def frequency(t, v, level, window=None, edge="rise"):
    """Mean frequency over the whole cycles inside the window."""
    t, v = _trace(t, v)
    window = _window(window, t)
    edges = _edges_in(crossings(t, v, level, edge), window)
    if edges.size < 2:
        raise ValueError(f"fewer than two {edge} crossings in window {window}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_jitter_pp(t, v, level, window=None, edge="rise"):
    """Longest minus shortest period inside the window, in seconds."""
    t, v = _trace(t, v)
    window = _window(window, t)
    edges = _edges_in(crossings(t, v, level, edge), window)
    if edges.size < 3:
        raise ValueError(f"fewer than two whole periods in window {window}")
    spans = np.diff(edges)
    return float(spans.max() - spans.min())


# phase between two clocks

def _nearest(edges, targets):
    """Signed distance from each target to its nearest edge, ties to the later edge."""
    after = np.searchsorted(edges, targets, side="left")
    before = np.clip(after - 1, 0, edges.size - 1)
    after = np.clip(after, 0, edges.size - 1)
    to_before = edges[before] - targets
    to_after = edges[after] - targets
    return np.where(np.abs(to_after) <= np.abs(to_before), to_after, to_before)


def match_edges(ref_edges, fb_edges, span):
    """REF edges whose nearest FB edge is known, and the signed FB minus REF time.

    A REF edge closer to an end of the FB trace (span) than to any FB edge found is
    dropped, because its nearest FB edge may lie outside the trace.
    """
    ref_edges = _increasing(ref_edges, "REF edges")
    fb_edges = _increasing(fb_edges, "FB edges")
    try:
        start, stop = span
    except (TypeError, ValueError) as err:
        raise ValueError(f"span must be a pair (start, stop), got {span!r}") from err
    start, stop = _number(start, "FB trace start"), _number(stop, "FB trace stop")
    if not (start <= fb_edges[0] and fb_edges[-1] <= stop):
        raise ValueError(f"FB edges reach outside the FB trace ({start}, {stop})")

    errors = _nearest(fb_edges, ref_edges)
    distance = np.abs(errors)
    known = ((ref_edges >= fb_edges[0]) | (distance < ref_edges - start)) \
        & ((ref_edges <= fb_edges[-1]) | (distance < stop - ref_edges))
    if not np.any(known):
        raise ValueError("no REF edge has a known nearest FB edge")
    return ref_edges[known], errors[known]


def phase_errors(t_ref, v_ref, t_fb, v_fb, level):
    """Time from each REF rising edge to the nearest FB rising edge, positive when FB lags."""
    t_ref, v_ref = _trace(t_ref, v_ref, "REF")
    t_fb, v_fb = _trace(t_fb, v_fb, "FB")
    ref_edges = crossings(t_ref, v_ref, level, "rise")
    fb_edges = crossings(t_fb, v_fb, level, "rise")
    return match_edges(ref_edges, fb_edges, (t_fb[0], t_fb[-1]))[1]


def lock_verdict(ref_edges, fb_edges, out_t, out_v, level, n_ratio, f_ref,
                 cycles=20, phase_tol=1e-9, freq_tol=5e-4):
    """Lock over the last reference cycles, from REF and FB edge times and the output trace."""
    ref_edges = _increasing(ref_edges, "REF edges")
    fb_edges = _increasing(fb_edges, "FB edges")
    out_t, out_v = _trace(out_t, out_v, "output")
    n_ratio = _positive(n_ratio, "n_ratio")
    f_ref = _positive(f_ref, "f_ref")
    phase_tol = _positive(phase_tol, "phase_tol")
    freq_tol = _positive(freq_tol, "freq_tol")
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, (int, np.integer)) \
            or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    if phase_tol >= 0.5 / f_ref:
        raise ValueError(f"phase_tol {phase_tol} is not below half a reference period")

    # Drop REF edges too close to the end of the run, since their FB edge may not have come yet
    ref_edges = ref_edges[ref_edges <= out_t[-1] - phase_tol]
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{max(ref_edges.size - 1, 0)} reference cycles, {cycles} needed")
    ref_window = ref_edges[-cycles - 1:]
    start, stop = ref_window[0], ref_window[-1]

    # reference rate
    reference_frequency = cycles / (stop - start)
    if abs(reference_frequency / f_ref - 1) > REFERENCE_MATCH:
        raise ValueError(f"REF edges run at {reference_frequency:.6g} Hz, not f_ref {f_ref:.6g} Hz")

    # REF to FB and FB to REF, so that a missing or an extra FB edge both show
    ref_errors = _nearest(fb_edges, ref_window)
    fb_window = _edges_in(fb_edges, (start - phase_tol, stop + phase_tol))
    fb_errors = -_nearest(ref_edges, fb_window)
    errors = np.concatenate([ref_errors, fb_errors])
    worst_phase_error = float(errors[np.argmax(np.abs(errors))])

    # output frequency
    measured = frequency(out_t, out_v, level, window=(start, stop))
    frequency_error = float(measured / (n_ratio * f_ref) - 1)

    locked = abs(worst_phase_error) <= phase_tol and abs(frequency_error) <= freq_tol
    return LockVerdict(bool(locked), worst_phase_error, frequency_error, float(measured))


# searches and settling

def bisect_threshold(predicate, low, high, resolution):
    """Smallest value in [low, high] at which a monotonic predicate is true, within resolution."""
    low = _number(low, "low")
    high = _number(high, "high")
    resolution = _positive(resolution, "resolution")
    if not low < high:
        raise ValueError(f"low {low} is not below high {high}")

    def judge(value):
        answer = predicate(value)
        if not isinstance(answer, (bool, np.bool_)):
            raise ValueError(f"predicate gave {answer!r} at {value}, not a bool")
        return bool(answer)

    # ends of range
    if not judge(high):
        raise ValueError(f"predicate is false at high {high}")
    if judge(low):
        raise ValueError(f"predicate is already true at low {low}")

    while high - low > resolution:
        middle = 0.5 * (low + high)
        if judge(middle):
            high = middle
        else:
            low = middle
    return high


def settle_time(t, v, final, tolerance, start):
    """Time after start from which v stays within a relative tolerance of final."""
    t, v = _trace(t, v)
    final = _number(final, "final")
    tolerance = _positive(tolerance, "tolerance")
    start = _number(start, "start")
    if final == 0:
        raise ValueError("final is zero, so a relative tolerance has no meaning")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} is outside the trace ({t[0]}, {t[-1]})")

    # value at start
    later = t > start
    times = np.concatenate([[start], t[later]])
    values = np.concatenate([[np.interp(start, t, v)], v[later]])

    # last exit from band
    band = tolerance * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise ValueError(f"v is outside {final} +/- {band} at the end of the trace")

    boundary = final + band if values[last] > final else final - band
    fraction = (boundary - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)
