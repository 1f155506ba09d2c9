"""Counter bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rakkel.spice import Context, SimulationError, bench_main, emit, read_wrdata  # noqa: E402

CELLS = ["cnt_bit", "cnt_carry"]
PERIOD = 10e-9
EDGE = 100e-12
START = 5e-9
MAX_STEP = 1e-9
PROBES = ["modify", "code0", "code1", "code2", "code3", "code4", "code5", "sat_hi", "sat_lo"]
PRESCALE = {1: (0, 0), 4: (0, 1), 16: (1, 0)}
TRIAL_PERIODS_NS = [5.0, 4.0, 3.0, 2.5, 2.0, 1.6, 1.3, 1.0, 0.8]


class Reference:
    """Prescaler and saturating code as the circuit should hold them."""

    def __init__(self):
        self.code = 0
        self.prescale = 0
        self.ratio = 1

    def load(self, preset, ratio):
        self.code, self.prescale, self.ratio = preset, 0, ratio

    def pulse(self, up):
        low = self.prescale % self.ratio
        carry = self.ratio == 1 or (low == self.ratio - 1 if up else low == 0)
        self.prescale = (self.prescale + (1 if up else -1)) % 16
        if carry:
            self.code = min(63, self.code + 1) if up else max(0, self.code - 1)


class Schedule:
    """Slots with a MODIFY pulse or a load each, and the expected state after each slot."""

    def __init__(self):
        self.slots = []
        self.end = START
        self.reference = Reference()

    def load(self, preset, ratio, segment=0):
        self.reference.load(preset, ratio)
        self.slots.append(dict(kind="load", value=preset, ratio=ratio, code=self.reference.code,
                               begin=self.end, period=PERIOD, segment=segment))
        self.end += PERIOD

    def pulses(self, up, count, period=PERIOD, segment=0):
        for _ in range(count):
            self.reference.pulse(up)
            self.slots.append(dict(kind="pulse", value=up, ratio=None, code=self.reference.code,
                                   begin=self.end, period=period, segment=segment))
            self.end += period

    def stop(self):
        return self.end + PERIOD

    def sources(self, vdd):
        """PWL points of modify, dir, load, psel and preset."""
        waves = {name: [(0.0, 0.0)] for name in
                 ["modify", "dir", "load", "psel1", "psel0"] + [f"preset{k}" for k in range(6)]}

        def step(name, t, value):
            level = vdd if value else 0.0
            if waves[name][-1][1] != level:
                waves[name] += [(t, waves[name][-1][1]), (t + EDGE, level)]

        for slot in self.slots:
            begin, period = slot["begin"], slot["period"]
            if slot["kind"] == "load":
                psel1, psel0 = PRESCALE[slot["ratio"]]
                step("psel1", begin, psel1)
                step("psel0", begin, psel0)
                for k in range(6):
                    step(f"preset{k}", begin, (slot["value"] >> k) & 1)
                step("load", begin + 0.1 * period, 1)
                step("load", begin + 0.6 * period, 0)
            else:
                # dir moves in the low time, a quarter period ahead of the rising edge
                step("dir", begin - 0.25 * period, slot["value"])
                step("modify", begin, 1)
                step("modify", begin + period / 2, 0)
        return {name: " ".join(f"{t:.6e} {v:g}" for t, v in points) for name, points in waves.items()}

    def samples(self):
        """Time, expected code, segment and a name for every check."""
        found = []
        for index, slot in enumerate(self.slots):
            begin, period, code = slot["begin"], slot["period"], slot["code"]
            if slot["kind"] == "load":
                name = f"load {slot['value']} P {slot['ratio']}"
                found.append((begin + 0.5 * period, code, slot["segment"], name + ", during load"))
                found.append((begin + 0.95 * period, code, slot["segment"], name + ", after load"))
            else:
                name = f"slot {index} {'up' if slot['value'] else 'down'} to {code}"
                found.append((begin + 0.95 * period, code, slot["segment"], name))
        return found


def functional_schedule():
    schedule = Schedule()

    # carry and borrow through five bits at P = 1
    schedule.load(30, 1)
    schedule.pulses(True, 2)
    schedule.pulses(False, 3)

    # saturation at 63 and 0
    schedule.load(61, 1)
    schedule.pulses(True, 4)
    schedule.pulses(False, 1)
    schedule.load(2, 1)
    schedule.pulses(False, 4)
    schedule.pulses(True, 1)

    # P = 4
    schedule.load(40, 4)
    schedule.pulses(True, 3)
    schedule.pulses(True, 1)
    schedule.pulses(True, 2)
    schedule.pulses(False, 2)
    schedule.pulses(False, 1)
    schedule.pulses(False, 4)

    # P = 16
    schedule.load(20, 16)
    schedule.pulses(True, 15)
    schedule.pulses(True, 1)
    schedule.pulses(True, 8)
    schedule.pulses(False, 8)
    schedule.pulses(False, 1)

    # direction reversed on every pulse at P = 1
    schedule.load(33, 1)
    for k in range(4):
        schedule.pulses(k % 2 == 0, 1)
    return schedule


def speed_schedule():
    """Direction reversed on every pulse at P = 16 from a cleared prescaler, one segment a trial period.

    From code 32 each pulse borrows or carries through the prescaler and all code bits,
    which is the longest path from dir to the latches.
    """
    schedule = Schedule()
    for segment, period_ns in enumerate(TRIAL_PERIODS_NS):
        schedule.load(32, 16, segment)
        for k in range(4):
            schedule.pulses(k % 2 == 1, 1, period_ns * 1e-9, segment)
    return schedule


def deck(ctx, schedule, step):
    vdd = ctx.vdd
    source = schedule.sources(vdd)
    inputs = "\n".join(f"V{name} {name}_source 0 PWL({points})\n"
                       f"xbuffer_{name} {name} {name}_source VDD 0 sg13g2_buf_1"
                       for name, points in source.items())
    loads = "\n".join(f"xdac{k}_{j} nc_dac{k}_{j} code{k} VDD 0 sg13g2_inv_1"
                      for k in range(6) for j in range(2))
    probes = " ".join(f"v({p})" for p in PROBES)
    return f"""* counter bench
{ctx.includes("counter")}
Vsupply VDD 0 {vdd}

* inputs through kit buffers
{inputs}

xcounter modify dir psel1 psel0 preset5 preset4 preset3 preset2 preset1 preset0 load
+ code5 code4 code3 code2 code1 code0 sat_hi sat_lo VDD 0 counter

* DAC switch gates on each code bit
{loads}
* controller bridge buffers on the flags
xflag_hi nc_flag_hi sat_hi VDD 0 sg13g2_buf_1
xflag_lo nc_flag_lo sat_lo VDD 0 sg13g2_buf_1

.options method=trap
.control
tran {step:.3e} {schedule.stop():.6e}
wrdata waves.txt {probes}
.endc
.end
"""


def simulate(ctx, name, schedule, step):
    ctx.run(name, deck(ctx, schedule, step))
    time, columns = read_wrdata(ctx.dir / "waves.txt", len(PROBES))
    if time[-1] < schedule.stop() * 0.999:
        raise SimulationError(f"{name}: transient ended at {time[-1]:.3e}")
    return time, dict(zip(PROBES, columns))


def level(time, signal, t, vdd):
    """Logic level at t, or None between 20 % and 80 % of the supply."""
    value = float(np.interp(t, time, signal))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def check(time, wave, vdd, schedule, report):
    """Checks and failed checks of code and flags for each segment of the schedule."""
    checks, failures = {}, {}
    for t, code, segment, name in schedule.samples():
        bits = [level(time, wave[f"code{k}"], t, vdd) for k in range(6)]
        flags = (level(time, wave["sat_hi"], t, vdd), level(time, wave["sat_lo"], t, vdd))
        read = None if None in bits else sum(bit << k for k, bit in enumerate(bits))
        good = read == code and flags == (int(code == 63), int(code == 0))
        checks[segment] = checks.get(segment, 0) + 1
        failures[segment] = failures.get(segment, 0) + (0 if good else 1)
        if report and not good:
            print(f"* failed {name}: read {read}, flags {flags}, expected {code}")
    return checks, failures


def settle_delays(time, wave, vdd):
    """Time from each MODIFY fall to the last code bit crossing half the supply."""
    half = vdd / 2
    modify = wave["modify"]
    falls = np.nonzero((modify[:-1] >= half) & (modify[1:] < half))[0]
    edges = [time[k] for k in falls]
    delays = []
    for edge in edges:
        # loads come later in the low time and are left out
        end = edge + 0.8 * (PERIOD / 2)
        last = None
        for bit in range(6):
            signal = wave[f"code{bit}"]
            cross = np.nonzero(((signal[:-1] < half) != (signal[1:] < half))
                               & (time[1:] > edge) & (time[1:] < end))[0]
            if len(cross):
                last = max(last or 0.0, time[cross[-1] + 1])
        if last is not None:
            delays.append(last - edge)
    return delays


def main():
    ctx = Context("counter", cells=CELLS)
    vdd = ctx.vdd

    schedule = functional_schedule()
    time, wave = simulate(ctx, "functional", schedule, MAX_STEP)
    checks, failures = check(time, wave, vdd, schedule, report=True)
    delays = settle_delays(time, wave, vdd)
    if not delays:
        raise SimulationError("no code change after any MODIFY fall")

    # shortest period that passes, with every longer trial period passing too
    schedule = speed_schedule()
    time, wave = simulate(ctx, "period", schedule, MAX_STEP / 10)
    trial_checks, trial_failures = check(time, wave, vdd, schedule, report=False)
    shortest = None
    for segment, period_ns in enumerate(TRIAL_PERIODS_NS):
        if trial_failures[segment]:
            print(f"* period {period_ns:g} ns: {trial_failures[segment]} of "
                  f"{trial_checks[segment]} checks failed")
            break
        shortest = period_ns
    if shortest is None:
        raise SimulationError("counter fails at every trial period")

    emit("failures", failures[0])
    emit("checks", checks[0])
    emit("modify_to_code_ns", max(delays) * 1e9)
    emit("min_modify_period_ns", shortest)
    emit("cpu_s", ctx.cpu_s)
    return 0


if __name__ == "__main__":
    bench_main(main, "counter")
