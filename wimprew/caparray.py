import sys
from pathlib import Path

from . import InputError

SUBCIRCUIT = "notch_filter"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
NAME = "cap_array"
GROUND = "vss"


def logical_lines(path):
    """SPICE lines with comments dropped and '+' continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mim_lines(path, subcircuit=SUBCIRCUIT):
    """Every MiM instance line of the subcircuit, in its order, except shorted dummies."""
    inside, found, lines = False, False, []
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside = found = True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x") and len(words) > 3 and words[3] == MODEL and words[1] != words[2]:
            lines.append(line)
    if not found:
        raise InputError(f"{path}: no subcircuit {subcircuit}")
    if not lines:
        raise InputError(f"{path}: subcircuit {subcircuit} has no {MODEL} instance")
    return lines


def plates(lines):
    """Top and bottom net of each capacitor, keyed by the name before the instance's index."""
    nets = {}
    for line in lines:
        name, top, bottom = line.split()[:3]
        capacitor = name[1:].rsplit("_", 1)[0]
        if nets.setdefault(capacitor, (top, bottom)) != (top, bottom):
            raise InputError(f"{name}: plates {top} {bottom}, other units of {capacitor} are on "
                             f"{' '.join(nets[capacitor])}")
    return nets


def ports(lines):
    nets = {net for line in lines for net in line.split()[1:3]}
    return sorted(nets - {GROUND}) + [GROUND]


def schematic(path):
    """The capacitor array as its own subcircuit, for LVS of the array on its own."""
    lines = mim_lines(path)
    text = [f"* {NAME}: the MiM instances of {SUBCIRCUIT} in {Path(path).name}",
            f".subckt {NAME} {' '.join(ports(lines))}", *lines, ".ends", ""]
    return "\n".join(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m wimprew.caparray NETLIST OUTPUT", file=sys.stderr)
        return 2
    try:
        text = schematic(argv[0])
    except InputError as error:
        print(f"caparray: {error}", file=sys.stderr)
        return 1
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
