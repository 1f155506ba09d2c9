from types import SimpleNamespace

import numpy as np
import pytest

import detector
from rakkel.spice import SimulationError

PS = 1e-12
NS = 1e-9
VDD = 1.2
STEP = 5 * PS


class Detector:
    """Dead zones, a MODIFY pulse train and DIR, standing in for the simulated detector."""

    def __init__(self, dead_up=30 * PS, dead_dn=45 * PS, period=4 * NS, swapped=False, holds=True,
                 high=1 * NS, start=300 * PS):
        self.dead_up, self.dead_dn, self.period = dead_up, dead_dn, period
        self.high, self.start = high, start
        self.swapped, self.holds = swapped, holds
        self.runs = 0

    def deck(self, ctx, ref_edges, fb_edges, width, stop, hold_from=None):
        self.setup = (list(ref_edges), list(fb_edges), stop, hold_from)
        return "deck"

    def run(self, name, text):
        self.runs += 1
        return {}

    def waves(self, ctx):
        ref_edges, fb_edges, stop, hold_from = self.setup
        time = np.arange(0, stop + STEP, STEP)
        wave = {name: np.zeros(time.size) for name in detector.PROBES}
        for ref, fb in zip(ref_edges, fb_edges):
            early, late = min(ref, fb), max(ref, fb)
            if self.holds and hold_from is not None and early >= hold_from:
                continue
            wave["up" if ref < fb else "dn"][(time >= early) & (time < late + 100 * PS)] = VDD
            error = fb - ref
            if abs(error) < (self.dead_up if error > 0 else self.dead_dn):
                continue
            wave["dir"][time >= early + 100 * PS] = VDD if (error > 0) != self.swapped else 0.0
            start = early + self.start
            while True:
                wave["modify"][(time >= start) & (time < start + self.high)] = VDD
                start += self.period
                if start >= late:
                    break
        return time, wave


@pytest.fixture
def context(tmp_path):
    return SimpleNamespace(vdd=VDD, dir=tmp_path, includes=lambda *blocks: "")


def install(monkeypatch, context, model):
    monkeypatch.setattr(detector, "deck", model.deck)
    monkeypatch.setattr(detector, "waves", model.waves)
    context.run = model.run
    return model


# edges on the sample grid

TIME = np.arange(0, 10.001, 1.0)
SIGNAL = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 0, 0, 1.2, 1.2])


def test_falls_and_rises_give_the_sample_after_the_crossing():
    assert detector.falls(TIME, SIGNAL, 0.6, 0, 11) == [4.0, 7.0]
    assert detector.rises(TIME, SIGNAL, 0.6, 0, 11) == [2.0, 6.0, 9.0]


def test_falls_and_rises_keep_to_their_window():
    assert detector.falls(TIME, SIGNAL, 0.6, 4.0, 7.0) == [4.0]
    assert detector.rises(TIME, SIGNAL, 0.6, 2.5, 9.0) == [6.0]


def test_level_on_a_sample_counts_as_high():
    signal = np.array([0, 0.6, 1.2, 0.6, 0])

    assert detector.rises(np.arange(5.0), signal, 0.6, 0, 5) == [1.0]
    assert detector.falls(np.arange(5.0), signal, 0.6, 0, 5) == [4.0]


def test_value_at_takes_the_nearest_sample():
    assert detector.value_at(TIME, SIGNAL, 1.6) == 1.2
    assert detector.value_at(TIME, SIGNAL, 1.4) == 0
    assert detector.value_at(TIME, SIGNAL, 50) == 1.2


def test_garbled_edges_raise():
    with pytest.raises(IndexError):
        detector.falls(TIME, SIGNAL[:-3], 0.6, 0, 11)
    with pytest.raises(ValueError):
        detector.value_at([], [], 1.0)


def test_waves_reject_a_garbled_file(context):
    rows = np.array([[k * 1e-10, 0.0] * len(detector.PROBES) for k in range(5)])
    rows[:, 0::2] = rows[:, :1]
    rows[3, 3] = np.nan
    np.savetxt(context.dir / "waves.txt", rows)

    with pytest.raises(SimulationError):
        detector.waves(context)
    (context.dir / "waves.txt").write_text("")
    with pytest.raises(SimulationError):
        detector.waves(context)


# runs

def test_deck_keeps_trap_at_trtol_1(context):
    edge = detector.FIRST_EDGE
    text = detector.deck(context, [edge], [edge + 50 * PS], 10 * NS, 20 * NS)

    assert "method=trap trtol=1 " in text
    assert "trtol=2" not in text


# sources

def test_pwl_edges_and_width():
    points = [float(word) for word in detector.pwl([3 * NS], 10 * NS, VDD).split()]

    assert points[0::2] == pytest.approx([0, 3 * NS, 3 * NS + detector.EDGE, 13 * NS,
                                          13 * NS + detector.EDGE], abs=1e-18)
    assert points[1::2] == [0, 0, VDD, VDD, 0]


# one reference cycle

def test_cycle_result_counts_pulses_and_checks_dir(context, monkeypatch):
    model = install(monkeypatch, context, Detector())
    ref = [detector.FIRST_EDGE + k * detector.REF_PERIOD for k in range(2)]
    # FB leads by 1 ns, so its one pulse ends after the second REF edge
    model.deck(context, ref, [ref[0] + 9 * NS, ref[1] - 1 * NS], 10 * NS, 45 * NS)
    time, wave = model.waves(context)

    assert detector.cycle_result(time, wave, VDD, 0, True) == (3, True)
    assert detector.cycle_result(time, wave, VDD, 1, False) == (1, True)
    assert detector.cycle_result(time, wave, VDD, 0, False) == (3, False)
    assert detector.cycle_result(time, wave, VDD, 1, True) == (1, False)


# dead zone

@pytest.mark.parametrize("dead_up, dead_dn", [(23.4 * PS, 61.7 * PS), (61.7 * PS, 23.4 * PS),
                                              (0.2 * PS, 100.5 * PS)])
def test_bisect_finds_each_dead_zone(context, monkeypatch, dead_up, dead_dn):
    model = install(monkeypatch, context, Detector(dead_up, dead_dn))

    found_up, found_dn = detector.bisect(context)
    assert dead_up / PS <= found_up <= dead_up / PS + 1.0
    assert dead_dn / PS <= found_dn <= dead_dn / PS + 1.0
    assert model.runs <= 8


@pytest.mark.parametrize("model", [
    Detector(dead_up=130 * PS),
    Detector(dead_dn=200 * PS),
])
def test_bisect_dead_zone_beyond_bracket_raises(context, monkeypatch, model):
    install(monkeypatch, context, model)

    with pytest.raises(SimulationError, match="no MODIFY pulse"):
        detector.bisect(context)


def test_trial_with_swapped_dir_raises(context, monkeypatch):
    install(monkeypatch, context, Detector(swapped=True))

    with pytest.raises(SimulationError):
        detector.trial(context, "swapped", 60 * PS, 60 * PS)


def test_trial_with_dead_zone_at_condition_raises(context, monkeypatch):
    install(monkeypatch, context, Detector(dead_up=400 * PS))

    with pytest.raises(SimulationError, match="setting cycle"):
        detector.trial(context, "blind", 60 * PS, 60 * PS)


def test_trial_answers_each_sign(context, monkeypatch):
    install(monkeypatch, context, Detector(30 * PS, 45 * PS))

    assert detector.trial(context, "t", 40 * PS, 40 * PS) == [True, False]
    assert detector.trial(context, "t", 20 * PS, 50 * PS) == [False, True]


def test_trial_sees_the_pulse_of_the_cold_crossing(context, monkeypatch):
    # slow transistors, 1.14 V, -40 C: a pulse of an FB-leading error ends 10.35 ns after it
    model = install(monkeypatch, context, Detector(46 * PS, 46 * PS, period=19.6 * NS,
                                                   high=9.6 * NS, start=0.75 * NS))

    assert detector.trial(context, "cold", 50 * PS, 50 * PS) == [True, True]
    assert detector.trial(context, "cold", 40 * PS, 40 * PS) == [False, False]
    ref_edges, _, stop, _ = model.setup
    assert stop - ref_edges[-1] >= detector.MODIFY_PERIOD_MAX


def test_trial_short_run_raises(context, monkeypatch):
    model = install(monkeypatch, context, Detector())
    full = model.waves
    monkeypatch.setattr(detector, "waves", lambda ctx: tuple(
        part[:-400] if k == 0 else {name: wave[:-400] for name, wave in part.items()}
        for k, part in enumerate(full(ctx))))

    with pytest.raises(SimulationError, match="ended"):
        detector.trial(context, "short", 60 * PS, 60 * PS)


# pulse gain

@pytest.mark.parametrize("period, count", [(4 * NS, 12), (2.5 * NS, 18)])
def test_gain_counts_pulses_and_period(context, monkeypatch, period, count):
    install(monkeypatch, context, Detector(period=period))

    pulses, measured, dir_right, blocked = detector.gain(context, 45 * NS, 60 * PS, 90 * PS)
    assert pulses == count
    assert measured == pytest.approx(period, abs=STEP)
    assert dir_right
    assert blocked


def test_gain_sees_hold_that_does_not_block(context, monkeypatch):
    install(monkeypatch, context, Detector(holds=False))

    assert not detector.gain(context, 45 * NS, 60 * PS, 90 * PS)[3]


def test_gain_sees_check_inside_dead_zone(context, monkeypatch):
    install(monkeypatch, context, Detector(dead_dn=100 * PS))

    assert not detector.gain(context, 45 * NS, 60 * PS, 90 * PS)[2]


def test_gain_with_swapped_dir_raises(context, monkeypatch):
    install(monkeypatch, context, Detector(swapped=True))

    with pytest.raises(SimulationError):
        detector.gain(context, 45 * NS, 60 * PS, 90 * PS)


def test_gain_single_pulse_raises(context, monkeypatch):
    install(monkeypatch, context, Detector(period=50 * NS))

    with pytest.raises(SimulationError):
        detector.gain(context, 45 * NS, 60 * PS, 90 * PS)


def test_gain_at_the_cold_crossing(context, monkeypatch):
    install(monkeypatch, context, Detector(46 * PS, 46 * PS, period=19.6 * NS, high=9.6 * NS,
                                           start=0.75 * NS))

    pulses, measured, dir_right, blocked = detector.gain(context, 45 * NS, 92 * PS, 92 * PS)
    assert pulses == 3
    assert measured == pytest.approx(19.6 * NS, abs=STEP)
    assert dir_right
    assert blocked


def test_gain_spaces_errors_by_the_period_bound(context, monkeypatch):
    model = install(monkeypatch, context, Detector())
    detector.gain(context, 45 * NS, 60 * PS, 90 * PS)
    ref_edges, fb_edges, stop, hold_from = model.setup

    # the long error's last period starts before its late edge, a short error's at its early one
    earlies = [min(pair) for pair in zip(ref_edges, fb_edges)]
    lates = [max(pair) for pair in zip(ref_edges, fb_edges)]
    idle = detector.RING_START + detector.MODIFY_PERIOD_MAX - 1 * PS
    assert earlies[1] - lates[0] >= idle
    assert earlies[2] - earlies[1] >= idle
    assert hold_from - earlies[2] >= idle
    assert hold_from < earlies[3] < stop


@pytest.mark.parametrize("period", [26 * NS, 30 * NS])
def test_gain_period_past_the_bound_raises(context, monkeypatch, period):
    install(monkeypatch, context, Detector(period=period, high=period / 2))

    with pytest.raises(SimulationError, match="bound"):
        detector.gain(context, 45 * NS, 60 * PS, 90 * PS)
