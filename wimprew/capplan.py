import functools
import math
import re
from pathlib import Path

from . import InputError
from .inputs import Fields, is_number, read_json, write_json
from .kit import folder as kit_root_folder
from .spice import NUMBER

KIT = "sky130"
LIBRARY = "libs.tech/ngspice/sky130.lib.spice"
NOMINAL = "tt"
RESCAP = "libs.tech/ngspice/r+c"
MODEL_FILE = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
PARAMETERS = ("camimc", "cpmimc", "m3_dw", "tol_m3")

# C is computed here from these definitions, so a kit that defines them otherwise is refused
FORMULAS = {
    "wc": "w+m3_dw*1e6+tol_m3*1e6",
    "lc": "l+m3_dw*1e6+tol_m3*1e6",
    "carea": "camimc*(wc)*(lc)",
    "cperim": "cpmimc*((wc)+(lc))*2",
}

UNIT_UM = 10.0
GRID_UM = 0.005
# Magic's MiM generator clamps a shorter length to 2 um without a word
SHORTEST_UM = 2.0
LONGEST_UM = 30.0

# Ki-89 holding capacitor, drawn on its own as a copy of the prewarped integrating one
HOLDING = {"Ch2": "C2"}
DUMMY = "dummy"
PLAN_KEYS = ("generated", "model", "parameters", "parameters_from", "unit", "grid_um", "threshold", "capacitors",
             "array", "map")
CAPACITOR_KEYS = ("value", "units", "piece_um", "realised")
# The prewarp's notch search resolves C1 and C2 to about 2e-9 of their value, so their last digits
# follow the host's floating point (4.4e-8 units between two hosts of this machine kind). The plan
# records every value to 1e-5 units, which leaves a rebuild on another host about one chance in 200
# per prewarped value of landing across a rounding step. The pieces are drawn from the unrounded value.
VALUE_DIGITS = 5
PREWARP_KEYS = ("source", "a0", "corner", "integrators", "ota", "corner_check", "zmodel", "values", "paper")
GENERATED = "by wimprew plan (wimprew.capplan) from the prewarped values; renew with make renew, do not edit"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(rf"^({NUMBER})(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s,]+)")
INCLUDE = re.compile(r"^\.inc\w*\s+[\"']?([^\"'\s]+)", re.I)
LIBRARY_CALL = re.compile(r"^\.lib\s+[\"']?([^\"'\s]+)[\"']?\s+(\S+)", re.I)


# KIT FILES

def kit_folder(kit_root=None):
    return Path(kit_root) if kit_root is not None else kit_root_folder(KIT)


def statements(path):
    """Logical lines of a SPICE file: comments dropped, '+' lines joined."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"kit: {path} is missing")
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line or line[0] == "*":
            continue
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if not line:
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def section(path, name):
    lines = statements(path)
    start = next((i for i, line in enumerate(lines) if line.split()[:2] == [".lib", name]), None)
    if start is None:
        raise InputError(f"kit: {path} has no section {name!r}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".endl")), len(lines))
    return lines[start + 1:end]


def collect(lines, path, found, seen):
    """Last definition of each wanted parameter, with its file, following .include and .lib calls."""
    folder = Path(path).parent
    for line in lines:
        head = line.split(None, 1)[0].lower()
        if head == ".param":
            for name, raw in ASSIGNMENT.findall(line[len(head):]):
                if name.lower() in PARAMETERS:
                    found[name.lower()] = (raw, path)
        elif head.startswith(".inc"):
            match = INCLUDE.match(line)
            included = (folder / match.group(1)).resolve() if match else None
            if included is not None and included not in seen:
                seen.add(included)
                collect(statements(included), included, found, seen)
        elif head == ".lib":
            match = LIBRARY_CALL.match(line)
            if match:
                called = (folder / match.group(1)).resolve()
                collect(section(called, match.group(2)), called, found, seen)


def spice_value(name, raw, where):
    text = raw.strip("'{} ")
    match = SPICE_NUMBER.match(text)
    if not match:
        raise InputError(f"kit: {name} = {raw!r} in {where} is not a plain number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def relative(path, folder):
    try:
        return str(Path(path).resolve().relative_to(Path(folder).resolve()))
    except ValueError:
        return Path(path).name


@functools.lru_cache(maxsize=None)
def read_parameters(folder, library, section_name, files):
    """Values of the wanted parameters and the kit file each came from."""
    found = {}
    seen = set()
    if library:
        path = Path(folder) / library
        collect(section(path, section_name), path, found, seen)
    for name in files:
        path = (Path(folder) / name).resolve()
        seen.add(path)
        collect(statements(path), path, found, seen)
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        where = f"{library} section {section_name}" if library else ", ".join(files)
        raise InputError(f"kit: {', '.join(missing)} not found through {where}")
    values = {name: spice_value(name, *found[name]) for name in PARAMETERS}
    files = {name: relative(found[name][1], folder) for name in PARAMETERS}
    return values, files


def nominal_parameters(kit_root=None):
    """camimc, cpmimc, m3_dw and tol_m3 as the kit's typical corner sets them (SI, as written)."""
    values, _ = read_parameters(str(kit_folder(kit_root)), LIBRARY, NOMINAL, ())
    return dict(values)


def nominal_files(kit_root=None):
    _, files = read_parameters(str(kit_folder(kit_root)), LIBRARY, NOMINAL, ())
    return dict(files)


def corner_parameters(kit_root=None):
    """The same parameters for every cap_high and cap_low r+c file of the kit."""
    folder = kit_folder(kit_root)
    files = sorted(path for path in (folder / RESCAP).glob("*cap_*.spice")
                   if re.search(r"cap_(high|low)\.spice$", path.name))
    if not files:
        raise InputError(f"kit: no cap_high or cap_low files in {RESCAP}")
    corners = {}
    for path in files:
        linear = path.with_name(path.stem + "__lin.spice")
        names = tuple(relative(name, folder) for name in (path, linear) if name.is_file())
        corners[path.stem] = dict(read_parameters(str(folder), None, None, names)[0])
    return corners


def check_model(kit_root=None):
    """Refuse a MiM model whose C is no longer the area and perimeter sum this module computes."""
    path = kit_folder(kit_root) / MODEL_FILE
    lines = statements(path)
    if not any(line.lower().split()[:2] == [".subckt", MODEL] for line in lines):
        raise InputError(f"kit: {MODEL_FILE} does not define {MODEL}")
    defined = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, raw in ASSIGNMENT.findall(line[len(".param"):]):
                defined[name] = raw.strip("'{}").replace(" ", "")
    for name, formula in FORMULAS.items():
        if defined.get(name) != formula:
            raise InputError(f"kit: {MODEL} sets {name} = {defined.get(name)!r}, the plan expects {formula!r}")


# MODEL

def bias_um(parameters):
    return (parameters["m3_dw"] + parameters["tol_m3"]) * 1e6


def capacitance(w, l, parameters):
    """C of one cap_mim_m3_1 in fF, w and l drawn in um."""
    wc = w + bias_um(parameters)
    lc = l + bias_um(parameters)
    return 1e15 * (parameters["camimc"] * wc * lc + parameters["cpmimc"] * 2 * (wc + lc))


def length_for(value_ff, parameters):
    """Drawn length of a unit-wide piece of value_ff, off the grid."""
    wc = UNIT_UM + bias_um(parameters)
    per_um = 1e15 * (parameters["camimc"] * wc + 2 * parameters["cpmimc"])
    fixed = 1e15 * 2 * parameters["cpmimc"] * wc
    return (value_ff - fixed) / per_um - bias_um(parameters)


def on_grid(length):
    return round(round(length / GRID_UM) * GRID_UM, 3)


def threshold(parameters):
    """Fraction of a unit below which a piece would be shorter than the generator allows."""
    return capacitance(UNIT_UM, SHORTEST_UM, parameters) / capacitance(UNIT_UM, UNIT_UM, parameters)


def realised_values(plan):
    """Each capacitor's drawn value, in units, as the plan realises it."""
    return {name: entry["realised"] for name, entry in plan["capacitors"].items()}


def realised(units, piece, parameters):
    """C in fF of whole units plus a piece (length in um, or None)."""
    value = units * capacitance(UNIT_UM, UNIT_UM, parameters)
    if piece is not None:
        value += capacitance(UNIT_UM, piece, parameters)
    return value


def check_length(name, length):
    if not SHORTEST_UM <= length <= LONGEST_UM:
        raise InputError(f"{name}: piece of {length:.3f} um is outside {SHORTEST_UM:g} to {LONGEST_UM:g} um")


# SPLIT INTO UNITS

def split(name, value, parameters):
    """Whole units and the piece length (None without one) for a value in units.

    A fraction under the threshold is drawn as one lengthened unit of 1 + fraction.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise InputError(f"{name}: {value!r} is not a capacitor value above 0")
    unit = capacitance(UNIT_UM, UNIT_UM, parameters)
    whole = round(value)
    if whole >= 1 and on_grid(length_for((1 + abs(value - whole)) * unit, parameters)) == UNIT_UM:
        return whole, None

    units = math.floor(value)
    fraction = value - units
    if fraction < threshold(parameters):
        if units == 0:
            raise InputError(f"{name}: {value:g} units needs a piece of {length_for(value * unit, parameters):.3f} um, "
                             f"under {SHORTEST_UM:g} um, and has no unit to lengthen; it cannot be drawn")
        units -= 1
        fraction += 1
    piece = on_grid(length_for(fraction * unit, parameters))
    check_length(name, piece)
    return units, piece


def with_holding(values, where="values"):
    values = dict(values)
    for holding, source in HOLDING.items():
        if source not in values:
            raise InputError(f"{where}.{source}: missing, {holding} is drawn as a copy of it")
        values[holding] = values[source]
    return values


# SITE MAP

def sites_of(item):
    return item["units"] + (item["piece_um"] is not None)


def fill(capacitors, rows, columns):
    """Common-centroid map of rows x columns sites, or None when the items do not fit.

    Sites are paired by point reflection through the centre. The single items (an odd unit, a
    piece) take the pairs nearest the centre, smallest capacitor first, and the centre site when the
    array has one. A capacitor with two single items takes both sites of one pair. The unit pairs
    then go outwards, each to the capacitor that has placed the smallest share of its pairs so far,
    so that every capacitor spreads over the whole array. Left-over sites are dummies.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda site: ((site[0] - centre[0]) ** 2 + (site[1] - centre[1]) ** 2, site))
    middle = None
    pairs = []
    taken = set()
    for site in order:
        mirror = (rows - 1 - site[0], columns - 1 - site[1])
        if site == mirror:
            middle = site
        elif site not in taken:
            taken.update((site, mirror))
            pairs.append((site, mirror))

    grid = [[DUMMY] * columns for _ in range(rows)]
    loners, doubles, unit_pairs = [], [], {}
    for name, item in capacitors.items():
        singles = item["units"] % 2 + (item["piece_um"] is not None)
        if singles == 1:
            loners.append(name)
        elif singles == 2:
            doubles.append(name)
        unit_pairs[name] = item["units"] // 2
    loners.sort(key=lambda name: (sites_of(capacitors[name]), name))

    # singles nearest the centre
    if middle is not None and loners:
        grid[middle[0]][middle[1]] = loners.pop(0)
    slots = iter(pairs)
    groups = [loners[i:i + 2] for i in range(0, len(loners), 2)] + [[name, name] for name in doubles]
    for group in groups:
        slot = next(slots, None)
        if slot is None:
            return None
        for (r, c), name in zip(slot, group):
            grid[r][c] = name

    # unit pairs outwards
    placed = dict.fromkeys(unit_pairs, 0)
    for _ in range(sum(unit_pairs.values())):
        slot = next(slots, None)
        if slot is None:
            return None
        name = min((name for name in unit_pairs if placed[name] < unit_pairs[name]),
                   key=lambda name: (placed[name] / unit_pairs[name], -unit_pairs[name], name))
        placed[name] += 1
        for r, c in slot:
            grid[r][c] = name
    return grid


def site_map(capacitors):
    """The filled array inside one ring of dummies, as close to square as fits."""
    needed = sum(sites_of(item) for item in capacitors.values())
    shapes = sorted((rows * columns, columns - rows, rows, columns)
                    for rows in range(1, needed + 2) for columns in (rows, rows + 1) if rows * columns >= needed)
    for _, _, rows, columns in shapes:
        grid = fill(capacitors, rows, columns)
        if grid is not None:
            ring = [DUMMY] * (columns + 2)
            return [ring] + [[DUMMY] + row + [DUMMY] for row in grid] + [ring]
    raise InputError(f"plan: {needed} sites found no array")


# PLAN

def plan(values, kit_root=None, where="values"):
    """The units, pieces and site map of every capacitor; raises before anything is written."""
    from .notch import CAPACITOR_NETS
    for name in values:
        if name not in CAPACITOR_NETS or name in HOLDING:
            known = ", ".join(name for name in CAPACITOR_NETS if name not in HOLDING)
            raise InputError(f"{where}.{name}: not a capacitor of the filter's schematic ({known})")
    folder = kit_folder(kit_root)
    check_model(folder)
    parameters = nominal_parameters(folder)
    unit = capacitance(UNIT_UM, UNIT_UM, parameters)
    capacitors = {}
    for name, value in with_holding(values, where).items():
        units, piece = split(f"{where}.{name}", value, parameters)
        capacitors[name] = {"value": round(value, VALUE_DIGITS), "units": units, "piece_um": piece,
                            "realised": realised(units, piece, parameters) / unit}
    rows = site_map(capacitors)
    return {
        "generated": GENERATED,
        "model": MODEL,
        "parameters": parameters,
        "parameters_from": {"library": f"{LIBRARY} section {NOMINAL}", "files": nominal_files(folder)},
        "unit": {"w_um": UNIT_UM, "l_um": UNIT_UM, "value_ff": unit},
        "grid_um": GRID_UM,
        "threshold": threshold(parameters),
        "capacitors": capacitors,
        "array": {"rows": len(rows) - 2, "columns": len(rows[0]) - 2,
                  "sites": (len(rows) - 2) * (len(rows[0]) - 2), "ring": 1},
        "map": rows,
    }


def ratio(plan, numerator, denominator, parameters):
    """Product of the numerator capacitors over that of the denominator ones, at one parameter set."""
    def product(names):
        result = 1.0
        for name in names:
            item = plan["capacitors"][name]
            result *= realised(item["units"], item["piece_um"], parameters)
        return result
    return product(numerator) / product(denominator)


def corner_errors(plan, numerator, denominator, kit_root=None):
    """Relative change of a ratio from its nominal value, per cap_high and cap_low corner."""
    nominal = ratio(plan, numerator, denominator, plan["parameters"])
    return {corner: ratio(plan, numerator, denominator, parameters) / nominal - 1
            for corner, parameters in corner_parameters(kit_root).items()}


# VIEW

def check(plan, where="plan"):
    """Refuse a plan whose fields, pieces or map do not hold together."""
    if not isinstance(plan, dict):
        raise InputError(f"{where}: must be a JSON object")
    fields = Fields(plan, source=where).only(*PLAN_KEYS)
    fields.text("generated")
    fields.value("map")
    for key, names in (("parameters", PARAMETERS), ("unit", ("w_um", "l_um", "value_ff"))):
        table = fields.table(key).only(*names)
        for name in names:
            table.number(name)

    from .notch import CAPACITOR_NETS
    capacitors = fields.table("capacitors")
    if not capacitors.data:
        fields.fail("capacitors", "empty")
    for name in capacitors.data:
        if name not in CAPACITOR_NETS:
            capacitors.fail(name, "not a capacitor of the filter's schematic")
        item = capacitors.table(name).only(*CAPACITOR_KEYS)
        item.number("value", above=0.0)
        item.number("realised", above=0.0)
        item.count("units", low=0)
        if item.value("piece_um") is not None:
            check_length(item.where("piece_um"), item.number("piece_um"))
    capacitors = plan["capacitors"]

    rows = plan["map"]
    if (not isinstance(rows, list) or not rows or not all(isinstance(row, list) for row in rows)
            or not all(isinstance(site, str) for row in rows for site in row)):
        raise InputError(f"{where}: map must be rows of capacitor names")
    if len({len(row) for row in rows}) != 1:
        raise InputError(f"{where}: map rows differ in length")
    ring = rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]
    if any(site != DUMMY for site in ring):
        raise InputError(f"{where}: map has no ring of dummies")
    counts = {}
    for row in rows:
        for site in row:
            if site != DUMMY and site not in capacitors:
                raise InputError(f"{where}: map names {site!r}, which is not a capacitor of the plan")
            counts[site] = counts.get(site, 0) + 1
    for name, item in capacitors.items():
        if counts.get(name, 0) != sites_of(item):
            raise InputError(f"{where}: {name} has {counts.get(name, 0)} sites in the map, "
                             f"{sites_of(item)} by its units and piece")
    return plan


def write(plan, path):
    write_json(check(plan), path)


def read_plan(path):
    return check(read_json(path), str(path))


def read_values(path):
    """The prewarped capacitor values of the view `wimprew prewarp` writes."""
    data = read_json(path)
    if not isinstance(data, dict):
        raise InputError(f"{path}: must be a JSON object, not {type(data).__name__}")
    table = Fields(data, source=path).only(*PREWARP_KEYS).table("values")
    return {name: table.number(name, above=0.0) for name in table.data}
