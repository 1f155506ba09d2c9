import math
from pathlib import Path

import numpy as np
import pytest

from rakkel import noise, supply
from rakkel.spice import SimulationError

F0 = 800e6


MASTER = "xdac.xtail.xm14.nsg13_lv_nmos"
LOAD = "xring.xreplica.xmload.nsg13_lv_pmos"
GRID = np.logspace(2, 10, 81)


def inputs(white=0.0, flicker=0.0, vtail_psd=0.0, gain_vtail=0.0, gain_supply=0.0, vbp_psd=0.0, gain_vbp=0.0,
           correlation=0.0, devices=None):
    """Noise inputs with flat vtail and vbp spectra of the given correlation.

    devices maps instance paths to frequency PSDs on GRID; without it the master carries
    all of the frequency noise.
    """
    grid = GRID
    frequency_psd = (gain_vtail ** 2 * vtail_psd + gain_vbp ** 2 * vbp_psd
                     + 2 * correlation * gain_vtail * gain_vbp * math.sqrt(vtail_psd * vbp_psd))
    if devices is None:
        devices = {MASTER: np.full_like(grid, frequency_psd)}
    else:
        frequency_psd = sum(np.asarray(psd, dtype=float) for psd in devices.values())
    return noise.NoiseInputs(
        corner="typ", band=6, code=52, frequency=F0, isf_phase={}, isf_gamma={}, q_max={},
        gamma_rms={}, gamma_dc={}, linearity=0.0, ring_white=white, ring_flicker=flicker,
        device_white={}, device_flicker={}, bias_frequency=grid, vtail_psd=np.full_like(grid, vtail_psd),
        vbp_psd=np.full_like(grid, vbp_psd), frequency_psd=np.full_like(grid, frequency_psd),
        vtail=0.5, vbp=0.9, gain_vtail=gain_vtail, gain_vbp=gain_vbp, replica=0.0, gain_supply=gain_supply,
        device_psd=devices)


def unity(f):
    return np.ones_like(np.asarray(f, dtype=float))


# ISF statistics

@pytest.mark.parametrize("offset", [0.0, 0.3])
def test_sinusoidal_isf_rms_and_dc(offset):
    phase = offset + 2 * np.pi * np.arange(16) / 16
    gamma = 0.8 * np.cos(phase) + 0.1

    rms, dc = noise.cycle_stats(phase, gamma)

    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=1e-9)
    assert dc == pytest.approx(0.1, rel=1e-9)


def test_isf_stats_do_not_depend_on_sample_order():
    phase = 2 * np.pi * np.arange(16) / 16
    gamma = np.sin(phase) + 0.25 * np.cos(2 * phase) - 0.05
    order = np.random.default_rng(3).permutation(16)

    assert noise.cycle_stats(phase[order], gamma[order]) == pytest.approx(noise.cycle_stats(phase, gamma))
    assert noise.cycle_stats(phase[::-1], gamma[::-1]) == pytest.approx(noise.cycle_stats(phase, gamma))


@pytest.mark.parametrize("phase, gamma", [([0, 1, 2], [1, 2, 3]), ([0, 1, 2, 3], [1, np.nan, 1, 1]),
                                          ([0, 1, 2, 3], [1, 2, 3])])
def test_isf_stats_refuse_too_few_or_garbled_samples(phase, gamma):
    with pytest.raises(ValueError):
        noise.cycle_stats(phase, gamma)


def test_periodic_interp_wraps_around_the_cycle():
    phase = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 3.0, 5.0, 7.0])
    # halfway between 6.0 and 0.5 + 2 pi
    middle = (6.0 + 0.5 + 2 * np.pi) / 2

    assert noise.periodic_interp(phase, values, middle) == pytest.approx(4.0)
    assert noise.periodic_interp(phase[::-1], values[::-1], 3.0) == pytest.approx(4.0)


# cyclostationary noise to phase noise

def test_stationary_white_noise_gives_hajimiri_formula():
    gamma_rms, q_max, white = 0.3, 20e-15, 4e-24
    phase = 2 * np.pi * np.arange(16) / 16
    slope = gamma_rms * math.sqrt(2) * np.cos(phase) / q_max

    coefficient, flicker = noise.cyclostationary(slope, np.full(16, white), np.zeros(16))
    offset = 1e6

    expected = gamma_rms ** 2 * white / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)
    assert inputs(white=coefficient).ring_phase_noise(offset) == pytest.approx(expected, rel=1e-9)
    assert flicker == 0


def test_flicker_upconverts_through_the_dc_of_the_isf():
    phase = 2 * np.pi * np.arange(16) / 16
    q_max, corner_k = 20e-15, 1e-17
    slope = (0.5 * np.cos(phase) + 0.04) / q_max

    _, flicker = noise.cyclostationary(slope, np.zeros(16), np.full(16, corner_k))

    assert flicker == pytest.approx((0.04 / q_max) ** 2 * corner_k, rel=1e-9)


def test_noise_modulated_in_step_with_the_isf_adds_to_the_white_part():
    # noise only where the ISF is large doubles the mean of slope^2 S against an even spread
    phase = 2 * np.pi * np.arange(16) / 16
    slope = np.cos(phase)
    even, _ = noise.cyclostationary(slope, np.full(16, 1.0), np.zeros(16))
    matched, _ = noise.cyclostationary(slope, 2 * slope ** 2, np.zeros(16))

    assert even == pytest.approx(0.5)
    assert matched == pytest.approx(0.75)


# dBc

def test_dbc_of_known_values():
    assert noise.dbc(1e-10) == pytest.approx(-100.0)
    assert noise.dbc(2e-10) == pytest.approx(-100 + 10 * math.log10(2))
    coefficient = 8 * np.pi ** 2 * 1e12 * 1e-10
    assert noise.dbc(inputs(white=coefficient).ring_phase_noise(1e6)) == pytest.approx(-100.0)


@pytest.mark.parametrize("value", [0.0, -1e-10, np.nan])
def test_dbc_refuses_non_positive(value):
    with pytest.raises(ValueError):
        noise.dbc(value)


# integration through the loop

def test_white_frequency_noise_through_a_first_order_high_pass():
    bandwidth, low, high = 2e6, 10e3, 25e6
    level = 1e-10
    # L(f) = level (1 MHz / f)^2 is white frequency noise
    ring = inputs(white=8 * np.pi ** 2 * 1e12 * level)
    error, vco = noise.first_order(bandwidth)

    result = noise.jitter_by_source(ring, error, vco, low, high)

    phase = 2 * level * 1e12 / bandwidth * (math.atan(high / bandwidth) - math.atan(low / bandwidth))
    assert result["ring"] == pytest.approx(math.sqrt(phase) / (2 * np.pi * F0), rel=1e-3)
    assert result["dac"] == 0
    assert result["reference"] == "ideal"


def test_dac_and_ring_paths_agree_on_the_same_frequency_noise():
    # fractional frequency noise S_y = 1e-22/Hz at the ring is L = f0^2 S_y / (2 f^2)
    s_y, gain = 1e-22, 1e9
    vtail_psd = s_y * (F0 / gain) ** 2
    dac = inputs(vtail_psd=vtail_psd, gain_vtail=gain)
    ring = inputs(white=8 * np.pi ** 2 * F0 ** 2 * s_y / 2)
    error, vco = noise.first_order(2e6)

    assert dac.dac_phase_noise(1e6) == pytest.approx(ring.ring_phase_noise(1e6), rel=1e-9)
    assert noise.jitter_by_source(dac, error, vco)["dac"] == pytest.approx(
        noise.jitter_by_source(ring, error, vco)["ring"], rel=1e-3)

    # closed form of the DAC path: S_y / (4 pi^2 fc) (atan(b/fc) - atan(a/fc))
    fc, low, high = 2e6, 10e3, 25e6
    expected = s_y / (4 * np.pi ** 2 * fc) * (math.atan(high / fc) - math.atan(low / fc))
    assert noise.jitter_by_source(dac, error, vco)["dac"] == pytest.approx(math.sqrt(expected), rel=1e-3)


def test_vtail_alone_is_kept_apart_from_the_joint_bias_path():
    # vbp noise that cancels vtail's exactly leaves no joint frequency noise
    cancelled = inputs(vtail_psd=1e-16, gain_vtail=1e10, vbp_psd=1e-16, gain_vbp=-1e10, correlation=1.0)
    result = noise.jitter_by_source(cancelled, *noise.first_order(2e6))
    alone = noise.jitter_by_source(inputs(vtail_psd=1e-16, gain_vtail=1e10), *noise.first_order(2e6))

    assert result["dac"] == pytest.approx(0.0, abs=1e-18)
    assert result["dac_vtail_alone"] == pytest.approx(alone["dac"], rel=1e-9)
    assert result["total"] == pytest.approx(result["ring"])


@pytest.mark.parametrize("ring_level, dac_level, larger", [(1e-10, 1e-20, "ring"), (1e-12, 1e-14, "dac")])
def test_total_is_the_root_sum_square_in_either_order(ring_level, dac_level, larger):
    both = inputs(white=8 * np.pi ** 2 * 1e12 * ring_level, vtail_psd=dac_level, gain_vtail=1e9)
    result = noise.jitter_by_source(both, *noise.first_order(2e6))

    smaller = "dac" if larger == "ring" else "ring"
    assert result[larger] > 3 * result[smaller]
    assert result["total"] == pytest.approx(math.hypot(result["ring"], result["dac"]), rel=1e-12)
    assert result["total"] > max(result["ring"], result["dac"])


def test_supply_jitter_goes_through_the_measured_transfer():
    gain = 150e6
    # a kick and an overshoot near the loop's bandwidth, as the supply step measured at typ
    measured = supply.SupplyTransfer(gain, ((-220e6, 8e-9), (-680e6, 60e-9), (410e6, 120e-9)))

    _, vco = noise.first_order(2e6)
    result = noise.jitter_by_source(inputs(gain_supply=gain), unity, vco, 10e3, 25e6, supply_transfer=measured)
    expected = supply.jitter_per_mv(measured, F0, vco, 10e3, 25e6)
    static = supply.jitter_per_mv(supply.SupplyTransfer(gain), F0, vco, 10e3, 25e6)
    assert result["supply_per_mv"] == pytest.approx(expected, rel=1e-9)
    assert result["supply_per_mv"] > 1.1 * static


def test_supply_jitter_without_a_step_takes_the_static_gain():
    gain = 150e6
    _, vco = noise.first_order(2e6)
    result = noise.jitter_by_source(inputs(gain_supply=gain), unity, vco, 10e3, 25e6)
    static = supply.jitter_per_mv(supply.SupplyTransfer(gain), F0, vco, 10e3, 25e6)
    assert result["supply_per_mv"] == pytest.approx(static, rel=1e-9)
    doubled = noise.jitter_by_source(inputs(gain_supply=2 * gain), unity, vco, 10e3, 25e6)
    assert doubled["supply_per_mv"] == pytest.approx(2 * static, rel=1e-9)


@pytest.mark.parametrize("transfer", [None, 3.0, lambda f: np.full_like(f, np.nan)])
def test_bad_transfer_fails(transfer):
    with pytest.raises(ValueError):
        noise.jitter_by_source(inputs(white=1.0), transfer, unity)


def test_scalar_transfer_is_accepted():
    result = noise.jitter_by_source(inputs(white=1.0), lambda f: 1.0, lambda f: 0.0)
    assert result["ring"] > 0


# kicks

def kicked_edges(shifts, period=1.25e-9, settle=1):
    """Ck edges of an unkicked and a kicked run, each kick moving later edges after a short transient."""
    count = noise.FIRST_EDGE + 2 + (len(shifts) + 1) * noise.KICK_SPACING
    reference = 5e-9 + period * np.arange(count)
    start = reference[noise.FIRST_EDGE + 1] + 0.3 * period
    kick_times = start + period * noise.KICK_SPACING * np.arange(len(shifts))
    late = np.zeros(count)
    for kick, shift in zip(kick_times, shifts):
        after = reference > kick
        late[after] += shift
        # a ringing part that is gone by the settle time
        first = np.flatnonzero(after)[:settle]
        late[first] += 0.4 * shift
    return reference, reference + late, kick_times, period


def test_kick_shifts_recover_each_kick():
    shifts = np.array([3e-12, -1e-12, 0.5e-12, 2e-12])
    reference, kicked, kick_times, period = kicked_edges(shifts)

    assert noise.kick_shifts(reference, kicked, kick_times, period) == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_fail_with_too_few_edges():
    shifts = np.array([3e-12, -1e-12])
    reference, kicked, kick_times, period = kicked_edges(shifts)

    with pytest.raises(SimulationError):
        noise.kick_shifts(reference[:30], kicked[:30], kick_times, period)
    with pytest.raises(SimulationError):
        # the run ends two cycles after the last kick
        short = np.searchsorted(reference, kick_times[-1] + 2 * period)
        noise.kick_shifts(reference[:short], kicked[:short], kick_times, period)


@pytest.mark.parametrize("second, expected", [(6e-12, 0.0), (5e-12, -1 / 6), (7e-12, 1 / 6)])
def test_kick_linearity_compares_the_doubled_kick_with_twice_the_first(second, expected):
    reference, kicked, kick_times, period = kicked_edges(np.array([3e-12, second, 1e-12]))

    assert noise.kick_linearity(reference, kicked, kick_times, period) == pytest.approx(expected, abs=0.03)


def test_kick_phase_after_the_edge_before():
    edges = np.array([0.0, 1.0, 2.0, 3.0])

    assert noise.kick_phases(edges, np.array([1.25, 2.5])) == pytest.approx([np.pi / 2, np.pi])
    with pytest.raises(SimulationError):
        noise.kick_phases(edges, np.array([3.5]))


def test_kick_schedule_interleaves_kinds_and_repeats_the_first_doubled():
    period = 1e-9
    kicks = noise.kick_schedule(period, 50e-9)
    assert 20 <= len(kicks) <= 50
    assert len(kicks) == noise.PHASES * len(noise.KINDS) + 1
    assert [k[0] for k in kicks[2:4]] == list(noise.KINDS[1:])
    assert np.all(np.diff([k[3] for k in kicks]) > (noise.KICK_SPACING - 1) * period)
    first, double = kicks[0], kicks[1]
    assert (double[0], double[1], double[2]) == (first[0], first[1], 2 * first[2])
    assert (double[3] - first[3]) / period == pytest.approx(noise.KICK_SPACING)
    for kind in noise.KINDS:
        phases = sorted({k[1] for k in kicks if k[0] == kind})
        assert phases == list(range(noise.PHASES))


@pytest.mark.parametrize("drift", [0.0, -2e-4, 2e-4])
def test_kick_phases_stay_spread_when_the_period_is_off(drift):
    # the ring's real period differs from the estimate by drift, relative
    period = 1e-9
    kicks = noise.kick_schedule(period, 0.0)
    for kind in noise.KINDS:
        times = np.array([k[3] + noise.KICK_WIDTH / 2 for k in kicks if k[0] == kind and k[2] == noise.KICK_CHARGE])
        phases = np.sort((times / (period * (1 + drift))) % 1)
        gaps = np.diff(np.concatenate([phases, phases[:1] + 1]))
        assert gaps.max() < 2 / noise.PHASES


# .noise output

def write_spectrum(path, f, psd):
    # wrdata repeats the scale before each vector, and .noise writes the density
    np.savetxt(path, np.column_stack([f, np.sqrt(psd)]))


def test_fit_noise_white_and_flicker():
    f = np.logspace(3, 9, 31)
    white, flicker = noise.fit_noise(f, 2e-24 + 3e-18 / f)

    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_read_spectrum_reads_a_good_file(tmp_path):
    f = np.logspace(3, 9, 31)
    write_spectrum(tmp_path / "n.txt", f, 1e-24 + 1e-18 / f)
    read_f, psd = noise.read_spectrum(tmp_path / "n.txt")
    assert read_f == pytest.approx(f)
    assert psd == pytest.approx(1e-24 + 1e-18 / f, rel=1e-6)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_garbled_noise_output_fails(tmp_path):
    (tmp_path / "text.txt").write_text("onoise_spectrum\nnot a number\n")
    with pytest.raises(SimulationError):
        noise.read_spectrum(tmp_path / "text.txt")

    f = np.logspace(3, 9, 21)
    write_spectrum(tmp_path / "short.txt", f, 1e-24 + 0 * f)
    with pytest.raises(SimulationError):
        noise.read_spectrum(tmp_path / "short.txt")


@pytest.mark.parametrize("psd", [np.full(31, np.nan), np.full(31, -1e-24), np.zeros(31)])
def test_garbled_noise_values_fail(psd):
    with pytest.raises(SimulationError):
        noise.fit_noise(np.logspace(3, 9, 31), psd)


# band search on a tuning table

@pytest.mark.parametrize("flip", [False, True])
def test_tuning_point_picks_the_nearer_band_in_either_row_order(tmp_path, flip):
    rows = [(5, 0, 600.0), (5, 32, 700.0), (5, 63, 790.0),
            (6, 0, 700.0), (6, 32, 780.0), (6, 63, 860.0), (7, 0, 790.0), (7, 32, 880.0), (7, 63, 960.0)]
    if flip:
        rows = rows[::-1]
    path = tmp_path / "tuning.csv"
    path.write_text("band,code,f_mhz\n" + "".join(f"{b},{c},{f}\n" for b, c, f in rows))

    band, code = noise.tuning_point(path)
    assert band == 6
    assert code == round(32 + 31 * 20 / 80)


def test_tuning_point_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,frequency\n1,2\n")
    with pytest.raises(SimulationError):
        noise.tuning_point(path)
    with pytest.raises(SimulationError):
        noise.tuning_point(tmp_path / "absent.csv")


# phase noise table

def test_csv_columns_and_values(tmp_path):
    level = 1e-10
    table = tmp_path / "pn.csv"
    devices = {MASTER: np.full_like(GRID, 3e-2), LOAD: np.full_like(GRID, 1e-2)}
    noise.write_csv(table, inputs(white=8 * np.pi ** 2 * 1e12 * level, devices=devices),
                    unity, lambda f: 1 / (2j * np.pi * np.asarray(f)))
    data = np.genfromtxt(table, delimiter=",", names=True, comments="#")

    assert data.dtype.names == ("frequency_hz", "ring_free_dbc", "dac_free_dbc", "vtail_free_dbc",
                                "replica_free_dbc", "ring_loop_dbc", "dac_loop_dbc", "vtail_loop_dbc",
                                "replica_loop_dbc", "total_loop_dbc")
    at = np.argmin(np.abs(data["frequency_hz"] - 1e6))
    assert data["frequency_hz"][at] == pytest.approx(1e6)
    assert data["ring_free_dbc"][at] == pytest.approx(-100.0, abs=1e-3)
    # 3e-2 Hz^2/Hz of frequency noise is L = S / (2 f^2)
    assert data["vtail_free_dbc"][at] == pytest.approx(10 * math.log10(3e-2 / 2e12), abs=1e-3)
    assert data["vtail_free_dbc"] - data["replica_free_dbc"] == pytest.approx(10 * math.log10(3), abs=1e-3)
    # open loop in the VCO path: loop columns equal the free-running ones
    for name in ("dac", "vtail", "replica"):
        assert data[f"{name}_loop_dbc"] == pytest.approx(data[f"{name}_free_dbc"], abs=1e-3)
    parts = 10 * np.log10(10 ** (data["vtail_loop_dbc"] / 10) + 10 ** (data["replica_loop_dbc"] / 10))
    assert data["dac_loop_dbc"] == pytest.approx(parts, abs=1e-3)
    total = 10 * np.log10(10 ** (data["ring_loop_dbc"] / 10) + 10 ** (data["dac_loop_dbc"] / 10))
    assert data["total_loop_dbc"] == pytest.approx(total, abs=1e-3)


def test_csv_needs_both_sources(tmp_path):
    with pytest.raises(SimulationError):
        noise.write_csv(tmp_path / "pn.csv", inputs(white=1.0, devices={MASTER: np.full_like(GRID, 1e-2)}),
                        unity, unity)


# DAC and bias by source

@pytest.mark.parametrize("path, source, part", [
    ("xring.xreplica.xmload.nsg13_lv_pmos", "replica", "replica"),
    ("xring.xreplica.xrswing.nr1", "replica", "replica"),
    ("xdac.xtail.xm14.nsg13_lv_nmos", "vtail", "tail"),
    ("xdac.xtail.xc1.r1", "vtail", "tail"),
    ("xdac.xband.xm1.nsg13_lv_nmos", "vtail", "band"),
    ("xdac.xfine.xm3.nsg13_lv_nmos", "vtail", "fine"),
    ("xbias.xcore.xm5.nsg13_lv_nmos", "vtail", "bias"),
    ("xring.xstage2.xmload_n.nsg13_lv_pmos", "other", "ring"),
    ("xbuf_code5.xp1.nsg13_lv_pmos", "other", "bench"),
    ("rnoise_input", "other", "bench"),
])
def test_devices_go_to_their_source(path, source, part):
    assert noise.device_source(path) == (source, part)


@pytest.mark.parametrize("path", ["xfoo.xm1.nsg13_lv_nmos", "xring.xreplicas.xm1.nsg13_lv_nmos",
                                  "xring.vbp", "xdacx.xm1", "xring", "rnoise_input2", ""])
def test_unknown_devices_fail(path):
    with pytest.raises(SimulationError):
        noise.device_source(path)


def test_device_path_drops_the_type_letter():
    assert noise.device_path("onoise_n.xring.xreplica.xmload.nsg13_lv_pmos") == "xring.xreplica.xmload.nsg13_lv_pmos"
    assert noise.device_path("onoise_r.xdac.xtail.xc1.r1") == "xdac.xtail.xc1.r1"
    assert noise.device_path("onoise_rnoise_input") == "rnoise_input"


def noise_plot(*drop):
    """Names and columns of a noise1 plot with two devices, their generators and the total."""
    f = np.logspace(3, 9, 31)
    master = 3e3 * np.sqrt(1 + 1e6 / f)
    load = 1e3 * np.ones_like(f)
    columns = {"frequency": f, "inoise_spectrum": 2 * master,
               f"onoise_n.{MASTER}": master, f"onoise_n.{MASTER}_flicker": master * np.sqrt(1e6 / (f + 1e6)),
               f"onoise_n.{MASTER}_idid": master * np.sqrt(f / (f + 1e6)),
               f"onoise_n.{LOAD}": load, f"onoise_n.{LOAD}_idid": load,
               "onoise_spectrum": np.sqrt(master ** 2 + load ** 2)}
    for name in drop:
        columns.pop(name)
    return list(columns), columns


def test_device_noise_keeps_device_totals_only():
    f, total, devices = noise.device_noise(*noise_plot())

    assert sorted(devices) == sorted([MASTER, LOAD])
    assert devices[LOAD] == pytest.approx(np.full(31, 1e6))
    assert devices[MASTER] == pytest.approx(9e6 * (1 + 1e6 / f))
    assert noise.check_split(devices, total, "plot") == pytest.approx(1.0)


@pytest.mark.parametrize("drop", ["onoise_spectrum", "frequency"])
def test_device_noise_without_its_total_or_scale_fails(drop):
    with pytest.raises(SimulationError):
        noise.device_noise(*noise_plot(drop))


def test_a_missing_device_fails_the_sum():
    f, total, devices = noise.device_noise(*noise_plot(f"onoise_n.{LOAD}", f"onoise_n.{LOAD}_idid"))

    assert list(devices) == [MASTER]
    with pytest.raises(SimulationError):
        noise.check_split(devices, total, "plot")


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1.02, True), (0.98, True), (1.05, False), (0.95, False)])
def test_split_check_tolerance_both_ways(scale, passes):
    total = np.array([4.0, 2.0, 1.0])
    parts = {"a": 0.5 * total, "b": (scale - 0.5) * total}
    if passes:
        noise.check_split(parts, total, "test")
    else:
        with pytest.raises(SimulationError):
            noise.check_split(parts, total, "test")


@pytest.mark.parametrize("parts, total", [({}, 1.0), ({"a": np.nan}, 1.0), ({"a": 1.0}, 0.0),
                                          ({"a": np.ones(3)}, np.ones(4)), ({"a": 1.0}, np.nan)])
def test_split_check_refuses_missing_or_garbled_input(parts, total):
    with pytest.raises(SimulationError):
        noise.check_split(parts, total, "test")


def write_raw(path, columns, points=None, flags="real"):
    names = list(columns)
    count = len(names)
    points = len(next(iter(columns.values()))) if points is None else points
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for j in range(len(columns[names[0]])):
        lines.append(f" {j}\t{columns[names[0]][j]:.15e}")
        lines += [f"\t{columns[name][j]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def test_read_raw_round_trip(tmp_path):
    names, columns = noise_plot()
    write_raw(tmp_path / "d.raw", columns)
    read_names, read_columns = noise.read_raw(tmp_path / "d.raw")

    assert read_names == names
    for name in names:
        assert read_columns[name] == pytest.approx(columns[name], rel=1e-12)


def test_read_raw_refuses_garbled_files(tmp_path):
    _, columns = noise_plot()
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "points.raw", columns, points=30)
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "points.raw")
    write_raw(tmp_path / "complex.raw", columns, flags="complex")
    with pytest.raises(SimulationError):
        noise.read_raw(tmp_path / "complex.raw")
    write_raw(tmp_path / "word.raw", columns)
    text = (tmp_path / "word.raw").read_text()
    for name, garbled in (("word", text.replace("e+03\n", "e+0x\n", 1)), ("nan", text.replace("1.000000000000000e+03", "nan", 1)),
                          ("cut", text[:len(text) // 2])):
        (tmp_path / f"{name}.raw").write_text(garbled)
        with pytest.raises(SimulationError):
            noise.read_raw(tmp_path / f"{name}.raw")


def test_dac_split_known_answer_through_a_first_order_loop():
    # flat frequency noise S (Hz^2/Hz) is S_y = S / f0^2, and a first-order loop of fc gives
    # S_y / (4 pi^2 fc) (atan(b/fc) - atan(a/fc)) of timing variance
    fc, low, high = 2e6, 10e3, 25e6
    vtail, replica = 4e-2, 1e-2
    result = noise.dac_by_source(inputs(devices={MASTER: np.full_like(GRID, vtail), LOAD: np.full_like(GRID, replica)}),
                                 noise.first_order(fc)[1], low, high)

    def expected(psd):
        return math.sqrt(psd / F0 ** 2 / (4 * np.pi ** 2 * fc) * (math.atan(high / fc) - math.atan(low / fc)))

    assert result["sources"]["vtail"] == pytest.approx(expected(vtail), rel=1e-3)
    assert result["sources"]["replica"] == pytest.approx(expected(replica), rel=1e-3)
    assert result["sources"]["vtail"] == pytest.approx(2 * result["sources"]["replica"], rel=1e-9)
    assert result["total"] == pytest.approx(expected(vtail + replica), rel=1e-3)
    assert result["parts"] == pytest.approx({"tail": expected(vtail), "replica": expected(replica)}, rel=1e-3)
    assert result["devices"][LOAD] == pytest.approx(expected(replica), rel=1e-3)


@pytest.mark.parametrize("vtail, replica", [(4e-2, 1e-3), (1e-3, 4e-2)])
def test_dac_split_keeps_each_source_in_its_place_in_either_order(vtail, replica):
    devices = {MASTER: np.full_like(GRID, vtail), LOAD: np.full_like(GRID, replica)}
    result = noise.dac_by_source(inputs(devices=devices), unity)

    larger, smaller = ("vtail", "replica") if vtail > replica else ("replica", "vtail")
    assert result["sources"][larger] == pytest.approx(math.sqrt(40) * result["sources"][smaller], rel=1e-9)
    assert result["total"] ** 2 == pytest.approx(sum(v ** 2 for v in result["sources"].values()), rel=1e-9)


def test_a_shared_device_that_cancels_counts_with_its_own_spectrum():
    # a bias core whose noise reaches vtail and vbp and nearly cancels has a small spectrum of its own
    devices = {"xbias.xcore.xm5.nsg13_lv_nmos": np.full_like(GRID, 1e-4), MASTER: np.full_like(GRID, 1e-2),
               LOAD: np.full_like(GRID, 1e-2)}
    result = noise.dac_by_source(inputs(devices=devices), unity)

    assert result["parts"]["bias"] == pytest.approx(0.1 * result["parts"]["tail"], rel=1e-9)
    assert result["sources"]["vtail"] == pytest.approx(math.sqrt(1.01) * result["sources"]["replica"], rel=1e-9)


@pytest.mark.parametrize("garble", ["scale", "drop", "none"])
def test_dac_split_fails_when_devices_do_not_add_to_the_total(garble):
    split = inputs(devices={MASTER: np.full_like(GRID, 4e-2), LOAD: np.full_like(GRID, 1e-2)})
    if garble == "scale":
        split.device_psd[LOAD] = 0.5 * split.device_psd[LOAD]
    elif garble == "drop":
        split.device_psd.pop(LOAD)
    else:
        split.device_psd = {}
    with pytest.raises(SimulationError):
        noise.dac_by_source(split, unity)


def test_dac_split_fails_on_an_unknown_device():
    split = inputs(devices={MASTER: np.full_like(GRID, 4e-2), "xstray.xm1.nsg13_lv_nmos": np.full_like(GRID, 1e-2)})
    with pytest.raises(SimulationError):
        noise.dac_by_source(split, unity)


# saved inputs

def test_inputs_round_trip(tmp_path):
    original = inputs(white=3.0, flicker=2.0, vtail_psd=1e-16, gain_vtail=8e9, gain_supply=1e8)
    original.isf_phase = {"out": np.array([0.0, 1.0])}
    original.isf_gamma = {"out": np.array([0.5, -0.5])}
    original.save(tmp_path / "inputs.json")
    loaded = noise.NoiseInputs.load(tmp_path / "inputs.json")

    assert loaded.ring_phase_noise(1e6) == pytest.approx(original.ring_phase_noise(1e6))
    assert loaded.dac_phase_noise(1e6) == pytest.approx(original.dac_phase_noise(1e6))
    assert loaded.isf_gamma["out"] == pytest.approx([0.5, -0.5])
    assert loaded.device_psd[MASTER] == pytest.approx(original.device_psd[MASTER])


def test_garbled_inputs_file_fails(tmp_path):
    (tmp_path / "inputs.json").write_text('{"corner": "typ"}')
    with pytest.raises(SimulationError):
        noise.NoiseInputs.load(tmp_path / "inputs.json")
    with pytest.raises(SimulationError):
        noise.NoiseInputs.load(tmp_path / "absent.json")


# held stage

STAGE = """** sch_path: stage.sch
.subckt ring_stage inp inn vtail rst outp outn VDD VSS
*.PININFO inp:I
XMtail ctail vtail VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=6
XMinp outn inp ctail VSS sg13_lv_nmos w=60u l=0.26u ng=8 m=1
XMload_n outn VSS VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 m=1
XCout_n outn VSS cap_cmim w=6u l=6u m=1
Cwire_ctail ctail VSS 58f m=1
.ends
"""


def test_held_stage_puts_an_ammeter_in_each_transistor_drain(tmp_path):
    (tmp_path / "ring_stage.spice").write_text(STAGE)
    ports, devices = noise.stage_netlist(tmp_path / "ring_stage.spice")
    lines, sensed = noise.held_stage(ports, devices, ["a_p", "a_n", "vtail", "VSS", "b_p", "b_n", "VDD", "VSS"],
                                     "s2", True)

    assert sensed == [("s2_mtail", "s2_ctail", "0"), ("s2_minp", "b_n", "s2_ctail"), ("s2_mload_n", "b_n", "vdd")]
    assert "vam_s2_minp drain_s2_minp b_n 0" in lines
    assert "xs2_minp drain_s2_minp a_p s2_ctail 0 sg13_lv_nmos w=60u l=0.26u ng=8 m=1" in lines
    assert "xs2_cout_n b_n 0 cap_cmim w=6u l=6u m=1" in lines
    # a wire estimate stays a capacitor, with no ammeter
    assert "cs2_wire_ctail s2_ctail 0 58f m=1" in lines
    assert not any(label == "s2_wire_ctail" for label, _, _ in sensed)


def test_held_stage_refuses_an_element_it_cannot_rename(tmp_path):
    (tmp_path / "ring_stage.spice").write_text(STAGE.replace("Cwire_ctail ctail VSS 58f m=1", "Rwire ctail VSS 1k m=1"))
    ports, devices = noise.stage_netlist(tmp_path / "ring_stage.spice")
    with pytest.raises(SimulationError):
        noise.held_stage(ports, devices, ["a_p", "a_n", "vtail", "VSS", "b_p", "b_n", "VDD", "VSS"], "s2", True)


def test_held_stage_refuses_a_wrong_port_count(tmp_path):
    (tmp_path / "ring_stage.spice").write_text(STAGE)
    ports, devices = noise.stage_netlist(tmp_path / "ring_stage.spice")
    with pytest.raises(SimulationError):
        noise.held_stage(ports, devices, ["a_p", "a_n"], "s2", True)


def test_missing_or_empty_stage_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.stage_netlist(tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SimulationError):
        noise.stage_netlist(tmp_path / "empty.spice")


# model bench

@pytest.mark.parametrize("corner, runs", [("typ", True), ("slow", False), ("fast", False), ("slow_cold", False)])
def test_model_bench_prints_jitter_by_source_at_typ_alone(tmp_path, monkeypatch, corner, runs):
    import model as bench
    from rakkel.model import Parameters

    devices = {MASTER: np.full_like(GRID, 4e-2), LOAD: np.full_like(GRID, 1e-2),
               "xbias.xcore.xm5.nsg13_lv_nmos": np.full_like(GRID, 1e-2)}
    calls = []
    monkeypatch.setattr(noise, "ring_and_dac_noise",
                        lambda ctx, band, code: calls.append((band, code)) or inputs(white=1e3, devices=devices,
                                                                                 gain_supply=150e6))
    # a fitted lock in band 7 at code 35.04, in the nominal loop
    nominal = Parameters.nominal()
    monkeypatch.setattr(bench.Linear, "at_point", classmethod(lambda cls, params, point, p=16: cls(nominal)))
    lock = type("Point", (), {"band": 7, "code": 35.04})()
    params = type("Parameters", (), {"point": lambda self, n: lock if n == 16 else None})()
    ctx = type("Context", (), {"corner": corner, "dir": tmp_path})()
    # the supply step at typ, with a kick and an overshoot; a static gain elsewhere
    import ring_supply
    from rakkel import supply
    steps = []
    measured = supply.SupplyTransfer(150e6, ((-220e6, 8e-9), (-680e6, 60e-9), (410e6, 120e-9)))
    monkeypatch.setattr(ring_supply, "measure_transfer", lambda ctx, band, code: steps.append((band, code)) or {
        "transfer": measured, "figures": {"kick_pct_per_pct": -0.45}})
    result = bench.noise_figures(ctx, params)

    if not runs:
        assert result is None and calls == [] and steps == []
        return
    _, figures = result
    assert calls == [(7, 35.04)]
    if corner == "typ":
        assert steps == [(7, 35)]
        assert figures["supply_ps_per_mv"] > 1.1 * figures["supply_static_ps_per_mv"]
    else:
        assert steps == [] and "supply_ps_per_mv" not in figures
    assert figures["supply_static_ps_per_mv"] > 0
    assert figures["jitter_vtail_ps"] == pytest.approx(math.sqrt(5) * figures["jitter_replica_ps"], rel=1e-9)
    assert figures["jitter_bias_ps"] == pytest.approx(figures["jitter_replica_ps"], rel=1e-9)
    assert figures["jitter_dac_ps"] ** 2 == pytest.approx(figures["jitter_vtail_ps"] ** 2
                                                          + figures["jitter_replica_ps"] ** 2, rel=1e-6)
    assert figures["jitter_rms_ps"] ** 2 == pytest.approx(figures["jitter_ring_ps"] ** 2
                                                          + figures["jitter_dac_ps"] ** 2, rel=1e-9)
    assert 0 < figures["jitter_ring_ps"] < figures["jitter_rms_ps"]
    assert (tmp_path / "phase_noise.csv").exists()


def test_stand_alone_run_prints_the_split_from_saved_inputs(tmp_path, monkeypatch, capsys):
    devices = {MASTER: np.full_like(GRID, 4e-2), LOAD: np.full_like(GRID, 1e-2)}
    saved = inputs(white=1e3, vtail_psd=1e-16, gain_vtail=1e9, devices=devices)
    for kind in noise.KINDS:
        saved.q_max[kind], saved.gamma_rms[kind], saved.gamma_dc[kind] = 1e-14, 0.5, 0.1
    saved.save(tmp_path / "inputs.json")
    monkeypatch.setenv("RAKKEL_RUN", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)

    noise.main(["--inputs", str(tmp_path / "inputs.json")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    assert float(printed["dac_vtail_ps"]) == pytest.approx(2 * float(printed["dac_replica_ps"]), rel=1e-4)
    assert float(printed["dac_part_tail_ps"]) == pytest.approx(float(printed["dac_vtail_ps"]), rel=1e-6)
    assert "dac_other_ps" not in printed
    assert (tmp_path / "run" / "phase_noise.csv").exists()
