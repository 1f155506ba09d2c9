"""ngspice runs for the benches, under signoff or on their own."""

import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NETLISTS = ROOT / "build/xschem"

# corners of the limits file, for runs outside signoff
CORNERS = {
    "typ": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    # crossings of the specification's ranges, run by hand
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "fast_hot_high": dict(process="ff", vdd=1.26, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "slow_bcs_rc": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "fast_wcs_rc": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    # passive crossings at the temperatures worst for a reference that follows 1/R
    "slow_bcs_cold": dict(process="ss", vdd=1.14, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    "fast_wcs_hot": dict(process="ff", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\b")
FAILURE = re.compile(r"(?i)(^error|\berror:|fatal|timestep too small|"
                     r"could not find|no such|singular matrix|simulation interrupted|"
                     r"measure .* failed|failed)")


# the benches' pool sizes were chosen on 8 cores
POOL_CORES = 8

# signoff starts the loop bench after the benches of the rows above it, and its chain of runs
# (block fits, then the settling run) is CI's longest, so the other benches' ngspice runs
# yield the cores to its runs. Niceness changes only the order of work, not a result.
LEAD_BENCHES = ("loop",)
YIELD_NICENESS = 10


class SimulationError(RuntimeError):
    pass


def machine_cores():
    """Cores this process may use, or RAKKEL_CORES for a hand run."""
    text = os.environ.get("RAKKEL_CORES")
    if text is None:
        return len(os.sched_getaffinity(0))
    try:
        cores = int(text)
    except ValueError:
        cores = 0
    if cores < 1:
        raise ValueError(f"RAKKEL_CORES={text!r} is not a number of cores")
    return cores


def niceness(bench):
    """Niceness of a bench's ngspice runs: none for the lead benches, YIELD_NICENESS for the rest."""
    if not isinstance(bench, str) or not bench:
        raise ValueError(f"{bench!r} is not a bench name")
    return 0 if bench in LEAD_BENCHES else YIELD_NICENESS


def parallel_runs(wanted, cores=None):
    """ngspice runs a bench may start at once: wanted on 8 cores, fewer on a smaller machine, at least 1.

    signoff starts one bench for each core, so a bench's own runs come on top of that load.
    """
    if isinstance(wanted, bool) or not isinstance(wanted, int) or wanted < 1:
        raise ValueError(f"{wanted!r} parallel runs")
    if cores is None:
        cores = machine_cores()
    elif isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise ValueError(f"{cores!r} cores")
    return max(1, min(wanted, wanted * cores // POOL_CORES))


class Context:
    """Corner, header, cell netlist and run folder of one bench run."""

    def __init__(self, bench, cells):
        self.bench = bench
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
            self.seed = os.environ.get("SIGNOFF_SEED") or ""
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = os.environ.get("RAKKEL_CORNER", "typ")
            spec = CORNERS[self.corner]
            self.vdd, self.temp, self.process = spec["vdd"], spec["temp"], spec["process"]
            self.seed = ""
            self.dir = Path(os.environ.get("RAKKEL_RUN", f"/tmp/rakkel/{bench}_{self.corner}"))
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(own_header(self.corner))
            self.netlist = self.dir / "cells.spice"
            lines = [f"* cells of bench {bench}"]
            for cell in cells:
                path = NETLISTS / f"{cell}.spice"
                if not path.exists():
                    raise SimulationError(f"no netlist for cell {cell}: run make netlists")
                lines.append(f'.include "{path}"')
            self.netlist.write_text("\n".join(lines) + "\n")
        self.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.dir)
        self.cpu_s = 0.0
        self.cpu_by_run = {}
        self.lock = threading.Lock()

    def includes(self, *blocks):
        """Header, cells and the hand-written blocks above them."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if not os.environ.get("SIGNOFF_HEADER"):
            lines.append(f'.include "{STDCELLS}"')
        elif STDCELLS.name not in self.header.read_text():
            lines.append(f'.include "{STDCELLS}"')
        for block in blocks:
            lines.append(f'.include "{ROOT / "spice" / (block + ".spice")}"')
        return "\n".join(lines) + "\n"

    def run(self, name, deck, timeout_s=3600):
        """Run one deck, fail on any ngspice error, return its printed results."""
        path = self.dir / f"{name}.sp"
        path.write_text(deck)
        log_path = self.dir / f"{name}.log"
        with open(log_path, "w") as log_file:
            nice = niceness(self.bench)
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.dir,
                                    stdout=log_file, stderr=subprocess.STDOUT,
                                    preexec_fn=(lambda: os.nice(nice)) if nice else None)
            # wait4 gives this child's own CPU time, also when runs overlap in threads
            timer = threading.Timer(timeout_s, proc.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(proc.pid, 0)
            finally:
                timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_s += cpu
            self.cpu_by_run[name] = cpu
        log = log_path.read_text(errors="replace")
        if proc.returncode == -9:
            raise SimulationError(f"{name}: ngspice ran past {timeout_s} s")
        if proc.returncode != 0:
            raise SimulationError(f"{name}: ngspice exit {proc.returncode}; see {log_path}")
        for line in log.splitlines():
            if FAILURE.search(line) and "warning" not in line.lower():
                raise SimulationError(f"{name}: {line.strip()}")
        return parse_results(log)


def own_header(corner):
    spec = CORNERS[corner]
    mos = f"mos_{spec['process']}"
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_{spec['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{spec['cap']}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]) + "\n"


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set num_threads=1\n"
        f"osdi '{OSDI}/psp103.osdi'\n"
        f"osdi '{OSDI}/r3_cmc.osdi'\n"
    )


def parse_results(log):
    """'name = value' lines of a run; a later value replaces an earlier one."""
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if match:
            results[match.group(1).lower()] = float(match.group(2))
    return results


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time column before each vector."""
    import numpy as np
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SimulationError(f"{path}: unreadable waveform file ({err})") from err
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or infinite values")
    if np.any(data[:, 2::2] != data[:, :1]):
        raise SimulationError(f"{path}: the time columns disagree")
    # ngspice writes a run of equal times where its step falls below the printed precision;
    # the last row of each run stands for it, and a time that goes back is left for the caller
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def positive_result(results, name, what):
    """A printed result that must be a finite positive value, else the run failed."""
    if name not in results:
        raise SimulationError(f"no value for {name}")
    value = results[name]
    if value != value or value in (float("inf"), float("-inf")) or value <= 0:
        raise SimulationError(f"{name} = {value} is not {what}")
    return value


NAME = re.compile(r"[A-Za-z_][\w.]*")


def emit(name, value, digits=6):
    """Print one figure as signoff reads it."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SimulationError(f"figure name {name!r} can't be read back")
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise SimulationError(f"figure {name} has no value") from err
    if number != number or number in (float("inf"), float("-inf")):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {number:.{digits}g}", flush=True)


def read_figures(text):
    """{name: value} from a figures file's text; a later line of a name replaces an earlier one."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise SimulationError(f"figure line {number} is garbled: {line[:80]!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError as err:
            raise SimulationError(f"figure line {number} is garbled: {line[:80]!r}") from err
    return figures


def cpu_seconds():
    """User and system CPU time of this process and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_main(main, name):
    """Run a bench; a failed simulation or measurement ends it with a non-zero exit."""
    try:
        status = main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as err:
        print(f"{name} bench: {err}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)
