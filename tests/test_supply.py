import math

import numpy as np
import pytest

from rakkel import supply

NS = 1e-9
F0 = 800e6


def unity(f):
    return np.ones_like(np.asarray(f, dtype=float))


def free_running(f):
    """Timing per unit of fractional frequency without a loop, 1/s."""
    return 1 / (2j * np.pi * np.asarray(f, dtype=float))


# the transfer

def test_step_response_jumps_to_peak_and_ends_at_static():
    transfer = supply.SupplyTransfer(170e6, ((-400e6, 5 * NS), (200e6, 150 * NS)))

    assert transfer.peak == pytest.approx(-30e6)
    assert transfer.step(np.array([-1 * NS, 0.0, 5 * NS, 10 * NS])) == pytest.approx(
        [0.0, -30e6, 170e6 - 400e6 / math.e + 200e6 * math.exp(-1 / 30), 170e6 - 400e6 * math.exp(-2)
         + 200e6 * math.exp(-1 / 15)])
    assert transfer.step(np.array([10e-6]))[0] == pytest.approx(170e6)


def test_transfer_runs_from_static_to_peak():
    transfer = supply.SupplyTransfer(170e6, ((-400e6, 5 * NS), (200e6, 150 * NS)))

    assert transfer(np.array([1e-3]))[0] == pytest.approx(170e6, rel=1e-6)
    assert transfer(np.array([1e13]))[0] == pytest.approx(-30e6, rel=1e-3)
    # one term at its corner: static + a j / (1 + j)
    single = supply.SupplyTransfer(100e6, ((50e6, 10 * NS),))
    corner = 1 / (2 * np.pi * 10 * NS)
    assert single(np.array([corner]))[0] == pytest.approx(100e6 + 50e6 * 1j / (1 + 1j))


def test_window_mean_of_a_step_straddling_window():
    transfer = supply.SupplyTransfer(2.0, ((1.0, 1 * NS),))

    # half the window before the step, where the response is zero
    mean = transfer.window_mean(np.array([-1 * NS]), np.array([1 * NS]))
    assert mean[0] == pytest.approx(0.5 * (2.0 + (1 - math.exp(-1))), rel=1e-12)


@pytest.mark.parametrize("static, terms", [(math.nan, ()), (1.0, ((1.0, 0.0),)), (1.0, ((math.inf, 1e-9),))])
def test_garbled_transfer_raises(static, terms):
    with pytest.raises(ValueError):
        supply.SupplyTransfer(static, terms)


# the fit

def windows(stop=700 * NS, period=1.25 * NS, first=-30 * NS):
    crossings = np.arange(first, stop, period / 2) + 0.13 * NS
    return crossings[:-2], crossings[2:]


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_a_known_transfer(sign):
    known = supply.SupplyTransfer(sign * 170e6, ((sign * -300e6, 4 * NS), (sign * -500e6, 50 * NS),
                                                 (sign * 350e6, 140 * NS)))
    starts, stops = windows()

    fitted, residual = supply.fit_step(starts, stops, known.window_mean(starts, stops), terms=3)
    assert fitted.static == pytest.approx(known.static, rel=1e-4)
    assert fitted.peak == pytest.approx(known.peak, rel=1e-3)
    assert [tau for _, tau in fitted.terms] == pytest.approx([4 * NS, 50 * NS, 140 * NS], rel=1e-3)
    f = np.logspace(4, 8, 9)
    assert np.abs(fitted(f)) == pytest.approx(np.abs(known(f)), rel=1e-3)
    assert residual < 1e-3 * abs(known.static)


def test_fit_of_one_term_with_edge_noise():
    known = supply.SupplyTransfer(170e6, ((-400e6, 10 * NS),))
    starts, stops = windows()
    noisy = known.window_mean(starts, stops) + np.random.default_rng(7).normal(0, 3e6, starts.size)

    fitted, residual = supply.fit_step(starts, stops, noisy, terms=1)
    assert fitted.static == pytest.approx(170e6, rel=0.01)
    assert fitted.terms[0][0] == pytest.approx(-400e6, rel=0.02)
    assert fitted.terms[0][1] == pytest.approx(10 * NS, rel=0.03)
    assert residual == pytest.approx(3e6, rel=0.1)


def test_fit_holds_a_static_gain_given():
    known = supply.SupplyTransfer(170e6, ((-400e6, 5 * NS), (250e6, 80 * NS)))
    starts, stops = windows()

    fitted, residual = supply.fit_step(starts, stops, known.window_mean(starts, stops), terms=2, static=170e6)
    assert fitted.static == 170e6
    assert fitted.terms[0] == pytest.approx((-400e6, 5 * NS), rel=1e-3)
    assert fitted.terms[1] == pytest.approx((250e6, 80 * NS), rel=1e-3)
    # a static gain held 10 % off leaves a residual
    _, off = supply.fit_step(starts, stops, known.window_mean(starts, stops), terms=2, static=187e6)
    assert off > 1e3 * max(residual, 1.0)


def test_fit_holds_a_peak_given():
    known = supply.SupplyTransfer(170e6, ((-400e6, 5 * NS), (250e6, 80 * NS)))
    starts, stops = windows()
    change = known.window_mean(starts, stops)

    fitted, _ = supply.fit_step(starts, stops, change, terms=2, static=170e6, peak=20e6)
    assert fitted.peak == pytest.approx(20e6, rel=1e-9)
    assert fitted.terms[0] == pytest.approx((-400e6, 5 * NS), rel=1e-3)
    # a peak of the opposite sign is held too, at the cost of the residual
    flipped, residual = supply.fit_step(starts, stops, change, terms=2, static=170e6, peak=-20e6)
    assert flipped.peak == pytest.approx(-20e6, rel=1e-9)
    assert residual > 1e5


def test_fit_without_terms_is_the_mean_after_the_step():
    starts, stops = windows(first=1 * NS)
    fitted, _ = supply.fit_step(starts, stops, np.full(starts.size, 5e6), terms=0)

    assert fitted.static == pytest.approx(5e6)
    assert fitted.terms == ()


@pytest.mark.parametrize("kind", ["nan", "short", "backwards", "few", "terms", "static", "peak", "peak alone"])
def test_fit_garbled_input_raises(kind):
    starts, stops = windows()
    change = supply.SupplyTransfer(1e8, ((1e8, 5 * NS),)).window_mean(starts, stops)
    terms, static, peak = 1, None, None
    if kind == "nan":
        change[100] = np.nan
    elif kind == "short":
        change = change[:-1]
    elif kind == "backwards":
        starts, stops = stops, starts
    elif kind == "few":
        keep = stops < 2 * NS
        starts, stops, change = starts[keep], stops[keep], change[keep]
    elif kind == "terms":
        terms = -1
    elif kind == "static":
        static = math.nan
    elif kind == "peak":
        peak = math.inf
    elif kind == "peak alone":
        terms, peak = 0, 2e8
    with pytest.raises(ValueError):
        supply.fit_step(starts, stops, change, terms=terms, static=static, peak=peak)


# the record's own transfer

def test_record_transfer_of_a_known_step():
    known = supply.SupplyTransfer(170e6, ((-400e6, 5 * NS), (250e6, 80 * NS)))
    starts, stops = windows(stop=1500 * NS)
    f = np.logspace(4, np.log10(25e6), 7)

    transfer = supply.record_transfer(starts, stops, known.window_mean(starts, stops), 170e6)
    assert np.all(np.abs(transfer(f) - known(f)) < 5e-3 * np.abs(known(f)))


def test_record_transfer_with_a_wrong_static_gain_misses():
    known = supply.SupplyTransfer(170e6, ((250e6, 80 * NS),))
    starts, stops = windows(stop=1500 * NS)

    transfer = supply.record_transfer(starts, stops, known.window_mean(starts, stops), 150e6)
    assert abs(transfer(np.array([1e5]))[0] - known(np.array([1e5]))[0]) > 10e6


@pytest.mark.parametrize("kind", ["nan", "short", "before"])
def test_record_transfer_garbled_raises(kind):
    starts, stops = windows()
    change = supply.SupplyTransfer(1e8).window_mean(starts, stops)
    if kind == "nan":
        change[300] = np.nan
    elif kind == "short":
        change = change[1:]
    elif kind == "before":
        keep = stops < 0
        starts, stops, change = starts[keep], stops[keep], change[keep]
    with pytest.raises(ValueError):
        supply.record_transfer(starts, stops, change, 1e8)


# the supply figure

def test_static_figure_of_white_supply_noise():
    transfer = supply.SupplyTransfer(150e6)

    result = supply.jitter_per_mv(transfer, F0, free_running, 10e3, 25e6)
    # timing of white fractional frequency noise, without the loop: S_y / (4 pi^2) (1/a - 1/b)
    s_y = (150e6 / F0) ** 2 * 1e-6 / (25e6 - 10e3)
    assert result == pytest.approx(math.sqrt(s_y / (4 * np.pi ** 2) * (1 / 10e3 - 1 / 25e6)), rel=2e-3)


def test_figure_through_a_low_pass_transfer():
    # a term of minus the static gain leaves K / (1 + s tau)
    tau = 20 * NS
    transfer = supply.SupplyTransfer(150e6, ((-150e6, tau),))

    result = supply.jitter_per_mv(transfer, F0, free_running, 10e3, 25e6, points=4000)

    def primitive(f):
        omega = 2 * np.pi * f
        return -1 / omega - tau * math.atan(omega * tau)
    # integral over f of K^2 / (omega^2 (1 + omega^2 tau^2)), with d omega = 2 pi df
    psd = 1e-6 / (25e6 - 10e3) * (150e6 / F0) ** 2
    expected = math.sqrt(psd * (primitive(25e6) - primitive(10e3)) / (2 * np.pi))
    assert result == pytest.approx(expected, rel=2e-3)


def test_fast_term_raises_the_figure():
    static = supply.jitter_per_mv(supply.SupplyTransfer(150e6), F0, unity, 10e3, 25e6)
    kicked = supply.jitter_per_mv(supply.SupplyTransfer(150e6, ((4000e6, 2 * NS),)), F0, unity, 10e3, 25e6)

    assert kicked > 1.5 * static


def test_constant_ring_transfer_is_taken_as_flat():
    transfer = supply.SupplyTransfer(150e6)

    flat = supply.jitter_per_mv(transfer, F0, lambda f: 2e-9, 10e3, 25e6)
    assert flat == pytest.approx(2e-9 * supply.jitter_per_mv(transfer, F0, unity, 10e3, 25e6), rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (None, F0, unity, 10e3, 25e6),
    (supply.SupplyTransfer(1e8), 0.0, unity, 10e3, 25e6),
    (supply.SupplyTransfer(1e8), F0, 3.0, 10e3, 25e6),
    (supply.SupplyTransfer(1e8), F0, unity, 25e6, 10e3),
    (supply.SupplyTransfer(1e8), F0, lambda f: np.full_like(f, np.nan), 10e3, 25e6),
])
def test_figure_garbled_input_raises(arguments):
    with pytest.raises(ValueError):
        supply.jitter_per_mv(*arguments)
