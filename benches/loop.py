"""Closed loop at 800 MHz: block fits, settling run, transistor run."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import ringdac  # noqa: E402
from rakkel import decks, meas  # noqa: E402
from rakkel.spice import ROOT, Context, SimulationError, bench_main, emit  # noqa: E402

CELLS = [
    "bias_core", "dac_band", "dac_fine", "dac_tail",
    "ring_stage", "ring_replica", "ring_buffer",
    "det_pfd", "det_modosc", "det_dirlatch",
    "cnt_bit", "cnt_carry",
    "div_tspc2", "div_count",
]

F_REF = 50e6
T_REF = 1 / F_REF
N_RATIO = 16
MSEL = (N_RATIO - 8) // 2
P_ACQUIRE = 0b01
P_LOCK = 0b10
PRESET_OFFSET = 4
PHASE_ERROR = 3e-9
TARGET_MHZ = 800
SEARCH_BANDS = (4, 5, 6, 7)
FIT_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
CODE_BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
SETTLE_PROBES = ["ref", "fb", "vtail", "ca_locked", "hold", "psel1", "psel0",
                 *CODE_BITS, "sat_hi", "sat_lo", "xcore.dir", "xcore.modify"]
TRANSISTOR_PROBES = ["ref", "fb", "ck", *CODE_BITS]
TRANSISTOR_INNER = {"modify": "xpll.xcore.modify", "dir": "xpll.xcore.dir", "vtail": "xpll.vtail"}

# ring edges: frequencies are taken from edge 40 on, after the ring's own settling
FIRST_EDGE = ringdac.FIRST_EDGE
FIT_EDGES = 12
SNAPSHOT_EDGE = 48

# settling run: controller built with a 32-cycle settle, then a fixed count after hold falls
FIRST_REF = 10e-9
RESET_END = 41e-9
SETTLE_EDGES = 32
START_EDGES = 4
AFTER_HOLD_CYCLES = 120
SETTLE_JUDGED = 40
# Print step and step limit. With 200 ps the fast settling run collapsed (at 3.04 us, and at
# 1.67 us with rshunt); with 100 ps it runs to the end at every corner.
SETTLE_STEP = 100e-12
# Trap keeps the XSPICE trtol at 7, because the bridges carry no picosecond timing.
# rshunt ties every node to ground through 1 Tohm: without it the time step collapsed at
# typ and fast in runs that other small changes let through (settling-run time-step note).
# optran finds the operating point by a 5 ns transient instead of gmin and source stepping.
SETTLE_OPTIONS = """\
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 xtrtol=7 rshunt=1e12 klu
.option optran 0 0 0 100p 5n 0
"""

# transistor run
HOLD_EDGES = 16
TRANSISTOR_CYCLES = 10
STEPS_PER_CYCLE = 200
# hold falls 0.5 ns after the REF edge before the release, later than the controller's 0.2 ns,
# so that the held control line never races that edge
CONTROL_DELAY = 0.5e-9
# The limit cycle's mean phase error is near zero. The run starts just past the dead zone on
# the DN side, so the first comparison borrows from the cleared pre-counter at once.
START_ERROR = -60e-12
# REF edge to div_rst at the PLL through d_cosim, bridge and kit buffer (ctrl_smoke, typ)
RELEASE_DELAY = 0.2e-9
DEAD_ZONE_LIMIT = 60e-12
PHASE_TOLERANCE = 1e-9


@dataclass
class Fit:
    band: int
    codes: np.ndarray
    vtail: np.ndarray
    freq: np.ndarray
    lock_code: float
    divider_count: int
    divider_delay: float

    def frequency_at(self, vtail):
        return float(np.interp(vtail, self.vtail, self.freq))

    def frequency_at_code(self, code):
        return self.frequency_at(np.interp(code, self.codes, self.vtail[1:-1]))


@dataclass
class Snapshot:
    code: int
    frequency: float
    vtail: float
    nodes: dict


def main():
    ctx = Context("loop", CELLS)
    fit = fit_blocks(ctx)

    # the settling run and the snapshot and transistor run all start from the fit
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, ctx, fit)
        transistors = pool.submit(lambda: transistor_run(ctx, fit, snapshot(ctx, fit)))
        settle = settling.result()
        transistor = transistors.result()
    locked = settle["locked"] and transistor["locked"]

    emit("band", fit.band)
    emit("fit_lock_code", fit.lock_code)
    emit("divider_count", fit.divider_count)
    emit("divider_delay_ps", fit.divider_delay * 1e12)
    emit("settle_locked", int(settle["locked"]))
    emit("settle_phase_worst_ps", settle["phase_worst"] * 1e12)
    emit("settle_freq_error_ppm", settle["freq_error"] * 1e6)
    emit("settle_first_error_ps", settle["first_error"] * 1e12)
    emit("settle_first_direction_ok", int(settle["first_direction_ok"]))
    emit("settle_code", settle["code"])
    emit("settle_code_span", settle["code_max"] - settle["code_min"])
    emit("settle_controller_locked", int(settle["controller_locked"]))
    emit("settle_lock_time_us", settle["lock_time"] * 1e6)
    emit("settle_static_phase_ps", settle["static_phase"] * 1e12)
    emit("settle_vtail_v", settle["vtail"])
    emit("transistor_start_code", transistor["start_code"])
    emit("fit_error_pct", transistor["fit_error"] * 100)
    emit("transistor_first_error_ps", transistor["first_error"] * 1e12)
    emit("transistor_first_error_planned_ps", transistor["first_error_planned"] * 1e12)
    emit("transistor_locked", int(transistor["locked"]))
    emit("transistor_phase_worst_ps", transistor["phase_worst"] * 1e12)
    emit("transistor_freq_error_ppm", transistor["freq_error"] * 1e6)
    emit("transistor_count_ok", int(transistor["count_ok"]))
    emit("transistor_code_up", transistor["code_up"])
    emit("transistor_code_down", transistor["code_down"])
    emit("transistor_pulses", transistor["pulses"])
    emit("transistor_correction_ok", int(transistor["correction_ok"]))
    emit("period_jitter_pp_ps", transistor["jitter_pp"] * 1e12)
    emit("power_mw", transistor["power"] * 1e3)
    emit("locked", int(locked))
    fit_runs = [name for name in ctx.cpu_by_run if name.startswith("fit_")]
    emit("fit_cpu_s", sum(ctx.cpu_by_run[name] for name in fit_runs))
    emit("settle_cpu_s", ctx.cpu_by_run["settle"])
    emit("snapshot_cpu_s", ctx.cpu_by_run["snapshot"])
    emit("transistor_cpu_s", ctx.cpu_by_run["transistor"])
    emit("cpu_s", ctx.cpu_s)


# block fits

def fit_circuit(ctx):
    """Ring on its DAC with the PLL's own ck load: tile, wire and the divider held in reset."""
    base = ringdac.circuit(ctx)
    stand_in = "xdivider_in divider_out ck tile 0 sg13g2_inv_1"
    if stand_in not in base:
        raise SimulationError("ringdac circuit has no divider stand-in to replace")
    divider = "\n".join([
        f'.include "{ROOT / "spice/divider.spice"}"',
        "xdivider ck msel2 zero zero div_hold divider_fb tile 0 divider",
        "cw_ck ck 0 10f",
        "vmsel msel_level 0 dc {vdd}",
        "xmsel msel2 msel_level tile 0 sg13g2_buf_1",
        "vzero zero_level 0 dc 0",
        "xzero zero zero_level tile 0 sg13g2_buf_1",
        "vdiv_hold div_hold_level 0 dc {vdd}",
        "xdiv_hold div_hold div_hold_level tile 0 sg13g2_buf_1",
    ]).replace("{vdd}", f"{ctx.vdd:g}")
    return base.replace(stand_in, divider)


def measure_with_vtail(name, vdd, guess_mhz, spread):
    """Frequency from edge 40 on, with vtail averaged over the same edges."""
    steps = ringdac.measure(name, vdd, guess_mhz, FIRST_EDGE, FIT_EDGES, spread)[:-1]
    return steps + [f"meas tran {name}_vtail avg v(vtail) from=$&{name}_ta to=$&{name}_tb",
                    f"print {name}_vtail", "destroy all"]


def fit_blocks(ctx):
    """Ring on its DAC near 800 MHz and the divider's count and delay, at this corner."""
    vdd = ctx.vdd
    base = fit_circuit(ctx).replace(".save v(ck)", ".save v(vtail) v(ck)")

    steps = []
    for band in SEARCH_BANDS:
        steps += ringdac.set_code(vdd, band, 32)
        steps += measure_with_vtail(f"f_b{band}", vdd, TARGET_MHZ, 0.3)
    with ThreadPoolExecutor(max_workers=2) as pool:
        divider = pool.submit(divider_timing, ctx)
        results = ctx.run("fit_bands", base + ringdac.control(steps))
        found = {band: ringdac.need(results, f"f_b{band}") / 1e6 for band in SEARCH_BANDS}
        band = min(found, key=lambda b: abs(found[b] - TARGET_MHZ))

        # coarse codes in three runs side by side, then the codes around the lock
        def sweep(name, codes):
            steps = []
            for code in codes:
                steps += ringdac.set_code(vdd, band, code)
                steps += measure_with_vtail(f"f_c{code}", vdd,
                                            found[band] * (0.9 + 0.2 * code / 63), 0.2)
            return ctx.run(name, base + ringdac.control(steps))

        with ThreadPoolExecutor(max_workers=3) as sweeps:
            for part in sweeps.map(sweep, [f"fit_codes{k}" for k in range(3)],
                                   [FIT_CODES[k::3] for k in range(3)]):
                results.update(part)
        coarse = table(results, FIT_CODES)
        fine = fine_codes(float(np.interp(TARGET_MHZ * 1e6, coarse[0], FIT_CODES)))
        with ThreadPoolExecutor(max_workers=2) as sweeps:
            for part in sweeps.map(sweep, ["fit_fine0", "fit_fine1"], [fine[0::2], fine[1::2]]):
                results.update(part)
        count, delay = divider.result()

    codes = sorted(FIT_CODES + tuple(fine))
    freq, vtail = table(results, codes)
    return make_fit(band, codes, freq, vtail, count, delay)


def table(results, codes):
    freq = np.array([ringdac.need(results, f"f_c{code}") for code in codes])
    vtail = np.array([ringdac.need(results, f"f_c{code}_vtail") for code in codes])
    return freq, vtail


def fine_codes(lock_code):
    """Codes next to the lock, where an 8-code chord is 0.06 % off the ring at typ."""
    low = int(np.floor(lock_code))
    return [code for code in range(low - 1, low + 3) if 0 <= code <= 63 and code not in FIT_CODES]


def make_fit(band, codes, freq, vtail, count, delay):
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vtail) <= 0):
        raise SimulationError(f"band {band} does not rise with code: {freq} {vtail}")
    if not freq[0] <= TARGET_MHZ * 1e6 <= freq[-1]:
        raise SimulationError(f"band {band} spans {freq[0]/1e6:.1f} to {freq[-1]/1e6:.1f} MHz")
    lock_code = float(np.interp(TARGET_MHZ * 1e6, freq, codes))

    # table edges held flat beyond the measured span
    span = vtail[-1] - vtail[0]
    vtail_points = np.concatenate([[vtail[0] - span], vtail, [vtail[-1] + span]])
    freq_points = np.concatenate([[freq[0]], freq, [freq[-1]]])
    return Fit(band=band, codes=np.array(codes), vtail=vtail_points, freq=freq_points,
               lock_code=lock_code, divider_count=count, divider_delay=delay)


def divider_timing(ctx):
    """Which ck edge after release gives the first fb edge, and its delay, at 800 MHz."""
    vdd = ctx.vdd
    period = 1 / (TARGET_MHZ * 1e6)
    first_ck = 1e-9
    # halfway between two ck edges, so the count is not a race
    release = first_ck + 1.5 * period
    deck = "* divider count and delay\n" + ctx.includes("divider") + f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vck_source ck_source 0 pulse(0 {vdd} {first_ck:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
xck_driver ck ck_source VDD 0 sg13g2_buf_4
vmsel msel_level 0 {vdd}
vzero zero_level 0 0
vrst rst_source 0 pwl(0 {vdd} {release - 25e-12:.6g} {vdd} {release + 25e-12:.6g} 0)
xrst_driver div_rst rst_source VDD 0 sg13g2_buf_1
xdivider ck msel2 zero zero div_rst fb VDD 0 divider
xmsel2 msel2 msel_level VDD 0 sg13g2_buf_1
xzero zero zero_level VDD 0 sg13g2_buf_1
xfb_load1 fb_load1 fb VDD 0 sg13g2_buf_2
xfb_load2 fb_load2 fb VDD 0 sg13g2_buf_2
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 5p {release + (N_RATIO + 4) * period:.6g}
wrdata divider.dat v(ck) v(div_rst) v(fb)
.endc
.end
"""
    ctx.run("fit_divider", deck)
    data = read_table(ctx.dir / "divider.dat", ["ck", "div_rst", "fb"])
    return divider_count_and_delay(data, vdd)


def divider_count_and_delay(data, vdd):
    t = data["time"]
    half = vdd / 2
    released = meas.crossings(t, data["div_rst"], half, "fall")[0]
    ck_edges = meas.crossings(t, data["ck"], half, "rise")
    fb_edges = meas.crossings(t, data["fb"], half, "rise")
    fb_edges = fb_edges[fb_edges > released]
    if fb_edges.size == 0:
        raise SimulationError("the divider gave no fb edge after release")
    counted = ck_edges[(ck_edges > released) & (ck_edges < fb_edges[0])]
    if counted.size == 0:
        raise SimulationError("fb rose before any ck edge after release")
    delay = float(fb_edges[0] - counted[-1])
    period = float(np.median(np.diff(ck_edges)))
    if not 0 < delay < period:
        raise SimulationError(f"divider delay {delay} outside one ck period")
    return int(counted.size), delay


def read_table(path, names):
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {table.shape[1]} columns, expected {len(names) + 1}")
    time = table[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    columns = {"time": time[keep]}
    for k, name in enumerate(names):
        columns[name] = table[keep, k + 1]
    return columns


def code_of(columns, names):
    bits = [np.asarray(columns[name]) > 0.5 * columns["_vdd"] for name in names]
    value = np.zeros_like(bits[0], dtype=int)
    for bit in bits:
        value = value * 2 + bit
    return value


def supply_and_reference(vdd, first_edge, supply="VDD"):
    return f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vref_source ref_source 0 pulse(0 {vdd} {first_edge:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g})
xref_driver ref ref_source {supply} 0 sg13g2_buf_2
"""


# settling run

def settling_run(ctx, fit):
    vdd = ctx.vdd
    preset = int(round(fit.lock_code)) + PRESET_OFFSET
    if preset > 63:
        preset = int(round(fit.lock_code)) - PRESET_OFFSET
    probes = SETTLE_PROBES
    deck = "* loop settling run, fitted oscillator and divider\n" + ctx.includes(
        "bias", "dac", "ring", "detector", "counter", "rakkel")
    deck += supply_and_reference(vdd, FIRST_REF)
    deck += f"""\
vreset reset_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + 50e-12:.6g} {vdd})
xreset_driver rst_n reset_source VDD 0 sg13g2_buf_1
"""
    deck += decks.controller(vdd, MSEL, fit.band, preset, P_ACQUIRE, P_LOCK,
                             library=decks.CONTROLLER_LOOP_LIBRARY)
    deck += """\
xcore ref fb band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold code5 code4 code3 code2 code1 code0 sat_hi sat_lo vtail iref_sw VDD 0
+ rakkel_core
* controller's own loads on sat and fb
xsat_hi_load sat_hi_seen sat_hi VDD 0 sg13g2_buf_1
xsat_lo_load sat_lo_seen sat_lo VDD 0 sg13g2_buf_1
* the real ring, held in reset, loads vtail and iref_sw
vring_hold ring_hold_level 0 {vdd}
xring_hold ring_hold ring_hold_level VDD 0 sg13g2_buf_1
xring_load vtail iref_sw ring_hold ck_held VDD 0 ring
""".replace("{vdd}", f"{vdd:g}")
    deck += decks.oscillator_fit(fit.vtail, fit.freq, fit.divider_delay, vdd,
                                 start_release_delay(fit, preset))
    stop = settling_stop()
    deck += f"""\
{SETTLE_OPTIONS}.control
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({p})' for p in probes)}
tran {SETTLE_STEP:.6g} {stop:.6g}
wrdata settle.dat {' '.join(f'v({p})' for p in probes)}
.endc
.end
"""
    ctx.run("settle", deck, timeout_s=3 * 3600)
    data = read_table(ctx.dir / "settle.dat", settle_columns())
    data["_vdd"] = vdd
    return judge_settling(data, vdd)


def start_release_delay(fit, preset):
    """Delay of the fitted divider's release that puts the first FB edge PHASE_ERROR late.

    The controller releases the divider just after a REF edge, and the fitted counter's
    first edge comes 15.5 ck periods later on average over the ck phase, with the ring
    on the preset code.
    """
    ring = fit.frequency_at_code(preset)
    return PHASE_ERROR + T_REF - RELEASE_DELAY - 15.5 / ring - fit.divider_delay


def settle_columns():
    return [p.replace("xcore.", "") for p in SETTLE_PROBES]


def transistor_columns():
    return TRANSISTOR_PROBES + list(TRANSISTOR_INNER) + ["supply"]


def settling_stop():
    """A fixed count of REF cycles after the edge on which the controller closes the loop."""
    first_after_reset = FIRST_REF + np.ceil((RESET_END - FIRST_REF) / T_REF) * T_REF
    close_edge = first_after_reset + (SETTLE_EDGES + START_EDGES - 1) * T_REF
    return close_edge + AFTER_HOLD_CYCLES * T_REF + 2e-9


def judge_settling(data, vdd):
    t = data["time"]
    half = vdd / 2
    ref_edges = meas.crossings(t, data["ref"], half, "rise")
    fb_edges = meas.crossings(t, data["fb"], half, "rise")
    released = meas.crossings(t, data["hold"], half, "fall")[-1]
    verdict = meas.lock_verdict(ref_edges, fb_edges, t, data["fb"], half,
                                n_ratio=1, f_ref=F_REF, cycles=SETTLE_JUDGED)
    judged = ref_edges[ref_edges <= t[-1] - PHASE_TOLERANCE][-SETTLE_JUDGED - 1:]
    if judged[0] <= released:
        raise SimulationError("the judged cycles of the settling run start before hold falls")
    code = code_of(data, CODE_BITS)
    samples = np.interp(judged + T_REF / 2, t, code)
    locked_flag = np.interp(judged[-1], t, data["ca_locked"]) > half
    tail = float(np.interp(judged[-1], t, data["vtail"]))
    kept, phase = meas.match_edges(ref_edges, fb_edges, (t[0], t[-1]))
    first_error, direction_ok = first_comparison(t, data, half, released, kept, phase)
    return dict(
        locked=bool(verdict.locked), phase_worst=verdict.worst_phase_error,
        freq_error=verdict.frequency_error, code=float(np.median(samples)),
        code_min=int(samples.min()), code_max=int(samples.max()),
        controller_locked=bool(locked_flag), vtail=tail,
        static_phase=float(np.mean(phase[kept >= judged[0]])),
        lock_time=lock_time(t, data["ca_locked"], half, released),
        first_error=first_error, first_direction_ok=direction_ok,
    )


def first_comparison(t, data, half, released, kept, phase):
    """Error of the first REF edge after the loop closes, and whether DIR took its sign."""
    after = np.flatnonzero(kept > released)
    if after.size == 0:
        raise SimulationError("no REF edge after the loop closed")
    k = after[0]
    error = float(phase[k])
    pulses = edges_if_any(t, data["modify"], half, "rise")
    pulses = pulses[(pulses > kept[k] - abs(error) - 1e-9) & (pulses < kept[k] + T_REF / 2)]
    if pulses.size == 0:
        return error, abs(error) < DEAD_ZONE_LIMIT
    direction = np.interp(pulses[0] + 0.2e-9, t, data["dir"]) > half
    return error, bool(direction == (error > 0))


def edges_if_any(t, v, half, edge):
    """Crossings of a signal that may never switch in the run; none when it stays on one side."""
    return meas.crossings(t, v, half, edge) if np.ptp(v) > half else np.array([])


def lock_time(t, locked, half, released):
    """From hold falling to the controller's lock flag, or the run's length if it never rose."""
    rises = edges_if_any(t, locked, half, "rise")
    rises = rises[rises > released]
    return float((rises[0] if rises.size else t[-1]) - released)


# transistor run

def snapshot(ctx, fit):
    """Ring on its DAC at the upper code of the limit cycle, every ring node at a ck edge."""
    vdd = ctx.vdd
    code = min(63, int(np.ceil(fit.lock_code)))
    base = fit_circuit(ctx)
    nodes = ring_nodes(ctx, base, fit.band, code)
    guess = fit.frequency_at_code(code)
    step = 1 / (100 * guess)
    stop = ringdac.RELEASE + (SNAPSHOT_EDGE + 4) / (0.9 * guess)
    steps = ringdac.set_code(vdd, fit.band, code) + [
        "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(f'v({n})' for n in nodes)}",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata snapshot.dat {' '.join(f'v({n})' for n in nodes)}",
    ]
    ctx.run("snapshot", base + ringdac.control(steps))
    data = read_table(ctx.dir / "snapshot.dat", nodes)
    return take_snapshot(data, vdd, code, nodes)


def ring_nodes(ctx, base, band, code):
    """Every node of the ring, from an operating point of the same circuit."""
    steps = ringdac.set_code(ctx.vdd, band, code) + ["save all", "op", "print all"]
    log_values = ctx.run("snapshot_nodes", base + ringdac.control(steps))
    nodes = sorted(name for name in log_values
                   if name.startswith("xring.") and not name.endswith((".dt", ".1"))
                   and "#" not in name)
    if not any(name.startswith("xring.stage") for name in nodes):
        raise SimulationError("no ring stage nodes in the operating point")
    return ["ck", "vtail"] + nodes


def take_snapshot(data, vdd, code, nodes):
    t = data["time"]
    edges = meas.crossings(t, data["ck"], vdd / 2, "rise")
    if edges.size <= SNAPSHOT_EDGE:
        raise SimulationError(f"snapshot run has {edges.size} ck edges, {SNAPSHOT_EDGE + 1} needed")
    steady = edges[FIRST_EDGE:]
    frequency = (steady.size - 1) / (steady[-1] - steady[0])
    when = edges[SNAPSHOT_EDGE]
    values = {name: float(np.interp(when, t, data[name])) for name in nodes}
    return Snapshot(code=code, frequency=float(frequency), vtail=values["vtail"], nodes=values)


def transistor_plan(fit, snap):
    """Release and REF timing that puts the first FB edge on the limit cycle's static error."""
    period = 1 / snap.frequency
    release = (HOLD_EDGES + 0.5) * period
    first_fb = (HOLD_EDGES + fit.divider_count) * period + fit.divider_delay
    planned = START_ERROR
    first_ref = first_fb - planned
    hold_fall = first_ref - T_REF + CONTROL_DELAY
    if not 0 < first_ref - T_REF < release:
        raise SimulationError(f"REF edge before the release at {first_ref - T_REF:.4g} s "
                              f"does not precede the release at {release:.4g} s")
    stop = first_ref + TRANSISTOR_CYCLES * T_REF + 1.5 * PHASE_TOLERANCE
    return dict(release=release, first_ref=first_ref, hold_fall=hold_fall, stop=stop,
                planned=planned)


def transistor_run(ctx, fit, snap):
    """Whole PLL on transistors, started in lock from the ring's steady state."""
    vdd = ctx.vdd
    plan = transistor_plan(fit, snap)

    def step(at, before, after):
        return f"pwl(0 {before} {at:.6g} {before} {at + 50e-12:.6g} {after})"

    levels = {f"band{k}": (fit.band >> k) & 1 for k in range(3)}
    levels.update({f"preset{k}": (snap.code >> k) & 1 for k in range(6)})
    levels.update({"psel1": 1, "psel0": 0, "msel2": 1, "msel1": 0, "msel0": 0, "ring_rst": 0})
    levels["load"] = step(2e-9, vdd, 0)
    levels["div_rst"] = step(plan["release"] - 25e-12, vdd, 0)
    levels["hold"] = step(plan["hold_fall"], vdd, 0)

    probes, inner = TRANSISTOR_PROBES, TRANSISTOR_INNER
    deck = "* loop transistor run\n" + ctx.includes("bias", "dac", "ring", "detector", "counter",
                                                    "divider", "rakkel")
    deck += f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vbench bench 0 {vdd}
vtile tile 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} {plan['first_ref'] - T_REF:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g})
xref_driver ref ref_source bench 0 sg13g2_buf_2
"""
    deck += decks.static_control(vdd, levels).replace(" VDD VSS sg13g2_buf_1", " bench 0 sg13g2_buf_1")
    deck += """\
xpll ref band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold msel2 msel1 msel0 ring_rst div_rst ck fb
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD 0 rakkel
* tile load and the controller's inputs
xtile_buffer tile_clock ck tile 0 sg13g2_buf_8
ctile ck 0 100f
xfb_seen fb_seen fb bench 0 sg13g2_buf_1
xsat_hi_seen sat_hi_seen sat_hi bench 0 sg13g2_buf_1
xsat_lo_seen sat_lo_seen sat_lo bench 0 sg13g2_buf_1
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 xtrtol=7 klu
* ring, replica and vtail at a rising ck edge of the snapshot run
"""
    deck += initial_conditions(snap.nodes)
    saved = [f"v({p})" for p in probes] + [f"v({inner[p]})" for p in inner] + ["i(vsupply)"]
    deck += f"""\
.control
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran {1 / (snap.frequency * STEPS_PER_CYCLE):.4g} {plan['stop']:.6g}
wrdata transistor.dat {' '.join(saved)}
.endc
.end
"""
    ctx.run("transistor", deck, timeout_s=3 * 3600)
    data = read_table(ctx.dir / "transistor.dat", transistor_columns())
    data["_vdd"] = vdd
    result = judge_transistor(data, vdd, plan, fit)
    result["start_code"] = snap.code
    return result


def initial_conditions(nodes):
    """.ic lines for snapshot nodes, placed inside the PLL instance."""
    lines = []
    for name, value in nodes.items():
        inside = name if name == "ck" else f"xpll.{name}"
        lines.append(f".ic v({inside})={value:.6g}")
    return "\n".join(lines) + "\n"


def judge_transistor(data, vdd, plan, fit):
    t = data["time"]
    half = vdd / 2
    ref_edges = meas.crossings(t, data["ref"], half, "rise")
    ref_edges = ref_edges[ref_edges > plan["first_ref"] - T_REF / 2]
    fb_edges = meas.crossings(t, data["fb"], half, "rise")
    ck_edges = meas.crossings(t, data["ck"], half, "rise")
    judged = ref_edges[ref_edges <= t[-1] - PHASE_TOLERANCE]
    cycles = judged.size - 1
    if cycles < TRANSISTOR_CYCLES:
        raise SimulationError(f"transistor run judged {cycles} cycles, {TRANSISTOR_CYCLES} needed")
    verdict = meas.lock_verdict(judged, fb_edges, t, data["ck"], half,
                                n_ratio=N_RATIO, f_ref=F_REF, cycles=cycles,
                                phase_tol=PHASE_TOLERANCE)
    kept, errors = meas.match_edges(judged, fb_edges, (t[0], t[-1]))

    # ring with hold high, against the fit at the same vtail
    held = ck_edges[(ck_edges > 1e-9) & (ck_edges < plan["release"])]
    if held.size < 8:
        raise SimulationError(f"only {held.size} ck edges before the release")
    ring = (held.size - 1) / (held[-1] - held[0])
    inside = (t >= held[0]) & (t <= held[-1])
    vtail = float(np.mean(np.interp(np.linspace(held[0], held[-1], 400), t, data["vtail"])))
    fit_error = ring / fit.frequency_at(vtail) - 1

    # the right count: N ck edges between FB edges
    window = (judged[0] - PHASE_TOLERANCE, judged[-1] + PHASE_TOLERANCE)
    fb_judged = fb_edges[(fb_edges >= window[0]) & (fb_edges <= window[1])]
    counts = [np.count_nonzero((ck_edges >= a) & (ck_edges < b))
              for a, b in zip(fb_judged[:-1], fb_judged[1:])]
    count_ok = len(counts) >= TRANSISTOR_CYCLES and all(c == N_RATIO for c in counts)

    jitter = meas.period_jitter_pp(t, data["ck"], half, window=(judged[0], judged[-1]))
    inside = (t >= judged[0]) & (t <= judged[-1])
    power = -float(np.trapezoid(data["supply"][inside], t[inside])
                   / (t[inside][-1] - t[inside][0])) * vdd

    wrong, pulses = wrong_directions(t, data, half, kept, errors)
    code = code_of(data, CODE_BITS)
    samples = np.interp(np.concatenate([[judged[0] - T_REF / 2], judged + T_REF / 2]), t, code)
    moves = np.diff(samples)
    locked = abs(verdict.worst_phase_error) <= PHASE_TOLERANCE and count_ok
    return dict(
        locked=bool(locked), phase_worst=verdict.worst_phase_error,
        freq_error=verdict.frequency_error, jitter_pp=jitter, power=power,
        pulses=pulses, correction_ok=(wrong == 0 and pulses > 0),
        code_up=int(np.count_nonzero(moves > 0)), code_down=int(np.count_nonzero(moves < 0)),
        count_ok=bool(count_ok), fit_error=float(fit_error),
        first_error=float(errors[0]), first_error_planned=plan["planned"],
    )


def wrong_directions(t, data, half, kept, errors):
    """Counted MODIFY pulses whose DIRECTION disagrees with the sign of their REF edge's error."""
    counts = edges_if_any(t, data["modify"], half, "fall")
    wrong = 0
    for when in counts:
        k = np.searchsorted(kept, when) - 1
        if k < 0:
            continue
        # inside the dead zone the sign seen at these nodes can differ from the detector's
        if abs(errors[k]) < DEAD_ZONE_LIMIT:
            continue
        direction = np.interp(when - 0.5e-9, t, data["dir"]) > half
        if direction != (errors[k] > 0):
            wrong += 1
    return wrong, len(counts)


if __name__ == "__main__":
    bench_main(main, "loop")
