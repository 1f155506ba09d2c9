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
from rakkel.spice import Context, SimulationError, bench_main, emit  # noqa: E402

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
LOCK_CYCLES = 20
TARGET_MHZ = 800
SEARCH_BANDS = (4, 5, 6, 7)
FIT_CODES = (0, 16, 32, 48, 63)

# start-up of the settling run: reset, 128 settle cycles, 4 start cycles
RESET_END = 50e-9
SETTLE_STOP = 5.5e-6
TRANSISTOR_CYCLES = 10
STEPS_PER_CYCLE = 200
DEAD_ZONE_LIMIT = 60e-12


@dataclass
class Fit:
    band: int
    codes: np.ndarray
    vtail: np.ndarray
    freq: np.ndarray
    lock_code: float
    divider_delay: float


def main():
    ctx = Context("loop", CELLS)
    fit = fit_blocks(ctx)

    # both runs start from the fit, so they go side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, ctx, fit)
        transistors = pool.submit(transistor_run, ctx, fit)
        settle = settling.result()
        transistor = transistors.result()
    locked = settle["locked"] and transistor["locked"]

    emit("band", fit.band)
    emit("fit_lock_code", fit.lock_code)
    emit("divider_delay_ps", fit.divider_delay * 1e12)
    emit("settle_locked", int(settle["locked"]))
    emit("settle_phase_worst_ps", settle["phase_worst"] * 1e12)
    emit("settle_freq_error_ppm", settle["freq_error"] * 1e6)
    emit("settle_code", settle["code"])
    emit("settle_code_span", settle["code_max"] - settle["code_min"])
    emit("settle_controller_locked", int(settle["controller_locked"]))
    emit("settle_lock_time_us", settle["lock_time"] * 1e6)
    emit("settle_static_phase_ps", settle["static_phase"] * 1e12)
    emit("settle_vtail_v", settle["vtail"])
    emit("transistor_locked", int(transistor["locked"]))
    emit("transistor_phase_worst_ps", transistor["phase_worst"] * 1e12)
    emit("transistor_freq_error_ppm", transistor["freq_error"] * 1e6)
    emit("transistor_preset", transistor["preset"])
    emit("transistor_code_steps", transistor["code_steps"])
    emit("transistor_pulses", transistor["pulses"])
    emit("transistor_correction_ok", int(transistor["correction_ok"]))
    emit("period_jitter_pp_ps", transistor["jitter_pp"] * 1e12)
    emit("power_mw", transistor["power"] * 1e3)
    emit("locked", int(locked))
    emit("fit_cpu_s", sum(ctx.cpu_by_run[name] for name in ("fit_bands", "fit_codes", "fit_divider")))
    emit("settle_cpu_s", ctx.cpu_by_run["settle"])
    emit("transistor_cpu_s", ctx.cpu_by_run["transistor"])
    emit("cpu_s", ctx.cpu_s)


def fit_blocks(ctx):
    """Ring on its DAC near 800 MHz and the divider's delay, at this corner."""
    vdd = ctx.vdd
    base = ringdac.circuit(ctx)
    steps = []
    for band in SEARCH_BANDS:
        steps += ringdac.set_code(vdd, band, 32)
        steps += ringdac.measure(f"f_b{band}", vdd, TARGET_MHZ, 4, 8, 0.3)
    results = ctx.run("fit_bands", base + ringdac.control(steps))
    found = {band: ringdac.need(results, f"f_b{band}") / 1e6 for band in SEARCH_BANDS}
    band = min(found, key=lambda b: abs(found[b] - TARGET_MHZ))

    steps = []
    for code in FIT_CODES:
        name = f"f_c{code}"
        steps += ringdac.set_code(vdd, band, code)
        steps += ringdac.measure(name, vdd, found[band] * (0.9 + 0.2 * code / 63), 4, 8, 0.2)[:-1]
        steps += [f"meas tran {name}_vtail avg v(vtail) from=$&{name}_ta to=$&{name}_tb",
                  f"print {name}_vtail", "destroy all"]
    results = ctx.run("fit_codes", base.replace(".save v(ck)", ".save v(vtail) v(ck)")
                      + ringdac.control(steps))
    freq = np.array([ringdac.need(results, f"f_c{code}") for code in FIT_CODES])
    vtail = np.array([ringdac.need(results, f"f_c{code}_vtail") for code in FIT_CODES])
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vtail) <= 0):
        raise SimulationError(f"band {band} does not rise with code: {freq} {vtail}")
    if not freq[0] <= TARGET_MHZ * 1e6 <= freq[-1]:
        raise SimulationError(f"band {band} spans {freq[0]/1e6:.1f} to {freq[-1]/1e6:.1f} MHz")
    lock_code = float(np.interp(TARGET_MHZ * 1e6, freq, FIT_CODES))

    # table edges held flat beyond the measured span
    span = vtail[-1] - vtail[0]
    vtail_points = np.concatenate([[vtail[0] - span], vtail, [vtail[-1] + span]])
    freq_points = np.concatenate([[freq[0]], freq, [freq[-1]]])
    return Fit(band=band, codes=np.array(FIT_CODES), vtail=vtail_points, freq=freq_points,
               lock_code=lock_code, divider_delay=divider_delay(ctx))


def divider_delay(ctx):
    """ck-to-fb delay of the divider by 16 at this corner."""
    vdd = ctx.vdd
    period = 1 / (TARGET_MHZ * 1e6)
    deck = "* divider delay\n" + ctx.includes("divider") + f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vck_source ck_source 0 pulse(0 {vdd} 1n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
xck_driver ck ck_source VDD 0 sg13g2_buf_4
vmsel msel_level 0 {vdd}
vzero zero_level 0 0
vrst rst_source 0 pwl(0 {vdd} 2.2n {vdd} 2.25n 0)
xrst_driver div_rst rst_source VDD 0 sg13g2_buf_1
xdivider ck msel2 zero zero div_rst fb VDD 0 divider
xmsel2 msel2 msel_level VDD 0 sg13g2_buf_1
xzero zero zero_level VDD 0 sg13g2_buf_1
xfb_load1 fb_load1 fb VDD 0 sg13g2_buf_2
xfb_load2 fb_load2 fb VDD 0 sg13g2_buf_2
.options method=trap
.control
tran 5p {2.2e-9 + 20 * period:.6g}
meas tran fb_rise when v(fb)={vdd / 2} rise=1
meas tran ck_rise when v(ck)={vdd / 2} rise=17 from=2.25n
let divider_delay = fb_rise - ck_rise
print divider_delay
.endc
.end
"""
    results = ctx.run("fit_divider", deck)
    if "divider_delay" not in results:
        raise SimulationError("divider delay was not measured")
    delay = results["divider_delay"]
    if not 0 < delay < period:
        raise SimulationError(f"divider delay {delay} outside one ck period")
    return delay


def supply_and_reference(vdd, first_edge):
    return f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vref_source ref_source 0 pulse(0 {vdd} {first_edge:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g})
xref_driver ref ref_source VDD 0 sg13g2_buf_2
"""


def ring_tail_load():
    """What the ring puts on vtail and iref_sw, for runs with the fitted oscillator."""
    return """\
* ring tail gates on vtail, 23 master copies
vtail_drain tail_drain 0 0.3
xtail_load tail_drain vtail 0 0 sg13_lv_nmos w=5u l=0.5u m=23
* ring input diode on iref_sw
xsw_load iref_sw iref_sw 0 0 sg13_lv_nmos w=2u l=1u
"""


def code_of(columns, names):
    bits = [np.asarray(columns[name]) > 0.5 * columns["_vdd"] for name in names]
    value = np.zeros_like(bits[0], dtype=int)
    for bit in bits:
        value = value * 2 + bit
    return value


def settling_run(ctx, fit):
    vdd = ctx.vdd
    preset = int(round(fit.lock_code)) + PRESET_OFFSET
    if preset > 63:
        preset = int(round(fit.lock_code)) - PRESET_OFFSET
    probes = ["ref", "fb", "vtail", "ca_locked", "hold", "psel1", "psel0",
              "code5", "code4", "code3", "code2", "code1", "code0", "sat_hi", "sat_lo"]
    deck = "* loop settling run, fitted oscillator and divider\n" + ctx.includes(
        "bias", "dac", "detector", "counter", "rakkel")
    deck += supply_and_reference(vdd, 10e-9)
    deck += f"""\
vreset reset_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + 50e-12:.6g} {vdd})
xreset_driver rst_n reset_source VDD 0 sg13g2_buf_1
"""
    deck += decks.controller(vdd, MSEL, fit.band, preset, P_ACQUIRE, P_LOCK)
    deck += """\
xcore ref fb band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold code5 code4 code3 code2 code1 code0 sat_hi sat_lo vtail iref_sw VDD 0
+ rakkel_core
* controller's own loads on sat and fb
xsat_hi_load sat_hi_seen sat_hi VDD 0 sg13g2_buf_1
xsat_lo_load sat_lo_seen sat_lo VDD 0 sg13g2_buf_1
"""
    deck += ring_tail_load()
    deck += decks.oscillator_fit(fit.vtail, fit.freq, fit.divider_delay, vdd, PHASE_ERROR)
    deck += f"""\
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 xtrtol=7
.option optran 0 0 0 100p 5n 0
.control
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({p})' for p in probes)}
tran 200p {SETTLE_STOP:.6g}
wrdata settle.dat {' '.join(f'v({p})' for p in probes)}
.endc
.end
"""
    ctx.run("settle", deck, timeout_s=3 * 3600)
    data = read_table(ctx.dir / "settle.dat", probes)
    data["_vdd"] = vdd
    return judge_settling(data, vdd)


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


def judge_settling(data, vdd):
    t = data["time"]
    half = vdd / 2
    ref_edges = meas.crossings(t, data["ref"], half, "rise")
    fb_edges = meas.crossings(t, data["fb"], half, "rise")
    verdict = meas.lock_verdict(ref_edges, fb_edges, t, data["fb"], half,
                                n_ratio=1, f_ref=F_REF, cycles=LOCK_CYCLES)
    code = code_of(data, ["code5", "code4", "code3", "code2", "code1", "code0"])
    # code at the REF falling edges of the last cycles
    window = ref_edges[-LOCK_CYCLES - 1:]
    samples = np.interp(window + T_REF / 2, t, code)
    locked_flag = np.interp(window[-1], t, data["ca_locked"]) > half
    tail = float(np.interp(window[-1], t, data["vtail"]))
    phase = meas.match_edges(ref_edges, fb_edges, (t[0], t[-1]))[1]
    return dict(
        locked=bool(verdict.locked), phase_worst=verdict.worst_phase_error,
        freq_error=verdict.frequency_error, code=float(np.median(samples)),
        code_min=int(samples.min()), code_max=int(samples.max()),
        controller_locked=bool(locked_flag), vtail=tail,
        static_phase=float(np.mean(phase[-LOCK_CYCLES:])),
        lock_time=lock_time(t, data["ca_locked"], half, data["hold"]),
    )


def lock_time(t, locked, half, hold):
    """From hold falling to the controller's lock flag, or the run's length if it never rose."""
    released = meas.crossings(t, hold, half, "fall")[-1]
    rises = meas.crossings(t, locked, half, "rise") if np.ptp(locked) > half else np.array([])
    rises = rises[rises > released]
    return float((rises[0] if rises.size else t[-1]) - released)


def transistor_run(ctx, fit):
    """Whole PLL on transistors, started in lock on the upper code of the limit cycle."""
    vdd = ctx.vdd
    code = min(63, int(np.ceil(fit.lock_code)))
    ring_start = 1e-9
    first_ref = 6e-9
    release = first_ref - fit.divider_delay
    # past the last REF edge by more than the lock tolerance, so its FB edge is in
    stop = first_ref + (TRANSISTOR_CYCLES + 1) * T_REF + 2e-9

    def step(at, before, after):
        return f"pwl(0 {before} {at:.6g} {before} {at + 50e-12:.6g} {after})"

    levels = {f"band{k}": (fit.band >> k) & 1 for k in range(3)}
    levels.update({f"preset{k}": (code >> k) & 1 for k in range(6)})
    levels.update({"psel1": 1, "psel0": 0, "msel2": 1, "msel1": 0, "msel0": 0})
    levels["load"] = step(2e-9, vdd, 0)
    levels["ring_rst"] = step(ring_start, vdd, 0)
    levels["div_rst"] = step(release, vdd, 0)
    levels["hold"] = step(first_ref + 2e-9, vdd, 0)

    probes = ["ref", "fb", "ck", "modify", "dir",
              "code5", "code4", "code3", "code2", "code1", "code0"]
    deck = "* loop transistor run\n" + ctx.includes("bias", "dac", "ring", "detector", "counter",
                                                    "divider", "rakkel")
    deck += f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vbench bench 0 {vdd}
vtile tile 0 {vdd}
vref_source ref_source 0 pulse(0 {vdd} {first_ref:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g})
xref_driver ref ref_source bench 0 sg13g2_buf_2
"""
    deck += decks.static_control(vdd, levels).replace(" VDD VSS sg13g2_buf_1", " bench 0 sg13g2_buf_1")
    deck += f"""\
xpll ref band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold msel2 msel1 msel0 ring_rst div_rst ck fb
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD 0 rakkel
* tile load and the controller's inputs
xtile_buffer tile_clock ck tile 0 sg13g2_buf_8
ctile ck 0 100f
xfb_seen fb_seen fb bench 0 sg13g2_buf_1
xsat_hi_seen sat_hi_seen sat_hi bench 0 sg13g2_buf_1
xsat_lo_seen sat_lo_seen sat_lo bench 0 sg13g2_buf_1
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5
* ring held in reset: ck low, stage 1 pulled apart
.nodeset v(ck)=0 v(xpll.xring.stage1_n)=0.28 v(xpll.xring.stage1_p)=0.53 v(xpll.xring.stage3_p)={vdd}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({p})' for p in probes if p not in ('modify', 'dir'))} v(xpll.xcore.modify) v(xpll.xcore.dir) i(vsupply)
tran {1 / (fit.freq[3] * STEPS_PER_CYCLE):.4g} {stop:.6g}
wrdata transistor.dat {' '.join(f'v({p})' for p in probes if p not in ('modify', 'dir'))} v(xpll.xcore.modify) v(xpll.xcore.dir) i(vsupply)
.endc
.end
"""
    ctx.run("transistor", deck, timeout_s=3 * 3600)
    names = [p for p in probes if p not in ("modify", "dir")] + ["modify", "dir", "supply"]
    data = read_table(ctx.dir / "transistor.dat", names)
    data["_vdd"] = vdd
    result = judge_transistor(data, vdd, first_ref)
    result["preset"] = code
    return result


def judge_transistor(data, vdd, first_ref):
    t = data["time"]
    half = vdd / 2
    ref_edges = meas.crossings(t, data["ref"], half, "rise")
    fb_edges = meas.crossings(t, data["fb"], half, "rise")
    # the first REF edge comes before the divider's first FB edge
    verdict = meas.lock_verdict(ref_edges[1:], fb_edges, t, data["ck"], half,
                                n_ratio=N_RATIO, f_ref=F_REF, cycles=len(ref_edges) - 2)

    # window from the second REF edge after release
    window = (ref_edges[1], ref_edges[-1])
    jitter = meas.period_jitter_pp(t, data["ck"], half, window=window)
    inside = (t >= window[0]) & (t <= window[1])
    span = t[inside][-1] - t[inside][0]
    power = -float(np.trapezoid(data["supply"][inside], t[inside]) / span) * vdd

    # each counted pulse must point the way the phase error says
    kept, errors = meas.match_edges(ref_edges, fb_edges, (t[0], t[-1]))
    counts = meas.crossings(t, data["modify"], half, "fall") if np.ptp(data["modify"]) > half else []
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
    code = code_of(data, ["code5", "code4", "code3", "code2", "code1", "code0"])
    samples = np.interp(kept + T_REF / 2, t, code)
    steps = int(np.count_nonzero(np.diff(samples)))
    return dict(
        locked=bool(verdict.locked), phase_worst=verdict.worst_phase_error,
        freq_error=verdict.frequency_error, jitter_pp=jitter, power=power,
        pulses=len(counts), correction_ok=(wrong == 0 and len(counts) > 0), code_steps=steps,
    )


if __name__ == "__main__":
    bench_main(main, "loop")
