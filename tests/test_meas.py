import math

import numpy as np
import pytest

from rakkel import meas

PS = 1e-12
NS = 1e-9
T_OUT = 1.25 * NS
T_REF = 20 * NS
HIGH = 1.2
MIDDLE = 0.6


# clock builders

def clock(rises, falls, stop, rise_time=20 * PS, fall_time=60 * PS, seed=0, points=3000):
    """Trapezoid clock with its ramps centred on the given edge times, on a random time grid."""
    events = sorted([(time, HIGH) for time in rises] + [(time, 0.0) for time in falls])
    events = [(time, level) for time, level in events if 0 < time < stop]
    corner_times, corner_values = [0.0], [HIGH - events[0][1]]
    for time, level in events:
        half = (rise_time if level == HIGH else fall_time) / 2
        corner_times += [time - half, time + half]
        corner_values += [HIGH - level, level]
    corner_times.append(stop)
    corner_values.append(corner_values[-1])

    grid = np.random.default_rng(seed).uniform(0, stop, points)
    t = np.unique(np.concatenate([corner_times, grid]))
    return t, np.interp(t, corner_times, corner_values)


def edges_from(spans, first=2 * NS):
    return first + np.concatenate([[0.0], np.cumsum(spans)])


def output_clock(spans, high_time=0.5 * NS, **options):
    rises = edges_from(spans)
    return clock(rises, rises + high_time, rises[-1] + 2 * NS, **options)


# crossings

def test_crossings_rise_and_fall_of_asymmetric_wave():
    rises = edges_from([T_OUT] * 9)
    falls = rises + 0.4 * T_OUT
    t, v = clock(rises, falls, 15 * NS)

    assert meas.crossings(t, v, MIDDLE, "rise") == pytest.approx(rises, abs=1e-18)
    assert meas.crossings(t, v, MIDDLE, "fall") == pytest.approx(falls, abs=1e-18)


def test_crossings_interpolate_on_slow_and_fast_ramps():
    # 20 ps rise and 60 ps fall, so a quarter of the swing is 5 ps early and 15 ps late
    rises = edges_from([T_OUT] * 4)
    falls = rises + 0.5 * NS
    t, v = clock(rises, falls, 10 * NS)

    assert meas.crossings(t, v, 0.3, "rise") == pytest.approx(rises - 5 * PS, abs=1e-18)
    assert meas.crossings(t, v, 0.3, "fall") == pytest.approx(falls + 15 * PS, abs=1e-18)


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.6, 0.6, 1.2, 0.6, 0.0])

    assert meas.crossings(t, v, 0.6, "rise") == pytest.approx([1.0])
    assert meas.crossings(t, v, 0.6, "fall") == pytest.approx([4.0])


# periods and frequency

def test_periods_are_successive_spans():
    spans = [T_OUT, T_OUT + 3 * PS, T_OUT - 2 * PS, T_OUT]
    t, v = output_clock(spans)

    assert meas.periods(t, v, MIDDLE) == pytest.approx(spans, abs=1e-18)


def test_frequency_over_whole_cycles():
    t, v = output_clock([T_OUT] * 40)

    assert meas.frequency(t, v, MIDDLE, window=(10.3 * NS, 40.7 * NS)) == pytest.approx(800e6, rel=1e-12)
    assert meas.frequency(t, v, MIDDLE, edge="fall") == pytest.approx(800e6, rel=1e-12)


def test_frequency_window_picks_its_part_of_a_step():
    spans = [T_OUT] * 20 + [T_OUT + 3 * PS] * 20
    t, v = output_clock(spans)
    step = edges_from(spans)[20]

    assert meas.frequency(t, v, MIDDLE, window=(0, step)) == pytest.approx(1 / T_OUT, rel=1e-12)
    assert meas.frequency(t, v, MIDDLE, window=(step, t[-1])) == pytest.approx(
        1 / (T_OUT + 3 * PS), rel=1e-12)


# period jitter

def test_period_jitter_of_a_3_ps_step():
    spans = [T_OUT] * 20 + [T_OUT + 3 * PS] * 20
    t, v = output_clock(spans)

    assert meas.period_jitter_pp(t, v, MIDDLE) == pytest.approx(3 * PS, abs=1e-17)


@pytest.mark.parametrize("odd, position", [
    (T_OUT + 3 * PS, 0), (T_OUT + 3 * PS, -1),
    (T_OUT - 3 * PS, 0), (T_OUT - 3 * PS, -1),
])
def test_period_jitter_with_odd_period_first_or_last(odd, position):
    spans = [T_OUT] * 30
    spans[position] = odd
    t, v = output_clock(spans)

    assert meas.period_jitter_pp(t, v, MIDDLE) == pytest.approx(3 * PS, abs=1e-17)


def test_period_jitter_longest_minus_shortest():
    spans = [T_OUT + 2 * PS] + [T_OUT] * 10 + [T_OUT - 4 * PS] + [T_OUT] * 10 + [T_OUT + 1 * PS]
    t, v = output_clock(spans)

    assert meas.period_jitter_pp(t, v, MIDDLE) == pytest.approx(6 * PS, abs=1e-17)


def test_period_jitter_of_falling_edge_step_only():
    # Falling edges step 3 ps late at cycle 15 and rising edges stay put
    rises = edges_from([T_OUT] * 30)
    falls = rises + 0.5 * NS + np.where(np.arange(rises.size) >= 15, 3 * PS, 0.0)
    t, v = clock(rises, falls, rises[-1] + 2 * NS)

    assert meas.period_jitter_pp(t, v, MIDDLE, edge="fall") == pytest.approx(3 * PS, abs=1e-17)
    assert meas.period_jitter_pp(t, v, MIDDLE, edge="rise") == pytest.approx(0, abs=1e-17)


def test_period_jitter_window_leaves_out_the_step():
    spans = [T_OUT] * 20 + [T_OUT + 3 * PS] * 20
    t, v = output_clock(spans)
    step = edges_from(spans)[20]

    assert meas.period_jitter_pp(t, v, MIDDLE, window=(0, step)) == pytest.approx(0, abs=1e-17)
    assert meas.period_jitter_pp(t, v, MIDDLE, window=(0, step + 2 * NS)) == pytest.approx(
        3 * PS, abs=1e-17)


# phase errors

def reference(first=5 * NS, count=20, offset=0.0, seed=1):
    rises = first + T_REF * np.arange(count) + offset
    stop = first + T_REF * count
    return clock(rises, rises + 10 * NS, stop, seed=seed, points=2000)


@pytest.mark.parametrize("offset", [1.5 * NS, -1.5 * NS, 0.0])
def test_phase_errors_sign(offset):
    t_ref, v_ref = reference()
    t_fb, v_fb = reference(offset=offset, seed=2)

    errors = meas.phase_errors(t_ref, v_ref, t_fb, v_fb, MIDDLE)
    assert errors.size >= 19
    assert errors == pytest.approx(np.full(errors.size, offset), abs=1e-18)


def test_phase_errors_swapped_inputs_flip_sign():
    t_ref, v_ref = reference()
    t_fb, v_fb = reference(offset=1.5 * NS, seed=2)

    errors = meas.phase_errors(t_fb, v_fb, t_ref, v_ref, MIDDLE)
    assert errors == pytest.approx(np.full(errors.size, -1.5 * NS), abs=1e-18)


def test_phase_errors_take_nearest_edge():
    t_ref, v_ref = reference()
    t_fb, v_fb = reference(offset=12 * NS, seed=2)

    errors = meas.phase_errors(t_ref, v_ref, t_fb, v_fb, MIDDLE)
    assert errors == pytest.approx(np.full(errors.size, -8 * NS), abs=1e-18)


def test_phase_errors_drop_edge_whose_partner_is_before_the_trace():
    # FB leads by 1.5 ns, so the first REF edge at 1 ns has its FB edge before time zero
    t_ref, v_ref = reference(first=1 * NS)
    t_fb, v_fb = reference(first=1 * NS, offset=-1.5 * NS, seed=2)

    errors = meas.phase_errors(t_ref, v_ref, t_fb, v_fb, MIDDLE)
    assert errors.size == 19
    assert errors == pytest.approx(np.full(19, -1.5 * NS), abs=1e-18)


def test_phase_errors_drop_edge_whose_partner_is_after_the_trace():
    t_ref, v_ref = reference(first=5 * NS)
    rises = 5 * NS + T_REF * np.arange(20) + 1.5 * NS
    t_fb, v_fb = clock(rises, rises + 10 * NS, 5 * NS + T_REF * 19 + 1 * NS, seed=2)

    errors = meas.phase_errors(t_ref, v_ref, t_fb, v_fb, MIDDLE)
    assert errors.size == 19
    assert errors == pytest.approx(np.full(19, 1.5 * NS), abs=1e-18)


def test_phase_errors_keep_individual_values():
    shifts = np.array([0.3, -0.7, 1.1, -0.2, 0.0] * 4) * NS
    t_ref, v_ref = reference()
    rises = 5 * NS + T_REF * np.arange(20) + shifts
    t_fb, v_fb = clock(rises, rises + 10 * NS, t_ref[-1], seed=2)

    errors = meas.phase_errors(t_ref, v_ref, t_fb, v_fb, MIDDLE)
    assert errors == pytest.approx(shifts, abs=1e-18)


# lock verdict

REF_EDGES = 5 * NS + T_REF * np.arange(30)
OUT_PERIOD = T_REF / 8


def out_trace(period=OUT_PERIOD, stop=REF_EDGES[-1] + 5 * NS):
    rises = np.arange(1 * NS, stop - period, period)
    return clock(rises, rises + period / 2, stop, seed=3, points=2000)


OUT_T, OUT_V = out_trace()


def verdict(fb_edges, out=(OUT_T, OUT_V), ref_edges=REF_EDGES, **options):
    settings = dict(level=MIDDLE, n_ratio=8, f_ref=50e6)
    settings.update(options)
    return meas.lock_verdict(ref_edges, fb_edges, out[0], out[1], **settings)


def test_lock_held():
    result = verdict(REF_EDGES + 0.3 * NS)

    assert result.locked is True
    assert result.worst_phase_error == pytest.approx(0.3 * NS, abs=1e-18)
    assert result.frequency_error == pytest.approx(0, abs=1e-12)
    assert result.frequency == pytest.approx(400e6, rel=1e-12)


@pytest.mark.parametrize("early, late, worst", [
    (0.8, -0.9, -0.9), (-0.9, 0.8, -0.9),
    (0.9, -0.8, 0.9), (-0.8, 0.9, 0.9),
])
def test_lock_worst_phase_error_either_order(early, late, worst):
    fb = REF_EDGES + 0.3 * NS
    fb[15] = REF_EDGES[15] + early * NS
    fb[25] = REF_EDGES[25] + late * NS

    result = verdict(fb)
    assert result.locked is True
    assert result.worst_phase_error == pytest.approx(worst * NS, abs=1e-18)


def test_lock_lost_on_one_late_edge():
    fb = REF_EDGES + 0.3 * NS
    fb[20] = REF_EDGES[20] + 1.2 * NS

    result = verdict(fb)
    assert result.locked is False
    assert result.worst_phase_error == pytest.approx(1.2 * NS, abs=1e-18)


def test_lock_ignores_error_before_last_cycles():
    fb = REF_EDGES + 0.3 * NS
    fb[5] = REF_EDGES[5] - 4 * NS

    result = verdict(fb)
    assert result.locked is True
    assert result.worst_phase_error == pytest.approx(0.3 * NS, abs=1e-18)


def test_lock_lost_on_extra_fb_edge():
    fb = np.sort(np.append(REF_EDGES + 0.3 * NS, REF_EDGES[22] + 7 * NS))

    result = verdict(fb)
    assert result.locked is False
    assert result.worst_phase_error == pytest.approx(7 * NS, abs=1e-18)


def test_lock_lost_on_missing_fb_edge():
    fb = np.delete(REF_EDGES + 0.3 * NS, 22)

    result = verdict(fb)
    assert result.locked is False
    assert result.worst_phase_error == pytest.approx(-19.7 * NS, abs=1e-18)


@pytest.mark.parametrize("stretch, locked", [(1 + 2e-4, True), (1 - 2e-4, True),
                                             (1 + 1e-3, False), (1 - 1e-3, False)])
def test_lock_frequency_tolerance(stretch, locked):
    out = out_trace(period=OUT_PERIOD * stretch)

    result = verdict(REF_EDGES + 0.3 * NS, out=out)
    assert result.locked is locked
    assert result.frequency_error == pytest.approx(1 / stretch - 1, rel=1e-6)


def test_lock_wrong_ratio():
    result = verdict(REF_EDGES + 0.3 * NS, n_ratio=16)

    assert result.locked is False
    assert result.frequency_error == pytest.approx(-0.5, rel=1e-9)


def test_lock_skips_ref_edge_at_end_of_run():
    # The run ends 0.2 ns after the last REF edge, before its FB edge could come
    out = out_trace(stop=REF_EDGES[-1] + 0.2 * NS)
    fb = REF_EDGES[:-1] + 0.3 * NS

    assert verdict(fb, out=out).locked is True


def test_lock_with_exactly_enough_cycles():
    ref = REF_EDGES[-21:]
    assert verdict(ref + 0.3 * NS, ref_edges=ref).locked is True

    with pytest.raises(ValueError, match="reference cycles"):
        verdict(ref[1:] + 0.3 * NS, ref_edges=ref[1:])


@pytest.mark.parametrize("change", [
    dict(ref_edges=np.array([])),
    dict(ref_edges=np.where(np.arange(30) == 25, np.nan, REF_EDGES)),
    dict(ref_edges=REF_EDGES[::-1]),
    dict(fb_edges=np.array([])),
    dict(fb_edges=None),
    dict(out=(OUT_T[:-1], OUT_V)),
    dict(out=(OUT_T[REF_EDGES[-1] - 50 * NS < OUT_T], OUT_V[REF_EDGES[-1] - 50 * NS < OUT_T])),
    dict(f_ref=100e6),
    dict(f_ref=0),
    dict(n_ratio=math.nan),
    dict(cycles=0),
    dict(cycles=2.5),
    dict(cycles=40),
    dict(phase_tol=10 * NS),
    dict(phase_tol=-1e-9),
    dict(freq_tol=0),
])
def test_lock_garbled_input_raises(change):
    change = dict(change)
    fb_edges = change.pop("fb_edges", REF_EDGES + 0.3 * NS)
    with pytest.raises(ValueError):
        verdict(fb_edges, **change)


# dead-zone search

def test_bisect_threshold_finds_smallest_true_value():
    calls = []

    def detects(width):
        calls.append(width)
        return width >= 41.3 * PS

    found = meas.bisect_threshold(detects, 0.0, 100 * PS, 0.1 * PS)
    assert 41.3 * PS <= found <= 41.4 * PS
    assert detects(found)
    assert len(calls) <= 2 + math.ceil(math.log2(1000)) + 1


def test_bisect_threshold_at_low_edge_of_range():
    found = meas.bisect_threshold(lambda x: x > 1.0, 1.0, 2.0, 1e-3)
    assert 1.0 < found <= 1.001


@pytest.mark.parametrize("predicate, low, high, resolution", [
    (lambda x: x >= 5, 0, 4, 0.1),
    (lambda x: x >= 5, 6, 10, 0.1),
    (lambda x: None, 0, 10, 0.1),
    (lambda x: 1.0, 0, 10, 0.1),
    (lambda x: x >= 5, 10, 0, 0.1),
    (lambda x: x >= 5, 0, 10, 0),
    (lambda x: x >= 5, 0, 10, math.nan),
    (lambda x: x >= 5, math.nan, 10, 0.1),
])
def test_bisect_threshold_bad_search_raises(predicate, low, high, resolution):
    with pytest.raises(ValueError):
        meas.bisect_threshold(predicate, low, high, resolution)


# settling

TAU = 200 * NS


def exponential(final=1.0, initial=0.0, start=1e-6):
    t = np.linspace(0, 10e-6, 20001)
    decay = np.exp(-np.clip(t - start, 0, None) / TAU)
    return t, final + (initial - final) * decay


@pytest.mark.parametrize("final, initial", [(1.0, 0.0), (1.0, 1.5), (-0.5, 0.0)])
def test_settle_time_of_exponential(final, initial):
    t, v = exponential(final, initial)
    expected = TAU * math.log(abs(initial - final) / (0.01 * abs(final)))

    assert meas.settle_time(t, v, final, 0.01, 1e-6) == pytest.approx(expected, rel=1e-4)


def test_settle_time_takes_last_entry_into_band():
    t = np.array([0, 1, 2, 2.5, 3, 4, 5, 6, 10], dtype=float)
    v = np.array([0, 0, 1, 1, 1, 1.2, 1, 1, 1])

    assert meas.settle_time(t, v, 1.0, 0.05, 0.5) == pytest.approx(4.75 - 0.5)


def test_settle_time_between_samples_start():
    t = np.array([0, 1, 2, 3, 10], dtype=float)
    v = np.array([0, 0, 1, 1, 1])

    assert meas.settle_time(t, v, 1.0, 0.1, 1.5) == pytest.approx(0.4)
    assert meas.settle_time(t, v, 1.0, 0.1, 2.5) == 0.0


@pytest.mark.parametrize("t, v, final, tolerance, start", [
    (np.linspace(0, 1, 11), np.linspace(0, 1, 11) * 0.5, 1.0, 0.01, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), 0.0, 0.01, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 0.0, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 0.01, 1.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 0.01, -0.5),
    (np.linspace(0, 1, 11), np.ones(10), 1.0, 0.01, 0.0),
    (np.linspace(0, 1, 11), np.where(np.arange(11) == 4, np.nan, 1.0), 1.0, 0.01, 0.0),
    (np.linspace(0, 1, 11)[::-1], np.ones(11), 1.0, 0.01, 0.0),
    (np.array([]), np.array([]), 1.0, 0.01, 0.0),
])
def test_settle_time_garbled_input_raises(t, v, final, tolerance, start):
    with pytest.raises(ValueError):
        meas.settle_time(t, v, final, tolerance, start)


# garbled traces

GOOD_T = np.linspace(0, 40, 401)
GOOD_V = np.sin(GOOD_T)
GARBLED = {
    "empty": (np.array([]), np.array([])),
    "missing time": (None, GOOD_V),
    "missing values": (GOOD_T, None),
    "one point": (np.array([0.0]), np.array([1.0])),
    "nan value": (GOOD_T, np.where(np.arange(401) == 50, np.nan, GOOD_V)),
    "infinite time": (np.where(np.arange(401) == 400, np.inf, GOOD_T), GOOD_V),
    "lengths differ": (GOOD_T, GOOD_V[:-1]),
    "time reversed": (GOOD_T[::-1], GOOD_V),
    "time repeated": (np.where(np.arange(401) == 51, GOOD_T[50], GOOD_T), GOOD_V),
    "two dimensional": (np.stack([GOOD_T, GOOD_T]), np.stack([GOOD_V, GOOD_V])),
    "text": (["a"] * 3, ["b"] * 3),
    "no crossing": (GOOD_T, GOOD_V + 5),
}


MEASURES = pytest.mark.parametrize("measure", [
    lambda t, v: meas.crossings(t, v, 0.0),
    lambda t, v: meas.periods(t, v, 0.0),
    lambda t, v: meas.frequency(t, v, 0.0),
    lambda t, v: meas.period_jitter_pp(t, v, 0.0),
    lambda t, v: meas.phase_errors(t, v, GOOD_T, GOOD_V, 0.0),
    lambda t, v: meas.phase_errors(GOOD_T, GOOD_V, t, v, 0.0),
], ids=["crossings", "periods", "frequency", "period_jitter_pp", "phase_ref", "phase_fb"])


@MEASURES
def test_good_trace_passes(measure):
    measure(GOOD_T, GOOD_V)


@pytest.mark.parametrize("name", GARBLED)
@MEASURES
def test_garbled_trace_raises(name, measure):
    t, v = GARBLED[name]
    with pytest.raises(ValueError):
        measure(t, v)


@pytest.mark.parametrize("call", [
    lambda: meas.crossings(GOOD_T, GOOD_V, math.nan),
    lambda: meas.crossings(GOOD_T, GOOD_V, None),
    lambda: meas.crossings(GOOD_T, GOOD_V, 0.0, "both"),
    lambda: meas.crossings(GOOD_T, GOOD_V, 0.0, "fal"),
    lambda: meas.periods(GOOD_T[:20], GOOD_V[:20], 0.0),
    lambda: meas.frequency(GOOD_T, GOOD_V, 0.0, window=(4.0, 4.5)),
    lambda: meas.frequency(GOOD_T, GOOD_V, 0.0, window=(5.0, 1.0)),
    lambda: meas.frequency(GOOD_T, GOOD_V, 0.0, window=(-1.0, 5.0)),
    lambda: meas.frequency(GOOD_T, GOOD_V, 0.0, window=(1.0, 41.0)),
    lambda: meas.frequency(GOOD_T, GOOD_V, 0.0, window=(math.nan, 5.0)),
    lambda: meas.frequency(GOOD_T, GOOD_V, 0.0, window=5.0),
    lambda: meas.period_jitter_pp(GOOD_T, GOOD_V, 0.0, window=(0.0, 13.0)),
], ids=["level nan", "level missing", "edge both", "edge misspelt", "one crossing",
        "window without cycle", "window reversed", "window before trace", "window after trace",
        "window nan", "window not a pair", "one period"])
def test_garbled_setting_raises(call):
    with pytest.raises(ValueError):
        call()
