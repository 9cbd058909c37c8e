import ast
import math
import operator
import sys
from pathlib import Path

from . import InputError
from . import capplan, spice
from .kit import device_model
from .schematic import instances, read_view

TOLERANCE = 0.10
CAPACITANCE_TOLERANCE = 0.25  # a factor of 2 in either capacitance fails
CLOAD = 10e-12  # F, the ota bench's load
EPSILON_0 = 8.8541878128e-12  # F/m
KIT = "sky130"
CARDS = "libs.ref/sky130_fd_pr/spice"
CORNER = "tt"
SATURATION_SHARE = 2 / 3  # of W L Cox, gate to source in strong inversion
TAIL_SHARE = 0.5  # of vinn, seen on the tail with vinp held
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


# DECKS

def split_bench(path):
    text = Path(path).read_text()
    title, _, rest = text.partition("\n")
    circuit, marker, _ = rest.partition(".control")
    if not marker:
        raise InputError(f"{path}: no .control section")
    return title, rest, circuit


def compose(title, body, netlist, kit_name="sky130", process="tt", temp=27, vdd=3.3):
    return (f"{title}\n" + spice.header(kit_name, process, temp, vdd)
            + f".include {Path(netlist).resolve()}\n" + body)


# OUTPUT BRANCH

def operating_point_deck(bench, netlist, view):
    title, _, circuit = split_bench(bench)
    saved = []
    for device in instances(view):
        if device["d"] != "vout":
            continue
        model = f"sky130_fd_pr__{device['model']}"
        name = f"@m.xdut.x{device['name'].lower()}.m{model}"
        saved += [f"{name}[gm]", f"{name}[gds]"]
    control = [".control", "save " + " ".join(saved), "op"]
    for index, vector in enumerate(saved):
        control.append(f"let q{index} = {vector}")
        control.append(f"print q{index}")
    control += [".endc", ".end"]
    return compose(title, circuit + "\n".join(control) + "\n", netlist), saved


def hand_figures(values, saved, view):
    """A0 = gm / (gds_p + gds_n) and UGF = gm / (2 pi CL) of the output branch."""
    gm = gds = 0.0
    for index, vector in enumerate(saved):
        value = values[f"q{index}"]
        device = vector.split(".")[2][1:]
        pmos = any(entry["name"].lower() == device and entry["model"].startswith("pfet")
                   for entry in instances(view))
        if vector.endswith("[gm]"):
            gm += value if pmos else 0.0
        else:
            gds += value
    if gm <= 0 or gds <= 0:
        raise InputError("operating point gave no gm or gds for the output branch")
    return {"a0_db": 20 * math.log10(gm / gds), "ugf_khz": gm / (2 * math.pi * CLOAD) / 1e3}


# INPUT CAPACITANCES

def evaluate(text, lookup, where):
    """A kit expression of numbers and parameters joined by + - * /."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left = value(node.left)
            # A mismatch term that MC_MM_SWITCH = 0 turns off is skipped, so its AGAUSS is never needed.
            if left == 0 and isinstance(node.op, ast.Mult):
                return 0.0
            return OPERATORS[type(node.op)](left, value(node.right))
        raise InputError(f"kit: {where}: cannot evaluate {ast.unparse(node)!r}")

    try:
        tree = ast.parse(text.strip("'{} ").lower(), mode="eval")
    except SyntaxError:
        raise InputError(f"kit: {where}: {text!r} is not an expression") from None
    return value(tree.body)


def gate_parameters(device, kit_root=None, corner=CORNER):
    """cgdo and cgso (F/m), toxe (m) and epsrox of a device from the kit's model cards at a corner.

    The discrete corner file sets overlap_mult and toxe_mult and includes the cards. At tt they give
    the same cgdo and toxe as the combined models that the benches simulate."""
    folder = capplan.kit_folder(kit_root)
    model = device_model(KIT, device)
    corner_path = folder / CARDS / f"{model}__{corner}_discrete.corner.spice"
    where = capplan.relative(corner_path, folder)
    settings = {name.lower(): float(value) for name, value in spice.GLOBALS.items()}

    # corner parameters and included cards
    written = {}
    cards = []
    for line in capplan.statements(corner_path):
        head = line.split(None, 1)[0].lower()
        if head == ".param":
            for name, raw in capplan.ASSIGNMENT.findall(line[len(head):]):
                written[name.lower()] = raw
        elif head.startswith(".inc"):
            match = capplan.INCLUDE.match(line)
            if match:
                included = (corner_path.parent / match.group(1)).resolve()
                cards += [card for card in capplan.statements(included)
                          if card.lower().startswith(f".model {model}__model.")]

    def lookup(name):
        if name in settings:
            return settings[name]
        if name not in written:
            raise InputError(f"kit: {name} is not set in {where}")
        return capplan.spice_value(name, written[name], where)

    # the same four values in every bin
    if not cards:
        raise InputError(f"kit: {where} includes no {model} model cards")
    values = {}
    for card in cards:
        fields = {name.lower(): raw for name, raw in capplan.ASSIGNMENT.findall(card)}
        for key in ("cgdo", "cgso", "toxe", "epsrox"):
            if key not in fields:
                raise InputError(f"kit: a {model} card through {where} has no {key}")
            value = evaluate(fields[key], lookup, f"{where}, {key}")
            if not math.isclose(values.setdefault(key, value), value, rel_tol=1e-9):
                raise InputError(f"kit: the {model} bins through {where} differ in {key}")
    return values


def capacitance_figures(view, kit_root=None):
    """cgd = cgdo W and cin = (2/3 W L Cox + cgso W) / 2 of the inverting half of the pair.

    The tail is taken to follow half of vinn while vinp is held, so only half of vinn appears
    across the gate-source capacitance. The pair's sources hold the tail at 1/(2 gm), and its
    other loads, the tail drains and the pair's n-well to the substrate, are far higher in
    impedance at 1 kHz. The bench shows the tail at 0.499 of vinn.

    Both figures are rough by about 20 %. The pair runs in moderate inversion, where the model's
    gate charge is near 0.52 W L Cox rather than 2/3, so cin reads high. cgdo alone leaves out the
    fringe and bias-dependent overlap and the tail's movement under vout, so cgd reads low."""
    group = view["groups"]["inn"]
    width = group["units"] * group["w"] * 1e-6
    length = group["l"] * 1e-6
    kit = gate_parameters(group["model"], kit_root)
    cox = kit["epsrox"] * EPSILON_0 / kit["toxe"]
    gate_source = SATURATION_SHARE * width * length * cox + kit["cgso"] * width
    return {"cgd_ff": kit["cgdo"] * width * 1e15, "cin_ff": gate_source * (1 - TAIL_SHARE) * 1e15}


# COMPARISON

def compare(bench_values, hand, tolerance=TOLERANCE):
    rows = []
    for name, hand_value in hand.items():
        if name not in bench_values:
            raise InputError(f"the bench printed no {name}")
        bench_value = bench_values[name]
        linear = (lambda v: 10 ** (v / 20)) if name.endswith("_db") else (lambda v: v)
        error = linear(bench_value) / linear(hand_value) - 1
        rows.append((name, bench_value, hand_value, error, abs(error) <= tolerance))
    return rows


def run(bench="bench/ota/ota.sp", netlist="netlist/ota.spice", view_path="design/ota.json", folder="build/crosscheck"):
    view = read_view(view_path)

    # bench and operating point
    title, body, _ = split_bench(bench)
    bench_values = spice.figures(spice.run(compose(title, body, netlist), Path(folder) / "bench"))
    deck, saved = operating_point_deck(bench, netlist, view)
    point = spice.figures(spice.run(deck, Path(folder) / "op"))

    # against the hand figures
    return (compare(bench_values, hand_figures(point, saved, view))
            + compare(bench_values, capacitance_figures(view), CAPACITANCE_TOLERANCE))


# COMMAND

def main():
    rows = run()
    print(f"{'figure':10s} {'bench':>10s} {'hand':>10s} {'error':>8s}")
    for name, bench_value, hand_value, error, good in rows:
        print(f"{name:10s} {bench_value:10.3f} {hand_value:10.3f} {100 * error:7.2f} % {'ok' if good else 'OFF'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
