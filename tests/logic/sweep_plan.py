"""Target and FB plans of the logic bench's sweeps, with no simulator in them."""

import bisect
import math
from dataclasses import dataclass

FB_COUNT_BITS = 8


@dataclass(frozen=True)
class Target:
    table_frequency: float
    n: int
    ring_scale: float

    def frequency(self, f_ref):
        return self.n * f_ref


def sweep_targets(f_ref, operating_n, count, scale_low, scale_high):
    """Log-spaced band-table frequencies between the lowest target on the fastest ring and the
    highest on the slowest, each run at an N whose ring scale lies within the spread."""
    if count < 2 or not 0 < scale_low < scale_high or not f_ref > 0 or not operating_n:
        raise ValueError(f"no sweep of {count} targets over ring scales {scale_low} to {scale_high}")
    low = min(operating_n) * f_ref / scale_high
    high = max(operating_n) * f_ref / scale_low
    targets = []
    for index in range(count):
        table_frequency = low * (high / low) ** (index / (count - 1))

        # the N in turn among those that fit, so the ring scale spreads over the sweep
        fitting = [n for n in sorted(operating_n)
                   if scale_low * (1 - 1e-9) <= n * f_ref / table_frequency <= scale_high * (1 + 1e-9)]
        if not fitting:
            raise ValueError(f"no N reaches {table_frequency / 1e6:.1f} MHz within the ring spread")
        n = fitting[index % len(fitting)]
        targets.append(Target(table_frequency, n, n * f_ref / table_frequency))
    return targets


# Gray count

def gray(value, bits=FB_COUNT_BITS):
    value &= (1 << bits) - 1
    return value ^ (value >> 1)


def binary(code, bits=FB_COUNT_BITS):
    value = 0
    for bit in reversed(range(bits)):
        value |= (((value >> (bit + 1)) ^ (code >> bit)) & 1) << bit
    return value


def resolve(old, new, rng, bits=FB_COUNT_BITS):
    """A flop word sampled as its input changes: each changing bit settles to its old or new value."""
    changing = (old ^ new) & ((1 << bits) - 1)
    return old ^ (changing & rng.getrandbits(bits))


# FB source

class FbSource:
    """Rising FB edges in whole ps at a fixed frequency, retuned or re-anchored on the fly."""

    def __init__(self):
        self.period_ps = None
        self.anchor_ps = 0
        self.index = 0
        self.emitted_until = None
        self.last_rise = None
        self.rises = []

    def tune(self, frequency, anchor_ps):
        if not (frequency > 0 and math.isfinite(frequency)):
            raise ValueError(f"FB frequency {frequency} must be positive")
        self.period_ps = 1e12 / frequency
        self.anchor(anchor_ps)

    def anchor(self, anchor_ps):
        """Later rises fall on anchor_ps + i/f, the first at least half a period after the last."""
        if self.period_ps is None:
            raise ValueError("the FB source has no frequency")
        earliest = anchor_ps if self.emitted_until is None else self.emitted_until
        if self.last_rise is not None:
            earliest = max(earliest, self.last_rise + self.period_ps / 2)
        self.anchor_ps = anchor_ps
        self.index = math.ceil((earliest - anchor_ps) / self.period_ps) - 1
        while self._rise(self.index) < earliest:
            self.index += 1

    def _rise(self, index):
        return self.anchor_ps + round(index * self.period_ps)

    def emit(self, end_ps):
        """Rises before end_ps that were not emitted yet, in order."""
        found = []
        if self.period_ps is not None:
            while self._rise(self.index) < end_ps:
                found.append(self._rise(self.index))
                self.index += 1
        if found:
            self.last_rise = found[-1]
            self.rises.extend(found)
        self.emitted_until = end_ps if self.emitted_until is None else max(self.emitted_until, end_ps)
        return found


def count_between(rises, start_ps, end_ps):
    """Rises at or after start_ps and before end_ps, from a sorted list."""
    return bisect.bisect_left(rises, end_ps) - bisect.bisect_left(rises, start_ps)


def nearest_rise(rises, when_ps):
    """The rise nearest a time from a sorted list, or None."""
    at = bisect.bisect_left(rises, when_ps)
    near = [rises[k] for k in (at - 1, at) if 0 <= k < len(rises)]
    return min(near, key=lambda rise: abs(rise - when_ps)) if near else None


def count_frequencies(low, high, t_ref, window):
    """FB frequencies at which the window holds a whole number of FB periods."""
    per_window = 1 / (window * t_ref)
    return [m * per_window for m in range(math.ceil(low / per_window - 1e-9),
                                          math.floor(high / per_window + 1e-9) + 1)]
