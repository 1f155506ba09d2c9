"""Cases of the logic bench: the controller on Icarus, closed around the time-domain plant."""

import json
import os
import random
import traceback
from dataclasses import replace
from pathlib import Path

import cocotb

from case_list import CASES, OPERATING_N, case_names, load_groups, ordered_moves
from closed_loop import (ADDRESS_CTRL, ADDRESS_STATUS, BYPASS_WATCH, PSEL_P1, PSEL_P4, PSEL_P16, Loop,
                         Twin, control_word, point_word, unsigned)
from filters import Filters
from rakkel.model import SEQUENCE, Parameters, msel_for, settle_time
from sweep_plan import (FbSource, count_between, count_frequencies, gray, nearest_rise, resolve,
                        sweep_targets)

T_REF = 20e-9
# band search of eight bands, lock, a centring move and its relock
CALIBRATE_LIMIT = 3000
RELOCK_LIMIT_S = 3e-6
RELOCK_STRETCH_S = 1.5e-6
LOCK_LIMIT = 400
AFTER_LOCK = 64
FREQUENCY_TOLERANCE = 1e-3
# two counts of 64 in the band search: the FB count and the synchroniser
SEARCH_TOLERANCE = 2 / 64
CENTRE_LOW, CENTRE_HIGH = 9, 54
RESTART_TOLERANCE = 0.25e-9

# the controller's band search, as rakkel_ctrl's state and parameters give it
STATE_SEARCH = 4
SEARCH_SETTLE, SEARCH_WINDOW = 16, 64
# ring_rst falls on this REF edge after reset
SETTLE_CYCLES = 256
SEARCH_LAST = SEARCH_SETTLE + SEARCH_WINDOW - 1
# REF reads the Gray count through two flops, so each count stands two edges before it is used
SYNCHRONISER_EDGES = 2

# filter bypasses, as rakkel_ctrl's STATIC_RELEASE and BAND_RELEASE give them
STATIC_RELEASE, BAND_RELEASE = 3, 8
# periods before a release, and after it the periods left for the ring's lag and those judged
RELEASE_BEFORE, RELEASE_SETTLE, RELEASE_AFTER = 2, 6, 4


class Results:
    def __init__(self, path):
        self.path = Path(path)
        self.path.write_text("")

    def record(self, name, passed, detail, items=()):
        """One case's result; a bypass seen on in lock since the last case fails it."""
        in_lock = BYPASS_WATCH.new()
        if in_lock:
            passed = False
            detail = f"bypass on in lock on {len(in_lock)} edges, first edge {in_lock[0]}; {detail}"
        entry = {"name": name, "passed": bool(passed), "detail": detail}
        if items:
            entry["items"] = list(items)
        with open(self.path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")
        cocotb.log.info("%s %s: %s", "pass" if passed else "FAIL", name, detail)


class Verdict:
    """Failed conditions of one case, in words."""

    def __init__(self):
        self.failed = []
        self.notes = []

    def require(self, condition, words):
        if not condition:
            self.failed.append(words)

    def note(self, words):
        self.notes.append(words)

    @property
    def passed(self):
        return not self.failed

    def detail(self):
        return "; ".join(self.failed + self.notes)


# plant views

def plant_for(group):
    params = Parameters.load(CASES / group["plant"])
    # a case that needs its target at a given place in a band scales the plant's ring
    if "ring_scale" in group:
        params = scaled(params, 1.0, group["ring_scale"])
    return params


def target_of(n, params):
    return n * params.f_ref


def scaled(params, frequency_now, frequency_wanted):
    return replace(params, ring_scale=params.ring_scale * frequency_wanted / frequency_now,
                   band_gain=list(params.band_gain), points=list(params.points))


def strap_point(params, n):
    """Band and preset that a stored point at N would hold for this plant."""
    target = target_of(n, params)
    band = params.search_band(target)
    return msel_for(n), band, int(round(params.code_for(band, target)))


# checks shared by the cases

def wrapped(loop, first_edge):
    """A band step between 0 and 7 once the loop has closed; the band search itself restarts at 0."""
    releases = loop.releases(first_edge)
    if not releases:
        return False
    after = loop.since(releases[0].edge)
    return any({a.band, b.band} == {0, 7} for a, b in zip(after, after[1:]))


def mean_frequency(records):
    return sum(r.frequency for r in records) / len(records)


def static_bypass_problems(records):
    """bypass_static on from reset until STATIC_RELEASE edges after ring_rst falls, then off for
    good, and off before the band search's first count. Records start at edge 1 after reset."""
    ring_start = next((k for k, r in enumerate(records) if not r.ring_rst), None)
    if ring_start is None:
        return ["ring_rst never fell"]
    problems = []
    wrong = [k + 1 for k, r in enumerate(records) if r.bypass_static != int(k < ring_start + STATIC_RELEASE)]
    if wrong:
        problems.append(f"bypass_static wrong on {len(wrong)} edges from edge {wrong[0]}, ring_rst fell "
                        f"on edge {ring_start + 1}")
    released = next((k for k, r in enumerate(records) if not r.bypass_static), None)
    count_start = ring_start + SEARCH_SETTLE - SYNCHRONISER_EDGES
    if released is None or released >= count_start:
        problems.append(f"bypass_static still on at the search's first count, edge {count_start + 1}")
    return problems


def band_bypass_problems(records):
    """bypass_band on with hold and for BAND_RELEASE edges after hold falls, off otherwise.
    Records start with hold high."""
    if not records or not records[0].hold:
        return ["the records do not start in hold"]
    wrong, since = [], 0
    for r in records:
        since = 0 if r.hold else since + 1
        if r.bypass_band != int(since <= BAND_RELEASE):
            wrong.append(r)
    if not wrong:
        return []
    return [f"bypass_band wrong on {len(wrong)} edges, first edge {wrong[0].edge} "
            f"({wrong[0].bypass_band} with hold {wrong[0].hold})"]


def require_bypasses(loop, verdict):
    """Both bypass checks on every record since reset, which it returns."""
    records = loop.since(loop.reset_edge)
    for problem in static_bypass_problems(records) + band_bypass_problems(records):
        verdict.require(False, problem)
    return records


def span_words(edges):
    """Edges in words, for a case's detail."""
    if not edges:
        return "no edge"
    if edges == list(range(edges[0], edges[-1] + 1)):
        return f"edges {edges[0]} to {edges[-1]}"
    return f"{len(edges)} edges from {edges[0]} to {edges[-1]}, not in one run"


def release_move(records, index):
    """Relative change of the ring's frequency across a release on records[index]."""
    before = records[index - RELEASE_BEFORE:index]
    after = records[index + RELEASE_SETTLE:index + RELEASE_SETTLE + RELEASE_AFTER]
    if len(before) < RELEASE_BEFORE or len(after) < RELEASE_AFTER:
        raise ValueError(f"no periods around a release on record {index}")
    return mean_frequency(after) / mean_frequency(before) - 1


def code_step(params, band, code):
    """One LSB at a code, relative to the frequency there."""
    return params.table_frequency(band, code + 1) / params.table_frequency(band, code) - 1


async def calibrate_from_reset(dut, params, n):
    """Reset with a calibration of OP0 at N, and run until the controller is no longer busy."""
    loop = Loop(dut, params)
    await loop.reset(point=(msel_for(n), 0, 32), auto_band=1, calibrate=1)
    first = loop.edge
    taken = await loop.run_until(lambda r: not r.busy, CALIBRATE_LIMIT)
    verdict = Verdict()
    verdict.require(taken is not None, "still busy at the limit")
    return loop, first, taken, verdict


async def hold_lock(loop, verdict, target, cycles=AFTER_LOCK):
    """Run on in lock, which must hold without loss of lock at the target frequency."""
    first = loop.edge
    await loop.run(cycles)
    after = loop.since(first)
    verdict.require(all(r.locked for r in after), f"lock dropped within {cycles} cycles")
    verdict.require(not any(r.loss_of_lock for r in after), "loss of lock in lock")
    error = mean_frequency(after) / target - 1
    verdict.require(abs(error) <= FREQUENCY_TOLERANCE, f"frequency off by {error * 100:.3f} %")
    return error


async def read_point(loop, point):
    word = await loop.read(point)
    return (word >> 9) & 7, (word >> 6) & 7, word & 63


def judge_calibration(loop, verdict, params, n, first_edge, stored):
    """Band search took the nearest code-32 band, and the point stores the locked band and code."""
    target = target_of(n, params)
    records = loop.since(first_edge)
    last = records[-1]
    verdict.require(not last.cal_fail, "cal_fail set")
    verdict.require(last.locked, "not locked")
    verdict.require(not wrapped(loop, first_edge), "band wrapped between 0 and 7")
    releases = loop.releases(first_edge)
    if not releases:
        verdict.require(False, "the loop never closed")
        return
    searched = releases[0].band
    # the search counts on the shorted band filter, above the settled tables
    shorted = 1 / (1 + loop.plant.filters.band_offset)
    distances = [abs(shorted * params.table_frequency(b, 32) - target) for b in range(8)]
    verdict.require(distances[searched] <= min(distances) + SEARCH_TOLERANCE * target,
                    f"search took band {searched}, nearest is {distances.index(min(distances))}")
    msel, band, code = stored
    verdict.require(msel == msel_for(n), f"stored N code {msel}")
    verdict.require(band == last.band, f"stored band {band}, band in use {last.band}")
    centred = CENTRE_LOW <= code <= CENTRE_HIGH
    at_end = (band == 0 and code < CENTRE_LOW) or (band == 7 and code > CENTRE_HIGH)
    verdict.require(centred or at_end, f"stored code {code} outside {CENTRE_LOW} to {CENTRE_HIGH}")
    verdict.note(f"searched band {searched}, stored band {band} code {code}, "
                 f"{len(releases) - 1} band moves, busy for {len(records)} cycles")


async def calibrate(loop, point, n, limit=CALIBRATE_LIMIT):
    """Calibrate a point through the registers; returns the go edge and the cycles until busy falls."""
    await loop.write(point, point_word(msel_for(n), 0, 32))
    go_edge = await loop.write(ADDRESS_CTRL, control_word(point, go=1, calibrate=1))
    taken = await loop.run_until(lambda r: not r.busy, limit)
    return go_edge, taken


# groups

async def points_group(dut, group, results):
    params = plant_for(group)
    loop = Loop(dut, params)
    await loop.reset(point=(msel_for(OPERATING_N[0]), 0, 32), auto_band=1, calibrate=1)
    names = case_names(group)
    stored_points = {}
    for point, n in enumerate(OPERATING_N):
        verdict = Verdict()
        if point == 0:
            first = loop.edge
            taken = await loop.run_until(lambda r: not r.busy, CALIBRATE_LIMIT + 200)
        else:
            first, taken = await calibrate(loop, point, n)
        verdict.require(taken is not None, "still busy at the limit")
        if taken is not None:
            stored = await read_point(loop, point)
            stored_points[point] = stored
            judge_calibration(loop, verdict, params, n, first, stored)
            error = await hold_lock(loop, verdict, target_of(n, params))
            verdict.note(f"frequency error {error * 100:+.4f} %")
        results.record(names[point], verdict.passed, verdict.detail())

    if not group.get("moves"):
        return
    relocks = []
    for (a, b), name in zip(ordered_moves(), names[len(OPERATING_N):]):
        verdict = Verdict()
        go_edge = await loop.write(ADDRESS_CTRL, control_word(b, go=1))
        taken = await loop.run_until(lambda r: r.locked, LOCK_LIMIT)
        verdict.require(taken is not None, f"no lock within {LOCK_LIMIT} cycles")
        if taken is not None:
            relock = (loop.edge - 1 - go_edge) * T_REF
            relocks.append(relock)
            verdict.require(relock <= RELOCK_LIMIT_S, f"relock {relock * 1e6:.2f} us")
            records = loop.since(go_edge + 1)
            verdict.require(not any(r.loss_of_lock for r in records), "loss of lock during the move")
            verdict.require(len(loop.releases(go_edge)) == 1, "band moved during relock")
            expected_band = stored_points.get(b, (0, None, 0))[1]
            verdict.require(records[-1].band == expected_band,
                            f"band {records[-1].band}, point {b} stores {expected_band}")
            await hold_lock(loop, verdict, target_of(OPERATING_N[b], params))
            verdict.note(f"relock {relock * 1e6:.2f} us")
        results.record(name, verdict.passed, verdict.detail())
    if relocks:
        cocotb.log.info("relock_worst_us = %.3f", max(relocks) * 1e6)
        write_figure("relock_worst_us", max(relocks) * 1e6)


async def beyond_group(dut, group, results):
    """A target outside every band sets cal_fail in bounded time, in the end band, with no wrap."""
    base = plant_for(group)
    margin = group["margin"]
    if group["side"] == "above":
        n, band, code, factor, end_band = 16, 7, 63, 1 + margin, 7
    else:
        n, band, code, factor, end_band = 8, 0, 0, 1 - margin, 0
    target = target_of(n, base)
    # outside the band as the search and the first lock see it, on the shorted band filter
    shorted = 1 / (1 + Filters().band_offset)
    params = scaled(base, base.table_frequency(band, code) * shorted * factor, target)
    loop, first, taken, verdict = await calibrate_from_reset(dut, params, n)
    records = loop.since(first)
    last = records[-1]
    verdict.require(last.cal_fail, "cal_fail not set")
    verdict.require(not last.locked, "locked")
    verdict.require(last.band == end_band, f"ended in band {last.band}")
    verdict.require(not wrapped(loop, first), "band wrapped between 0 and 7")
    await loop.run(AFTER_LOCK)
    after = loop.since(loop.edge - AFTER_LOCK)
    verdict.require(all(r.cal_fail and not r.busy and r.band == end_band for r in after),
                    "did not stop after cal_fail")
    verdict.note(f"cal_fail after {len(records)} cycles")
    results.record(group["name"], verdict.passed, verdict.detail())


async def boundary_group(dut, group, results):
    base = plant_for(group)
    n, band = group["n"], group["band"]
    middle = (base.table_frequency(band, 32) * base.table_frequency(band + 1, 32)) ** 0.5
    params = scaled(base, middle, target_of(n, base))
    loop, first, taken, verdict = await calibrate_from_reset(dut, params, n)
    if taken is not None:
        stored = await read_point(loop, 0)
        judge_calibration(loop, verdict, params, n, first, stored)
        searched = loop.releases(first)[0].band if loop.releases(first) else None
        verdict.require(searched in (band, band + 1), f"search took band {searched}")
        await hold_lock(loop, verdict, target_of(n, params))
    results.record(group["name"], verdict.passed, verdict.detail())


async def lock_and_jump(dut, group):
    """First lock on the strapped point, then the ring's frequency jumps by group["jump"].

    Returns the loop, its verdict and the target, and, after a first lock, the band locked in,
    the jump's edge and the cycles until loss of lock (None if none came).
    """
    params = plant_for(group)
    n = group["n"]
    target = target_of(n, params)
    loop = Loop(dut, params)
    await loop.reset(point=strap_point(params, n), auto_band=1)
    verdict = Verdict()
    taken = await loop.run_until(lambda r: r.locked, 200 + LOCK_LIMIT)
    verdict.require(taken is not None, "no first lock")
    if taken is None:
        return loop, verdict, target, None
    await loop.run(AFTER_LOCK)
    band = loop.records[-1].band
    loop.plant.params.ring_scale *= 1 + group["jump"]
    jump_edge = loop.edge
    lost = await loop.run_until(lambda r: r.loss_of_lock, LOCK_LIMIT)
    verdict.require(lost is not None, "no loss of lock")
    return loop, verdict, target, (band, jump_edge, lost)


async def jump_group(dut, group, results):
    """Loss of lock from a frequency jump, a band move the right way, and relock."""
    loop, verdict, target, jumped = await lock_and_jump(dut, group)
    if jumped is not None:
        band, jump_edge, lost = jumped
        top = loop.plant.params.table_frequency(band, 63)
        verdict.note(f"band {band} tops out at {top / 1e6:.1f} MHz after the jump")
        regained = await loop.run_until(lambda r: r.locked and not r.busy, CALIBRATE_LIMIT)
        verdict.require(regained is not None, "no relock")
        if lost is not None and regained is not None:
            last = loop.records[-1]
            direction = 1 if group["jump"] < 0 else -1
            verdict.require((last.band - band) * direction >= 1,
                            f"band moved from {band} to {last.band}")
            verdict.require(not last.cal_fail, "cal_fail set")
            await loop.run(AFTER_LOCK)
            after = loop.since(loop.edge - AFTER_LOCK)
            verdict.require(all(r.locked for r in after), "lock dropped after recovery")
            error = mean_frequency(after) / target - 1
            verdict.require(abs(error) <= FREQUENCY_TOLERANCE, f"frequency off by {error * 100:.3f} %")
            verdict.note(f"loss of lock {lost} cycles after the jump, relocked in band {last.band} "
                         f"{(loop.edge - AFTER_LOCK - jump_edge - lost) * T_REF * 1e6:.2f} us later")
    results.record(group["name"], verdict.passed, verdict.detail())


async def saturation_group(dut, group, results):
    """A stored code that now saturates before lock counts as a failed lock and moves the band up."""
    base = plant_for(group)
    n, preset = group["n"], group["preset"]
    target = target_of(n, base)
    band = base.search_band(target)
    params = scaled(base, base.table_frequency(band, preset), target)
    params.ring_scale *= 1 - group["drop"]
    loop = Loop(dut, params)
    await loop.reset(point=(msel_for(n), band, preset), auto_band=1)
    first = loop.edge
    verdict = Verdict()
    verdict.note(f"band {band} tops out at {params.table_frequency(band, 63) / 1e6:.1f} MHz")
    taken = await loop.run_until(lambda r: not r.busy, CALIBRATE_LIMIT)
    verdict.require(taken is not None, "still busy at the limit")
    if taken is not None:
        last = loop.records[-1]
        verdict.require(not last.cal_fail, "cal_fail set")
        verdict.require(last.locked, "not locked")
        verdict.require(last.band > band, f"band {last.band}, was {band}")
        await hold_lock(loop, verdict, target)
        verdict.note(f"locked in band {last.band} after {taken} cycles, "
                     f"{len(loop.releases(first)) - 1} band moves")
    results.record(group["name"], verdict.passed, verdict.detail())


async def centring_group(dut, group, results):
    """Band 0 starting at 392 MHz: the lock near code 6 is kept, as no band lies below."""
    base = plant_for(group)
    n = group["n"]
    params = scaled(base, base.table_frequency(0, 0), group["bottom"])
    loop, first, taken, verdict = await calibrate_from_reset(dut, params, n)
    if taken is not None:
        stored = await read_point(loop, 0)
        judge_calibration(loop, verdict, params, n, first, stored)
        verdict.require(stored[1] == 0 and stored[2] < CENTRE_LOW,
                        f"stored band {stored[1]} code {stored[2]}")
        verdict.require(len(loop.releases(first)) == 1, "band moved")
        await hold_lock(loop, verdict, target_of(n, params))
    results.record(group["name"], verdict.passed, verdict.detail())


async def top_code_group(dut, group, results):
    """800 MHz at code 62.25 of band 7 locks, although the limit cycle visits 63."""
    base = plant_for(group)
    n = group["n"]
    params = scaled(base, base.table_frequency(7, group["code"]), target_of(n, base))
    loop, first, taken, verdict = await calibrate_from_reset(dut, params, n)
    if taken is not None:
        stored = await read_point(loop, 0)
        judge_calibration(loop, verdict, params, n, first, stored)
        verdict.require(stored[1] == 7, f"stored band {stored[1]}")
        locked_edge = loop.edge
        await hold_lock(loop, verdict, target_of(n, params), cycles=group["cycles"])
        at_top = sum(r.code == 63 for r in loop.since(locked_edge))
        verdict.note(f"code 63 in {at_top} of {group['cycles']} cycles in lock")
    results.record(group["name"], verdict.passed, verdict.detail())


async def fb_near_ref_group(dut, group, results):
    """FB edges within 150 ps of REF, both orders, must not raise loss of lock."""
    params = plant_for(group)
    n, cycles, spread = group["n"], group["cycles"], group["spread_ps"]
    loop = Loop(dut, params)
    await loop.reset(point=strap_point(params, n), auto_band=1)
    verdict = Verdict()
    taken = await loop.run_until(lambda r: r.locked, 200 + LOCK_LIMIT)
    verdict.require(taken is not None, "no lock")
    if taken is not None:
        start = loop.edge
        period_ps = loop.period_ps

        # FB near each REF edge: 64 edges late, 64 early, then 64 alternating
        def signed_offset(k):
            distance = (k * 37) % (spread + 1)
            block = (k // 64) % 3
            early = block == 1 or (block == 2 and k % 2)
            return -distance if early else distance

        # a period holds its own REF edge's late FB and the next edge's early one
        def offsets(edge):
            k = edge - start
            found = [signed_offset(k)] if k > 0 and signed_offset(k) >= 0 else []
            if signed_offset(k + 1) < 0:
                found.append(period_ps + signed_offset(k + 1))
            return found

        loop.synthetic_fb = offsets
        await loop.run(cycles)
        loop.synthetic_fb = None
        records = loop.since(start)
        verdict.require(all(r.locked for r in records), "lock dropped")
        verdict.require(not any(r.loss_of_lock for r in records), "loss of lock")
        verdict.note(f"{cycles} cycles with FB within {spread} ps of REF")
    results.record(group["name"], verdict.passed, verdict.detail())


async def restart_relock(loop, verdict, stored, error, target):
    """A go to the stored point with a start error; returns the relock time, or None."""
    loop.plant.set_start_error(error)
    go_edge = await loop.write(ADDRESS_CTRL, control_word(0, go=1))
    taken = await loop.run_until(lambda r: r.locked, LOCK_LIMIT)
    label = f"relock with FB {error * 1e9:+.0f} ns"
    verdict.require(taken is not None, f"{label}: no lock within {LOCK_LIMIT} cycles")
    if taken is None:
        return None
    records = loop.since(go_edge + 1)
    releases = loop.releases(go_edge)
    held = records[SEQUENCE["hold_edge"] - 1]
    verdict.require((held.band, held.preset) == stored[1:], f"{label}: point {held.band}/{held.preset} "
                    f"on the hold edge, stored {stored[1]}/{stored[2]}")
    first = [r.phase_error for r in loop.since(releases[0].edge) if r.phase_error == r.phase_error]
    verdict.require(first and abs(first[0] - error) <= RESTART_TOLERANCE,
                    f"{label}: first comparison {first[0] * 1e9 if first else float('nan'):+.2f} ns")
    verdict.require(len(releases) == 1, f"{label}: band moved")
    verdict.require(not any(r.loss_of_lock for r in records), f"{label}: loss of lock")
    verdict.require(not any(r.psel == PSEL_P1 for r in records), f"{label}: the gear engaged")
    relock = (loop.edge - 1 - go_edge) * T_REF
    verdict.require(relock <= RELOCK_LIMIT_S, f"{label}: relock {relock * 1e6:.2f} us")
    await hold_lock(loop, verdict, target)
    return relock


async def target_sweep_group(dut, group, results):
    """Calibration and relocks with a start error at targets spread over the bands' range."""
    params = plant_for(group)
    targets = sweep_targets(params.f_ref, OPERATING_N, group["targets"], group["scale_low"],
                            group["scale_high"])
    restart = group["restart_error_ns"] * 1e-9
    loop = Loop(dut, params)
    await loop.reset(point=(msel_for(targets[0].n), 0, 32), auto_band=1)
    await loop.run_until(lambda r: not r.ring_rst, SETTLE_CYCLES + 16)

    failing, stored_codes, skipped, moved, relocks = [], [], 0, 0, []
    for target in targets:
        verdict = Verdict()
        frequency = target.frequency(params.f_ref)
        await loop.write(0, point_word(msel_for(target.n), 0, 32))
        first = await loop.write(ADDRESS_CTRL, control_word(0, go=1, calibrate=1))
        params.ring_scale = target.ring_scale
        taken = await loop.run_until(lambda r: not r.busy, CALIBRATE_LIMIT)
        verdict.require(taken is not None, "still busy at the limit")
        if taken is not None:
            stored = await read_point(loop, 0)
            judge_calibration(loop, verdict, params, target.n, first, stored)
            verdict.require(not any(r.loss_of_lock for r in loop.since(first + 1)),
                            "loss of lock in the calibration")
            await hold_lock(loop, verdict, frequency)
            stored_codes.append(stored[2])
            skipped += not CENTRE_LOW <= stored[2] <= CENTRE_HIGH
            moved += len(loop.releases(first)) > 1
            for error in (restart, -restart):
                relock = await restart_relock(loop, verdict, stored, error, frequency)
                if relock is not None:
                    relocks.append((relock, target.table_frequency, error))
        if not verdict.passed:
            failing.append(f"{target.table_frequency / 1e6:.1f} MHz on the band table (N = {target.n}, "
                           f"ring scale {target.ring_scale:.3f}): {verdict.detail()}")

    detail = [f"{len(failing)} of {len(targets)} targets fail"]
    if stored_codes:
        detail.append(f"stored codes {min(stored_codes)} to {max(stored_codes)}, {skipped} outside "
                      f"{CENTRE_LOW} to {CENTRE_HIGH} at an end band, {moved} centring moves")
    if relocks:
        worst, worst_frequency, worst_error = max(relocks)
        write_worst("restart_relock_worst_us", worst * 1e6)
        beyond = sum(relock > RELOCK_STRETCH_S for relock, *_ in relocks)
        detail.append(f"relock with FB {restart * 1e9:.0f} ns off {min(relocks)[0] * 1e6:.2f} to "
                      f"{worst * 1e6:.2f} us, the longest at {worst_frequency / 1e6:.1f} MHz with FB "
                      f"{worst_error * 1e9:+.0f} ns, {beyond} of {len(relocks)} over "
                      f"{RELOCK_STRETCH_S * 1e6:.1f} us")
    results.record(group["name"], not failing, "; ".join(detail), failing)


def gear_moves(params, n, offset):
    """(band, lock code, preset) with the preset offset codes from the lock, walking down and up."""
    target = target_of(n, params)
    moves = []
    reached = [b for b in range(8) if 0 < params.code_for(b, target) < 63]
    for band in sorted(reached, key=lambda b: abs(params.code_for(b, target) - 31.5)):
        code = int(round(params.code_for(band, target)))
        if code + offset <= 63 and not any(m[2] > m[1] for m in moves):
            moves.append((band, code, code + offset))
        if code - offset >= 0 and not any(m[2] < m[1] for m in moves):
            moves.append((band, code, code - offset))
    if len(moves) != 2:
        raise ValueError(f"no band at N = {n} leaves {offset} codes on both sides")
    return moves


def gear_spans(records):
    """(first, last) edges of each stretch of P = 1."""
    spans, first = [], None
    for before, after in zip(records, records[1:] + [None]):
        if before.psel == PSEL_P1 and first is None:
            first = before.edge
        if first is not None and (after is None or after.psel != PSEL_P1):
            spans.append((first, before.edge))
            first = None
    return spans


async def gear_group(dut, group, results):
    """Relocks to a preset offset codes from the lock: far presets engage the gear once and
    lock within the limit, close ones with a start error never engage it. A model Sequencer on
    a copy of the plant must give the same controls on every edge."""
    params = plant_for(group)
    n, offset = group["n"], group["offset"]
    engage = group["engage"]
    errors = [e * 1e-9 for e in group.get("restart_errors_ns", [0.0])]
    target = target_of(n, params)
    moves = gear_moves(params, n, offset)
    band, code, _ = moves[0]
    loop = Loop(dut, params)
    await loop.reset(point=(msel_for(n), band, code), auto_band=1)
    verdict = Verdict()
    verdict.require(await loop.run_until(lambda r: r.locked, 200 + LOCK_LIMIT) is not None, "no first lock")
    items, relocks, settles = [], [], []
    for band, code, preset in moves:
        for error in errors:
            label = f"band {band} preset {preset} (lock near {code}), FB {error * 1e9:+.0f} ns"
            await loop.write(1, point_word(msel_for(n), band, preset))
            if error:
                loop.plant.set_start_error(error)
            twin = Twin(loop, (band, preset), n)
            loop.edge_hook = twin.at_edge
            go_edge = await loop.write(ADDRESS_CTRL, control_word(1, go=1))
            taken = await loop.run_until(lambda r: r.locked, LOCK_LIMIT)
            loop.edge_hook = None
            if taken is None:
                items.append(f"{label}: no lock within {LOCK_LIMIT} cycles")
                continue
            lock_edge = loop.edge - 1
            relock = (lock_edge - go_edge) * T_REF
            await hold_lock(loop, verdict, target)
            records = loop.since(go_edge)
            settle = settle_time([r.frequency for r in records], target, 0.005 * target, T_REF)
            spans = gear_spans(records)
            release = loop.releases(go_edge)[0].edge
            problems = []
            if engage:
                if len(spans) != 1:
                    problems.append(f"{len(spans)} stretches of P = 1")
                elif not release < spans[0][0] <= spans[0][1] < lock_edge - 1:
                    problems.append(f"P = 1 from edge {spans[0][0] - go_edge} to {spans[0][1] - go_edge}, "
                                    f"lock on {lock_edge - go_edge}")
                if relock > RELOCK_LIMIT_S:
                    problems.append(f"lock {relock * 1e6:.2f} us after the write")
                if settle is None or settle > RELOCK_LIMIT_S:
                    problems.append("not within 0.5 % within 3 us")
            elif spans:
                problems.append(f"P = 1 from edge {spans[0][0] - go_edge}")
            if len(loop.releases(go_edge)) != 1:
                problems.append("band moved")
            if any(r.loss_of_lock for r in records):
                problems.append("loss of lock")
            if twin.differences or twin.sequencer is None:
                problems.append(f"model differs on {len(twin.differences)} of {twin.compared} edges"
                                + (f", first {twin.differences[0]}" if twin.differences else ""))
            if problems:
                items.append(f"{label}: " + "; ".join(problems))
            relocks.append(relock)
            if settle is not None:
                settles.append(settle)
            gear = (f"P = 1 on edges {spans[0][0] - go_edge} to {spans[0][1] - go_edge}, codes "
                    f"{loop.records[spans[0][0]].code} to {loop.records[spans[0][1]].code}"
                    if spans else "no gear")
            verdict.note(f"{label}: {gear}, 0.5 % after {settle * 1e6 if settle else float('nan'):.2f} us, "
                         f"lock after {relock * 1e6:.2f} us")
    verdict.require(not items, f"{len(items)} of {len(moves) * len(errors)} relocks fail")
    if relocks:
        write_worst(f"{group['name']}_lock_worst_us", max(relocks) * 1e6)
    if settles:
        write_worst(f"{group['name']}_settle_worst_us", max(settles) * 1e6)
    results.record(group["name"], verdict.passed, verdict.detail(), items)


class SearchCounter:
    """Drives FB during band searches and checks each window's count against the edges driven.

    An FB edge within near_ps of a REF edge leaves each changing bit of the first flop at its
    old or new value at random, as a flop sampling a moving input can settle either way.
    """

    def __init__(self, dut, loop, rng, near_ps):
        self.dut = dut
        self.loop = loop
        self.rng = rng
        self.near_ps = near_ps
        self.source = FbSource()
        self.frequency = None
        self.aligned = False
        self.windows = []
        self.resolved = 0

    def drive(self, frequency, aligned):
        """FB at a frequency with a random phase, or re-anchored next to each window's first edge."""
        now = self.loop.start_ps
        self.source.tune(frequency, now + round(self.rng.random() * 1e12 / frequency))
        self.frequency = frequency
        self.aligned = aligned

    def offsets(self, edge):
        start = self.loop.records[edge].ref_ps
        return [rise - start for rise in self.source.emit(start + self.loop.period_ps + 2)]

    def near(self, edge_ps):
        rise = nearest_rise(self.source.rises, edge_ps)
        return rise is not None and abs(rise - edge_ps) <= self.near_ps

    def at_edge(self, record):
        dut = self.dut
        if self.near(record.ref_ps):
            # the rise has passed by now unless it came after the edge
            rise = nearest_rise(self.source.rises, record.ref_ps)
            counted = unsigned(dut.fb_binary)
            after = counted if rise <= record.ref_ps else (counted + 1) % 256
            dut.fb_gray_meta.value = resolve(gray(after - 1), gray(after), self.rng)
            self.resolved += 1
        if unsigned(dut.state) != STATE_SEARCH:
            return
        step = unsigned(dut.step_count)

        # A window counts from the REF edge that sampled the count it takes at step
        # SEARCH_SETTLE - 1. FB is anchored on that edge two edges ahead, before it is emitted.
        ahead = 2
        if self.aligned and step == SEARCH_SETTLE - SYNCHRONISER_EDGES - ahead:
            first_ps = record.ref_ps + ahead * self.loop.period_ps
            self.source.anchor(first_ps + self.rng.randint(-self.near_ps, self.near_ps))

        # the count that the next edge judges
        if step == SEARCH_LAST:
            measured = unsigned(dut.window_fb_count)
            last = record.edge + 1 - SYNCHRONISER_EDGES
            start_ps = self.loop.records[last - SEARCH_WINDOW].ref_ps
            end_ps = self.loop.records[last].ref_ps
            driven = count_between(self.source.rises, start_ps, end_ps)
            near = self.near(start_ps) or self.near(end_ps)
            self.windows.append((self.frequency, measured, driven, near))


async def search_count_group(dut, group, results):
    """The band search's 64-cycle count of FB from 40 to 60 MHz, against the FB edges driven."""
    params = plant_for(group)
    low, high = group["low"], group["high"]
    loop = Loop(dut, params)
    await loop.reset(point=strap_point(params, 12), auto_band=0)
    await loop.run_until(lambda r: not r.hold, SETTLE_CYCLES + 16)
    counter = SearchCounter(dut, loop, random.Random(group["seed"]), group["near_ps"])
    loop.synthetic_fb = counter.offsets
    loop.edge_hook = counter.at_edge

    # random phase on an even grid, then the frequencies with a whole number of FB periods in
    # the window, with an FB edge next to the window's first and last REF edges
    spaced = [low + (high - low) * k / (group["frequencies"] - 1) for k in range(group["frequencies"])]
    whole = count_frequencies(low, high, T_REF, SEARCH_WINDOW)
    verdict = Verdict()
    for frequency, aligned in [(f, False) for f in spaced] + [(f, True) for f in whole]:
        counter.drive(frequency, aligned)
        await loop.write(ADDRESS_CTRL, control_word(0, go=1, calibrate=1, auto_band=0))
        ended = await loop.run_until(lambda r: not r.hold, 8 * (SEARCH_LAST + 1) + 16)
        verdict.require(ended is not None, f"search at {frequency / 1e6:.2f} MHz did not end")
    loop.synthetic_fb = None
    loop.edge_hook = None

    errors = {}
    wrong = []
    for frequency, measured, driven, near in counter.windows:
        error = measured - driven
        errors[error] = errors.get(error, 0) + 1
        ideal = frequency * SEARCH_WINDOW * T_REF
        if abs(error) > (1 if near else 0) or abs(measured - ideal) >= 2:
            wrong.append(f"{frequency / 1e6:.3f} MHz: count {measured}, {driven} FB edges driven"
                         f"{', one next to a window edge' if near else ''}")
    verdict.require(len(counter.windows) >= len(spaced) + len(whole), f"{len(counter.windows)} windows")
    verdict.require(not wrong, f"{len(wrong)} wrong counts")
    near_windows = sum(near for *_, near in counter.windows)
    spread = ", ".join(f"{error:+d}: {number}" for error, number in sorted(errors.items()))
    verdict.note(f"{len(counter.windows)} windows, {near_windows} with FB within {group['near_ps']} ps "
                 f"of a window edge, {counter.resolved} resolved samples; count minus edges {spread}")
    results.record(group["name"], verdict.passed, verdict.detail(), wrong)


async def registers_group(dut, group, results):
    """Every register reads back what was written, or the straps and status it holds."""
    params = plant_for(group)
    point = strap_point(params, 12)
    loop = Loop(dut, params)
    await loop.reset(point=point, p_lock=PSEL_P16, auto_band=0)
    verdict = Verdict()
    await loop.run(8)
    reads = {}
    reads["OP0 strap"] = (await loop.read(0), point_word(*point))
    reads["CTRL strap"] = (await loop.read(ADDRESS_CTRL), control_word(0, auto_band=0))
    reads["STATUS busy"] = (await loop.read(ADDRESS_STATUS) & 0x0F, 0b0100)
    taken = await loop.run_until(lambda r: r.locked, 200 + LOCK_LIMIT)
    verdict.require(taken is not None, "no lock")
    first = loop.edge
    patterns = {1: 0x5A5, 2: 0xA5A, 3: 0x3C3, 4: 0xC3C}
    for address, value in patterns.items():
        await loop.write(address, value)
    control = control_word(3, auto_band=1, p_lock=0b11)
    await loop.write(ADDRESS_CTRL, control)
    await loop.write(9, 0xFFF)
    for address, value in patterns.items():
        reads[f"OP{address}"] = (await loop.read(address), value)
    reads["OP0"] = (await loop.read(0), point_word(*point))
    reads["CTRL"] = (await loop.read(ADDRESS_CTRL), control)
    band = loop.records[-1].band
    reads["STATUS locked"] = (await loop.read(ADDRESS_STATUS), (band << 4) | 0b0001)
    reads["unmapped 9"] = (await loop.read(9), 0)
    for name, (got, wanted) in reads.items():
        verdict.require(got == wanted, f"{name} reads {got:#05x}, wrote {wanted:#05x}")
    verdict.require(not any(r.hold for r in loop.since(first)), "a write without go moved the loop")
    verdict.note(f"{len(reads)} reads")
    results.record(group["name"], verdict.passed, verdict.detail())


async def sequence_group(dut, group, results):
    """Start-up and a mode change against the edges of SEQUENCE."""
    params = plant_for(group)
    start_point = strap_point(params, 12)
    loop = Loop(dut, params)
    await loop.reset(point=start_point, p_lock=PSEL_P16, auto_band=0)
    verdict = Verdict()
    taken = await loop.run_until(lambda r: r.locked, 200 + LOCK_LIMIT)
    verdict.require(taken is not None, "no lock after start-up")

    def numbered(edge):
        return edge - loop.reset_edge + 1

    def first_edge(records, test):
        found = [r.edge for r in records if test(r)]
        return found[0] if found else None

    after_reset = loop.since(loop.reset_edge)
    ring_start = first_edge(after_reset, lambda r: not r.ring_rst)
    release = first_edge(after_reset, lambda r: not r.hold)
    verdict.require(ring_start is not None and numbered(ring_start) == SETTLE_CYCLES,
                    f"ring_rst fell after edge {ring_start and numbered(ring_start)}")
    for name in ("load", "div_rst"):
        fell = first_edge(after_reset, lambda r, name=name: not getattr(r, name))
        verdict.require(fell == release, f"{name} fell after edge {fell and numbered(fell)}, hold after "
                        f"{release and numbered(release)}")
    verdict.require(release is not None and numbered(release) == SETTLE_CYCLES + 4,
                    f"hold fell after edge {release and numbered(release)}")
    strapped = [r for r in after_reset if numbered(r.edge) == 3]
    verdict.require(strapped and (strapped[0].msel, strapped[0].band, strapped[0].preset) == start_point,
                    "the straps' point was not out after edge 3")
    if taken is None:
        results.record(group["name"], False, verdict.detail())
        return

    # mode change to the N = 16 point
    target_point = strap_point(params, 16)
    await loop.write(1, point_word(*target_point))
    await loop.run(8)
    go_edge = await loop.write(ADDRESS_CTRL, control_word(1, go=1, auto_band=0))
    taken = await loop.run_until(lambda r: r.locked, LOCK_LIMIT)
    verdict.require(taken is not None, "no lock after the mode change")
    records = {r.edge: r for r in loop.since(go_edge - 1)}
    hold_edge = go_edge + SEQUENCE["hold_edge"]
    release_edge = go_edge + SEQUENCE["release_edge"]
    before = records[hold_edge - 1]
    verdict.require(not before.hold and before.locked, "the write edge itself moved the outputs")
    held = records[hold_edge]
    verdict.require(held.hold and held.load and held.div_rst and not held.locked,
                    "hold, load and div_rst did not rise on the hold edge")
    verdict.require((held.msel, held.band, held.preset) == target_point,
                    f"point on the hold edge {(held.msel, held.band, held.preset)}")
    verdict.require(held.psel == PSEL_P4, f"psel {held.psel:02b} on the hold edge")
    for edge in range(hold_edge, release_edge):
        r = records[edge]
        verdict.require(r.hold and r.load and r.div_rst, f"released early, edge {edge - go_edge}")
    released = records[release_edge]
    verdict.require(not (released.hold or released.load or released.div_rst),
                    f"release edge {release_edge - go_edge}: hold {released.hold} load {released.load} "
                    f"div_rst {released.div_rst}")
    if taken is not None:
        lock_edge = loop.edge - 1
        verdict.require(lock_edge - release_edge >= SEQUENCE["lock_cycles"],
                        f"lock {lock_edge - release_edge} cycles after the release")
        window = [records[e].code_seen for e in range(lock_edge - SEQUENCE["lock_cycles"], lock_edge)]
        verdict.require(max(window) - min(window) <= 2 * SEQUENCE["lock_span"],
                        f"codes {min(window)} to {max(window)} in the lock window")
        verdict.require(records[lock_edge].psel == PSEL_P16 and records[lock_edge - 1].psel == PSEL_P4,
                        "psel did not change with lock")
        # lock loads the upper code of the limit cycle, with the pre-counter cleared
        await loop.run(2)
        records = {r.edge: r for r in loop.since(go_edge - 1)}
        seen = records[lock_edge].code_seen
        changes = [records[e].code_seen for e in range(release_edge, lock_edge)
                   if records[e].code_seen != seen]
        upper = seen + 1 if changes and changes[-1] > seen and seen < 63 else seen
        declared = records[lock_edge]
        verdict.require(declared.load and declared.preset == upper,
                        f"lock edge: load {declared.load} preset {declared.preset}, expected 1 and {upper}")
        verdict.require(not records[lock_edge + 1].load, "load stayed high after the lock edge")
        verdict.note(f"lock {lock_edge - go_edge} edges after the write, code {seen}, preset {upper}")
    results.record(group["name"], verdict.passed, verdict.detail())


async def bypass_start_group(dut, group, results):
    """A calibration from reset through the filtered nodes: the static bypass falls after the
    ring starts and before the search counts, the band bypass holds through the search and the
    centring move, and neither is on in lock."""
    params = plant_for(group)
    n = group["n"]
    loop, first, taken, verdict = await calibrate_from_reset(dut, params, n)
    if taken is not None:
        stored = await read_point(loop, 0)
        judge_calibration(loop, verdict, params, n, first, stored)
        verdict.require(len(loop.releases(first)) == 2, f"{len(loop.releases(first)) - 1} band moves, "
                        "one centring move wanted")
        await hold_lock(loop, verdict, target_of(n, params))
    records = require_bypasses(loop, verdict)
    released = next((k for k, r in enumerate(records) if not r.bypass_static), None)
    if released is not None:
        moved = release_move(records, released) / code_step(params, records[released].band, 32)
        verdict.require(abs(moved) < 0.25, f"the static release moved the ring by {moved:+.3f} LSB")
        held = [r for r in records[released:] if r.hold]
        verdict.note(f"bypass_static fell on edge {released + 1} and moved the ring by {moved:+.3f} LSB, "
                     f"bypass_band on for {sum(r.bypass_band for r in held)} of the {len(held)} held "
                     "edges after it")
    results.record(group["name"], verdict.passed, verdict.detail())


async def bypass_move_group(dut, group, results):
    """Loss of lock after a frequency jump: the band move and its relock with the band filters
    bypassed until shortly after the loop closes."""
    loop, verdict, target, jumped = await lock_and_jump(dut, group)
    if jumped is not None:
        band, jump_edge, lost = jumped
        regained = await loop.run_until(lambda r: r.locked, CALIBRATE_LIMIT)
        verdict.require(regained is not None, "no relock")
        if lost is not None and regained is not None:
            moves = [r for r in loop.since(jump_edge) if r.hold]
            relock = (loop.edge - 1 - moves[0].edge) * T_REF
            last = loop.records[-1]
            direction = 1 if group["jump"] < 0 else -1
            verdict.require(last.band == band + direction, f"band moved from {band} to {last.band}")
            verdict.require(len(loop.releases(jump_edge)) == 1, "more than one band move")
            verdict.require(relock <= RELOCK_LIMIT_S, f"relock {relock * 1e6:.2f} us after the move")
            await loop.run(AFTER_LOCK)
            after = loop.since(loop.edge - AFTER_LOCK)
            verdict.require(all(r.locked for r in after), "lock dropped after the move")
            error = mean_frequency(after) / target - 1
            verdict.require(abs(error) <= FREQUENCY_TOLERANCE, f"frequency off by {error * 100:.3f} %")
            on = [r.edge - moves[0].edge for r in loop.since(jump_edge) if r.bypass_band]
            verdict.note(f"band {band} to {last.band}, bypass_band on {span_words(on)} of the move, "
                         f"relock {relock * 1e6:.2f} us after it")
    require_bypasses(loop, verdict)
    results.record(group["name"], verdict.passed, verdict.detail())


async def bypass_mode_group(dut, group, results):
    """Mode changes from N = 8 to 16 and back, whose bands lie far apart, with the band filters
    bypassed from the hold edge until BAND_RELEASE edges after the release."""
    params = plant_for(group)
    points = {n: strap_point(params, n) for n in (8, 16)}
    loop = Loop(dut, params)
    await loop.reset(point=points[8], auto_band=1)
    verdict = Verdict()
    taken = await loop.run_until(lambda r: r.locked, 200 + LOCK_LIMIT)
    verdict.require(taken is not None, "no first lock")
    if taken is None:
        results.record(group["name"], False, verdict.detail())
        return
    await loop.write(1, point_word(*points[16]))
    await loop.run(AFTER_LOCK)
    wanted = list(range(SEQUENCE["hold_edge"], SEQUENCE["release_edge"] + BAND_RELEASE))
    for select, n in ((1, 16), (0, 8)):
        label = f"to N = {n}"
        go_edge = await loop.write(ADDRESS_CTRL, control_word(select, go=1))
        taken = await loop.run_until(lambda r: r.locked, LOCK_LIMIT)
        verdict.require(taken is not None, f"{label}: no lock within {LOCK_LIMIT} cycles")
        if taken is None:
            continue
        records = loop.since(go_edge)
        on = [r.edge - go_edge for r in records if r.bypass_band]
        verdict.require(on == wanted, f"{label}: bypass_band on {span_words(on)} after the write")
        relock = (loop.edge - 1 - go_edge) * T_REF
        verdict.require(relock <= RELOCK_LIMIT_S, f"{label}: relock {relock * 1e6:.2f} us")
        verdict.require(len(loop.releases(go_edge)) == 1, f"{label}: band moved")
        verdict.require(records[-1].band == points[n][1], f"{label}: band {records[-1].band}, "
                        f"point {points[n][1]}")
        await hold_lock(loop, verdict, target_of(n, params))
        verdict.note(f"{label}: band {points[n][1]}, bypass_band on {span_words(on)}, "
                     f"lock after {relock * 1e6:.2f} us")
    require_bypasses(loop, verdict)
    results.record(group["name"], verdict.passed, verdict.detail())


# band moves without a lock that held, and the hold that clears them, as rakkel_ctrl gives them
BAND_MOVE_LIMIT, LOCK_HOLD_CYCLES = 2, 1024
# cycles watched after cal_fail for a band that must not move again
FAILED_WATCH = 400
# The code walks to its end at P = 16, eight cycles a code, before saturation counts as a loss.
LOSS_LIMIT = 1000


def band_changes(records):
    return sum(a.band != b.band for a, b in zip(records, records[1:]))


async def band_cycle_group(dut, group, results):
    """Loss of lock that returns in every band, group["hold"] cycles into each lock.

    The ring runs group["jump"] off after the first lock and group["back"] off after the next,
    each beyond the reach of the band that locked, and so on in turn, so each band loses lock.
    Locks shorter than LOCK_HOLD_CYCLES must end in cal_fail once BAND_MOVE_LIMIT moves are
    spent, with the band kept; longer ones clear the count, so every loss moves the band.
    """
    loop, verdict, target, jumped = await lock_and_jump(dut, group)
    if jumped is None or jumped[2] is None:
        results.record(group["name"], False, verdict.detail())
        return
    band, jump_edge, _ = jumped
    scales = [1 + group["back"], 1 + group["jump"]]
    nominal = loop.plant.params.ring_scale / scales[1]
    direction = 1 if group["jump"] < 0 else -1
    short = group["hold"] < LOCK_HOLD_CYCLES

    # each lock held, then the ring moved the other way
    bands = [band]
    while True:
        settled = await loop.run_until(lambda r: (r.locked and not r.busy) or r.cal_fail, CALIBRATE_LIMIT)
        if settled is None:
            verdict.require(False, f"neither relock nor cal_fail after the loss in band {bands[-1]}")
            break
        last = loop.records[-1]
        if last.cal_fail:
            break
        bands.append(last.band)
        if len(bands) > group["losses"]:
            break
        held_from = loop.edge
        await loop.run(group["hold"])
        verdict.require(all(r.locked for r in loop.since(held_from + 1)),
                        f"lock in band {last.band} dropped within {group['hold']} cycles")
        loop.plant.params.ring_scale = nominal * scales[len(bands) % 2]
        dropped = await loop.run_until(lambda r: not r.locked, LOSS_LIMIT)
        verdict.require(dropped is not None, f"no loss of lock in band {last.band}")
        if dropped is None:
            break

    last = loop.records[-1]
    wanted = [band + direction * (k % 2) for k in range(len(bands))]
    verdict.require(bands == wanted, f"locked in bands {bands}")
    if short:
        verdict.require(bool(last.cal_fail), "no cal_fail")
        verdict.require(len(bands) == BAND_MOVE_LIMIT + 1, f"{len(bands) - 1} band moves before cal_fail")
        watched_from = loop.edge
        await loop.run(FAILED_WATCH)
        after = loop.since(watched_from)
        verdict.require(all(r.cal_fail and r.loss_of_lock and not r.busy and not r.locked for r in after),
                        "did not stay failed")
        verdict.require(all(r.band == bands[-1] for r in after), "band moved after cal_fail")
        verdict.require(not any(r.hold for r in after), "hold rose after cal_fail")
    else:
        verdict.require(not last.cal_fail, "cal_fail set")
        verdict.require(len(bands) == group["losses"] + 1, f"{len(bands) - 1} band moves")
        # loss_of_lock stays set from the first loss, so only lock and frequency are judged
        held_from = loop.edge
        await loop.run(AFTER_LOCK)
        after = loop.since(held_from)
        verdict.require(all(r.locked for r in after), f"lock dropped within {AFTER_LOCK} cycles")
        error = mean_frequency(after) / target - 1
        verdict.require(abs(error) <= FREQUENCY_TOLERANCE, f"frequency off by {error * 100:.3f} %")
    verdict.note(f"bands {bands}, {band_changes(loop.since(jump_edge))} band changes after the first jump, "
                 f"cal_fail {last.cal_fail}")
    results.record(group["name"], verdict.passed, verdict.detail())


GROUPS = {
    "points": points_group, "beyond": beyond_group, "boundary": boundary_group,
    "jump": jump_group, "saturation": saturation_group, "centring": centring_group,
    "top_code": top_code_group, "fb_near_ref": fb_near_ref_group, "bypass_start": bypass_start_group,
    "bypass_move": bypass_move_group, "bypass_mode": bypass_mode_group,
    "registers": registers_group, "sequence": sequence_group,
    "target_sweep": target_sweep_group, "search_count": search_count_group, "gear": gear_group,
    "band_cycle": band_cycle_group,
}


def write_figure(name, value):
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        with open(path, "a") as handle:
            handle.write(f"{name} = {value:.6g}\n")


worst_figures = {}


def write_worst(name, value):
    """A figure that several groups add to; the last line written is the worst of them."""
    worst_figures[name] = max(value, worst_figures.get(name, value))
    write_figure(name, worst_figures[name])


@cocotb.test()
async def logic_cases(dut):
    results = Results(os.environ["LOGIC_RESULTS"])
    chosen = os.environ.get("LOGIC_GROUPS")
    for group in load_groups():
        if chosen and group["name"] not in chosen.split(","):
            continue
        done = len(results.path.read_text().splitlines())
        try:
            await GROUPS[group["kind"]](dut, group, results)
        except Exception:
            # The cases that the group did not reach fail with the cause.
            cause = traceback.format_exc(limit=3).strip().splitlines()[-1]
            recorded = {json.loads(line)["name"] for line in results.path.read_text().splitlines()[done:]}
            for name in case_names(group):
                if name not in recorded:
                    results.record(name, False, f"group stopped: {cause}")
