import math

import numpy as np
import pytest
from scipy.optimize import brentq

import ring_supply
import ringdac
from rakkel.spice import SimulationError

NS = 1e-9
F0 = 800e6
HALF = 0.5 / F0
STEP_AT = 40 * NS

# a known response: static +0.3 %/% of a 1 % step, kick to -0.45 %/%, decay over 20 ns
STATIC = 0.003 * F0
KICK = -0.0045 * F0
TAU = 20 * NS


def record(response, stop=STEP_AT + 720 * NS, offset=0.05 * NS):
    """Half-period windows with a crossing at offset after the step, and the response at their middles."""
    crossings = STEP_AT + offset + HALF * np.arange(-int((STEP_AT + offset) / HALF) + 1, int(stop / HALF))
    starts, stops = crossings[:-2], crossings[2:]
    middle = 0.5 * (starts + stops)
    return starts, stops, np.where(middle >= STEP_AT, response(middle - STEP_AT), 0.0)


def first_order(t, static=STATIC, kick=KICK, tau=TAU):
    return static + (kick - static) * np.exp(-t / tau)


def figures(change_scale=1.0, step=0.01, response=first_order, **options):
    starts, stops, change = record(response)
    return ring_supply.step_figures(starts, stops, change_scale * change, F0, step, step_at=STEP_AT, **options)


# kick, static change and settling

def test_known_step_response():
    result = figures()

    kick = first_order(0.05 * NS)
    assert result["kick_pct_per_pct"] == pytest.approx(100 * kick / F0, rel=1e-6)
    assert result["kick_pct_per_pct"] == pytest.approx(-0.448, abs=0.001)
    assert result["static_pct_per_pct"] == pytest.approx(0.3, rel=1e-6)
    assert result["ratio"] == pytest.approx(kick / STATIC, rel=1e-6)
    # |kick - static| exp(-t / tau) = 0.1 static, read on four-period means
    assert result["settle"] == pytest.approx(TAU * math.log(25), abs=0.2 * NS)


def test_response_of_opposite_sign_reads_with_its_sign():
    result = figures(change_scale=-1.0)

    assert result["kick_pct_per_pct"] == pytest.approx(0.448, abs=0.001)
    assert result["static_pct_per_pct"] == pytest.approx(-0.3, rel=1e-6)
    assert result["ratio"] == pytest.approx(first_order(0.05 * NS) / STATIC, rel=1e-6)
    assert result["settle"] == pytest.approx(TAU * math.log(25), abs=0.2 * NS)


def test_falling_supply_gives_the_same_gains():
    result = figures(change_scale=-1.0, step=-0.01)

    assert result["kick_pct_per_pct"] == pytest.approx(-0.448, abs=0.001)
    assert result["static_pct_per_pct"] == pytest.approx(0.3, rel=1e-6)


def test_halved_step_doubles_the_gains():
    result = figures(step=0.005)

    assert result["kick_pct_per_pct"] == pytest.approx(-0.896, abs=0.002)
    assert result["static_pct_per_pct"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("early, late", [(-3.6e6, 2.0e6), (2.0e6, -3.6e6), (3.6e6, -2.0e6), (-2.0e6, 3.6e6)])
def test_kick_is_the_larger_excursion_either_order(early, late):
    def response(t):
        value = np.full_like(t, STATIC)
        value[(t > 0.5 * NS) & (t < 1.5 * NS)] = early
        value[(t > 3 * NS) & (t < 4 * NS)] = late
        return value

    result = figures(response=response)
    larger = early if abs(early) > abs(late) else late
    assert result["kick_pct_per_pct"] == pytest.approx(100 * larger / F0, rel=1e-9)


def test_kick_ignores_the_response_after_its_window():
    def response(t):
        value = first_order(t, kick=-0.01 * F0, tau=1 * NS)
        value[(t > 6 * NS) & (t < 7 * NS)] = -0.02 * F0
        return value

    expected = 100 * first_order(0.05 * NS, kick=-0.01 * F0, tau=1 * NS) / F0
    assert figures(response=response)["kick_pct_per_pct"] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(-0.937, abs=0.001)


def test_settle_takes_the_last_exit_from_the_band():
    def response(t):
        value = first_order(t, tau=2 * NS)
        value[(t > 200 * NS) & (t < 205 * NS)] += 0.5 * STATIC
        return value

    # the running mean over four periods spreads the bump by two periods
    assert figures(response=response)["settle"] == pytest.approx(205 * NS, abs=2 * HALF * 2.5)


def test_settle_of_an_overshoot():
    def excess(t):
        return 0.5 * np.exp(-t / (60 * NS)) - 1.5 * np.exp(-t / (20 * NS))

    def response(t):
        return STATIC * (1 + excess(t))

    # the overshoot falls back into the band on its slow decay
    expected = brentq(lambda t: excess(t) - 0.1, 70 * NS, 300 * NS)
    assert 80 * NS < expected < 90 * NS
    assert figures(response=response)["settle"] == pytest.approx(expected, abs=0.1 * NS)


def test_settle_band_is_a_tenth_of_the_static_change():
    wide = figures(band=0.2)["settle"]

    assert wide == pytest.approx(TAU * math.log(12.5), abs=0.2 * NS)


def garbled(kind):
    starts, stops, change = record(first_order)
    if kind == "nan":
        change[900] = np.nan
    elif kind == "short change":
        change = change[:-1]
    elif kind == "ends early":
        keep = stops < STEP_AT + 300 * NS
        starts, stops, change = starts[keep], stops[keep], change[keep]
    elif kind == "starts after step":
        keep = starts > STEP_AT + 1 * NS
        starts, stops, change = starts[keep], stops[keep], change[keep]
    elif kind == "differs before step":
        change[10:20] += 1e5
    elif kind == "still moving":
        middle = 0.5 * (starts + stops)
        change = change + 0.3 * STATIC * np.clip(middle - STEP_AT - 500 * NS, 0, None) / (200 * NS)
    elif kind == "noisy":
        change = change + np.random.default_rng(3).normal(0, 0.4 * STATIC, change.size)
    elif kind == "out of order":
        starts, stops = starts[::-1], stops[::-1]
    elif kind == "flat":
        change = np.zeros_like(change)
    return starts, stops, change


@pytest.mark.parametrize("kind", ["nan", "short change", "ends early", "starts after step", "differs before step",
                                  "still moving", "noisy", "out of order", "flat"])
def test_garbled_record_raises(kind):
    starts, stops, change = garbled(kind)
    with pytest.raises(SimulationError):
        ring_supply.step_figures(starts, stops, change, F0, 0.01, step_at=STEP_AT)


@pytest.mark.parametrize("f0, step", [(0.0, 0.01), (np.nan, 0.01), (F0, 0.0)])
def test_missing_frequency_or_step_raises(f0, step):
    starts, stops, change = record(first_order)
    with pytest.raises(SimulationError):
        ring_supply.step_figures(starts, stops, change, f0, step, step_at=STEP_AT)


# frequency from the stage output

def differential(frequencies, switch, stop, points_per_ns=2000):
    """sin of a phase that runs at the first frequency, then at the second from switch on."""
    time = np.linspace(0, stop, int(stop / NS * points_per_ns) + 1)
    phase = 2 * np.pi * np.where(time < switch, frequencies[0] * time,
                                 frequencies[0] * switch + frequencies[1] * (time - switch))
    return time, 0.3 * np.sin(phase + 0.4)


def test_half_period_frequency_follows_a_step():
    time, wave = differential((800e6, 820e6), 20 * NS, 40 * NS)

    starts, stops, frequency = ring_supply.half_period_frequency(time, wave)
    before = stops < 20 * NS
    after = starts > 20 * NS
    assert frequency[before] == pytest.approx(np.full(np.count_nonzero(before), 800e6), rel=2e-5)
    assert frequency[after] == pytest.approx(np.full(np.count_nonzero(after), 820e6), rel=2e-5)
    assert np.diff(starts) == pytest.approx(stops[:-1] - starts[:-1] - np.diff(starts), rel=0.03)


def test_half_period_samples_overlap_by_half():
    time, wave = differential((800e6, 800e6), 20 * NS, 30 * NS)

    starts, stops, _ = ring_supply.half_period_frequency(time, wave)
    assert stops[:-2] == pytest.approx(starts[2:], abs=1e-18)
    assert np.diff(starts) == pytest.approx(np.full(starts.size - 1, HALF), rel=1e-4)


@pytest.mark.parametrize("kind", ["flat", "nan", "few", "short"])
def test_half_period_frequency_garbled_raises(kind):
    time, wave = differential((800e6, 800e6), 20 * NS, 30 * NS)
    if kind == "flat":
        wave = np.full_like(wave, 0.2)
    elif kind == "nan":
        wave[500] = np.nan
    elif kind == "few":
        time, wave = time[time < 4 * NS], wave[time < 4 * NS]
    elif kind == "short":
        wave = wave[:-1]
    with pytest.raises(SimulationError):
        ring_supply.half_period_frequency(time, wave)


def test_frequency_change_against_the_reference():
    time, wave = differential((800e6, 800e6), 20 * NS, 60 * NS)
    stepped_time, stepped_wave = differential((800e6, 808e6), 30 * NS, 60 * NS)
    reference = ring_supply.half_period_frequency(time, wave)
    stepped = ring_supply.half_period_frequency(stepped_time, stepped_wave)

    starts, stops, change = ring_supply.frequency_change(stepped, reference)
    assert starts.size >= stepped[0].size - 2
    assert starts == pytest.approx(stepped[0][:starts.size], abs=1e-18)
    assert change[stops < 30 * NS] == pytest.approx(0, abs=20)
    assert change[starts > 30 * NS] == pytest.approx(np.full(np.count_nonzero(starts > 30 * NS), 8e6), rel=3e-3)


def test_frequency_change_drops_a_sample_past_the_reference():
    time, wave = differential((800e6, 800e6), 20 * NS, 40 * NS)
    stepped_time, stepped_wave = differential((800e6, 808e6), 30 * NS, 40 * NS)
    reference = ring_supply.half_period_frequency(time, wave)
    stepped = ring_supply.half_period_frequency(stepped_time, stepped_wave)

    starts, _, change = ring_supply.frequency_change(stepped, reference)
    assert stepped[0].size - 2 <= starts.size <= stepped[0].size
    assert change[-1] == pytest.approx(8e6, rel=3e-3)


def test_frequency_change_needs_a_covering_reference():
    time, wave = differential((800e6, 800e6), 20 * NS, 30 * NS)
    longer_time, longer_wave = differential((800e6, 800e6), 20 * NS, 40 * NS)
    with pytest.raises(SimulationError):
        ring_supply.frequency_change(ring_supply.half_period_frequency(longer_time, longer_wave),
                                     ring_supply.half_period_frequency(time, wave))


# deck

class Corner:
    vdd = 1.2

    def includes(self, *blocks):
        return "* includes " + " ".join(blocks) + "\n"


def test_supply_circuit_steps_only_the_ring_supply():
    deck = ring_supply.supply_circuit(Corner(), 0.01).splitlines()

    supplies = [line for line in deck if line.split()[:1] in (["vdd"], ["vlogic"], ["vtile"])]
    assert supplies[0] == "vdd vdd 0 pwl(0 1.2 4e-08 1.2 4.01e-08 1.212)"
    assert supplies[1:] == ["vlogic logic 0 1.2", "vtile tile 0 1.2"]
    assert ".save v(xring.stage2_p) v(xring.stage2_n)" in deck


def test_supply_circuit_reference_holds_the_supply():
    deck = ring_supply.supply_circuit(Corner(), 0.0).splitlines()

    assert "vdd vdd 0 pwl(0 1.2 4e-08 1.2 4.01e-08 1.2)" in deck


def test_supply_circuit_without_its_supply_line_raises(monkeypatch):
    monkeypatch.setattr(ringdac, "circuit", lambda ctx: "* ringdac bench\nvdd vdd 0 1.26\n")
    with pytest.raises(SimulationError):
        ring_supply.supply_circuit(Corner(), 0.01)
