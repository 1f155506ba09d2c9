"""Random jitter by source at the 800 MHz point, an estimate from .noise and the impulse sensitivity function."""

import argparse
import csv
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from rakkel import meas
from rakkel.spice import NETLISTS, ROOT, Context, SimulationError, emit, parallel_runs, read_wrdata
from rakkel.supply import SupplyTransfer, jitter_per_mv

BENCHES = ROOT / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
import ringdac  # noqa: E402

CELLS = ringdac.CELLS
TARGET_HZ = 800e6
FIRST_EDGE = ringdac.FIRST_EDGE
RELEASE = ringdac.RELEASE

# charge kicks on stage 2, whose outn is its outp half a cycle later
KINDS = ("out", "tail", "ctail")
KICK_NODES = {"out": "xring.stage2_p", "tail": "xring.xstage2.tail", "ctail": "xring.xstage2.ctail"}
PHASES = 12
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12

# The ring still drifts a little after edge FIRST_EDGE, so the phases step by the golden section rather than
# by 1/PHASES, which keeps them spread whatever the drift. The first kick and its doubled repeat sit
# where the output's ISF is flat at typ, so that the drift between them does not look like nonlinearity.
PHASE_STEP = (3 - math.sqrt(5)) / 2
FIRST_PHASE = 0.45

# A tail kick moves the stage's common mode, which takes about five cycles to settle.
KICK_SPACING = 9
KICK_SETTLE = 5

# A step commensurate with the period locks the ring to the time grid, so it is kept off by a fraction.
STEPS_PER_CYCLE = 100.37

# bias points of the cycle
INSTANTS = 16
INSTANT_EDGE = FIRST_EDGE + 8
NOISE_POINTS_PER_DECADE = 5
NOISE_START, NOISE_STOP = 1e3, 1e9
CAP_FREQUENCY = 100e6

# gains at the operating point
BIAS_CURRENT = 0.5e-6
BIAS_SOURCES = "\n".join(["* extra currents into vtail and vbp for the gains", "ivtail 0 vtail dc 0",
                          "ivbp 0 xring.vbp dc 0", ".save v(vtail) v(xring.vbp)", ""])
SUPPLY_STEP = 0.02
GAIN_CYCLES = 16
GAIN_SPREAD = 0.15

# .noise wants an input with an AC value; this one is tied to nothing else
NOISE_INPUT = "vnoise_input noise_input 0 dc 0 ac 1\nrnoise_input noise_input 0 1k"

# DAC and bias noise by source, from each device's part of the frequency sum: (path prefix, source, part)
SOURCES = (
    ("xring.xreplica.", "replica", "replica"),
    ("xdac.xtail.", "vtail", "tail"),
    ("xdac.xband.", "vtail", "band"),
    ("xdac.xfine.", "vtail", "fine"),
    ("xbias.", "vtail", "bias"),
    ("xring.xstage1.", "other", "ring"),
    ("xring.xstage2.", "other", "ring"),
    ("xring.xstage3.", "other", "ring"),
    ("xring.xbuffer.", "other", "ring"),
    ("xbuf_", "other", "bench"),
    ("xread.", "other", "bench"),
    ("xload_mod.", "other", "bench"),
    ("xtile_buffer.", "other", "bench"),
    ("xdivider_in.", "other", "bench"),
    ("rnoise_input", "other", "bench"),
)
PART_NAMES = {"replica": "vbp diode, its master copies and the cascode bias", "tail": "DAC tail (master, its mirrors and cap)",
              "band": "band mirrors", "fine": "fine DAC", "bias": "bias core", "ring": "ring stages held in reset",
              "bench": "bench sources and loads"}
SOURCE_NAMES = {"vtail": "vtail path", "replica": "replica and vbp", "other": "ring in reset and bench"}
PART_SOURCE = {part: source for _, source, part in SOURCES}
# the devices' variances must add to the total within this, relative
SPLIT_TOLERANCE = 0.03

F_LOW, F_HIGH = 10e3, 25e6
STAGES = 3
REFERENCE_NOTE = "reference taken as ideal; estimate from .noise and the ISF, not a periodic noise analysis"


@dataclass
class NoiseInputs:
    corner: str
    band: int
    code: int
    frequency: float
    # ISF per node kind: phases (rad, from a ck rising edge) and Gamma, normalised by q_max
    isf_phase: dict
    isf_gamma: dict
    q_max: dict
    gamma_rms: dict
    gamma_dc: dict
    linearity: float
    # ring: L(f) = white / (8 pi^2 f^2) + flicker / (8 pi^2 f^3)
    ring_white: float
    ring_flicker: float
    device_white: dict
    device_flicker: dict
    # DAC and bias: .noise of vtail and vbp (V^2/Hz) and of the ring frequency they set together (Hz^2/Hz)
    bias_frequency: np.ndarray
    vtail_psd: np.ndarray
    vbp_psd: np.ndarray
    frequency_psd: np.ndarray
    vtail: float
    vbp: float
    gain_vtail: float
    gain_vbp: float
    replica: float
    gain_supply: float
    symmetry: float = 0.0
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)
    # each device's part of frequency_psd (Hz^2/Hz) by instance path
    device_psd: dict = field(default_factory=dict)

    def save(self, path):
        data = {name: _plain(value) for name, value in vars(self).items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise SimulationError(f"no noise inputs {path}")
        try:
            data = json.loads(path.read_text())
            for name in ("bias_frequency", "vtail_psd", "vbp_psd", "frequency_psd"):
                data[name] = np.asarray(data[name], dtype=float)
            for name in ("isf_phase", "isf_gamma"):
                data[name] = {kind: np.asarray(values, dtype=float) for kind, values in data[name].items()}
            data["device_psd"] = {path: np.asarray(values, dtype=float)
                                  for path, values in data.get("device_psd", {}).items()}
            return cls(**data)
        except (ValueError, TypeError, KeyError) as err:
            raise SimulationError(f"{path}: not a noise inputs file ({err})") from err

    def ring_phase_noise(self, f):
        """Single-sideband L(f) of the free-running ring, linear (1/Hz)."""
        f = _frequencies(f)
        return self.ring_white / (8 * np.pi ** 2 * f ** 2) + self.ring_flicker / (8 * np.pi ** 2 * f ** 3)

    def spectrum(self, psd, f):
        """A .noise PSD at f, log-log interpolated."""
        f = _frequencies(f)
        grid = self.bias_frequency
        if f.min() < grid[0] or f.max() > grid[-1]:
            raise ValueError(f"bias noise is known from {grid[0]:g} to {grid[-1]:g} Hz only")
        if np.all(psd > 0):
            return np.exp(np.interp(np.log(f), np.log(grid), np.log(psd)))
        return np.interp(np.log(f), np.log(grid), psd)

    def fractional_frequency_noise(self, f):
        """PSD of y = df/f0 from the DAC and bias through vtail and vbp together, 1/Hz."""
        return self.spectrum(self.frequency_psd, f) / self.frequency ** 2

    def vtail_fractional_noise(self, f):
        """PSD of y from vtail alone, 1/Hz."""
        return (self.gain_vtail / self.frequency) ** 2 * self.spectrum(self.vtail_psd, f)

    def dac_phase_noise(self, f):
        """Single-sideband L(f) of the free-running ring driven by the DAC's noise, linear."""
        f = _frequencies(f)
        return self.frequency ** 2 * self.fractional_frequency_noise(f) / (2 * f ** 2)

    def source_psd(self):
        """Frequency PSD (Hz^2/Hz) of each DAC and bias source on the bias grid, summed over its devices."""
        if not self.device_psd:
            raise SimulationError("no per-device noise of the DAC and bias in these inputs")
        sums = {}
        for path, psd in self.device_psd.items():
            source, _ = device_source(path)
            sums[source] = sums.get(source, 0.0) + np.asarray(psd, dtype=float)
        return sums


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


# conversions

def dbc(value):
    value = np.asarray(value, dtype=float)
    if np.any(~np.isfinite(value)) or np.any(value <= 0):
        raise ValueError("phase noise must be positive and finite for dBc/Hz")
    return 10 * np.log10(value)


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be positive and finite")
    return f


def _transfer(function, f, name):
    if not callable(function):
        raise ValueError(f"{name} is not callable")
    value = np.asarray(function(f), dtype=complex)
    if value.shape != f.shape:
        value = np.array([complex(function(x)) for x in f])
    if np.any(~np.isfinite(value)):
        raise ValueError(f"{name} is not finite over the band")
    return value


def integrate(f, psd):
    """Integral of a PSD over a log-spaced grid, trapezoidal in log f."""
    f = _frequencies(f)
    psd = np.asarray(psd, dtype=float)
    if psd.shape != f.shape or np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("PSD must be finite, non-negative and match its frequencies")
    return float(trapezoid(psd * f, np.log(f)))


def band_grid(f_low, f_high, points=600):
    if not 0 < f_low < f_high:
        raise ValueError(f"integration band {f_low} to {f_high} Hz is empty")
    return np.logspace(np.log10(f_low), np.log10(f_high), points)


# ISF

def cycle_stats(phase, gamma):
    """rms and dc of a periodic function from samples at any phases of its cycle (periodic trapezoid)."""
    phase = np.mod(np.asarray(phase, dtype=float), 2 * np.pi)
    gamma = np.asarray(gamma, dtype=float)
    if phase.shape != gamma.shape or phase.size < 4:
        raise ValueError("need at least four ISF samples with one phase each")
    if np.any(~np.isfinite(gamma)) or np.any(~np.isfinite(phase)):
        raise ValueError("ISF samples are not finite")
    order = np.argsort(phase)
    x = np.concatenate([phase[order], [phase[order][0] + 2 * np.pi]])
    g = np.concatenate([gamma[order], [gamma[order][0]]])
    dc = trapezoid(g, x) / (2 * np.pi)
    rms = math.sqrt(trapezoid(g ** 2, x) / (2 * np.pi))
    return rms, float(dc)


def periodic_interp(phase, values, at):
    phase = np.mod(np.asarray(phase, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phase)
    x, y = phase[order], values[order]
    x = np.concatenate([x[-1:] - 2 * np.pi, x, x[:1] + 2 * np.pi])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(np.asarray(at, dtype=float), 2 * np.pi), x, y)


def kick_schedule(period, edge):
    """(kind, phase index, charge, time) of every kick, kinds interleaved, from a ck rising edge on.

    The second kick repeats the first at twice the charge, for the linearity check, and comes
    next so that an error in the period cannot move it far in phase.
    """
    plan = [(KINDS[k % len(KINDS)], k // len(KINDS), KICK_CHARGE) for k in range(PHASES * len(KINDS))]
    plan.insert(1, (KINDS[0], 0, 2 * KICK_CHARGE))
    return [(kind, index, charge,
             edge + (k * KICK_SPACING + (FIRST_PHASE + index * PHASE_STEP) % 1) * period - KICK_WIDTH / 2)
            for k, (kind, index, charge) in enumerate(plan)]


def kick_shifts(reference, kicked, kick_times, period):
    """Lasting edge shift of each kick (s, positive late) from the ck edges of an unkicked and a kicked run."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if reference.size < FIRST_EDGE + 2 or kicked.size < FIRST_EDGE + 2:
        raise SimulationError(f"ck has {min(reference.size, kicked.size)} edges, "
                              f"fewer than the {FIRST_EDGE + 2} needed before the kicks")
    if reference[FIRST_EDGE] >= kick_times[0]:
        raise SimulationError(f"the first kick comes before ring edge {FIRST_EDGE}")
    count = min(reference.size, kicked.size)
    late = kicked[:count] - reference[:count]
    edges = reference[:count]
    ends = np.concatenate([kick_times[1:], [kick_times[-1] + KICK_SPACING * period]])
    if edges[-1] < ends[-1] - period:
        raise SimulationError("the runs end before the last kick has settled")

    def window(start, stop):
        chosen = (edges >= start) & (edges < stop)
        chosen[:FIRST_EDGE] = False
        if np.count_nonzero(chosen) < 2:
            raise SimulationError(f"fewer than two ck edges between {start:.4g} and {stop:.4g} s")
        return late[chosen].mean()

    before = window(edges[FIRST_EDGE], kick_times[0])
    shifts = []
    for kick, end in zip(kick_times, ends):
        after = window(kick + KICK_SETTLE * period, end)
        shifts.append(after - before)
        before = after
    return np.array(shifts)


def kick_linearity(reference, kicked, kick_times, period):
    """Shift of the doubled kick over twice the first's, minus one, both over the cycles just after each.

    Some kicks settle over about seven cycles, and the lasting shifts of two kicks in a row share that
    tail, so the check compares the early response, each from the last edge before its own kick.
    """
    reference = np.asarray(reference, dtype=float)
    count = min(reference.size, np.asarray(kicked).size)
    late = np.asarray(kicked, dtype=float)[:count] - reference[:count]
    edges = reference[:count]
    early = []
    for kick in kick_times[:2]:
        before = np.flatnonzero(edges < kick)
        after = (edges > kick) & (edges < kick + KICK_SETTLE * period)
        if before.size == 0 or np.count_nonzero(after) < 2:
            raise SimulationError("too few ck edges around the linearity kicks")
        early.append(late[after].mean() - late[before[-1]])
    if early[0] == 0:
        raise SimulationError("the first kick did not move the ring")
    return early[1] / (2 * early[0]) - 1


def kick_phases(reference, kick_times):
    """Phase of each kick (rad) after the ck rising edge before it."""
    reference = np.asarray(reference, dtype=float)
    after = np.searchsorted(reference, kick_times)
    if np.any(after < 1) or np.any(after >= reference.size):
        raise SimulationError("a kick lies outside the ck edges of the unkicked run")
    last, following = reference[after - 1], reference[after]
    return 2 * np.pi * (kick_times - last) / (following - last)


def cyclostationary(slope, white, flicker):
    """White and flicker coefficients of one noise current through its phase sensitivity.

    slope is dphi/dq (rad/C) and white, flicker the PSD parts (A^2/Hz, A^2) at instants spread
    evenly over the cycle. White noise folds from every harmonic, so it takes the mean of
    slope^2 S. Flicker is slow, so only the cycle's mean of slope sqrt(K) turns it into phase.
    """
    slope, white, flicker = (np.asarray(v, dtype=float) for v in (slope, white, flicker))
    if not slope.shape == white.shape == flicker.shape or slope.size == 0:
        raise ValueError("slope and noise must be given at the same instants")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise PSD parts must not be negative")
    return float(np.mean(slope ** 2 * white)), float(np.mean(slope * np.sqrt(flicker)) ** 2)


# noise fit

def fit_noise(f, psd):
    """White and flicker parts (S = white + flicker / f) of a current noise PSD, with relative weights."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 4:
        raise SimulationError("noise spectrum has too few points")
    if np.any(~np.isfinite(psd)) or np.any(psd <= 0) or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise SimulationError("noise spectrum is not positive and finite")
    design = np.column_stack([1 / psd, 1 / (f * psd)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white <= 0:
        raise SimulationError(f"noise spectrum has no white floor (fit {white:.3g})")
    return float(white), float(max(flicker, 0.0))


def read_spectrum(path):
    """Frequencies and PSD from an onoise_spectrum file, which holds the density (per root hertz)."""
    f, (density,) = read_wrdata(path, 1)
    expected = int(round(NOISE_POINTS_PER_DECADE * math.log10(NOISE_STOP / NOISE_START))) + 1
    if f.size != expected:
        raise SimulationError(f"{path}: {f.size} noise points, expected {expected}")
    if np.any(density <= 0) or np.any(np.diff(f) <= 0):
        raise SimulationError(f"{path}: noise density or frequencies out of order")
    return f, density ** 2


# DAC and bias by device

def read_raw(path):
    """Vector names and columns of an ngspice ascii raw file holding one real plot."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no raw file {path}")
    head, marker, body = path.read_text(errors="replace").partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    listing = head.partition("\nVariables:\n")[2]
    real = re.search(r"^Flags:\s*real\s*$", head, re.M)
    if not marker or not count or not points or not listing or not real:
        raise SimulationError(f"{path}: not an ascii raw file of real vectors")
    count, points = int(count.group(1)), int(points.group(1))
    names = []
    for line in listing.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise SimulationError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as err:
        raise SimulationError(f"{path}: unreadable values ({err})") from err
    if len(names) != count or count < 2 or points < 1 or values.size != points * (count + 1):
        raise SimulationError(f"{path}: {values.size} values for {points} points of {count} vectors")
    table = values.reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)) or np.any(~np.isfinite(table)):
        raise SimulationError(f"{path}: point numbers out of order or values not finite")
    return names, {name: table[:, 1 + k] for k, name in enumerate(names)}


def device_path(vector):
    """Instance path of the device behind a noise vector, without ngspice's type letter."""
    name = vector[len("onoise_"):]
    _, dot, path = name.partition(".")
    return path if dot else name


def device_source(path):
    """Source and part of the DAC and bias noise that a device belongs to."""
    for prefix, source, part in SOURCES:
        if path == prefix or (prefix[-1] in "._" and path.startswith(prefix)):
            return source, part
    raise SimulationError(f"noise from {path}, which belongs to no known source")


def device_noise(names, columns):
    """Frequencies, total output PSD and each device's PSD from a noise1 plot with per-device summaries.

    ngspice names a device's total onoise_<device> and each of its generators onoise_<device>_<kind>,
    so a vector is a generator when a shorter vector ends where one of its underscores stands.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise SimulationError(f"the noise plot has no {name}")
    vectors = set(names)
    devices = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name[:k] in vectors for k, char in enumerate(name) if char == "_" and k > len("onoise")):
            continue
        path = device_path(name)
        if path in devices:
            raise SimulationError(f"two noise vectors for {path}")
        devices[path] = columns[name] ** 2
    if not devices:
        raise SimulationError("the noise plot has no per-device contributions")
    return columns["frequency"], columns["onoise_spectrum"] ** 2, devices


def check_split(parts, total, what):
    """Fail unless independent parts add to the total within SPLIT_TOLERANCE, at every point."""
    total = np.asarray(total, dtype=float)
    if not parts:
        raise SimulationError(f"{what}: nothing to add")
    added = sum(np.asarray(part, dtype=float) for part in parts.values())
    if np.shape(added) != total.shape or np.any(~np.isfinite(added)) or np.any(~(total > 0)):
        raise SimulationError(f"{what}: parts or total missing, garbled or not positive")
    ratio = added / total
    worst = float(ratio.flat[np.argmax(np.abs(ratio - 1))])
    if abs(worst - 1) > SPLIT_TOLERANCE:
        raise SimulationError(f"{what}: the parts add to {worst:.4f} of the total")
    return worst


# decks

def stage_netlist(path=None):
    """Ports and device lines of the ring stage from its xschem netlist."""
    path = Path(path or NETLISTS / "ring_stage.spice")
    if not path.exists():
        raise SimulationError(f"no netlist {path}: run make netlists")
    ports, devices = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            break
        elif ports is not None:
            model = next(k for k, word in enumerate(words) if "=" in word) - 1
            devices.append((words[0], words[1:model], words[model], words[model + 1:]))
    if not ports or not devices:
        raise SimulationError(f"{path} holds no ring stage")
    return ports, devices


def ring_connections(name, path=None):
    """Ring-level nodes on the ports of one stage instance, from the ring block."""
    path = Path(path or ROOT / "spice" / "ring.spice")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return words[1:-1]
    raise SimulationError(f"no {name} in {path}")


def ring_names(ports, connections):
    if len(ports) != len(connections):
        raise SimulationError(f"stage has {len(ports)} ports but the ring connects {len(connections)}")
    supplies = {"VDD": "vdd", "VSS": "0"}
    return {port: supplies.get(node, node) for port, node in zip(ports, connections)}


def held_stage(ports, devices, connections, prefix, ammeters):
    """Device lines of one stage with its nodes renamed; ammeters in the drains if asked."""
    rename = ring_names(ports, connections)
    lines, sensed = [], []
    for name, nodes, model, params in devices:
        nodes = [rename.get(node, f"{prefix}_{node}") for node in nodes]
        label = f"{prefix}_{name[1:].lower()}"
        if ammeters and "mos" in model:
            drain = nodes[0]
            nodes[0] = f"drain_{label}"
            lines += [f"vam_{label} drain_{label} {drain} 0",
                      f"hsense_{label} sense_{label} 0 vam_{label} 1"]
            sensed.append((label, drain, nodes[2]))
        # a subcircuit instance keeps its x; a capacitor (the stage's wire estimates) keeps its c
        letter = name[0].lower()
        if letter not in "xc":
            raise SimulationError(f"{name}: the held stage takes subcircuit instances and capacitors only")
        lines.append(" ".join([f"{letter}{label}"] + nodes + [model] + params))
    return lines, sensed


def stage_nodes():
    """Nodes of stages 2 and 3 that the held deck ties to sources, in a fixed order."""
    ports, devices = stage_netlist()
    nodes = set()
    for name, prefix in (("xstage2", "s2"), ("xstage3", "s3")):
        rename = ring_names(ports, ring_connections(name))
        for _, pins, _, _ in devices:
            nodes.update(rename.get(pin, f"{prefix}_{pin}") for pin in pins)
    return sorted(nodes - {"0", "vdd"})


def transient_name(node):
    """Vector name in the ringdac transient of a node of the held deck."""
    if node == "vtail":
        return "vtail"
    for stage in ("s2", "s3"):
        if node.startswith(stage + "_"):
            return f"xring.xstage{stage[1]}.{node[3:]}"
    return f"xring.{node}"


def noise_deck(ctx, held, instants, first):
    """.noise of every stage-2 device and the node capacitances at the given bias points."""
    ports, devices = stage_netlist()
    stage2, sensed = held_stage(ports, devices, ring_connections("xstage2"), "s2", True)
    stage3, _ = held_stage(ports, devices, ring_connections("xstage3"), "s3", False)
    lines = ["* ring stage held at points of its cycle", ctx.includes(), ""] + stage2 + stage3 + [""]
    lines += [f"vh_{node} {node} 0 dc {held[node][0]:.6g} ac 0" for node in held]
    lines += [f"vh_vdd vdd 0 dc {ctx.vdd:g} ac 0", NOISE_INPUT, ""]
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    steps = [".control", "set noaskquit", "save all"]
    for j in instants:
        steps += [f"alter vh_{node} dc = {held[node][j]:.6g}" for node in held]
        for label, _, _ in sensed:
            steps += [f"noise v(sense_{label}) vnoise_input {sweep}",
                      f"wrdata noise_{first}_{j:02d}_{label}.txt noise1.onoise_spectrum",
                      "destroy all"]
        for kind, node in (("out", "stage2_p"), ("tail", "s2_tail"), ("ctail", "s2_ctail")):
            steps += [f"alter @vh_{node}[acmag] = 1",
                      f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let cap_{kind}_{j:02d} = abs(imag(i(vh_{node}))) / {2 * np.pi * CAP_FREQUENCY:.8g}",
                      f"print cap_{kind}_{j:02d}",
                      "destroy all",
                      f"alter @vh_{node}[acmag] = 0"]
    steps += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + steps), sensed


def kick_sources(kicks, scale):
    """PWL current kicks; the unkicked run keeps the same breakpoints at zero current."""
    points = {kind: ["0 0"] for kind in KINDS}
    for kind, _, charge, start in kicks:
        peak = scale * 2 * charge / KICK_WIDTH
        points[kind] += [f"{start:.9g} 0", f"{start + KICK_WIDTH / 2:.9g} {peak:.6g}",
                         f"{start + KICK_WIDTH:.9g} 0"]
    return [f"ikick_{kind} 0 {KICK_NODES[kind]} pwl({' '.join(points[kind])})" for kind in KINDS]


def control(lines):
    return ringdac.control(lines)


def gains_decks(ctx, base, band, code):
    """The ring's gains to vtail, vbp and the supply, from pairs of short transients in two decks."""
    vdd = ctx.vdd
    code_lines = ringdac.set_code(vdd, band, code)
    decks = []
    for node, source, supply_side, scale in (("vtail", "ivtail", "low", 1 - SUPPLY_STEP),
                                             ("xring.vbp", "ivbp", "high", 1 + SUPPLY_STEP)):
        steps = list(code_lines)
        for side, sign in (("low", -1), ("high", 1)):
            name = f"g{source[1:]}_{side}"
            steps += [f"alter {source} dc = {sign * BIAS_CURRENT:g}"]
            steps += ringdac.measure(name, vdd, TARGET_HZ / 1e6, FIRST_EDGE, GAIN_CYCLES, GAIN_SPREAD)[:-1]
            steps += [f"meas tran {name}_v avg v({node}) from=$&{name}_ta to=$&{name}_tb",
                      f"meas tran {name}_vbp avg v(xring.vbp) from=$&{name}_ta to=$&{name}_tb", "destroy all"]
        steps += [f"alter {source} dc = 0", f"alter vdd dc = {vdd * scale:g}"]
        steps += ringdac.measure(f"gsupply_{supply_side}", vdd * scale, TARGET_HZ / 1e6, FIRST_EDGE,
                                 GAIN_CYCLES, GAIN_SPREAD)
        decks.append(base + BIAS_SOURCES + control(steps))
    return decks


def bias_noise_deck(ctx, base, band, code, partial_vtail, gain_vbp):
    """.noise of vtail, of vbp, and of the frequency that both set, with the ring held in reset.

    vbp follows vtail through the replica, and the gain to vtail includes that, so the frequency
    sum takes vtail's gain at a fixed vbp.
    """
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    # the bench saves only a few vectors, and .noise keeps nothing unless all are saved
    steps = ringdac.set_code(ctx.vdd, band, code) + [
        "save all", "op", "let vtail_op = v(vtail)", "let vbp_op = v(xring.vbp)",
        "print vtail_op", "print vbp_op", "destroy all"]
    for name, node in (("vtail", "vtail"), ("vbp", "xring.vbp")):
        steps += [f"noise v({node}) vnoise_input {sweep}", f"wrdata {name}_noise.txt noise1.onoise_spectrum",
                  "destroy all"]
    # a summary at every point keeps each device's spectrum in noise1
    steps += [f"noise v(frequency_sum) vnoise_input {sweep} 1", "wrdata frequency_noise.txt noise1.onoise_spectrum",
              "setplot noise1", "set filetype=ascii", "write frequency_devices.raw", "destroy all"]
    frequency = (f"* ring frequency change from vtail and vbp, in Hz\n"
                 f"bfrequency frequency_sum 0 v = {partial_vtail:.6g} * v(vtail) + {gain_vbp:.6g} * v(xring.vbp)\n")
    return base + BIAS_SOURCES + NOISE_INPUT + "\n" + frequency + control(steps)


def need(results, name):
    if name not in results or not np.isfinite(results[name]):
        raise SimulationError(f"no value for {name}")
    return results[name]


def gain(results, name):
    """dF/dV from the runs with current pushed out of and into a node, and their two frequencies."""
    f_low, f_high = need(results, f"{name}_low"), need(results, f"{name}_high")
    v_low, v_high = need(results, f"{name}_low_v"), need(results, f"{name}_high_v")
    if not v_high > v_low:
        raise SimulationError(f"{name}: extra current did not raise the node")
    return (f_high - f_low) / (v_high - v_low), f_low, f_high


def measure_period(ctx, base, band, code, step, guess):
    """Settled ring period and the time of ck edge FIRST_EDGE + 4, in a run like the unkicked one.

    The breakpoints of the kick sources shorten some steps, which moves the ring's numerical
    period by about 0.05 %, so this run carries them too, at zero current.
    """
    first, last = FIRST_EDGE + 20, FIRST_EDGE + 20 + 2 * GAIN_CYCLES
    stop = RELEASE + (last + 2) * guess * (1 + GAIN_SPREAD)
    half = ctx.vdd / 2
    lines = ringdac.set_code(ctx.vdd, band, code) + [
        f"tran {step:.5g} {stop:.5g} 0 {step:.5g}",
        f"meas tran kick_edge when v(ck)={half:g} rise={FIRST_EDGE + 4}",
        f"meas tran period_ta when v(ck)={half:g} rise={first}",
        f"meas tran period_tb when v(ck)={half:g} rise={last}",
        f"let period_run = (period_tb - period_ta) / {last - first}",
        "print period_run"]
    sources = kick_sources(kick_schedule(guess, RELEASE + (FIRST_EDGE + 4) * guess), 0.0)
    results = ctx.run("noise_period", base + "\n".join(sources) + "\n" + control(lines))
    period = need(results, "period_run")
    if not 0.8 < period / guess < 1.25:
        raise SimulationError(f"ring period {period:.4g} s is far from the gain runs' {guess:.4g} s")
    return period, need(results, "kick_edge")


def kick_deck(ctx, base, band, code, kicks, step, stop, scale, name, nodes):
    vectors = " ".join(f"v({node})" for node in nodes)
    lines = ringdac.set_code(ctx.vdd, band, code) + [
        f"tran {step:.5g} {stop:.5g} 0 {step:.5g}",
        f"wrdata {name}.txt {vectors}"]
    sources = kick_sources(kicks, scale) + [f".save {vectors}"]
    return base + "\n".join(sources) + "\n" + control(lines)


# the estimate

def ring_and_dac_noise(ctx, band, code):
    """Noise inputs of the ring on its DAC at one band and code (the 800 MHz point)."""
    if not (0 <= band <= 7 and 0 <= code <= 63) or band != int(band):
        raise ValueError(f"band {band} code {code} is not a DAC setting")
    # a fractional code (a model's locked code) runs at the nearest DAC setting
    band, code = int(band), int(round(code))
    started = time.process_time()
    cpu_before = ctx.cpu_s
    base = ringdac.circuit(ctx)
    vdd = ctx.vdd

    # gains to vtail, vbp and the supply
    with ThreadPoolExecutor(max_workers=parallel_runs(2)) as pool:
        runs = [pool.submit(ctx.run, f"noise_gain_{name}", deck)
                for name, deck in zip(("vtail", "vbp"), gains_decks(ctx, base, band, code))]
        results = {}
        for run in runs:
            results.update(run.result())
    gain_vtail, f_low, f_high = gain(results, "gvtail")
    gain_vbp, _, _ = gain(results, "gvbp")
    replica = ((need(results, "gvtail_high_vbp") - need(results, "gvtail_low_vbp"))
               / (need(results, "gvtail_high_v") - need(results, "gvtail_low_v")))
    partial_vtail = gain_vtail - gain_vbp * replica
    gain_supply = (need(results, "gsupply_high") - need(results, "gsupply_low")) / (2 * SUPPLY_STEP * vdd)
    guess = 2 / (f_low + f_high)
    step = guess / STEPS_PER_CYCLE
    period, edge = measure_period(ctx, base, band, code, step, guess)

    # kicked and unkicked transients
    kicks = kick_schedule(period, edge)
    stop = kicks[-1][3] + (KICK_SPACING + 1.5) * period
    held_nodes = stage_nodes()
    saved = ["ck"] + [transient_name(node) for node in held_nodes]
    decks = [kick_deck(ctx, base, band, code, kicks, step, stop, 0.0, "unkicked", saved),
             kick_deck(ctx, base, band, code, kicks, step, stop, 1.0, "kicked", ["ck"])]
    with ThreadPoolExecutor(max_workers=parallel_runs(2)) as pool:
        for run in [pool.submit(ctx.run, f"noise_{name}", deck)
                    for name, deck in zip(("unkicked", "kicked"), decks)]:
            run.result()
    t_ref, waves = read_wrdata(ctx.dir / "unkicked.txt", len(saved))
    t_kick, (ck_kick,) = read_wrdata(ctx.dir / "kicked.txt", 1)
    half = vdd / 2
    try:
        ref_edges = meas.crossings(t_ref, waves[0], half, "rise")
        kick_edges = meas.crossings(t_kick, ck_kick, half, "rise")
    except ValueError as err:
        raise SimulationError(f"ck: {err}") from err
    kick_times = np.array([k[3] + KICK_WIDTH / 2 for k in kicks])
    shifts = kick_shifts(ref_edges, kick_edges, kick_times, period)
    local = np.diff(ref_edges[FIRST_EDGE:]).mean()
    frequency = 1 / local
    phases = kick_phases(ref_edges, kick_times)
    charges = np.array([k[2] for k in kicks])
    # an edge that comes early is a phase advance
    sensitivity = -2 * np.pi * shifts / local / charges
    linearity = kick_linearity(ref_edges, kick_edges, kick_times, local)

    # bias points at instants after one ck edge
    if ref_edges.size <= INSTANT_EDGE + 1:
        raise SimulationError("too few ck edges for the bias points")
    instant_phase = 2 * np.pi * np.arange(INSTANTS) / INSTANTS
    instant_times = ref_edges[INSTANT_EDGE] + instant_phase / (2 * np.pi) * local
    held = {node: np.interp(instant_times, t_ref, wave) for node, wave in zip(held_nodes, waves[1:])}
    wave_p, wave_n = waves[1 + held_nodes.index("stage2_p")], waves[1 + held_nodes.index("stage2_n")]
    cycle = np.linspace(0, local, 64, endpoint=False) + ref_edges[INSTANT_EDGE]
    symmetry = float(np.max(np.abs(np.interp(cycle, t_ref, wave_n)
                                   - np.interp(cycle + local / 2, t_ref, wave_p))))
    swing = {}
    window = (t_ref >= ref_edges[INSTANT_EDGE]) & (t_ref < ref_edges[INSTANT_EDGE] + local)
    for kind, node in (("out", "stage2_p"), ("tail", "s2_tail"), ("ctail", "s2_ctail")):
        values = waves[1 + held_nodes.index(node)][window]
        swing[kind] = values.max() - values.min()

    # .noise of the held stage, and of the DAC and bias with the ring in reset
    halves = [list(range(INSTANTS))[k::2] for k in range(2)]
    with ThreadPoolExecutor(max_workers=parallel_runs(2)) as pool:
        runs = []
        for k, instants in enumerate(halves):
            deck, sensed = noise_deck(ctx, held, instants, k)
            runs.append(pool.submit(ctx.run, f"noise_held_{k}", deck))
        runs.append(pool.submit(ctx.run, "noise_bias", bias_noise_deck(ctx, base, band, code, partial_vtail, gain_vbp)))
        caps = {}
        for run in runs:
            caps.update(run.result())
    spectra = {}
    for name in ("vtail", "vbp", "frequency"):
        bias_frequency, spectra[name] = read_spectrum(ctx.dir / f"{name}_noise.txt")
    grid, total, device_psd = device_noise(*read_raw(ctx.dir / "frequency_devices.raw"))
    if grid.shape != bias_frequency.shape or not np.allclose(grid, bias_frequency, rtol=1e-6):
        raise SimulationError("per-device noise is on another frequency grid")
    check_split({"wrdata": spectra["frequency"]}, total, "frequency noise, written twice")
    check_split(device_psd, total, "frequency noise by device")
    for path in device_psd:
        device_source(path)

    # ISF by node kind, normalised by the node's q_max
    isf_phase, isf_gamma, q_max, gamma_rms, gamma_dc, slope = {}, {}, {}, {}, {}, {}
    for kind in KINDS:
        chosen = np.array([k[0] == kind for k in kicks])
        chosen[1] = False
        capacitance = np.mean([need(caps, f"cap_{kind}_{j:02d}") for j in range(INSTANTS)])
        q_max[kind] = capacitance * swing[kind]
        isf_phase[kind] = phases[chosen]
        slope[kind] = sensitivity[chosen]
        isf_gamma[kind] = slope[kind] * q_max[kind]
        gamma_rms[kind], gamma_dc[kind] = cycle_stats(isf_phase[kind], isf_gamma[kind])

    def node_slope(node, phase):
        if node in ("stage2_p",):
            return periodic_interp(isf_phase["out"], slope["out"], phase)
        if node == "stage2_n":
            return periodic_interp(isf_phase["out"], slope["out"], phase + np.pi)
        if node == "s2_tail":
            return periodic_interp(isf_phase["tail"], slope["tail"], phase)
        if node == "s2_ctail":
            return periodic_interp(isf_phase["ctail"], slope["ctail"], phase)
        return np.zeros_like(phase)

    # cyclostationary device noise through the ISF
    device_white, device_flicker = {}, {}
    for label, drain, source in sensed:
        white, flicker = np.zeros(INSTANTS), np.zeros(INSTANTS)
        for j in range(INSTANTS):
            f, psd = read_spectrum(ctx.dir / f"noise_{j % 2}_{j:02d}_{label}.txt")
            white[j], flicker[j] = fit_noise(f, psd)
        g = node_slope(drain, instant_phase) - node_slope(source, instant_phase)
        device_white[label], device_flicker[label] = (STAGES * part for part in cyclostationary(g, white, flicker))
    ring_white = sum(device_white.values())
    ring_flicker = sum(device_flicker.values())

    notes = []
    if abs(linearity) > 0.05:
        notes.append(f"doubled kick differs from linear by {100 * linearity:.1f} %")
    if abs(frequency / TARGET_HZ - 1) > 0.05:
        notes.append(f"ring runs at {frequency / 1e6:.1f} MHz, not near 800 MHz")
    return NoiseInputs(
        corner=ctx.corner, band=band, code=code, frequency=frequency,
        isf_phase=isf_phase, isf_gamma=isf_gamma, q_max=q_max, gamma_rms=gamma_rms, gamma_dc=gamma_dc,
        linearity=float(linearity), ring_white=ring_white, ring_flicker=ring_flicker,
        device_white=device_white, device_flicker=device_flicker,
        bias_frequency=bias_frequency, vtail_psd=spectra["vtail"], vbp_psd=spectra["vbp"],
        frequency_psd=spectra["frequency"], vtail=need(caps, "vtail_op"), vbp=need(caps, "vbp_op"),
        gain_vtail=gain_vtail, gain_vbp=gain_vbp, replica=replica, gain_supply=gain_supply, symmetry=symmetry,
        cpu_s=ctx.cpu_s - cpu_before + time.process_time() - started, notes=notes, device_psd=device_psd)


# jitter by source

def jitter_by_source(inputs, error_transfer, vco_transfer, f_low=F_LOW, f_high=F_HIGH, supply_transfer=None):
    """Integrated rms jitter (s) of each source at the ring's frequency, and their root-sum-square.

    error_transfer(f) is the output phase per unit of the free-running ring's phase, 1/(1 + L).
    vco_transfer(f) is the output timing (s) per unit of fractional frequency at vtail.
    "dac" is the DAC and bias through vtail and vbp together, which share the bias core's noise;
    "dac_vtail_alone" is vtail's part by itself and is not in the total.
    """
    f = band_grid(f_low, f_high)
    error = np.abs(_transfer(error_transfer, f, "error_transfer")) ** 2
    vco = np.abs(_transfer(vco_transfer, f, "vco_transfer")) ** 2
    to_time = 1 / (2 * np.pi * inputs.frequency)

    ring = math.sqrt(integrate(f, 2 * inputs.ring_phase_noise(f) * error)) * to_time
    dac = math.sqrt(integrate(f, inputs.fractional_frequency_noise(f) * vco))
    vtail_alone = math.sqrt(integrate(f, inputs.vtail_fractional_noise(f) * vco))

    supply = supply_jitter(inputs, vco_transfer, f_low, f_high, supply_transfer)
    return {
        "ring": ring,
        "dac": dac,
        "total": math.hypot(ring, dac),
        "dac_vtail_alone": vtail_alone,
        "supply_per_mv": supply,
        "frequency": inputs.frequency,
        "f_low": f_low,
        "f_high": f_high,
        "reference": "ideal",
        "note": REFERENCE_NOTE,
    }


def supply_jitter(inputs, vco_transfer, f_low=F_LOW, f_high=F_HIGH, transfer=None):
    """Timing (s rms) for 1 mV rms of white supply noise over the band.

    The supply reaches the ring through the transfer fitted to a supply step at this point (a fast
    kick and a slower overshoot, from benches/ring_supply.py), or through the static gain measured
    here when no step was run.
    """
    if transfer is None:
        transfer = SupplyTransfer(static=inputs.gain_supply)
    return jitter_per_mv(transfer, inputs.frequency, vco_transfer, f_low, f_high)


def dac_by_source(inputs, vco_transfer, f_low=F_LOW, f_high=F_HIGH):
    """Jitter (s) of the DAC and bias by source, by part and by device, through vco_transfer.

    Every device's noise is independent of the others', so the variances add, and a device that
    reaches both vtail and vbp (the bias core) comes with its own correlation already in its spectrum.
    """
    if not inputs.device_psd:
        raise SimulationError("no per-device noise of the DAC and bias in these inputs")
    f = band_grid(f_low, f_high)
    vco = np.abs(_transfer(vco_transfer, f, "vco_transfer")) ** 2

    def variance(psd):
        return integrate(f, inputs.spectrum(np.asarray(psd, dtype=float), f) / inputs.frequency ** 2 * vco)

    devices = {path: variance(psd) for path, psd in inputs.device_psd.items()}
    total = variance(inputs.frequency_psd)
    sources, parts = {}, {}
    for path, value in devices.items():
        source, part = device_source(path)
        sources[source] = sources.get(source, 0.0) + value
        parts[part] = parts.get(part, 0.0) + value
    check_split(sources, total, "DAC and bias jitter by source")
    return {
        "total": math.sqrt(total),
        "sources": {name: math.sqrt(value) for name, value in sources.items()},
        "parts": {name: math.sqrt(value) for name, value in parts.items()},
        "devices": {path: math.sqrt(value) for path, value in devices.items()},
    }


def write_csv(path, inputs, error_transfer, vco_transfer, f_low=1e3, f_high=100e6, points=121, loop=""):
    """Phase noise by source (dBc/Hz), free-running and in the loop, on a log grid."""
    f = band_grid(f_low, f_high, points)
    error = np.abs(_transfer(error_transfer, f, "error_transfer")) ** 2
    vco = np.abs(_transfer(vco_transfer, f, "vco_transfer")) ** 2
    ring_free = inputs.ring_phase_noise(f)
    dac_free = inputs.dac_phase_noise(f)
    ring_loop = ring_free * error
    # timing PSD to phase: (2 pi f0)^2, and L is half the phase PSD
    dac_loop = 0.5 * (2 * np.pi * inputs.frequency) ** 2 * inputs.fractional_frequency_noise(f) * vco
    sources = inputs.source_psd()
    for name in ("vtail", "replica"):
        if name not in sources:
            raise SimulationError(f"no devices of the {SOURCE_NAMES[name]} in the noise inputs")
    columns = {"frequency_hz": f, "ring_free_dbc": dbc(ring_free), "dac_free_dbc": dbc(dac_free)}
    for name in ("vtail", "replica"):
        columns[f"{name}_free_dbc"] = dbc(inputs.spectrum(sources[name], f) / (2 * f ** 2))
    columns.update({"ring_loop_dbc": dbc(ring_loop), "dac_loop_dbc": dbc(dac_loop)})
    for name in ("vtail", "replica"):
        columns[f"{name}_loop_dbc"] = dbc(0.5 * (2 * np.pi) ** 2 * inputs.spectrum(sources[name], f) * vco)
    columns["total_loop_dbc"] = dbc(ring_loop + dac_loop)
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(columns)
        # after the header, which numpy's readers take from the first line even if it is a comment
        table.write(f"# {inputs.corner} band {inputs.band} code {inputs.code} at "
                    f"{inputs.frequency / 1e6:.1f} MHz{', ' + loop if loop else ''}; {REFERENCE_NOTE}\n")
        for row in zip(*columns.values()):
            writer.writerow([f"{value:.6g}" for value in row])


# stand-alone run

def first_order(bandwidth):
    """Transfers of a first-order loop of the given bandwidth, for runs without the model."""
    def error(f):
        f = np.asarray(f, dtype=float)
        return 1j * f / (bandwidth + 1j * f)

    def vco(f):
        f = np.asarray(f, dtype=float)
        return 1 / (2 * np.pi * (bandwidth + 1j * f))
    return error, vco


def tuning_point(path, target=TARGET_HZ):
    """Band and code for the target from a ringdac tuning table, by ringdac's band search."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no tuning table {path}")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0 or set(table.dtype.names or ()) != {"band", "code", "f_mhz"}:
        raise SimulationError(f"{path} is not a ringdac tuning table")
    curves = {}
    for band, code, f_mhz in table:
        if int(code) in ringdac.CODES:
            curves.setdefault(int(band), {})[int(code)] = float(f_mhz)
    band, code, _ = ringdac.pick_point(curves, target / 1e6)
    return band, code


def print_split(split, largest=6):
    """The DAC and bias jitter by source and part, and the largest devices of each source."""
    total = split["total"]
    print(f"DAC and bias {1e12 * total:.2f} ps rms by source (root-sum-square shares, "
          f"variances add to {sum(v ** 2 for v in split['sources'].values()) / total ** 2:.4f} of the total):")
    for name, label in SOURCE_NAMES.items():
        value = split["sources"].get(name, 0.0)
        print(f"  {label}: {1e12 * value:.2f} ps ({100 * (value / total) ** 2:.1f} % of the variance)")
        for part, part_label in PART_NAMES.items():
            if part in split["parts"] and PART_SOURCE[part] == name:
                print(f"    {part_label}: {1e12 * split['parts'][part]:.2f} ps")
        chosen = [path for path in split["devices"] if device_source(path)[0] == name]
        for path in sorted(chosen, key=split["devices"].get, reverse=True)[:largest]:
            print(f"    device {path}: {1e12 * split['devices'][path]:.2f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    parser.add_argument("--tuning", help="ringdac tuning.csv for the band search")
    parser.add_argument("--bandwidth", type=float, default=2e6, help="bandwidth (Hz) of the first-order check loop")
    parser.add_argument("--inputs", help="noise inputs saved by an earlier run, instead of simulating")
    args = parser.parse_args(argv)

    ctx = Context("noise", CELLS)
    if args.inputs:
        inputs = NoiseInputs.load(args.inputs)
    else:
        if args.band is not None and args.code is not None:
            band, code = args.band, args.code
        elif args.tuning:
            band, code = tuning_point(args.tuning)
        else:
            raise SimulationError("give --band and --code, or --tuning with a ringdac tuning table")
        print(f"noise at {ctx.corner}: band {band} code {code}")
        inputs = ring_and_dac_noise(ctx, band, code)
        inputs.save(ctx.dir / "inputs.json")

    # the model's linear part at its nominal parameters, and a first-order loop as a check
    check = jitter_by_source(inputs, *first_order(args.bandwidth))
    try:
        from rakkel.model import Linear, Parameters
    except ImportError:
        error, vco = first_order(args.bandwidth)
        loop = f"first-order loop of {args.bandwidth / 1e6:g} MHz"
    else:
        linear = Linear(Parameters.nominal())
        error, vco = linear.error_transfer, linear.vco_transfer
        loop = f"loop of rakkel.model's linear part at nominal parameters ({linear.bandwidth() / 1e6:.2f} MHz)"
    jitter = jitter_by_source(inputs, error, vco)
    split = dac_by_source(inputs, vco)
    write_csv(ctx.dir / "phase_noise.csv", inputs, error, vco, loop=loop)

    print(f"ring {inputs.frequency / 1e6:.2f} MHz, vtail {inputs.vtail:.4f} V, vbp {inputs.vbp:.4f} V; "
          f"loop: {loop}; {REFERENCE_NOTE}")
    print(f"first-order loop of {args.bandwidth / 1e6:g} MHz: ring {1e12 * check['ring']:.2f} ps, "
          f"DAC and bias {1e12 * check['dac']:.2f} ps, supply {1e12 * check['supply_per_mv']:.3f} ps per mV")
    for name in ("vtail", "vbp"):
        density = np.sqrt(inputs.spectrum(getattr(inputs, f"{name}_psd"), np.array([1e4, 1e6])))
        print(f"{name} noise: {1e9 * density[0]:.1f} nV/rtHz at 10 kHz, {1e9 * density[1]:.1f} nV/rtHz at 1 MHz")
    for kind in KINDS:
        print(f"ISF {kind}: q_max {inputs.q_max[kind] * 1e15:.2f} fC, "
              f"Gamma rms {inputs.gamma_rms[kind]:.4f}, dc {inputs.gamma_dc[kind]:.4f}")
    for label in sorted(inputs.device_white, key=inputs.device_white.get, reverse=True):
        flicker = inputs.device_flicker[label]
        flicker = f"{dbc(flicker / (8 * np.pi ** 2 * 1e18)):.1f}" if flicker > 0 else "none"
        print(f"device {label}: white {dbc(inputs.device_white[label] / (8 * np.pi ** 2 * 1e12)):.1f}, "
              f"flicker {flicker} dBc/Hz at 1 MHz")
    print_split(split)
    for note in inputs.notes:
        print(f"note: {note}")
    emit("frequency_mhz", inputs.frequency / 1e6)
    emit("ring_l_1mhz_dbc", dbc(inputs.ring_phase_noise(1e6)))
    emit("ring_white_l_1mhz_dbc", dbc(inputs.ring_white / (8 * np.pi ** 2 * 1e12)))
    emit("dac_l_1mhz_dbc", dbc(inputs.dac_phase_noise(1e6)))
    emit("dac_vtail_alone_l_1mhz_dbc", dbc(inputs.frequency ** 2 * inputs.vtail_fractional_noise(1e6) / 2e12))
    for kind in KINDS:
        emit(f"gamma_rms_{kind}", inputs.gamma_rms[kind])
        emit(f"gamma_dc_{kind}", inputs.gamma_dc[kind])
    emit("kick_linearity_pct", 100 * inputs.linearity)
    emit("symmetry_mv", 1e3 * inputs.symmetry)
    emit("gain_vtail_mhz_per_mv", inputs.gain_vtail / 1e9)
    emit("gain_vbp_mhz_per_mv", inputs.gain_vbp / 1e9)
    emit("replica_vbp_per_vtail", inputs.replica)
    emit("gain_supply_mhz_per_v", inputs.gain_supply / 1e6)
    emit("ring_jitter_ps", 1e12 * jitter["ring"])
    emit("dac_jitter_ps", 1e12 * jitter["dac"])
    emit("dac_vtail_alone_ps", 1e12 * jitter["dac_vtail_alone"])
    for name, value in split["sources"].items():
        emit(f"dac_{name}_ps", 1e12 * value)
    for name, value in split["parts"].items():
        emit(f"dac_part_{name}_ps", 1e12 * value)
    emit("total_jitter_ps", 1e12 * jitter["total"])
    emit("supply_ps_per_mv", 1e12 * jitter["supply_per_mv"])
    for name, cpu in sorted(ctx.cpu_by_run.items()):
        print(f"run {name}: {cpu:.1f} s CPU")
    emit("cpu_s", inputs.cpu_s)


if __name__ == "__main__":
    from rakkel.spice import bench_main
    bench_main(main, "noise")
