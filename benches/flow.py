"""Controller through the kit's stock OpenROAD flow: routing violations and slack at slow and fast."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rakkel.spice import (ROOT, SimulationError, bench_main, cpu_seconds, emit, parallel_runs,  # noqa: E402
                          read_figures)

CONFIG = ROOT / "flow/config.mk"
CORNERS_SCRIPT = ROOT / "flow/corners.tcl"
DESIGN = "rakkel_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# detailed routing's threads
ROUTE_THREADS = 2

SLACK_LINE = re.compile(r"\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*")
STARTPOINT = re.compile(r"^Startpoint: ", re.M)
MARKER = re.compile(r"^violation type:", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("RAKKEL_RUN") or ROOT / "build/flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


class Flow:
    """One run of the stock flow in its own WORK_HOME, and the files it leaves."""

    def __init__(self, work):
        self.work = Path(work)
        tail = Path(PLATFORM) / DESIGN / "base"
        self.logs = self.work / "logs" / tail
        self.reports = self.work / "reports" / tail

    def make(self, step, *targets):
        home = os.environ.get("FLOW_HOME")
        if not home or not Path(home, "Makefile").is_file():
            raise SimulationError(f"FLOW_HOME={home!r} holds no OpenROAD flow")
        words = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}", f"RAKKEL_ROOT={ROOT}",
                 f"NUM_CORES={parallel_runs(ROUTE_THREADS)}"]
        self.work.mkdir(parents=True, exist_ok=True)
        log = self.work / f"make-{step}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["make", "-C", home, *words, *targets], stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise SimulationError(f"the flow's {step} step exited {done.returncode}; see {log}")

    def run(self):
        self.make("finish", "finish")
        # A rerun in the same folder keeps the flow's up-to-date steps, so the last run's
        # reports go first, or a script that stopped early would leave them to be read.
        for report in self.reports.glob("7_*"):
            report.unlink()
        # the flow's run target gives the script the platform's Liberty, RCX rules and folders
        self.make("corners", "run", f"RUN_SCRIPT={CORNERS_SCRIPT}", "RUN_LOG_NAME_STEM=7_corners")

    def report(self, name):
        return self.reports / name

    def slack_report(self, corner, check, group=""):
        middle = f"{group}_" if group else ""
        return self.report(f"7_{corner}_{middle}{check}.rpt")


# report reading

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no report {path}")
    return path.read_text(errors="replace")


def read_slack(path):
    """Worst slack in ns of an OpenSTA report_checks report, over every path it lists.

    A report with no path, a slack line that does not read, a sign that disagrees with MET or
    VIOLATED, or a path without its slack is an error.
    """
    text = read_text(path)
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack (" not in line:
            continue
        match = SLACK_LINE.fullmatch(line)
        try:
            value = float(match[1]) if match else None
        except ValueError:
            value = None
        if value is None:
            raise SimulationError(f"{Path(path).name} line {number} does not read: {line.strip()[:80]!r}")
        if (match[2] == "MET" and value < 0) or (match[2] == "VIOLATED" and value > 0):
            raise SimulationError(f"{Path(path).name} line {number}: {value} is not {match[2]}")
        slacks.append(value)
    paths = len(STARTPOINT.findall(text))
    if not slacks:
        raise SimulationError(f"{Path(path).name} reports no path")
    if paths != len(slacks):
        raise SimulationError(f"{Path(path).name} lists {paths} paths and {len(slacks)} slacks")
    return min(slacks)


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise SimulationError(f"the route log gives no {what}")
    try:
        count = int(found[-1])
    except ValueError as err:
        raise SimulationError(f"the route log's {what} does not read: {found[-1]!r}") from err
    if count < 0:
        raise SimulationError(f"the route log's {what} is {count}")
    return count


def read_route_violations(drc_path, log_path):
    """(detailed routing's violations, antenna nets) after the last pass.

    The DRC report lists each marker left, and must agree with the log's last count.
    """
    markers = len(MARKER.findall(read_text(drc_path)))
    log = read_text(log_path)
    final = last_count(ROUTE_COUNT, log, "violation count")
    if final != markers:
        raise SimulationError(f"the DRC report lists {markers} violations and the route log {final}")
    return final, last_count(ANTENNA_COUNT, log, "antenna count")


def read_figure_file(path, names):
    """{name: value} of a figures file; each of names must be there."""
    try:
        figures = read_figures(read_text(path))
    except SimulationError as err:
        raise SimulationError(f"{Path(path).name}: {err}") from err
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{Path(path).name} gives no {', '.join(missing)}")
    return figures


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as err:
        raise SimulationError(f"{Path(path).name} does not read: {err}") from err
    try:
        return {name: float(metrics[name]) for name in names}
    except (KeyError, TypeError, ValueError) as err:
        raise SimulationError(f"{Path(path).name} gives no {err}") from err


def read_unconstrained(path):
    """check_setup's warnings, one line each; an empty report means none."""
    return [line.strip() for line in read_text(path).splitlines() if line.strip()]


# register port against REF

def port_timing(slacks, period, budget):
    """Setup and hold that a host on REF must give the register inputs, and the outputs' delay range.

    slacks holds the worst slack of each check at each corner, from the port budget of budget ns
    late and 0 ns early, both counted from REF's mean arrival at the registers.
    """
    return {
        "register_setup_ns": max(period - budget - slacks[corner, "register_in", "setup"] for corner in CORNERS),
        "register_hold_ns": max(-slacks[corner, "register_in", "hold"] for corner in CORNERS),
        "register_out_max_ns": max(period - budget - slacks[corner, "register_out", "setup"] for corner in CORNERS),
        "register_out_min_ns": min(slacks[corner, "register_out", "hold"] for corner in CORNERS),
    }


def main():
    flow = Flow(run_folder() / "orfs")
    flow.run()

    drc, antenna = read_route_violations(flow.report("5_route_drc.rpt"), flow.logs / "5_2_route.log")
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            for group in ("", "register_in", "register_out"):
                slacks[corner, group, check] = read_slack(flow.slack_report(corner, check, group))
    budget = read_figure_file(flow.report("7_budget.txt"), ("ref_period_ns", "port_budget_ns"))
    metrics = read_metrics(flow.logs / "6_report.json", (
        "finish__design__instance__count", "finish__design__instance__area",
        "finish__design__die__area", "finish__design__instance__utilization"))
    unconstrained = read_unconstrained(flow.report("7_check_setup.rpt"))
    for line in unconstrained:
        print(f"check_setup: {line}")

    emit("route_violations", drc + antenna)
    emit("drc_violations", drc)
    emit("antenna_violations", antenna)
    for check in CHECKS:
        emit(f"{check}_slack_ns", min(slacks[corner, "", check] for corner in CORNERS), 4)
        for corner in CORNERS:
            emit(f"{check}_slack_{corner}_ns", slacks[corner, "", check], 4)
    for name, value in port_timing(slacks, budget["ref_period_ns"], budget["port_budget_ns"]).items():
        emit(name, value, 4)
    emit("check_setup_warnings", len(unconstrained))
    emit("cells", metrics["finish__design__instance__count"])
    emit("cell_area_um2", metrics["finish__design__instance__area"])
    emit("die_area_um2", metrics["finish__design__die__area"])
    emit("utilization", metrics["finish__design__instance__utilization"], 4)
    emit("cpu_s", cpu_seconds(), 4)
    return 0


if __name__ == "__main__":
    bench_main(main, "flow")
