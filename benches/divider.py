"""Functional bench of the divider."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel.spice import Context, SimulationError, bench_main, emit, read_wrdata  # noqa: E402

CELLS = ["div_tspc2", "div_count"]
MSEL_CODES = range(5)
INTERVALS = 3
RESET_CYCLES = 4
TAIL_CYCLES = 4
STEPS_PER_CYCLE = 25
MAIN_FREQUENCIES = (1.1e9, 0.8e9)
SEARCH_FREQUENCIES = (1.5e9, 2.0e9, 2.5e9, 3.0e9)
POWER_FREQUENCY = 0.8e9

# probed nodes, in wrdata order
COUNTER = "xdut.xcounter"
PROBES = ["v(ck)", "v(div_rst)", "v(fb)", "v(xdut.ck2)",
          f"v({COUNTER}.next0)", f"v({COUNTER}.next1)", f"v({COUNTER}.next2)",
          f"v({COUNTER}.one)", "i(vdut)"]
REGISTER_INPUTS = range(4, 8)


def ratio(msel):
    return 2 * (4 + msel)


def plan(freq, codes, phases):
    """Source times of each segment: reset high, msel change, release, end."""
    period = 1.0 / freq
    segments = []
    start = 6 * period
    for msel, phase in zip(codes, phases):
        change = start + period
        release = start + (RESET_CYCLES + phase) * period
        end = start + (RESET_CYCLES + ratio(msel) * (INTERVALS + 1) + TAIL_CYCLES) * period
        segments.append(dict(msel=msel, start=start, change=change, release=release, end=end))
        start = end
    return segments


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def deck(ctx, freq, segments, title):
    period = 1.0 / freq
    edge = min(50e-12, 0.1 * period)
    vdd = ctx.vdd
    ramp = 20e-12
    rst = [(0, vdd)]
    msel = {bit: [(0, vdd if (segments[0]["msel"] >> bit) & 1 else 0)] for bit in range(3)}
    for seg in segments:
        rst += [(seg["release"], vdd), (seg["release"] + ramp, 0), (seg["end"], 0), (seg["end"] + ramp, vdd)]
        for bit in range(3):
            level = vdd if (seg["msel"] >> bit) & 1 else 0
            msel[bit] += [(seg["change"], msel[bit][-1][1]), (seg["change"] + ramp, level)]
    stop = segments[-1]["end"]
    sources = "\n".join(f"vmsel{bit} msel{bit}_src 0 {pwl(msel[bit])}\n"
                        f"xbuf_msel{bit} msel{bit} msel{bit}_src VDD VSS sg13g2_buf_1"
                        for bit in range(3))
    probes = " ".join(PROBES)
    return f"""* {title}
{ctx.includes("divider")}
vbench VDD 0 {vdd}
vdut VDD_DUT 0 {vdd}
vss VSS 0 0
* clock through the ring buffer's stand-in
vck ck_src 0 pulse(0 {vdd} 0 {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})
xbuf_ck ck ck_src VDD VSS sg13g2_buf_4
* reset and ratio inputs
vrst rst_src 0 {pwl(rst)}
xbuf_rst div_rst rst_src VDD VSS sg13g2_buf_1
{sources}
xdut ck msel2 msel1 msel0 div_rst fb VDD_DUT VSS divider
* detector and controller inputs
xload_detector fb_detector fb VDD VSS sg13g2_buf_2
xload_controller fb_controller fb VDD VSS sg13g2_buf_2
.options method=trap
.tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e}
.control
run
wrdata {title}.txt {probes}
echo "run_done = 1"
.endc
.end
"""


def integrate(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def transitions(time, wave, level):
    return np.sort(np.concatenate([crossings(time, wave, level, True),
                                   crossings(time, wave, level, False)]))


def simulate(ctx, freq, codes, phases, title):
    segments = plan(freq, codes, phases)
    results = ctx.run(title, deck(ctx, freq, segments, title))
    if results.get("run_done") != 1:
        raise SimulationError(f"{title}: transient did not finish")
    time, waves = read_wrdata(ctx.dir / f"{title}.txt", len(PROBES))
    return segments, time, waves


def analyse(ctx, freq, segments, time, waves, record):
    """Check every segment; return failures and checks, fill record with figures."""
    period = 1.0 / freq
    level = ctx.vdd / 2
    ck, rst, fb, ck2 = waves[0], waves[1], waves[2], waves[3]
    ck_rise = crossings(time, ck, level, True)
    ck2_rise = crossings(time, ck2, level, True)
    fb_rise = crossings(time, fb, level, True)
    rst_fall = crossings(time, rst, level, False)
    rst_rise = crossings(time, rst, level, True)
    if len(ck_rise) < 10 or len(rst_fall) != len(segments):
        raise SimulationError(f"{freq / 1e9:.2f} GHz: clock or reset edges missing")
    failures = checks = 0
    accounted = 0
    record.setdefault("settle", {})[freq] = 0.0
    for seg, release in zip(segments, rst_fall):
        n = ratio(seg["msel"])
        later = rst_rise[rst_rise > release]
        stop = later[0] if len(later) else time[-1]
        edges = fb_rise[(fb_rise > release) & (fb_rise < stop)]
        accounted += len(edges)
        label = f"{freq / 1e9:.2f} GHz msel {seg['msel']}"
        # edge count
        checks += 1
        if len(edges) != INTERVALS + 1:
            failures += 1
            print(f"# {label}: {len(edges)} fb edges, expected {INTERVALS + 1}")
            continue
        # latency from release
        checks += 1
        before = ck2_rise[ck2_rise < edges[0]]
        cause = ck_rise[ck_rise < before[-1]][-1] if len(before) else np.nan
        latency = int(np.sum((ck_rise > release) & (ck_rise <= cause)))
        delay = edges[0] - cause
        record.setdefault("latency", {})[(freq, seg["msel"])] = latency
        record["ck_to_fb"] = max(record.get("ck_to_fb", 0.0), delay)
        if latency != n:
            failures += 1
            print(f"# {label}: first fb edge after {latency} ck cycles, expected {n}")
        # intervals
        for first, second in zip(edges[:-1], edges[1:]):
            checks += 1
            counted = int(np.sum((ck_rise > first - delay + period / 2) & (ck_rise <= second - delay + period / 2)))
            cycles = (second - first) / period
            if counted != n or abs(cycles - n) > 0.05:
                failures += 1
                print(f"# {label}: fb interval {cycles:.3f} cycles ({counted} edges), expected {n}")
        # register inputs settle before the next ck2 edge
        for column in REGISTER_INPUTS:
            for moment in transitions(time, waves[column], level):
                before = ck2_rise[ck2_rise < moment]
                if release + 2 * period < moment < stop and len(before):
                    record["settle"][freq] = max(record["settle"][freq], moment - before[-1])
        if seg["msel"] == 4 and freq == POWER_FREQUENCY:
            window = (time >= edges[0]) & (time <= edges[-1])
            current = -integrate(waves[-1][window], time[window]) / (edges[-1] - edges[0])
            record["power_w"] = current * ctx.vdd
    # fb quiet while held
    checks += 1
    if accounted != len(fb_rise):
        failures += 1
        print(f"# {freq / 1e9:.2f} GHz: {len(fb_rise) - accounted} fb edges while div_rst was high")
    return failures, checks


def divides(ctx, freq):
    """One segment at N = 16 for the coarse frequency search."""
    title = f"search_{freq / 1e9:.2f}ghz".replace(".", "p")
    segments, time, waves = simulate(ctx, freq, [4], [0.5], title)
    failures, _ = analyse(ctx, freq, segments, time, waves, {})
    return failures == 0


def main():
    ctx = Context("divider", cells=CELLS)
    record = {}
    failures = checks = 0
    # release phases spread over the middle of the ck period
    phases = [0.3 + 0.1 * msel for msel in MSEL_CODES]
    for freq in MAIN_FREQUENCIES:
        title = f"ratios_{freq / 1e6:.0f}mhz"
        segments, time, waves = simulate(ctx, freq, list(MSEL_CODES), phases, title)
        more_failures, more_checks = analyse(ctx, freq, segments, time, waves, record)
        failures += more_failures
        checks += more_checks
    highest = MAIN_FREQUENCIES[0] if failures == 0 else 0.0
    for freq in SEARCH_FREQUENCIES:
        if highest < MAIN_FREQUENCIES[0] or not divides(ctx, freq):
            break
        highest = freq
    if "latency" not in record or "power_w" not in record:
        raise SimulationError("latency or power was not measured")
    latency = record["latency"].get((MAIN_FREQUENCIES[0], 4))
    if latency is None:
        raise SimulationError("no latency at N = 16")
    emit("failures", failures)
    emit("checks", checks)
    emit("max_freq_ghz", highest / 1e9)
    emit("reset_latency_cycles", latency)
    emit("ck_to_fb_ps", record["ck_to_fb"] * 1e12)
    emit("reload_settle_ps", record["settle"][MAIN_FREQUENCIES[0]] * 1e12)
    emit("reload_budget_ps", 2e12 / MAIN_FREQUENCIES[0])
    emit("power_uw", record["power_w"] * 1e6)
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "divider")
