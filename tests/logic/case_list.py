"""Groups and case names of the logic bench, shared by the bench and the cocotb module."""

import itertools
import tomllib
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "cases"
CASE_FILE = CASES / "logic_cases.toml"
OPERATING_N = (8, 10, 12, 14, 16)
RESET_CASE = "reset_outputs_known"


def load_groups(path=CASE_FILE):
    with open(path, "rb") as handle:
        groups = tomllib.load(handle).get("group", [])
    if not groups:
        raise ValueError(f"{path}: no [[group]]")
    names = [group["name"] for group in groups]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: group names repeat")
    return groups


def ordered_moves():
    """The 20 ordered pairs of points, as one walk that starts at the last point calibrated."""
    remaining = {(a, b) for a, b in itertools.permutations(range(len(OPERATING_N)), 2)}
    walk, stack = [], [len(OPERATING_N) - 1]
    while stack:
        here = stack[-1]
        onward = sorted(b for a, b in remaining if a == here)
        if onward:
            remaining.discard((here, onward[0]))
            stack.append(onward[0])
        else:
            walk.append(stack.pop())
    walk.reverse()
    return list(zip(walk, walk[1:]))


def case_names(group):
    if group["kind"] != "points":
        return [group["name"]]
    names = [f"{group['name']}.calibrate_n{n}" for n in OPERATING_N]
    if group.get("moves"):
        names += [f"{group['name']}.move_{a}_to_{b}" for a, b in ordered_moves()]
    return names


def expected_cases(groups):
    return [name for group in groups for name in case_names(group)] + [RESET_CASE]
