import numpy as np
import pytest

import lock_turn
from rakkel.spice import SimulationError

PS = 1e-12
NS = 1e-9
VDD = 1.2
HALF = VDD / 2
T_REF = lock_turn.T_REF
T_CK = 1250 * PS
LOCK = 100 * NS


def square(edges, end):
    """A clock that rises at each edge, 2 ps wide, and falls half way to the next."""
    edges = np.asarray(edges)
    falls = np.append(edges[:-1] + np.diff(edges) / 2, edges[-1] + T_CK / 2)
    times = [0.0]
    values = [0.0]
    for rise, fall in zip(edges, falls):
        times += [rise - PS, rise + PS, fall - PS, fall + PS]
        values += [0.0, VDD, VDD, 0.0]
    times.append(end)
    values.append(0.0)
    return np.array(times), np.array(values)


def traces(ck_periods, fb_errors, code_steps, count=30, base_code=26):
    """ck, REF, FB and code on one time grid, REF edges every 20 ns from 1 ns."""
    end = 1 * NS + count * T_REF
    ck_edges = np.cumsum(np.concatenate([[0.5 * NS], ck_periods]))
    ref_edges = 1 * NS + T_REF * np.arange(count)
    fb_edges = ref_edges + np.asarray(fb_errors)
    grid = np.unique(np.concatenate([np.arange(0, end, 10 * PS), *(
        square(edges, end)[0] for edges in (ck_edges, ref_edges, fb_edges))]))
    ck = np.interp(grid, *square(ck_edges, end))
    ref = np.interp(grid, *square(ref_edges, end))
    fb = np.interp(grid, *square(fb_edges, end))
    code = np.full(grid.size, base_code)
    for at, step in code_steps:
        code[grid >= at] += step
    return grid, ck, ref, fb, code


def plain_periods(end, changes):
    """1250 ps periods up to end, with the given (index, period) changes."""
    periods = np.full(int((end - 0.5 * NS) / T_CK) - 2, T_CK)
    for index, value in changes:
        periods[index] = value
    return periods



@pytest.fixture
def few_periods(monkeypatch):
    monkeypatch.setattr(lock_turn, "LEAST_PERIODS", 8)


def steps_at(*cycles):
    return [(1 * NS + T_REF * k + 5 * NS, -1 if n % 2 == 0 else 1) for n, k in enumerate(cycles)]


@pytest.mark.parametrize("longer_first", [True, False])
def test_jitter_is_longest_less_shortest_after_lock(few_periods, longer_first):
    # periods before the lock declaration are not judged, however far off
    changes = [(20, 1400 * PS), (200, 1262 * PS if longer_first else 1245 * PS),
               (300, 1245 * PS if longer_first else 1262 * PS)]
    periods = plain_periods(1 * NS + 30 * T_REF, changes)
    t, ck, ref, fb, code = traces(periods, np.zeros(30), steps_at(12, 20))

    result = lock_turn.after_lock(t, ck, ref, fb, code, HALF, LOCK)

    assert result["jitter_pp"] == pytest.approx(17 * PS, abs=0.05 * PS)
    edges = 0.5 * NS + np.cumsum(periods)
    longest = 200 if longer_first else 300
    assert result["longest_after_lock"] == pytest.approx(edges[longest - 1] - LOCK, abs=1 * PS)


def test_code_steps_after_lock_counted_and_first_step_placed(few_periods):
    periods = plain_periods(1 * NS + 30 * T_REF, [])
    t, ck, ref, fb, code = traces(periods, np.zeros(30), steps_at(2, 12, 20))

    result = lock_turn.after_lock(t, ck, ref, fb, code, HALF, LOCK)

    # the step of cycle 2 comes before the declaration; the first REF edge after it is edge 5,
    # and edge 13 is the first to see the step of cycle 12
    assert result["code_at_lock"] == 25
    assert result["steps"] == 2
    assert result["first_step_to"] == 26
    assert result["first_step_cycles"] == 13 - 5


def test_fb_error_extremes_after_lock_with_sign(few_periods):
    errors = np.zeros(30)
    errors[2] = -900 * PS          # before the declaration
    errors[9] = -304 * PS
    errors[14] = 38 * PS
    periods = plain_periods(1 * NS + 30 * T_REF, [])
    t, ck, ref, fb, code = traces(periods, errors, steps_at(12, 20))

    result = lock_turn.after_lock(t, ck, ref, fb, code, HALF, LOCK)

    assert result["fb_error_min"] == pytest.approx(-304 * PS, abs=0.5 * PS)
    assert result["fb_error_max"] == pytest.approx(38 * PS, abs=0.5 * PS)


def test_frequency_of_the_periods_after_lock(few_periods):
    periods = plain_periods(1 * NS + 30 * T_REF, [])
    t, ck, ref, fb, code = traces(periods, np.zeros(30), steps_at(12, 20))

    result = lock_turn.after_lock(t, ck, ref, fb, code, HALF, LOCK)

    assert result["frequency"] == pytest.approx(800e6, rel=1e-6)


def test_too_few_periods_after_lock_fails():
    periods = plain_periods(1 * NS + 30 * T_REF, [])
    t, ck, ref, fb, code = traces(periods, np.zeros(30), steps_at(12, 20))

    with pytest.raises(SimulationError, match="ck periods"):
        lock_turn.after_lock(t, ck, ref, fb, code, HALF, LOCK)


def test_no_whole_turn_after_lock_fails(few_periods):
    periods = plain_periods(1 * NS + 30 * T_REF, [])
    t, ck, ref, fb, code = traces(periods, np.zeros(30), steps_at(12))

    with pytest.raises(SimulationError, match="code steps"):
        lock_turn.after_lock(t, ck, ref, fb, code, HALF, LOCK)


def judged_data(locked_at=None, lost_at=None):
    periods = plain_periods(1 * NS + 30 * T_REF, [])
    t, ck, ref, fb, code = traces(periods, np.zeros(30), steps_at(12, 20))
    data = {"time": t, "ck": ck, "ref": ref, "fb": fb, "_vdd": VDD}
    for k, name in enumerate(lock_turn.CODE_BITS):
        data[name] = np.where((code >> (5 - k)) & 1, VDD, 0.0)
    data["load"] = np.where(t < 30 * NS, VDD, 0.0)
    data["ca_locked"] = np.zeros(t.size)
    if locked_at is not None:
        data["ca_locked"][t >= locked_at] = VDD
    if lost_at is not None:
        data["ca_locked"][t >= lost_at] = 0.0
    return data


def test_judge_times_lock_from_the_release(few_periods):
    result = lock_turn.judge(judged_data(locked_at=LOCK), VDD)

    assert result["lock_time"] == pytest.approx(LOCK - 30 * NS, abs=0.1 * NS)


def test_judge_without_lock_fails(few_periods):
    with pytest.raises(SimulationError, match="never declared"):
        lock_turn.judge(judged_data(), VDD)


def test_judge_with_lock_lost_fails(few_periods):
    with pytest.raises(SimulationError, match="lost"):
        lock_turn.judge(judged_data(locked_at=LOCK, lost_at=300 * NS), VDD)


def test_judge_with_a_missing_trace_fails(few_periods):
    data = judged_data(locked_at=LOCK)
    del data["fb"]
    with pytest.raises(KeyError):
        lock_turn.judge(data, VDD)
