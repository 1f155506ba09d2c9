import json
import math
import random
from dataclasses import replace

import pytest

import logic
from rakkel.model import Controls, Parameters, Plant, msel_for
from rakkel.spice import SimulationError

import case_list
import cases
import closed_loop
import filters
import sweep_plan


def lines(*entries):
    return "\n".join(json.dumps({"name": n, "passed": p, "detail": d}) for n, p, d in entries) + "\n"


def entry(name, passed, detail, items):
    return json.dumps({"name": name, "passed": passed, "detail": detail, "items": items}) + "\n"


EXPECTED = ["a.calibrate_n8", "a.calibrate_n10", "jump"]


# case results

def test_read_cases_known_answer():
    found = logic.read_cases(lines(("a.calibrate_n8", True, "fine"), ("jump", False, "no relock"),
                                   ("a.calibrate_n10", True, "fine")), EXPECTED)

    assert found["jump"] == (False, "no relock", [])
    assert logic.tally(found) == (1, 3)


def test_read_cases_keeps_failing_items_in_order():
    text = lines(("a.calibrate_n8", True, ""), ("a.calibrate_n10", True, ""))
    text += entry("jump", False, "2 of 200 targets fail", ["612.0 MHz: band moved", "401.3 MHz: no lock"])

    found = logic.read_cases(text, EXPECTED)

    assert found["jump"] == (False, "2 of 200 targets fail", ["612.0 MHz: band moved", "401.3 MHz: no lock"])
    assert logic.tally(found) == (1, 3)


def test_tally_counts_every_failure():
    found = {"x": (False, "", []), "y": (False, "", ["a"]), "z": (True, "", []), "w": (False, "", [])}

    assert logic.tally(found) == (3, 4)


def test_missing_case_fails():
    with pytest.raises(SimulationError, match="no result"):
        logic.read_cases(lines(("a.calibrate_n8", True, ""), ("jump", True, "")), EXPECTED)


def test_empty_results_fail():
    with pytest.raises(SimulationError, match="no result for 3"):
        logic.read_cases("", EXPECTED)


@pytest.mark.parametrize("bad", [
    "{not json",
    json.dumps({"name": "jump", "detail": ""}),
    json.dumps({"name": "jump", "passed": "yes", "detail": ""}),
    json.dumps(["jump", True, ""]),
    json.dumps({"name": "jump", "passed": False, "detail": "", "items": "band moved"}),
    json.dumps({"name": "jump", "passed": False, "detail": "", "items": [3]}),
])
def test_garbled_line_fails(bad):
    text = lines(("a.calibrate_n8", True, ""), ("a.calibrate_n10", True, "")) + bad + "\n"

    with pytest.raises(SimulationError, match="garbled"):
        logic.read_cases(text, EXPECTED)


def test_unknown_case_fails():
    text = lines(*((name, True, "") for name in EXPECTED), ("swapped_in", True, ""))

    with pytest.raises(SimulationError, match="not in the case list"):
        logic.read_cases(text, EXPECTED)


def test_case_reported_twice_fails():
    text = lines(*((name, True, "") for name in EXPECTED), ("jump", True, ""))

    with pytest.raises(SimulationError, match="twice"):
        logic.read_cases(text, EXPECTED)


# reset test

def test_reset_known_answer():
    passed, detail = logic.judge_reset("reset_locked = 1\nreset_unknown_events = 0\nreset_checked_cycles = 608\n")

    assert passed
    assert detail == "0 unknown outputs in 608 checked cycles"


@pytest.mark.parametrize("unknown, checked", [(1, 608), (12, 608), (0, 300), (0, 599)])
def test_reset_fails_on_unknowns_or_short_check(unknown, checked):
    passed, _ = logic.judge_reset(f"reset_unknown_events = {unknown}\nreset_checked_cycles = {checked}\n")

    assert not passed


@pytest.mark.parametrize("text", [
    "reset_checked_cycles = 608\n",
    "reset_unknown_events = 0\n",
    "reset_unknown_events = x\nreset_checked_cycles = 608\n",
    "",
])
def test_reset_missing_or_garbled_figure_fails(text):
    with pytest.raises(SimulationError):
        logic.judge_reset(text)


def test_figures_file():
    assert logic.read_figures("relock_worst_us = 0.98\n") == {"relock_worst_us": 0.98}
    assert logic.read_figures("a_us = 1.5\na_us = 2.5\n") == {"a_us": 2.5}
    assert logic.read_figures("") == {}


@pytest.mark.parametrize("text", ["relock_worst_us 0.98\n", "relock_worst_us = x\n", "= 1\n"])
def test_garbled_figure_line_fails(text):
    with pytest.raises(SimulationError):
        logic.read_figures(text)


@pytest.mark.parametrize("first, second", [(0.9, 2.4), (2.4, 0.9)])
def test_parts_keep_the_worst_figure_in_either_order(first, second):
    merged = logic.merge_figures([f"restart_relock_worst_us = {first}\nrelock_worst_us = 1.1\n",
                                  f"restart_relock_worst_us = {second}\n"])

    assert merged == {"restart_relock_worst_us": 2.4, "relock_worst_us": 1.1}


# case list

def test_case_count_of_the_bench():
    groups = case_list.load_groups()
    names = case_list.expected_cases(groups)

    # 3 x 5 calibrations, 20 moves, 22 single cases and the reset test
    assert len(names) == 58
    assert len(set(names)) == len(names)
    assert names[-1] == case_list.RESET_CASE


def test_moves_cover_every_ordered_pair_as_one_walk():
    moves = case_list.ordered_moves()

    assert sorted(moves) == sorted((a, b) for a in range(5) for b in range(5) if a != b)
    assert moves[0][0] == 4
    assert all(first[1] == second[0] for first, second in zip(moves, moves[1:]))


def test_points_group_without_moves():
    names = case_list.case_names({"name": "p", "kind": "points", "moves": False})

    assert names == [f"p.calibrate_n{n}" for n in (8, 10, 12, 14, 16)]


def test_repeated_group_names_fail(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[group]]\nname = "a"\nkind = "jump"\n[[group]]\nname = "a"\nkind = "jump"\n')

    with pytest.raises(ValueError, match="repeat"):
        case_list.load_groups(path)


# register words

def test_control_word_bit_order():
    assert closed_loop.control_word(3, go=1, calibrate=1, auto_band=1, p_lock=0b10) == 0xBB
    assert closed_loop.control_word(1, go=0, calibrate=0, auto_band=0, p_lock=0b01) == 0x41


def test_point_word_bit_order():
    assert closed_loop.point_word(2, 4, 46) == (2 << 9) | (4 << 6) | 46
    assert closed_loop.point_word(4, 7, 63) == 0xFFF - (3 << 9)


def test_record_status_bits():
    record = closed_loop.Record(0, 0, 0, 0, 0, 1, 0, 5, 40, 1, status=0b0101_1010, code_seen=40, read_data=0)

    assert (record.loss_of_lock, record.busy, record.cal_fail, record.band_in_use) == (1, 0, 1, 5)


# judging within the cases

class FakeLoop:
    def __init__(self, bands, holds):
        self.records = [closed_loop.Record(k, 0, 0, hold, hold, 1, 0, band, 32, 0, 0, 32, 0)
                        for k, (band, hold) in enumerate(zip(bands, holds))]

    since = closed_loop.Loop.since
    releases = closed_loop.Loop.releases


def test_search_restart_at_band_0_is_no_wrap():
    loop = FakeLoop(bands=[7, 0, 1, 2, 2, 2], holds=[0, 1, 1, 1, 0, 0])

    assert not cases.wrapped(loop, 0)


@pytest.mark.parametrize("bands", [[6, 6, 7, 7, 0, 0], [1, 1, 0, 0, 7, 7]])
def test_step_between_0_and_7_after_the_loop_closes_is_a_wrap(bands):
    loop = FakeLoop(bands=bands, holds=[1, 0, 0, 1, 1, 0])

    assert cases.wrapped(loop, 0)


def test_mean_frequency_known_answer():
    records = [closed_loop.Record(k, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, frequency=f)
               for k, f in enumerate((799e6, 801e6, 800e6, 800e6))]

    assert cases.mean_frequency(records) == pytest.approx(800e6, rel=1e-12)


def test_verdict_collects_failures_before_notes():
    verdict = cases.Verdict()
    verdict.require(True, "never shown")
    verdict.note("band 4")
    verdict.require(False, "no lock")

    assert not verdict.passed
    assert verdict.detail() == "no lock; band 4"


# target sweep

def test_sweep_targets_span_the_spread_in_log_steps():
    targets = sweep_plan.sweep_targets(50e6, case_list.OPERATING_N, 200, 0.89, 1.12)

    assert len(targets) == 200
    assert targets[0].table_frequency == pytest.approx(400e6 / 1.12)
    assert targets[-1].table_frequency == pytest.approx(800e6 / 0.89)
    ratios = [b.table_frequency / a.table_frequency for a, b in zip(targets, targets[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-9)
    assert ratios[0] == pytest.approx((0.89 ** -1 * 800 / (400 / 1.12)) ** (1 / 199))
    for target in targets:
        assert 0.89 - 1e-9 <= target.ring_scale <= 1.12 + 1e-9
        assert target.n * 50e6 / target.ring_scale == pytest.approx(target.table_frequency)
    assert {target.n for target in targets} == set(case_list.OPERATING_N)


@pytest.mark.parametrize("count, low, high", [(1, 0.89, 1.12), (200, 1.12, 0.89), (200, 0, 1.12)])
def test_sweep_targets_refuse_a_bad_range(count, low, high):
    with pytest.raises(ValueError):
        sweep_plan.sweep_targets(50e6, case_list.OPERATING_N, count, low, high)


def test_sweep_targets_refuse_a_gap_between_n():
    # N = 8 and 16 alone leave 450 to 710 MHz of the table out of reach
    with pytest.raises(ValueError, match="no N"):
        sweep_plan.sweep_targets(50e6, (8, 16), 200, 0.89, 1.12)


def settled_plant(error):
    """The nominal plant held at the N = 12 point for five cycles, then released with a start error."""
    params = Parameters.load(case_list.CASES / "logic_nominal.toml")
    band = params.search_band(600e6)
    preset = int(round(params.code_for(band, 600e6)))
    params = replace(params, ring_scale=600e6 / params.table_frequency(band, preset))
    plant = Plant(params)
    held = Controls(band=band, preset=preset, load=1, hold=1, msel=msel_for(12), div_rst=1)
    for _ in range(5):
        plant.advance(held)
    if error is not None:
        plant.set_start_error(error)
    released = replace(held, load=0, hold=0, div_rst=0)
    errors = [plant.advance(released).phase_error for _ in range(3)]
    return plant, [e for e in errors if not math.isnan(e)]


@pytest.mark.parametrize("error", [5e-9, -5e-9, 2e-9])
def test_start_error_sets_the_first_comparison(error):
    _, errors = settled_plant(error)

    # the detector's first pulse speeds up or slows the ring a little before the late edge
    assert errors[0] == pytest.approx(error, abs=cases.RESTART_TOLERANCE)


def test_no_start_error_leaves_the_release_alone():
    _, errors = settled_plant(None)

    assert abs(errors[0]) < 1.5e-9


# gear cases

def test_gear_moves_walk_48_codes_down_and_up_on_the_fast_plant():
    params = Parameters.load(case_list.CASES / "logic_fast.toml")
    moves = cases.gear_moves(params, 12, 48)

    assert sorted(preset - code for _, code, preset in moves) == [-48, 48]
    for band, code, preset in moves:
        assert code == round(params.code_for(band, 600e6))
        assert 0 <= preset <= 63


def test_gear_moves_refuse_an_offset_no_band_leaves():
    params = Parameters.load(case_list.CASES / "logic_fast.toml")
    with pytest.raises(ValueError):
        cases.gear_moves(params, 12, 60)


def record(edge, psel):
    return closed_loop.Record(edge=edge, ring_rst=0, div_rst=0, load=0, hold=0, psel=psel, msel=0,
                              band=0, preset=0, locked=0, status=0, code_seen=0, read_data=0)


def test_gear_spans_known_answer():
    psels = [1, 1, 0, 0, 0, 1, 1, 0, 2]
    spans = cases.gear_spans([record(10 + k, p) for k, p in enumerate(psels)])

    assert spans == [(12, 14), (17, 17)]
    assert cases.gear_spans([record(0, 1), record(1, 2)]) == []
    assert cases.gear_spans([record(0, 1), record(1, 0)]) == [(1, 1)]


# band-search count

def test_gray_known_answer():
    assert [sweep_plan.gray(v) for v in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert sweep_plan.gray(255) == 128
    assert sweep_plan.gray(256) == 0
    assert all(sweep_plan.binary(sweep_plan.gray(v)) == v for v in range(256))
    assert all(bin(sweep_plan.gray(v) ^ sweep_plan.gray(v + 1)).count("1") == 1 for v in range(255))


class FixedBits:
    def __init__(self, mask):
        self.mask = mask

    def getrandbits(self, bits):
        return self.mask


def test_resolve_mixes_only_changing_bits():
    assert sweep_plan.resolve(0b0111, 0b1000, FixedBits(0b0101)) == 0b0010
    assert sweep_plan.resolve(0b0111, 0b1000, FixedBits(0)) == 0b0111
    assert sweep_plan.resolve(0b0111, 0b1000, FixedBits(0xFF)) == 0b1000
    rng = random.Random(1)
    for value in range(255):
        old, new = sweep_plan.gray(value), sweep_plan.gray(value + 1)
        assert sweep_plan.resolve(old, new, rng) in (old, new)


def test_fb_source_known_answer():
    source = sweep_plan.FbSource()
    source.tune(50e6, 1000)

    assert source.emit(100000) == [1000, 21000, 41000, 61000, 81000]
    assert source.emit(100000) == []
    assert source.emit(130000) == [101000, 121000]


def test_fb_source_anchor_keeps_half_a_period():
    source = sweep_plan.FbSource()
    source.tune(40e6, 0)
    source.emit(30000)

    # a rise at 35003 would follow the last one, at 25000, by less than half a period
    source.anchor(35003)

    assert source.emit(100000) == [60003, 85003]


def test_fb_source_whole_count_spans_the_window_exactly():
    frequency = sweep_plan.count_frequencies(40e6, 60e6, 20e-9, 64)[0]
    source = sweep_plan.FbSource()
    source.tune(frequency, 7)
    rises = source.emit(7 + 1280000 + 1)

    assert rises[0] == 7 and rises[-1] == 7 + 1280000
    assert len(rises) == 53


@pytest.mark.parametrize("frequency", [0, -50e6, float("nan")])
def test_fb_source_refuses_a_bad_frequency(frequency):
    with pytest.raises(ValueError):
        sweep_plan.FbSource().tune(frequency, 0)


def test_fb_source_without_frequency_refuses_an_anchor():
    with pytest.raises(ValueError):
        sweep_plan.FbSource().anchor(0)


def test_count_between_is_half_open():
    rises = [100, 200, 300, 400]

    assert sweep_plan.count_between(rises, 200, 400) == 2
    assert sweep_plan.count_between(rises, 201, 401) == 2
    assert sweep_plan.count_between(rises, 100, 101) == 1
    assert sweep_plan.count_between(rises, 400, 100) <= 0


def test_nearest_rise_either_side():
    assert sweep_plan.nearest_rise([100, 200], 160) == 200
    assert sweep_plan.nearest_rise([100, 200], 140) == 100
    assert sweep_plan.nearest_rise([100, 200], 260) == 200
    assert sweep_plan.nearest_rise([100, 200], 40) == 100
    assert sweep_plan.nearest_rise([], 40) is None


def test_count_frequencies_fill_the_window():
    found = sweep_plan.count_frequencies(40e6, 60e6, 20e-9, 64)

    assert len(found) == 25
    assert found[0] == pytest.approx(52 / 1.28e-6)
    assert found[-1] == pytest.approx(76 / 1.28e-6)
    assert all(40e6 <= f <= 60e6 for f in found)


# filtered nodes of the plant

def nominal():
    return Parameters.load(case_list.CASES / "logic_nominal.toml")


HELD = Controls(band=3, preset=32, load=1, hold=1, div_rst=1, ring_rst=0)


def run_plant(plant, controls, periods, bypass=None):
    if bypass is not None:
        plant.bypass = bypass
    for _ in range(periods):
        cycle = plant.advance(controls)
    return cycle.frequency


def charged_plant(params):
    """Three microseconds in band 3 with both bypasses on, as after the controller's settle."""
    plant = filters.FilteredPlant(params)
    run_plant(plant, HELD, 150)
    return plant


def test_bypassed_band_node_follows_a_band_move_at_once():
    params = nominal()
    plant = charged_plant(params)

    # 400 ns, 15 times the master's lag; the table is the ring on the settled filter
    frequency = run_plant(plant, replace(HELD, band=5), 20)

    shorted = params.table_frequency(5, 32) / (1 + filters.Filters().band_offset)
    assert frequency == pytest.approx(shorted, rel=1e-4)


def test_released_band_node_lags_a_band_move_with_its_time_constant():
    params = nominal()
    tau = filters.Filters().band_tau
    # the node's lag alone, without the release's step and offset
    plant = filters.FilteredPlant(params, filters.Filters(release_step=0.0, band_offset=0.0))
    run_plant(plant, HELD, 150)
    run_plant(plant, HELD, 10, bypass=(1, 0))
    start = math.log(params.table_frequency(3, 32) / params.table_frequency(5, 32))
    moved = replace(HELD, band=5)

    soon = run_plant(plant, moved, 1)
    # half the filter's time constant later
    later = run_plant(plant, moved, round(0.5 * tau / params.period))

    assert math.log(soon / params.table_frequency(5, 32)) == pytest.approx(start, rel=0.01)
    assert math.log(later / params.table_frequency(5, 32)) == pytest.approx(start * math.exp(-0.5), rel=0.02)


def test_released_band_node_settles_at_the_filter_offset():
    params = nominal()
    offset = filters.Filters().band_offset
    plant = charged_plant(params)
    before = run_plant(plant, HELD, 10)

    # ten time constants of the band filter, the static node still bypassed
    settled = run_plant(plant, HELD, round(10 * filters.Filters().band_tau / params.period), bypass=(1, 0))

    assert settled / before - 1 == pytest.approx(offset, rel=0.01)
    assert settled == pytest.approx(params.table_frequency(3, 32), rel=1e-3)
    assert offset < 0


def test_static_node_released_before_it_charged_leaves_a_frequency_error():
    params = nominal()
    plant = filters.FilteredPlant(params)
    run_plant(plant, HELD, 2)

    # The node keeps the bias of one period (0.095) at the release and charges towards 1 for
    # 147 periods of its time constant, a little less while the bias itself still rises.
    frequency = run_plant(plant, HELD, 148, bypass=(0, 1))

    charged = 1 - math.exp(-0.1) * math.exp(-147 * 20e-9 / filters.Filters().static_tau)
    shorted = params.table_frequency(3, 32) / (1 + filters.Filters().band_offset)
    assert frequency / shorted == pytest.approx(charged, rel=0.05)


def test_each_release_steps_the_ring_by_the_filter_step():
    params = nominal()
    step = filters.Filters().release_step
    # the step alone, without the band node's drift to its offset
    plant = filters.FilteredPlant(params, filters.Filters(band_offset=0.0))
    run_plant(plant, HELD, 150)
    before = run_plant(plant, HELD, 10)

    static = run_plant(plant, HELD, 10, bypass=(0, 1))
    both = run_plant(plant, HELD, 10, bypass=(0, 0))

    assert static / before - 1 == pytest.approx(step, rel=0.02)
    assert both / static - 1 == pytest.approx(step, rel=0.02)
    assert abs(step) < 0.25 * cases.code_step(params, 3, 32)


# bypass sequence checks

def bypass_records(ring_rst, hold, static, band, locked=None):
    locked = locked or [0] * len(hold)
    return [closed_loop.Record(edge=100 + k, ring_rst=r, div_rst=h, load=h, hold=h, psel=1, msel=0, band=0,
                               preset=32, locked=lock, status=0, code_seen=32, read_data=0,
                               bypass_static=s, bypass_band=b)
            for k, (r, h, s, b, lock) in enumerate(zip(ring_rst, hold, static, band, locked))]


def start_records(static_release, band_release=cases.BAND_RELEASE):
    """Ring start on record 4, hold until record 40, then lock."""
    count = 60
    ring_rst = [int(k < 4) for k in range(count)]
    hold = [int(k < 40) for k in range(count)]
    static = [int(k < 4 + static_release) for k in range(count)]
    band = [int(k < 40 + band_release) for k in range(count)]
    return bypass_records(ring_rst, hold, static, band)


def test_bypass_checks_pass_the_controller_sequence():
    records = start_records(cases.STATIC_RELEASE)

    assert cases.static_bypass_problems(records) == []
    assert cases.band_bypass_problems(records) == []


@pytest.mark.parametrize("release", [0, cases.STATIC_RELEASE - 1, cases.STATIC_RELEASE + 1, -2])
def test_static_bypass_released_off_its_edge_fails(release):
    problems = cases.static_bypass_problems(start_records(release))

    assert len(problems) == 1 and "bypass_static wrong" in problems[0]


def test_static_bypass_held_past_the_search_count_fails():
    problems = cases.static_bypass_problems(start_records(cases.SEARCH_SETTLE))

    assert len(problems) == 2 and "first count" in problems[1]


def test_static_bypass_without_a_ring_start_fails():
    records = bypass_records([1] * 8, [1] * 8, [1] * 8, [1] * 8)

    assert cases.static_bypass_problems(records) == ["ring_rst never fell"]


@pytest.mark.parametrize("release, wrong", [(cases.BAND_RELEASE - 1, 1), (cases.BAND_RELEASE + 1, 1),
                                            (0, cases.BAND_RELEASE)])
def test_band_bypass_released_off_its_edge_fails(release, wrong):
    problems = cases.band_bypass_problems(start_records(cases.STATIC_RELEASE, release))

    assert len(problems) == 1 and f"bypass_band wrong on {wrong} edges" in problems[0]


def test_band_bypass_missing_at_a_move_fails():
    hold = [1] * 10 + [0] * 20 + [1] * 5 + [0] * 20
    band = [int(k < 10 + cases.BAND_RELEASE) for k in range(len(hold))]
    records = bypass_records([0] * len(hold), hold, [0] * len(hold), band)

    problems = cases.band_bypass_problems(records)

    assert len(problems) == 1 and f"wrong on {5 + cases.BAND_RELEASE} edges, first edge 130" in problems[0]


def test_band_bypass_check_needs_records_from_a_hold():
    records = bypass_records([0] * 4, [0] * 4, [0] * 4, [0] * 4)

    assert cases.band_bypass_problems(records) == ["the records do not start in hold"]


def test_bypass_watch_reports_each_edge_in_lock_once():
    watch = closed_loop.BypassWatch()
    records = bypass_records([0] * 4, [0] * 4, [0, 1, 0, 0], [0, 0, 1, 0], locked=[1, 1, 1, 0])
    for record in records:
        watch.see(record)

    assert watch.new() == [101, 102]
    assert watch.new() == []


def test_span_words():
    assert cases.span_words([5, 6, 7]) == "edges 5 to 7"
    assert cases.span_words([5, 7]) == "2 edges from 5 to 7, not in one run"
    assert cases.span_words([]) == "no edge"


def test_release_move_known_answer():
    records = [closed_loop.Record(k, 0, 0, 1, 1, 1, 0, 0, 32, 0, 0, 32, 0, frequency=800e6 if k < 10 else 799.6e6)
               for k in range(30)]

    assert cases.release_move(records, 10) == pytest.approx(-5e-4, rel=1e-9)
    with pytest.raises(ValueError):
        cases.release_move(records, 1)
    with pytest.raises(ValueError):
        cases.release_move(records, 25)


def test_code_step_known_answer():
    params = nominal()

    # 20 % over 63 codes on the frequency at code 32, a band's own slope
    assert cases.code_step(params, 3, 32) == pytest.approx(0.2 / 63 / (1 + 0.2 * 32 / 63), rel=1e-6)
