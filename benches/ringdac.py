#!/usr/bin/env python3
"""Ring on the DAC: tuning curves, range, band overlap, pushing and ck's shape at the operating points.

Also the headroom of the current-carrying stacks at band 7 code 63 with the proportional step on
(V_DS less V_DSsat of each device, from the model's operating point), and the DAC's own share of
pushing (the master current's change with supply at each operating point).
"""

import math
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel.meas import crossings  # noqa: E402
from rakkel.spice import (Context, SimulationError, bench_main, emit, parallel_runs, positive_result,  # noqa: E402
                          read_wrdata)
from bias import smallest_margin  # noqa: E402

CELLS = ["bias_core", "dac_band", "dac_fine", "dac_tail", "ring_stage", "ring_replica", "ring_buffer"]
BITS = ["band2", "band1", "band0", "code5", "code4", "code3", "code2", "code1", "code0"]
CODES = (0, 32, 63)
TOP_CODES = (48, 54)
TARGETS_MHZ = (400, 500, 600, 700, 800)
SHAPE_TARGETS_MHZ = (400, 800)
# The controller counts FB over SEARCH_WINDOW reference cycles at code 32 with the fine DAC's band
# filter shorted, and releases the filter once the loop is closed, so the chosen band must reach
# the target in both states.
SEARCH_TARGETS_MHZ = (400, 800)
SEARCH_CODE = 32
SEARCH_WINDOW = 64
SEARCH_STATES = ("shorted", "settled")
POINT_CYCLES = 10
SUPPLY_STEP = 0.02
# The ring starts from its balanced operating point with reset low, kicked by a short reset
# pulse. Held in reset and released, the jump of the stages' tail nodes kicked vcas up by
# about 40 mV, which took some 40 cycles to decay (+0.013 % at edge 40, band 7 code 63, typ).
# From the balanced point the ring settles within 20 cycles at 50 to 200 steps a cycle
# (note "Ring benches started from the balanced point").
KICK_AT = 1e-9
KICK_WIDTH = 150e-12
KICK_EDGE = 50e-12
RELEASE = KICK_AT + KICK_EDGE + KICK_WIDTH + KICK_EDGE
FIRST_EDGE = 20
WORKERS = parallel_runs(3)

# rough schematic gain, only to size the time step and the run length of the first two runs
MHZ_PER_UA = 15.5
STEPS_PER_CYCLE = 50
ENDS = ((0, 0), (7, 63))

# stage gain at the highest tail current, where it is lowest, and at the lowest
GAIN_POINTS = (("band7", 7, 63), ("band0", 0, 0))
GAIN_FREQUENCY = 1e3

# stacks: devices read at the operating point of band 7 code 63 with the proportional step on
# (up high, dn low) and the ring at its balanced point (reset low). A source carries the stack's
# current and is judged by V_DS - V_DSsat; a switch steers it, so only its drop is printed, and
# a switch that is off carries no current and is left out. Names as the netlists in
# build/xschem give them; a name the netlist lacks makes ngspice fail the run.
STACK_POINT = (7, 63)
STACK_GROUPS = ("stage", "dac_tail", "fine", "band")
STACK_TABLE = [
    # group      cell path        kind    role      devices
    ("stage",    "xring.xstage1", "nmos", "source", "XMtail XMcascode XMinp XMinn"),
    ("stage",    "xring.xstage1", "pmos", "source", "XMdiode_n XMdiode_p XMload_n XMload_p"),
    # legs and their cascodes, the vtail diode; the sum diode M1 is left out
    ("dac_tail", "xdac.xtail",    "nmos", "source", "XM2 XM3 XM4 XM5 XM8 XM9 XM14"),
    # PMOS mirror and master, each with its cascode
    ("dac_tail", "xdac.xtail",    "pmos", "source", "XM12 XM16 XM13 XM17"),
    ("dac_tail", "xdac.xtail",    "nmos", "switch", "XM6 XM7 XM10 XM11"),
    # main source, unit sources and the dump source, each with its cascode
    ("fine",     "xdac.xfine",    "pmos", "source", "XM4 XM5 XM6 XM7 XM10 XM11 XM14 XM15 XM18 XM19 "
                                                    "XM22 XM23 XM26 XM27 XM30 XM31"),
    ("fine",     "xdac.xfine",    "nmos", "switch", "XM8 XM9 XM12 XM13 XM16 XM17 XM20 XM21 XM24 XM25 XM28 XM29"),
    # stage A and its extra leg with their cascodes, stage B's diode, stage C and its switched leg
    # with their cascodes, the cascode current
    ("band",     "xdac.xband",    "nmos", "source", "XM2 XM3 XM4 XM5 XM13 XM14 XM15 XM16 XM17 XM20"),
    # stage A's PMOS diode, stage B's mirror and extra leg, cascode_low's and cascode_c's sources
    ("band",     "xdac.xband",    "pmos", "source", "XM8 XM9 XM10 XM22 XM25"),
    ("band",     "xdac.xband",    "nmos", "switch", "XM6 XM7 XM11 XM12 XM18 XM19"),
    # the PMOS half of the band-1 transmission gate
    ("band",     "xdac.xband",    "pmos", "switch", "XM24"),
]
# PSP's operating-point values, all positive in the direction the device conducts, also for a PMOS
STACK_QUANTITIES = {"source": ("vds", "vdss", "ids"), "switch": ("vds", "vgs", "vth", "ids")}


def circuit(ctx):
    lines = ["* ringdac bench", ctx.includes("bias", "dac", "ring"),
             ".options method=trap",
             f"vdd vdd 0 {ctx.vdd:g}",
             f"vlogic logic 0 {ctx.vdd:g}",
             f"vtile tile 0 {ctx.vdd:g}",
             "xbias iref_dac iref_sw iref_mod vdd 0 bias",
             "xdac iref_dac band2 band1 band0 code5 code4 code3 code2 code1 code0 up dn ref_bypass band_bypass vtail vdd 0 dac",
             "xring vtail iref_sw ring_rst ck vdd 0 ring",
             "",
             "* detector reference on the third bias output",
             "xload_mod iref_mod iref_mod 0 0 sg13_lv_nmos w=4u l=1u",
             "",
             "* master current copy for the gain per uA",
             "vread read 0 0.6",
             "xread read vtail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4",
             "",
             "* ck load: tile buffer and wire, divider input",
             "xtile_buffer tile_out ck tile 0 sg13g2_buf_8",
             "ctile ck 0 100f",
             "xdivider_in divider_out ck tile 0 sg13g2_inv_1",
             "",
             "* control bits and reset through kit buffers"]
    # the reference filters start charged at the operating point, so their bypasses stay open
    # unless a run shorts the band filter as the controller does through band search
    for bit in BITS + ["up", "dn", "ref_bypass", "band_bypass"]:
        lines += [f"v{bit} {bit}_level 0 dc 0",
                  f"xbuf_{bit} {bit} {bit}_level logic 0 sg13g2_buf_1"]
    kick_top = KICK_AT + KICK_EDGE
    lines += [f"vrst rst_level 0 pwl(0 0 {KICK_AT:g} 0 {kick_top:g} {ctx.vdd:g} "
              f"{kick_top + KICK_WIDTH:g} {ctx.vdd:g} {RELEASE:g} 0)",
              "xbuf_rst ring_rst rst_level logic 0 sg13g2_buf_1",
              ".save v(ck) i(vdd) i(vread)",
              ""]
    return "\n".join(lines)


def nominal_ua(band, code):
    return 20 * 1.14 ** band * (1 + 0.2 * code / 63)


def guess_mhz(ends, band, code):
    """Frequency guess from the two measured ends, log-linear in the nominal master current."""
    low, high = ends
    x = np.log(nominal_ua(band, code) / nominal_ua(0, 0)) / np.log(nominal_ua(7, 63) / nominal_ua(0, 0))
    return low * (high / low) ** x


def set_code(vdd, band, code):
    levels = {"band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1}
    for k in range(6):
        levels[f"code{k}"] = code >> k & 1
    return [f"alter v{bit} dc = {level * vdd:g}" for bit, level in levels.items()]


def measure(name, vdd, f_guess_mhz, first, cycles, spread, power=False, wave=None):
    """One transient from reset release; frequency from rising ck edges, ck written to wave if given."""
    f_fast = (1 + spread) * 1e6 * f_guess_mhz
    f_slow = (1 - spread) * 1e6 * f_guess_mhz
    step = 1 / (STEPS_PER_CYCLE * f_fast)
    stop = RELEASE + (first + cycles + 2) / f_slow
    half = vdd / 2
    lines = [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
             f"meas tran {name}_ta when v(ck)={half:g} rise={first}",
             f"meas tran {name}_tb when v(ck)={half:g} rise={first + cycles}",
             f"let {name} = {cycles}/({name}_tb - {name}_ta)",
             f"print {name}"]
    if power:
        lines += [f"meas tran {name}_idd avg i(vdd) from=$&{name}_ta to=$&{name}_tb",
                  f"let {name}_power = -{name}_idd * {vdd:g}",
                  f"print {name}_power"]
    if wave:
        lines += [f"wrdata {wave} v(ck)"]
    return lines + ["destroy all"]


def stage_gain_circuit():
    """A copy of ring_stage on the ring's own biases, its inputs held at its output common mode."""
    return "\n".join([
        "* stage under test and the stage it drives",
        "xgain_stage gain_inp gain_inn vtail xring.vcas xring.vbp 0 gain_outp gain_outn vdd 0 ring_stage",
        "xgain_load gain_outp gain_outn vtail xring.vcas xring.vbp 0 gain_next_p gain_next_n vdd 0 ring_stage",
        "",
        "* balance point: both inputs at the output common mode, as in the running ring",
        "bgain_cm gain_cm 0 v=(v(gain_outp)+v(gain_outn))/2",
        "vgain_p gain_inp gain_cm dc 0 ac 0.5",
        "vgain_n gain_inn gain_cm dc 0 ac 0.5 180",
        ".save v(gain_inp) v(gain_inn) v(gain_outp) v(gain_outn) v(gain_cm)",
        ""])


def stage_gain_steps(vdd):
    """One small-signal run at each gain point, printing the input and output differences apart."""
    lines = []
    for label, band, code in GAIN_POINTS:
        name = f"gain_{label}"
        lines += set_code(vdd, band, code)
        lines += [f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
                  f"let {name}_out = mag(v(gain_outp) - v(gain_outn))",
                  f"let {name}_in = mag(v(gain_inp) - v(gain_inn))",
                  f"print {name}_out",
                  f"print {name}_in",
                  "destroy all",
                  "op",
                  f"let {name}_cm = v(gain_cm)",
                  f"print {name}_cm",
                  "destroy all"]
    return lines


def stage_gain(results, label):
    """|v(outp) - v(outn)| / |v(inp) - v(inn)| of one gain point."""
    values = [positive_result(results, f"gain_{label}_{side}", "a signal amplitude") for side in ("out", "in")]
    return values[0] / values[1]


def stage_gains(results):
    """Gain at every gain point and the smallest of them."""
    gains = {label: stage_gain(results, label) for label, _, _ in GAIN_POINTS}
    return gains, min(gains.values())


Device = namedtuple("Device", "group path name kind role")


def stack_devices(table=STACK_TABLE):
    """One Device for each name in the table; a malformed row or a name given twice raises."""
    devices, seen = [], set()
    for row in table:
        if len(row) != 5:
            raise SimulationError(f"stack row {row!r} is not group, cell path, kind, role, devices")
        group, path, kind, role, names = row
        if group not in STACK_GROUPS or kind not in ("nmos", "pmos") or role not in STACK_QUANTITIES:
            raise SimulationError(f"stack row {row!r}: unknown group, kind or role")
        for name in names.split():
            if (group, name.lower()) in seen:
                raise SimulationError(f"{group} {name} is in the stack table twice")
            seen.add((group, name.lower()))
            devices.append(Device(group, path, name, kind, role))
    if not devices:
        raise SimulationError("the stack table is empty")
    return devices


def stack_key(device, quantity):
    return f"{device.group}_{device.name}_{quantity}".lower()


def stack_steps(vdd, devices):
    """One operating point at the stack point with the proportional step on, printing each device's values."""
    band, code = STACK_POINT
    lines = [f"alter vdd dc = {vdd:g}"] + set_code(vdd, band, code)
    lines += [f"alter vup dc = {vdd:g}", "alter vdn dc = 0", "op"]
    for device in devices:
        model = f"@n.{device.path}.{device.name}.nsg13_lv_{device.kind}".lower()
        for quantity in STACK_QUANTITIES[device.role]:
            key = stack_key(device, quantity)
            lines += [f"let {key} = {model}[{quantity}]", f"print {key}"]
    return lines + ["destroy all"]


def finite_result(results, name):
    """A printed result that must be there and finite, else the run failed."""
    if name not in results:
        raise SimulationError(f"no value for {name}")
    value = results[name]
    if not np.isfinite(value):
        raise SimulationError(f"{name} = {value} is not a value")
    return value


def stack_readings(results, devices):
    """{device: {quantity: value}} from the operating point's printed results.

    Every value must be there and finite; V_DS and V_DSsat of a source must be positive.
    """
    readings = {}
    for device in devices:
        values = {}
        for quantity in STACK_QUANTITIES[device.role]:
            key = stack_key(device, quantity)
            if device.role == "source" and quantity in ("vds", "vdss"):
                values[quantity] = positive_result(results, key, "a drain-source voltage")
            else:
                values[quantity] = finite_result(results, key)
        readings[device] = values
    return readings


def stack_margins(readings):
    """V_DS - V_DSsat of each source, in V."""
    margins = {device: values["vds"] - values["vdss"]
               for device, values in readings.items() if device.role == "source"}
    if not margins:
        raise SimulationError("no source to judge")
    return margins


def switch_drops(readings):
    """V_DS of each switch that is on, in V, and the switches that are off.

    A switch is off when its V_GS is below its V_TH, both as the model gives them from the terminal
    it conducts from, so by its own gate level and not by its current.
    """
    drops, off = {}, []
    for device, values in readings.items():
        if device.role != "switch":
            continue
        if values["vgs"] < values["vth"]:
            off.append(device)
        else:
            drops[device] = values["vds"]
    return drops, off


def group_margins(margins, groups=STACK_GROUPS):
    """The device with the smallest margin in each group and that margin; a group with no source raises."""
    smallest = {}
    for group in groups:
        members = {device: margin for device, margin in margins.items() if device.group == group}
        if not members:
            raise SimulationError(f"no source to judge in {group}")
        smallest[group] = smallest_margin(members)
    return smallest


def supply_pushing(nominal, low, high, step=SUPPLY_STEP):
    """Largest relative change of a value at -/+ step of supply over step, so % per % of supply."""
    for value in (nominal, low, high):
        if not np.isfinite(value) or value <= 0:
            raise SimulationError(f"{value} cannot be pushed")
    return max(abs(high / nominal - 1), abs(low / nominal - 1)) / step


def master_current(name):
    """An operating point at the deck's settings, printing the master current through the vread copy."""
    return ["op", f"let {name} = -i(vread)", f"print {name}", "destroy all"]


def dac_pushing(results, targets):
    """The master current's pushing at each operating point, in % per % of supply, and the worst target.

    The DAC's own share of pushing: the change of the master current, not of frequency.
    """
    if not targets:
        raise SimulationError("no operating point for the DAC's pushing")
    pushing = {}
    for k, target in enumerate(targets):
        currents = [positive_result(results, f"p{k}_{side}_im", "a master current")
                    for side in ("nominal", "low", "high")]
        pushing[target] = supply_pushing(*currents)
    return pushing, max(pushing, key=pushing.get)


def shorted(vdd, lines):
    """A job with the fine DAC's band filter shorted, as through band search and lock."""
    return [f"alter vband_bypass dc = {vdd:g}"] + lines


def search_count(f_mhz, target_mhz, window=SEARCH_WINDOW):
    """FB edges that the controller counts in window reference cycles, with N = target / f_ref."""
    if not (np.isfinite(f_mhz) and f_mhz > 0 and np.isfinite(target_mhz) and target_mhz > 0):
        raise SimulationError(f"no search count for {f_mhz} MHz against {target_mhz} MHz")
    return math.floor(window * f_mhz / target_mhz)


def band_search(counts, window=SEARCH_WINDOW):
    """Band that the controller keeps from its counts at code 32, bands taken from 0 upwards.

    It stops at the first band whose count reaches the window, or at band 7, and keeps that band
    or the one below, whichever count lies nearer the window; a tie keeps the lower band.
    """
    best_band, best_distance = None, None
    for band in range(8):
        if band not in counts:
            raise SimulationError(f"band search reached band {band}, which has no count")
        count = counts[band]
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise SimulationError(f"band {band}: {count!r} is not a count")
        distance = abs(count - window)
        nearer = best_band is None or distance < best_distance
        if count >= window or band == 7:
            return band if nearer else best_band
        if nearer:
            best_band, best_distance = band, distance
    raise AssertionError("unreachable")


def search_misses(states, targets):
    """(target, state, side) for every target that its chosen band does not reach in a state.

    states maps a state to the chosen band's curve (code to MHz) for each target; side is "below"
    or "above" the band.
    """
    misses = []
    for target in targets:
        for state, curves in states.items():
            _, side = code_at(curves[target], target)
            if side:
                misses.append((target, state, side))
    return misses


def control(lines):
    return "\n".join([".control", "set noaskquit"] + lines + ["quit", ".endc", ".end", ""])


def need(results, name):
    return positive_result(results, name, "a frequency")


def run_side_by_side(ctx, base, name, jobs):
    """Deal the jobs out to at most WORKERS decks that run at once; their merged results."""
    decks = [sum(jobs[k::WORKERS], []) for k in range(min(WORKERS, len(jobs)))]
    results = {}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(ctx.run, f"{name}_{k}", base + control(steps)) for k, steps in enumerate(decks)]
        for run in runs:
            results.update(run.result())
    return results


def check_curves(curves):
    for band, curve in curves.items():
        for code in CODES:
            value = curve.get(code)
            if value is None or not np.isfinite(value) or value <= 0:
                raise SimulationError(f"band {band} code {code}: {value} is not a frequency")


def overlap_pct(curves):
    """Smallest (f(b, 63) - f(b+1, 0)) / f(b+1, 0) over adjacent bands, in %."""
    check_curves(curves)
    bands = sorted(curves)
    if len(bands) < 2:
        raise SimulationError("need at least two bands for an overlap")
    return min(100 * (curves[b][63] / curves[b + 1][0] - 1) for b in bands[:-1])


def pick_point(curves, target):
    """Band with its code-32 point nearest the target, and the code that gives the target."""
    check_curves(curves)
    band = min(curves, key=lambda b: abs(curves[b][32] - target))
    codes = np.array(CODES, dtype=float)
    freqs = np.array([curves[band][c] for c in CODES])
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band {band} does not rise with code")
    code = float(np.interp(target, freqs, codes, left=0.0, right=63.0))
    # each chord slope belongs at the middle of its span
    slope = float(np.interp(code, (codes[1:] + codes[:-1]) / 2, np.diff(freqs) / np.diff(codes)))
    return band, int(round(code)), slope


def reachable_targets(curves, targets):
    """Targets within band 0 code 0 to band 7 code 63, and those outside."""
    check_curves(curves)
    low, high = curves[0][0], curves[7][63]
    inside = [target for target in targets if low <= target <= high]
    if not inside:
        raise SimulationError(f"no target lies within {low:.1f} to {high:.1f} MHz")
    return inside, [target for target in targets if target not in inside]


def code_at(curve, target):
    """Fractional code at which one band reaches the target, held to codes 0 to 63.

    Returns the code and "below" or "above" when the target lies outside the band, else None.
    """
    codes = sorted(curve)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != 63:
        raise SimulationError(f"band measured at codes {codes}, which do not span 0 to 63")
    freqs = np.array([curve[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise SimulationError(f"band has no frequency at some of codes {codes}: {freqs}")
    if np.any(np.diff(freqs) <= 0):
        raise SimulationError(f"band does not rise with code: {freqs}")
    if target < freqs[0]:
        return 0.0, "below"
    if target > freqs[-1]:
        return 63.0, "above"
    return float(np.interp(target, freqs, codes)), None


def pushing_figures(pushing, targets):
    """Pushing figures from the worst pushing at each measured target.

    pushing_pct_per_pct covers every target, so it is left out while any target has no point.
    """
    if not pushing:
        raise SimulationError("no operating point has a pushing figure")
    stray = sorted(set(pushing) - set(targets))
    if stray:
        raise SimulationError(f"pushing at {stray} MHz, which are not operating points")
    for target, value in pushing.items():
        if not np.isfinite(value) or value < 0:
            raise SimulationError(f"pushing at {target} MHz is {value}")
    worst = max(pushing.values())
    figures = {"pushing_in_range_pct_per_pct": worst, "pushing_points": len(pushing)}
    if set(targets) <= set(pushing):
        figures = {"pushing_pct_per_pct": worst, **figures}
    return figures


def clock_shape(time, voltage, supply, window, cycles):
    """Duty cycle in % at half supply and mean 10-90 % rise and fall times over the cycles in window.

    window holds the first and last rising edges at half supply, as the frequency measure found them.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise SimulationError(f"{cycles!r} is not a number of cycles")
    if not np.isfinite(supply) or supply <= 0:
        raise SimulationError(f"supply {supply} V")
    start, stop = window
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise SimulationError(f"window {window} is empty")

    def edges_at(level, direction):
        try:
            return crossings(time, voltage, level, direction)
        except ValueError as err:
            raise SimulationError(f"ck: {err}") from err

    # rising and falling edges at half supply
    rises = edges_at(supply / 2, "rise")
    falls = edges_at(supply / 2, "fall")
    slack = 0.05 * (stop - start) / cycles
    edges = rises[(rises > start - slack) & (rises < stop + slack)]
    if edges.size != cycles + 1:
        raise SimulationError(f"{edges.size - 1} cycles of ck between {start:.4g} and {stop:.4g} s, "
                              f"expected {cycles}")
    before = falls[falls < edges[0]]
    if before.size == 0:
        raise SimulationError("no falling edge of ck before the window")
    downs = []
    for rise, following in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise SimulationError(f"{inside.size} falling edges of ck in the cycle from {rise:.4g} s")
        downs.append(inside[0])
    downs = np.array(downs)
    duty = 100 * np.sum(downs - edges[:-1]) / (edges[-1] - edges[0])

    # 10 % and 90 % crossings bracketing each half-supply edge
    def transition(edge, previous, following, first_level, second_level, direction):
        first = edges_at(first_level, direction)
        second = edges_at(second_level, direction)
        first = first[(first > previous) & (first <= edge)]
        second = second[(second >= edge) & (second < following)]
        if first.size == 0 or second.size == 0:
            raise SimulationError(f"ck's {direction} edge at {edge:.4g} s does not span 10 to 90 % of {supply} V")
        return second[0] - first[-1]

    low, high = 0.1 * supply, 0.9 * supply
    previous_falls = np.concatenate([[before[-1]], downs[:-1]])
    rise = np.mean([transition(edge, previous, down, low, high, "rise")
                    for edge, previous, down in zip(edges[:-1], previous_falls, downs)])
    fall = np.mean([transition(down, edge, following, high, low, "fall")
                    for down, edge, following in zip(downs, edges[:-1], edges[1:])])
    return float(duty), float(rise), float(fall)


def wave_name(target):
    return f"ck_{target}mhz.data"


def main():
    ctx = Context("ringdac", CELLS)
    vdd = ctx.vdd
    base = circuit(ctx)

    # stage gain first, so that it is printed also when the ring fails to start
    gain_results = ctx.run("ringdac_stage_gain", base + stage_gain_circuit() + control(stage_gain_steps(vdd)))
    gains, lowest = stage_gains(gain_results)
    for label, band, code in GAIN_POINTS:
        balance = gain_results.get(f"gain_{label}_cm", math.nan)
        print(f"stage gain at band {band} code {code}: {gains[label]:.3f}, balance point {balance:.3f} V")
        emit(f"stage_gain_{label}", gains[label])
    emit("stage_gain_min", lowest)

    # stack headroom at band 7 code 63, proportional step on, ring at its balanced point
    devices = stack_devices()
    stack_results = ctx.run("ringdac_stack", base + control(stack_steps(vdd, devices)))
    readings = stack_readings(stack_results, devices)
    margins = stack_margins(readings)
    drops, off = switch_drops(readings)
    for device in devices:
        values = readings[device]
        label = f"{device.group} {device.name} ({device.kind})"
        if device in margins:
            print(f"{label}: V_DS {1e3 * values['vds']:.1f} mV, V_DSsat {1e3 * values['vdss']:.1f} mV, "
                  f"margin {1e3 * margins[device]:.1f} mV at {1e6 * values['ids']:.2f} uA")
        elif device in drops:
            print(f"{label} switch: drop {1e3 * drops[device]:.2f} mV at {1e6 * values['ids']:.2f} uA")
    print("switches off, left out: " + (", ".join(f"{d.group} {d.name}" for d in off) or "none"))
    device, margin = smallest_margin(margins)
    emit("stack_margin_min_mv", 1e3 * margin)
    print(f"stack_margin_min_mv is set by {device.group} {device.name}")
    for group, (device, margin) in group_margins(margins).items():
        emit(f"stack_margin_{group}_mv", 1e3 * margin)
        print(f"stack_margin_{group}_mv is set by {device.name}")

    # ends of the range first, with a loose guess, then the curves sized from them
    jobs = [set_code(vdd, band, code)
            + measure(f"f_b{band}_c{code}", vdd, MHZ_PER_UA * nominal_ua(band, code), FIRST_EDGE, 8, 0.5)
            for band, code in ENDS]
    results = run_side_by_side(ctx, base, "ringdac_ends", jobs)
    ends = [need(results, f"f_b{band}_c{code}") / 1e6 for band, code in ENDS]

    # band 7 also near its top, where the counter's saturation rule needs the 800 MHz code
    measured = {band: list(CODES) for band in range(8)}
    measured[7] = sorted(CODES + TOP_CODES)
    jobs = [set_code(vdd, band, code)
            + measure(f"f_b{band}_c{code}", vdd, guess_mhz(ends, band, code), FIRST_EDGE, 8, 0.15)
            for band in range(8) for code in measured[band] if (band, code) not in ENDS]
    results.update(run_side_by_side(ctx, base, "ringdac_curves", jobs))
    bands = {band: {code: need(results, f"f_b{band}_c{code}") / 1e6 for code in measured[band]}
             for band in range(8)}
    curves = {band: {code: bands[band][code] for code in CODES} for band in range(8)}
    with open(ctx.dir / "tuning.csv", "w") as table:
        table.write("band,code,f_mhz\n")
        for band in range(8):
            for code in measured[band]:
                table.write(f"{band},{code},{bands[band][code]:.3f}\n")
                print(f"band {band} code {code:2d}: {bands[band][code]:8.2f} MHz")

    emit("f_low_mhz", curves[0][0])
    emit("f_high_mhz", curves[7][63])
    emit("overlap_min_pct", overlap_pct(curves))

    search_figures(ctx, base, vdd, curves)

    # band plan against the saturation rule, not gated yet
    for figure, band, target in (("code_800_band7", 7, 800), ("code_400_band0", 0, 400)):
        code, side = code_at(bands[band], target)
        if side:
            print(f"ringdac bench: {target} MHz lies {side} band {band}, "
                  f"so {figure} is printed as code {code:.0f}", file=sys.stderr)
        emit(figure, code)

    # operating points at nominal, low and high supply; a target outside the range has none
    reachable, outside = reachable_targets(curves, TARGETS_MHZ)
    for target in outside:
        print(f"ringdac bench: {target} MHz lies outside {curves[0][0]:.1f} to {curves[7][63]:.1f} MHz, "
              "so it has no operating point, and pushing_pct_per_pct is not printed", file=sys.stderr)
    points = [(target,) + pick_point(curves, target) for target in reachable]
    for target in SHAPE_TARGETS_MHZ:
        (ctx.dir / wave_name(target)).unlink(missing_ok=True)
    jobs = []
    for k, (target, band, code, _) in enumerate(points):
        wave = wave_name(target) if target in SHAPE_TARGETS_MHZ else None
        nominal = [f"alter vdd dc = {vdd:g}"] + set_code(vdd, band, code) + master_current(f"p{k}_nominal_im")
        nominal += measure(f"p{k}_nominal", vdd, target, FIRST_EDGE, POINT_CYCLES, 0.1,
                           power=(target == 800), wave=wave)
        if target == 800:
            for side, offset in (("below", -4), ("above", 4)):
                nominal += set_code(vdd, band, min(63, max(0, code + offset)))
                nominal += master_current(f"p{k}_im_{side}")
        jobs.append(nominal)
        for side, scale in (("low", 1 - SUPPLY_STEP), ("high", 1 + SUPPLY_STEP)):
            supply = vdd * scale
            setup = [f"alter vdd dc = {supply:g}"] + set_code(vdd, band, code) + master_current(f"p{k}_{side}_im")
            jobs.append(setup + measure(f"p{k}_{side}", supply, target, FIRST_EDGE, POINT_CYCLES, 0.1))
    results = run_side_by_side(ctx, base, "ringdac_points", jobs)

    # the DAC's share is the master current's change through the vread copy, not frequency
    pushing = {}
    dac_share, dac_worst = dac_pushing(results, reachable)
    for k, (target, band, code, slope) in enumerate(points):
        nominal = need(results, f"p{k}_nominal")
        low = need(results, f"p{k}_low")
        high = need(results, f"p{k}_high")
        pushing[target] = supply_pushing(nominal, low, high)
        print(f"target {target} MHz: band {band} code {code} gives {nominal / 1e6:.2f} MHz, "
              f"{low / 1e6:.2f} / {high / 1e6:.2f} MHz at -/+2 % supply; pushing {pushing[target]:.3f} %/%, "
              f"master current {1e6 * results[f'p{k}_nominal_im']:.2f} uA, its pushing {dac_share[target]:.3f} %/%")
        if abs(nominal / 1e6 / target - 1) > 0.05:
            raise SimulationError(f"code {code} of band {band} misses {target} MHz: {nominal / 1e6:.1f}")
    for name, value in pushing_figures(pushing, TARGETS_MHZ).items():
        emit(name, value)
    emit("pushing_dac_pct_per_pct", dac_share[dac_worst])
    print(f"pushing_dac_pct_per_pct is set at {dac_worst} MHz")

    if 800 in reachable:
        k = reachable.index(800)
        _, band, code, slope = points[k]
        emit("gain_mhz_per_code", slope)
        span = min(63, code + 4) - max(0, code - 4)
        im_step = (need(results, f"p{k}_im_above") - need(results, f"p{k}_im_below")) / span
        emit("gain_mhz_per_ua", slope / (1e6 * im_step))
        emit("power_mw", 1e3 * need(results, f"p{k}_nominal_power"))
    else:
        print("ringdac bench: no 800 MHz operating point, so its gain and power are not printed", file=sys.stderr)

    # ck at the tile load, over the cycles of the frequency measure
    for target in SHAPE_TARGETS_MHZ:
        if target not in reachable:
            print(f"ringdac bench: no {target} MHz operating point, so its duty cycle and edges are not printed",
                  file=sys.stderr)
            continue
        k = reachable.index(target)
        window = (need(results, f"p{k}_nominal_ta"), need(results, f"p{k}_nominal_tb"))
        time, (ck,) = read_wrdata(ctx.dir / wave_name(target), 1)
        duty, rise, fall = clock_shape(time, ck, vdd, window, POINT_CYCLES)
        emit(f"duty_{target}_pct", duty)
        emit(f"rise_{target}_ps", 1e12 * rise)
        emit(f"fall_{target}_ps", 1e12 * fall)

    print_cpu(ctx)


def search_figures(ctx, base, vdd, curves):
    """Band search at code 32 on the shorted band filter, then the chosen band in both states."""
    jobs = [shorted(vdd, set_code(vdd, band, SEARCH_CODE)
                    + measure(f"s_b{band}_c{SEARCH_CODE}", vdd, curves[band][SEARCH_CODE], FIRST_EDGE, 8, 0.15))
            for band in range(8)]
    results = run_side_by_side(ctx, base, "ringdac_search", jobs)
    at_search = {band: need(results, f"s_b{band}_c{SEARCH_CODE}") / 1e6 for band in range(8)}
    chosen = {}
    for target in SEARCH_TARGETS_MHZ:
        counts = {band: search_count(f, target) for band, f in at_search.items()}
        chosen[target] = band_search(counts)
        print(f"band search for {target} MHz: counts {[counts[band] for band in range(8)]}, "
              f"band {chosen[target]}")

    ends = sorted({(band, code) for band in chosen.values() for code in (0, 63)})
    jobs = [shorted(vdd, set_code(vdd, band, code)
                    + measure(f"s_b{band}_c{code}", vdd, curves[band][code], FIRST_EDGE, 8, 0.15))
            for band, code in ends]
    results.update(run_side_by_side(ctx, base, "ringdac_search_ends", jobs))
    states = {"shorted": {}, "settled": {}}
    for target, band in chosen.items():
        states["shorted"][target] = {code: need(results, f"s_b{band}_c{code}") / 1e6 for code in CODES}
        states["settled"][target] = curves[band]
        for state, curve in states.items():
            code, side = code_at(curve[target], target)
            where = f"lies {side} it" if side else f"is reached at code {code:.1f}"
            print(f"{target} MHz, band {band}, filter {state}: {curve[target][0]:.2f} to "
                  f"{curve[target][63]:.2f} MHz, the target {where}")

    # the release moves the ring by the settled filter's offset
    shifts = {}
    for band in range(8):
        lsb = (curves[band][63] - curves[band][0]) / 63
        shifts[band] = (curves[band][SEARCH_CODE] - at_search[band]) / lsb
        print(f"band {band} code {SEARCH_CODE}: {at_search[band]:.2f} MHz shorted, "
              f"{curves[band][SEARCH_CODE]:.2f} MHz settled, {shifts[band]:+.2f} LSB")
    worst = max(shifts, key=lambda band: abs(shifts[band]))
    emit("release_shift_lsb", shifts[worst])
    print(f"release_shift_lsb is set at band {worst}")
    misses = search_misses(states, SEARCH_TARGETS_MHZ)
    for target, state, side in misses:
        print(f"band search miss: {target} MHz lies {side} band {chosen[target]} with the filter {state}")
    emit("band_search_misses", len(misses))


def print_cpu(ctx):
    for name, cpu in sorted(ctx.cpu_by_run.items()):
        print(f"run {name}: {cpu:.1f} s CPU")
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "ringdac")
