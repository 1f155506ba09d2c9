import math

import numpy as np
import pytest

import bias
from rakkel.spice import SimulationError

US = 1e-6
NS = 1e-9
VDD = 1.2
NOMINALS = [bias.NOMINAL[name] for name in bias.OUTPUTS]
STEP = 1 * NS
TIME = np.arange(0, 4 * US + STEP / 2, STEP)
# supply reaches 95 % at 0.95 us
SUPPLY = np.clip(TIME / US, 0, 1) * VDD


def start(nominal, begin, tau, time=TIME):
    return nominal * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))


def expected(begin, tau):
    # a first-order rise leaves the 2 % band at tau ln 50
    return begin + tau * math.log(50) - 0.95 * US


def test_settle_time_of_one_slow_current():
    currents = [start(NOMINALS[0], 0.9 * US, 100 * NS),
                start(NOMINALS[1], 0.9 * US, 30 * NS),
                start(NOMINALS[2], 0.9 * US, 30 * NS)]
    settle, finals = bias.settle_time(TIME, currents, SUPPLY, VDD, NOMINALS)

    assert settle == pytest.approx(expected(0.9 * US, 100 * NS), abs=STEP)
    assert finals == pytest.approx(NOMINALS, rel=1e-9)


@pytest.mark.parametrize("slow", [0, 2])
@pytest.mark.parametrize("late", [0, 2])
def test_settle_time_takes_the_slowest_in_any_position(slow, late):
    taus = [40 * NS] * 3
    taus[slow] = 150 * NS
    begins = [0.9 * US] * 3
    begins[late] = 1.3 * US
    currents = [start(nominal, begin, tau) for nominal, begin, tau in zip(NOMINALS, begins, taus)]
    worst = max(expected(begin, tau) for begin, tau in zip(begins, taus))

    assert bias.settle_time(TIME, currents, SUPPLY, VDD, NOMINALS)[0] == pytest.approx(worst, abs=STEP)


def test_settle_time_counts_from_supply_at_95_percent():
    # the same currents under a 1.5 us ramp settle 0.475 us sooner after 95 %
    currents = [start(nominal, 1.5 * US, 50 * NS) for nominal in NOMINALS]
    slow_supply = np.clip(TIME / (1.5 * US), 0, 1) * VDD

    fast = bias.settle_time(TIME, currents, SUPPLY, VDD, NOMINALS)[0]
    slow = bias.settle_time(TIME, currents, slow_supply, VDD, NOMINALS)[0]
    assert fast - slow == pytest.approx(0.475 * US, abs=STEP)


def test_settle_time_zero_when_settled_before_supply():
    currents = [start(nominal, 0.1 * US, 10 * NS) for nominal in NOMINALS]

    assert bias.settle_time(TIME, currents, SUPPLY, VDD, NOMINALS)[0] == 0.0


def test_settle_time_tolerance_is_relative():
    currents = [start(nominal, 0.9 * US, 60 * NS) for nominal in NOMINALS]

    settle = bias.settle_time(TIME, currents, SUPPLY, VDD, NOMINALS, tolerance=0.1)[0]
    assert settle == pytest.approx(0.9 * US + 60 * NS * math.log(10) - 0.95 * US, abs=STEP)


def good():
    return [start(nominal, 0.9 * US, 40 * NS) for nominal in NOMINALS]


def inputs(name):
    time, supply, currents, nominals = TIME, SUPPLY, good(), NOMINALS
    if name == "supply low":
        supply = SUPPLY * 0.9
    elif name == "no start":
        currents[1] = 0.1 * currents[1]
    elif name == "wrong sign":
        currents[2] = -currents[2]
    elif name == "still moving":
        currents[0] = start(NOMINALS[0], TIME[-1] - 300 * NS, 50 * NS)
    elif name == "late glitch":
        currents[0] = np.where(TIME > TIME[-1] - 120 * NS, 1.5 * currents[0], currents[0])
    elif name == "nan current":
        currents[1] = np.where(np.arange(TIME.size) == 2000, np.nan, currents[1])
    elif name == "nan supply":
        supply = np.where(np.arange(TIME.size) == 10, np.nan, SUPPLY)
    elif name == "short current":
        currents[0] = currents[0][:-1]
    elif name == "current missing":
        currents = currents[:2]
    elif name == "nominal missing":
        nominals = NOMINALS[:2]
    return time, currents, supply, VDD, nominals


@pytest.mark.parametrize("name", ["supply low", "no start", "wrong sign", "still moving",
                                  "late glitch", "nan current", "nan supply", "short current",
                                  "current missing", "nominal missing"])
def test_settle_time_garbled_input_raises(name):
    with pytest.raises(SimulationError):
        bias.settle_time(*inputs(name))


def test_good_input_passes():
    bias.settle_time(*inputs("good"))


# mirror triode margin

def op_results(points):
    results = {}
    for device, (vsd, vdss) in points.items():
        results[f"{device}_vsd"] = vsd
        results[f"{device}_vdss"] = vdss
    return results


MIRROR_POINTS = {"xm3": (0.20, 0.15), "xm5": (0.21, 0.15), "xm12": (0.30, 0.16),
                 "xm14": (0.25, 0.16), "xm16": (0.35, 0.16)}


def test_margin_is_source_drain_voltage_less_saturation_voltage():
    margins = bias.triode_margins(op_results(MIRROR_POINTS))

    assert margins == {"xm3": pytest.approx(0.05), "xm5": pytest.approx(0.06), "xm12": pytest.approx(0.14),
                       "xm14": pytest.approx(0.09), "xm16": pytest.approx(0.19)}


def test_margin_below_saturation_is_negative():
    margins = bias.triode_margins(op_results({"xm5": (0.1526, 0.1653)}), devices=["xm5"])

    assert margins["xm5"] == pytest.approx(-0.0127, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03), (-0.01, 0.02), (0.02, -0.01)])
def test_smallest_margin_names_its_device_in_either_order(first, second):
    points = dict(MIRROR_POINTS)
    points["xm5"] = (0.15 + first, 0.15)
    points["xm14"] = (0.16 + second, 0.16)

    device, margin = bias.smallest_margin(bias.triode_margins(op_results(points)))

    assert device == ("xm5" if first < second else "xm14")
    assert margin == pytest.approx(min(first, second), abs=1e-12)


@pytest.mark.parametrize("drop", ["xm3_vsd", "xm16_vdss"])
def test_missing_mirror_value_raises(drop):
    results = op_results(MIRROR_POINTS)
    del results[drop]

    with pytest.raises(SimulationError):
        bias.triode_margins(results)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -0.2])
@pytest.mark.parametrize("name", ["xm12_vsd", "xm12_vdss"])
def test_garbled_mirror_value_raises(name, value):
    results = op_results(MIRROR_POINTS)
    results[name] = value

    with pytest.raises(SimulationError):
        bias.triode_margins(results)


def test_no_mirrors_raise():
    with pytest.raises(SimulationError):
        bias.triode_margins({}, devices=[])
    with pytest.raises(SimulationError):
        bias.smallest_margin({})


def test_operating_point_deck_reads_each_mirror_from_the_model():
    class FakeContext:
        vdd = 1.2

        def includes(self, *blocks):
            return "".join(f"* {block}\n" for block in blocks)

    deck = bias.operating_point_deck(FakeContext())

    assert "vdd vdd 0 1.2\n" in deck and "\nop\n" in deck
    for device in ["xm3", "xm5", "xm12", "xm14", "xm16"]:
        assert f"let {device}_vsd = @n.xbias.xcore.{device}.nsg13_lv_pmos[vds]" in deck
        assert f"let {device}_vdss = @n.xbias.xcore.{device}.nsg13_lv_pmos[vdss]" in deck
        assert f"print {device}_vsd" in deck and f"print {device}_vdss" in deck


# release step of the reference filters' bypass

def release_record(before, after, release=2e-6, stop=3e-6):
    time = np.linspace(0, stop, 3001)
    return time, np.where(time < release, before, after), release


def test_release_step_is_after_less_before():
    time, vtail, release = release_record(0.5, 0.5001)
    assert bias.release_step(time, vtail, release) == pytest.approx(1e-4, rel=1e-6)


def test_release_step_keeps_its_sign():
    time, vtail, release = release_record(0.5001, 0.5)
    assert bias.release_step(time, vtail, release) == pytest.approx(-1e-4, rel=1e-6)


def test_release_step_ignores_what_comes_before_its_window():
    time, vtail, release = release_record(0.5, 0.5)
    vtail = np.where(time < 1e-6, 0.0, vtail)
    assert bias.release_step(time, vtail, release) == pytest.approx(0.0, abs=1e-12)


def test_release_step_needs_a_window_after_the_release():
    time, vtail, release = release_record(0.5, 0.5, release=2.95e-6)
    with pytest.raises(SimulationError):
        bias.release_step(time, vtail, release)


@pytest.mark.parametrize("bad", ["nan", "short"])
def test_release_step_garbled_input_raises(bad):
    time, vtail, release = release_record(0.5, 0.5)
    if bad == "nan":
        vtail = vtail.copy()
        vtail[10] = np.nan
    else:
        vtail = vtail[:-5]
    with pytest.raises(SimulationError):
        bias.release_step(time, vtail, release)


class FakeContext:
    vdd = 1.2

    def includes(self, *blocks):
        return "".join(f"* {block}\n" for block in blocks)


def test_start_up_deck_releases_the_bypass_after_the_hold():
    deck = bias.deck(FakeContext(), 1e-6, "wave.txt")
    release = 1e-6 + 259 * 20e-9
    assert f"{release:g} 1.2 {release + 50e-12:g} 0)" in deck
    assert "up dn ref_bypass ref_bypass vtail vdd 0 dac" in deck
