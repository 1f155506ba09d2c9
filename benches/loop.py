"""Closed loop at 800 MHz: block fits, settling run, transistor run."""

import copy
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Optional

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import ringdac  # noqa: E402
from rakkel import decks, fit as model_fit, meas, model  # noqa: E402
from rakkel.spice import ROOT, Context, SimulationError, bench_main, emit, parallel_runs  # noqa: E402

CELLS = model_fit.CELLS

F_REF = 50e6
T_REF = 1 / F_REF
N_RATIO = 16
MSEL = (N_RATIO - 8) // 2
P_LOCK = 0b10
PRESET_OFFSET = 4
PHASE_ERROR = 3e-9
TARGET_MHZ = 800
SEARCH_BANDS = (4, 5, 6, 7)
FIT_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
CODE_BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
SETTLE_PROBES = ["ref", "fb", "vtail", "ca_locked", "hold", "psel1", "psel0",
                 *CODE_BITS, "sat_hi", "sat_lo", "xcore.dir", "xcore.modify"]
START_PROBES = ["ref", "fb", "hold", "vtail"]
TRANSISTOR_PROBES = ["ref", "fb", "ck", *CODE_BITS]
TRANSISTOR_INNER = {"modify": "xpll.xcore.modify", "dir": "xpll.xcore.dir", "vtail": "xpll.vtail",
                    "qup": "xpll.xcore.xdetector.qup", "qdn": "xpll.xcore.xdetector.qdn"}

# ring edges: frequencies are taken from edge FIRST_EDGE on, after the ring's own settling
FIRST_EDGE = ringdac.FIRST_EDGE
FIT_EDGES = 12
SEARCH_EDGE = 8
# The settling run pulls in over a few codes, so the table needs codes near the lock only.
# UP and DN pulses take vtail far past those codes, so the oscillator's table also holds the
# ring with UP held at the top code and DN held at the bottom one, with these frequency guesses.
COARSE_SPAN = 20
HELD_GUESS = {"up": 1.17, "dn": 0.85}
SNAPSHOT_EDGE = FIRST_EDGE + 8

# settling run: controller built with an 8-cycle settle, then a fixed count after hold falls
FIRST_REF = 10e-9
RESET_END = 41e-9
SETTLE_EDGES = 8
START_EDGES = 4
# The judged window must hold several limit cycles. At typ the loop locks in band 7 near
# code 22, where one excursion to a third code swings the phase by about 500 ps, so a
# 40-cycle window that starts at its bottom reads a frequency error over 0.05 %.
AFTER_HOLD_CYCLES = 160
SETTLE_JUDGED = 80
# Print step and step limit. With 200 ps the fast settling run collapsed (at 3.04 us, and at
# 1.67 us with rshunt). With 100 ps it ran to the end at every corner until the loop closed on
# edge 12; then the slow run collapsed at 3.01 us, and at 80, 90 and 110 ps it reached its end.
SETTLE_STEP = 90e-12
# Where the step collapses is close to chaotic (a 1 ps change of REF's edge moved it), so a
# settling run that stops with the time step too small is made again, both passes, at the
# next step limit here; the bench prints the limit that reached the end.
SETTLE_RETRY_STEPS = (SETTLE_STEP, 80e-12)
# Trap keeps the XSPICE trtol at 7, because the bridges carry no picosecond timing.
# rshunt ties every node to ground through 1 Tohm: without it the time step collapsed at
# typ and fast in runs that other small changes let through (settling-run time-step note).
# optran finds the operating point by a 5 ns transient instead of gmin and source stepping.
SETTLE_OPTIONS = """\
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 xtrtol=7 rshunt=1e12 klu
.option optran 0 0 0 100p 5n 0
"""

# detector inputs in the loop

def detector_skew(ctx, fit):
    """How much later the detector takes FB than REF, against their pin crossings.

    In the PLL, FB comes straight from the divider's output flip-flop, whose edge is several
    times slower than REF's kit buffer, so the PFD's FB flip-flop fires later after its pin
    crossing than the REF flip-flop does. The detector's dead zone is centred on its own
    zero, which lies this skew away from the pins' zero, FB early.
    """
    vdd = ctx.vdd
    period = 1 / (TARGET_MHZ * 1e6)
    first_ck = 1e-9
    release = first_ck + 1.5 * period
    first_fb = first_ck + (1 + fit.divider_count) * period + fit.divider_delay
    ref_edge = first_fb + SKEW_REF_LAG
    levels = {f"band{k}": (fit.band >> k) & 1 for k in range(3)}
    levels.update({f"preset{k}": 0 for k in range(6)})
    levels.update({"psel1": 1, "psel0": 0, "msel2": 1, "msel1": 0, "msel0": 0, "load": 1})
    levels["ref_bypass"] = 0
    levels["band_bypass"] = 0
    levels["div_rst"] = f"pwl(0 {vdd} {release - 25e-12:.6g} {vdd} {release + 25e-12:.6g} 0)"
    levels["hold"] = f"pwl(0 {vdd} {release:.6g} {vdd} {release + 50e-12:.6g} 0)"
    nodes = ["ref", "fb", "xcore.xdetector.qup", "xcore.xdetector.qdn"]
    saved = " ".join(f"v({node})" for node in nodes)
    deck = "* detector inputs in the loop\n" + ctx.includes(
        "bias", "dac", "ring", "detector", "counter", "divider", "rakkel")
    deck += f"""\
vsupply VDD 0 {vdd}
vground VSS 0 0
vbench bench 0 {vdd}
vref_source ref_source 0 pwl(0 0 {ref_edge - 20e-12:.6g} 0 {ref_edge + 20e-12:.6g} {vdd})
xref_driver ref ref_source bench 0 sg13g2_buf_2
vck_source ck_source 0 pulse(0 {vdd} {first_ck:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})
xck_driver ck ck_source VDD 0 sg13g2_buf_4
"""
    deck += decks.static_control(vdd, levels).replace(" VDD VSS sg13g2_buf_1", " bench 0 sg13g2_buf_1")
    deck += f"""\
xcore ref fb band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold ref_bypass band_bypass code5 code4 code3 code2 code1 code0 sat_hi sat_lo vtail iref_sw VDD 0
+ rakkel_core
* the PLL's own fb wire and the controller's input
xdivider ck msel2 msel1 msel0 div_rst fb VDD 0 divider
cw_fb fb 0 15f
xfb_seen fb_seen fb bench 0 sg13g2_buf_1
vring_hold ring_hold_level 0 {vdd}
xring_hold ring_hold ring_hold_level VDD 0 sg13g2_buf_1
xring_load vtail iref_sw ring_hold ck_held VDD 0 ring
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 klu
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 2p {ref_edge + 1.5e-9:.6g} 0 10p
wrdata skew.dat {saved}
.endc
.end
"""
    ctx.run("detector_skew", deck)
    data = read_table(ctx.dir / "skew.dat", ["ref", "fb", "qup", "qdn"])
    return skew_of(data, vdd, release)


def skew_of(data, vdd, release):
    """(PFD FB flip-flop's Q minus FB pin) minus (REF flip-flop's Q minus REF pin), first edges after release."""
    t = data["time"]
    half = vdd / 2
    first = {}
    for name in ("ref", "fb", "qup", "qdn"):
        edges = edges_if_any(t, data[name], half, "rise")
        edges = edges[edges > release]
        if edges.size == 0:
            raise SimulationError(f"no {name} edge after the divider's release")
        first[name] = edges[0]
    return float((first["qdn"] - first["fb"]) - (first["qup"] - first["ref"]))


# transistor run
HOLD_EDGES = 16
TRANSISTOR_CYCLES = 10
STEPS_PER_CYCLE = 200
# The two delays below are not one quantity. The transistor run has no controller and
# releases its divider between ck edges, so its hold source only has to fall after the REF
# edge before the first comparison and at least 2 ns before that comparison (PFD reset
# recovery); 0.5 ns is a margin. The settling run's release delay is the controller's own
# REF to div_rst path, which places the fitted divider's first edge.
CONTROL_DELAY = 0.5e-9
# REF edge to div_rst at the PLL through d_cosim, bridge and kit buffer (ctrl_smoke, typ)
RELEASE_DELAY = 0.2e-9
# the settling run's release may not come earlier than this after div_rst falls
MIN_RELEASE_DELAY = 0.1e-9
# The first FB edge is this far from the detector's own zero, past its 30 to 41 ps dead zone,
# so that the first comparison carries or borrows at once.
START_PAST_ZERO = 60e-12
DEAD_ZONE_LIMIT = 60e-12
# REF follows FB by this much in the skew deck, so both flip-flops fire well apart
SKEW_REF_LAG = 0.3e-9
PHASE_TOLERANCE = 1e-9

# model against the circuit runs: every REF edge of the first 1.5 us after hold falls
MODEL_SPAN = 1.5e-6
# the model's ring settles on the preset with the divider held before the sequence starts
MODEL_PRESET_CYCLES = 20


@dataclass
class Fit:
    band: int
    codes: np.ndarray
    code_vtail: np.ndarray
    vtail: np.ndarray
    freq: np.ndarray
    lock_code: float
    divider_count: int
    divider_delay: float
    step_correction: float = 1.0
    block_runs: Optional[model_fit.BlockRuns] = None

    def frequency_at(self, vtail):
        return float(np.interp(vtail, self.vtail, self.freq))

    def frequency_at_code(self, code):
        return self.frequency_at(np.interp(code, self.codes, self.code_vtail))


@dataclass
class Snapshot:
    code: int
    frequency: float
    vtail: float
    nodes: dict


def main():
    ctx = Context("loop", CELLS)
    fit = fit_blocks(ctx)

    # the settling run and the snapshot and transistor run start from the fit, and the
    # model is fitted beside them in the fit's band alone, taking the fit's ring and divider
    # runs where it would repeat them
    report = {}
    with ThreadPoolExecutor(max_workers=parallel_runs(3)) as pool:
        settling = pool.submit(settling_run, ctx, fit)
        transistors = pool.submit(lambda: transistor_run(ctx, fit, snapshot(ctx, fit),
                                                         detector_skew(ctx, fit)))
        fitting = pool.submit(model_fit.corner_parameters, ctx, (N_RATIO,), report, fit.block_runs,
                              (fit.band,))
        settle = settling.result()
        transistor = transistors.result()
        params = fitting.result()
    taken = ", ".join(f"band {band} code {code}" for band, code in report["taken"]) or "no ring point"
    print(f"model fit took from the block fits: {taken}, and the divider's count and delay")
    locked = settle["locked"] and transistor["locked"]
    params.save(ctx.dir / "model_parameters.toml", header=f"loop bench, {ctx.corner}")
    agreement = compare_with_model(params, fit, settle, transistor, preset_code(fit))
    for name in ("settle", "transistor"):
        np.savetxt(ctx.dir / f"model_{name}.csv", agreement[f"{name}_errors"] * 1e12, fmt="%.2f",
                   delimiter=",", header="circuit_ps,model_ps", comments="")

    emit("band", fit.band)
    emit("fit_lock_code", fit.lock_code)
    emit("divider_count", fit.divider_count)
    emit("divider_delay_ps", fit.divider_delay * 1e12)
    emit("fit_step_correction_pct", (fit.step_correction - 1) * 100)
    emit("settle_step_ps", settle["step"] * 1e12)
    emit("settle_reference_held", settle["reference_held"])
    emit("settle_locked", int(settle["locked"]))
    emit("settle_phase_worst_ps", settle["phase_worst"] * 1e12)
    emit("settle_freq_error_ppm", settle["freq_error"] * 1e6)
    emit("settle_first_error_ps", settle["first_error"] * 1e12)
    emit("settle_first_pass_error_ps", settle["first_pass_error"] * 1e12)
    emit("settle_ring_shift_ps", settle["ring_shift"] * 1e12)
    emit("settle_release_margin_ps", settle["release_margin"] * 1e12)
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
    emit("detector_skew_ps", transistor["skew"] * 1e12)
    emit("transistor_detector_skew_ps", transistor["skew_seen"] * 1e12)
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
    emit("model_error_pct", agreement["settle"])
    emit("model_error_worst_cycle", agreement["settle_worst_cycle"])
    emit("model_error_transistor_pct", agreement["transistor"])
    emit("model_error_transistor_ps", agreement["transistor_ps"])
    fit_runs = [name for name in ctx.cpu_by_run if name.startswith("fit_")]
    model_runs = [name for name in ctx.cpu_by_run if name.startswith("model_fit/")]
    emit("fit_cpu_s", sum(ctx.cpu_by_run[name] for name in fit_runs))
    emit("model_fit_cpu_s", sum(ctx.cpu_by_run[name] for name in model_runs))
    emit("settle_start_cpu_s", ctx.cpu_by_run["settle_start"])
    emit("settle_cpu_s", ctx.cpu_by_run["settle"])
    emit("snapshot_cpu_s", ctx.cpu_by_run["snapshot"])
    emit("detector_skew_cpu_s", ctx.cpu_by_run["detector_skew"])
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


def sweep_circuit(ctx):
    """Ring on its DAC with the tile load and the ck wire, for the block fits' ring sweeps.

    The divider held in reset stays the ringdac bench's one-inverter stand-in here. The held
    divider doubled the CPU time of a sweep deck and moved the ring by 0.0006 % at code 24
    and 0.0097 % at code 0 of band 7 at typ, far less than the fit's 0.1 % step correction.
    The operating point, the snapshot and the divider timing keep the divider itself.
    """
    base = ringdac.circuit(ctx)
    if ".save v(ck)" not in base:
        raise SimulationError("ringdac circuit has no .save v(ck) line to put the ck wire before")
    return base.replace(".save v(ck)", "cw_ck ck 0 10f\n.save v(vtail) v(ck)", 1)


def measure_with_vtail(name, vdd, guess_mhz, spread):
    """Frequency from edge FIRST_EDGE on, with vtail averaged over the same edges."""
    steps = ringdac.measure(name, vdd, guess_mhz, FIRST_EDGE, FIT_EDGES, spread)[:-1]
    return steps + [f"meas tran {name}_vtail avg v(vtail) from=$&{name}_ta to=$&{name}_tb",
                    f"print {name}_vtail", "destroy all"]


def fit_blocks(ctx):
    """Ring on its DAC near 800 MHz and the divider's count and delay, at this corner."""
    vdd = ctx.vdd
    base = sweep_circuit(ctx)

    # The band search only picks a band. Edges 8 to 20 are within 1 % of the steady ring,
    # far less than the 14 % between bands, and cost a third of the steady edges.
    steps = []
    for band in SEARCH_BANDS:
        steps += ringdac.set_code(vdd, band, 32)
        steps += ringdac.measure(f"f_b{band}", vdd, TARGET_MHZ, SEARCH_EDGE, FIT_EDGES, 0.3)
    with ThreadPoolExecutor(max_workers=parallel_runs(2)) as pool:
        divider = pool.submit(divider_timing, ctx)
        results = ctx.run("fit_bands", base + ringdac.control(steps))
        found = {band: ringdac.need(results, f"f_b{band}") / 1e6 for band in SEARCH_BANDS}
        band = min(found, key=lambda b: abs(found[b] - TARGET_MHZ))

        # coarse codes in three runs side by side, then the codes around the lock
        def guess(code):
            return found[band] * (0.9 + 0.2 * code / 63)

        def sweep(name, codes, held=()):
            steps = []
            for code in codes:
                steps += ringdac.set_code(vdd, band, code)
                steps += measure_with_vtail(f"f_c{code}", vdd, guess(code), 0.2)
            for bit, code in held:
                steps += ringdac.set_code(vdd, band, code) + [f"alter v{bit} dc = {vdd:g}"]
                steps += measure_with_vtail(f"f_{bit}", vdd, guess(code) * HELD_GUESS[bit], 0.2)
                steps += [f"alter v{bit} dc = 0"]
            return ctx.run(name, base + ringdac.control(steps))

        # the model fit's band table codes ride along, so that it runs no ring deck of its own
        coarse_codes = near_codes(found[band] * 1e6)
        swept = coarse_codes + [code for code in model_fit.TABLE_CODES if code not in coarse_codes]
        with ThreadPoolExecutor(max_workers=parallel_runs(3)) as sweeps:
            for part in sweeps.map(sweep, [f"fit_codes{k}" for k in range(3)],
                                   [swept[k::3] for k in range(3)]):
                results.update(part)
        coarse = table(results, coarse_codes)
        estimate = float(np.interp(TARGET_MHZ * 1e6, coarse[0], coarse_codes))
        fine = fine_codes(estimate)
        nearest = min(coarse_codes, key=lambda code: abs(code - estimate))
        with ThreadPoolExecutor(max_workers=parallel_runs(3)) as sweeps:
            stepped = sweeps.submit(step_check, ctx, base, band, nearest,
                                    results[f"f_c{nearest}"])
            held = [[("up", max(coarse_codes))], [("dn", min(coarse_codes))]]
            for part in sweeps.map(sweep, ["fit_fine0", "fit_fine1"], [fine[0::2], fine[1::2]], held):
                results.update(part)
            correction = stepped.result() / results[f"f_c{nearest}"]
        count, delay = divider.result()

    codes = sorted(coarse_codes + fine)
    freq, vtail = table(results, codes)
    ends = [(ringdac.need(results, f"f_{bit}_vtail"), ringdac.need(results, f"f_{bit}") * correction)
            for bit in ("dn", "up")]
    fit = make_fit(band, codes, freq * correction, vtail, count, delay, correction, ends)
    shared = sorted(set(codes) | set(swept))
    shared_freq, _ = table(results, shared)
    return replace(fit, block_runs=block_runs(band, shared, shared_freq, count, delay))


def block_runs(band, codes, freq, count, delay):
    """The fit's ring and divider results, as the model fit takes them in place of its own runs.

    The model's own table runs take the same edges at about the same time step, so the
    frequencies go over without the step correction. The fit's step is a little finer (about
    60 steps a cycle against 55 to 58), which ran them 0.007 to 0.019 % faster than the
    model's own runs of the same codes at typ. The divider load accounts for 0.001 % of that.
    """
    if len(codes) != len(freq):
        raise SimulationError(f"{len(codes)} codes against {len(freq)} frequencies")
    frequencies = {(int(band), int(code)): float(f) for code, f in zip(codes, freq)}
    return model_fit.BlockRuns(frequencies=frequencies, divider=(int(count), float(delay))).check()


def step_check(ctx, base, band, code, guess):
    """The ring at one code with the transistor run's time step.

    The fit's runs take about 60 steps a ck cycle and the transistor run 200. Trap's
    truncation makes the coarser runs 0.1 to 0.15 % slow, which the loop's design review
    counts against the fit, so the table is scaled by the ratio found at this code.
    """
    lines = ringdac.set_code(ctx.vdd, band, code) + measure_with_vtail("f_step", ctx.vdd,
                                                                       guess / 1e6, 0.2)
    stop = lines[len(ringdac.set_code(ctx.vdd, band, code))].split()[2]
    step = 1 / (guess * STEPS_PER_CYCLE)
    lines[len(ringdac.set_code(ctx.vdd, band, code))] = f"tran {step:.4g} {stop} 0 {step:.4g}"
    return ringdac.need(ctx.run("fit_step", base + ringdac.control(lines)), "f_step")


def near_codes(code32_hz):
    """Coarse codes within COARSE_SPAN of the lock that the band's code-32 point suggests.

    The estimate takes the fine DAC's nominal 20 % over the band, which put it within 3 codes
    of the fitted lock at every corner.
    """
    scale = ringdac.nominal_ua(0, 32) / ringdac.nominal_ua(0, 0)
    estimate = 63 / 0.2 * (TARGET_MHZ * 1e6 / code32_hz * scale - 1)
    codes = [code for code in FIT_CODES if abs(code - estimate) <= COARSE_SPAN]
    if len(codes) < 2:
        raise SimulationError(f"lock estimate {estimate:.1f} leaves too few coarse codes")
    return codes


def table(results, codes):
    freq = np.array([ringdac.need(results, f"f_c{code}") for code in codes])
    vtail = np.array([ringdac.need(results, f"f_c{code}_vtail") for code in codes])
    return freq, vtail


def fine_codes(lock_code):
    """Codes next to the lock, where an 8-code chord is 0.06 % off the ring at typ."""
    low = int(np.floor(lock_code))
    return [code for code in range(low - 1, low + 3) if 0 <= code <= 63 and code not in FIT_CODES]


def make_fit(band, codes, freq, vtail, count, delay, step_correction=1.0, held=()):
    """Code table and the oscillator's f(vtail), which also holds the (vtail, f) points of held pulses."""
    freq, vtail = np.asarray(freq, dtype=float), np.asarray(vtail, dtype=float)
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vtail) <= 0):
        raise SimulationError(f"band {band} does not rise with code: {freq} {vtail}")
    if not freq[0] <= TARGET_MHZ * 1e6 <= freq[-1]:
        raise SimulationError(f"band {band} spans {freq[0]/1e6:.1f} to {freq[-1]/1e6:.1f} MHz")
    lock_code = float(np.interp(TARGET_MHZ * 1e6, freq, codes))

    points = sorted([*zip(vtail, freq), *((float(v), float(f)) for v, f in held)])
    control = np.array([v for v, _ in points])
    output = np.array([f for _, f in points])
    if np.any(np.diff(control) <= 0) or np.any(np.diff(output) <= 0):
        raise SimulationError(f"held points {list(held)} do not extend band {band}'s table")

    # table edges held flat beyond the measured span
    span = control[-1] - control[0]
    vtail_points = np.concatenate([[control[0] - span], control, [control[-1] + span]])
    freq_points = np.concatenate([[output[0]], output, [output[-1]]])
    return Fit(band=band, codes=np.array(codes), code_vtail=vtail, vtail=vtail_points,
               freq=freq_points, lock_code=lock_code, divider_count=count, divider_delay=delay,
               step_correction=step_correction)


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

def analog_start(ctx, fit, preset):
    """Bias and DAC nodes of the settling deck, from an operating point of the fit circuit.

    The settling deck finds its operating point by a 5 ns transient, which leaves the DAC's
    cascode gate bias (two weak-inversion diodes) tens of millivolts low. At slow that node
    recovers with a time constant of about 200 ns, and vtail with it, so the ring would still
    be about one code slow when the loop closes.

    Returns the node sets to try in turn: without, then with, the V_SG/R reference's nodes.
    """
    steps = ringdac.set_code(ctx.vdd, fit.band, preset) + ["save all", "op", "print all"]
    values = ctx.run("settle_op", fit_circuit(ctx) + ringdac.control(steps))
    return [bias_nodes(values), bias_nodes(values, reference=True)]


def start_kept(data, nodes):
    """Whether a settling deck began on the fit circuit's vtail."""
    if data["vtail"].size == 0:
        raise SimulationError("the settling deck wrote no vtail")
    return abs(float(data["vtail"][0]) - nodes["vtail"]) <= START_VTAIL_TOLERANCE


# The V_SG/R reference's own loop (amplifier, sinks, start-up and output diode) is first left
# to the solver: with these nodes held by .ic, the settling deck's operating point missed the
# held values at typ, and without them it finds the same currents. At slow the opposite holds
# (the first pass of the clean-clone CI of the band filter's repair began with vtail 147 mV
# low), so a start that does not keep vtail is run again with these nodes held as well.
VSG_REFERENCE_NODES = {f"xbias.xcore.{node}" for node in ("a", "d", "g", "o", "pd", "pref", "s", "t", "x")}
# vtail at time 0 of a settling deck may differ from the fit circuit's by this much at most
START_VTAIL_TOLERANCE = 1e-3


def bias_nodes(values, reference=False):
    """Bias and DAC node voltages of the fit circuit, named as in the settling deck.

    reference also takes the V_SG/R reference's own nodes.
    """
    nodes = {}
    for name, value in values.items():
        if "#" in name or name.endswith((".dt", ".1")) or (name in VSG_REFERENCE_NODES and not reference):
            continue
        if name.startswith(("xbias.", "xdac.")):
            nodes[f"xcore.{name}"] = value
        elif name in ("iref_dac", "iref_mod"):
            nodes[f"xcore.{name}"] = value
        elif name in ("vtail", "iref_sw"):
            nodes[name] = value
    if "xcore.xdac.cascode_low" not in nodes or "vtail" not in nodes:
        raise SimulationError("the fit circuit's operating point has no DAC bias or vtail")
    return nodes


def static_operating_lines(deck, vdd, band, preset, handover):
    """The controller's band and preset lines driven from time 0 at the values it will load.

    The controller loads them about 90 ns into the run, and the step from band 0 to the
    operating band pulls the DAC's cascode bias down by about 50 mV at slow, which then
    takes over 0.5 us to recover. The drivers and their loads stay the same. The preset
    lines go back to the controller at handover, when it has held the same preset for many
    edges, because lock loads a preset of its own.
    """
    levels = {f"band{k}": (band >> k) & 1 for k in range(3)}
    levels.update({f"preset{k}": (preset >> k) & 1 for k in range(6)})
    for name, level in levels.items():
        line = f"xdrive_{name} {name} ca_{name} VDD VSS sg13g2_buf_1"
        if line not in deck:
            raise SimulationError(f"the controller deck has no driver for {name}")
        held = f"vheld_{name} held_{name} 0 {vdd * level:g}\n"
        if name.startswith("band"):
            deck = deck.replace(line, held + f"xdrive_{name} {name} held_{name} VDD VSS sg13g2_buf_1")
        else:
            deck = deck.replace(line, held + f"xpick_{name} picked_{name} held_{name} ca_{name} preset_own VDD VSS sg13g2_mux2_1\n"
                                      f"xdrive_{name} {name} picked_{name} VDD VSS sg13g2_buf_1")
    deck += f"""\
* preset lines held until the handover, and the controller's after it
vpreset_own preset_own 0 pwl(0 0 {handover:.6g} 0 {handover + 50e-12:.6g} {vdd:g})
"""
    return deck


def settling_deck(ctx, fit, preset, start_nodes, release_delay, init_phase, stop, probes, name,
                  step=SETTLE_STEP):
    vdd = ctx.vdd
    deck = "* loop settling run, fitted oscillator and divider\n" + ctx.includes(
        "bias", "dac", "ring", "detector", "counter", "rakkel")
    deck += supply_and_reference(vdd, FIRST_REF)
    deck += f"""\
vreset reset_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + 50e-12:.6g} {vdd})
xreset_driver rst_n reset_source VDD 0 sg13g2_buf_1
"""
    controller = decks.controller(vdd, MSEL, fit.band, preset, P_LOCK,
                                  library=decks.CONTROLLER_LOOP_LIBRARY)
    deck += static_operating_lines(controller, vdd, fit.band, preset, closing_edge())
    deck += """\
xcore ref fb band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold ref_bypass band_bypass code5 code4 code3 code2 code1 code0 sat_hi sat_lo vtail iref_sw VDD 0
+ rakkel_core
* controller's own loads on sat and fb
xsat_hi_load sat_hi_seen sat_hi VDD 0 sg13g2_buf_1
xsat_lo_load sat_lo_seen sat_lo VDD 0 sg13g2_buf_1
* reference filters charged from the operating point, bypass open as in lock
vref_bypass ref_bypass_level 0 0
xref_bypass ref_bypass ref_bypass_level VDD 0 sg13g2_buf_1
xband_bypass band_bypass ref_bypass_level VDD 0 sg13g2_buf_1
* the real ring, held in reset, loads vtail and iref_sw
vring_hold ring_hold_level 0 {vdd}
xring_hold ring_hold ring_hold_level VDD 0 sg13g2_buf_1
xring_load vtail iref_sw ring_hold ck_held VDD 0 ring
""".replace("{vdd}", f"{vdd:g}")
    deck += decks.oscillator_fit(fit.vtail, fit.freq, fit.divider_delay, vdd, release_delay,
                                 init_phase=init_phase)
    deck += "* bias and DAC from the fit circuit's operating point\n"
    deck += "".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(start_nodes.items()))
    saved = " ".join(f"v({p})" for p in probes)
    deck += f"""\
{SETTLE_OPTIONS}.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.6g} {stop:.6g}
wrdata {name}.dat {saved}
eprvcd ck_fit fit_rst > {name}.vcd
.endc
.end
"""
    return deck


def settling_run(ctx, fit):
    """Settling run, started by a first pass of the same deck up to the first comparison.

    The fitted ring runs free from time 0 on a vtail that the circuit sets, so where its edges
    fall against REF at the release is known only from a run. The first pass finds them,
    and the run then releases the divider half-way between two ring edges and moves the
    ring's phase so that the first FB edge comes PHASE_ERROR after its REF edge.
    """
    vdd = ctx.vdd
    preset = preset_code(fit)
    delay = start_release_delay(fit, preset)
    node_sets = analog_start(ctx, fit, preset)
    first_pass = first_comparison_edge() + PHASE_ERROR + T_REF / 2

    def passes(step):
        for k, nodes in enumerate(node_sets):
            ctx.run("settle_start", settling_deck(ctx, fit, preset, nodes, delay, 0.0, first_pass,
                                                  START_PROBES, "settle_start", step))
            data = read_table(ctx.dir / "settle_start.dat", START_PROBES)
            if not start_kept(data, nodes):
                continue
            ring, released = ring_events(read_vcd(ctx.dir / "settle_start.vcd"))
            start = start_timing(data, vdd, ring, released, delay)
            ctx.run("settle", settling_deck(ctx, fit, preset, nodes, start["release_delay"],
                                            start["init_phase"], settling_stop(), SETTLE_PROBES,
                                            "settle", step),
                    timeout_s=3 * 3600)
            data = read_table(ctx.dir / "settle.dat", settle_columns())
            if not start_kept(data, nodes):
                continue
            start["reference_held"] = k
            return start, data
        raise SimulationError("no settling deck began on the fit circuit's vtail, with or without "
                              "the V_SG/R reference's nodes held")

    (start, data), step = with_step_retry(ctx, passes, ("settle_start", "settle"))
    data["_vdd"] = vdd
    result = judge_settling(data, vdd)
    ring, released = ring_events(read_vcd(ctx.dir / "settle.vcd"))
    result["release_margin"] = release_margin(ring, released)
    result.update(start)
    result["step"] = step
    return result


def with_step_retry(ctx, passes, names, steps=SETTLE_RETRY_STEPS):
    """passes(step) at each step limit in turn, until no run of names stops with the step too small.

    Any other failure, or a collapse at the last limit, is raised. Returns what passes returned
    and the step limit that reached the end.
    """
    for k, step in enumerate(steps):
        try:
            return passes(step), step
        except SimulationError:
            collapsed = [name for name in names if step_collapsed(ctx.dir / f"{name}.log")]
            if not collapsed or k == len(steps) - 1:
                raise
            print(f"loop bench: {collapsed[0]} stopped with the time step too small at a "
                  f"{step * 1e12:.0f} ps step limit; both passes again at {steps[k + 1] * 1e12:.0f} ps",
                  file=sys.stderr)
            # kept aside, so that the next limit's runs are judged on their own logs
            for name in names:
                log = ctx.dir / f"{name}.log"
                if log.exists():
                    log.replace(ctx.dir / f"{name}_step{step * 1e12:.0f}ps.log")


def step_collapsed(log):
    """Whether an ngspice log says that its transient stopped with the time step too small."""
    return log.exists() and "timestep too small" in log.read_text(errors="replace").lower()


def start_timing(data, vdd, ring, released, release_delay):
    """Release delay and ring phase for the run, from the first pass's REF, hold, FB and ring edges.

    The first pass gives the ring's rising edges, the release, the REF edge of the first
    comparison and the delay from the 16th counted ring edge to FB. The ring edge that
    must be the 16th is the last one before that REF edge plus PHASE_ERROR less the delay.
    The run delays every ring edge by the remainder (as a lower initial phase) and releases
    the divider half-way between the two ring edges before the first counted one.
    """
    t = data["time"]
    half = vdd / 2
    ring = np.asarray(ring, dtype=float)
    holds = edges_if_any(t, data["hold"], half, "fall")
    if holds.size == 0:
        raise SimulationError("hold never falls in the settling run's first pass")
    refs = meas.crossings(t, data["ref"], half, "rise")
    refs = refs[refs > holds[-1]]
    fbs = edges_if_any(t, data["fb"], half, "rise")
    fbs = fbs[fbs > released]
    if refs.size == 0 or fbs.size == 0:
        raise SimulationError("the first pass ends before its first comparison")
    compared = refs[0]
    counted = ring[(ring > released) & (ring < fbs[0])]
    if counted.size != N_RATIO:
        raise SimulationError(f"{counted.size} ring edges between the release and the first FB edge")
    path = fbs[0] - counted[-1]

    target = compared + PHASE_ERROR - path
    last = np.flatnonzero(ring <= target)
    if last.size == 0 or last[-1] < N_RATIO or last[-1] + 1 >= ring.size:
        raise SimulationError("the first pass's ring edges do not cover the planned count")
    m = int(last[-1])
    period = float(np.median(np.diff(ring[m - N_RATIO:m + 2])))
    shift = float(target - ring[m])
    release = 0.5 * (ring[m - N_RATIO] + ring[m - N_RATIO + 1]) + shift
    new_delay = release_delay + release - released
    if new_delay < MIN_RELEASE_DELAY:
        raise SimulationError(f"release delay {new_delay:.4g} s is too short for the planned start")
    return dict(release_delay=float(new_delay), init_phase=float((-360 * shift / period) % 360),
                ring_shift=shift, fb_path=float(path), first_pass_error=float(fbs[0] - compared))


def release_margin(ring, released):
    """Time from the divider's release to the nearest rising ring edge."""
    ring = np.asarray(ring, dtype=float)
    if ring.size == 0:
        raise SimulationError("no ring edge to place the release against")
    return float(np.min(np.abs(ring - released)))


def read_vcd(path):
    """Changes of each scalar in a VCD file as (times in s, values) arrays."""
    if not path.exists():
        raise SimulationError(f"no event file {path}")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if scale is None:
        raise SimulationError(f"{path} has no timescale")
    unit = int(scale.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6,
                                  "ms": 1e-3, "s": 1.0}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise SimulationError(f"{path} declares no signal")
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    for line in text[text.index("$enddefinitions"):].splitlines()[1:]:
        line = line.strip()
        if line.startswith("#"):
            now = int(line[1:]) * unit
        elif line[:1] in ("0", "1", "x", "z") and line[1:] in names:
            times, values = changes[names[line[1:]]]
            times.append(now)
            values.append(line[0])
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def vcd_edges(events, name, level):
    """Times at which a signal of read_vcd takes level ("1" for rising, "0" for falling)."""
    if name not in events:
        raise SimulationError(f"no signal {name} in the event file")
    times, values = events[name]
    changed = np.concatenate([[False], values[1:] != values[:-1]])
    return times[changed & (values == level)]


def ring_events(events):
    """Rising edges of the fitted ring and the divider's release, from the settling deck's events."""
    releases = vcd_edges(events, "fit_rst", "0")
    if releases.size == 0:
        raise SimulationError("the fitted divider was never released")
    return vcd_edges(events, "ck_fit", "1"), float(releases[-1])


def preset_code(fit):
    """Four codes above the fitted lock, or below it near the top of the band."""
    preset = int(round(fit.lock_code)) + PRESET_OFFSET
    return preset if preset <= 63 else int(round(fit.lock_code)) - PRESET_OFFSET


def start_release_delay(fit, preset):
    """Release delay of the settling run's first pass, PHASE_ERROR late on average.

    The controller releases the divider just after a REF edge, and the fitted counter's
    first edge comes 15.5 ck periods later on average over the ring's phase, with the ring
    on the preset code. The run itself takes its delay from the first pass's edges.
    """
    ring = fit.frequency_at_code(preset)
    return PHASE_ERROR + T_REF - RELEASE_DELAY - 15.5 / ring - fit.divider_delay


def settle_columns():
    return [p.replace("xcore.", "") for p in SETTLE_PROBES]


def transistor_columns():
    return TRANSISTOR_PROBES + list(TRANSISTOR_INNER) + ["supply"]


def closing_edge():
    """REF edge on which the controller lowers hold and div_rst."""
    first_after_reset = FIRST_REF + np.ceil((RESET_END - FIRST_REF) / T_REF) * T_REF
    return first_after_reset + (SETTLE_EDGES + START_EDGES - 1) * T_REF


def first_comparison_edge():
    return closing_edge() + T_REF


def settling_stop():
    """A fixed count of REF cycles after the edge on which the controller closes the loop."""
    return closing_edge() + AFTER_HOLD_CYCLES * T_REF + 2e-9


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
        errors=errors_after(kept, phase, released, MODEL_SPAN),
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
    """Ring on its DAC at the run's start code, every ring node at a ck edge."""
    vdd = ctx.vdd
    code = start_state(fit.lock_code)[0]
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


def start_state(lock_code):
    """Code, pre-counter and error sign from which the code steps down at once and back up.

    The run starts on the code above the lock with an empty pre-counter and FB early, so the
    first pulse borrows. Below the lock the ring runs slow and the phase turns, and the first
    UP pulse carries back.

    A start below the lock with a full pre-counter and FB late was tried at slow, where the
    lock lies at 40.005. The carry to 41 came at once, but with the detector running every
    cycle the ring on 41 ran as slow as it had on 40 with hold high, so no DN pulse came.
    """
    return min(63, int(np.floor(lock_code)) + 1), 0, -1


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


def transistor_plan(fit, snap, skew):
    """Release and REF timing that puts the first FB edge past the dead zone on the start's side."""
    period = 1 / snap.frequency
    release = (HOLD_EDGES + 0.5) * period
    first_fb = (HOLD_EDGES + fit.divider_count) * period + fit.divider_delay
    planned = -skew + start_state(fit.lock_code)[2] * START_PAST_ZERO
    first_ref = first_fb - planned
    hold_fall = first_ref - T_REF + CONTROL_DELAY
    if not 0 < first_ref - T_REF < release:
        raise SimulationError(f"REF edge before the release at {first_ref - T_REF:.4g} s "
                              f"does not precede the release at {release:.4g} s")
    stop = first_ref + TRANSISTOR_CYCLES * T_REF + 1.5 * PHASE_TOLERANCE
    return dict(release=release, first_ref=first_ref, hold_fall=hold_fall, stop=stop,
                planned=planned)


def transistor_run(ctx, fit, snap, skew):
    """Whole PLL on transistors, started in lock from the ring's steady state."""
    vdd = ctx.vdd
    plan = transistor_plan(fit, snap, skew)

    def step(at, before, after):
        return f"pwl(0 {before} {at:.6g} {before} {at + 50e-12:.6g} {after})"

    levels = {f"band{k}": (fit.band >> k) & 1 for k in range(3)}
    levels.update({f"preset{k}": (snap.code >> k) & 1 for k in range(6)})
    levels.update({"psel1": 1, "psel0": 0, "msel2": 1, "msel1": 0, "msel0": 0, "ring_rst": 0})
    levels["ref_bypass"] = 0
    levels["band_bypass"] = 0
    # load would clear the pre-counter, so the counter starts from .ic with load low
    levels["load"] = 0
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
+ load psel1 psel0 hold msel2 msel1 msel0 ring_rst ref_bypass band_bypass div_rst ck fb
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
    deck += counter_conditions(snap.code, start_state(fit.lock_code)[1], vdd)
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
    result = judge_transistor(data, vdd, plan, fit, skew)
    result["start_code"] = snap.code
    result["skew"] = skew
    return result


def initial_conditions(nodes):
    """.ic lines for snapshot nodes, placed inside the PLL instance."""
    lines = []
    for name, value in nodes.items():
        inside = name if name == "ck" else f"xpll.{name}"
        lines.append(f".ic v({inside})={value:.6g}")
    return "\n".join(lines) + "\n"


def counter_conditions(code, prescaler, vdd):
    """.ic lines that set the counter's latches to a code and a pre-counter state."""
    lines = ["* counter state"]
    counter = "xpll.xcore.xcounter"
    for name, value, width in (("code", code, 6), ("prescale", prescaler, 4)):
        for k in range(width):
            high = vdd if (value >> k) & 1 else 0.0
            low = vdd - high
            output = f"code{k}" if name == "code" else f"{counter}.prescale{k}"
            cell = f"{counter}.x{name}{k}"
            for node, level in ((f"{cell}.master", high), (f"{cell}.master_b", low),
                                (f"{cell}.slave", low), (output, high),
                                (f"{counter}.{name}{k}_b", low)):
                lines.append(f".ic v({node})={level:g}")
    return "\n".join(lines) + "\n"


def judge_transistor(data, vdd, plan, fit, skew=0.0):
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

    wrong, pulses = wrong_directions(t, data, half, kept, errors + skew)
    seen_skew = skew_in_run(t, data, half, kept, errors)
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
        first_error=float(errors[0]), first_error_planned=plan["planned"], errors=errors,
        skew_seen=seen_skew,
    )


def skew_in_run(t, data, half, kept, errors):
    """Median over the comparisons of the detector skew, from the PFD's Q edges in the run."""
    qup = meas.crossings(t, data["qup"], half, "rise")
    qdn = meas.crossings(t, data["qdn"], half, "rise")
    skews = []
    for ref, error in zip(kept, errors):
        fb = ref + error
        up = qup[qup > ref - 0.05e-9]
        dn = qdn[qdn > fb - 0.05e-9]
        if up.size and dn.size and up[0] - ref < 1e-9 and dn[0] - fb < 1e-9:
            skews.append((dn[0] - fb) - (up[0] - ref))
    if not skews:
        raise SimulationError("no comparison of the transistor run shows both PFD edges")
    return float(np.median(skews))


def wrong_directions(t, data, half, kept, errors):
    """Counted MODIFY pulses whose DIRECTION disagrees with the sign of their REF edge's error.

    The errors are those the detector sees, the pin errors plus its skew.
    """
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


# model against the circuit runs

def model_error_pct(circuit_errors, model_errors, initial_error):
    """Largest difference between two runs' FB errors, REF edge by REF edge, in % of the initial error."""
    circuit = np.asarray(circuit_errors, dtype=float)
    modelled = np.asarray(model_errors, dtype=float)
    if circuit.ndim != 1 or circuit.size == 0 or circuit.shape != modelled.shape:
        raise ValueError(f"error sequences of shapes {circuit.shape} and {modelled.shape} do not pair")
    if not (np.all(np.isfinite(circuit)) and np.all(np.isfinite(modelled))):
        raise ValueError("an error sequence has a missing comparison")
    if not np.isfinite(initial_error) or initial_error == 0:
        raise ValueError(f"initial error {initial_error!r} cannot scale the difference")
    return float(100 * np.max(np.abs(circuit - modelled)) / abs(initial_error))


def errors_after(kept, errors, start, span):
    """FB errors of the REF edges in (start, start + span]."""
    inside = (kept > start) & (kept <= start + span)
    if not np.any(inside):
        raise SimulationError(f"no REF edge within {span:.3g} s after {start:.6g} s")
    return errors[inside]


def model_errors(params, band, preset, first_error, cycles, in_lock):
    """The model from a circuit run's start: its FB error on each REF edge after the loop closes.

    The ring first settles on the preset with the divider held. The sequence then runs as the
    controller's, with P = 16 from the release when the run starts in lock. The first FB edge
    is moved until the first comparison has the circuit run's own first error.
    """
    plant = model.Plant(params, seed=1, start_band=band)
    held = model.Controls(band=band, preset=preset, load=1, psel=model.PSEL_P4, hold=1,
                          msel=model.msel_for(N_RATIO), ring_rst=0, div_rst=1)
    for _ in range(MODEL_PRESET_CYCLES):
        plant.advance(held)
    sequencer = model.Sequencer(plant)
    sequencer.go(band, preset, N_RATIO)
    for _ in range(model.SEQUENCE["release_edge"]):
        sequencer.step()
    if in_lock:
        sequencer.locked = True
        sequencer.controls = replace(sequencer.controls, psel=model.PSEL_P16)

    # the release edge and the first comparison, on copies, until the first error matches
    start = first_error
    for _ in range(4):
        plant.set_start_error(start)
        trial = copy.deepcopy(sequencer)
        trial.step()
        seen = trial.step().phase_error
        if not np.isfinite(seen):
            raise SimulationError("the model's first period after the release has no comparison")
        if abs(seen - first_error) < 0.1e-12:
            break
        start += first_error - seen
    plant.set_start_error(start)
    sequencer.step()
    errors = [sequencer.step().phase_error for _ in range(cycles)]
    return np.array(errors)


def compare_with_model(params, fit, settle, transistor, preset):
    """model_error_pct over the settling run's first 1.5 us, and the same over the ten transistor cycles.

    The model runs on its own band table from the same preset or start code. Starting it
    instead from each circuit run's own frequency on that code was tried and agreed worse
    (11.5 against 11.3 % at typ, 19.2 against 15.6 % at fast).
    """
    settled = settle["errors"]
    modelled = model_errors(params, fit.band, preset, settled[0], settled.size, in_lock=False)
    judged = transistor["errors"]
    ten = model_errors(params, fit.band, transistor["start_code"], judged[0], judged.size,
                       in_lock=True)
    return dict(
        settle_errors=np.column_stack([settled, modelled]),
        transistor_errors=np.column_stack([judged, ten]),
        settle=model_error_pct(settled, modelled, PHASE_ERROR),
        transistor=model_error_pct(judged, ten, PHASE_ERROR),
        transistor_ps=float(np.max(np.abs(judged - ten))) * 1e12,
        settle_worst_cycle=int(np.argmax(np.abs(settled - modelled))),
    )


if __name__ == "__main__":
    bench_main(main, "loop")
