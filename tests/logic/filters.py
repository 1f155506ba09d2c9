"""The plant with the ring's filtered reference nodes and the controller's bypasses."""

import math
from dataclasses import dataclass

from rakkel.model import Plant

LEVEL_CODE = 32


@dataclass(frozen=True)
class Filters:
    # the band DAC's reference low-pass, about 3.4 kHz, and the fine DAC's band low-pass
    static_tau: float = 47e-6
    band_tau: float = 10e-6
    # the bias within 0.1 % after 1.4 us, about the 64 cycles that the settle count doubles
    bias_tau: float = 200e-9
    # each release steps the ring by 0.05 %, about 0.17 LSB at code 32
    release_step: float = -5e-4
    # The mirrors' gate current through the band filter's resistor leaves the released node
    # off its source, so the ring settles 0.23 to 0.80 % slower than with the bypass on (ringdac
    # at band 7 code 32 over the corners and crossings); the plant takes the largest.
    band_offset: float = -8e-3


class FilteredPlant(Plant):
    """The plant whose ring frequency goes through a static node and a band node.

    The static node carries the bias reference, which rises from power-up, and scales the
    frequency. The band node carries the log of the band's own frequency, and the ring runs off
    by the node's distance from the band in use. A bypassed node follows at once, a released one
    with its time constant, and a release steps the node by release_step of the frequency. The
    fitted tables are those of the settled filter, so a bypassed band node sits band_offset of
    the frequency above its band's level, and a released one settles at the level.
    Each node is held for a whole REF period, which is 2500 times shorter than its filter.
    """

    def __init__(self, params, filters=Filters(), seed=1):
        super().__init__(params, seed=seed)
        self.filters = filters
        self.bypass = (1, 1)
        self._bypass_before = (1, 1)
        self.bias = 0.0
        self.static_node = 0.0
        self.band_node = self.band_level(self.controls.band)
        self.factor = 0.0

    def band_level(self, band):
        """The band node's settled value; the ring scale is left out, since no node carries it."""
        return math.log(self.params.table_frequency(band, LEVEL_CODE) / self.params.ring_scale)

    def _drive(self):
        drive, tau, tau_r, inputs, base = super()._drive()
        factor = self.factor
        return drive * factor, tau, tau_r, [(amp * factor, k) for amp, k in inputs], base * factor

    def advance(self, controls):
        """One REF period with the bypasses in `bypass`, which change on the same edge as controls."""
        filters = self.filters
        period = self.params.period
        static, band = self.bypass
        static_before, band_before = self._bypass_before
        level = self.band_level(controls.band)
        shorted = level - math.log1p(filters.band_offset)

        # nodes for this period
        if static:
            self.static_node = self.bias
        elif static_before:
            self.static_node *= 1 + filters.release_step
        if band:
            self.band_node = shorted
        elif band_before:
            self.band_node += math.log1p(filters.release_step)
        self.factor = self.static_node * math.exp(self.band_node - level)

        cycle = super().advance(controls)

        # released nodes follow their targets through the filters
        self.bias = 1 - (1 - self.bias) * math.exp(-period / filters.bias_tau)
        if not static:
            self.static_node = self.bias + (self.static_node - self.bias) * math.exp(-period / filters.static_tau)
        if not band:
            self.band_node = level + (self.band_node - level) * math.exp(-period / filters.band_tau)
        self._bypass_before = (static, band)
        return cycle
