from types import SimpleNamespace

import numpy as np
import pytest

import divider
from rakkel.spice import SimulationError

PS = 1e-12
VDD = 1.2
RAMP = 20 * PS
CONTEXT = SimpleNamespace(vdd=VDD)
PHASES = [0.3, 0.4, 0.5, 0.6, 0.7]
CURRENT = 150e-6


def corners(switches, initial, stop):
    """Corners of a logic wave that crosses half supply at each switch time."""
    times, levels = [0.0], [initial]
    level = initial
    for at, new in sorted(switches):
        if new != level:
            times += [at - RAMP / 2, at + RAMP / 2]
            levels += [level, new]
            level = new
    times.append(stop)
    levels.append(level)
    return times, levels


class Divider:
    """Edges of a divider that counts exactly, for the checks of analyse."""

    def __init__(self, fb_delay=150 * PS, ck2_delay=40 * PS, settle=120 * PS, ratio=divider.ratio,
                 first=None, extra_fb=(), fb_delay_of=None):
        self.fb_delay, self.ck2_delay, self.settle = fb_delay, ck2_delay, settle
        self.ratio, self.first, self.extra_fb = ratio, first, extra_fb
        self.fb_delay_of = fb_delay_of or {}

    def waves(self, freq, segments):
        period = 1 / freq
        stop = segments[-1]["end"]
        ck_rises = np.arange(0, stop - period, period) + 30 * PS
        ck = [(t, VDD) for t in ck_rises] + [(t + period / 2, 0.0) for t in ck_rises]
        rst, ck2, fb, register = [], [], [], []
        for index, seg in enumerate(segments):
            rst += [(seg["release"], 0.0), (seg["end"], VDD)]
            after = ck_rises[(ck_rises > seg["release"]) & (ck_rises < seg["end"])]
            rises = after[1::2] + self.ck2_delay
            ck2 += [(t, VDD) for t in rises] + [(t + self.ck2_delay, 0.0) for t in after[2::2]]
            ck2.append((seg["end"] + 50 * PS, 0.0))
            register += [(t + self.settle, VDD * (k % 2)) for k, t in enumerate(rises)]
            n = self.ratio(seg["msel"])
            first = self.first or n
            delay = self.fb_delay_of.get(index, self.fb_delay)
            for j in range(divider.INTERVALS + 1):
                k = first - 1 + j * n
                if k < after.size:
                    fb += [(after[k] + delay, VDD), (after[k] + delay + n / 2 * period, 0.0)]
        for at in self.extra_fb:
            fb += [(at, VDD), (at + 2 * period, 0.0)]

        lists = [corners(ck, 0.0, stop), corners(rst, VDD, stop), corners(fb, 0.0, stop),
                 corners(ck2, 0.0, stop)] + [corners(register, 0.0, stop)] * 4
        time = np.unique(np.concatenate([times for times, _ in lists]))
        waves = [np.interp(time, times, levels) for times, levels in lists]
        return time, waves + [np.full(time.size, -CURRENT)]


def analyse(model, freq=divider.POWER_FREQUENCY, codes=tuple(divider.MSEL_CODES), phases=PHASES):
    segments = divider.plan(freq, list(codes), phases)
    time, waves = model.waves(freq, segments)
    record = {}
    failures, checks = divider.analyse(CONTEXT, freq, segments, time, waves, record)
    return failures, checks, record


# ratios and timing plan

def test_ratio_of_each_msel():
    assert [divider.ratio(msel) for msel in divider.MSEL_CODES] == [8, 10, 12, 14, 16]


def test_plan_places_release_and_end():
    period = 1 / 1e9
    segments = divider.plan(1e9, [0, 4], [0.3, 0.5])

    assert segments[0]["start"] == pytest.approx(6 * period)
    assert segments[0]["release"] - segments[0]["start"] == pytest.approx(4.3 * period)
    assert segments[0]["end"] - segments[0]["start"] == pytest.approx((4 + 8 * 4 + 4) * period)
    assert segments[1]["start"] == segments[0]["end"]
    assert segments[1]["release"] - segments[1]["start"] == pytest.approx(4.5 * period)
    assert segments[1]["end"] - segments[1]["start"] == pytest.approx((4 + 16 * 4 + 4) * period)


# edges

def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.2, 1.2, 0.3, 0.0])

    assert divider.crossings(time, wave, 0.6, True) == pytest.approx([0.5])
    assert divider.crossings(time, wave, 0.6, False) == pytest.approx([2 + 0.6 / 0.9])
    assert divider.transitions(time, wave, 0.6) == pytest.approx([0.5, 2 + 0.6 / 0.9])


def test_crossings_none_found():
    assert divider.crossings(np.arange(3.0), np.zeros(3), 0.6, True).size == 0


def test_integrate_trapezoid():
    time = np.linspace(0, 2, 21)

    assert divider.integrate(3 * time, time) == pytest.approx(6.0)


# analyse on an exact divider

@pytest.mark.parametrize("freq", [divider.POWER_FREQUENCY, divider.MAIN_FREQUENCIES[0]])
def test_analyse_passes_exact_divider(freq):
    failures, checks, record = analyse(Divider(), freq=freq)

    assert failures == 0
    assert checks == 5 * (2 + divider.INTERVALS) + 1
    assert record["latency"] == {(freq, msel): divider.ratio(msel) for msel in divider.MSEL_CODES}
    assert record["ck_to_fb"] == pytest.approx(150 * PS, abs=1e-15)
    assert record["settle"][freq] == pytest.approx(120 * PS, abs=1e-15)


def test_analyse_power_at_n_16():
    record = analyse(Divider())[2]

    # the window holds the samples between the first and last fb edge, not the edges
    assert record["power_w"] == pytest.approx(CURRENT * VDD, rel=1e-3)
    assert "power_w" not in analyse(Divider(), freq=divider.MAIN_FREQUENCIES[0])[2]


@pytest.mark.parametrize("delays, worst", [({0: 210 * PS, 4: 160 * PS}, 210 * PS),
                                           ({0: 160 * PS, 4: 210 * PS}, 210 * PS)])
def test_analyse_worst_ck_to_fb_in_either_segment(delays, worst):
    assert analyse(Divider(fb_delay=100 * PS, fb_delay_of=delays))[2]["ck_to_fb"] == pytest.approx(worst, abs=1e-15)


@pytest.mark.parametrize("model, failed", [
    (Divider(ratio=lambda msel: divider.ratio(msel) + 2), 5),
    (Divider(ratio=lambda msel: divider.ratio(msel) - 2), 5 * (1 + divider.INTERVALS)),
    (Divider(first=2), 5),
    (Divider(extra_fb=[3e-9]), 1),
])
def test_analyse_counts_wrong_divider(model, failed):
    assert analyse(model)[0] == failed


def test_analyse_interval_of_one_segment():
    def odd(msel):
        return 12 if msel == 3 else divider.ratio(msel)

    failures, checks, record = analyse(Divider(ratio=odd))
    assert failures == 1 + divider.INTERVALS
    assert record["latency"][(divider.POWER_FREQUENCY, 3)] == 12


def test_analyse_missing_reset_edge_raises():
    segments = divider.plan(1e9, [0, 1], [0.3, 0.4])
    time, waves = Divider().waves(1e9, segments)
    waves[1] = np.full(time.size, VDD)

    with pytest.raises(SimulationError):
        divider.analyse(CONTEXT, 1e9, segments, time, waves, {})


def test_analyse_without_clock_raises():
    segments = divider.plan(1e9, [0, 1], [0.3, 0.4])
    time, waves = Divider().waves(1e9, segments)
    waves[0] = np.zeros(time.size)

    with pytest.raises(SimulationError):
        divider.analyse(CONTEXT, 1e9, segments, time, waves, {})
