import math
import re
from pathlib import Path

from . import InputError
from .inputs import load, write_json
from .spice import NUMBER

GAIN = "a0_db"
CAPACITANCES = ("cin_ff", "cgd_ff")  # fF, as the ota bench prints them
FIGURES = (GAIN,) + CAPACITANCES


# READING THE RUN LOGS

def pattern(figure):
    return re.compile(rf"^\s*{figure}\s*="), re.compile(rf"^\s*{figure}\s*=\s*({NUMBER})\s*$")


PATTERNS = {figure: pattern(figure) for figure in FIGURES}


def corners(config):
    data = load(config)
    names = [entry.get("name") for entry in data.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise InputError(f"{config}: no named [[corner]] entries")
    return names


def read_log(path, corner):
    """A0 in dB and the two input capacitances in fF of one corner's run log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"corner {corner}: {path} is missing")
    found = {figure: [] for figure in FIGURES}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        for figure, (start, full) in PATTERNS.items():
            if start.match(line):
                match = full.match(line)
                if not match:
                    raise InputError(f"corner {corner}: {path}:{number}: cannot read {line.strip()!r}")
                found[figure].append(float(match.group(1)))

    values = {}
    for figure, numbers in found.items():
        if len(numbers) != 1:
            raise InputError(f"corner {corner}: {path} has {len(numbers)} {figure} lines, one expected")
        if not math.isfinite(numbers[0]):
            raise InputError(f"corner {corner}: {figure} of {numbers[0]} is not a finite number")
        values[figure] = numbers[0]
    if values[GAIN] <= 0:
        raise InputError(f"corner {corner}: A0 of {values[GAIN]:g} dB is not above a gain of 1")
    for figure in CAPACITANCES:
        if values[figure] < 0:
            raise InputError(f"corner {corner}: {figure} of {values[figure]:g} fF is negative")
    return values


# GAIN TABLE

def table(values, source):
    """A0 and the input capacitances per corner, with the corner of the lowest gain."""
    gains = {corner: figures[GAIN] for corner, figures in values.items()}
    lowest = min(gains, key=gains.get)
    result = {
        "generated": "by wimprew gain from the ota bench runs; renew with make gain, do not edit",
        "source": str(source),
        "a0_db": gains,
        "a0": {corner: round(10 ** (value / 20), 3) for corner, value in gains.items()},
    }
    for figure in CAPACITANCES:
        result[figure] = {corner: figures[figure] for corner, figures in values.items()}
    result["lowest"] = lowest
    return result


def read(runs, config):
    runs = Path(runs)
    values = {corner: read_log(runs / corner / "run.log", corner) for corner in corners(config)}
    return table(values, runs)


def write(result, path):
    write_json(result, path)
