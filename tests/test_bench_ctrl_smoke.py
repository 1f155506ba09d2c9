import pytest

import ctrl_smoke

NS = 1e-9
T = ctrl_smoke.REF_PERIOD


# REF edge numbering

@pytest.mark.parametrize("rst_rise, first", [(50.5 * NS, 70 * NS), (69.9 * NS, 70 * NS), (10.2 * NS, 30 * NS)])
def test_edge_after_counts_from_first_edge_after_release(rst_rise, first):
    assert ctrl_smoke.edge_after(10 * NS, rst_rise, 1) == pytest.approx(first, abs=1e-18)
    assert ctrl_smoke.edge_after(10 * NS, rst_rise, ctrl_smoke.SETTLE_EDGE) == pytest.approx(
        first + (ctrl_smoke.SETTLE_EDGE - 1) * T, abs=1e-15)


def test_edge_after_release_on_an_edge_counts_that_edge():
    assert ctrl_smoke.edge_after(10 * NS, 50 * NS, 1) == pytest.approx(50 * NS, abs=1e-18)


# sequence edges

def test_release_and_hold_share_an_edge():
    assert (ctrl_smoke.SETTLE_EDGE, ctrl_smoke.RELEASE_EDGE, ctrl_smoke.LOCK_EDGE) == (256, 260, 292)


def smoke_results(measured, edge, after):
    # rst_n rises at 47 ns, so edge 1 is at 50 ns
    results = {"ref_first": 10 * NS, "rst_rise": 47 * NS}
    results[measured] = 50 * NS + (edge - 1) * T + after
    return results


def test_edge_delay_known_answer():
    results = smoke_results("hold_fall", 132, 212e-12)

    assert ctrl_smoke.edge_delay(results, "hold_fall", 132) == pytest.approx(212e-12, abs=1e-15)
    assert ctrl_smoke.follows_edge(ctrl_smoke.edge_delay(results, "hold_fall", 132))


def test_hold_one_edge_late_fails():
    results = smoke_results("hold_fall", 133, 212e-12)

    assert ctrl_smoke.edge_delay(results, "hold_fall", 132) == pytest.approx(T + 212e-12, abs=1e-15)
    assert not ctrl_smoke.follows_edge(ctrl_smoke.edge_delay(results, "hold_fall", 132))


def test_hold_one_edge_early_fails():
    results = smoke_results("hold_fall", 132, 212e-12)

    assert not ctrl_smoke.follows_edge(ctrl_smoke.edge_delay(results, "hold_fall", 133))


@pytest.mark.parametrize("delay, passed", [(-1e-12, False), (0.0, False), (212e-12, True),
                                           (0.999 * NS, True), (1.001 * NS, False)])
def test_follows_edge_window(delay, passed):
    assert ctrl_smoke.follows_edge(delay) == passed


def test_edge_delay_missing_measure_raises():
    results = smoke_results("hold_fall", 132, 212e-12)

    with pytest.raises(KeyError):
        ctrl_smoke.edge_delay(results, "div_rst_fall", 132)


# words from bit levels

def levels(prefix, value, bits, high=1.2):
    return {f"{prefix}{k}": high if (value >> k) & 1 else 0.02 for k in range(bits)}


@pytest.mark.parametrize("value", [0, 1, 5, 32, 38, 40, 63])
def test_word_reads_bit_weights(value):
    assert ctrl_smoke.word(levels("end_preset", value, 6), "end_preset", 6, 0.6) == value


def test_word_bit_order_matters():
    # 40 read with its bits reversed would be 5
    results = levels("end_code_seen", 40, 6)

    assert ctrl_smoke.word(results, "end_code_seen", 6, 0.6) == 40
    assert ctrl_smoke.word(results, "end_code_seen", 3, 0.6) == 0


def test_word_threshold():
    results = {"end_msel0": 0.61, "end_msel1": 0.59, "end_msel2": 1.2}

    assert ctrl_smoke.word(results, "end_msel", 3, 0.6) == 5


def test_word_missing_bit_raises():
    results = levels("end_band", 5, 3)
    del results["end_band1"]

    with pytest.raises(KeyError):
        ctrl_smoke.word(results, "end_band", 3, 0.6)


# check tally

def test_checks_count_failures(capsys):
    checks = ctrl_smoke.Checks()
    checks.check("a", True, "fine")
    checks.check("b", False, "off")
    checks.check("c", True, "fine")

    assert (checks.count, checks.failures) == (3, 1)
    assert "FAIL b: off" in capsys.readouterr().out
