"""Controller start-up and lock in ngspice through d_cosim."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rakkel.spice import Context, ROOT, SimulationError, bench_main, emit  # noqa: E402

DECK = ROOT / "cosim/smoke.sp"
LIBRARY = ROOT / "build/cosim/rakkel_ctrl_cosim.so"

REF_PERIOD = 20e-9
SETTLE_EDGE = 256
# load, div_rst and hold fall together
RELEASE_EDGE = SETTLE_EDGE + 4
LOCK_EDGE = RELEASE_EDGE + 32
# d_cosim delay, bridge edge and one output buffer
EDGE_DELAY_MAX = 1e-9

# smoke deck inputs
FB_START = 2.008e-6
CODE = 40
OP_N = 3
OP_BAND = 5
OP_PRESET = 38


class Checks:
    def __init__(self):
        self.count = 0
        self.failures = 0

    def check(self, name, passed, detail):
        self.count += 1
        if not passed:
            self.failures += 1
        print(f"{'pass' if passed else 'FAIL'} {name}: {detail}")


def edge_after(ref_first, rst_rise, number):
    """Time of the given REF rising edge after the reset release, counted from 1."""
    first = math.ceil((rst_rise - ref_first) / REF_PERIOD)
    return ref_first + (first + number - 1) * REF_PERIOD


def edge_delay(results, measured, number):
    """Time from the given REF edge to a measured output edge."""
    return results[measured] - edge_after(results["ref_first"], results["rst_rise"], number)


def follows_edge(delay):
    return 0 < delay < EDGE_DELAY_MAX


def word(results, prefix, bits, half):
    return sum(1 << k for k in range(bits) if results[f"{prefix}{k}"] > half)


def main():
    if not LIBRARY.exists():
        raise SimulationError(f"no controller library {LIBRARY}: run make cosim")
    ctx = Context("ctrl_smoke", cells=[])
    deck = DECK.read_text()
    deck = deck.replace("@INCLUDES@", ctx.includes()).replace("@LIBRARY@", str(LIBRARY))
    results = ctx.run("smoke", deck, timeout_s=1800)
    if results.get("smoke_done") != 1:
        raise SimulationError("smoke deck did not finish its measures")

    half = results["supply"] / 2
    checks = Checks()

    # REF period at the controller
    period = (results["ref_last"] - results["ref_first"]) / 169
    checks.check("ref_period", abs(period - REF_PERIOD) < 1e-12, f"{period * 1e9:.4f} ns")

    # Levels in reset
    for name in ("ring_rst", "div_rst", "load", "hold"):
        value = results[f"reset_{name}"]
        checks.check(f"reset_{name}", value > half, f"{value:.3f} V")
    checks.check("reset_locked", results["reset_locked"] < half, f"{results['reset_locked']:.3f} V")

    # Sequence edges against their REF edges
    def edge_check(name, measured, number):
        delay = edge_delay(results, measured, number)
        checks.check(name, follows_edge(delay), f"{delay * 1e12:.0f} ps after REF edge {number}")

    edge_check("ring_rst_fall", "ring_rst_fall", SETTLE_EDGE)
    edge_check("load_fall", "load_fall", RELEASE_EDGE)
    edge_check("div_rst_fall", "div_rst_fall", RELEASE_EDGE)
    edge_check("hold_fall", "hold_fall", RELEASE_EDGE)
    edge_check("locked_rise", "locked_rise", LOCK_EDGE)
    edge_check("psel1_rise", "psel1_rise", LOCK_EDGE)
    edge_check("psel0_fall", "psel0_fall", LOCK_EDGE)
    edge_check("load_lock_rise", "load_lock_rise", LOCK_EDGE)
    edge_check("load_lock_fall", "load_lock_fall", LOCK_EDGE + 1)

    # psel while acquiring and in lock
    acquire_psel = 2 * (results["acquire_psel1"] > half) + (results["acquire_psel0"] > half)
    checks.check("psel_acquire", acquire_psel == 0b01, f"{acquire_psel:02b}")
    acquire_preset = word(results, "acquire_preset", 6, half)
    checks.check("preset_acquire", acquire_preset == OP_PRESET, f"{acquire_preset} against {OP_PRESET}")
    end_psel = 2 * (results["end_psel1"] > half) + (results["end_psel0"] > half)
    checks.check("psel_lock", end_psel == 0b10, f"{end_psel:02b}")

    # Levels at the end
    for name, expected in (("ring_rst", 0), ("div_rst", 0), ("load", 0), ("hold", 0), ("locked", 1)):
        value = results[f"end_{name}"]
        checks.check(f"end_{name}", (value > half) == bool(expected), f"{value:.3f} V")

    # Operating point and code; lock loads the held code, since no step came before it
    for prefix, bits, expected in (("end_msel", 3, OP_N), ("end_band", 3, OP_BAND),
                                   ("end_preset", 6, CODE), ("end_code_seen", 6, CODE)):
        value = word(results, prefix, bits, half)
        checks.check(prefix[4:], value == expected, f"{value} against {expected}")

    # FB activity
    checks.check("fb_idle_before_fb", results["before_fb_active"] < half,
                 f"{results['before_fb_active']:.3f} V")
    checks.check("fb_active_after_fb", results["end_fb_active"] > half,
                 f"{results['end_fb_active']:.3f} V")
    # two synchroniser flops and the compare
    delay = results["fb_active_rise"] - FB_START
    checks.check("fb_active_rise", 0 < delay < 4 * REF_PERIOD, f"{delay * 1e9:.1f} ns after FB starts")

    emit("failures", checks.failures)
    emit("checks", checks.count)
    emit("cpu_s", ctx.cpu_s, 4)
    return 1 if checks.failures else 0


if __name__ == "__main__":
    bench_main(main, "ctrl_smoke")
