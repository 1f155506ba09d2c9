import math
import subprocess

import numpy as np
import pytest

import ringdac
from rakkel.spice import SimulationError, parse_results


def curves_of(frequency, bands=range(8)):
    return {band: {code: frequency(band, code) for code in ringdac.CODES} for band in bands}


def geometric(band, code):
    return 400 * 1.14 ** band * (1 + 0.2 * code / 63)


def linear(band, code):
    return 400 + 60 * band + 2 * code


# band overlap

def test_overlap_of_geometric_bands():
    # f(b, 63) / f(b + 1, 0) is 1.2 / 1.14 in every band
    assert ringdac.overlap_pct(curves_of(geometric)) == pytest.approx(100 * (1.2 / 1.14 - 1), rel=1e-12)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0), (-2.0, 4.0), (4.0, -2.0)])
def test_overlap_smallest_in_either_band(first, second):
    curves = curves_of(geometric)
    curves[1][63] = curves[2][0] * (1 + first / 100)
    curves[5][63] = curves[6][0] * (1 + second / 100)

    assert ringdac.overlap_pct(curves) == pytest.approx(min(first, second), rel=1e-12)


def test_overlap_uses_top_of_lower_band_against_bottom_of_upper():
    # a gap shows as a negative overlap
    curves = curves_of(lambda band, code: 100 * (band + 1) + code / 63 * 50)

    assert ringdac.overlap_pct(curves) == pytest.approx(100 * (150 / 200 - 1), rel=1e-12)


@pytest.mark.parametrize("curves", [
    curves_of(geometric, bands=[3]),
    curves_of(geometric, bands=[0, 2]),
    {**curves_of(geometric), 4: {0: 500.0, 32: 520.0}},
    {**curves_of(geometric), 4: {0: 500.0, 32: 520.0, 63: math.nan}},
    {**curves_of(geometric), 2: {0: -500.0, 32: 520.0, 63: 540.0}},
    {},
])
def test_overlap_garbled_curves_raise(curves):
    with pytest.raises((SimulationError, KeyError)):
        ringdac.overlap_pct(curves)


# operating point

def test_pick_point_on_linear_band():
    # code-32 points are 464 + 60 b, so 600 MHz falls in band 2 at code 40
    band, code, slope = ringdac.pick_point(curves_of(linear), 600)

    assert (band, code) == (2, 40)
    assert slope == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("target, band", [(583.0, 2), (613.0, 2), (615.0, 3), (700.0, 4)])
def test_pick_point_nearest_band_either_side(target, band):
    assert ringdac.pick_point(curves_of(linear), target)[0] == band


def test_pick_point_slope_of_curved_band():
    # chord slopes of a quadratic are its exact slope at each chord middle
    def quadratic(band, code):
        return 500 + 100 * band + 1.0 * code + 0.02 * code ** 2

    band, code, slope = ringdac.pick_point(curves_of(quadratic), 757)
    low, high = quadratic(2, 32), quadratic(2, 63)
    between = 32 + (757 - low) / ((high - low) / 31)

    assert (band, code) == (2, round(between))
    assert slope == pytest.approx(1.0 + 0.04 * between, rel=1e-9)


def test_pick_point_clamps_code_at_band_ends():
    curves = curves_of(linear, bands=[0])

    assert ringdac.pick_point(curves, 300)[:2] == (0, 0)
    assert ringdac.pick_point(curves, 900)[:2] == (0, 63)


@pytest.mark.parametrize("curves", [
    {0: {0: 500.0, 32: 500.0, 63: 560.0}},
    {0: {0: 560.0, 32: 530.0, 63: 500.0}},
    {0: {0: 500.0, 32: math.nan, 63: 560.0}, 1: {0: 560.0, 32: 590.0, 63: 620.0}},
    {0: {0: 500.0, 32: 530.0, 63: 560.0}, 1: {0: 560.0, 32: math.nan, 63: 620.0}},
    {0: {0: 500.0, 63: 560.0}},
])
def test_pick_point_garbled_curves_raise(curves):
    with pytest.raises(SimulationError):
        ringdac.pick_point(curves, 530)


# frequency guess

def test_guess_matches_measured_ends():
    ends = (380.0, 950.0)

    assert ringdac.guess_mhz(ends, 0, 0) == pytest.approx(380.0, rel=1e-12)
    assert ringdac.guess_mhz(ends, 7, 63) == pytest.approx(950.0, rel=1e-12)


def test_guess_scales_with_nominal_current():
    # frequency is taken to follow a power of the master current through both ends
    ends = (400.0, 400.0 * ringdac.nominal_ua(7, 63) / ringdac.nominal_ua(0, 0))

    for band, code in [(3, 0), (5, 32), (6, 63)]:
        assert ringdac.guess_mhz(ends, band, code) == pytest.approx(
            400.0 * ringdac.nominal_ua(band, code) / ringdac.nominal_ua(0, 0), rel=1e-12)


def test_nominal_current_of_band_and_code():
    assert ringdac.nominal_ua(0, 0) == pytest.approx(20.0)
    assert ringdac.nominal_ua(1, 63) == pytest.approx(20 * 1.14 * 1.2)


# deck pieces

def test_set_code_weights():
    lines = ringdac.set_code(1.2, 6, 5)
    levels = {line.split()[1]: float(line.split()[-1]) for line in lines}

    assert [levels[f"vband{k}"] for k in range(3)] == [0, 1.2, 1.2]
    assert [levels[f"vcode{k}"] for k in range(6)] == [1.2, 0, 1.2, 0, 0, 0]


def test_measure_counts_whole_cycles_and_runs_long_enough():
    lines = ringdac.measure("f_x", 1.2, 800, 4, 8, 0.2)
    text = "\n".join(lines)
    stop = float(lines[0].split()[2])

    assert "rise=4\n" in text and "rise=12\n" in text
    assert "let f_x = 8/(f_x_tb - f_x_ta)" in text
    assert stop >= ringdac.RELEASE + 12 / (0.8 * 800e6)


def test_measure_from_first_edge_covers_later_edges():
    lines = ringdac.measure("f_x", 1.2, 400, ringdac.FIRST_EDGE, 8, 0.15)
    text = "\n".join(lines)
    stop = float(lines[0].split()[2])
    step = float(lines[0].split()[1])

    assert ringdac.FIRST_EDGE == 20
    assert "rise=20\n" in text and "rise=28\n" in text
    assert stop >= ringdac.RELEASE + 28 / (0.85 * 400e6)
    assert step == pytest.approx(1 / (50 * 1.15 * 400e6), rel=1e-3)


@pytest.mark.parametrize("value", [math.nan, 0.0, -5e8, math.inf])
def test_need_rejects_what_is_not_a_frequency(value):
    with pytest.raises(SimulationError):
        ringdac.need({"f": value}, "f")


def test_need_missing_value_raises():
    assert ringdac.need({"f": 8e8}, "f") == 8e8
    with pytest.raises(SimulationError):
        ringdac.need({"f": 8e8}, "g")


# code of a target frequency within one band

def test_code_at_on_linear_band():
    # 400 + 2 code MHz reaches 509 MHz at code 54.5
    curve = {code: 400 + 2.0 * code for code in (0, 32, 48, 54, 63)}

    assert ringdac.code_at(curve, 509) == (pytest.approx(54.5, rel=1e-12), None)
    assert ringdac.code_at(curve, 400) == (0.0, None)


def test_code_at_uses_nearest_codes_of_a_curved_band():
    # extra codes near the top give the exact code where three codes only give the chord
    def quadratic(code):
        return 700 + 1.0 * code + 0.02 * code ** 2

    coarse = {code: quadratic(code) for code in (0, 32, 63)}
    fine = {code: quadratic(code) for code in (0, 32, 48, 54, 63)}

    assert ringdac.code_at(fine, quadratic(54))[0] == pytest.approx(54.0, rel=1e-12)
    assert ringdac.code_at(coarse, quadratic(54))[0] == pytest.approx(
        32 + (quadratic(54) - quadratic(32)) / (quadratic(63) - quadratic(32)) * 31, rel=1e-12)


@pytest.mark.parametrize("codes", [(0, 32, 63), (63, 32, 0), (32, 63, 0)])
def test_code_at_ignores_order_of_the_codes(codes):
    curve = {code: 400 + 2.0 * code for code in codes}

    assert ringdac.code_at(curve, 480)[0] == pytest.approx(40.0, rel=1e-12)


@pytest.mark.parametrize("target, result", [(390.0, (0.0, "below")), (540.0, (63.0, "above"))])
def test_code_at_clamps_either_side(target, result):
    curve = {code: 400 + 2.0 * code for code in (0, 32, 63)}

    assert ringdac.code_at(curve, target) == result


@pytest.mark.parametrize("curve", [
    {0: 400.0, 32: 464.0},
    {32: 464.0, 63: 526.0},
    {0: 400.0},
    {},
    {0: 400.0, 32: math.nan, 63: 526.0},
    {0: -400.0, 32: 464.0, 63: 526.0},
    {0: 400.0, 32: 400.0, 63: 526.0},
    {0: 526.0, 32: 464.0, 63: 400.0},
])
def test_code_at_garbled_band_raises(curve):
    with pytest.raises(SimulationError):
        ringdac.code_at(curve, 450)


# runs side by side

class Recorder:
    """Stands in for the Context: each 'print name' line of a deck returns one result."""

    def __init__(self, fail=None):
        self.decks = {}
        self.fail = fail

    def run(self, name, deck):
        self.decks[name] = deck
        if self.fail and self.fail in deck:
            raise SimulationError(f"{name}: measure failed")
        return {line.split()[1]: 1.0 for line in deck.splitlines() if line.startswith("print ")}


@pytest.mark.parametrize("workers", [1, 3])
@pytest.mark.parametrize("count", [1, 2, 3, 7, 24])
def test_side_by_side_runs_every_job_once(monkeypatch, count, workers):
    monkeypatch.setattr(ringdac, "WORKERS", workers)
    ctx = Recorder()
    jobs = [[f"print f{k}"] for k in range(count)]

    results = ringdac.run_side_by_side(ctx, "* base\n", "sweep", jobs)

    assert set(results) == {f"f{k}" for k in range(count)}
    assert sorted(ctx.decks) == [f"sweep_{k}" for k in range(min(workers, count))]
    printed = [line for deck in ctx.decks.values() for line in deck.splitlines() if line.startswith("print")]
    assert len(printed) == count
    sizes = [deck.count("print") for deck in ctx.decks.values()]
    assert max(sizes) - min(sizes) <= 1
    assert all(deck.startswith("* base\n.control") and deck.rstrip().endswith(".end")
               for deck in ctx.decks.values())


def test_side_by_side_keeps_each_job_whole():
    ctx = Recorder()
    jobs = [[f"alter vdd dc = {k}", f"print f{k}"] for k in range(5)]

    ringdac.run_side_by_side(ctx, "", "sweep", jobs)

    for deck in ctx.decks.values():
        lines = deck.splitlines()
        for k in range(5):
            if f"print f{k}" in lines:
                assert lines[lines.index(f"print f{k}") - 1] == f"alter vdd dc = {k}"


def test_side_by_side_failed_run_raises():
    with pytest.raises(SimulationError):
        ringdac.run_side_by_side(Recorder(fail="print f4"), "", "sweep", [[f"print f{k}"] for k in range(6)])


# stage gain

def gain_results(**gains):
    results = {}
    for label, (out, into) in gains.items():
        results[f"gain_{label}_out"] = out
        results[f"gain_{label}_in"] = into
    return results


def test_stage_gain_is_output_over_input():
    # a half-size input with the same output doubles the gain
    assert ringdac.stage_gain(gain_results(band7=(3.0, 1.0)), "band7") == pytest.approx(3.0, rel=1e-12)
    assert ringdac.stage_gain(gain_results(band7=(3.0, 0.5)), "band7") == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("band7, band0", [(1.8, 2.4), (2.4, 1.8)])
def test_stage_gains_take_the_lowest_point_in_either_order(band7, band0):
    gains, lowest = ringdac.stage_gains(gain_results(band7=(band7, 1.0), band0=(band0, 1.0)))

    assert gains == {"band7": pytest.approx(band7), "band0": pytest.approx(band0)}
    assert lowest == pytest.approx(min(band7, band0), rel=1e-12)


@pytest.mark.parametrize("results", [
    {},
    {"gain_band7_out": 3.0, "gain_band0_out": 3.0, "gain_band0_in": 1.0},
    {"gain_band7_in": 1.0, "gain_band0_out": 3.0, "gain_band0_in": 1.0},
    gain_results(band7=(3.0, 1.0)),
    gain_results(band7=(3.0, 0.0), band0=(3.0, 1.0)),
    gain_results(band7=(math.nan, 1.0), band0=(3.0, 1.0)),
    gain_results(band7=(3.0, 1.0), band0=(math.inf, 1.0)),
    gain_results(band7=(3.0, 1.0), band0=(3.0, -1.0)),
    gain_results(band7=(0.0, 1.0), band0=(3.0, 1.0)),
])
def test_stage_gains_missing_or_garbled_raise(results):
    with pytest.raises(SimulationError):
        ringdac.stage_gains(results)


IDEAL_RING = """* ideal stage: 1 mS into 3 kOhm loads from vbp, 6 kOhm across its inputs
vdd vdd 0 1.2
vtail vtail 0 0.5
.subckt ring vtail VDD VSS
vbp vbp VSS 0.7
vcas vcas VSS 0.6
.ends ring
xring vtail vdd 0 ring
.subckt ring_stage inp inn vtail vcas vbp rst outp outn VDD VSS
rinput inp inn 6k
gplus vbp outp inp inn 1m
gminus outn vbp inp inn 1m
rload_p outp vbp 3k
rload_n outn vbp 3k
rtail vtail vcas 1meg
rrst rst VSS 1meg
.ends ring_stage
"""


def run_ideal(tmp_path, circuit):
    bits = "".join(f"v{bit} {bit} 0 0\n" for bit in ringdac.BITS)
    deck = tmp_path / "gain.sp"
    deck.write_text(IDEAL_RING + bits + ".save v(vdd)\n" + circuit
                    + ringdac.control(ringdac.stage_gain_steps(1.2)))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return parse_results(run.stdout)


def test_stage_gain_deck_on_an_ideal_stage(tmp_path):
    # outputs see 3 kOhm loads in parallel with half the next stage's 6 kOhm, so 3 kOhm a side
    results = run_ideal(tmp_path, ringdac.stage_gain_circuit())
    gains, lowest = ringdac.stage_gains(results)

    assert gains == {"band7": pytest.approx(3.0, rel=1e-6), "band0": pytest.approx(3.0, rel=1e-6)}
    assert lowest == pytest.approx(3.0, rel=1e-6)
    assert results["gain_band7_cm"] == pytest.approx(0.7, rel=1e-6)


def test_stage_gain_deck_without_the_next_stage_reads_twice_the_gain(tmp_path):
    circuit = "\n".join(line for line in ringdac.stage_gain_circuit().splitlines()
                        if not line.startswith("xgain_load"))
    gains, _ = ringdac.stage_gains(run_ideal(tmp_path, circuit + "\n"))

    assert gains["band7"] == pytest.approx(6.0, rel=1e-6)


def test_reachable_targets_split_at_the_range_ends():
    # band 0 code 0 at 450 MHz and band 7 code 63 at 859 MHz
    curves = curves_of(lambda band, code: 450 * 1.07 ** band * (1 + 0.003 * code))
    low, high = curves[0][0], curves[7][63]
    assert low == pytest.approx(450) and high == pytest.approx(450 * 1.07 ** 7 * 1.189)
    inside, outside = ringdac.reachable_targets(curves, (400, 500, 600, 700, 800, 900))
    assert inside == [500, 600, 700, 800]
    assert outside == [400, 900]


def test_reachable_targets_keep_the_given_order():
    curves = curves_of(lambda band, code: 300 * 1.15 ** band * (1 + 0.004 * code))
    assert ringdac.reachable_targets(curves, (800, 400))[0] == [800, 400]


def test_no_reachable_target_fails():
    curves = curves_of(lambda band, code: 900 + band + code)
    with pytest.raises(SimulationError):
        ringdac.reachable_targets(curves, (400, 800))


# pushing over the operating points

@pytest.mark.parametrize("worst", ringdac.TARGETS_MHZ)
def test_pushing_of_all_points_is_the_worst(worst):
    pushing = {target: 0.1 + target / 1e4 for target in ringdac.TARGETS_MHZ}
    pushing[worst] = 0.29

    figures = ringdac.pushing_figures(pushing, ringdac.TARGETS_MHZ)

    assert figures == {"pushing_pct_per_pct": 0.29, "pushing_in_range_pct_per_pct": 0.29, "pushing_points": 5}


def test_pushing_with_a_point_out_of_range_has_no_full_figure():
    # 800 MHz is out of range, as at the slow and cold crossing
    pushing = {400: 0.114, 500: 0.05, 600: 0.08, 700: 0.09}

    figures = ringdac.pushing_figures(pushing, ringdac.TARGETS_MHZ)

    assert "pushing_pct_per_pct" not in figures
    assert figures == {"pushing_in_range_pct_per_pct": 0.114, "pushing_points": 4}


@pytest.mark.parametrize("pushing", [
    {},
    {400: 0.1, 900: 0.2},
    {400: 0.1, 500: math.nan},
    {400: 0.1, 500: -0.2},
])
def test_pushing_missing_or_garbled_raises(pushing):
    with pytest.raises(SimulationError):
        ringdac.pushing_figures(pushing, ringdac.TARGETS_MHZ)


def test_measure_writes_ck_before_the_vectors_go():
    lines = ringdac.measure("p1_nominal", 1.2, 800, ringdac.FIRST_EDGE, 10, 0.1, wave="ck_800mhz.data")

    assert lines[-2:] == ["wrdata ck_800mhz.data v(ck)", "destroy all"]
    assert not any(line.startswith("wrdata") for line in ringdac.measure("p1", 1.2, 800, 20, 10, 0.1))


# duty cycle and edges of ck

def trapezoid(period, duty, rise, fall, cycles, supply=1.2, step=1e-12, start=0.3e-9):
    """Clock with linear 0 to 100 % edges, rising through half supply at start + k period."""
    full_rise, full_fall = rise / 0.8, fall / 0.8
    corners_t, corners_v = [0.0], [0.0]
    for k in range(cycles):
        up = start + k * period
        down = up + duty * period
        corners_t += [up - full_rise / 2, up + full_rise / 2, down - full_fall / 2, down + full_fall / 2]
        corners_v += [0.0, supply, supply, 0.0]
    corners_t.append(start + cycles * period)
    corners_v.append(0.0)
    time = np.arange(0.0, corners_t[-1], step)
    return time, np.interp(time, corners_t, corners_v)


def shape_of(time, voltage, period=2.5e-9, first=2, cycles=10, start=0.3e-9, supply=1.2):
    window = (start + first * period, start + (first + cycles) * period)
    return ringdac.clock_shape(time, voltage, supply, window, cycles)


def test_clock_shape_of_a_known_clock():
    # 400 MHz at 40 % duty with a slower rise than fall, so a swapped edge shows
    time, voltage = trapezoid(2.5e-9, 0.4, 60e-12, 40e-12, 14)

    duty, rise, fall = shape_of(time, voltage)

    assert duty == pytest.approx(40.0, abs=0.01)
    assert rise == pytest.approx(60e-12, rel=1e-3)
    assert fall == pytest.approx(40e-12, rel=1e-3)


def test_clock_shape_of_the_inverted_clock():
    # the inverse has the high and low times and the two edges swapped
    time, voltage = trapezoid(2.5e-9, 0.4, 60e-12, 40e-12, 14)
    inverse = 1.2 - voltage
    inverse_start = 0.3e-9 + 0.4 * 2.5e-9

    duty, rise, fall = shape_of(time, inverse, start=inverse_start)

    assert duty == pytest.approx(60.0, abs=0.01)
    assert rise == pytest.approx(40e-12, rel=1e-3)
    assert fall == pytest.approx(60e-12, rel=1e-3)


def test_clock_shape_averages_over_the_window_only():
    # one long high time outside the window leaves the duty cycle alone
    time, voltage = trapezoid(1.25e-9, 0.55, 30e-12, 30e-12, 16, start=0.3e-9)
    voltage[(time > 0.3e-9 + 14.6 * 1.25e-9) & (time < 0.3e-9 + 14.9 * 1.25e-9)] = 1.2

    duty, _, _ = shape_of(time, voltage, period=1.25e-9, first=3, cycles=8)

    assert duty == pytest.approx(55.0, abs=0.01)


def test_clock_shape_follows_supply():
    # edges of 50 ps at 1.14 V still read 50 ps when the levels scale with the supply
    time, voltage = trapezoid(2.5e-9, 0.5, 50e-12, 50e-12, 14, supply=1.14)

    _, rise, fall = shape_of(time, voltage, supply=1.14)

    assert (rise, fall) == (pytest.approx(50e-12, rel=1e-3), pytest.approx(50e-12, rel=1e-3))
    with pytest.raises(SimulationError):
        shape_of(time, voltage, supply=1.3)


def test_clock_shape_window_with_wrong_cycle_count_raises():
    time, voltage = trapezoid(2.5e-9, 0.4, 60e-12, 40e-12, 14)

    with pytest.raises(SimulationError):
        ringdac.clock_shape(time, voltage, 1.2, (0.3e-9 + 2 * 2.5e-9, 0.3e-9 + 12 * 2.5e-9), 9)


def test_clock_shape_extra_edge_in_a_cycle_raises():
    # a glitch low in the middle of one high time
    time, voltage = trapezoid(2.5e-9, 0.4, 60e-12, 40e-12, 14)
    glitch = 0.3e-9 + 5.2 * 2.5e-9
    voltage[(time > glitch) & (time < glitch + 30e-12)] = 0.0

    with pytest.raises(SimulationError):
        shape_of(time, voltage)


def test_clock_shape_short_swing_raises():
    # a clock that never reaches 90 % has no rise time
    time, voltage = trapezoid(2.5e-9, 0.4, 60e-12, 40e-12, 14)

    with pytest.raises(SimulationError):
        shape_of(time, 0.85 * voltage)


@pytest.mark.parametrize("garble", ["nan", "empty", "flat", "window", "cycles", "short"])
def test_clock_shape_garbled_input_raises(garble):
    time, voltage = trapezoid(2.5e-9, 0.4, 60e-12, 40e-12, 14)
    window, cycles = (0.3e-9 + 2 * 2.5e-9, 0.3e-9 + 12 * 2.5e-9), 10
    if garble == "nan":
        voltage[5000] = math.nan
    elif garble == "empty":
        time, voltage = np.array([]), np.array([])
    elif garble == "flat":
        voltage = np.zeros_like(time)
    elif garble == "window":
        window = (window[1], window[0])
    elif garble == "cycles":
        cycles = 0
    elif garble == "short":
        time = time[:time.size // 2]
        voltage = voltage[:voltage.size // 2]

    with pytest.raises(SimulationError):
        ringdac.clock_shape(time, voltage, 1.2, window, cycles)


# stack margins

# an NMOS source and a PMOS source in two groups, a switch on and a switch off
STACK_ROWS = [
    ("stage", "xring.xstage1", "nmos", "source", "XMtail"),
    ("dac_tail", "xdac.xtail", "pmos", "source", "XM13"),
    ("dac_tail", "xdac.xtail", "nmos", "switch", "XM6 XM7"),
]
STACK_VALUES = {
    "stage_xmtail": {"vds": 0.30, "vdss": 0.20, "ids": 480e-6},
    "dac_tail_xm13": {"vds": 0.25, "vdss": 0.30, "ids": 176e-6},
    "dac_tail_xm6": {"vds": 0.11, "vgs": 0.71, "vth": 0.51, "ids": 18e-6},
    "dac_tail_xm7": {"vds": 0.71, "vgs": -0.49, "vth": 0.51, "ids": 1e-12},
}


def stack_results(values=STACK_VALUES):
    return {f"{device}_{quantity}": value for device, readings in values.items()
            for quantity, value in readings.items()}


def stack_of(values=STACK_VALUES, rows=STACK_ROWS):
    devices = ringdac.stack_devices(rows)
    return devices, ringdac.stack_readings(stack_results(values), devices)


def by_name(mapping):
    return {device.name: value for device, value in mapping.items()}


def test_stack_margin_is_drain_source_less_saturation_for_nmos_and_pmos():
    # the PMOS is 50 mV into triode, so its margin is negative
    _, readings = stack_of()

    assert by_name(ringdac.stack_margins(readings)) == {"XMtail": pytest.approx(0.10, abs=1e-12),
                                                        "XM13": pytest.approx(-0.05, abs=1e-12)}


def test_stack_switches_are_not_judged_and_an_off_switch_is_left_out():
    _, readings = stack_of()
    drops, off = ringdac.switch_drops(readings)

    assert by_name(drops) == {"XM6": pytest.approx(0.11, abs=1e-12)}
    assert [device.name for device in off] == ["XM7"]
    assert "XM6" not in by_name(ringdac.stack_margins(readings))


def test_stack_switch_off_by_its_gate_not_its_current():
    # a gate below threshold is off however much leakage the switch shows
    values = {**STACK_VALUES, "dac_tail_xm6": {"vds": 0.11, "vgs": 0.50, "vth": 0.51, "ids": 18e-6}}
    drops, off = ringdac.switch_drops(stack_of(values)[1])

    assert drops == {} and sorted(device.name for device in off) == ["XM6", "XM7"]


@pytest.mark.parametrize("tail, master", [(0.03, 0.08), (0.08, 0.03), (-0.01, 0.02), (0.02, -0.01)])
def test_stack_smallest_margin_and_its_device_in_either_order(tail, master):
    values = {**STACK_VALUES,
              "stage_xmtail": {"vds": 0.20 + tail, "vdss": 0.20, "ids": 480e-6},
              "dac_tail_xm13": {"vds": 0.30 + master, "vdss": 0.30, "ids": 176e-6}}
    margins = ringdac.stack_margins(stack_of(values)[1])

    device, margin = ringdac.smallest_margin(margins)

    assert device.name == ("XMtail" if tail < master else "XM13")
    assert margin == pytest.approx(min(tail, master), abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.04, 0.09), (0.09, 0.04)])
def test_stack_smallest_margin_of_each_group_in_either_order(first, second):
    rows = STACK_ROWS + [("dac_tail", "xdac.xtail", "nmos", "source", "XM2")]
    values = {**STACK_VALUES,
              "dac_tail_xm13": {"vds": 0.30 + first, "vdss": 0.30, "ids": 176e-6},
              "dac_tail_xm2": {"vds": 0.20 + second, "vdss": 0.20, "ids": 49e-6}}
    margins = ringdac.stack_margins(stack_of(values, rows)[1])

    smallest = ringdac.group_margins(margins, groups=("stage", "dac_tail"))

    assert {group: (device.name, margin) for group, (device, margin) in smallest.items()} == {
        "stage": ("XMtail", pytest.approx(0.10, abs=1e-12)),
        "dac_tail": ("XM13" if first < second else "XM2", pytest.approx(min(first, second), abs=1e-12))}


def test_stack_group_without_a_source_raises():
    margins = ringdac.stack_margins(stack_of()[1])

    with pytest.raises(SimulationError):
        ringdac.group_margins(margins)
    with pytest.raises(SimulationError):
        ringdac.stack_margins({})


@pytest.mark.parametrize("drop", ["stage_xmtail_vds", "stage_xmtail_vdss", "dac_tail_xm13_vdss",
                                  "dac_tail_xm13_ids", "dac_tail_xm7_vgs", "dac_tail_xm6_vth", "dac_tail_xm6_vds"])
def test_stack_missing_device_value_raises(drop):
    # a device of the table that the netlist lacks prints no value
    results = stack_results()
    del results[drop]

    with pytest.raises(SimulationError):
        ringdac.stack_readings(results, ringdac.stack_devices(STACK_ROWS))


@pytest.mark.parametrize("name, value", [("stage_xmtail_vds", math.nan), ("dac_tail_xm13_vdss", math.inf),
                                         ("stage_xmtail_vds", 0.0), ("dac_tail_xm13_vds", -0.2),
                                         ("dac_tail_xm13_ids", math.nan), ("dac_tail_xm7_vgs", math.nan),
                                         ("dac_tail_xm6_vth", -math.inf)])
def test_stack_garbled_device_value_raises(name, value):
    results = stack_results()
    results[name] = value

    with pytest.raises(SimulationError):
        ringdac.stack_readings(results, ringdac.stack_devices(STACK_ROWS))


@pytest.mark.parametrize("row", [
    ("stage", "xring.xstage1", "nmos", "source"),
    ("ring", "xring.xstage1", "nmos", "source", "XMtail"),
    ("stage", "xring.xstage1", "nfet", "source", "XMtail"),
    ("stage", "xring.xstage1", "nmos", "load", "XMtail"),
])
def test_stack_malformed_row_raises(row):
    with pytest.raises(SimulationError):
        ringdac.stack_devices([row])


def test_stack_device_twice_or_no_device_raises():
    with pytest.raises(SimulationError):
        ringdac.stack_devices(STACK_ROWS + [("stage", "xring.xstage1", "nmos", "source", "xmtail")])
    with pytest.raises(SimulationError):
        ringdac.stack_devices([("stage", "xring.xstage1", "nmos", "source", "")])


def test_stack_table_judges_every_group_and_leaves_switches_out():
    devices = ringdac.stack_devices()
    sources = [device for device in devices if device.role == "source"]
    switches = {(device.group, device.name) for device in devices if device.role == "switch"}

    assert {device.group for device in sources} == set(ringdac.STACK_GROUPS)
    assert len(sources) == 8 + 11 + 16 + 15
    assert {("dac_tail", "XM6"), ("fine", "XM29"), ("band", "XM11"), ("band", "XM24")} <= switches and len(switches) == 23


def test_stack_steps_read_each_device_from_its_model_with_the_step_on():
    devices = ringdac.stack_devices(STACK_ROWS)
    lines = ringdac.stack_steps(1.2, devices)

    assert lines.count("op") == 1
    assert lines.index("alter vup dc = 1.2") < lines.index("op")
    assert lines.index("alter vdn dc = 0") < lines.index("op")
    assert set(ringdac.set_code(1.2, 7, 63)) == {f"alter v{bit} dc = 1.2" for bit in ringdac.BITS}
    assert set(ringdac.set_code(1.2, 7, 63)) <= set(lines[:lines.index("op")])
    assert "let stage_xmtail_vds = @n.xring.xstage1.xmtail.nsg13_lv_nmos[vds]" in lines
    assert "let dac_tail_xm13_vdss = @n.xdac.xtail.xm13.nsg13_lv_pmos[vdss]" in lines
    assert "let dac_tail_xm7_vgs = @n.xdac.xtail.xm7.nsg13_lv_nmos[vgs]" in lines
    assert "print dac_tail_xm6_vth" in lines
    # every value the readings need is printed
    printed = {line.split()[1]: 1.0 for line in lines if line.startswith("print ")}
    assert set(printed) == set(stack_results())


# the DAC's share of pushing

def master_results(*points):
    results = {}
    for k, (nominal, low, high) in enumerate(points):
        results.update({f"p{k}_nominal_im": nominal, f"p{k}_low_im": low, f"p{k}_high_im": high})
    return results


@pytest.mark.parametrize("low, high", [(99.9e-6, 100.2e-6), (99.8e-6, 100.1e-6), (100.2e-6, 99.9e-6)])
def test_dac_pushing_of_a_known_current_change(low, high):
    # the larger change is 0.2 % for 2 % of supply, so 0.1 % per %
    pushing, worst = ringdac.dac_pushing(master_results((100e-6, low, high)), [800])

    assert pushing == {800: pytest.approx(0.1, rel=1e-9)}
    assert worst == 800


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_dac_pushing_worst_point_in_either_order(first, second):
    points = [(50e-6, 50e-6, 50e-6 * (1 + first / 100)), (150e-6, 150e-6 * (1 - second / 100), 150e-6)]

    pushing, worst = ringdac.dac_pushing(master_results(*points), [400, 800])

    assert pushing == {400: pytest.approx(first / 2, rel=1e-9), 800: pytest.approx(second / 2, rel=1e-9)}
    assert worst == (400 if first > second else 800)


@pytest.mark.parametrize("garble", ["p1_low_im", "p0_high_im", "p1_nominal_im", "nan", "zero", "negative"])
def test_dac_pushing_missing_or_garbled_current_raises(garble):
    results = master_results((50e-6, 49.9e-6, 50.1e-6), (150e-6, 149.9e-6, 150.1e-6))
    if garble == "nan":
        results["p1_high_im"] = math.nan
    elif garble == "zero":
        results["p0_nominal_im"] = 0.0
    elif garble == "negative":
        results["p0_low_im"] = -49.9e-6
    else:
        del results[garble]

    with pytest.raises(SimulationError):
        ringdac.dac_pushing(results, [400, 800])


def test_dac_pushing_without_operating_points_raises():
    with pytest.raises(SimulationError):
        ringdac.dac_pushing(master_results((50e-6, 49.9e-6, 50.1e-6)), [])


def test_supply_pushing_of_frequency_takes_the_larger_side():
    assert ringdac.supply_pushing(800.0, 796.0, 802.0) == pytest.approx(0.25, rel=1e-12)
    assert ringdac.supply_pushing(800.0, 798.0, 804.0) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(SimulationError):
        ringdac.supply_pushing(800.0, math.nan, 802.0)


def test_master_current_reads_the_copy_at_an_operating_point():
    # vread sources the copy's current, so its own current is negative
    assert ringdac.master_current("p2_high_im") == ["op", "let p2_high_im = -i(vread)", "print p2_high_im",
                                                    "destroy all"]


# band search as the controller runs it

@pytest.mark.parametrize("f_mhz, target, count", [(800.0, 800, 64), (812.4, 800, 64), (812.6, 800, 65),
                                                  (787.6, 800, 63), (400.0, 800, 32), (800.0, 400, 128)])
def test_search_count_of_known_frequencies(f_mhz, target, count):
    # 64 reference cycles of 20 ns at N = target / 50 MHz: 64 * f / target edges, rounded down
    assert ringdac.search_count(f_mhz, target) == count


@pytest.mark.parametrize("f_mhz, target", [(math.nan, 800), (-800.0, 800), (800.0, 0), (0.0, 400)])
def test_search_count_garbled_raises(f_mhz, target):
    with pytest.raises(SimulationError):
        ringdac.search_count(f_mhz, target)


def counts_of(*values):
    return dict(enumerate(values))


@pytest.mark.parametrize("counts, band", [
    # stops at band 5, whose 67 lies 3 above against band 4's 2 below
    (counts_of(40, 45, 50, 55, 62, 67, 72, 80), 4),
    # band 5's 65 lies nearer than band 4's 60
    (counts_of(40, 45, 50, 55, 60, 65, 72, 80), 5),
    # a tie keeps the lower band
    (counts_of(40, 45, 50, 55, 61, 67, 72, 80), 4),
    # exactly on the window
    (counts_of(40, 45, 50, 55, 60, 64, 72, 80), 5),
    # band 0 already above the target
    (counts_of(70, 80, 90, 100, 110, 120, 130, 140), 0),
    # band 7 still below the target
    (counts_of(20, 22, 25, 30, 35, 40, 45, 50), 7),
])
def test_band_search_keeps_nearer_of_the_last_two(counts, band):
    assert ringdac.band_search(counts) == band


def test_band_search_stops_before_bands_it_does_not_reach():
    # band 3 reaches the window, so bands 4 to 7 are never counted
    assert ringdac.band_search(counts_of(50, 55, 60, 66)) == 3


@pytest.mark.parametrize("counts", [counts_of(40, 45, 50), counts_of(40, 45, 50.0, 70), counts_of(40, -1, 70),
                                    counts_of(40, True, 70), {}])
def test_band_search_garbled_counts_raise(counts):
    with pytest.raises(SimulationError):
        ringdac.band_search(counts)


def test_search_misses_names_target_state_and_side():
    states = {"shorted": {400: {0: 409.0, 32: 470.0, 63: 540.0}, 800: {0: 700.0, 32: 778.0, 63: 850.0}},
              "settled": {400: {0: 392.8, 32: 450.0, 63: 520.0}, 800: {0: 660.0, 32: 730.0, 63: 789.2}}}

    assert ringdac.search_misses(states, (400, 800)) == [(400, "shorted", "below"), (800, "settled", "above")]


def test_search_misses_none_when_both_states_reach():
    curve = {0: 380.0, 32: 440.0, 63: 820.0}
    states = {"shorted": {400: curve, 800: curve}, "settled": {400: curve, 800: curve}}

    assert ringdac.search_misses(states, (400, 800)) == []


@pytest.mark.parametrize("curve", [{0: 380.0, 63: math.nan}, {0: 380.0, 32: 370.0, 63: 420.0}, {32: 400.0}])
def test_search_misses_garbled_curve_raises(curve):
    with pytest.raises(SimulationError):
        ringdac.search_misses({"settled": {400: curve}}, (400,))
