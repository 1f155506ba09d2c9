"""The controller closed around the time-domain plant, one REF period at a time."""

import copy
import heapq
import math
from dataclasses import dataclass

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from filters import FilteredPlant
from rakkel.model import SEQUENCE, Controls, Sequencer

# after the REF edge: outputs read, then the plant's code and flags driven
READ_DELAY_PS = 1
CODE_DELAY_PS = 1000

ADDRESS_CTRL = 5
ADDRESS_STATUS = 6
PSEL_P1 = 0b00
PSEL_P4 = 0b01
PSEL_P16 = 0b10


@dataclass
class Record:
    """Controller outputs just after one REF edge, with the plant's period that follows."""
    edge: int
    ring_rst: int
    div_rst: int
    load: int
    hold: int
    psel: int
    msel: int
    band: int
    preset: int
    locked: int
    status: int
    code_seen: int
    read_data: int
    bypass_static: int = 0
    bypass_band: int = 0
    code: int = 0
    frequency: float = 0.0
    fb_edges: int = 0
    ref_ps: int = 0
    phase_error: float = math.nan

    @property
    def loss_of_lock(self):
        return (self.status >> 1) & 1

    @property
    def busy(self):
        return (self.status >> 2) & 1

    @property
    def cal_fail(self):
        return (self.status >> 3) & 1

    @property
    def band_in_use(self):
        return (self.status >> 4) & 7


class BypassWatch:
    """Edges, over every loop of the run, at which a bypass was on in lock."""

    def __init__(self):
        self.edges = []
        self.reported = 0

    def see(self, record):
        if record.locked and (record.bypass_static or record.bypass_band):
            self.edges.append(record.edge)

    def new(self):
        """Edges seen since the last call."""
        found = self.edges[self.reported:]
        self.reported = len(self.edges)
        return found


BYPASS_WATCH = BypassWatch()


def control_word(select, go=0, calibrate=0, auto_band=1, p_lock=PSEL_P16):
    return (p_lock << 6) | (auto_band << 5) | (calibrate << 4) | (go << 3) | select


def point_word(msel, band, preset):
    return (msel << 9) | (band << 6) | preset


def unsigned(handle):
    return int(handle.value.to_unsigned()) if len(handle) > 1 else int(handle.value)


class Loop:
    """Drives REF, FB, code and flags from the plant and keeps a record of every edge."""

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.plant = FilteredPlant(params, seed=seed)
        self.period_ps = round(params.period * 1e12)
        self.edge = 0
        self.start_ps = None
        self.records = []
        self.carried = []
        self.port_queue = []
        self.port_done = {}
        self.port_count = 0
        self.port_pending = None
        self.synthetic_fb = None
        self.edge_hook = None
        self.reset_edge = None

    # set-up

    async def reset(self, point=(0, 0, 32), p_lock=PSEL_P16, auto_band=0, calibrate=0, low_cycles=3):
        """rst_n low for a few periods with the straps set, then high a quarter period after an edge."""
        dut = self.dut
        dut.strap_n.value, dut.strap_band.value, dut.strap_preset.value = point
        dut.strap_p_lock.value = p_lock
        dut.strap_auto_band.value = auto_band
        dut.strap_calibrate.value = calibrate
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.fb.value = 0
        dut.code.value = 32
        dut.sat_hi.value = 0
        dut.sat_lo.value = 0
        dut.ref_clock.value = 0
        dut.rst_n.value = 0
        await Timer(1, "ns")
        self.start_ps = get_sim_time("ps")
        await self.run(low_cycles)
        release = self.start_ps - self.period_ps // 4
        await Timer(release - get_sim_time("ps"), "ps")
        dut.rst_n.value = 1
        # the edge after the release is edge 1 of the sequence
        self.reset_edge = self.edge

    # running

    async def run(self, cycles):
        for _ in range(cycles):
            await self._period()

    async def run_until(self, test, limit):
        """Periods until test(record) holds after an edge; the number taken, or None past the limit."""
        for taken in range(1, limit + 1):
            await self._period()
            if test(self.records[-1]):
                return taken
        return None

    async def _access(self, kind, address, data):
        self.port_count += 1
        key = self.port_count
        self.port_queue.append((key, kind, address, data))
        while key not in self.port_done:
            await self._period()
        return self.port_done[key]

    async def write(self, address, data):
        """One write on the register port; returns the REF edge that takes it."""
        edge, _ = await self._access("write", address, data)
        return edge

    async def read(self, address):
        _, value = await self._access("read", address, 0)
        return value

    # one REF period

    async def _period(self):
        dut = self.dut
        t0 = self.start_ps
        end = t0 + self.period_ps
        events = list(self.carried)
        self.carried = []
        events += [(t0, 0, "ref_rise", None), (t0 + READ_DELAY_PS, 1, "sample", None),
                   (t0 + self.period_ps // 2, 2, "ref_fall", None)]
        heapq.heapify(events)
        while events:
            when, order, kind, value = heapq.heappop(events)
            if when >= end:
                self.carried.append((when, order, kind, value))
                continue
            now = get_sim_time("ps")
            if when > now:
                await Timer(when - now, "ps")
            if kind == "ref_rise":
                dut.ref_clock.value = 1
            elif kind == "sample":
                record = self._sample(t0)
                self._port_result(record)
                if self.edge_hook is not None:
                    self.edge_hook(record)
                for item in self._plant_events(t0, record):
                    heapq.heappush(events, item)
            elif kind == "ref_fall":
                dut.ref_clock.value = 0
                self._port_setup()
            elif kind == "fb":
                dut.fb.value = value
            elif kind == "code":
                code, sat_hi, sat_lo = value
                dut.code.value = code
                dut.sat_hi.value = int(sat_hi)
                dut.sat_lo.value = int(sat_lo)
        self.start_ps = end
        self.edge += 1

    def _sample(self, t0):
        dut = self.dut
        record = Record(
            edge=self.edge, ref_ps=t0, ring_rst=unsigned(dut.ring_rst), div_rst=unsigned(dut.div_rst),
            load=unsigned(dut.load), hold=unsigned(dut.hold), psel=unsigned(dut.psel),
            msel=unsigned(dut.msel), band=unsigned(dut.band), preset=unsigned(dut.preset),
            locked=unsigned(dut.locked), status=unsigned(dut.status),
            code_seen=unsigned(dut.code_seen), read_data=unsigned(dut.reg_read_data),
            bypass_static=unsigned(dut.bypass_static), bypass_band=unsigned(dut.bypass_band))
        self.records.append(record)
        BYPASS_WATCH.see(record)
        return record

    def _plant_events(self, t0, record):
        self.plant.bypass = (record.bypass_static, record.bypass_band)
        cycle = self.plant.advance(self.controls_of(record))
        record.code = cycle.code
        record.frequency = cycle.frequency
        record.phase_error = cycle.phase_error
        events = [(t0 + CODE_DELAY_PS, 3, "code", (cycle.code, cycle.sat_hi, cycle.sat_lo))]
        if self.synthetic_fb is not None:
            offsets = [offset * 1e-12 for offset in self.synthetic_fb(record.edge)]
        else:
            offsets = cycle.fb_edges
        record.fb_edges = len(offsets)
        # FB stays high for two ring cycles, as the divider's output does
        high_ps = max(round(2e12 / max(cycle.frequency, 1e8)), 500)
        for offset in offsets:
            rise = t0 + max(round(offset * 1e12), READ_DELAY_PS + 1)
            events.append((rise, 4, "fb", 1))
            events.append((rise + high_ps, 5, "fb", 0))
        return events

    # register port

    def _port_setup(self):
        dut = self.dut
        if self.port_queue:
            self.port_pending = self.port_queue.pop(0)
            _, kind, address, data = self.port_pending
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            dut.reg_write.value = int(kind == "write")
        else:
            self.port_pending = None
            dut.reg_write.value = 0

    def _port_result(self, record):
        """The edge just taken completes the access set up before it."""
        if self.port_pending is not None:
            self.port_done[self.port_pending[0]] = (record.edge, record.read_data)
            self.port_pending = None

    # views of the record

    def controls_of(self, record):
        return Controls(band=record.band, preset=record.preset, load=record.load, psel=record.psel,
                        hold=record.hold, msel=record.msel, ring_rst=record.ring_rst,
                        div_rst=record.div_rst)

    def since(self, edge):
        return [r for r in self.records if r.edge >= edge]

    def releases(self, first_edge=0):
        """Records of the edges at which hold falls."""
        return [after for before, after in zip(self.records, self.records[1:])
                if after.edge >= first_edge and before.hold and not after.hold]

    def loss_of_lock_edges(self, first_edge=0):
        return [after.edge for before, after in zip(self.records, self.records[1:])
                if after.edge >= first_edge and after.loss_of_lock and not before.loss_of_lock]


class Twin:
    """The model's Sequencer on a copy of the plant from the edge that takes a go write.

    Given the same controls the copy moves exactly as the plant does, so the two agree on
    every edge until lock only if the Sequencer mirrors the controller. The Sequencer has no
    bypasses, so the copy takes the controller's.
    """

    def __init__(self, loop, point, n, p_lock=PSEL_P16):
        self.loop = loop
        self.point = point
        self.n = n
        self.p_lock = p_lock
        self.key = loop.port_count + 1
        self.sequencer = None
        self.first_edge = None
        self.differences = []
        self.compared = 0

    def at_edge(self, record):
        taken = self.loop.port_done.get(self.key)
        if self.sequencer is None:
            if taken is None or taken[0] != record.edge:
                return
            self.sequencer = Sequencer(copy.deepcopy(self.loop.plant), p_lock=self.p_lock)
            self.sequencer.controls = self.loop.controls_of(record)
            self.sequencer.go(*self.point, self.n)
            self.first_edge = record.edge
        elif self.sequencer.lock_edge is not None:
            return
        self.sequencer.plant.bypass = (record.bypass_static, record.bypass_band)
        self.sequencer.step()
        model, rtl = self.sequencer.controls, self.loop.controls_of(record)
        self.compared += 1
        # lock falls on the hold edge, not on the edge that takes the write
        edge = record.edge - self.first_edge
        unlocked = edge < SEQUENCE["hold_edge"] or self.sequencer.locked == bool(record.locked)
        if model != rtl or not unlocked:
            self.differences.append(f"edge {edge}: model psel {model.psel:02b} "
                                    f"hold {model.hold} locked {int(self.sequencer.locked)}, controller "
                                    f"psel {rtl.psel:02b} hold {rtl.hold} locked {record.locked}")
