import math
import os

import numpy as np
import pytest

from rakkel import spice
from rakkel.spice import (SimulationError, emit, machine_cores, parallel_runs, parse_results, positive_result,
                          read_wrdata)

# ngspice batch log tail
LOG = """
No. of Data Rows : 10098

  Measurements for Transient Analysis


Error: measure  tbad  when(WHEN) : out of interval
 .meas tran tbad when v(b)=5 rise=1 failed!

trise               =   2.26842e-09

tfall               =  2.809814e-09
x = 1.500000e-09
dead_zone_ps = 41.5
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Total analysis time (seconds) = 0.152753
"""


# parse_results

def test_parse_results_reads_measures_print_and_echo():
    results = parse_results(LOG)

    assert results["trise"] == 2.26842e-09
    assert results["tfall"] == 2.809814e-09
    assert results["x"] == 1.5e-09
    assert results["dead_zone_ps"] == 41.5
    assert "tbad" not in results
    assert "total" not in results and "doing" not in results


@pytest.mark.parametrize("line, name, value", [
    ("a = -1.5e-9", "a", -1.5e-9),
    ("a = +.5", "a", 0.5),
    ("a = 3", "a", 3.0),
    ("a = 2.E3", "a", 2000.0),
    ("   a=7e+02", "a", 700.0),
    ("Ring.F_MHz = 512.25", "ring.f_mhz", 512.25),
    ("tdelay = 1.234e-10 targ= 2.0e-09 trig= 1.9e-09", "tdelay", 1.234e-10),
])
def test_parse_results_number_forms(line, name, value):
    assert parse_results(line) == {name: value}


@pytest.mark.parametrize("line", [
    "v(out) = 1.2",
    "Warning: x = 1",
    "x = failed",
    "x = nan",
    "x = 12abc",
    "",
])
def test_parse_results_skips_other_lines(line):
    assert parse_results(line) == {}


def test_parse_results_later_value_wins():
    assert parse_results("f = 1\ng = 2\nf = 3\n") == {"f": 3.0, "g": 2.0}


# read_wrdata

def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{x: .8e}" for x in row) + " \n" for row in rows))
    return path


def test_read_wrdata_splits_time_and_vectors(tmp_path):
    t = np.array([0.0, 1e-12, 3e-12, 7e-12])
    a = np.array([0.0, 0.1, 0.2, 0.3])
    b = np.array([1.2, 1.1, 1.0, 0.9])
    path = write_wave(tmp_path / "wave.txt", np.column_stack([t, a, t, b]))

    time, (first, second) = read_wrdata(path, 2)
    assert time == pytest.approx(t, abs=0)
    assert first == pytest.approx(a, abs=0)
    assert second == pytest.approx(b, abs=0)


def test_read_wrdata_one_row_one_vector(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [[0.0, 0.6]])

    time, (value,) = read_wrdata(path, 1)
    assert time.tolist() == [0.0] and value.tolist() == [0.6]


def test_read_wrdata_keeps_the_last_of_equal_times(tmp_path):
    rows = [[0.0, 0.0], [1e-12, 0.5], [1e-12, 0.6], [1e-12, 0.7], [2e-12, 1.0]]
    path = write_wave(tmp_path / "wave.txt", rows)

    time, (value,) = read_wrdata(path, 1)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert value.tolist() == [0.0, 0.7, 1.0]


def test_read_wrdata_leaves_a_time_that_goes_back(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [[0.0, 0.0], [2e-12, 0.5], [1e-12, 0.6]])

    time, _ = read_wrdata(path, 1)
    assert time.tolist() == [0.0, 2e-12, 1e-12]


@pytest.mark.parametrize("text, columns", [
    (None, 1),
    ("", 1),
    (" 0 1 0 2\n 1 1 1 2\n", 1),
    (" 0 1 0 2\n 1 1 1 2\n", 3),
    (" 0 1 0 2\n 1 1 1\n", 2),
    ("time v(a) time v(b)\n 0 1 0 2\n", 2),
    (" 0 1 0 nan\n 1 1 1 2\n", 2),
    (" 0 1 0 2\n 1 inf 1 2\n", 2),
    (" 0 1 0 2\n 1 1 2 2\n", 2),
], ids=["missing", "empty", "too many columns", "too few columns", "truncated row",
        "header", "nan", "infinite", "time columns disagree"])
def test_read_wrdata_garbled_file_raises(tmp_path, text, columns):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path, columns)


# emit

def test_emit_prints_name_and_value(capsys):
    emit("dead_zone_ps", 41.234567)
    emit("cpu_s", 12, digits=3)

    assert capsys.readouterr().out == "dead_zone_ps = 41.2346\ncpu_s = 12\n"


@pytest.mark.parametrize("value", [41.5, -3.25e-9, 1e-12, 0.0, 6.02e23, np.float64(8.8e-12), True])
def test_emit_reads_back(capsys, value):
    emit("loop.period_jitter", value)

    printed = parse_results(capsys.readouterr().out)
    assert printed == {"loop.period_jitter": pytest.approx(float(value), rel=1e-6)}


@pytest.mark.parametrize("name, value", [
    ("jitter_ps", None),
    ("jitter_ps", math.nan),
    ("jitter_ps", np.nan),
    ("jitter_ps", math.inf),
    ("jitter_ps", -math.inf),
    ("jitter_ps", "fast"),
    ("dead zone", 1.0),
    ("dead-zone", 1.0),
    ("1st", 1.0),
    ("", 1.0),
    (None, 1.0),
])
def test_emit_refuses_unreadable_figure(capsys, name, value):
    with pytest.raises(SimulationError):
        emit(name, value)
    assert capsys.readouterr().out == ""


# parallel runs

@pytest.mark.parametrize("cores, runs", [(1, (1, 1, 1)), (2, (1, 1, 1)), (4, (1, 1, 1)), (6, (1, 1, 2)),
                                         (8, (1, 2, 3)), (64, (1, 2, 3))])
def test_parallel_runs_known_answers(cores, runs):
    assert tuple(parallel_runs(wanted, cores) for wanted in (1, 2, 3)) == runs


def test_parallel_runs_from_the_override(monkeypatch):
    monkeypatch.setenv("RAKKEL_CORES", "2")
    assert machine_cores() == 2
    assert parallel_runs(3) == 1

    monkeypatch.setenv("RAKKEL_CORES", "8")
    assert parallel_runs(3) == 3
    assert parallel_runs(2) == 2


def test_parallel_runs_without_override_follows_the_machine(monkeypatch):
    monkeypatch.delenv("RAKKEL_CORES", raising=False)
    cores = len(os.sched_getaffinity(0))
    assert machine_cores() == cores
    assert parallel_runs(3) == parallel_runs(3, cores)


@pytest.mark.parametrize("text", ["two", "2.5", "0", "-4", "", "8 cores"])
def test_parallel_runs_garbled_override_raises(monkeypatch, text):
    monkeypatch.setenv("RAKKEL_CORES", text)
    with pytest.raises(ValueError, match="RAKKEL_CORES"):
        parallel_runs(3)


@pytest.mark.parametrize("wanted, cores", [(0, 8), (-1, 8), (2.0, 8), (True, 8), (3, 0), (3, 2.0)])
def test_parallel_runs_garbled_arguments_raise(wanted, cores):
    with pytest.raises(ValueError):
        parallel_runs(wanted, cores)


def test_positive_result_known_value():
    assert positive_result({"f": 8e8}, "f", "a frequency") == 8e8


@pytest.mark.parametrize("results", [{}, {"f": 0.0}, {"f": -1.0}, {"f": float("nan")}, {"f": float("inf")}])
def test_positive_result_missing_or_garbled_fails(results):
    with pytest.raises(SimulationError):
        positive_result(results, "f", "a frequency")


# niceness of a bench's ngspice runs

def test_niceness_known_answers():
    assert spice.niceness("loop") == 0
    assert spice.niceness("model") == spice.YIELD_NICENESS == 10
    assert spice.niceness("ringdac") == 10


@pytest.mark.parametrize("bench", ["", None, 3])
def test_niceness_refuses_a_garbled_bench(bench):
    with pytest.raises(ValueError):
        spice.niceness(bench)


@pytest.mark.parametrize("bench, expected", [("loop", 0), ("model", 10)])
def test_runs_start_at_their_bench_niceness(tmp_path, monkeypatch, bench, expected):
    # a stand-in ngspice on PATH that prints the niceness it was started at
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text("#!/bin/sh\necho \"niceness = $(nice)\"\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("RAKKEL_RUN", str(tmp_path / "run"))
    start = os.nice(0)
    ctx = spice.Context(bench, [])
    results = ctx.run("probe", "* probe\n.end\n")
    assert results["niceness"] == min(19, start + expected)
    assert os.nice(0) == start
