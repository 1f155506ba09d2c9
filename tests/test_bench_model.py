import math
from dataclasses import replace

import numpy as np
import pytest

import model as bench
from rakkel import fit
from rakkel.model import Parameters, Relock
from rakkel.spice import SimulationError

NS = 1e-9


def stepped_ring(f0=800e6, up=0.175, down=0.18, tau=22e-9, tau_r=1.8e-9, first=80e-9, phase=0.3):
    """Rising edges of a ring whose frequency follows UP, then DN, through tau and the replica."""
    switch, off = first + 100 * NS, first + 200 * NS
    t = np.linspace(30 * NS, first + 240 * NS, 400000)
    f = f0 * (1 + up * fit.lag_step(t - first, tau, tau_r)
              - (up + down) * fit.lag_step(t - switch, tau, tau_r)
              + down * fit.lag_step(t - off, tau, tau_r))
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))]) + phase
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    return edges, (first, switch, off)


# proportional step fit

@pytest.mark.parametrize("up, down", [(0.175, 0.18), (0.18, 0.175), (0.085, 0.09)])
def test_proportional_fit_recovers_both_steps(up, down):
    edges, times = stepped_ring(up=up, down=down)
    result = fit.fit_proportional(edges, *times, 1.8e-9)
    assert result["alpha_up"] == pytest.approx(up, rel=1e-3)
    assert result["alpha_dn"] == pytest.approx(down, rel=1e-3)
    assert result["tau"] == pytest.approx(22e-9, rel=1e-3)
    assert result["frequency"] == pytest.approx(800e6, rel=1e-6)


def test_proportional_fit_tells_tau_from_the_replica():
    edges, times = stepped_ring(tau=14e-9, tau_r=1.8e-9)
    assert fit.fit_proportional(edges, *times, 1.8e-9)["tau"] == pytest.approx(14e-9, rel=1e-3)


@pytest.mark.parametrize("tau, second", [(22e-9, 4e-9), (12e-9, 9e-9)])
def test_proportional_fit_finds_the_second_lag(tau, second):
    edges, times = stepped_ring(tau=tau, tau_r=second)
    result = fit.fit_proportional(edges, *times)
    assert result["alpha_up"] == pytest.approx(0.175, rel=2e-3)
    assert result["alpha_dn"] == pytest.approx(0.18, rel=2e-3)
    assert result["tau"] == pytest.approx(tau, rel=0.02)
    assert result["second"] == pytest.approx(second, rel=0.05)


def test_proportional_fit_refuses_swapped_steps():
    edges, (first, switch, off) = stepped_ring()
    with pytest.raises(SimulationError):
        fit.fit_proportional(edges, first, off, switch, 1.8e-9)


def test_proportional_fit_refuses_a_garbled_record():
    edges, times = stepped_ring()
    with pytest.raises(SimulationError):
        fit.fit_proportional(edges[:4], *times, 1.8e-9)
    broken = edges.copy()
    broken[100] = np.nan
    with pytest.raises(SimulationError):
        fit.fit_proportional(broken, *times, 1.8e-9)
    with pytest.raises(SimulationError):
        fit.fit_proportional(edges[edges > times[0]], *times, 1.8e-9)


def test_proportional_fit_refuses_a_ring_that_does_not_follow():
    edges, times = stepped_ring(up=0.0, down=0.0)
    with pytest.raises(SimulationError):
        fit.fit_proportional(edges, *times, 1.8e-9)


def test_lag_step_reaches_63_percent_after_tau_without_replica():
    assert fit.lag_step(np.array([-1.0, 25e-9]), 25e-9, 0.0) == pytest.approx([0.0, 1 - math.exp(-1)])


def test_periods_of_edges():
    mid, freq = fit.periods_of([0.0, 1.0, 3.0, 4.0])
    assert list(mid) == [0.5, 2.0, 3.5]
    assert freq == pytest.approx([1.0, 0.5, 1.0])
    with pytest.raises(SimulationError):
        fit.periods_of([0.0, 1.0])
    with pytest.raises(SimulationError):
        fit.periods_of([0.0, 2.0, 1.0])


# LSB

def test_epsilon_of_a_linear_dac():
    freqs = {c: 700e6 * (1 + 0.2 * c / 63) for c in (40, 41, 42, 43)}
    expected = 700e6 * 0.2 / 63 / freqs[41] * 1.0
    assert fit.epsilon_at(freqs, 41.0) == pytest.approx(expected, rel=1e-12)


def test_epsilon_takes_the_local_step():
    freqs = {40: 800e6, 41: 802e6, 42: 805e6}
    assert fit.epsilon_at(freqs, 40.5) == pytest.approx(2e6 / 801e6)
    assert fit.epsilon_at(freqs, 41.5) == pytest.approx(3e6 / 803.5e6)


def test_epsilon_refuses_missing_or_falling_codes():
    with pytest.raises(SimulationError):
        fit.epsilon_at({40: 800e6}, 40.0)
    with pytest.raises(SimulationError):
        fit.epsilon_at({40: 800e6, 41: 799e6}, 40.5)
    with pytest.raises(SimulationError):
        fit.epsilon_at({40: 800e6, 41: float("nan")}, 40.5)


# band search

def test_band_and_code_moves_a_code_outside_9_to_54():
    params = Parameters.nominal()
    # band 6's code-32 point is nearest 800 MHz, where the code is 55
    band, code = fit.band_and_code(params, 800e6)
    assert band == 7
    assert params.table_frequency(band, code) == pytest.approx(800e6)
    assert 9 <= code <= 54


def test_band_and_code_keeps_a_centred_code():
    params = Parameters.nominal()
    target = params.table_frequency(4, 30.0)
    assert fit.band_and_code(params, target) == (4, pytest.approx(30.0))


# worst

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_worst_picks_the_largest_in_any_order(values):
    assert fit.worst(values) == 3.0


def test_worst_of_moves_by_key():
    fast = Relock(8, 16, 0.2e-6, 0.3e-6, True)
    slow = Relock(16, 8, 0.5e-6, 0.1e-6, True)
    for moves in ([fast, slow], [slow, fast]):
        assert fit.worst(moves, key=lambda m: m.frequency_time) is slow
        assert fit.worst(moves, key=lambda m: m.phase_time) is fast


def test_worst_refuses_missing_values():
    with pytest.raises(SimulationError):
        fit.worst([])
    with pytest.raises(SimulationError):
        fit.worst([Relock(8, 16, None, 0.1, True)], key=lambda m: m.frequency_time)
    with pytest.raises(SimulationError):
        fit.worst([1.0, float("nan")])


# presets

def test_presets_round_trip(tmp_path):
    path = tmp_path / "presets.toml"
    presets = {8: (1, 45), 10: (3, 32), 12: (4, 47), 14: (5, 51), 16: (6, 49)}
    bench.write_presets(path, presets, "typ")
    assert bench.read_presets(path) == presets
    assert path.read_text().startswith("# generated by benches/model.py")


def test_presets_refuse_a_missing_point(tmp_path):
    path = tmp_path / "presets.toml"
    bench.write_presets(path, {8: (1, 45), 10: (3, 32)}, "typ")
    with pytest.raises(ValueError):
        bench.read_presets(path)
    with pytest.raises(FileNotFoundError):
        bench.read_presets(tmp_path / "none.toml")


def test_applied_presets_replace_an_unreachable_band():
    params = Parameters.nominal()
    stored = {n: (params.search_band(n * 50e6), 32) for n in (8, 10, 12, 14, 16)}
    stored[16] = (0, 32)
    presets, replaced = bench.applied_presets(params, stored)
    assert replaced == [16]
    assert presets[8] == stored[8]
    assert params.table_frequency(*presets[16]) == pytest.approx(800e6, rel=0.01)


def test_loop_figures_cover_every_point_and_prescale():
    params = Parameters.nominal()
    params = replace(params, points=[])
    with pytest.raises(SimulationError):
        bench.loop_figures(params)
