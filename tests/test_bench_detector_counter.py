import os
from unittest import mock

import numpy as np
import pytest

# the bench sets its own default corner when imported
with mock.patch.dict(os.environ):
    import detector_counter

VDD = 1.2
TIME = np.linspace(0, 100e-9, 1001)


def code_waves(changes):
    """code{k} waves holding each code from its time on."""
    wave = {}
    for k in range(6):
        level = np.zeros(TIME.size)
        for at, code in changes:
            level[TIME >= at] = VDD if (code >> k) & 1 else 0.0
        wave[f"code{k}"] = level
    return wave


@pytest.mark.parametrize("code", [0, 1, 32, 33, 40, 5, 63])
def test_code_at_reads_binary_weights(code):
    wave = code_waves([(0.0, code)])

    assert detector_counter.code_at(TIME, wave, VDD, 50e-9) == code


def test_code_at_follows_changes():
    wave = code_waves([(0.0, 32), (20e-9, 31), (40e-9, 33)])

    assert [detector_counter.code_at(TIME, wave, VDD, t) for t in (10e-9, 30e-9, 60e-9)] == [32, 31, 33]


def test_code_at_threshold_is_half_supply():
    wave = code_waves([(0.0, 0)])
    wave["code3"][:] = 0.55 * VDD
    wave["code4"][:] = 0.45 * VDD

    assert detector_counter.code_at(TIME, wave, VDD, 50e-9) == 8


def test_code_at_missing_bit_raises():
    wave = code_waves([(0.0, 32)])
    del wave["code5"]

    with pytest.raises(KeyError):
        detector_counter.code_at(TIME, wave, VDD, 50e-9)

