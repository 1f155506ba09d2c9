"""Plots for the datasheet, from the run folders of signoff's benches.

Usage: python3 doc/plots/make_plots.py SPEC_FOLDER
where SPEC_FOLDER is build/signoff/rakkel/spec of a whole signoff run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import loop  # noqa: E402
from rakkel import meas  # noqa: E402

STYLES = {"typ": "-", "slow": "--", "fast": ":"}


def tuning(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, style in STYLES.items():
        path = spec / "ringdac" / corner / "tuning.csv"
        if not path.exists():
            raise FileNotFoundError(path)
        table = np.genfromtxt(path, delimiter=",", names=True)
        for band in range(8):
            rows = table[table["band"] == band]
            axis.plot(rows["code"], rows["f_mhz"], style, color=f"C{band}",
                      label=f"band {band}" if corner == "typ" else None)
    for limit in (400, 800):
        axis.axhline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("fine code")
    axis.set_ylabel("ck frequency (MHz)")
    axis.set_title("Ring on its DAC, schematic: typ solid, slow dashed, fast dotted", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def lock(spec, out, vdd=1.2):
    folder = spec / "loop" / "typ"
    settle = loop.read_table(folder / "settle.dat", loop.settle_columns())
    transistor = loop.read_table(folder / "transistor.dat", loop.transistor_columns())
    half = vdd / 2

    figure, (phase_axis, period_axis) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    t = settle["time"]
    ref_edges = meas.crossings(t, settle["ref"], half, "rise")
    fb_edges = meas.crossings(t, settle["fb"], half, "rise")
    kept, errors = meas.match_edges(ref_edges, fb_edges, (t[0], t[-1]))
    settle["_vdd"] = vdd
    code = loop.code_of(settle, loop.CODE_BITS)
    # while the divider is held the nearest FB edge is far away; show closed-loop errors only
    near = np.abs(errors) < 5e-9
    phase_axis.plot(kept[near] * 1e6, errors[near] * 1e9, ".", markersize=3, color="C0")
    phase_axis.set_ylabel("FB - REF (ns)", color="C0")
    phase_axis.set_xlabel("time (us)")
    code_axis = phase_axis.twinx()
    code_axis.plot(t * 1e6, code, color="C1", linewidth=0.8)
    code_axis.set_ylabel("code", color="C1")
    phase_axis.set_title("Settling run, typ: transistor detector, counter, DAC and bias, "
                         f"fitted ring and divider, to {t[-1] * 1e6:.2f} us", fontsize=8)

    t = transistor["time"]
    edges = meas.crossings(t, transistor["ck"], half, "rise")
    period_axis.plot(edges[1:] * 1e9, np.diff(edges) * 1e12, ".", markersize=2, color="C2")
    period_axis.set_xlabel("time (ns)")
    period_axis.set_ylabel("ck period (ps)")
    period_axis.set_title("Transistor run, typ: whole PLL on transistors, from a ring snapshot on the upper code", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    spec = Path(sys.argv[1])
    tuning(spec, HERE / "tuning_curves.png")
    lock(spec, HERE / "lock_transient.png")


if __name__ == "__main__":
    main()
