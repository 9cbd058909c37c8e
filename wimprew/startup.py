"""Post script of the start-up bench (bench/notch_filter/startup.sp), and the worst case over runs.

The deck writes three files of 'name value' pairs: settings.txt (its instants), start.txt (the
start from 0 V: steps taken, the last instant reached, the mean vdda current over the clock period
that ends 2 ms after both rails are up, and vout - vcm two periods after clr falls) and op.txt (the
operating point's vdda current, with clr held). The bias ratio is the start's vdda current over the
operating point's: vdda feeds only the bias and the two OTAs, whose tails mirror it.
"""
import math
import sys
from pathlib import Path

from . import InputError
from .inputs import load, post, read_pairs

SETTINGS = ("period_ns", "up_ns", "bias_ns", "release_ns", "judged_ns", "stop_ns")
START = ("steps", "end_ns", "idda_ua", "vout_judged_mv")
OP = ("idda_op_ua",)
LIMITS = Path("signoff/notch_filter.limits.toml")
ROWS = {"bias_ratio": "startup_bias", "vout_error_mv": "startup_output"}
REACHED = 1e-9              # the run must reach its stop instant within this fraction


# FIGURES

def figures(settings, start, op):
    if not start["end_ns"] >= settings["stop_ns"] * (1 - REACHED):
        raise InputError(f"start-up: the run stopped at {start['end_ns']:.6g} ns of {settings['stop_ns']:.6g} ns "
                         f"after {start['steps']:.0f} steps, a stall")
    if not op["idda_op_ua"] > 0:
        raise InputError(f"start-up: the operating point draws {op['idda_op_ua']:g} uA from vdda")
    return {
        "bias_ratio": start["idda_ua"] / op["idda_op_ua"],
        "vout_error_mv": abs(start["vout_judged_mv"]),
        "vout_mv": start["vout_judged_mv"],
        "idda_ua": start["idda_ua"],
        "steps": start["steps"],
    }


def measure(folder):
    folder = Path(folder)
    return figures(read_pairs(folder / "settings.txt", SETTINGS), read_pairs(folder / "start.txt", START),
                   read_pairs(folder / "op.txt", OP))


# THE WORST CASE OVER RUNS, OUTSIDE THE SIGN-OFF

def limits(path=LIMITS):
    """min and max of the two start-up rows, from the specification's limits."""
    rows = {entry.get("name"): entry for entry in load(path).get("spec", [])}
    found = {}
    for figure, row in ROWS.items():
        if row not in rows:
            raise InputError(f"{path}: no row {row}")
        found[figure] = (rows[row].get("min", -math.inf), rows[row].get("max", math.inf))
    return found


def margin(value, bounds):
    """How far a figure sits inside its bounds; below 0 outside them."""
    low, high = bounds
    return min(value - low, high - value)


def worst(found, bounds):
    """For each figure, the run with the least margin, and whether every run meets its bounds.
    found maps a run's name to its figures."""
    if not found:
        raise InputError("start-up: no runs")
    result = {}
    for figure, limit in bounds.items():
        name = min(found, key=lambda run: margin(found[run][figure], limit))
        result[figure] = (name, found[name][figure], margin(found[name][figure], limit) >= 0)
    return result


def main_worst(folders, bounds=None):
    bounds = bounds or limits()
    found = {}
    failed = []
    for folder in folders:
        try:
            found[folder] = measure(folder)
        except InputError as error:
            failed.append(folder)
            print(f"{folder}: {error}")
            continue
        print(f"{folder}: " + ", ".join(f"{key} = {value:.6g}" for key, value in found[folder].items()))
    met = not failed
    if found:
        for figure, (name, value, ok) in worst(found, bounds).items():
            low, high = bounds[figure]
            print(f"worst {figure} = {value:.6g} at {name}, bounds {low:g} to {high:g}: {'met' if ok else 'missed'}")
            met = met and ok
    print(f"start-up: {len(found)} runs measured, {len(failed)} failed; {'met' if met else 'not met'}")
    return 0 if met else 1


# SIGN-OFF RUN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--worst"]:
        if len(argv) < 2:
            print("wimprew.startup: --worst needs run folders", file=sys.stderr)
            return 1
        try:
            return main_worst(argv[1:])
        except InputError as error:
            print(f"wimprew.startup: {error}", file=sys.stderr)
            return 1
    return post("wimprew.startup", argv, measure, digits=6)


if __name__ == "__main__":
    sys.exit(main())
