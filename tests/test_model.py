import copy
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rakkel import model
from rakkel.model import (PSEL_P1, PSEL_P4, PSEL_P16, SEQUENCE, Controls, Counter, Linear,
                          Parameters, Plant, Sequencer, divide_ratio, prescale, pulse_count)

CASES = Path(__file__).resolve().parent / "cases"

PS = 1e-12
NS = 1e-9


def flat(frequency, **changes):
    """Every band and code at one frequency, so a held ring runs at exactly that frequency."""
    params = Parameters.nominal()
    params = replace(params, band_codes=[[0, 63]] * 8, band_freqs=[[frequency, frequency]] * 8)
    return replace(params, **changes)


def held(n=16, **changes):
    levels = dict(band=3, preset=32, load=1, psel=1, hold=1, msel=n // 2 - 4, ring_rst=0, div_rst=1)
    levels.update(changes)
    return Controls(**levels)


# count law

@pytest.mark.parametrize("error, pulses", [
    (40 * PS + 2.5 * 10 * NS, 3),
    (-(40 * PS + 2.5 * 10 * NS), 3),
    (40 * PS + 1e-15, 1),
    (40 * PS, 0),
    (39 * PS, 0),
    (40 * PS + 10 * NS - 1e-15, 1),
    (40 * PS + 10 * NS + 1e-15, 2),
])
def test_pulse_count(error, pulses):
    assert pulse_count(error, 40 * PS, 10 * NS) == pulses


def test_counter_p4_needs_four_net_pulses_after_the_first_step():
    counter = Counter()
    counter.load(30)
    for _ in range(3):
        counter.count(True, 4)
    assert counter.code == 30
    counter.count(True, 4)
    assert counter.code == 31
    for _ in range(3):
        counter.count(True, 4)
    assert counter.code == 31
    counter.count(True, 4)
    assert counter.code == 32


def test_counter_first_step_down_after_load_is_one_pulse():
    counter = Counter()
    counter.load(30)
    counter.count(False, 4)
    assert counter.code == 29
    for _ in range(3):
        counter.count(False, 4)
    assert counter.code == 29
    counter.count(False, 4)
    assert counter.code == 28


def test_counter_half_up_half_down_leaves_the_code():
    counter = Counter()
    counter.load(30)
    for _ in range(8):
        counter.count(True, 16)
    for _ in range(8):
        counter.count(False, 16)
    assert (counter.code, counter.prescaler) == (30, 0)


def test_counter_saturation_drops_counts():
    counter = Counter()
    counter.load(62)
    for _ in range(5):
        counter.count(True, 1)
    assert counter.code == 63
    counter.count(False, 1)
    assert counter.code == 62

    counter.load(1)
    for _ in range(5):
        counter.count(False, 1)
    assert counter.code == 0
    counter.count(True, 1)
    assert counter.code == 1


def test_encodings():
    assert [prescale(p) for p in range(4)] == [1, 4, 16, 16]
    assert [divide_ratio(m) for m in range(8)] == [8, 10, 12, 14, 16, 10, 12, 14]


# parameters

def test_nominal_band_plan():
    params = Parameters.nominal()
    assert params.table_frequency(0, 0) == pytest.approx(310e6)
    assert params.table_frequency(1, 0) / params.table_frequency(0, 0) == pytest.approx(1.14)
    assert params.table_frequency(2, 63) / params.table_frequency(2, 0) == pytest.approx(1.2)
    assert params.code_for(2, params.table_frequency(2, 17.5)) == pytest.approx(17.5, abs=1e-9)


def test_search_takes_nearest_code_32_point():
    params = Parameters.nominal()
    target = 0.5 * (params.table_frequency(4, 32) + params.table_frequency(5, 32))
    assert params.search_band(target * 0.999) == 4
    assert params.search_band(target * 1.001) == 5


def test_toml_round_trip(tmp_path):
    params = Parameters.nominal().with_spread(1.05, 0.02)
    params.points.append(model.OperatingPoint(n=16, band=6, code=50.5, frequency=800e6,
                                              alpha_up=0.171, alpha_dn=0.18, epsilon=0.0031,
                                              tau=17e-9))
    path = tmp_path / "params.toml"
    params.save(path, header="written by a test")
    loaded = Parameters.load(path)
    assert loaded == params
    assert path.read_text().startswith("# written by a test\n")


def test_toml_takes_numpy_numbers(tmp_path):
    params = replace(Parameters.nominal(), t_g=np.float64(9.5e-9), t_dz=np.float32(30e-12))
    params.band_codes[0] = [np.int64(0), 32, 63]
    path = tmp_path / "params.toml"
    params.save(path)
    loaded = Parameters.load(path)
    assert loaded.t_g == 9.5e-9
    assert loaded.t_dz == pytest.approx(30e-12, rel=1e-6)
    assert loaded.band_codes[0] == [0, 32, 63]


def test_load_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "params.toml"
    Parameters.nominal().save(path)
    text = path.read_text().replace("index = 3", "index = 9")
    path.write_text(text)
    with pytest.raises(ValueError):
        Parameters.load(path)
    path.write_text("t_g = \n")
    with pytest.raises(Exception):
        Parameters.load(path)


def test_load_refuses_an_unknown_key(tmp_path):
    path = tmp_path / "params.toml"
    Parameters.nominal().save(path)
    path.write_text("alpha = 0.2\n" + path.read_text())
    with pytest.raises(ValueError):
        Parameters.load(path)


# plant

def test_held_code_gives_fb_periods_of_n_over_f():
    frequency = 787.3e6
    plant = Plant(flat(frequency), seed=3)
    for _ in range(20):
        plant.advance(held())
    edges = []
    for k in range(40):
        cycle = plant.advance(held(div_rst=0))
        edges += [k * 20 * NS + t for t in cycle.fb_edges]
    periods = np.diff(edges)
    assert len(periods) > 30
    assert periods == pytest.approx(16 / frequency, abs=0.1 * PS)


@pytest.mark.parametrize("n", [8, 12, 16])
def test_first_fb_edge_comes_n_cycles_after_release(n):
    frequency = 50e6 * n * 1.013
    params = flat(frequency, divider_delay=0.3 * NS)
    plant = Plant(params, seed=5, record_ck=True)
    for _ in range(20):
        plant.advance(held(n))
    first = plant.advance(held(n, div_rst=0))
    ck = list(first.ck_edges)
    fb = list(first.fb_edges)
    second = plant.advance(held(n, div_rst=0))
    ck += [20 * NS + t for t in second.ck_edges]
    fb += [20 * NS + t for t in second.fb_edges]
    after = [t for t in ck if t > params.control_delay]
    assert fb[0] == pytest.approx(after[n - 1] + 0.3 * NS, abs=1e-15)
    assert fb[1] - fb[0] == pytest.approx(n / frequency, abs=0.1 * PS)


def test_ring_reset_stops_the_ring():
    plant = Plant(flat(800e6), seed=2)
    cycle = plant.advance(held(ring_rst=1))
    assert plant.advance(held(ring_rst=1)).frequency == 0
    assert plant.advance(held()).frequency > 700e6
    assert cycle.code == 32


def test_ring_follows_tau_after_a_band_change():
    params = Parameters.nominal()
    params = replace(params, replica_pole=0.0)
    plant = Plant(params, seed=1)
    for _ in range(30):
        plant.advance(held())
    before = plant.frequency
    after = params.table_frequency(6, 32)
    plant.advance(replace(held(), band=6))
    # 20 ns less the control delay into a 27.5 ns lag
    expected = after + (before - after) * math.exp(-(20 * NS - params.control_delay) / params.tau)
    assert plant.frequency == pytest.approx(expected, rel=1e-9)


def release_with_error(scale, n=16, psel=0):
    """Plant held at a flat frequency, then released with the detector on; first error and codes."""
    params = flat(n * 50e6 * scale, alpha_up=0.0, alpha_dn=0.0, tau=0.0, replica_pole=0.0)
    plant = Plant(params, seed=7)
    for _ in range(4):
        plant.advance(held(n, psel=psel))
    plant.advance(held(n, psel=psel, div_rst=0, load=0, hold=0))
    # codes at the end of each period, after the error's last count
    codes = [plant.counter.code]
    errors = []
    for _ in range(3):
        cycle = plant.advance(held(n, psel=psel, div_rst=0, load=0, hold=0))
        errors.append(cycle.phase_error)
        codes.append(plant.counter.code)
    return errors, codes, plant


@pytest.mark.parametrize("scale, pulses", [(1 / 1.1, 1), (0.6, 2)])
def test_late_fb_counts_up_by_the_count_law(scale, pulses):
    # 16 slow ring cycles after the release put the first FB edge 1.6 or 13 ns late
    errors, codes, _ = release_with_error(scale)
    assert errors[0] > 0
    assert pulse_count(errors[0], 40 * PS, 10 * NS) == pulses
    assert codes[1] - codes[0] == pulses


def test_early_fb_counts_down():
    errors, codes, _ = release_with_error(1.1)
    assert errors[0] < 0
    assert codes[1] - codes[0] == -pulse_count(errors[0], 40 * PS, 10 * NS) == -1


def test_hold_gates_the_detector():
    params = flat(800e6 * 1.05)
    plant = Plant(params, seed=7)
    for _ in range(10):
        cycle = plant.advance(held(load=0, div_rst=0))
        assert math.isnan(cycle.phase_error)
    assert cycle.code == 32


def test_psel_4_from_a_load_steps_up_after_four_pulses():
    # FB late by less than T_g each cycle: one pulse a cycle
    params = flat(800e6 * 0.999, alpha_up=0.0, alpha_dn=0.0, tau=0.0, replica_pole=0.0)
    plant = Plant(params, seed=7)
    for _ in range(4):
        plant.advance(held(psel=1))
    codes = []
    for _ in range(7):
        cycle = plant.advance(held(psel=1, div_rst=0, load=0, hold=0))
        codes.append(cycle.code)
    errors_positive = plant.counter.prescaler
    assert codes[0] == 32
    assert 33 in codes
    assert codes.index(33) >= 3
    assert errors_positive > 0


def test_sequencer_closes_and_locks_the_loop():
    params = Parameters.nominal()
    band = params.search_band(800e6)
    plant = Plant(params, seed=1)
    sequencer = Sequencer(plant)
    sequencer.go(band, int(params.code_for(band, 800e6)), 16)
    history = [sequencer.step() for _ in range(200)]
    assert sequencer.locked
    assert sequencer.lock_edge >= SEQUENCE["release_edge"] + SEQUENCE["lock_cycles"]
    assert all(abs(c.phase_error) < 1 * NS for c in history[-40:])
    assert np.mean([c.frequency for c in history[-50:]]) == pytest.approx(800e6, rel=2e-4)


def test_sequencer_edges():
    params = flat(800e6)
    plant = Plant(params, seed=1)
    sequencer = Sequencer(plant)
    sequencer.go(4, 20, 12)
    seen = []
    for _ in range(7):
        sequencer.step()
        seen.append(replace(sequencer.controls))
    assert seen[0].hold == 1 and seen[0].band == 0
    for edge in range(1, 5):
        assert (seen[edge].hold, seen[edge].load, seen[edge].div_rst) == (1, 1, 1)
        assert (seen[edge].band, seen[edge].preset, seen[edge].msel, seen[edge].psel) == (4, 20, 2, 1)
    assert (seen[5].hold, seen[5].load, seen[5].div_rst) == (0, 0, 0)


class ScriptedPlant:
    """A plant whose sampled code follows a script, one entry a period."""

    def __init__(self, codes, start):
        self.controls = Controls(band=3, preset=start, load=1, hold=1, div_rst=1)
        self.counter = Counter(code=start)
        self.codes = iter(codes)
        self.applied = []

    def advance(self, controls):
        self.applied.append(replace(controls))
        return SimpleNamespace(code=next(self.codes))


def lock_controls(codes, start=40):
    """The controls on the lock edge and the edge after it, for a scripted code."""
    plant = ScriptedPlant(codes + [codes[-1]] * 80, start)
    sequencer = Sequencer(plant)
    sequencer.go(3, start, 16)
    while sequencer.lock_edge is None:
        sequencer.step()
    sequencer.step()
    return plant.applied[-2], plant.applied[-1]


@pytest.mark.parametrize("codes, upper", [
    ([40] * 12 + [41] * 12 + [40] * 6, 41),      # last step down: the code above
    ([40] * 12 + [39] * 12 + [40] * 6, 40),      # last step up: the code itself
    ([40] * 30, 40),                             # no step since the release
    ([40] * 8 + [42] * 3 + [43] * 12, 43),       # up, then up again
])
def test_sequencer_loads_the_upper_code_on_the_lock_edge(codes, upper):
    declared, after = lock_controls(codes)

    assert (declared.load, declared.preset, declared.psel) == (1, upper, PSEL_P16)
    assert (after.load, after.psel) == (0, PSEL_P16)


def test_sequencer_lock_load_clears_the_pre_counter():
    params = Parameters.nominal()
    band = params.search_band(800e6)
    plant = Plant(params, seed=1)
    sequencer = Sequencer(plant)
    sequencer.go(band, int(params.code_for(band, 800e6)) + 4, 16)
    before = None
    while sequencer.lock_edge is None:
        before = copy.deepcopy(sequencer)
        sequencer.step()
    before.plant.counter.prescaler = 9
    before.step()

    assert before.lock_edge is not None
    assert before.plant.counter.prescaler == 0
    assert before.plant.counter.code == before.controls.preset


# relock timing

def test_settle_time_of_a_known_trajectory():
    values = [1.0, 0.5, 0.02, 0.001, 0.03, 0.0, 0.0]
    assert model.settle_time(values, 0.0, 0.01, 20 * NS) == pytest.approx(5 * 20 * NS)
    assert model.settle_time([0.0] * 4, 0.0, 0.01, 20 * NS) == 0.0
    assert model.settle_time([0.0, float("nan"), 0.0], 0.0, 0.01, 1.0) == 2.0
    assert model.settle_time([0.0, 0.0, 1.0], 0.0, 0.01, 1.0) is None
    with pytest.raises(ValueError):
        model.settle_time([], 0.0, 0.01, 1.0)


def test_relock_between_two_points():
    params = Parameters.nominal()
    presets = model.find_presets(params, points=(12, 16))
    move = model.relock(params, 12, 16, presets, cycles=200)
    assert move.locked
    # the ring must at least cross its tau from 600 to 800 MHz
    assert 60 * NS < move.frequency_time < 3e-6
    assert 0 < move.phase_time < 3e-6


# limit cycle

def test_period_jitter_picks_the_extremes_in_both_orders():
    edges = np.cumsum([1.0, 1.25, 1.2, 1.3, 1.25])
    assert model.period_jitter_pp(edges) == pytest.approx(0.1)
    assert model.period_jitter_pp(edges[::-1] * -1) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        model.period_jitter_pp([1.0, 2.0])
    with pytest.raises(ValueError):
        model.period_jitter_pp([1.0, 3.0, 2.0])
    with pytest.raises(ValueError):
        model.period_jitter_pp([1.0, float("nan"), 2.0])


def test_limit_cycle_at_a_whole_code_is_quiet():
    params = Parameters.nominal()
    band = params.search_band(800e6)
    jitter, span = model.limit_cycle(params, 16, band, 0.0, 0)
    assert jitter < 0.5 * PS
    assert span == 0


def test_limit_cycle_between_codes_visits_two():
    params = Parameters.nominal()
    band = params.search_band(800e6)
    jitter, span = model.limit_cycle(params, 16, band, 0.5, 1)
    assert span == 1
    # one LSB of an 800 MHz period is about 3.4 ps
    assert 3 * PS < jitter < 12 * PS


# linear part

def test_proportional_loop_bandwidth_is_alpha_over_2_pi_t():
    # no zero, no lags and a small alpha: a first-order loop with K = alpha/T
    params = replace(Parameters.nominal(), alpha_up=0.01, alpha_dn=0.01, epsilon=0.0,
                     tau=0.0, replica_pole=0.0)
    linear = Linear(params)
    assert linear.bandwidth() == pytest.approx(0.01 / 20e-9 / (2 * math.pi), rel=0.01)
    assert linear.phase_margin() == pytest.approx(90 - math.degrees(math.pi * linear.crossover() * 20e-9),
                                                  abs=0.01)


def test_zero_follows_epsilon_over_p_alpha_t_g():
    linear = Linear(Parameters.nominal(), p=4, alpha=0.2, epsilon=0.004)
    assert linear.zero == pytest.approx(0.004 / (4 * 0.2 * 10e-9))


def test_nominal_loop_meets_its_budget():
    params = Parameters.nominal()
    for p in (4, 16):
        linear = Linear(params, p=p)
        assert 1.5e6 < linear.bandwidth() < 3e6
        assert linear.phase_margin() > 60


def test_error_transfer_is_high_pass_and_vco_transfer_falls():
    linear = Linear(Parameters.nominal())
    assert abs(linear.error_transfer(1e3)) < 1e-2
    assert abs(linear.error_transfer(100e6)) == pytest.approx(1, abs=0.05)
    assert abs(linear.vco_transfer(100e6)) == pytest.approx(
        1 / (2 * math.pi * 100e6) / math.hypot(1, 100 / 90), rel=0.05)
    assert abs(linear.vco_transfer(1e3)) < abs(linear.vco_transfer(1e6))


def watched(samples, start=41, gear=False):
    """ACQUIRE edges over raw samples, the flops primed at the start code as after a release.

    Edge k acts on the flops after sample k - 1, so it sees samples k - 2 and k - 3 agree.
    Returns the sequencer and psel after each edge.
    """
    sequencer = Sequencer(Plant(flat(800e6)), gear=gear)
    sequencer.go(3, start, 16)
    for _ in range(3):
        sequencer.sample(start)
    sequencer._restart(start)
    psels = []
    for edge, code in enumerate(samples):
        sequencer.edge = edge
        psels.append(sequencer._acquire())
        sequencer.sample(code)
    return sequencer, psels


def test_lock_window_takes_a_four_code_cycle():
    # agreed pairs, so every second sample counts
    cycle = [40, 40, 41, 41, 42, 42, 43, 43, 42, 42, 41, 41]
    sequencer, _ = watched(cycle * 6)
    assert sequencer.locked


def test_lock_window_restarts_when_codes_lie_more_than_four_apart():
    assert watched([39, 39, 41, 41, 43, 43, 41, 41] * 9)[0].locked
    cycle = [39, 39, 41, 41, 44, 44, 41, 41]
    assert not watched(cycle * 20)[0].locked


def test_lock_window_needs_32_agreed_samples():
    assert not watched([41] * 31)[0].locked
    sequencer, psels = watched([41] * 32)
    assert sequencer.lock_edge == 31
    assert psels[-2:] == [PSEL_P4, PSEL_P16]
    # samples that disagree neither count nor restart
    assert not watched([41, 42] * 40)[0].locked


def test_lock_window_restarts_after_16_saturated_samples():
    assert not watched([63] * 60, start=63)[0].locked
    assert watched([63] * 16 + [62] * 40, start=63)[0].locked is True


def test_edge_acts_on_the_samples_of_the_period_before_last():
    # 46 agrees in samples 1 and 2, so edge 4 is the first to restart the window on it
    assert watched([41, 46, 46, 46])[0]._window == (41, 41)
    assert watched([41, 46, 46, 46, 46])[0]._window == (46, 46)


# acquisition gear

def test_gear_engages_on_the_third_step_two_periods_apart_and_releases_on_a_step_back():
    samples = [20, 21, 21, 22, 22, 23, 24, 25, 26, 27, 26, 26, 26, 26, 26]
    sequencer, psels = watched(samples, start=20, gear=True)

    # steps between samples j - 1 and j reach edge j + 2: at edges 3, 5, 7 to 11, then back at 12
    assert psels == [PSEL_P4] * 7 + [PSEL_P1] * 5 + [PSEL_P4] * 3
    assert sequencer.gear_edges == [("engage", 7), ("release", 12)]


def test_gear_stays_out_for_steps_four_periods_apart():
    samples = [20 + k // 4 for k in range(80)]
    sequencer, psels = watched(samples, start=20, gear=True)
    assert PSEL_P1 not in psels
    assert sequencer.gear_edges == []


def test_gear_ignores_steps_of_more_than_two_codes():
    samples = [20 + 3 * (k // 2) for k in range(14)]
    _, psels = watched(samples, start=20, gear=True)
    assert PSEL_P1 not in psels


def test_gear_drops_at_a_saturated_code():
    samples = [55, 56, 56, 57, 57, 58, 59, 60, 61, 62, 63, 63, 63, 63]
    sequencer, psels = watched(samples, start=55, gear=True)

    # 63 agrees in samples 10 and 11, which edge 13 sees
    assert sequencer.gear_edges == [("engage", 7), ("release", 13)]
    assert psels[12:] == [PSEL_P1, PSEL_P4]


def test_gear_drops_after_64_periods_and_engages_once_a_release():
    samples = [1 + k // 2 for k in range(110)] + [56] * 4 + [57 + k // 2 for k in range(12)]
    sequencer, psels = watched(samples, start=1, gear=True)

    assert sequencer.gear_edges == [("engage", 8), ("release", 72)]
    assert psels.count(PSEL_P1) == 64


def test_gear_off_keeps_p4():
    samples = [20, 21, 21, 22, 22, 23, 24, 25, 26, 27]
    _, psels = watched(samples, start=20, gear=False)
    assert set(psels) == {PSEL_P4}


def fast_params():
    return Parameters.load(CASES / "gear_fast_plant.toml")


def test_gear_relock_48_codes_down_at_the_fast_corner():
    """N = 8 to 12 at fast with the typ presets: band 4 code 50, 48 codes above the lock."""
    params = fast_params()
    presets = {8: (1, 47), 12: (4, 50)}
    plant, sequencer, _ = model.lock_at(params, 1, 47, 8)
    sequencer.go(4, 50, 12)
    history = [sequencer.step() for _ in range(300)]
    codes = [c.code for c in history]
    assert sequencer.gear_edges == [("engage", 16), ("release", 53)]
    first, last = 16, 53

    # three falling steps, each two periods after the one before, reach the engage edge
    steps = [codes[edge - 2] - codes[edge - 3] for edge in range(first - 5, first + 1)]
    assert [s for s in steps if s] == [-1, -1, -1]
    assert steps[-1] == -1
    # The walk overshoots the lock near code 5 down to 0, and the edge that first sees 0
    # agreed ends the gear, one edge before the step back up would.
    assert codes[last - 3] == codes[last - 2] == 0
    assert codes[last - 1] - codes[last - 2] == 1
    assert all(codes[edge - 2] <= codes[edge - 3] and codes[edge - 2] > 0
               for edge in range(first + 1, last - 1))

    geared = model.relock(params, 8, 12, presets, cycles=300)
    plain = model.relock(params, 8, 12, presets, cycles=300, gear=False)
    assert geared.frequency_time < 1.5e-6 < 2.5e-6 < plain.frequency_time
    assert geared.locked and plain.locked and plain.gear_edges == []


@pytest.mark.parametrize("offset", [-4, 4])
@pytest.mark.parametrize("error", [-5e-9, 5e-9])
def test_gear_stays_out_of_a_relock_from_four_codes_off(offset, error):
    params = fast_params()
    band, code = 3, int(round(params.code_for(3, 600e6)))
    plant, sequencer, _ = model.lock_at(params, band, code, 12)
    sequencer.go(band, code + offset, 12)
    plant.set_start_error(error)
    for _ in range(300):
        sequencer.step()
    assert sequencer.locked
    assert sequencer.gear_edges == []


# start error

def test_start_error_sets_the_first_comparison_and_is_used_once():
    params = flat(600e6)
    plant = Plant(params, seed=1)
    sequencer = Sequencer(plant)
    sequencer.go(3, 32, 12)
    plant.set_start_error(4 * NS)
    errors = [c.phase_error for c in (sequencer.step() for _ in range(8))]
    first = [e for e in errors if e == e][0]
    assert first == pytest.approx(4 * NS, abs=0.25 * NS)

    # a second go on a copy armed again gives 4 ns, the plant itself does not
    twin = copy.deepcopy(sequencer)
    twin.plant.set_start_error(4 * NS)
    firsts = []
    for run in (sequencer, twin):
        run.go(3, 32, 12)
        errors = [c.phase_error for c in (run.step() for _ in range(8))]
        firsts.append([e for e in errors[SEQUENCE["release_edge"]:] if e == e][0])
    assert firsts[1] == pytest.approx(4 * NS, abs=0.25 * NS)
    assert abs(firsts[0] - firsts[1]) > 0.5 * NS


def test_start_error_frequency_offset_moves_the_held_ring():
    plant = Plant(flat(600e6), seed=1)
    plant.set_start_error(0.0, frequency=-0.02)
    cycles = [plant.advance(held(12)) for _ in range(40)]
    assert cycles[-1].frequency == pytest.approx(588e6, rel=1e-4)


@pytest.mark.parametrize("phase, frequency", [(25 * NS, 0.0), (-21 * NS, 0.0), (0.0, 1.5),
                                              (0.0, float("nan"))])
def test_start_error_refuses_values_out_of_range(phase, frequency):
    with pytest.raises(ValueError):
        Plant(flat(600e6)).set_start_error(phase, frequency)


def one_band(band=5):
    """Nominal parameters with every band's table left out but one."""
    params = Parameters.nominal()
    codes = [list(c) if b == band else [] for b, c in enumerate(params.band_codes)]
    freqs = [list(f) if b == band else [] for b, f in enumerate(params.band_freqs)]
    return replace(params, band_codes=codes, band_freqs=freqs)


def test_a_band_without_a_table_is_refused_where_it_is_used():
    params = one_band(5).check()
    assert params.fitted_bands == [5]
    assert params.search_band(100e6) == 5 and params.search_band(5e9) == 5
    with pytest.raises(ValueError):
        params.table_frequency(4, 32)
    with pytest.raises(ValueError):
        Plant(params, start_band=0)
    for plant in (Plant(params), Plant(params, start_band=5)):
        assert plant.controls.band == 5
        assert plant.frequency == pytest.approx(params.table_frequency(5, 32))
    assert Plant(Parameters.nominal()).controls.band == 0


def test_a_table_with_no_band_is_refused():
    params = Parameters.nominal()
    with pytest.raises(ValueError):
        replace(params, band_codes=[[]] * 8, band_freqs=[[]] * 8).check()
    with pytest.raises(ValueError):
        replace(params, band_codes=[[]] + params.band_codes[1:], band_freqs=params.band_freqs).check()


def test_find_presets_moves_only_into_bands_with_a_table():
    full = Parameters.nominal()
    # 400 MHz lies near the bottom of band 2's search point, and one band alone keeps it there
    alone = one_band(2)
    presets = model.find_presets(alone, points=(8,))
    assert presets[8][0] == 2
    assert model.find_presets(full, points=(8,))[8][0] in full.fitted_bands


# ring's control: direct term, feed-forward and servo

def stepped(**changes):
    """Nominal plant with no tail lags, held at band 3 and then moved to band 4."""
    params = replace(Parameters.nominal(), tau=0.0, replica_pole=0.0, second_pole=0.0, **changes)
    plant = Plant(params, seed=1, start_band=3)
    plant.controls = held()
    plant.advance(held())
    before = plant.frequency
    cycle = plant.advance(held(band=4))
    return params, plant, before, params.table_frequency(4, 32), cycle


def test_the_direct_term_turns_a_step_the_wrong_way_before_a_slow_feed_forward():
    params, plant, before, after, cycle = stepped(direct=-1.9, feed_forward_pole=5e6)
    h = 20 * NS - params.control_delay
    tau = 1 / (2 * math.pi * 5e6)
    assert plant.frequency == pytest.approx(after + 2.9 * (before - after) * math.exp(-h / tau), rel=1e-9)
    assert cycle.frequency < before


def test_a_ratio_off_one_leaves_a_static_error_that_the_servo_removes():
    params, plant, before, after, _ = stepped(direct=-1.9, feed_forward=0.9, servo_pole=1e6)
    h = 20 * NS - params.control_delay
    tau = 1 / (2 * math.pi * 1e6)
    assert plant.frequency == pytest.approx(after + 0.29 * (before - after) * math.exp(-h / tau), rel=1e-9)
    for _ in range(200):
        plant.advance(held(band=4))
    assert plant.frequency == pytest.approx(after, rel=1e-6)

    _, plant, before, after, _ = stepped(direct=-1.9, feed_forward=0.9)
    for _ in range(50):
        plant.advance(held(band=4))
    assert plant.frequency == pytest.approx(after + 0.29 * (before - after), rel=1e-9)


def test_the_proportional_step_fed_forward_apart_keeps_its_sign():
    params = replace(Parameters.nominal(), tau=0.0, replica_pole=0.0, second_pole=0.0,
                     direct=-1.9, feed_forward=0.0, feed_forward_alpha=1.0, servo_pole=200e3)
    assert params.ring_paths() == (0.0, pytest.approx(2.9))
    assert params.ring_paths(alpha=True) == (0.0, 0.0)
    linear = Linear(params)
    assert linear.ring_response(2j * math.pi * 1e9) == pytest.approx(-1.9, rel=1e-3)
    assert linear.ring_response(2j * math.pi * 1e9, alpha=True) == 1.0


def test_a_fitted_ring_gives_the_same_loop_at_any_direct_term():
    params = Parameters.load(CASES / "model_typ.toml")
    for direct in (-1.9, 0.0, 0.5):
        linear = Linear(replace(params, direct=direct, points=list(params.points)))
        assert not linear.shaped
        assert linear.bandwidth() == Linear(params).bandwidth()


@pytest.mark.parametrize("direct", [-1.9, 0.0])
def test_feed_forward_ratio_scales_both_paths_without_a_servo(direct):
    params = replace(Parameters.nominal(), direct=direct)
    for ratio in (0.95, 1.05):
        scale = direct + (1 - direct) * ratio
        linear = Linear(params, feed_forward=ratio)
        scaled = Linear(params, alpha=0.17 * scale, epsilon=params.epsilon * scale)
        assert linear.bandwidth() == pytest.approx(scaled.bandwidth(), rel=1e-6)
        assert linear.phase_margin() == pytest.approx(scaled.phase_margin(), abs=1e-6)
    low, high = (Linear(params, feed_forward=r).bandwidth() for r in (0.95, 1.05))
    assert low < Linear(params).bandwidth() < high


def test_a_wrong_sign_code_step_behind_a_slow_servo_visits_many_codes():
    params = Parameters.nominal()
    band = params.search_band(800e6)
    slow = replace(params, direct=-1.9, feed_forward=0.0, feed_forward_alpha=1.0, servo_pole=200e3)
    fast = replace(params, direct=-1.9, feed_forward=1.0, feed_forward_pole=300e6, servo_pole=200e3)
    for start in (0, 1):
        _, slow_span = model.limit_cycle(slow, 16, band, 0.5, start)
        _, fast_span = model.limit_cycle(fast, 16, band, 0.5, start)
        assert fast_span <= 1
        assert slow_span >= 10


@pytest.mark.parametrize("first, second", [(3, 4), (4, 3)])
def test_a_band_change_keeps_its_share_of_the_step_missing_for_the_lag(first, second):
    params = replace(Parameters.nominal(), tau=0.0, replica_pole=0.0, second_pole=0.0,
                     band_lag=0.8, band_lag_time=200 * NS)
    plant = Plant(params, seed=1, start_band=first)
    plant.controls = held(band=first)
    plant.advance(held(band=first))
    before = params.table_frequency(first, 32)
    after = params.table_frequency(second, 32)
    assert plant.frequency == before
    plant.advance(held(band=second))
    h = 20 * NS - params.control_delay
    assert plant.frequency == pytest.approx(after - 0.8 * (after - before) * math.exp(-h / (200 * NS)), rel=1e-9)
    plant.advance(held(band=second))
    assert plant.frequency == pytest.approx(after - 0.8 * (after - before) * math.exp(-(h + 20 * NS) / (200 * NS)),
                                            rel=1e-9)


def test_a_band_change_lags_by_the_share_of_its_slow_bits_alone():
    # 3 to 4 with band0 slow: the ring starts from band 5 and falls to band 4
    params = replace(Parameters.nominal(), tau=0.0, replica_pole=0.0, second_pole=0.0,
                     band_lag=1.0, band_lag_time=200 * NS, band_lag_bits=0b001)
    plant = Plant(params, seed=1, start_band=3)
    plant.controls = held(band=3)
    plant.advance(held(band=3))
    plant.advance(held(band=4))
    h = 20 * NS - params.control_delay
    after, start = params.table_frequency(4, 32), params.table_frequency(5, 32)
    assert plant.frequency == pytest.approx(after + (start - after) * math.exp(-h / (200 * NS)), rel=1e-9)
    assert plant.frequency > after


@pytest.mark.parametrize("changes", [dict(band_lag=5.0), dict(band_lag=-0.01), dict(servo_pole=-1.0),
                                     dict(feed_forward_pole=float("nan")), dict(direct=float("inf"))])
def test_ring_control_parameters_out_of_range_are_refused(changes):
    with pytest.raises(ValueError):
        replace(Parameters.nominal(), **changes).check()


# cold start with a filtered reference

@pytest.mark.parametrize("n", [8, 16])
def test_cold_start_without_a_filter_finds_the_nearest_band_and_locks(n):
    params = Parameters.nominal()
    start = model.cold_start(params, n)
    assert start.band == params.search_band(n * 50e6)
    assert start.locked
    assert start.frequency == pytest.approx(n * 50e6, rel=0.005)


@pytest.mark.parametrize("n", [8, 16])
def test_cold_start_with_the_bypass_released_before_band_search_finds_the_band_and_locks(n):
    params = Parameters.nominal()
    reference = model.ReferenceFilter(release_step=0.25 * params.epsilon)
    start = model.cold_start(params, n, reference)
    assert start.band == params.search_band(n * 50e6)
    assert start.locked
    assert start.frequency == pytest.approx(n * 50e6, rel=0.005)


def test_cold_start_with_the_filter_released_from_power_up_takes_the_wrong_band():
    params = Parameters.nominal()
    start = model.cold_start(params, 8, model.ReferenceFilter(), release="power-up")
    # the node is still short of its level at band 7, so no count reaches the window's 64
    assert max(start.counts) < model.SEARCH["window"]
    assert start.band == 7 != params.search_band(400e6)
    assert not start.locked


def test_a_band_dependent_node_must_stay_bypassed_through_band_search():
    params = Parameters.nominal()
    reference = model.ReferenceFilter(band_dependent=True)
    released = model.cold_start(params, 16, reference, release="search")
    assert released.band != params.search_band(800e6)
    bypassed = model.cold_start(params, 16, reference)
    assert bypassed.band == params.search_band(800e6)
    assert bypassed.locked


def test_cold_start_refuses_a_large_release_step_and_an_unknown_release():
    params = Parameters.nominal()
    with pytest.raises(ValueError):
        model.cold_start(params, 8, model.ReferenceFilter(release_step=0.3 * params.epsilon))
    with pytest.raises(ValueError):
        model.cold_start(params, 8, model.ReferenceFilter(), release="later")
