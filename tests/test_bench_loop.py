import numpy as np
import pytest

import loop
from rakkel import decks

NS = 1e-9
PS = 1e-12
VDD = 1.2
T_REF = loop.T_REF
NAMES = ["code5", "code4", "code3", "code2", "code1", "code0"]

# controller configuration bits

@pytest.mark.parametrize("value, width, expected", [
    (5, 3, [1, 0, 1]), (1, 3, [0, 0, 1]), (4, 3, [1, 0, 0]),
    (40, 6, [1, 0, 1, 0, 0, 0]), (0, 2, [0, 0]), (3, 2, [1, 1]), (np.int64(6), 3, [1, 1, 0]),
])
def test_bits_most_significant_first(value, width, expected):
    assert decks.bits(value, width) == expected


@pytest.mark.parametrize("value, width", [(8, 3), (64, 6), (-1, 3), (2.0, 3), (None, 3), ("5", 3)])
def test_bits_value_that_does_not_fit_raises(value, width):
    with pytest.raises(ValueError):
        decks.bits(value, width)


# code from bit waves

def bit_waves(codes, high=VDD):
    codes = np.asarray(codes)
    waves = {name: np.where((codes >> (5 - k)) & 1, high, 0.02) for k, name in enumerate(NAMES)}
    waves["_vdd"] = VDD
    return waves


def test_code_of_reads_most_significant_first():
    codes = [0, 1, 32, 40, 5, 63]

    assert list(loop.code_of(bit_waves(codes), NAMES)) == codes
    assert list(loop.code_of(bit_waves(codes), NAMES[::-1])) == [0, 32, 1, 5, 40, 63]


def test_code_of_threshold_is_half_supply():
    waves = bit_waves([0, 0])
    waves["code3"] = np.array([0.59, 0.61])

    assert list(loop.code_of(waves, NAMES)) == [0, 8]


def test_code_of_missing_input_raises():
    waves = bit_waves([3])
    del waves["_vdd"]
    with pytest.raises(KeyError):
        loop.code_of(waves, NAMES)

    waves = bit_waves([3])
    del waves["code1"]
    with pytest.raises(KeyError):
        loop.code_of(waves, NAMES)


# judges on synthetic locked runs

def trapezoid(rises, high_time, stop, ramp=40 * PS):
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise - ramp / 2, rise + ramp / 2, rise + high_time - ramp / 2, rise + high_time + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def sampled(waves, stop, step):
    time = np.unique(np.concatenate([np.arange(0, stop, step)] + [times for times, _ in waves.values()]))
    return time, {name: np.interp(time, times, levels) for name, (times, levels) in waves.items()}


def settling_data(cycles=40, lag=0.3 * NS, code=40):
    first = 10 * NS
    stop = first + cycles * T_REF + 5 * NS
    ref_rises = first + T_REF * np.arange(cycles + 1)
    waves = {"ref": trapezoid(ref_rises, T_REF / 2, stop),
             "fb": trapezoid(ref_rises + lag, T_REF / 2, stop)}
    hold = first + 4 * T_REF + 1 * NS
    waves["hold"] = (np.array([0, hold - 20 * PS, hold + 20 * PS, stop]), np.array([VDD, VDD, 0, 0]))
    time, data = sampled(waves, stop, 0.5 * NS)
    data.update(bit_waves(np.full(time.size, code)))
    data["ca_locked"] = np.where(time > first + 10 * T_REF, VDD, 0.0)
    data["vtail"] = np.full(time.size, 0.55)
    data["time"] = time
    return data


def test_judge_settling_of_locked_run():
    result = loop.judge_settling(settling_data(), VDD)

    assert result["locked"] is True
    assert result["phase_worst"] == pytest.approx(0.3 * NS, abs=1e-15)
    assert result["freq_error"] == pytest.approx(0, abs=1e-9)
    assert result["code"] == 40 and result["code_min"] == 40 and result["code_max"] == 40
    assert result["controller_locked"] is True
    assert result["vtail"] == pytest.approx(0.55)
    assert result["static_phase"] == pytest.approx(0.3 * NS, abs=1e-15)
    assert result["lock_time"] == pytest.approx(6 * T_REF - 1 * NS, abs=25 * PS)


def test_judge_settling_of_run_with_late_edge():
    data = settling_data(lag=2 * NS)

    assert loop.judge_settling(data, VDD)["locked"] is False


def transistor_data(cycles=12, lag=0.2 * NS, current=2e-3, pulses=(), step_at=None):
    first = 6 * NS
    stop = first + (cycles + 1) * T_REF + 0.5 * NS
    ref_rises = first + T_REF * np.arange(cycles + 1)
    ck_period = T_REF / loop.N_RATIO
    ck_rises = np.arange(1 * NS, stop - ck_period, ck_period)
    modify_rises = np.array([ref_rises[k] + lag + 1 * NS for k in pulses])
    waves = {"ref": trapezoid(ref_rises, T_REF / 2, stop),
             "fb": trapezoid(ref_rises + lag, T_REF / 2, stop),
             "ck": trapezoid(ck_rises, ck_period / 2, stop),
             "modify": trapezoid(modify_rises, 0.5 * NS, stop)}
    time, data = sampled(waves, stop, 25 * PS)
    codes = np.full(time.size, 40)
    if step_at is not None:
        codes[time > ref_rises[step_at] + 3 * NS] = 41
    data.update(bit_waves(codes))
    data["dir"] = np.full(time.size, VDD if lag > 0 else 0.0)
    data["supply"] = np.full(time.size, -current)
    data["time"] = time
    return data, first


def test_judge_transistor_of_locked_run():
    data, first = transistor_data(pulses=(4, 8), step_at=8)
    result = loop.judge_transistor(data, VDD, first)

    assert result["locked"] is True
    assert result["phase_worst"] == pytest.approx(0.2 * NS, abs=1e-15)
    assert result["jitter_pp"] == pytest.approx(0, abs=1e-15)
    assert result["power"] == pytest.approx(2e-3 * VDD, rel=1e-3)
    assert result["pulses"] == 2
    assert result["correction_ok"] is True
    assert result["code_steps"] == 1


def test_judge_transistor_wrong_direction():
    data, first = transistor_data(pulses=(4,))
    data["dir"] = VDD - data["dir"]

    assert loop.judge_transistor(data, VDD, first)["correction_ok"] is False
