#!/usr/bin/env python3
"""Ring response to a proportional kick: replica settling, frequency rise, right sign, replica pole."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel import meas  # noqa: E402
from rakkel.spice import Context, SimulationError, bench_main, emit, read_wrdata  # noqa: E402

CELLS = ["bias_core", "ring_stage", "ring_replica", "ring_buffer"]
# master current near 800 MHz at each corner, from the ringdac tuning curves
MASTER_UA = {"typ": 64.0, "slow": 69.0, "fast": 61.0}
ALPHA = 0.17
RELEASE = 2e-9
PULSE_AT, PULSE_WIDTH = 20e-9, 2e-9
STEP_AT, STEP_WIDTH = 40e-9, 20e-9
STOP = 85e-9
EDGE = 100e-12
F_GUESS = 800e6
STEPS_PER_CYCLE = 50

# windows of the level before a step, of its settled level, and of the stage delays' shares
BASE_WINDOW = 2e-9
FINAL_WINDOW = 4e-9
SHARE_WINDOW = 5e-9

# three stages, each crossing zero rising and falling once a period
STAGES = 3
KINDS = 2 * STAGES

# The DAC's master node carries tau = 25 ns, which would hide the replica, so the
# bench drives vtail as a voltage taken from a copy of the master diode.
def master_levels(ctx):
    master = MASTER_UA.get(ctx.corner, MASTER_UA["typ"])
    deck = "\n".join([
        "* master diode levels", ctx.includes(),
        f"vdd vdd 0 {ctx.vdd:g}",
        f"ilow vdd low {master:g}u",
        "xlow low low 0 0 sg13_lv_nmos w=20u l=0.5u ng=4",
        f"ihigh vdd high {master * (1 + ALPHA):g}u",
        "xhigh high high 0 0 sg13_lv_nmos w=20u l=0.5u ng=4",
        ".control", "op", "let level_low = v(low)", "let level_high = v(high)",
        "print level_low", "print level_high", "quit", ".endc", ".end", ""])
    results = ctx.run("ring_step_master", deck)
    if "level_low" not in results or "level_high" not in results:
        raise SimulationError("no master diode levels")
    return results["level_low"], results["level_high"]


def circuit(ctx, low, high):
    wave = [(0, low), (PULSE_AT, low), (PULSE_AT + EDGE, high),
            (PULSE_AT + PULSE_WIDTH, high), (PULSE_AT + PULSE_WIDTH + EDGE, low),
            (STEP_AT, low), (STEP_AT + EDGE, high), (STEP_AT + STEP_WIDTH, high),
            (STEP_AT + STEP_WIDTH + EDGE, low)]
    pwl = " ".join(f"{t:.4g} {v:.5g}" for t, v in wave)
    return "\n".join([
        "* ring step bench", ctx.includes("bias", "ring"),
        ".options method=trap",
        f"vdd vdd 0 {ctx.vdd:g}",
        f"vlogic logic 0 {ctx.vdd:g}",
        f"vtile tile 0 {ctx.vdd:g}",
        "xbias iref_dac iref_sw iref_mod vdd 0 bias",
        "xload_dac iref_dac iref_dac 0 0 sg13_lv_nmos w=4u l=1u",
        "xload_mod iref_mod iref_mod 0 0 sg13_lv_nmos w=4u l=1u",
        "",
        "* tail bias from the master levels",
        f"vmaster vtail 0 dc {low:.5g} pwl({pwl}) ac 1",
        "",
        "xring vtail iref_sw ring_rst ck vdd 0 ring",
        "xtile_buffer tile_out ck tile 0 sg13g2_buf_8",
        "ctile ck 0 100f",
        "xdivider_in divider_out ck tile 0 sg13g2_inv_1",
        f"vrst rst_level 0 pwl(0 {ctx.vdd:g} {RELEASE:g} {ctx.vdd:g} {RELEASE + 50e-12:g} 0)",
        "xbuf_rst ring_rst rst_level logic 0 sg13g2_buf_1",
        ""])


def control(ctx):
    step = 1 / (STEPS_PER_CYCLE * 1.3 * F_GUESS)
    return "\n".join([
        ".control", "set noaskquit",
        "ac dec 20 1e5 1e10",
        "let gain = abs(v(xring.vbp) / v(vtail))",
        "wrdata ac.txt gain",
        "destroy all",
        f"tran {step:.4g} {STOP:g} 0 {step:.4g}",
        "wrdata step.txt v(ck) v(xring.vbp) v(vtail)",
        "wrdata stages.txt " + " ".join(
            f"v(xring.stage{k}_p)-v(xring.stage{k}_n)" for k in range(1, STAGES + 1)),
        "quit", ".endc", ".end", ""])


def rising_edges(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def instantaneous_frequency(time, ck, level):
    """Frequency of each ck period, placed at the period's midpoint."""
    edges = rising_edges(time, ck, level)
    if edges.size < 10:
        raise SimulationError("ck has too few edges")
    periods = np.diff(edges)
    return 0.5 * (edges[1:] + edges[:-1]), 1 / periods


def settle_time(time, wave, start, end, fraction):
    """Last time after start at which wave is outside fraction of its step, from start."""
    if time.shape != wave.shape or not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise SimulationError("garbled waveform for a settling time")
    before = wave[(time > start - 5e-9) & (time < start)]
    during = wave[(time > end - 3e-9) & (time < end)]
    if before.size == 0 or during.size == 0:
        raise SimulationError("window too short for a settling time")
    step = during.mean() - before.mean()
    if abs(step) < 1e-6:
        raise SimulationError("no step to settle")
    window = (time >= start) & (time <= end)
    outside = np.abs(wave[window] - during.mean()) > fraction * abs(step)
    if not outside.any():
        return 0.0
    return time[window][np.nonzero(outside)[0][-1]] - start


def rise_time(time, wave, start, end, fraction):
    """First time after start at which wave has made fraction of its step, from start."""
    if time.shape != wave.shape or not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise SimulationError("garbled waveform for a rise time")
    before = wave[(time > start - 5e-9) & (time < start)]
    during = wave[(time > end - 4e-9) & (time < end)]
    if before.size == 0 or during.size == 0:
        raise SimulationError("window too short for a rise time")
    step = during.mean() - before.mean()
    if step <= 0:
        raise SimulationError("frequency did not rise with the tail current")
    window = np.nonzero((time >= start) & (time <= end))[0]
    reached = window[(wave[window] - before.mean()) >= fraction * step]
    if reached.size == 0:
        raise SimulationError("frequency never reached its step")
    k = reached[0]
    if k == 0:
        return 0.0
    level = before.mean() + fraction * step
    t = time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1])
    return max(0.0, t - start)


def period_average(time, wave, edges):
    """Mean of wave over each ck period, which removes the ripple of the ring edges."""
    grid = np.linspace(time[0], time[-1], 40 * time.size)
    values = np.interp(grid, time, wave)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))])
    total = np.interp(edges, grid, area)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(total) / np.diff(edges)


def replica_settle(time, ck, vbp, vdd):
    """Settling of vbp's period average to 2 % after the tail step.

    A period's average takes in the step back within one period of it, so the window
    stops two periods short of the step back.
    """
    edges = rising_edges(time, ck, vdd / 2)
    grid, average = period_average(time, vbp, edges)
    before = edges[edges < STEP_AT]
    if before.size < 2:
        raise SimulationError("no ck periods before the step")
    period = np.diff(before).mean()
    return settle_time(grid, average, STEP_AT, STEP_AT + STEP_WIDTH - 2 * period, 0.02)


def stage_crossings(time, differences):
    """Zero crossings of the stages' differential outputs in time order, and the kind of each.

    The kind is 2 * stage + 0 for a rising and + 1 for a falling crossing.
    """
    if len(differences) != STAGES:
        raise SimulationError(f"{len(differences)} stage outputs, expected {STAGES}")
    times, kinds = [], []
    for stage, wave in enumerate(differences):
        for edge, name in enumerate(meas.EDGES):
            try:
                found = meas.crossings(time, wave, 0.0, name)
            except ValueError as err:
                raise SimulationError(f"stage {stage + 1}: {err}") from err
            times.append(found)
            kinds.append(np.full(found.size, 2 * stage + edge))
    times, kinds = np.concatenate(times), np.concatenate(kinds)
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]

    # every kind once a period, always in the same order
    if times.size < 4 * KINDS:
        raise SimulationError(f"only {times.size} stage crossings")
    if np.unique(kinds[:KINDS]).size != KINDS or np.any(kinds[KINDS:] != kinds[:-KINDS]):
        raise SimulationError("stage crossings out of their cyclic order")
    return times, kinds


def interval_frequency(times, kinds, window):
    """Frequency over each interval between successive stage crossings, at its midpoint.

    The stage delays differ slightly, so each interval is scaled by its own share of the
    period, as found over the window.
    """
    times = np.asarray(times, dtype=float)
    kinds = np.asarray(kinds)
    if times.ndim != 1 or times.shape != kinds.shape or times.size < 2:
        raise SimulationError("garbled stage crossings")
    if not np.all(np.isfinite(times)) or not np.all(np.diff(times) > 0):
        raise SimulationError("stage crossings are not increasing")
    if not np.issubdtype(kinds.dtype, np.integer) or kinds.min() < 0 or kinds.max() >= KINDS:
        raise SimulationError("stage crossings of unknown kind")
    start, stop = window
    spans = np.diff(times)
    kind = kinds[1:]

    # shares of the period
    inside = (times[:-1] >= start) & (times[1:] <= stop)
    counts = np.bincount(kind[inside], minlength=KINDS)
    if counts.min() < 2:
        raise SimulationError(f"fewer than two periods of stage crossings in {window}")
    mean_span = np.bincount(kind[inside], weights=spans[inside], minlength=KINDS) / counts
    share = mean_span / mean_span.sum()

    return 0.5 * (times[1:] + times[:-1]), share[kind] / spans


@dataclass(frozen=True)
class StepResponse:
    right_sign_s: float
    wrong_way_pct: float
    before_hz: float
    final_hz: float


def right_sign(time, frequency, start, stop, direction):
    """Response of the frequency to a step of tail current at start, settled by stop.

    right_sign_s is the time after start from which the frequency stays on the side of its
    level before start that direction (+1 up, -1 down) gives, and wrong_way_pct the largest
    excursion the other way, in percent of the settled change.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if time.ndim != 1 or time.shape != frequency.shape or time.size < 2:
        raise SimulationError("garbled frequency record")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(frequency)):
        raise SimulationError("frequency record holds NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise SimulationError("frequency record time is not increasing")
    if direction not in (1, -1):
        raise SimulationError(f"step direction {direction!r} is not +1 or -1")

    # levels
    before = frequency[(time >= start - BASE_WINDOW) & (time < start)]
    final = frequency[(time >= stop - FINAL_WINDOW) & (time < stop)]
    if before.size < 2 or final.size < 2:
        raise SimulationError("frequency record does not cover the step's windows")
    change = final.mean() - before.mean()
    if direction * change < 1e-3 * before.mean():
        raise SimulationError(
            f"frequency moved by {change / before.mean():+.2e} on a step of sign {direction:+d}")

    # deviation in units of the settled change, positive on the right side
    during = (time >= start) & (time < stop)
    moment = time[during]
    deviation = (frequency[during] - before.mean()) / change
    peak = 100 * max(0.0, -deviation.min())
    wrong = np.flatnonzero(deviation <= 0)
    if wrong.size == 0:
        return StepResponse(0.0, peak, float(before.mean()), float(final.mean()))
    last = wrong[-1]
    if last == moment.size - 1:
        raise SimulationError("frequency is on the wrong side at the end of the step")
    fraction = -deviation[last] / (deviation[last + 1] - deviation[last])
    crossing = moment[last] + fraction * (moment[last + 1] - moment[last])
    return StepResponse(float(max(0.0, crossing - start)), peak,
                        float(before.mean()), float(final.mean()))


def worse_direction(responses):
    """Longest right-sign time in periods of each step's settled frequency, and the largest wrong-way peak."""
    if not responses:
        raise SimulationError("no step responses")
    periods = max(response.right_sign_s * response.final_hz for response in responses)
    peak = max(response.wrong_way_pct for response in responses)
    return periods, peak


def pole_mhz(freq, gain):
    """-3 dB frequency of the vtail-to-vbp transfer, against its low-frequency value."""
    reference = gain[0]
    below = np.nonzero(gain < reference / np.sqrt(2))[0]
    if reference <= 0 or below.size == 0:
        raise SimulationError("vbp transfer has no -3 dB point")
    k = below[0]
    lf = np.log10(freq[k - 1:k + 1])
    lg = gain[k - 1:k + 1]
    return 10 ** np.interp(reference / np.sqrt(2), lg[::-1], lf[::-1]) / 1e6


def main():
    ctx = Context("ring_step", CELLS)
    low, high = master_levels(ctx)
    ctx.run("ring_step", circuit(ctx, low, high) + control(ctx))

    freq, (gain,) = read_wrdata(ctx.dir / "ac.txt", 1)
    emit("replica_pole_mhz", pole_mhz(freq, gain))

    time, (ck, vbp, vtail) = read_wrdata(ctx.dir / "step.txt", 3)
    mid, inst = instantaneous_frequency(time, ck, ctx.vdd / 2)
    base = inst[(mid > STEP_AT - 5e-9) & (mid < STEP_AT)]
    if base.size == 0:
        raise SimulationError("no ck periods before the step")

    emit("f_start_mhz", base.mean() / 1e6)
    emit("replica_settle_ns", 1e9 * replica_settle(time, ck, vbp, ctx.vdd))
    emit("freq_rise_ns", 1e9 * rise_time(mid, inst, STEP_AT, STEP_AT + STEP_WIDTH, 0.9))
    settled = inst[(mid > STEP_AT + STEP_WIDTH - 4e-9) & (mid < STEP_AT + STEP_WIDTH)]
    emit("freq_step_pct", 100 * (settled.mean() / base.mean() - 1))

    # phase gained from the alpha pulse, in output cycles
    pulse = (mid > PULSE_AT) & (mid < PULSE_AT + 10e-9)
    before = inst[(mid > PULSE_AT - 5e-9) & (mid < PULSE_AT)]
    if not pulse.any() or before.size == 0:
        raise SimulationError("no ck periods around the pulse")
    extra = np.trapezoid(inst[pulse] - before.mean(), mid[pulse])
    emit("pulse_phase_cycles", extra)

    # sign of the response, up and down, from the stage crossings
    time, differences = read_wrdata(ctx.dir / "stages.txt", STAGES)
    crossings, kinds = stage_crossings(time, differences)
    responses = []
    steps = [("up", STEP_AT, STEP_AT + STEP_WIDTH, 1), ("down", STEP_AT + STEP_WIDTH, STOP, -1)]
    for name, start, stop, direction in steps:
        middle, frequency = interval_frequency(crossings, kinds, (start - SHARE_WINDOW, start))
        response = right_sign(middle, frequency, start, stop, direction)
        emit(f"right_sign_{name}_ns", 1e9 * response.right_sign_s)
        emit(f"wrong_way_{name}_pct", response.wrong_way_pct)
        responses.append(response)
    periods, peak = worse_direction(responses)
    emit("right_sign_periods", periods)
    emit("wrong_way_peak_pct", peak)
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "ring_step")
