import pytest

import model as bench
from rakkel import model
from rakkel.model import LimitCycle, Parameters
from rakkel.spice import SimulationError

PS = 1e-12


@pytest.fixture(scope="module")
def nominal():
    params = Parameters.nominal()
    return params, params.search_band(800e6)


def lsb_period(params, band, code, f_out=800e6):
    """Change of the output period for one code at a code, in seconds."""
    step = params.table_frequency(band, code + 1) / params.table_frequency(band, code) - 1
    return step / f_out


# placing the target at a given code

def test_target_at_a_whole_code_holds_that_code(nominal):
    params, band = nominal
    for code in model.WINDOW:
        (record,) = model.limit_cycle_sweep(params, 16, band, (0.0,), (0,), codes=(code,))
        assert (record.low, record.high) == (code, code)
        assert record.jitter < 0.5 * PS


def test_window_ends_cycle_over_their_own_two_codes(nominal):
    params, band = nominal
    records = model.limit_cycle_sweep(params, 16, band, (0.5,), (1,), codes=model.WINDOW)
    low_end, high_end = records
    assert (low_end.code, low_end.low, low_end.high) == (9, 9, 10)
    assert (high_end.code, high_end.low, high_end.high) == (54, 54, 55)

    # one code of the linear nominal table is 3.86 ps at code 9 and 3.39 ps at code 54
    for record in records:
        lsb = lsb_period(params, band, record.code)
        assert lsb < record.jitter < 2 * lsb
    assert low_end.jitter > high_end.jitter


def test_limit_cycle_default_code_is_the_lock_code(nominal):
    params, band = nominal
    lock = model.lock_code(params, 16, band)
    assert model.limit_cycle(params, 16, band, 0.5, 1) == model.limit_cycle(params, 16, band, 0.5, 1, code=lock)


def test_sweep_defaults_to_the_lock_code_and_both_window_ends(nominal):
    params, band = nominal
    records = model.limit_cycle_sweep(params, 16, band, (0.5,), (1,))
    assert sorted(r.code for r in records) == sorted({model.lock_code(params, 16, band), 9, 54})


@pytest.mark.parametrize("code, fraction, start", [(0, 0.5, 0), (62, 0.5, 0), (9.5, 0.0, 0), (9, 1.0, 0),
                                                   (9, -0.1, 0), (9, 0.5, 3)])
def test_limit_cycle_refuses_a_code_fraction_or_start_out_of_range(nominal, code, fraction, start):
    params, band = nominal
    with pytest.raises(ValueError):
        model.limit_cycle(params, 16, band, fraction, start, code=code)


def test_sweep_refuses_an_empty_sweep(nominal):
    params, band = nominal
    with pytest.raises(ValueError):
        model.limit_cycle_sweep(params, 16, band, (), (0,))


# the bench's summary

def record(n, code, jitter, low=None, high=None):
    low = code if low is None else low
    return LimitCycle(n=n, band=6, code=code, fraction=0.5, start=1, jitter=jitter, low=low,
                      high=code + 1 if high is None else high)


def sweep_records():
    return [record(16, 52, 5.7 * PS), record(16, 9, 8.1 * PS), record(16, 54, 5.5 * PS, high=56),
            record(8, 46, 9.8 * PS), record(8, 9, 10.3 * PS), record(8, 54, 7.9 * PS)]


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_picks_each_groups_worst_in_either_order(reverse):
    records = sweep_records()
    summary = bench.limit_cycle_summary(records[::-1] if reverse else records, {16: 52, 8: 46})
    assert summary["all"][0].jitter == 10.3 * PS and summary["all"][0].n == 8
    assert summary["jitter_n"][0].jitter == 8.1 * PS
    assert summary["lock"][0].jitter == 9.8 * PS
    assert summary["code9"][0].jitter == 10.3 * PS
    assert summary["code54"][0].jitter == 7.9 * PS
    assert summary["code54"][1] == 2
    assert summary["lock"][1] == 1


def test_summary_refuses_a_missing_window_end_or_a_garbled_jitter():
    records = [r for r in sweep_records() if r.code != 54]
    with pytest.raises(SimulationError):
        bench.limit_cycle_summary(records, {16: 52, 8: 46})
    records = sweep_records()
    records[1].jitter = float("nan")
    with pytest.raises(SimulationError):
        bench.limit_cycle_summary(records, {16: 52, 8: 46})


def test_bench_sweep_prints_every_code_and_the_window_ends(nominal, monkeypatch, capsys):
    params, band = nominal
    monkeypatch.setattr(bench, "FRACTIONS", (0.5,))
    monkeypatch.setattr(bench, "STARTS", (1,))
    records, locks = bench.limit_cycle_figures(params, {16: (band, 55)})
    bench.print_limit_cycle_summary(bench.limit_cycle_summary(records, locks))
    printed = capsys.readouterr().out
    assert f"limit cycle N 16 band {band}: code 9 " in printed
    assert f"code {locks[16]} (lock)" in printed
    assert "limit cycle at code 9: worst" in printed
    assert "limit cycle at code 54: worst" in printed
