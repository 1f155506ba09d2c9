import math

import numpy as np
import pytest

from rakkel import fit, model
from rakkel.model import Parameters
from rakkel.spice import SimulationError


# first fall through a level

def first_order(corner):
    return lambda f: 1 / np.sqrt(1 + (np.asarray(f) / corner) ** 2)


@pytest.mark.parametrize("corner", [2.2e6, 37e3])
def test_first_fall_of_a_first_order_roll_off(corner):
    assert model._first_fall(first_order(corner), 1 / math.sqrt(2), 1e3, 1e9) == pytest.approx(corner, rel=1e-9)


def test_first_fall_takes_the_lower_of_two_notches():
    def notches(f):
        f = np.asarray(f, dtype=float)
        return 1 - 0.9 * np.exp(-np.log(f / 1e5) ** 2) - 0.9 * np.exp(-np.log(f / 1e7) ** 2)

    found = model._first_fall(notches, 0.5, 1e3, 1e9)
    assert 2e4 < found < 1e5
    assert notches(found) == pytest.approx(0.5, abs=1e-9)


def test_first_fall_refuses_a_gain_that_never_falls_or_starts_below():
    with pytest.raises(ValueError):
        model._first_fall(lambda f: np.ones_like(np.asarray(f, dtype=float)), 0.5, 1e3, 1e9)
    with pytest.raises(ValueError):
        model._first_fall(first_order(10.0), 0.5, 1e3, 1e9)


def test_code_for_inverts_the_band_table():
    params = Parameters.nominal()
    for code in (0.25, 9.0, 31.5, 54.75):
        assert params.code_for(3, params.table_frequency(3, code)) == pytest.approx(code, abs=1e-10)
    assert params.code_for(3, 1e6) == 0.0
    assert params.code_for(3, 10e9) == 63.0


# minimum on a log scale

@pytest.mark.parametrize("best", [1.3e-9, 14e-9, 150e-9])
def test_log_minimum_finds_a_minimum_anywhere_in_the_range(best):
    found = fit._log_minimum(lambda x: math.log(x / best) ** 2, 1e-9, 200e-9)
    assert found == pytest.approx(best, rel=1e-6)


def test_log_minimum_runs_to_the_bound_of_a_falling_function():
    found = fit._log_minimum(lambda x: -x, 1e-9, 200e-9)
    assert 0.999 * 200e-9 < found <= 200e-9


def test_log_minimum_refuses_a_nan_residual():
    with pytest.raises(SimulationError):
        fit._log_minimum(lambda x: float("nan"), 1e-9, 200e-9)
