import re

import numpy as np
import pytest

import loop
from rakkel import decks
from rakkel import fit as model_fit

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


def settling_data(cycles=loop.SETTLE_JUDGED + 20, lag=0.3 * NS, code=40, first_lag=None):
    first = 10 * NS
    stop = first + cycles * T_REF + 5 * NS
    ref_rises = first + T_REF * np.arange(cycles + 1)
    fb_rises = ref_rises + lag
    hold = first + 4 * T_REF + 1 * NS
    if first_lag is not None:
        fb_rises[5] = ref_rises[5] + first_lag
    waves = {"ref": trapezoid(ref_rises, T_REF / 2, stop),
             "fb": trapezoid(fb_rises, T_REF / 2, stop)}
    waves["hold"] = (np.array([0, hold - 20 * PS, hold + 20 * PS, stop]), np.array([VDD, VDD, 0, 0]))
    # one MODIFY pulse after the first REF edge that the detector sees, DIR set for FB late
    modify = ref_rises[5] + abs(first_lag if first_lag is not None else lag) + 0.3 * NS
    waves["modify"] = trapezoid([modify], 5 * NS, stop)
    time, data = sampled(waves, stop, 0.5 * NS)
    data.update(bit_waves(np.full(time.size, code)))
    data["ca_locked"] = np.where(time > first + 10 * T_REF, VDD, 0.0)
    data["vtail"] = np.full(time.size, 0.55)
    data["dir"] = np.full(time.size, VDD)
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
    assert result["first_error"] == pytest.approx(0.3 * NS, abs=1e-15)
    assert result["first_direction_ok"] is True


def test_judge_settling_of_run_with_late_edge():
    data = settling_data(lag=2 * NS)

    assert loop.judge_settling(data, VDD)["locked"] is False


def test_judge_settling_first_comparison_sign():
    late = loop.judge_settling(settling_data(first_lag=3 * NS), VDD)
    assert late["first_error"] == pytest.approx(3 * NS, abs=1e-15)
    assert late["first_direction_ok"] is True

    early = loop.judge_settling(settling_data(first_lag=-3 * NS), VDD)
    assert early["first_error"] == pytest.approx(-3 * NS, abs=1e-15)
    assert early["first_direction_ok"] is False


def test_judge_settling_refuses_a_window_before_hold_falls():
    with pytest.raises(loop.SimulationError):
        loop.judge_settling(settling_data(cycles=loop.SETTLE_JUDGED), VDD)


def test_settling_stop_counts_cycles_after_the_closing_edge():
    # first REF edge after reset at 50 ns, the loop closes on edge 12 (270 ns)
    assert loop.settling_stop() == pytest.approx(270 * NS + loop.AFTER_HOLD_CYCLES * T_REF + 2 * NS)


class FlatFit:
    def __init__(self, frequency):
        self.frequency = frequency

    def frequency_at(self, vtail):
        return self.frequency


def transistor_data(cycles=10, lag=0.2 * NS, current=2e-3, pulses=(), step_at=None,
                    ring_mhz=800.0, skip=None):
    first = 30 * NS
    stop = first + cycles * T_REF + 1.5 * NS
    ref_rises = first + T_REF * np.arange(-1, cycles + 1)
    fb_rises = first + T_REF * np.arange(cycles + 1) + lag
    ck_period = 1 / (ring_mhz * 1e6)
    held = np.arange(0.4 * NS, first - 10 * NS, ck_period)
    running = fb_rises[0] - 0.3 * NS + T_REF / 16 * np.arange(-7, 16 * cycles + 1)
    ck_rises = np.concatenate([held, running[running < stop - 1 * NS]])
    if skip is not None:
        ck_rises = ck_rises[np.abs(ck_rises - (fb_rises[skip] - 5 * NS)) > 0.3 * ck_period]
    modify_rises = np.array([first + T_REF * k + lag + 1 * NS for k in pulses])
    # the PFD's Q edges, FB's 50 ps slower than REF's
    waves = {"ref": trapezoid(ref_rises, T_REF / 2, stop),
             "fb": trapezoid(fb_rises, T_REF / 2, stop),
             "ck": trapezoid(ck_rises, ck_period / 2, stop, ramp=20 * PS),
             "modify": trapezoid(modify_rises, 0.5 * NS, stop),
             "qup": trapezoid(ref_rises[1:] + 0.3 * NS, 0.2 * NS, stop, ramp=20 * PS),
             "qdn": trapezoid(fb_rises + 0.35 * NS, 0.2 * NS, stop, ramp=20 * PS)}
    time, data = sampled(waves, stop, 20 * PS)
    codes = np.full(time.size, 40)
    if step_at is not None:
        codes[time > first + T_REF * step_at + 3 * NS] = 41
    data.update(bit_waves(codes))
    data["dir"] = np.full(time.size, VDD if lag > 0 else 0.0)
    data["supply"] = np.full(time.size, -current)
    data["vtail"] = np.full(time.size, 0.5)
    data["time"] = time
    plan = dict(release=first - 10 * NS, first_ref=first, planned=0.25 * NS)
    return data, plan


def test_judge_transistor_of_locked_run():
    data, plan = transistor_data(pulses=(4, 8), step_at=8)
    result = loop.judge_transistor(data, VDD, plan, FlatFit(800e6))

    assert result["locked"] is True
    assert result["count_ok"] is True
    assert result["phase_worst"] == pytest.approx(0.2 * NS, abs=1e-15)
    assert result["jitter_pp"] == pytest.approx(0, abs=0.05 * PS)
    assert result["power"] == pytest.approx(2e-3 * VDD, rel=1e-3)
    assert result["pulses"] == 2
    assert result["correction_ok"] is True
    assert result["code_up"] == 1 and result["code_down"] == 0
    assert result["first_error"] == pytest.approx(0.2 * NS, abs=1e-15)
    assert result["first_error_planned"] == pytest.approx(0.25 * NS)
    assert result["fit_error"] == pytest.approx(0, abs=1e-6)
    assert result["skew_seen"] == pytest.approx(50 * PS, abs=1 * PS)


def test_judge_transistor_fit_error_sign():
    data, plan = transistor_data(ring_mhz=804.0)
    assert loop.judge_transistor(data, VDD, plan, FlatFit(800e6))["fit_error"] \
        == pytest.approx(0.005, rel=1e-3)
    assert loop.judge_transistor(data, VDD, plan, FlatFit(808.04e6))["fit_error"] \
        == pytest.approx(-0.005, rel=1e-2)


def test_judge_transistor_late_edge_is_not_locked():
    data, plan = transistor_data(lag=1.2 * NS)
    assert loop.judge_transistor(data, VDD, plan, FlatFit(800e6))["locked"] is False


def test_judge_transistor_wrong_count_is_not_locked():
    data, plan = transistor_data(skip=5)
    result = loop.judge_transistor(data, VDD, plan, FlatFit(800e6))
    assert result["count_ok"] is False and result["locked"] is False


def test_judge_transistor_wrong_direction():
    data, plan = transistor_data(pulses=(4,))
    data["dir"] = VDD - data["dir"]

    assert loop.judge_transistor(data, VDD, plan, FlatFit(800e6))["correction_ok"] is False


def test_judge_transistor_short_run_raises():
    data, plan = transistor_data(cycles=6)
    with pytest.raises(loop.SimulationError):
        loop.judge_transistor(data, VDD, plan, FlatFit(800e6))


def test_fine_codes_round_the_lock():
    assert loop.fine_codes(52.13) == [51, 52, 53, 54]
    assert loop.fine_codes(47.5) == [46, 47, 49]
    assert loop.fine_codes(62.4) == [61, 62]
    assert loop.fine_codes(0.2) == [1, 2]


# known answer of the settling deck's oscillator

def fitted_oscillator_deck(tmp_path, vtail, release, delay, release_delay, stop, init_phase=0.0):
    from rakkel.spice import STDCELLS, own_header, write_spiceinit
    write_spiceinit(tmp_path)
    (tmp_path / "header.spice").write_text(own_header("typ"))
    deck = "* fitted oscillator, code held\n"
    deck += f'.include "{tmp_path / "header.spice"}"\n.include "{STDCELLS}"\n'
    deck += loop.supply_and_reference(VDD, 10 * NS)
    deck += f"""\
vtail_fixed vtail 0 {vtail}
vring_rst ring_rst 0 0
vdiv_rst div_rst 0 pwl(0 {VDD} {release} {VDD} {release + 50 * PS} 0)
"""
    deck += decks.oscillator_fit([0.4, 0.5, 0.6], [700e6, 800e6, 900e6], delay, VDD, release_delay,
                                 init_phase=init_phase)
    deck += loop.SETTLE_OPTIONS + f"""\
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb)
tran {loop.SETTLE_STEP} {stop}
wrdata oscillator.dat v(ref) v(fb)
.endc
.end
"""
    (tmp_path / "oscillator.sp").write_text(deck)
    import subprocess
    subprocess.run(["ngspice", "-b", "oscillator.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=600)
    return loop.read_table(tmp_path / "oscillator.dat", ["ref", "fb"])


def test_fitted_oscillator_follows_its_table(tmp_path):
    # 0.498 V gives 798 MHz, so FB beats slowly against REF's time steps
    release, delay, release_delay = 105 * NS, 300 * PS, 4 * NS
    data = fitted_oscillator_deck(tmp_path, 0.498, release, delay, release_delay, 2.2e-6)
    fb = loop.meas.crossings(data["time"], data["fb"], VDD / 2, "rise")
    fb = fb[fb > release]
    ck = 1 / 798e6

    # each FB period within half a picosecond of N / f(vtail)
    assert np.max(np.abs(np.diff(fb) - 16 * ck)) < 0.5 * PS

    # first edge 16 ck edges, the delay and the release delay after release, within one ck period
    earliest = release + release_delay + 15 * ck + delay
    assert earliest - 60 * PS < fb[0] < earliest + ck + 60 * PS


def test_fitted_oscillator_phase_delays_its_edges(tmp_path):
    release, delay, release_delay = 105 * NS, 300 * PS, 4 * NS
    ck = 1 / 798e6
    first = {}
    for phase in (0.0, 90.0, 300.0):
        folder = tmp_path / f"phase{phase:g}"
        folder.mkdir()
        data = fitted_oscillator_deck(folder, 0.498, release, delay, release_delay, 0.3e-6, phase)
        fb = loop.meas.crossings(data["time"], data["fb"], VDD / 2, "rise")
        first[phase] = fb[fb > release][0]

    # 90 degrees moves every edge a quarter cycle earlier, 300 degrees a sixth of a cycle later
    for phase, moved in ((90.0, -0.25 * ck), (300.0, ck / 6)):
        cycles = (first[phase] - first[0.0] - moved) / ck
        assert abs(cycles - round(cycles)) * ck < 1 * PS


def test_fitted_oscillator_refuses_a_negative_release_delay():
    with pytest.raises(ValueError):
        decks.oscillator_fit([0.4, 0.6], [700e6, 900e6], 300 * PS, VDD, -1 * PS)
    with pytest.raises(ValueError):
        decks.oscillator_fit([0.4, 0.6], [700e6, 900e6], 50 * PS, VDD, 3 * NS)


@pytest.mark.parametrize("phase", [-1.0, 360.0, float("nan")])
def test_fitted_oscillator_refuses_a_phase_outside_a_cycle(phase):
    with pytest.raises(ValueError):
        decks.oscillator_fit([0.4, 0.6], [700e6, 900e6], 300 * PS, VDD, 3 * NS, init_phase=phase)


# start of the settling run

def first_pass(ring_start=0.3 * NS, released=752 * NS, path=0.4 * NS, stop=790 * NS):
    ring = ring_start + 1.25 * NS * np.arange(int(stop / (1.25 * NS)))
    ref_rises = 10 * NS + T_REF * np.arange(int((stop - 10 * NS) / T_REF) + 1)
    counted = ring[ring > released][:16]
    hold = 750.3 * NS
    waves = {"ref": trapezoid(ref_rises, T_REF / 2, stop),
             "fb": trapezoid([counted[-1] + path], T_REF / 2, stop),
             "hold": (np.array([0, hold - 20 * PS, hold + 20 * PS, stop]), np.array([VDD, VDD, 0, 0]))}
    time, data = sampled(waves, stop, 0.1 * NS)
    data["time"] = time
    return data, ring


def test_start_timing_known_answer():
    # first pass: 16th edge 771.55 ns, FB 771.95 ns, 1.95 ns after the REF edge at 770 ns
    data, ring = first_pass()
    start = loop.start_timing(data, VDD, ring, 752 * NS, 1.5 * NS)

    assert start["first_pass_error"] == pytest.approx(1.95 * NS, abs=0.1 * PS)
    assert start["fb_path"] == pytest.approx(0.4 * NS, abs=0.1 * PS)
    # the edge at 771.55 ns must come at 772.6 ns, so every edge moves 1.05 ns later
    assert start["ring_shift"] == pytest.approx(1.05 * NS, abs=0.1 * PS)
    assert start["init_phase"] == pytest.approx(360 - 360 * 1.05 / 1.25, abs=1e-3)
    # release half-way between the moved edges at 752.6 and 753.85 ns
    assert start["release_delay"] == pytest.approx(1.5 * NS + 1.225 * NS, abs=0.1 * PS)


def test_start_timing_puts_the_first_edge_at_the_planned_error():
    for ring_start in (0.05, 0.3, 0.9, 1.2):
        data, ring = first_pass(ring_start=ring_start * NS)
        start = loop.start_timing(data, VDD, ring, 752 * NS, 1.5 * NS)
        moved = ring + start["ring_shift"]
        release = 752 * NS + start["release_delay"] - 1.5 * NS
        counted = moved[moved > release][:16]

        assert counted[-1] + 0.4 * NS - 770 * NS == pytest.approx(loop.PHASE_ERROR, abs=0.1 * PS)
        assert loop.release_margin(moved, release) == pytest.approx(0.625 * NS, abs=0.1 * PS)


def test_start_timing_refuses_a_miscounted_first_pass():
    # an FB edge one ring edge late: 17 edges between the release and FB
    data, ring = first_pass(path=1.6 * NS)
    with pytest.raises(loop.SimulationError):
        loop.start_timing(data, VDD, ring, 752 * NS, 1.5 * NS)


def test_start_timing_refuses_a_pass_without_its_comparison():
    data, ring = first_pass(stop=765 * NS)
    with pytest.raises(loop.SimulationError):
        loop.start_timing(data, VDD, ring, 752 * NS, 1.5 * NS)

    data, ring = first_pass()
    data["hold"] = np.full(data["time"].size, VDD)
    with pytest.raises(loop.SimulationError):
        loop.start_timing(data, VDD, ring, 752 * NS, 1.5 * NS)


def test_start_timing_refuses_a_release_before_div_rst():
    # first pass 3.2 ns late: the release must come 0.275 ns earlier, 25 ps after div_rst
    data, ring = first_pass(released=753.5 * NS)
    assert loop.start_timing(data, VDD, ring, 753.5 * NS, 1.5 * NS)["release_delay"] \
        == pytest.approx(1.225 * NS, abs=0.1 * PS)
    with pytest.raises(loop.SimulationError):
        loop.start_timing(data, VDD, ring, 753.5 * NS, 0.3 * NS)


def test_release_margin_takes_the_nearest_edge_either_side():
    ring = np.array([1.0, 2.25, 3.5]) * NS
    assert loop.release_margin(ring, 2.0 * NS) == pytest.approx(0.25 * NS)
    assert loop.release_margin(ring, 2.4 * NS) == pytest.approx(0.15 * NS)
    with pytest.raises(loop.SimulationError):
        loop.release_margin([], 2.0 * NS)


VCD = """\
$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! ck_fit $end
$var wire 1 " fit_rst $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#5000
1"
#625000
1!
#1250000
0!
#1875000
1!
#2000000
0"
#2500000
0!
#3125000
1!
"""


def test_read_vcd_known_answer(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    events = loop.read_vcd(path)

    assert list(loop.vcd_edges(events, "ck_fit", "1") / NS) == pytest.approx([0.625, 1.875, 3.125])
    assert list(loop.vcd_edges(events, "ck_fit", "0") / NS) == pytest.approx([1.25, 2.5])
    ring, released = loop.ring_events(events)
    assert released == pytest.approx(2 * NS)
    assert ring.size == 3


def test_read_vcd_garbled_input_raises(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.read_vcd(tmp_path / "missing.vcd")
    path = tmp_path / "events.vcd"
    path.write_text(VCD.replace("$timescale 1 fs $end\n", ""))
    with pytest.raises(loop.SimulationError):
        loop.read_vcd(path)
    path.write_text(VCD.replace("#2000000\n0\"\n", ""))
    with pytest.raises(loop.SimulationError):
        loop.ring_events(loop.read_vcd(path))
    path.write_text(VCD)
    with pytest.raises(loop.SimulationError):
        loop.vcd_edges(loop.read_vcd(path), "div_rst", "0")


def test_make_fit_extends_the_oscillator_table_by_held_points():
    codes = [24, 32, 40, 48]
    freq, vtail = np.array([770e6, 785e6, 800e6, 815e6]), np.array([0.529, 0.533, 0.537, 0.541])
    fit = loop.make_fit(7, codes, freq, vtail, 16, 400 * PS, held=[(0.569, 915e6), (0.505, 690e6)])

    assert fit.lock_code == pytest.approx(40.0)
    assert fit.frequency_at_code(44) == pytest.approx(807.5e6)
    # between the top code and UP held the table follows the chord, and it is flat beyond
    assert fit.frequency_at(0.555) == pytest.approx(865e6)
    assert fit.frequency_at(0.517) == pytest.approx(730e6)
    assert fit.frequency_at(0.70) == pytest.approx(915e6)
    assert fit.frequency_at(0.40) == pytest.approx(690e6)
    # without the held points the top code's frequency is the ceiling
    assert loop.make_fit(7, codes, freq, vtail, 16, 400 * PS).frequency_at(0.555) == pytest.approx(815e6)


@pytest.mark.parametrize("held", [[(0.569, 805e6)], [(0.539, 915e6)], [(0.505, 805e6)]])
def test_make_fit_refuses_held_points_that_do_not_extend_the_table(held):
    codes = [24, 32, 40, 48]
    freq, vtail = np.array([770e6, 785e6, 800e6, 815e6]), np.array([0.529, 0.533, 0.537, 0.541])
    with pytest.raises(loop.SimulationError):
        loop.make_fit(7, codes, freq, vtail, 16, 400 * PS, held=held)


# runs that the model fit takes from the block fits

def band_six(code):
    return 700e6 * (1 + 0.2 * code / 63)


class FitContext:
    """Ring decks of fit_blocks answered by a synthetic band 6, with f_step 0.1 % above its code."""

    vdd = VDD

    def __init__(self):
        self.runs = []

    def includes(self, *blocks):
        return "* includes\n"

    def run(self, name, deck, timeout_s=3600):
        self.runs.append(name)
        results = {}
        for measured in re.findall(r"^let (f_\w+) =", deck, re.MULTILINE):
            if measured.startswith("f_b"):
                results[measured] = band_six(32) * 1.14 ** (int(measured[3:]) - 6)
            elif measured.startswith("f_c"):
                code = int(measured[3:])
                results[measured] = band_six(code)
                results[f"{measured}_vtail"] = 0.4 + 0.001 * code
            elif measured in ("f_up", "f_dn"):
                results[measured] = band_six(63) * 1.17 if measured == "f_up" else band_six(32) * 0.85
                results[f"{measured}_vtail"] = 0.5 if measured == "f_up" else 0.3
        if name == "fit_step":
            levels = re.findall(r"^alter vcode(\d) dc = ([\d.]+)$", deck, re.MULTILINE)
            code = sum(1 << int(bit) for bit, level in levels if float(level) > 0)
            results["f_step"] = 1.001 * band_six(code)
        return results


def test_fit_blocks_hand_the_model_its_uncorrected_runs(monkeypatch):
    monkeypatch.setattr(loop, "divider_timing", lambda ctx: (18, 310 * PS))
    fit = loop.fit_blocks(FitContext())

    assert fit.band == 6
    assert fit.step_correction == pytest.approx(1.001, rel=1e-9)
    assert fit.frequency_at_code(48) == pytest.approx(1.001 * band_six(48), rel=1e-9)
    runs = fit.block_runs
    # the fit's own codes and the model's band-table codes, which the fit runs for it
    assert 0 not in fit.codes
    shared = sorted(set(int(code) for code in fit.codes) | set(model_fit.TABLE_CODES))
    assert sorted(runs.frequencies) == [(6, code) for code in shared]
    for (band, code), frequency in runs.frequencies.items():
        assert frequency == pytest.approx(band_six(code), rel=1e-12)
    assert runs.divider == (18, pytest.approx(310 * PS))


def test_block_runs_refuse_garbled_tables():
    with pytest.raises(loop.SimulationError):
        loop.block_runs(6, [32, 40], [750e6], 18, 310 * PS)
    with pytest.raises(loop.SimulationError):
        loop.block_runs(6, [32, 40], [750e6, float("nan")], 18, 310 * PS)
    with pytest.raises(loop.SimulationError):
        loop.block_runs(6, [32, 40], [750e6, 770e6], 0, 310 * PS)


def test_fit_measures_over_the_model_tables_edges():
    assert loop.FIRST_EDGE == loop.ringdac.FIRST_EDGE
    assert loop.FIT_EDGES == model_fit.EDGES


def test_bias_nodes_named_as_in_the_settling_deck():
    values = {"xdac.cascode_low": 0.604, "xbias.net3": 0.71, "vtail": 0.5388, "iref_sw": 0.62,
              "iref_dac": 0.8, "xdac.xtail.xc1.1": 0.5, "n.xdac.xm3.nsg13_lv_nmos#gp": 0.3,
              "xring.stage1_n": 0.4, "ck": 0.0, "xbias.xcore.o": 0.69, "xbias.xcore.pref": 0.68}
    nodes = loop.bias_nodes(values)

    assert nodes == {"xcore.xdac.cascode_low": 0.604, "xcore.xbias.net3": 0.71, "vtail": 0.5388,
                     "iref_sw": 0.62, "xcore.iref_dac": 0.8}
    held = loop.bias_nodes(values, reference=True)
    assert held == {**nodes, "xcore.xbias.xcore.o": 0.69, "xcore.xbias.xcore.pref": 0.68}
    del values["xdac.cascode_low"]
    with pytest.raises(loop.SimulationError):
        loop.bias_nodes(values)


def test_start_kept_compares_vtail_at_time_zero():
    nodes = {"vtail": 0.3637}
    assert loop.start_kept({"vtail": np.array([0.3641, 0.30])}, nodes)
    assert not loop.start_kept({"vtail": np.array([0.2166, 0.3637])}, nodes)
    assert not loop.start_kept({"vtail": np.array([0.3757, 0.3637])}, nodes)
    with pytest.raises(loop.SimulationError):
        loop.start_kept({"vtail": np.array([])}, nodes)


def test_static_operating_lines_drive_band_and_preset_from_the_start():
    controller = "\n".join(f"xdrive_{name} {name} ca_{name} VDD VSS sg13g2_buf_1" for name in decks.DRIVEN)
    deck = loop.static_operating_lines(controller, VDD, 7, 44, 250 * NS)

    for name, level in (("band2", 1), ("band1", 1), ("band0", 1)):
        assert f"vheld_{name} held_{name} 0 {VDD * level:g}" in deck
        assert f"xdrive_{name} {name} held_{name} VDD VSS sg13g2_buf_1" in deck
    for name, level in (("preset5", 1), ("preset4", 0), ("preset3", 1), ("preset2", 1), ("preset1", 0),
                        ("preset0", 0)):
        assert f"vheld_{name} held_{name} 0 {VDD * level:g}" in deck
        assert f"xpick_{name} picked_{name} held_{name} ca_{name} preset_own VDD VSS sg13g2_mux2_1" in deck
        assert f"xdrive_{name} {name} picked_{name} VDD VSS sg13g2_buf_1" in deck
    # the preset lines go to the controller at the handover
    assert f"vpreset_own preset_own 0 pwl(0 0 2.5e-07 0 2.5005e-07 {VDD:g})" in deck
    # the other lines stay with the controller
    assert "xdrive_hold hold ca_hold VDD VSS sg13g2_buf_1" in deck
    with pytest.raises(loop.SimulationError):
        loop.static_operating_lines(deck, VDD, 7, 44, 250 * NS)


def test_start_release_delay_known_answer():
    fit = loop.make_fit(6, loop.FIT_CODES, np.array([780e6, 800e6, 820e6, 840e6, 850e6, 860e6, 870e6, 880e6, 890e6]),
                        np.linspace(0.40, 0.48, 9), 18, 300 * PS)
    # preset code 8 is 800 MHz on the table: 3 + 20 - 0.2 - 15.5 * 1.25 - 0.3 ns
    assert loop.start_release_delay(fit, 8) == pytest.approx(3.125 * NS, abs=1 * PS)
    # a faster ring needs a longer delay for the same error
    assert loop.start_release_delay(fit, 16) > loop.start_release_delay(fit, 8)


# model against the circuit runs

def test_model_error_pct_known_answer():
    circuit = np.array([3.0, 1.0, 0.2, -0.1]) * NS
    modelled = np.array([3.0, 1.3, 0.1, -0.1]) * NS

    assert loop.model_error_pct(circuit, modelled, 3 * NS) == pytest.approx(10.0, abs=1e-9)
    assert loop.model_error_pct(circuit, modelled, -3 * NS) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("worst_at", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_model_error_pct_takes_the_worst_in_both_orders(worst_at, sign):
    circuit = np.array([2.0, 1.0, 0.5, 0.2]) * NS
    modelled = circuit + np.array([0.1, -0.2, 0.15, 0.05]) * NS
    modelled[worst_at] = circuit[worst_at] + sign * 0.6 * NS

    assert loop.model_error_pct(circuit, modelled, 3 * NS) == pytest.approx(20.0, abs=1e-9)
    assert loop.model_error_pct(modelled, circuit, 3 * NS) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("circuit, modelled, initial", [
    ([1e-9, 2e-9], [1e-9], 3e-9),
    ([], [], 3e-9),
    ([1e-9, np.nan], [1e-9, 2e-9], 3e-9),
    ([1e-9, 2e-9], [1e-9, np.inf], 3e-9),
    ([[1e-9, 2e-9]], [[1e-9, 2e-9]], 3e-9),
    ([1e-9, 2e-9], [1e-9, 2e-9], 0.0),
    ([1e-9, 2e-9], [1e-9, 2e-9], np.nan),
])
def test_model_error_pct_garbled_input_raises(circuit, modelled, initial):
    with pytest.raises(ValueError):
        loop.model_error_pct(circuit, modelled, initial)


def test_errors_after_keeps_the_span():
    kept = np.arange(10) * T_REF
    errors = np.arange(10) * PS

    assert list(loop.errors_after(kept, errors, 2.5 * T_REF, 3 * T_REF) / PS) \
        == pytest.approx([3, 4, 5])
    with pytest.raises(loop.SimulationError):
        loop.errors_after(kept, errors, 20 * T_REF, 3 * T_REF)


@pytest.mark.parametrize("first, in_lock", [(3 * NS, False), (-80 * PS, True), (150 * PS, True)])
def test_model_errors_start_on_the_circuit_runs_first_error(first, in_lock):
    params = loop.model.Parameters.nominal()
    band = params.search_band(800e6)
    code = int(np.ceil(params.code_for(band, 800e6)))
    errors = loop.model_errors(params, band, code + (0 if in_lock else 4), first, 12, in_lock)

    assert errors.size == 12 and np.all(np.isfinite(errors))
    assert errors[0] == pytest.approx(first, abs=0.2 * PS)
    # the loop pulls a late FB edge earlier and an early one later
    assert np.sign(errors[0] - errors[3]) == np.sign(first)


# start of the transistor run

@pytest.mark.parametrize("lock, state", [
    (47.63, (48, 0, -1)), (51.8, (52, 0, -1)), (40.005, (41, 0, -1)), (40.0, (41, 0, -1)),
    (62.9, (63, 0, -1)), (63.0, (63, 0, -1)), (0.2, (1, 0, -1)),
])
def test_start_state_steps_down_from_above_the_lock(lock, state):
    assert loop.start_state(lock) == state


def test_counter_conditions_set_code_and_prescaler():
    lines = loop.counter_conditions(41, 15, VDD).splitlines()

    assert ".ic v(code0)=1.2" in lines and ".ic v(code1)=0" in lines and ".ic v(code5)=1.2" in lines
    assert ".ic v(xpll.xcore.xcounter.xcode3.master)=1.2" in lines
    assert ".ic v(xpll.xcore.xcounter.xcode3.master_b)=0" in lines
    for k in range(4):
        assert f".ic v(xpll.xcore.xcounter.prescale{k})=1.2" in lines
        assert f".ic v(xpll.xcore.xcounter.prescale{k}_b)=0" in lines
    assert len(lines) == 1 + 10 * 5


def test_transistor_plan_starts_past_the_detectors_zero():
    class Snap:
        frequency = 800e6

    fit = loop.make_fit(6, loop.FIT_CODES, np.linspace(780e6, 890e6, 9), np.linspace(0.40, 0.48, 9),
                        16, 300 * PS)
    plan = loop.transistor_plan(fit, Snap(), 65 * PS)
    first_fb = (loop.HOLD_EDGES + 16) * 1.25 * NS + 300 * PS

    # the fit's lock (code 11.6) starts above it, FB early
    assert plan["planned"] == pytest.approx(-125 * PS)
    assert plan["first_ref"] - first_fb == pytest.approx(125 * PS, abs=0.01 * PS)
    assert loop.transistor_plan(fit, Snap(), -20 * PS)["planned"] == pytest.approx(-40 * PS)



def skew_data(ref_at, fb_at, qup_at, qdn_at, release=3 * NS):
    stop = max(ref_at, fb_at, qup_at, qdn_at) + 2 * NS
    waves = {name: trapezoid([0.5 * NS, at], 1 * NS, stop)
             for name, at in (("ref", ref_at), ("fb", fb_at), ("qup", qup_at), ("qdn", qdn_at))}
    time, data = sampled(waves, stop, 5 * PS)
    data["time"] = time
    return data


def test_skew_of_known_answer_and_sign():
    # FB's flip-flop fires 340 ps after its pin, REF's 277 ps after its own
    data = skew_data(20.3 * NS, 20.0 * NS, 20.577 * NS, 20.34 * NS)
    assert loop.skew_of(data, VDD, 3 * NS) == pytest.approx(63 * PS, abs=0.5 * PS)

    data = skew_data(20.0 * NS, 20.3 * NS, 20.34 * NS, 20.577 * NS)
    assert loop.skew_of(data, VDD, 3 * NS) == pytest.approx(-63 * PS, abs=0.5 * PS)


def test_skew_of_missing_edge_raises():
    data = skew_data(20.3 * NS, 20.0 * NS, 20.577 * NS, 20.34 * NS)
    data["qdn"] = np.zeros_like(data["qdn"])
    with pytest.raises(loop.SimulationError):
        loop.skew_of(data, VDD, 3 * NS)


def test_sweep_circuit_has_the_ck_wire_and_the_stand_in_not_the_divider():
    deck = loop.sweep_circuit(FitContext())
    assert "cw_ck ck 0 10f" in deck and ".save v(vtail) v(ck)" in deck
    assert "xdivider_in divider_out ck tile 0 sg13g2_inv_1" in deck
    assert "divider.spice" not in deck
    # the operating point and the snapshot keep the divider held in reset
    full = loop.fit_circuit(FitContext())
    assert "xdivider ck msel2 zero zero div_hold divider_fb tile 0 divider" in full


# settling run made again at the next step limit when the step collapses

class StepContext:
    def __init__(self, folder):
        self.dir = folder


def collapsing_passes(folder, collapse_at, message="doAnalyses: TRAN:  Timestep too small; time = 3e-06"):
    """passes() that fails at the step limits in collapse_at, writing the log that ngspice would."""
    calls = []

    def passes(step):
        calls.append(step)
        (folder / "settle_start.log").write_text("first pass reached its end\n")
        if step in collapse_at:
            (folder / "settle.log").write_text(message + "\n")
            raise loop.SimulationError("settle: ngspice exit 1")
        (folder / "settle.log").write_text("reached its end\n")
        return {"release_delay": step}
    return passes, calls


def test_step_retry_takes_the_first_limit_that_reaches_the_end(tmp_path):
    passes, calls = collapsing_passes(tmp_path, collapse_at=())
    result, step = loop.with_step_retry(StepContext(tmp_path), passes, ("settle_start", "settle"))
    assert calls == [loop.SETTLE_STEP] and step == loop.SETTLE_STEP
    assert result == {"release_delay": loop.SETTLE_STEP}


def test_step_retry_runs_again_at_the_next_limit_after_a_collapse(tmp_path):
    passes, calls = collapsing_passes(tmp_path, collapse_at=(100e-12,))
    result, step = loop.with_step_retry(StepContext(tmp_path), passes, ("settle_start", "settle"),
                                        steps=(100e-12, 80e-12))
    assert calls == [100e-12, 80e-12] and step == 80e-12
    assert result == {"release_delay": 80e-12}
    # the collapsed run's log is kept aside
    assert "Timestep too small" in (tmp_path / "settle_step100ps.log").read_text()
    assert "reached its end" in (tmp_path / "settle.log").read_text()


def test_step_retry_raises_a_collapse_at_the_last_limit(tmp_path):
    passes, calls = collapsing_passes(tmp_path, collapse_at=(100e-12, 80e-12))
    with pytest.raises(loop.SimulationError):
        loop.with_step_retry(StepContext(tmp_path), passes, ("settle_start", "settle"), steps=(100e-12, 80e-12))
    assert calls == [100e-12, 80e-12]


def test_step_retry_raises_any_other_failure_at_once(tmp_path):
    passes, calls = collapsing_passes(tmp_path, collapse_at=(100e-12,), message="Error: no such vector ck")
    with pytest.raises(loop.SimulationError):
        loop.with_step_retry(StepContext(tmp_path), passes, ("settle_start", "settle"), steps=(100e-12, 80e-12))
    assert calls == [100e-12]
