"""Whole PLL and controller on transistors from power-up through lock, and the turns after it."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from loop import CODE_BITS, MSEL, P_LOCK, T_REF, code_of, edges_if_any, read_table  # noqa: E402
from rakkel import decks, fit as model_fit, meas  # noqa: E402
from rakkel.spice import Context, SimulationError, bench_main, emit  # noqa: E402

# band and preset ten codes above the lock of the loop bench's block fits at that corner
POINTS = {"typ": (7, 25), "slow": (7, 58), "fast": (6, 35)}

SUPPLY_RAMP = 20e-9
FIRST_REF = 10e-9
RESET_END = 41e-9
REF_EDGE = 100e-12
REF_SOURCE_OHMS = 200
STEP = 20e-12
STOP = 4.8e-6
TILE_LOAD = "100f"

PROBES = ["ref", "fb", "ck", "ca_locked", "load", "psel1", "psel0", *CODE_BITS]

# periods judged from the lock declaration, and turns that must fall inside them
LEAST_PERIODS = 400
LEAST_STEPS = 2
JITTER_LIMIT = 12e-12


def deck(ctx, band, preset):
    vdd = ctx.vdd
    text = "* whole PLL and controller from power-up\n" + ctx.includes(
        "bias", "dac", "ring", "detector", "counter", "divider", "rakkel")
    text += f"""\
vsupply VDD 0 pwl(0 0 {SUPPLY_RAMP:.6g} {vdd})
vground VSS 0 0
vref_pulse ref_pulse 0 pulse(0 {vdd} {FIRST_REF:.6g} {REF_EDGE:.6g} {REF_EDGE:.6g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
rref_source ref_pulse ref_source {REF_SOURCE_OHMS}
xref_driver ref ref_source VDD 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + 50e-12:.6g} {vdd})
xreset_driver rst_n reset_source VDD 0 sg13g2_buf_1
"""
    text += decks.controller(vdd, MSEL, band, preset, P_LOCK, library=decks.CONTROLLER_TURN_LIBRARY)
    text += f"""\
xdrive_ref_bypass ref_bypass ca_bypass_static VDD VSS sg13g2_buf_1
xdrive_band_bypass band_bypass ca_bypass_band VDD VSS sg13g2_buf_1
xpll ref band2 band1 band0 preset5 preset4 preset3 preset2 preset1 preset0
+ load psel1 psel0 hold msel2 msel1 msel0 ring_rst ref_bypass band_bypass div_rst ck fb
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD 0 rakkel
* tile load and the controller's own input loads
xtile_buffer tile_clock ck VDD 0 sg13g2_buf_8
ctile ck 0 {TILE_LOAD}
xfb_seen fb_seen fb VDD 0 sg13g2_buf_1
xsat_hi_seen sat_hi_seen sat_hi VDD 0 sg13g2_buf_1
xsat_lo_seen sat_lo_seen sat_lo VDD 0 sg13g2_buf_1
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 xtrtol=7 klu
"""
    saved = " ".join(f"v({p})" for p in PROBES)
    text += f"""\
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}
wrdata lock_turn.dat {saved}
.endc
.end
"""
    return text


def judge(data, vdd):
    """Lock declaration, and period jitter, FB error and code steps from it to the end of the run."""
    t = data["time"]
    half = vdd / 2
    declared = edges_if_any(t, data["ca_locked"], half, "rise")
    if declared.size == 0:
        raise SimulationError("the controller never declared lock")
    if np.min(data["ca_locked"][t > declared[0] + 1e-9]) < half:
        raise SimulationError("lock was lost after it was declared")
    lock = float(declared[0])
    released = meas.crossings(t, data["load"], half, "fall")
    released = released[released < lock]
    if released.size == 0:
        raise SimulationError("no release of load before the lock declaration")

    result = after_lock(t, data["ck"], data["ref"], data["fb"], code_of(data, CODE_BITS), half, lock)
    result["lock_time"] = lock - float(released[-1])
    return result


def after_lock(t, ck, ref, fb, code, half, lock):
    """Figures of the ck, REF, FB and code traces from the lock declaration to the trace's end."""
    window = (lock, float(t[-1]))
    edges = meas.crossings(t, ck, half, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size - 1 < LEAST_PERIODS:
        raise SimulationError(f"{edges.size - 1} ck periods after the lock declaration, "
                              f"{LEAST_PERIODS} needed")
    periods = np.diff(edges)
    longest = int(np.argmax(periods))

    ref_edges = meas.crossings(t, ref, half, "rise")
    fb_edges = meas.crossings(t, fb, half, "rise")
    kept, errors = meas.match_edges(ref_edges, fb_edges, (t[0], t[-1]))
    inside = kept >= lock
    if np.count_nonzero(inside) < 2:
        raise SimulationError("fewer than two REF edges after the lock declaration")

    # the code a quarter period before each REF edge after the declaration
    samples = np.interp(kept[inside] - T_REF / 4, t, code)
    steps = np.flatnonzero(np.diff(samples) != 0)
    if steps.size < LEAST_STEPS:
        raise SimulationError(f"{steps.size} code steps after the lock declaration, "
                              f"{LEAST_STEPS} needed for a whole turn")
    return dict(
        jitter_pp=float(periods.max() - periods.min()),
        periods=int(periods.size),
        longest_after_lock=float(edges[longest] - lock),
        frequency=float((edges.size - 1) / (edges[-1] - edges[0])),
        fb_error_min=float(errors[inside].min()),
        fb_error_max=float(errors[inside].max()),
        code_at_lock=int(round(samples[0])),
        first_step_cycles=int(steps[0] + 1),
        first_step_to=int(round(samples[steps[0] + 1])),
        steps=int(steps.size),
    )


def main():
    ctx = Context("lock_turn", model_fit.CELLS)
    if ctx.corner not in POINTS:
        raise SimulationError(f"no band and preset for corner {ctx.corner}")
    band, preset = POINTS[ctx.corner]
    ctx.run("lock_turn", deck(ctx, band, preset), timeout_s=6 * 3600)
    data = read_table(ctx.dir / "lock_turn.dat", PROBES)
    data["_vdd"] = ctx.vdd
    result = judge(data, ctx.vdd)

    emit("band", band)
    emit("preset", preset)
    emit("lock_time_us", result["lock_time"] * 1e6)
    emit("code_at_lock", result["code_at_lock"])
    emit("first_step_cycles", result["first_step_cycles"])
    emit("first_step_to", result["first_step_to"])
    emit("code_steps", result["steps"])
    emit("fb_error_min_ps", result["fb_error_min"] * 1e12)
    emit("fb_error_max_ps", result["fb_error_max"] * 1e12)
    emit("periods", result["periods"])
    emit("longest_period_after_lock_ns", result["longest_after_lock"] * 1e9)
    emit("frequency_mhz", result["frequency"] / 1e6)
    emit("period_jitter_pp_ps", result["jitter_pp"] * 1e12)
    emit("period_jitter_met", int(result["jitter_pp"] <= JITTER_LIMIT))
    emit("cpu_s", ctx.cpu_s)
    return 0 if result["jitter_pp"] <= JITTER_LIMIT else 1


if __name__ == "__main__":
    bench_main(main, "lock_turn")
