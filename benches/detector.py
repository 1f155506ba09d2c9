"""Detector bench: dead zone by bisection, MODIFY pulse gain and period, direction."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel.spice import Context, SimulationError, bench_main, emit, read_wrdata  # noqa: E402

CELLS = ["det_pfd", "det_dirlatch", "det_modosc"]
BIAS = Path(__file__).resolve().parent.parent / "spice" / "bias.spice"
REF_PERIOD = 20e-9
FIRST_EDGE = 3e-9
EDGE = 50e-12
CONDITION = 300e-12
BRACKET = 128.0
# The longest MODIFY period over the specification's ranges is 19.6 ns, at slow transistors,
# 1.14 V and -40 C. Every run lasts this bound past its last error, and a longer period fails.
MODIFY_PERIOD_MAX = 25e-9
# ring start after an error's leading edge (0.75 ns at the cold crossing), with margin
RING_START = 2e-9
HOLD_LEAD = 3e-9
# With a 1 ns limit trap grew its step across the onset of a MODIFY threshold crossing
# and then collapsed, mostly at fast.
TMAX = "0.2n"
PROBES = ["modify", "dir", "up", "dn"]


def uses_bias():
    return BIAS.exists() and os.environ.get("DETECTOR_BENCH_SOURCE") != "1"


def pwl(edges, width, vdd):
    """Rising edges at the given times, each high for width."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + EDGE, vdd), (t + width, vdd), (t + width + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(ctx, ref_edges, fb_edges, width, stop, hold_from=None):
    vdd = ctx.vdd
    hold = f"0 {vdd} 1n {vdd} 1.05n 0"
    if hold_from is not None:
        hold += f" {hold_from:.6e} 0 {hold_from + EDGE:.6e} {vdd}"
    if uses_bias():
        blocks = ("bias", "detector")
        current = ("xbias iref_dac iref_sw iref_mod VDD 0 bias\n"
                   "* other bias outputs into their users' diodes\n"
                   "XMdac iref_dac iref_dac 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1\n"
                   "XMsw iref_sw iref_sw 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1\n")
    else:
        blocks = ("detector",)
        current = "Imod VDD iref_mod 10u\n"
    probes = " ".join(f"v({p})" for p in PROBES)
    return f"""* detector bench
{ctx.includes(*blocks)}
Vsupply VDD 0 {vdd}
{current}
* reference, feedback and hold through kit buffers
Vref ref_source 0 PWL({pwl(ref_edges, width, vdd)})
Vfb fb_source 0 PWL({pwl(fb_edges, width, vdd)})
Vhold hold_source 0 PWL({hold})
xbuf_ref ref ref_source VDD 0 sg13g2_buf_2
xbuf_fb fb fb_source VDD 0 sg13g2_buf_2
xbuf_hold hold hold_source VDD 0 sg13g2_buf_1
xdet ref fb hold iref_mod up dn modify dir VDD 0 detector

* DAC switch inputs on up and dn
xload_up1 nc_up1 up VDD 0 sg13g2_inv_1
xload_up2 nc_up2 up VDD 0 sg13g2_inv_1
xload_up3 nc_up3 up VDD 0 sg13g2_inv_1
xload_up4 nc_up4 up VDD 0 sg13g2_inv_1
xload_dn1 nc_dn1 dn VDD 0 sg13g2_inv_1
xload_dn2 nc_dn2 dn VDD 0 sg13g2_inv_1
xload_dn3 nc_dn3 dn VDD 0 sg13g2_inv_1
xload_dn4 nc_dn4 dn VDD 0 sg13g2_inv_1
* counter clock and data inputs on modify and dir
xload_count1 nc_q1 nc_qb1 modify dir VDD VDD 0 sg13g2_dfrbp_1
xload_count2 nc_q2 nc_qb2 modify dir VDD VDD 0 sg13g2_dfrbp_1

.options method=trap trtol=1 abstol=1e-11 rshunt=1e12
.control
tran 100p {stop:.6e} 0 {TMAX}
wrdata waves.txt {probes}
.endc
.end
"""


def waves(ctx):
    time, columns = read_wrdata(ctx.dir / "waves.txt", len(PROBES))
    return time, dict(zip(PROBES, columns))


def falls(time, signal, level, start, stop):
    """Falling crossings of level in [start, stop)."""
    found = []
    for k in range(1, len(time)):
        if signal[k - 1] >= level > signal[k] and start <= time[k] < stop:
            found.append(time[k])
    return found


def rises(time, signal, level, start, stop):
    found = []
    for k in range(1, len(time)):
        if signal[k - 1] < level <= signal[k] and start <= time[k] < stop:
            found.append(time[k])
    return found


def value_at(time, signal, t):
    k = min(range(len(time)), key=lambda i: abs(time[i] - t))
    return signal[k]


def cycle_result(time, wave, vdd, cycle, want_dir):
    """Counts of MODIFY pulses in one reference cycle, and whether DIR was right at each."""
    start = FIRST_EDGE + cycle * REF_PERIOD
    edges = falls(time, wave["modify"], vdd / 2, start, start + REF_PERIOD)
    right = all((value_at(time, wave["dir"], t) > vdd / 2) == want_dir for t in edges)
    return len(edges), right


def trial(ctx, name, error_up, error_dn):
    """Hold leaves DIR low; test REF leading by error_up, set DIR high, test FB leading by error_dn."""
    ref = [FIRST_EDGE + k * REF_PERIOD for k in range(3)]
    shifts = [error_up, CONDITION, -error_dn]
    fb = [t + s for t, s in zip(ref, shifts)]
    stop = ref[2] + MODIFY_PERIOD_MAX
    ctx.run(name, deck(ctx, ref, fb, REF_PERIOD / 2, stop))
    time, wave = waves(ctx)
    if time[-1] < stop * 0.999:
        raise SimulationError(f"{name}: transient ended at {time[-1]:.3e}")
    if value_at(time, wave["dir"], FIRST_EDGE) > ctx.vdd / 2:
        raise SimulationError(f"{name}: DIR not low after hold")
    results = [cycle_result(time, wave, ctx.vdd, k, want)
               for k, want in enumerate([True, True, False])]
    count, right = results[1]
    if count < 1 or not right:
        raise SimulationError(f"{name}: setting cycle gave {count} pulses, dir right {right}")
    return [results[0][0] >= 1 and results[0][1], results[2][0] >= 1 and results[2][1]]


def bisect(ctx):
    """Smallest error of each sign that gives a MODIFY pulse with the right DIR, to 1 ps."""
    low, high = [0.0, 0.0], [BRACKET, BRACKET]
    step = 0
    while max(h - l for h, l in zip(high, low)) > 1.0:
        middle = [(h + l) / 2 for h, l in zip(high, low)]
        passed = trial(ctx, f"bisect{step}", middle[0] * 1e-12, middle[1] * 1e-12)
        for k in range(2):
            if high[k] - low[k] > 1.0:
                if passed[k]:
                    high[k] = middle[k]
                else:
                    low[k] = middle[k]
        step += 1
    if max(high) >= BRACKET:
        raise SimulationError(f"no MODIFY pulse below {BRACKET} ps: up {high[0]}, dn {high[1]}")
    return high


def gain(ctx, error, check_up, check_dn):
    """A long error for pulse count and period, DIR checks at both signs, then an error under hold."""
    # (REF edge, FB edge, DIR wanted); each error starts after the ring is idle
    gap = RING_START + MODIFY_PERIOD_MAX
    first = FIRST_EDGE
    second = first + error + gap
    third = second + gap
    held = third + gap + HOLD_LEAD
    errors = [(first, first + error, True),
              (second + check_dn, second, False),
              (third, third + check_up, True),
              (held, held + 2e-9, True)]
    stop = held + 10e-9
    ctx.run("gain", deck(ctx, [e[0] for e in errors], [e[1] for e in errors], 5e-9, stop,
                         hold_from=held - HOLD_LEAD))
    time, wave = waves(ctx)
    if time[-1] < stop * 0.999:
        raise SimulationError(f"gain run: transient ended at {time[-1]:.3e}")
    counts, right = [], []
    bounds = [min(e[0], e[1]) for e in errors] + [stop]
    for k, (_, _, want) in enumerate(errors):
        edges = falls(time, wave["modify"], ctx.vdd / 2, bounds[k], bounds[k + 1])
        right.append(len(edges) >= 1 and all((value_at(time, wave["dir"], t) > ctx.vdd / 2) == want for t in edges))
        counts.append(len(edges))
    starts = rises(time, wave["modify"], ctx.vdd / 2, bounds[0], bounds[1])
    if len(starts) < 2 or not right[0]:
        raise SimulationError(f"gain run: counts {counts}, dir right {right}")
    period = (starts[-1] - starts[0]) / (len(starts) - 1)
    if period > MODIFY_PERIOD_MAX:
        raise SimulationError(f"gain run: MODIFY period {period * 1e9:.2f} ns is past the bench's "
                              f"bound of {MODIFY_PERIOD_MAX * 1e9:.0f} ns")
    window = [k for k in range(len(time)) if time[k] >= held - 1e-9]
    kick = max(max(wave["up"][k], wave["dn"][k], wave["modify"][k]) for k in window)
    blocked = counts[3] == 0 and kick < ctx.vdd / 2
    return counts[0], period, right[1] and right[2], blocked


def main():
    cells = CELLS + (["bias_core"] if uses_bias() else [])
    ctx = Context("detector", cells=cells)
    dead_up, dead_dn = bisect(ctx)
    error = 45e-9
    count, period, dir_right, blocked = gain(ctx, error, 2 * dead_up * 1e-12, 2 * dead_dn * 1e-12)
    emit("dead_zone_ps", max(dead_up, dead_dn))
    emit("dead_zone_up_ps", dead_up)
    emit("dead_zone_dn_ps", dead_dn)
    emit("pulse_gain_per_ns", count / (error * 1e9))
    emit("modify_pulses", count)
    emit("modify_period_ns", period * 1e9)
    emit("dir_ok", 1 if dir_right else 0)
    emit("hold_ok", 1 if blocked else 0)
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "detector")
