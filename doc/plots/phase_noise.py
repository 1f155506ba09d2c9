"""Phase noise by source at the 800 MHz point, from the phase_noise.csv that rakkel/noise.py writes.

Usage: python3 doc/plots/phase_noise.py [PHASE_NOISE_CSV]
"""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent

# the model bench's table at typ in a whole signoff run
DEFAULT = HERE.parent.parent / "build/signoff/rakkel/spec/model/typ/phase_noise.csv"
COLUMNS = ("frequency_hz", "ring_free_dbc", "dac_free_dbc", "vtail_free_dbc", "replica_free_dbc",
           "ring_loop_dbc", "dac_loop_dbc", "vtail_loop_dbc", "replica_loop_dbc", "total_loop_dbc")
SOURCES = (("ring", "ring", "C0"), ("vtail", "vtail path", "C1"), ("replica", "replica and vbp", "C2"))


def read(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    with open(path) as table:
        table.readline()
        title = table.readline().lstrip("# ").strip()
    data = np.genfromtxt(path, delimiter=",", names=True, comments="#")
    if data.dtype.names is None or tuple(data.dtype.names) != COLUMNS or data.size < 2:
        raise ValueError(f"{path} is not a phase noise table")
    return title, data


def plot(path, out):
    title, data = read(path)
    f = data["frequency_hz"]
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for name, label, color in SOURCES:
        axis.semilogx(f, data[f"{name}_free_dbc"], "--", color=color, linewidth=0.9, label=f"{label}, free-running")
    axis.semilogx(f, data["total_loop_dbc"], color="k", linewidth=2.4, alpha=0.35, label="sum in the loop")
    for name, label, color in SOURCES:
        axis.semilogx(f, data[f"{name}_loop_dbc"], color=color, label=f"{label} in the loop")
    axis.axvspan(10e3, 25e6, color="grey", alpha=0.08)
    axis.set_xlabel("offset frequency (Hz), jitter band shaded")
    axis.set_ylabel("L(f) (dBc/Hz)")
    # far below the offset where L reaches about -30 dBc/Hz the small-angle form no longer holds
    axis.set_ylim(-150, -30)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(textwrap.fill(f"Estimate from .noise and the ISF: {title.split(';')[0]}", 90), fontsize=8)
    axis.legend(fontsize=6, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    if len(sys.argv) > 2:
        raise SystemExit(__doc__)
    plot(sys.argv[1] if len(sys.argv) == 2 else DEFAULT, HERE / "phase_noise.png")


if __name__ == "__main__":
    main()
