import numpy as np
import pytest

import dac
from rakkel.spice import SimulationError

NS = 1e-9
UA = 1e-6


# fine steps

def ramp(first=20 * UA, lsb=0.1 * UA):
    return first + lsb * np.arange(64)


def test_fine_figures_of_ideal_ramp():
    low, high, span = dac.fine_figures(ramp())

    assert low == pytest.approx(0, abs=1e-9)
    assert high == pytest.approx(0, abs=1e-9)
    assert span == pytest.approx(100 * 6.3 / 20, rel=1e-9)


def odd_step(code, size):
    steps = np.full(63, 0.1 * UA)
    steps[code] = size * 0.1 * UA
    return 20 * UA + np.concatenate([[0.0], np.cumsum(steps)])


@pytest.mark.parametrize("code", [0, 17, 62])
def test_fine_figures_one_double_step(code):
    # one step of 2 LSB stretches the average step to 64/63 LSB
    low, high, span = dac.fine_figures(odd_step(code, 2.0))

    assert high == pytest.approx(126 / 64 - 1, abs=1e-9)
    assert low == pytest.approx(63 / 64 - 1, abs=1e-9)
    assert span == pytest.approx(100 * 6.4 / 20, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, -0.5), (-0.5, 0.2), (0.5, -0.2), (-0.2, 0.5)])
def test_fine_figures_worst_step_in_either_order(first, second):
    # a code moved by d gives steps of +d and -d around it
    currents = ramp()
    currents[20] += first * 0.1 * UA
    currents[40] += second * 0.1 * UA
    worst = max(abs(first), abs(second))

    assert dac.fine_figures(currents)[:2] == pytest.approx((-worst, worst), abs=1e-9)


@pytest.mark.parametrize("currents", [
    ramp()[::-1],
    np.full(64, 20 * UA),
    ramp()[:63],
    np.append(ramp(), 30 * UA),
    np.where(np.arange(64) == 30, np.nan, ramp()),
    np.where(np.arange(64) == 63, np.inf, ramp()),
    [],
])
def test_fine_figures_garbled_input_raises(currents):
    with pytest.raises(SimulationError):
        dac.fine_figures(currents)


# time constant

TAU = 25 * NS


def step_wave(tau=TAU, start=20 * UA, final=23.4 * UA, delay=0.0, stop=dac.STOP, points=32001):
    time = np.linspace(0, stop, points)
    moving = np.clip(time - dac.STEP_AT - delay, 0, None)
    return time, final + (start - final) * np.exp(-moving / tau)


@pytest.mark.parametrize("start, final", [(20 * UA, 23.4 * UA), (23.4 * UA, 20 * UA)])
def test_time_constant_of_exponential(start, final):
    time, current = step_wave(start=start, final=final)

    assert dac.time_constant(time, current, dac.STEP_AT) == pytest.approx(TAU, rel=2e-3)


def test_time_constant_counts_delay_from_the_step():
    time, current = step_wave(tau=10 * NS, delay=5 * NS)

    assert dac.time_constant(time, current, dac.STEP_AT) == pytest.approx(15 * NS, rel=2e-3)


def test_time_constant_ignores_glitch_before_the_step():
    time, current = step_wave()
    current[(time > 5 * NS) & (time < 6 * NS)] = 30 * UA

    assert dac.time_constant(time, current, dac.STEP_AT) == pytest.approx(TAU, rel=2e-3)


@pytest.mark.parametrize("wave", [
    (np.linspace(0, dac.STOP, 1001), 20 * UA + 100 * np.linspace(0, dac.STOP, 1001)),
    (np.linspace(0, dac.STOP, 1001), np.full(1001, 20 * UA)),
    (np.linspace(dac.STEP_AT, dac.STOP, 1001), step_wave(points=1001)[1]),
    (np.linspace(0, dac.STOP, 1001), np.where(np.arange(1001) == 500, np.nan, step_wave(points=1001)[1])),
    (np.linspace(0, dac.STOP, 1001), np.where(np.arange(1001) == 10, np.nan, step_wave(points=1001)[1])),
    (np.linspace(0, dac.STOP, 1001), step_wave(points=1000)[1]),
])
def test_time_constant_garbled_input_raises(wave):
    with pytest.raises(SimulationError):
        dac.time_constant(wave[0], wave[1], dac.STEP_AT)


# deck pieces

def levels(lines):
    found = {}
    for line in lines:
        words = line.split()
        found[words[1]] = float(words[-1])
    return found


def test_set_bits_weights():
    found = levels(dac.set_bits(1.2, 5, 37, up=1))

    assert [found[f"vcode{k}"] for k in range(6)] == [1.2, 0, 1.2, 0, 0, 1.2]
    assert [found[f"vband{k}"] for k in range(3)] == [1.2, 0, 1.2]
    assert found["vup_static"] == 1.2 and found["vdn"] == 0


def test_need_missing_value_raises():
    assert dac.need({"a": 2.0}, "a") == 2.0
    with pytest.raises(SimulationError):
        dac.need({"a": 2.0}, "b")



# operating points in parallel decks

def printed(lines):
    return [line.split()[1] for line in lines if line.startswith("print ")]


def test_dc_groups_each_set_every_bit_before_their_op():
    for group in dac.dc_groups(1.2):
        first_op = group.index("op")
        assert len(levels(group[:first_op])) == 11


def test_dc_groups_split_into_decks_print_every_point_once():
    groups = dac.dc_groups(1.2)
    names = [name for group in groups for name in printed(group)]
    wanted = ([f"im_b{b}_c0" for b in range(8)] + [f"im_b{b}_c{c}" for b in (0, 7) for c in range(1, 64)]
              + ["im_b0_c0_up", "im_b0_c0_dn", "im_b7_c63_up", "im_b7_c63_dn", "im_b0_c32_high", "power_b7_c63"])
    assert len(names) == len(set(names)) and set(wanted) <= set(names)
    decks = [dac.control_dc(groups[k::4]) for k in range(4)]
    split = [name for deck in decks for name in printed(deck.splitlines())]
    assert sorted(split) == sorted(names)
    assert all(deck.startswith(".control") and deck.rstrip().endswith(".end") for deck in decks)


def test_dc_groups_restore_the_supply_after_its_step():
    for group in dac.dc_groups(1.2):
        alters = [line for line in group if line.startswith("alter vdd")]
        if alters:
            assert alters[-1] == "alter vdd dc = 1.2"
