import math
import re
import threading
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import model as bench
from rakkel import fit
from rakkel.model import Linear, Parameters, Relock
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


def test_direct_term_takes_out_what_the_held_vbp_still_moved():
    assert fit.direct_term((-0.4, 0.0), (0.9, -0.03)) == pytest.approx(-0.4)
    # 3 % of the free move left: d + 0.03 (0.9 - d) = -0.35
    assert fit.direct_term((-0.35, -0.0009), (0.9, -0.03)) == pytest.approx((-0.35 - 0.027) / 0.97)
    assert fit.direct_term((-0.35, 0.0009), (0.9, 0.03)) == pytest.approx((-0.35 - 0.027) / 0.97)


@pytest.mark.parametrize("frozen, free", [((-0.4, -0.01), (0.9, -0.03)), ((-0.4, 0.0), (0.9, 0.0)),
                                          ((float("nan"), 0.0), (0.9, -0.03))])
def test_direct_term_refuses_a_vbp_that_was_not_held(frozen, free):
    with pytest.raises(SimulationError):
        fit.direct_term(frozen, free)


def stepped_edges(gain, move, f0=700e6):
    """ck and vbp of a ring that steps by gain times ALPHA at the step, vbp moving with it."""
    import ring_step
    time = np.linspace(0, ring_step.STOP, 200001)
    frequency = np.where(time > ring_step.STEP_AT, f0 * (1 + gain * ring_step.ALPHA), f0)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    ck = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    vbp = np.where(time > ring_step.STEP_AT, 0.5 + move, 0.5)
    return time, ck, vbp


@pytest.mark.parametrize("gain, move", [(-0.4, -0.001), (0.9, -0.03)])
def test_step_response_reads_gain_and_vbp_move(gain, move):
    time, ck, vbp = stepped_edges(gain, move)
    measured, moved = fit.step_response(time, ck, vbp, 0.6)
    assert measured == pytest.approx(gain, abs=0.01)
    assert moved == pytest.approx(move, rel=1e-6)


def test_step_response_refuses_a_record_that_stops_before_the_step():
    import ring_step
    time, ck, vbp = stepped_edges(0.9, -0.03)
    keep = time < ring_step.STEP_AT - 1e-9
    with pytest.raises(SimulationError):
        fit.step_response(time[keep], ck[keep], vbp[keep], 0.6)


def test_frozen_ring_holds_vbp_in_a_copy_of_the_ring_block(tmp_path):
    class Folder:
        dir = tmp_path
    source, frozen = fit.frozen_ring(Folder())
    text = frozen.read_text()
    assert text.count(" vbp VDD cap_cmim w=100u l=100u") == fit.FREEZE_CAPS
    assert text.index("cap_cmim") < text.index(".ends ring")
    assert source.read_text() in text.replace("* vbp held\n" + "".join(
        f"xfreeze{k} vbp VDD cap_cmim w=100u l=100u\n" for k in range(fit.FREEZE_CAPS)), "")


def test_feed_forward_figures_scale_the_step_by_the_direct_term():
    params = Parameters.load(Path(__file__).resolve().parent / "cases" / "model_typ.toml")
    figures = bench.feed_forward_figures(params)
    assert set(figures) == {"low", "high"}
    for name, ratio in (("low", 0.95), ("high", 1.05)):
        scale = params.direct + (1 - params.direct) * ratio
        scaled = [Linear(params, p=p, alpha=0.5 * (point.alpha_up + point.alpha_dn) * scale,
                         epsilon=point.epsilon * scale, tau=point.tau, second_pole=point.second_pole)
                  for point in params.points for p in bench.PRESCALES]
        assert figures[name][0] == pytest.approx(min(s.bandwidth() for s in scaled), rel=1e-6)
        assert figures[name][1] == pytest.approx(max(s.bandwidth() for s in scaled), rel=1e-6)
        assert figures[name][2] == pytest.approx(min(s.phase_margin() for s in scaled), abs=1e-6)
    nominal = [Linear.at_point(params, point, p=p).bandwidth() for point in params.points for p in bench.PRESCALES]
    assert figures["low"][0] < min(nominal) and figures["high"][1] > max(nominal)


def test_feed_forward_figures_need_operating_points():
    with pytest.raises(SimulationError):
        bench.feed_forward_figures(replace(Parameters.nominal(), points=[]))


# block runs given by the calling bench

def synthetic_ring(band, code):
    return 300e6 * 1.14 ** band * (1 + 0.2 * code / 63)


class FakeContext:
    def __init__(self, folder):
        self.dir = folder
        self.corner, self.vdd, self.temp, self.process, self.seed = "typ", 1.2, 25.0, "tt", ""
        self.header, self.netlist, self.bench = folder / "header.spice", folder / "cells.spice", "model"
        self.cpu_s = 0.0
        self.cpu_by_run = {}
        self.lock = threading.Lock()

    def includes(self, *blocks):
        return "* includes\n"


@pytest.fixture
def fake_runs(monkeypatch):
    """Ring decks answered from synthetic_ring; detector, replica, divider and step fits stubbed."""
    runs = {}
    dividers = []

    def run(folder, name, deck, timeout_s=3600):
        runs[name] = deck
        results = {}
        for band, code in re.findall(r"^let f_b(\d)_c(\d+) =", deck, re.MULTILINE):
            results[f"f_b{band}_c{code}"] = synthetic_ring(int(band), int(code))
        return results

    def divider(folder):
        dividers.append(folder)
        return dict(divider_count=18, divider_delay=310e-12)

    monkeypatch.setattr(fit._Folder, "run", run)
    monkeypatch.setattr(fit, "_divider", divider)
    monkeypatch.setattr(fit, "_detector", lambda folder: dict(
        t_dz=35e-12, t_dz_up=35e-12, t_dz_dn=30e-12, t_g=10e-9, pulse_gain_per_ns=0.11, first_pulse=0.6e-9))
    monkeypatch.setattr(fit, "_replica", lambda folder: dict(replica_pole=400e6, ring_gain=1.1, direct=-0.4))
    monkeypatch.setattr(fit, "_step_edges", lambda folder, band, code, vdd: None)
    monkeypatch.setattr(fit, "fit_proportional", lambda edges, *times: dict(
        frequency=800e6, alpha_up=0.17, alpha_dn=0.18, tau=20e-9, second=1e-9, rms=1.0))
    return runs, dividers


def measured_points(runs):
    return {(int(b), int(c)) for deck in runs.values()
            for b, c in re.findall(r"^let f_b(\d)_c(\d+) =", deck, re.MULTILINE)}


def test_corner_parameters_runs_every_point_without_given_runs(tmp_path, fake_runs):
    runs, dividers = fake_runs
    report = {}
    params = fit.corner_parameters(FakeContext(tmp_path), (16,), report)

    table = {(b, c) for b in range(8) for c in fit.TABLE_CODES}
    assert measured_points(runs) == table | {(7, 20), (7, 21)}
    assert {"model_ends0", "model_ends1", "model_codes0", "model_step_n16"} <= set(runs)
    assert len(dividers) == 1
    assert params.divider_delay == pytest.approx(310e-12)
    assert params.band_codes[7] == [0, 20, 21, 32, 63]
    assert report["taken"] == []


def test_corner_parameters_takes_given_runs_in_place_of_its_own(tmp_path, fake_runs):
    runs, dividers = fake_runs
    # given values 0.05 % off the synthetic ring, so that their source shows in the table
    given = {point: 1.0005 * synthetic_ring(*point) for point in [(7, 0), (7, 20), (7, 21), (7, 32), (7, 40)]}
    report = {}
    params = fit.corner_parameters(FakeContext(tmp_path), (16,), report,
                                   fit.BlockRuns(frequencies=given, divider=(16, 250e-12)))

    table = {(b, c) for b in range(8) for c in fit.TABLE_CODES}
    assert measured_points(runs) == table - {(7, 0), (7, 32)}
    assert not any(name.startswith("model_codes") for name in runs)
    assert dividers == []
    assert params.divider_delay == pytest.approx(250e-12, rel=1e-12)
    assert report["divider_count"] == 16
    assert params.band_codes[7] == [0, 20, 21, 32, 63]
    for code, frequency in zip(params.band_codes[7], params.band_freqs[7]):
        expected = given.get((7, code), synthetic_ring(7, code))
        assert frequency == pytest.approx(expected, rel=1e-12)
    assert params.band_freqs[6] == pytest.approx([synthetic_ring(6, c) for c in fit.TABLE_CODES], rel=1e-12)
    assert report["taken"] == [(7, 0), (7, 20), (7, 21), (7, 32)]


def test_corner_parameters_skips_the_ends_run_when_both_ends_are_given(tmp_path, fake_runs):
    runs, _ = fake_runs
    given = {(0, 0): synthetic_ring(0, 0), (7, 63): synthetic_ring(7, 63)}
    fit.corner_parameters(FakeContext(tmp_path), (16,), None, fit.BlockRuns(frequencies=given))

    assert not any(name.startswith("model_ends") for name in runs)
    assert (0, 0) not in measured_points(runs) and (7, 63) not in measured_points(runs)


@pytest.mark.parametrize("frequencies, divider", [
    ({(6, 32): float("nan")}, None),
    ({(6, 32): -750e6}, None),
    ({(6, 32): None}, None),
    ({(8, 32): 750e6}, None),
    ({(6, 64): 750e6}, None),
    ({(6, 32.5): 750e6}, None),
    ({"f_b6_c32": 750e6}, None),
    ({}, (0, 300e-12)),
    ({}, (16, -300e-12)),
    ({}, (16, float("inf"))),
])
def test_block_runs_refuse_garbled_results(frequencies, divider):
    with pytest.raises(SimulationError):
        fit.BlockRuns(frequencies=frequencies, divider=divider).check()


def test_corner_parameters_refuses_garbled_given_runs_before_any_run(tmp_path, fake_runs):
    runs, _ = fake_runs
    with pytest.raises(SimulationError):
        fit.corner_parameters(FakeContext(tmp_path), (16,), None,
                              fit.BlockRuns(frequencies={(7, 32): float("nan")}))
    assert runs == {}


def test_corner_parameters_in_one_band_runs_no_ring_deck_when_that_band_is_given(tmp_path, fake_runs):
    runs, dividers = fake_runs
    # synthetic_ring puts 800 MHz in band 7 near code 20.7; the loop's fit hands over that band
    given = {(7, c): synthetic_ring(7, c) for c in (0, 20, 21, 32, 63)}
    report = {}
    params = fit.corner_parameters(FakeContext(tmp_path), (16,), report,
                                   fit.BlockRuns(frequencies=given, divider=(16, 250e-12)), bands=(7,))

    assert measured_points(runs) == set()
    assert sorted(runs) == ["model_step_n16"]
    assert dividers == []
    assert params.fitted_bands == [7]
    assert params.band_codes[6] == [] and params.band_freqs[6] == []
    assert params.band_codes[7] == [0, 20, 21, 32, 63]
    assert params.points[0].band == 7
    with pytest.raises(ValueError):
        params.table_frequency(6, 32)


def test_corner_parameters_in_one_band_runs_that_band_alone(tmp_path, fake_runs):
    runs, _ = fake_runs
    fit.corner_parameters(FakeContext(tmp_path), (16,), None, None, bands=(7,))

    # the ends size the guesses, and only band 7's table codes and neighbours are run beside them
    assert measured_points(runs) == {(0, 0), (7, 0), (7, 32), (7, 63), (7, 20), (7, 21)}


@pytest.mark.parametrize("bands", [(), (8,), (-1,), (7.0,)])
def test_corner_parameters_refuses_bands_that_are_not_bands(tmp_path, fake_runs, bands):
    runs, _ = fake_runs
    with pytest.raises(SimulationError):
        fit.corner_parameters(FakeContext(tmp_path), (16,), None, None, bands=bands)
    assert runs == {}
