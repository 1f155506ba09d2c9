import math

import numpy as np
import pytest

import ring_step
from rakkel.spice import SimulationError

PS = 1e-12
NS = 1e-9
MHZ = 1e6
HALF = 0.6


def clock(rises, stop, high=0.4 * NS, ramp=30 * PS, points=20000):
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    grid = np.random.default_rng(4).uniform(0, stop, points)
    time = np.unique(np.concatenate([corners_t, grid]))
    return time, np.interp(time, corners_t, corners_v)


# edges and frequency

def test_rising_edges_of_clock():
    rises = 1 * NS + 1.25 * NS * np.arange(20)
    time, ck = clock(rises, 28 * NS)

    assert ring_step.rising_edges(time, ck, HALF) == pytest.approx(rises, abs=1e-18)


def test_rising_edges_skip_falling_edges():
    rises = 1 * NS + 1.25 * NS * np.arange(20)
    time, ck = clock(rises, 28 * NS)

    edges = ring_step.rising_edges(time, 1.2 - ck, HALF)
    assert edges == pytest.approx(rises + 0.4 * NS, abs=1e-18)


def test_instantaneous_frequency_follows_a_step():
    spans = [1.25 * NS] * 15 + [1.0 * NS] * 15
    rises = 1 * NS + np.concatenate([[0.0], np.cumsum(spans)])
    time, ck = clock(rises, rises[-1] + 2 * NS)

    middle, frequency = ring_step.instantaneous_frequency(time, ck, HALF)
    assert frequency == pytest.approx(1 / np.array(spans), rel=1e-9)
    assert middle == pytest.approx(0.5 * (rises[1:] + rises[:-1]), abs=1e-18)


def test_instantaneous_frequency_needs_edges():
    time, ck = clock(1 * NS + 1.25 * NS * np.arange(5), 10 * NS)

    with pytest.raises(SimulationError):
        ring_step.instantaneous_frequency(time, ck, HALF)


# settling and rise

START, END = 40 * NS, 60 * NS
TIME = np.linspace(0, 75 * NS, 7501)


def first_order(tau, low=0.5, high=0.6, time=TIME):
    return high + (low - high) * np.exp(-np.clip(time - START, 0, None) / tau)


@pytest.mark.parametrize("low, high", [(0.5, 0.6), (0.6, 0.5)])
def test_settle_time_of_first_order_step(low, high):
    wave = first_order(2 * NS, low, high)

    # the settled level is the mean just before END, here 2e-4 of the step short
    settle = ring_step.settle_time(TIME, wave, START, END, 0.02)
    assert settle == pytest.approx(2 * NS * math.log(50), abs=0.03 * NS)


def test_settle_time_takes_last_exit_from_band():
    wave = first_order(1 * NS)
    wave[(TIME > 50 * NS) & (TIME < 50.5 * NS)] += 0.01

    settle = ring_step.settle_time(TIME, wave, START, END, 0.02)
    assert settle == pytest.approx(10.5 * NS, abs=0.01 * NS)


def test_settle_time_zero_for_clean_step():
    wave = np.where(TIME > START, 0.6, 0.5)

    assert ring_step.settle_time(TIME, wave, START, END, 0.02) == 0.0


@pytest.mark.parametrize("time, wave", [
    (TIME, np.full(TIME.size, 0.5)),
    (TIME[TIME < 50 * NS], first_order(2 * NS)[TIME < 50 * NS]),
    (TIME, np.where(np.arange(TIME.size) == 4500, np.nan, first_order(2 * NS))),
    (TIME, np.where(np.arange(TIME.size) == 3900, np.nan, first_order(2 * NS))),
    (TIME, first_order(2 * NS)[:-1]),
])
def test_settle_time_garbled_input_raises(time, wave):
    with pytest.raises(SimulationError):
        ring_step.settle_time(time, wave, START, END, 0.02)


def test_rise_time_of_first_order_step():
    wave = first_order(1.5 * NS)

    rise = ring_step.rise_time(TIME, wave, START, END, 0.9)
    assert rise == pytest.approx(1.5 * NS * math.log(10), rel=1e-3)


def test_rise_time_counts_delay():
    wave = first_order(1 * NS, time=TIME - 2 * NS)

    assert ring_step.rise_time(TIME, wave, START, END, 0.5) == pytest.approx(
        2 * NS + math.log(2) * NS, rel=1e-3)


@pytest.mark.parametrize("time, wave", [
    (TIME, first_order(2 * NS, 0.6, 0.5)),
    (TIME, np.full(TIME.size, 0.5)),
    (TIME[TIME < 50 * NS], first_order(2 * NS)[TIME < 50 * NS]),
    (TIME, np.where(np.arange(TIME.size) == 5500, np.nan, first_order(2 * NS))),
])
def test_rise_time_garbled_input_raises(time, wave):
    with pytest.raises(SimulationError):
        ring_step.rise_time(time, wave, START, END, 0.9)


# period average

def test_period_average_removes_ripple():
    edges = 1 * NS + 1.25 * NS * np.arange(40)
    time = np.linspace(0, 52 * NS, 20001)
    wave = 0.7 + 0.1 * np.sin(2 * np.pi * (time - 1 * NS) / (1.25 * NS))

    middle, average = ring_step.period_average(time, wave, edges)
    assert middle == pytest.approx(0.5 * (edges[1:] + edges[:-1]), abs=1e-18)
    assert average == pytest.approx(np.full(39, 0.7), abs=1e-5)


def test_period_average_of_ramp_is_its_middle_value():
    edges = np.cumsum(np.linspace(0.8, 1.4, 30)) * NS
    time = np.linspace(0, 40 * NS, 4001)
    wave = 1e7 * time

    middle, average = ring_step.period_average(time, wave, edges)
    assert average == pytest.approx(1e7 * middle, rel=1e-6)


# replica pole

FREQ = np.logspace(5, 10, 101)


@pytest.mark.parametrize("pole", [30 * MHZ, 200 * MHZ, 1.3e9])
def test_pole_of_first_order_transfer(pole):
    gain = 0.8 / np.sqrt(1 + (FREQ / pole) ** 2)

    assert ring_step.pole_mhz(FREQ, gain) == pytest.approx(pole / MHZ, rel=5e-3)


def test_pole_is_first_fall_below_3_db():
    gain = 0.8 / np.sqrt(1 + (FREQ / (200 * MHZ)) ** 2) + 0.8 / np.sqrt(1 + (FREQ / (5 * MHZ)) ** 2)

    expected = 1.6 / np.sqrt(2)
    pole = ring_step.pole_mhz(FREQ, gain)
    assert np.interp(pole * MHZ, FREQ, gain) == pytest.approx(expected, rel=1e-2)
    assert pole < 30


@pytest.mark.parametrize("gain", [
    np.full(FREQ.size, 0.8),
    -0.8 / np.sqrt(1 + (FREQ / (200 * MHZ)) ** 2),
    np.zeros(FREQ.size),
    np.full(FREQ.size, np.nan),
])
def test_pole_garbled_transfer_raises(gain):
    with pytest.raises(SimulationError):
        ring_step.pole_mhz(FREQ, gain)


# stage crossings

def stage_outputs(phase, offsets=(0.0, 0.31, 0.69), amplitude=0.2):
    """Differential outputs of three stages on a common phase in cycles, with unequal stage delays."""
    return [amplitude * np.sin(2 * np.pi * (phase - offset / 2)) for offset in offsets]


def stepped_phase(time, start, low, high):
    return np.where(time < start, low * time, low * start + high * (time - start))


def test_stage_crossings_six_a_period_in_order():
    time = np.linspace(0, 20 * NS, 20001)
    differences = stage_outputs(800 * MHZ * time)

    crossings, kinds = ring_step.stage_crossings(time, differences)
    assert crossings.size == pytest.approx(6 * 16, abs=2)
    assert sorted(kinds[:6]) == list(range(6))
    assert np.all(kinds[6:] == kinds[:-6])
    # stage 1 rises at whole cycles and falls half a cycle later
    assert crossings[kinds == 0][:3] == pytest.approx(np.arange(1, 4) / (800 * MHZ), abs=0.1 * PS)
    assert crossings[kinds == 1][:3] == pytest.approx((np.arange(3) + 0.5) / (800 * MHZ), abs=0.1 * PS)


def test_interval_frequency_removes_unequal_delays_and_follows_a_step():
    time = np.linspace(0, 30 * NS, 60001)
    differences = stage_outputs(stepped_phase(time, 15 * NS, 750 * MHZ, 870 * MHZ))
    crossings, kinds = ring_step.stage_crossings(time, differences)

    middle, frequency = ring_step.interval_frequency(crossings, kinds, (8 * NS, 15 * NS))
    spans = np.diff(crossings)
    assert spans[(middle > 8 * NS) & (middle < 15 * NS)].std() > 0.1 * spans.mean()
    assert frequency[(middle > 2 * NS) & (middle < 14.8 * NS)] == pytest.approx(750 * MHZ, rel=1e-4)
    assert frequency[(middle > 15.2 * NS) & (middle < 29 * NS)] == pytest.approx(870 * MHZ, rel=1e-4)


@pytest.mark.parametrize("damage", ["two stages", "stalled stage", "nan", "no crossing"])
def test_stage_crossings_garbled_record_raises(damage):
    time = np.linspace(0, 20 * NS, 20001)
    differences = stage_outputs(800 * MHZ * time)
    if damage == "two stages":
        differences = differences[:2]
    elif damage == "stalled stage":
        differences[1] = np.where(time < 12 * NS, differences[1], 0.2)
    elif damage == "nan":
        differences[2][5000] = np.nan
    else:
        differences[0] = np.full(time.size, -0.2)

    with pytest.raises(SimulationError):
        ring_step.stage_crossings(time, differences)


def test_interval_frequency_needs_periods_in_its_window():
    time = np.linspace(0, 20 * NS, 20001)
    crossings, kinds = ring_step.stage_crossings(time, stage_outputs(800 * MHZ * time))

    with pytest.raises(SimulationError):
        ring_step.interval_frequency(crossings, kinds, (10 * NS, 11.5 * NS))


# right sign after a step

STEP = 40 * NS
SETTLED = 60 * NS
SAMPLES = np.sort(np.random.default_rng(7).uniform(30 * NS, SETTLED, 400))


def response(shape, time=SAMPLES, start=STEP, low=750 * MHZ, change=120 * MHZ):
    """Frequency record from a shape in units of the change, given as (ns after start, value) corners."""
    after, value = zip(*shape)
    return low + change * np.interp((time - start) / NS, after, value, left=0.0)


# right-way kick, then a dip of 0.4 that ends 2 ns after the step; the slope holds through
# each crossing, so a straight line between samples finds it exactly
DIP_THEN_RISE = [(0, 0), (0.2, 0.3), (0.4, 0), (1.0, -0.4), (1.4, -0.4), (2.0, 0), (2.6, 0.4),
                 (4.0, 1.0)]


def test_right_sign_after_a_dip():
    result = ring_step.right_sign(SAMPLES, response(DIP_THEN_RISE), STEP, SETTLED, 1)

    assert result.right_sign_s == pytest.approx(2.0 * NS, abs=1 * PS)
    assert result.wrong_way_pct == pytest.approx(40, abs=0.5)
    assert result.before_hz == pytest.approx(750 * MHZ)
    assert result.final_hz == pytest.approx(870 * MHZ)


def test_right_sign_zero_without_a_dip():
    result = ring_step.right_sign(SAMPLES, response([(0, 0), (3.0, 1.0)]), STEP, SETTLED, 1)

    assert result.right_sign_s == 0.0
    assert result.wrong_way_pct == 0.0


def test_right_sign_of_a_downward_step():
    start, stop = STEP + 5 * NS, SETTLED + 5 * NS
    time = np.sort(np.random.default_rng(8).uniform(35 * NS, stop, 400))
    shape = [(0, 0), (0.8, -0.6), (1.2, -0.6), (3.0, 0), (4.0, 1 / 3), (5.0, 1.0)]
    frequency = response(shape, time, start, 870 * MHZ, -120 * MHZ)

    result = ring_step.right_sign(time, frequency, start, stop, -1)
    assert result.right_sign_s == pytest.approx(3.0 * NS, abs=1 * PS)
    assert result.wrong_way_pct == pytest.approx(60, abs=0.5)
    assert result.final_hz == pytest.approx(750 * MHZ)
    with pytest.raises(SimulationError):
        ring_step.right_sign(time, frequency, start, stop, 1)


@pytest.mark.parametrize("first, second", [((2.0, 870, 40), (2.2, 750, 20)),
                                           ((2.2, 750, 20), (2.0, 870, 40))])
def test_worse_direction_in_periods_of_its_own_final_frequency(first, second):
    responses = [ring_step.StepResponse(span * NS, peak, 800 * MHZ, final * MHZ)
                 for span, final, peak in (first, second)]

    periods, peak = ring_step.worse_direction(responses)
    assert periods == pytest.approx(2.0 * 0.870)
    assert peak == 40


@pytest.mark.parametrize("damage", ["empty", "nan", "short", "before", "flat", "late", "unordered"])
def test_right_sign_garbled_record_raises(damage):
    time, frequency = SAMPLES.copy(), response(DIP_THEN_RISE)
    if damage == "empty":
        time, frequency = time[:0], frequency[:0]
    elif damage == "nan":
        frequency[200] = np.nan
    elif damage == "short":
        frequency = frequency[:-1]
    elif damage == "before":
        keep = time >= STEP
        time, frequency = time[keep], frequency[keep]
    elif damage == "flat":
        frequency = np.full(time.size, 750 * MHZ)
    elif damage == "late":
        frequency = response([(0, 0), (3.0, 1.0), (19.8, 1.0), (19.85, -0.5), (20, -0.5)])
    else:
        time = time[::-1]

    with pytest.raises(SimulationError):
        ring_step.right_sign(time, frequency, STEP, SETTLED, 1)


def test_replica_settle_stops_short_of_the_step_back():
    period = 1.25 * NS
    # a period that ends after the step back has its middle before it
    rises = 0.5 * NS + period * np.arange(int(80 * NS / period))
    time, ck = clock(rises, 85 * NS, high=period / 2, points=200000)
    start, end = ring_step.STEP_AT, ring_step.STEP_AT + ring_step.STEP_WIDTH
    tau = 1 * NS
    # first-order step of vbp up at the step and back at its end
    up = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    back = np.where(time > end, 1 - np.exp(-(time - end) / tau), 0.0)
    vbp = 0.7 - 0.015 * (up - back)

    settle = ring_step.replica_settle(time, ck, vbp, 1.2)
    assert settle == pytest.approx(tau * math.log(50), abs=period)
    # up to the step back itself, the last period's average has left the band
    grid, average = ring_step.period_average(time, vbp, ring_step.rising_edges(time, ck, 0.6))
    assert ring_step.settle_time(grid, average, start, end, 0.02) > 15 * NS
