import numpy as np
import pytest

import counter

VDD = 1.2
PS = 1e-12
NS = 1e-9


# reference model

def after(reference, pulses):
    codes = []
    for up in pulses:
        reference.pulse(up)
        codes.append(reference.code)
    return codes


def test_reference_saturates_at_both_ends():
    reference = counter.Reference()
    reference.load(61, 1)
    assert after(reference, [True] * 4 + [False]) == [62, 63, 63, 63, 62]

    reference.load(2, 1)
    assert after(reference, [False] * 4 + [True]) == [1, 0, 0, 0, 1]


@pytest.mark.parametrize("ratio", [4, 16])
def test_reference_carries_once_per_ratio_pulses(ratio):
    reference = counter.Reference()
    reference.load(20, ratio)
    codes = after(reference, [True] * (2 * ratio))

    assert codes == [20] * (ratio - 1) + [21] * ratio + [22]


@pytest.mark.parametrize("ratio", [4, 16])
def test_reference_borrows_on_first_down_pulse(ratio):
    # a cleared prescaler sits at the borrow boundary
    reference = counter.Reference()
    reference.load(20, ratio)
    codes = after(reference, [False] * (ratio + 1))

    assert codes == [19] + [19] * (ratio - 1) + [18]


def test_reference_alternation_at_boundary_moves_every_pulse():
    reference = counter.Reference()
    reference.load(32, 16)

    assert after(reference, [False, True, False, True]) == [31, 32, 31, 32]


def test_reference_down_undoes_up_inside_prescaler():
    reference = counter.Reference()
    reference.load(40, 4)

    assert after(reference, [True, True, False, False] + [True] * 4) == [40] * 7 + [41]


def test_load_clears_prescaler():
    reference = counter.Reference()
    reference.load(40, 4)
    after(reference, [True, True])
    reference.load(10, 4)

    assert after(reference, [True] * 4) == [10, 10, 10, 11]


# schedules

def points(text):
    numbers = [float(word) for word in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_sources_place_modify_and_dir_edges():
    schedule = counter.Schedule()
    schedule.load(5, 4)
    schedule.pulses(True, 1)
    schedule.pulses(False, 1)
    source = schedule.sources(VDD)
    first = counter.START + counter.PERIOD

    times, levels = points(source["modify"])
    rises = times[1:][np.diff(levels) > 0]
    falls = times[1:][np.diff(levels) < 0]
    assert rises == pytest.approx([first + counter.EDGE, first + counter.PERIOD + counter.EDGE], abs=1e-18)
    assert falls == pytest.approx(rises + counter.PERIOD / 2, abs=1e-18)

    # dir settles a quarter period ahead of each rising edge
    times, levels = points(source["dir"])
    assert np.interp(first - 0.2 * counter.PERIOD, times, levels) == VDD
    assert np.interp(first + 0.8 * counter.PERIOD, times, levels) == 0.0

    times, levels = points(source["preset0"])
    assert np.interp(counter.START + 0.05 * counter.PERIOD, times, levels) == VDD
    assert np.interp(first, *points(source["preset1"])) == 0.0
    assert np.interp(first, *points(source["psel0"])) == VDD
    assert np.interp(first, *points(source["psel1"])) == 0.0


def test_sources_time_increases():
    for text in counter.functional_schedule().sources(VDD).values():
        times, _ = points(text)
        assert np.all(np.diff(times) >= 0)


def test_samples_before_next_slot():
    schedule = counter.functional_schedule()
    slots = schedule.slots
    samples = schedule.samples()

    assert len(samples) == len(slots) + sum(slot["kind"] == "load" for slot in slots)
    for t, code, _, _ in samples:
        slot = max((s for s in slots if s["begin"] <= t), key=lambda s: s["begin"])
        assert t < slot["begin"] + slot["period"]
        assert code == slot["code"]


def test_speed_schedule_codes_alternate_each_segment():
    schedule = counter.speed_schedule()
    for segment, period_ns in enumerate(counter.TRIAL_PERIODS_NS):
        slots = [slot for slot in schedule.slots if slot["segment"] == segment]
        assert [slot["code"] for slot in slots] == [32, 31, 32, 31, 32]
        assert [slot["period"] for slot in slots[1:]] == pytest.approx([period_ns * NS] * 4)


# logic levels

@pytest.mark.parametrize("share, expected", [(1.0, 1), (0.81, 1), (0.79, None), (0.5, None),
                                             (0.21, None), (0.19, 0), (0.0, 0)])
def test_level_thresholds(share, expected):
    assert counter.level(np.array([0.0, 1.0]), np.full(2, share * VDD), 0.5, VDD) == expected


# checks against an ideal counter

def ideal(schedule, delay=200 * PS, late=None, step=20 * PS):
    """Code and flags of a counter that follows the reference after a delay."""
    time = np.arange(0, schedule.stop(), step)
    code = np.zeros(time.size, dtype=int)
    for slot in schedule.slots:
        # halfway through the source ramp of MODIFY fall or load rise
        moment = slot["begin"] + (0.1 if slot["kind"] == "load" else 0.5) * slot["period"] + counter.EDGE / 2
        code[time >= moment + (late or {}).get(slot["segment"], delay)] = slot["code"]
    times, levels = points(schedule.sources(VDD)["modify"])
    wave = {"modify": np.interp(time, times, levels)}
    for k in range(6):
        wave[f"code{k}"] = np.where((code >> k) & 1, VDD, 0.0)
    wave["sat_hi"] = np.where(code == 63, VDD, 0.0)
    wave["sat_lo"] = np.where(code == 0, VDD, 0.0)
    return time, wave


def test_check_passes_ideal_counter():
    schedule = counter.functional_schedule()
    time, wave = ideal(schedule)
    checks, failures = counter.check(time, wave, VDD, schedule, report=False)

    assert checks == {0: len(schedule.samples())}
    assert failures == {0: 0}


@pytest.mark.parametrize("change", ["swap bits", "stuck bit", "swap flags", "no sat_hi", "late"])
def test_check_catches_wrong_counter(change):
    schedule = counter.functional_schedule()
    time, wave = ideal(schedule, delay=6 * NS if change == "late" else 200 * PS)
    if change == "swap bits":
        wave["code0"], wave["code5"] = wave["code5"], wave["code0"]
    elif change == "stuck bit":
        wave["code2"] = np.zeros(time.size)
    elif change == "swap flags":
        wave["sat_hi"], wave["sat_lo"] = wave["sat_lo"], wave["sat_hi"]
    elif change == "no sat_hi":
        wave["sat_hi"] = np.zeros(time.size)

    assert counter.check(time, wave, VDD, schedule, report=False)[1][0] > 0


def test_check_counts_a_half_level_as_failure():
    schedule = counter.functional_schedule()
    time, wave = ideal(schedule)
    wave["code3"] = np.full(time.size, 0.5 * VDD)

    assert counter.check(time, wave, VDD, schedule, report=False)[1][0] > 0


def test_check_keeps_failures_to_their_segment():
    schedule = counter.speed_schedule()
    slow = {segment: 200 * PS for segment in range(len(counter.TRIAL_PERIODS_NS))}
    slow[6] = 2 * NS
    time, wave = ideal(schedule, late=slow, step=5 * PS)
    checks, failures = counter.check(time, wave, VDD, schedule, report=False)

    assert [failures[segment] > 0 for segment in sorted(failures)] == [k == 6 for k in range(9)]
    assert all(count == 6 for count in checks.values())


def test_check_missing_wave_raises():
    schedule = counter.functional_schedule()
    time, wave = ideal(schedule)
    del wave["sat_lo"]

    with pytest.raises(KeyError):
        counter.check(time, wave, VDD, schedule, report=False)


# MODIFY to code delay

def staggered(delays, step=10 * PS):
    """Pulses at P = 1 with each code bit moving its own delay after the MODIFY fall."""
    schedule = counter.Schedule()
    schedule.load(21, 1)
    schedule.pulses(True, 3)
    schedule.pulses(False, 2)
    schedule.load(42, 1)
    time, wave = ideal(schedule, delay=0.0, step=step)
    for k, delay in enumerate(delays):
        shift = int(round(delay / step))
        wave[f"code{k}"] = np.concatenate([np.full(shift, wave[f"code{k}"][0]), wave[f"code{k}"][:time.size - shift]])
    return time, wave


SLOW, FAST = 400 * PS, 150 * PS


# 21, 22, 23, 24, 23, 22 moves bit 0 on every pulse, bit 3 on the middle two, bit 5 on none
@pytest.mark.parametrize("slow, expected", [
    (0, [SLOW] * 5),
    (3, [FAST, FAST, SLOW, SLOW, FAST]),
    (5, [FAST] * 5),
])
def test_settle_delays_take_the_last_bit(slow, expected):
    delays = [FAST] * 6
    delays[slow] = SLOW
    time, wave = staggered(delays)

    assert counter.settle_delays(time, wave, VDD) == pytest.approx(expected, abs=25 * PS)


def test_settle_delays_leave_out_loads():
    time, wave = staggered([150 * PS] * 6)

    assert len(counter.settle_delays(time, wave, VDD)) == 5


def test_settle_delays_see_a_bit_landing_on_half_supply():
    time = np.arange(0, 20 * NS, 100 * PS)
    modify = np.where((time >= 5 * NS) & (time < 10 * NS), VDD, 0.0)
    wave = {"modify": modify}
    for k in range(6):
        wave[f"code{k}"] = np.zeros(time.size)
    wave["code4"][103] = VDD / 2
    wave["code4"][104:] = VDD

    assert counter.settle_delays(time, wave, VDD) == pytest.approx([time[103] - time[99]], abs=1e-18)


def test_settle_delays_nothing_to_find():
    time = np.arange(0, 20 * NS, 100 * PS)
    wave = {name: np.zeros(time.size) for name in counter.PROBES}

    assert counter.settle_delays(time, wave, VDD) == []
