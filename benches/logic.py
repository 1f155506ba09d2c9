"""Controller logic: cocotb cases around the time-domain plant on Icarus, and the reset test."""

import copy
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests/logic"))

from rakkel.spice import ROOT, SimulationError, bench_main, cpu_seconds, emit, parallel_runs, read_figures  # noqa: E402
from case_list import RESET_CASE, expected_cases, load_groups  # noqa: E402

RTL = ROOT / "rtl/rakkel_ctrl.sv"
RESET_BENCH = ROOT / "tests/logic/reset_tb.sv"
TOP = "rakkel_ctrl"
# two resets, each checked for 300 cycles after its release
RESET_CHECKED_CYCLES = 600
SIMULATION_TIMEOUT_S = 900
# cocotb runs at once, each on a share of the case groups
PARTS = 4


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("RAKKEL_RUN") or "/tmp/rakkel/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# cocotb cases

def run_cases(folder, groups):
    """Build the controller for Icarus once, then run the cocotb cases in parts at once.

    Returns the results lines and the figures of every part.
    """
    from cocotb_tools.runner import get_runner

    # the runner lays os.environ over its extra variables, so none of ours may be set there
    for name in ("LOGIC_RESULTS", "LOGIC_FIGURES", "LOGIC_GROUPS"):
        os.environ.pop(name, None)
    build = folder / "cocotb_build"
    builder = get_runner("icarus")
    try:
        builder.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, build_args=["-g2012"],
                      timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as err:
        raise SimulationError(f"the controller did not build for Icarus: {err}; see {folder}") from err

    names = [group["name"] for group in groups]
    count = min(parallel_runs(PARTS), len(names))
    parts = [names[k::count] for k in range(count)]

    def run_part(index, chosen):
        part = folder / f"part{index}"
        part.mkdir(exist_ok=True)
        results, figures = part / "cases.jsonl", part / "figures.txt"
        for path in (results, figures):
            path.unlink(missing_ok=True)
        variables = {"LOGIC_RESULTS": str(results), "LOGIC_FIGURES": str(figures), "LOGIC_GROUPS": ",".join(chosen)}
        try:
            # a copy of the runner that built, since test() needs what build() set on it
            copy.copy(builder).test(test_module="cases", hdl_toplevel=TOP, build_dir=build, test_dir=part,
                                    extra_env=variables, results_xml=str(part / "results.xml"),
                                    log_file=part / "cases.log")
        except (Exception, SystemExit) as err:
            raise SimulationError(f"cocotb on Icarus did not run: {err}; see {part}") from err
        if not results.exists():
            raise SimulationError(f"the cocotb cases wrote no results; see {part / 'cases.log'}")
        return results.read_text(), figures.read_text() if figures.exists() else ""

    with ThreadPoolExecutor(max_workers=count) as pool:
        outputs = list(pool.map(run_part, range(count), parts))
    return "".join(lines for lines, _ in outputs), merge_figures([text for _, text in outputs])


def merge_figures(texts):
    """Every figure the cases write is a worst, so a figure written by several parts keeps its largest."""
    merged = {}
    for text in texts:
        for name, value in read_figures(text).items():
            merged[name] = max(value, merged.get(name, value))
    return merged


def read_cases(text, expected):
    """{name: (passed, detail, items)} for exactly the expected names; anything else is an error.

    items lists what failed within a case that covers many targets, one line each.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name, passed, detail = entry["name"], entry["passed"], entry["detail"]
            items = entry.get("items", [])
        except (ValueError, KeyError, TypeError, AttributeError) as err:
            raise SimulationError(f"case line {number} is garbled: {line[:80]!r}") from err
        if (not isinstance(passed, bool) or not isinstance(name, str) or not isinstance(items, list)
                or not all(isinstance(item, str) for item in items)):
            raise SimulationError(f"case line {number} is garbled: {line[:80]!r}")
        if name not in expected:
            raise SimulationError(f"case {name!r} is not in the case list")
        if name in found:
            raise SimulationError(f"case {name!r} reported twice")
        found[name] = (passed, str(detail), items)
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"no result for {len(missing)} cases: {', '.join(missing[:5])}")
    return found


# reset test

RESET_FIGURE = re.compile(r"^reset_(\w+) = (-?\d+)\s*$", re.M)


def run_reset_test(folder):
    vvp = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RTL), str(RESET_BENCH)],
                              capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on the reset test: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         timeout=SIMULATION_TIMEOUT_S, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"the reset test exited {ran.returncode}; see {folder / 'reset.log'}")
    return ran.stdout


def judge_reset(text):
    """(passed, detail) from the reset test's log; a missing figure is an error."""
    values = {name: int(value) for name, value in RESET_FIGURE.findall(text)}
    for name in ("unknown_events", "checked_cycles"):
        if name not in values:
            raise SimulationError(f"the reset test printed no reset_{name}")
    unknown, checked = values["unknown_events"], values["checked_cycles"]
    passed = unknown == 0 and checked >= RESET_CHECKED_CYCLES
    return passed, f"{unknown} unknown outputs in {checked} checked cycles"


def tally(cases):
    failures = sum(1 for passed, *_ in cases.values() if not passed)
    return failures, len(cases)


def main():
    folder = run_folder()
    groups = load_groups()
    expected = expected_cases(groups)
    results, figures = run_cases(folder, groups)
    cases = read_cases(results, [name for name in expected if name != RESET_CASE])
    cases[RESET_CASE] = (*judge_reset(run_reset_test(folder)), [])

    for name in expected:
        passed, detail, items = cases[name]
        print(f"{'pass' if passed else 'FAIL'} {name}: {detail}")
        for item in items:
            print(f"    {item}")
    failures, count = tally(cases)
    emit("failures", failures)
    emit("cases", count)
    for name, value in figures.items():
        emit(name, value)
    emit("cpu_s", cpu_seconds(), 4)
    return 0


if __name__ == "__main__":
    bench_main(main, "logic")
