#!/usr/bin/env python3
"""Drawn ring: highest frequency of the extracted ring on the dac and bias schematics."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringdac  # noqa: E402
from rakkel.spice import NETLISTS, ROOT, Context, SimulationError, bench_main, emit  # noqa: E402

DAC_CELLS = ["bias_core", "dac_band", "dac_fine", "dac_tail"]
EXTRACTED = ROOT / "build/extracted/ring.spice"
TOP = (7, 63)
# The first cut's tails are 5u units, a quarter of the present master unit's width, so it runs
# far below the schematic ring; the window spans 200 to 800 MHz.
GUESS_MHZ = 500
SPREAD = 0.6


def circuit(ctx):
    """The ringdac deck, with the ring from the cell netlist and the dac and bias from their schematics."""
    deck = ringdac.circuit(ctx)
    ring = f'.include "{ROOT / "spice" / "ring.spice"}"'
    if ring not in deck:
        raise SimulationError("the ringdac deck does not include spice/ring.spice")
    cells = []
    for cell in DAC_CELLS:
        path = NETLISTS / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"no netlist for cell {cell}: run make netlists")
        cells.append(f'.include "{path}"')
    # the first cut has the same ports as the ring block
    if "xring vtail iref_sw ring_rst ck vdd 0 ring" not in deck:
        raise SimulationError("the ringdac deck has no ring instance")
    return deck.replace(ring, "\n".join(cells))


def main():
    ctx = Context("ring", [])
    if not os.environ.get("SIGNOFF_HEADER"):
        # own runs take the netlist that signoff extract writes
        if not EXTRACTED.exists():
            raise SimulationError(f"no {EXTRACTED}: run signoff extract signoff/ring.toml ring")
        ctx.netlist.write_text(f'.include "{EXTRACTED}"\n')
    band, code = TOP
    steps = ringdac.set_code(ctx.vdd, band, code)
    steps += ringdac.measure("f_high", ctx.vdd, GUESS_MHZ, ringdac.FIRST_EDGE, 8, SPREAD)
    results = ctx.run("ring_top", circuit(ctx) + ringdac.control(steps))
    emit("f_high_mhz", ringdac.need(results, "f_high") / 1e6)
    emit("cpu_s", ctx.cpu_s)


if __name__ == "__main__":
    bench_main(main, "ring")
