#!/usr/bin/env python3
"""Ring on its DAC under a supply step: frequency kick, settling and static gain at 800 MHz."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ringdac  # noqa: E402
from rakkel import meas, supply  # noqa: E402
from rakkel.model import Linear, Parameters  # noqa: E402
from rakkel.noise import F_HIGH, F_LOW  # noqa: E402
from rakkel.spice import Context, SimulationError, bench_main, emit, parallel_runs, read_wrdata  # noqa: E402

CELLS = ringdac.CELLS
TARGET_MHZ = 800
SEARCH_BANDS = (5, 6, 7)
SEARCH_CODE = 32

SUPPLY_STEP = 0.01
STEP_EDGE = 100e-12
STEP_AT = 40e-9
AFTER_STEP = 700e-9
STEPS_PER_CYCLE = 50.37

KICK_WINDOW = 5e-9
STATIC_WINDOW = (550e-9, 700e-9)
SETTLE_BAND = 0.1
# about four ring periods, so that the grid's edge noise stays well inside the settling band
SMOOTH_SAMPLES = 9
FIT_TERMS = 3

PROBES = ("xring.stage2_p", "xring.stage2_n")


def supply_circuit(ctx, step):
    """ringdac's circuit with the ring, DAC and bias supply stepped by step (fraction) at STEP_AT."""
    base = ringdac.circuit(ctx)
    held = f"vdd vdd 0 {ctx.vdd:g}"
    if base.splitlines().count(held) != 1:
        raise SimulationError(f"ringdac circuit has no single line '{held}' to step")
    top = ctx.vdd * (1 + step)
    stepped = (f"vdd vdd 0 pwl(0 {ctx.vdd:g} {STEP_AT:g} {ctx.vdd:g} "
               f"{STEP_AT + STEP_EDGE:g} {top:.6g})")
    saves = ".save " + " ".join(f"v({probe})" for probe in PROBES)
    return "\n".join(stepped if line == held else line for line in base.splitlines()) + "\n" + saves + "\n"


def step_run(ctx, band, code, step, name):
    time_step = 1 / (STEPS_PER_CYCLE * TARGET_MHZ * 1e6)
    stop = STEP_AT + AFTER_STEP
    lines = ringdac.set_code(ctx.vdd, band, code) + [
        f"tran {time_step:.4g} {stop:.4g} 0 {time_step:.4g}",
        f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in PROBES)]
    return supply_circuit(ctx, step) + ringdac.control(lines)


def search_point(ctx):
    """Band whose code 32 is nearest 800 MHz, then the code from that band's codes 0, 32 and 63."""
    base = ringdac.circuit(ctx)
    vdd = ctx.vdd
    jobs = [ringdac.set_code(vdd, band, SEARCH_CODE)
            + ringdac.measure(f"f_b{band}_c{SEARCH_CODE}", vdd, TARGET_MHZ, ringdac.FIRST_EDGE, 8, 0.3)
            for band in SEARCH_BANDS]
    results = ringdac.run_side_by_side(ctx, base, "ring_supply_bands", jobs)
    middle = {band: ringdac.need(results, f"f_b{band}_c{SEARCH_CODE}") / 1e6 for band in SEARCH_BANDS}
    band = min(middle, key=lambda b: abs(middle[b] - TARGET_MHZ))
    jobs = [ringdac.set_code(vdd, band, code)
            + ringdac.measure(f"f_b{band}_c{code}", vdd, middle[band], ringdac.FIRST_EDGE, 8, 0.2)
            for code in (0, 63)]
    results.update(ringdac.run_side_by_side(ctx, base, "ring_supply_codes", jobs))
    curve = {code: ringdac.need(results, f"f_b{band}_c{code}") / 1e6 for code in ringdac.CODES}
    for b in SEARCH_BANDS:
        print(f"band {b} code {SEARCH_CODE}: {middle[b]:.2f} MHz")
    print(f"band {band} codes 0 / 32 / 63: " + " / ".join(f"{curve[c]:.2f}" for c in ringdac.CODES) + " MHz")
    band, code, _ = ringdac.pick_point({band: curve}, TARGET_MHZ)
    return band, code


# measurements

def half_period_frequency(time, difference):
    """Frequency of each whole period between zero crossings two apart, one sample a half period.

    Returns the window start and stop of each sample and its frequency.
    """
    try:
        rises = meas.crossings(time, difference, 0.0, "rise")
        falls = meas.crossings(time, difference, 0.0, "fall")
    except ValueError as err:
        raise SimulationError(f"stage output: {err}") from err
    crossings = np.sort(np.concatenate([rises, falls]))
    kinds = np.isin(crossings, rises)
    if crossings.size < 12:
        raise SimulationError(f"stage output crosses zero only {crossings.size} times")
    if np.any(kinds[1:] == kinds[:-1]) or np.any(np.diff(crossings) <= 0):
        raise SimulationError("stage output crossings do not alternate")
    starts, stops = crossings[:-2], crossings[2:]
    return starts, stops, 1 / (stops - starts)


def frequency_change(stepped, reference):
    """Frequency of the stepped run less that of the reference run, at the stepped run's samples.

    Both runs share their deck and breakpoints, so the time grid's own pull on the ring cancels.
    A sample of the stepped run past either end of the reference is dropped, at most two at each
    end, because the runs stop at the same time at different frequencies. Returns the stepped
    run's windows and the change.
    """
    starts, stops, frequency = stepped
    ref_starts, ref_stops, ref_frequency = reference
    middle = 0.5 * (starts + stops)
    ref_middle = 0.5 * (ref_starts + ref_stops)
    inside = (middle >= ref_middle[0]) & (middle <= ref_middle[-1])
    if not inside.any() or not inside[2:-2].all():
        raise SimulationError("the reference run does not cover the stepped run")
    change = frequency[inside] - np.interp(middle[inside], ref_middle, ref_frequency)
    return starts[inside], stops[inside], change


def smooth(values, samples):
    """Centred running mean over an odd number of samples, shorter at the ends."""
    if samples < 1 or samples % 2 == 0:
        raise ValueError(f"running mean over {samples} samples is not centred")
    kernel = np.ones(samples)
    total = np.convolve(values, kernel, mode="same")
    count = np.convolve(np.ones_like(values), kernel, mode="same")
    return total / count


def step_figures(starts, stops, change, f0, step_fraction, step_at=STEP_AT, kick_window=KICK_WINDOW,
                 static_window=STATIC_WINDOW, band=SETTLE_BAND, samples=SMOOTH_SAMPLES):
    """Kick, static change and settling of the frequency change after a supply step.

    change is the frequency change (Hz) of each window (starts, stops); f0 the frequency before the
    step; step_fraction the supply step over the supply. Windows are in absolute time, the
    kick and static windows from step_at. The kick is the sample of largest magnitude whose
    window starts within kick_window of the step, with its sign, in % per % of supply.
    """
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    change = np.asarray(change, dtype=float)
    if not starts.shape == stops.shape == change.shape or starts.ndim != 1:
        raise SimulationError("frequency record and its windows differ in length")
    if not (np.all(np.isfinite(change)) and np.all(np.isfinite(starts)) and np.all(np.isfinite(stops))):
        raise SimulationError("frequency record holds NaN or infinite values")
    if np.any(np.diff(starts) <= 0) or np.any(stops <= starts):
        raise SimulationError("frequency record is out of time order")
    if not np.isfinite(f0) or f0 <= 0 or not np.isfinite(step_fraction) or step_fraction == 0:
        raise SimulationError(f"no start frequency ({f0}) or supply step ({step_fraction})")

    before = stops <= step_at
    kick = (starts >= step_at - 0.5 * (stops - starts)) & (starts < step_at + kick_window)
    late = (starts >= step_at + static_window[0]) & (stops <= step_at + static_window[1])
    if np.count_nonzero(before) < 4:
        raise SimulationError("too few frequency samples before the supply step")
    if not kick.any():
        raise SimulationError("no frequency samples just after the supply step")
    if np.count_nonzero(late) < 8:
        raise SimulationError("the record ends before its static window")

    # static change, and whether the window has settled
    static = change[late].mean()
    if static == 0:
        raise SimulationError("the supply step did not move the frequency")
    if np.max(np.abs(change[before])) > 0.02 * abs(static):
        raise SimulationError("stepped and reference runs differ before the step")
    halves = np.array_split(change[late], 2)
    if abs(halves[1].mean() - halves[0].mean()) > 0.05 * abs(static):
        raise SimulationError(f"frequency still moves in its static window "
                              f"({halves[0].mean():.4g} to {halves[1].mean():.4g} Hz)")
    peak = change[kick][np.argmax(np.abs(change[kick]))]

    # settling: last smoothed sample outside the band around the static change
    smoothed = smooth(change, samples)
    middle = 0.5 * (starts + stops)
    after = middle >= step_at
    noise = np.std(smoothed[late])
    if 3 * noise > band * abs(static):
        raise SimulationError(f"edge noise of {noise:.3g} Hz swamps the settling band of {band * abs(static):.3g} Hz")
    outside = after & (middle <= step_at + static_window[1]) & (np.abs(smoothed - static) > band * abs(static))
    if outside.any():
        last = np.flatnonzero(outside)[-1]
        if middle[last] >= step_at + static_window[0]:
            raise SimulationError("frequency leaves the settling band within its static window")
        # where the distance from the static change falls through the band, between two samples
        distance = np.abs(smoothed[last:last + 2] - static) - band * abs(static)
        settle = middle[last] + distance[0] / (distance[0] - distance[1]) * (middle[last + 1] - middle[last]) - step_at
    else:
        settle = 0.0
    return {
        "kick_pct_per_pct": peak / f0 / step_fraction,
        "static_pct_per_pct": static / f0 / step_fraction,
        "ratio": peak / static,
        "settle": settle,
        "static": static,
        "peak": peak,
    }


def measure_transfer(ctx, band, code):
    """Supply step at one band and code: the step's figures and its fitted supply-to-frequency transfer."""
    # stepped and reference runs of one deck
    decks = {"stepped": step_run(ctx, band, code, SUPPLY_STEP, "stepped"),
             "reference": step_run(ctx, band, code, 0.0, "reference")}
    with ThreadPoolExecutor(max_workers=parallel_runs(2)) as pool:
        runs = [pool.submit(ctx.run, f"ring_supply_{name}", deck) for name, deck in decks.items()]
        for run in runs:
            run.result()
    records = {}
    for name in decks:
        time, (positive, negative) = read_wrdata(ctx.dir / f"{name}.txt", 2)
        records[name] = half_period_frequency(time, positive - negative)
    starts, stops, change = frequency_change(records["stepped"], records["reference"])
    # start frequency from ring edge FIRST_EDGE on, two crossings an edge
    ref_starts, ref_stops, ref_frequency = records["reference"]
    settled = (np.arange(ref_starts.size) >= 2 * ringdac.FIRST_EDGE) & (ref_stops <= STEP_AT)
    if np.count_nonzero(settled) < 4:
        raise SimulationError(f"fewer than two ring periods from edge {ringdac.FIRST_EDGE} to the step")
    f0 = ref_frequency[settled].mean()
    if abs(f0 / 1e6 / TARGET_MHZ - 1) > 0.05:
        raise SimulationError(f"band {band} code {code} runs at {f0 / 1e6:.1f} MHz, not near {TARGET_MHZ} MHz")

    figures = step_figures(starts, stops, change, f0, SUPPLY_STEP)
    step_volts = SUPPLY_STEP * ctx.vdd

    # transfer for the noise estimate, fitted from an ideal step at the edge's middle with the static
    # change and the kick held, because a free fit of this record can trade its fast term away
    edge_middle = STEP_AT + STEP_EDGE / 2
    transfer, residual = supply.fit_step(starts - edge_middle, stops - edge_middle, change / step_volts, FIT_TERMS,
                                         static=figures["static"] / step_volts, peak=figures["peak"] / step_volts)
    record = supply.record_transfer(starts - edge_middle, stops - edge_middle, change / step_volts,
                                    figures["static"] / step_volts)
    return {"figures": figures, "transfer": transfer, "residual": residual, "record": record, "frequency": f0}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band of the 800 MHz point, instead of the search")
    parser.add_argument("--code", type=int, help="code of the 800 MHz point, instead of the search")
    args = parser.parse_args()
    if (args.band is None) != (args.code is None):
        raise SimulationError("give both --band and --code, or neither")

    ctx = Context("ring_supply", CELLS)
    if args.band is None:
        band, code = search_point(ctx)
    else:
        band, code = args.band, args.code
    print(f"ring_supply at {ctx.corner}: band {band} code {code}, supply step {100 * SUPPLY_STEP:g} %")

    step = measure_transfer(ctx, band, code)
    figures, transfer, f0 = step["figures"], step["transfer"], step["frequency"]
    step_volts = SUPPLY_STEP * ctx.vdd
    emit("band", band)
    emit("code", code)
    emit("f_start_mhz", f0 / 1e6)
    emit("static_mhz_per_v", figures["static"] / step_volts / 1e6)
    emit("static_pct_per_pct", figures["static_pct_per_pct"])
    emit("kick_peak_pct_per_pct", figures["kick_pct_per_pct"])
    emit("peak_to_static", figures["ratio"])
    emit("settle_ns", 1e9 * figures["settle"])
    print(f"fitted transfer: static {transfer.static / 1e6:.2f} MHz/V, "
          + ", ".join(f"{a / 1e6:+.1f} MHz/V over {1e9 * tau:.2f} ns" for a, tau in transfer.terms)
          + f"; rms residual {step['residual'] / 1e6:.2f} MHz/V")
    emit("fit_residual_mhz_per_v", step["residual"] / 1e6)
    for k, (amplitude, tau) in enumerate(transfer.terms, 1):
        emit(f"fit_term{k}_mhz_per_v", amplitude / 1e6)
        emit(f"fit_term{k}_tau_ns", tau * 1e9)

    # supply figure through the nominal loop: fitted transfer, the record's own, static gain alone
    vco = Linear(Parameters.nominal()).vco_transfer
    emit("supply_ps_per_mv", 1e12 * supply.jitter_per_mv(transfer, f0, vco, F_LOW, F_HIGH))
    emit("supply_record_ps_per_mv", 1e12 * supply.jitter_per_mv(step["record"], f0, vco, F_LOW, F_HIGH))
    emit("supply_static_ps_per_mv",
         1e12 * supply.jitter_per_mv(supply.SupplyTransfer(transfer.static), f0, vco, F_LOW, F_HIGH))
    for name, cpu in sorted(ctx.cpu_by_run.items()):
        print(f"run {name}: {cpu:.1f} s CPU")
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "ring_supply")
