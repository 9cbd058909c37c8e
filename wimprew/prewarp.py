import math
from dataclasses import dataclass
from pathlib import Path

import numpy
import sympy

from . import InputError
from .inputs import Fields, load, read_json, write_json

KINDS = ("nagaraj86", "ki89")

NOTCH_HZ = 50.0
NOTCH_LIMIT_PERCENT = 0.15      # the finite-gain and OTA line of the notch budget, at every corner
ROOT_AGREEMENT = 1e-9    # relative, numpy's root against sympy's exact one
BIQUAD = {"C1", "C2", "C3", "C4", "C5", "C6", "C7", "Ch1"}


@dataclass(frozen=True)
class Integrator:
    name: str
    kind: str
    integrating: str
    c2: float
    holding: float | None        # None: the holding capacitor is the prewarped C2 (Ki-89)
    inputs: dict
    summing_node: float = 0.0

    @property
    def input_sum(self):
        return sum(self.inputs.values()) + self.summing_node


# INPUT

DESIGN_KEYS = ("fs_hz", "gain", "capacitors", "integrator")
INTEGRATOR_KEYS = ("name", "kind", "integrating", "holding", "inputs", "summing_node")
TABLE_KEYS = ("generated", "source", "a0_db", "a0", "cin_ff", "cgd_ff", "lowest")
A0_TOLERANCE = 1e-5     # the table's rounded plain gains against its dB values


def _capacitor(values, name, item, key):
    if name not in values:
        item.fail(key, f"{name!r} is not in [capacitors]")
    return values[name]


def read_summing_node(item, entry, integrating, folder):
    """The integrator's summing-node capacitance in units: a number, or the name of the view that
    ``make summing`` writes from the extracted filter, which gives it by integrating capacitor."""
    if "summing_node" not in entry:
        return 0.0
    if not isinstance(entry["summing_node"], str):
        return item.number("summing_node", low=0.0)
    view_path = folder / item.text("summing_node")
    view = Fields(read_json(view_path), source=view_path)
    table = view.table("summing_node_units")
    if integrating not in table.data:
        table.fail(integrating, "missing")
    return table.number(integrating, low=0.0)


def read_design(path, summing_nodes=True):
    """Read the prewarp inputs; every error names the file, the table and the key.

    summing_nodes=False reads every summing-node capacitance as 0, for the study that measures them."""
    path = Path(path)
    fields = Fields(load(path), source=path).only(*DESIGN_KEYS)
    fs_hz = fields.number("fs_hz", above=0.0)

    # capacitors
    table = fields.table("capacitors")
    capacitors = {name: table.number(name, above=0.0) for name in table.data}
    if not capacitors:
        fields.fail("capacitors", "empty")

    # integrators
    entries = fields.data.get("integrator")
    if not isinstance(entries, list) or not entries:
        fields.fail("integrator", "missing, at least one [[integrator]] is needed")
    integrators = []
    roles = {}
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            fields.fail(f"integrator[{index}]", "must be a table")
        item = Fields(entry, f"integrator[{index}].", path)
        name = item.text("name")
        for other, earlier in enumerate(integrators):
            if earlier.name == name:
                item.fail("name", f"{name!r} is also integrator[{other}].name")
        item.prefix = f"integrator.{name}."
        item.only(*INTEGRATOR_KEYS)

        # kind and capacitors
        kind = item.text("kind")
        if kind not in KINDS:
            item.fail("kind", f"unknown kind {kind!r}, expected one of {', '.join(KINDS)}")
        integrating = item.text("integrating")
        c2 = _capacitor(capacitors, integrating, item, "integrating")
        holding_name = item.text("holding")
        if kind == "ki89":
            if holding_name != integrating:
                item.fail("holding", f"a Ki-89 integrator holds on its integrating capacitor {integrating!r}, "
                                     f"not {holding_name!r}")
            holding = None
        else:
            if holding_name == integrating:
                item.fail("holding", "a Nagaraj-86 integrator needs its own holding capacitor")
            holding = _capacitor(capacitors, holding_name, item, "holding")
        names = item.names("inputs")
        inputs = {n: _capacitor(capacitors, n, item, "inputs") for n in names}
        summing_node = read_summing_node(item, entry, integrating, path.parent) if summing_nodes else 0.0

        # one place per capacitor
        places = [("integrating", integrating)] + ([("holding", holding_name)] if kind != "ki89" else []) + [
            ("inputs", n) for n in names]
        for key, capacitor in places:
            here = f"integrator.{name}.{key}"
            if capacitor in roles:
                item.fail(key, f"{capacitor!r} is also in {roles[capacitor]}")
            roles[capacitor] = here
        integrators.append(Integrator(name, kind, integrating, c2, holding, inputs, summing_node))

    # unused capacitors
    for name in capacitors:
        if name not in roles:
            table.fail(name, "is used by no integrator")

    gain = read_gain(fields.table("gain"), path.parent)
    return {"path": str(path), "fs_hz": fs_hz, "capacitors": capacitors,
            "integrators": integrators, "gain": gain}


def read_gain(fields, folder):
    """A0 as one value, or the gain table of the ota bench with the corner to prewarp at.

    The table also holds the OTA's input and gate-drain capacitances per corner, which are turned
    into units of the MiM unit at that corner's res and cap, as the corners file gives them.
    """
    if "a0" in fields.data:
        if "table" in fields.data:
            fields.fail("", "a0 and table exclude each other, give one")
        fields.only("a0")
        a0 = fields.number("a0")
        if not a0 > 1.0:
            fields.fail("a0", f"must be above 1, not {a0:g}")
        return given_gain(a0)
    if "table" not in fields.data:
        fields.fail("", "needs a0 or table")
    fields.only("table", "corner", "corners")
    table_path = folder / fields.text("table")
    corner = fields.text("corner")
    corners_path = folder / fields.text("corners")
    table, capacitances_ff = read_table(table_path)
    if corner not in table:
        fields.fail("corner", f"{corner!r} is not a corner of {table_path}")
    units = unit_capacitances(corners_path, table, table_path)
    capacitances = {name: {"cin": cin / units[name], "cgd": cgd / units[name], "cin_ff": cin, "cgd_ff": cgd,
                           "unit_ff": units[name]}
                    for name, (cin, cgd) in capacitances_ff.items()}
    return {"a0": table[corner], "corner": corner, "table": table, "table_path": str(table_path),
            "cin": capacitances[corner]["cin"],
            "cgd": capacitances[corner]["cgd"], "capacitances": capacitances}


def given_gain(a0):
    """One A0 and no OTA capacitances, as for the paper's worked example."""
    return {"a0": a0, "corner": None, "table": {}, "table_path": None, "cin": 0.0, "cgd": 0.0, "capacitances": {}}


def read_table(path):
    """A0 per corner (as a plain gain) and the OTA's capacitances (fF), from the view of `wimprew gain`."""
    data = read_json(path)
    if not isinstance(data, dict):
        raise InputError(f"{path}: must be a JSON object, not {type(data).__name__}")
    fields = Fields(data, source=path).only(*TABLE_KEYS)
    gains = fields.table("a0_db")
    if not gains.data:
        fields.fail("a0_db", "empty")
    table = {}
    for corner in gains.data:
        value = gains.number(corner)
        if value <= 0.0:
            gains.fail(corner, f"A0 of {value:g} dB is not above a gain of 1")
        table[corner] = 10 ** (value / 20)

    # corners of the other tables
    found = {}
    for key in ("a0", "cin_ff", "cgd_ff"):
        if key == "a0" and key not in data:
            continue
        entries = fields.table(key)
        for corner in entries.data:
            if corner not in table:
                entries.fail(corner, "is not a corner of a0_db")
        found[key] = {corner: entries.number(corner, low=0.0) for corner in table}
    for corner, value in found.get("a0", {}).items():
        if abs(value / table[corner] - 1) > A0_TOLERANCE:
            fields.fail(f"a0.{corner}", f"{value:g} disagrees with a0_db.{corner} ({table[corner]:.3f})")
    if "lowest" in data:
        lowest = fields.text("lowest")
        if lowest != min(table, key=table.get):
            fields.fail("lowest", f"{lowest!r} is not the corner of the lowest a0_db")
    return table, {corner: (found["cin_ff"][corner], found["cgd_ff"][corner]) for corner in table}


def unit_capacitances(corners_path, table, table_path):
    """fF of one MiM unit at each corner of the table, from the corner's res and cap.

    The table must hold every corner of the corners file, so that the corner check misses none.
    """
    from . import capplan
    from .charge import corners as read_corners
    corners = read_corners(corners_path)
    for corner in corners:
        if corner not in table:
            raise InputError(f"{table_path}: a0_db: corner {corner!r} of {corners_path} is missing")
    nominal, passive = None, None
    units = {}
    for corner in table:
        if corner not in corners:
            raise InputError(f"{table_path}: a0_db.{corner}: not a corner of {corners_path}")
        res, cap = corners[corner]["res"], corners[corner]["cap"]
        if cap is None:
            nominal = nominal or capplan.nominal_parameters()
            parameters = nominal
        else:
            passive = passive or capplan.corner_parameters()
            name = f"res_{res}__cap_{cap}"
            if name not in passive:
                raise InputError(f"{corners_path}: corner {corner}: the kit has no {name} parameters")
            parameters = passive[name]
        units[corner] = capplan.capacitance(capplan.UNIT_UM, capplan.UNIT_UM, parameters)
    return units


# PREWARPED C2

def quadratic(integrator, a0):
    """Coefficients of (2), read with the factor C2p restored on its C2 term."""
    holding = integrator.holding if integrator.holding is not None else 0.0
    inputs = integrator.input_sum
    return (1 + 1 / a0, (holding + inputs) / a0 - integrator.c2, holding * inputs / a0 ** 2)


def exact_numpy(integrator, a0):
    if integrator.kind == "ki89":
        coefficients = (1 + 1 / a0, integrator.input_sum / a0 - integrator.c2)
    else:
        coefficients = quadratic(integrator, a0)
    roots = numpy.roots(coefficients)
    return float(max(roots.real))


def exact_sympy(integrator, a0):
    """The larger root of (2), or of (10) for Ki-89, solved from exact rationals of the inputs.

    Every float converts to its exact binary value, because nsimplify's rounding of 1/A0 lost the
    root for A0 above about 1.25e7.
    """
    c2p = sympy.Symbol("c2p")
    exact = sympy.Rational
    gain = exact(a0)
    c2 = exact(integrator.c2)
    inputs = sum((exact(value) for value in integrator.inputs.values()), exact(integrator.summing_node))
    if integrator.kind == "ki89":
        # alpha of (10) is linear in C2p, so the exact value solves a first-order equation
        equation = sympy.Eq(c2p + (c2p + inputs) / gain, c2)
    else:
        holding = exact(integrator.holding)
        equation = sympy.Eq((1 + 1 / gain) * c2p ** 2 + ((holding + inputs) / gain - c2) * c2p
                            + holding * inputs / gain ** 2, 0)
    roots = [sympy.re(root) for root in sympy.solve(equation, c2p)]
    return float(max(roots).evalf(30))


def closed(integrator, a0):
    """(3) for Nagaraj-86, (11) for Ki-89."""
    holding = integrator.holding if integrator.kind == "nagaraj86" else 0.0
    return (integrator.c2 - (holding + integrator.input_sum) / a0) / (1 + 1 / a0)


def first_order(integrator, a0):
    """(4) for Nagaraj-86, (12) for Ki-89."""
    return integrator.c2 * (1 - loss_factor(integrator) / a0)


def loss_factor(integrator):
    """1 + Kh + sum K for Nagaraj-86, 1 + sum K for Ki-89, with K relative to the ideal C2."""
    ratio = integrator.input_sum / integrator.c2
    if integrator.kind == "nagaraj86":
        ratio += integrator.holding / integrator.c2
    return 1 + ratio


# GAIN AND PHASE ERRORS

def errors(integrator, a0, delta, omega_t):
    """Gain and phase errors at A = a0 + delta, with and without the prewarp.

    The phase errors divide by tan(wT/2) in every form. (7) as copied multiplies by it,
    which disagrees with (9), (14), (16) and with the phase of 1/(1 - beta z^-1).
    """
    a = a0 + delta
    factor = loss_factor(integrator)
    k = integrator.input_sum / integrator.c2
    half = math.tan(omega_t / 2)
    if integrator.kind == "nagaraj86":
        kh = integrator.holding / integrator.c2
        prewarped_phase = ((1 - (kh + k) / a) * k
                           / (2 * a ** 2 * (1 + 1 / a) * (1 - kh / a) * (1 - k / a) * half))
        plain_phase = k / (2 * a ** 2 * (1 + (1 + k) / a) * (1 + (1 + kh) / a) * half)
    else:
        prewarped_phase = k / (2 * a ** 2 * (1 + 2 / a) * half)
        plain_phase = k / (2 * a ** 2 * (1 + 2 / a) * (1 + (1 + k) / a) * half)
    return {
        "a": a,
        "gain_prewarped": factor * (1 - delta / a0) * delta / a0 ** 2,
        "gain_plain": factor * (1 - delta / a0) / a0,
        "phase_prewarped": prewarped_phase,
        "phase_plain": plain_phase,
    }


def reduction(integrator, a0, delta, omega_t):
    figures = errors(integrator, a0, delta, omega_t)
    return abs(figures["gain_plain"] / figures["gain_prewarped"])


# CORNER CHECK

def summing_inputs(design):
    """Each integrator's summing-node capacitance in units, by its integrating capacitor."""
    return {integrator.integrating: integrator.summing_node for integrator in design["integrators"]
            if integrator.summing_node}


def corner_check(values, gain, fs_hz, typical="tt", summing=None):
    """The z-model notch at every corner, each with its own A0 and OTA capacitances; flags a notch
    more than NOTCH_LIMIT_PERCENT from 50 Hz."""
    from . import zmodel
    table, capacitances = gain["table"], gain["capacitances"]
    if typical not in table:
        raise InputError(f"gain.table: no {typical!r} corner to compare against")
    rows = []
    for corner, a in table.items():
        if corner not in capacitances:
            raise InputError(f"gain.table: corner {corner} has no OTA capacitances")
        parts = capacitances[corner]
        response = zmodel.Response(zmodel.biquad_network(values, a, a, cin=parts["cin"], cgd=parts["cgd"],
                                                         summing=summing), fs_hz)
        frequency = float(zmodel.notch(response)[0])
        shift = 100 * (frequency / NOTCH_HZ - 1)
        rows.append({"corner": corner, "a0": a, "cin_ff": parts["cin_ff"], "cgd_ff": parts["cgd_ff"],
                     "notch_hz": frequency, "shift_percent": shift, "flagged": abs(shift) > NOTCH_LIMIT_PERCENT})
    worst = max(rows, key=lambda row: abs(row["shift_percent"]))
    return {"rows": rows, "worst": worst["corner"], "limit_percent": NOTCH_LIMIT_PERCENT}


def refuse_flagged(result, gain):
    """A corner outside the corner check's limit stops the command before anything is written."""
    check = result.get("corner_check")
    if not check:
        return
    flagged = sorted((row for row in check["rows"] if row["flagged"]), key=lambda row: -abs(row["shift_percent"]))
    if flagged:
        corners = ", ".join(f"{row['corner']} ({row['shift_percent']:+.4f} %)" for row in flagged)
        raise InputError(f"{gain['table_path']}: a0_db: the z-model notch is more than {check['limit_percent']:g} % "
                         f"from {NOTCH_HZ:g} Hz at corner {corners}")


# PREWARP FOR THE OTA'S CAPACITANCES

def biquad_figures(values, gain, fs_hz, cin=0.0, cgd=0.0, summing=None):
    """Notch and pole frequency of the biquad's z-model."""
    from . import zmodel
    response = zmodel.Response(zmodel.biquad_network(values, gain, gain, cin=cin, cgd=cgd, summing=summing), fs_hz)
    return numpy.array([zmodel.notch(response, 45.0, 55.0)[0], zmodel.pole_figures(response.poles(), fs_hz)[0]])


def ota_prewarp(design, closed_values, a0, cin, cgd, iterations=20):
    """C1 and C2 that give the biquad with the OTA's capacitances the notch and pole frequencies that
    the closed forms give without them. With no capacitance the closed forms stand as they are."""
    if cin == 0.0 and cgd == 0.0:
        return closed_values["C1"], closed_values["C2"]
    missing = BIQUAD - set(closed_values)
    if missing:
        raise InputError(f"{design['path']}: capacitors: {', '.join(sorted(missing))} missing, the OTA's "
                         "capacitances of the gain table are taken through the notch biquad's network")
    fs_hz = design["fs_hz"]
    summing = summing_inputs(design)
    target = biquad_figures(closed_values, a0, fs_hz, summing=summing)
    guess = numpy.array([closed_values["C1"], closed_values["C2"]])

    def miss(point):
        values = dict(closed_values, C1=point[0], C2=point[1])
        return biquad_figures(values, a0, fs_hz, cin, cgd, summing) - target

    for _ in range(iterations):
        error = miss(guess)
        if numpy.all(abs(error) < 1e-9 * target):
            return float(guess[0]), float(guess[1])
        jacobian = numpy.empty((2, 2))
        for column in range(2):
            step = numpy.zeros(2)
            step[column] = 1e-6 * guess[column]
            jacobian[:, column] = (miss(guess + step) - error) / step[column]
        guess = guess - numpy.linalg.solve(jacobian, error)
    raise InputError(f"{design['path']}: gain: the prewarp for cin {cin:g} and cgd {cgd:g} units did not converge "
                     f"in {iterations} steps")


# WHOLE DESIGN

def prewarp(design):
    a0 = design["gain"]["a0"]
    omega_t = 2 * math.pi * 50.0 / design["fs_hz"]
    result = {"source": design["path"], "a0": a0, "corner": design["gain"]["corner"], "integrators": {}}

    # exact roots, both ways
    for integrator in design["integrators"]:
        numeric = exact_numpy(integrator, a0)
        symbolic = exact_sympy(integrator, a0)
        if abs(numeric - symbolic) > ROOT_AGREEMENT * abs(symbolic):
            raise InputError(f"{design['path']}: integrator.{integrator.name}: numpy root {numeric!r} and sympy "
                             f"root {symbolic!r} disagree")
        if not symbolic > 0.0:
            raise InputError(f"{design['path']}: gain: at A0 {a0!r} the prewarped {integrator.integrating} of "
                             f"integrator.{integrator.name} is {symbolic:.6g}, not above 0")
        result["integrators"][integrator.name] = {
            "kind": integrator.kind,
            "integrating": integrator.integrating,
            "c2": integrator.c2,
            "exact": numeric,
            "exact_sympy": symbolic,
            "closed": closed(integrator, a0),
            "first_order": first_order(integrator, a0),
            "errors_at_50hz": {label: errors(integrator, a0, delta, omega_t)
                               for label, delta in (("minus_8_percent", -0.08 * a0),
                                                    ("plus_8_percent", 0.08 * a0))},
        }

    # OTA capacitances
    closed_values = prewarped_values(design, result, "closed")
    cin, cgd = design["gain"]["cin"], design["gain"]["cgd"]
    first, second = ota_prewarp(design, closed_values, a0, cin, cgd)
    for integrator in design["integrators"]:
        chosen = {"C1": first, "C2": second}.get(integrator.integrating, closed_values[integrator.integrating])
        result["integrators"][integrator.name]["ota"] = chosen
    result["ota"] = {"cin": cin, "cgd": cgd}

    # corner check
    if design["gain"]["table"]:
        result["corner_check"] = corner_check(prewarped_values(design, result), design["gain"], design["fs_hz"],
                                              design["gain"]["corner"], summing_inputs(design))
    return result


def prewarped_values(design, result, form="ota"):
    """The ideal capacitor set with every integrating capacitor (and a Ki-89 holding one) prewarped.

    "ota" takes the OTA's capacitances into account, "closed" is the paper's closed form alone."""
    values = dict(design["capacitors"])
    for integrator in design["integrators"]:
        values[integrator.integrating] = result["integrators"][integrator.name][form]
    return values


def write(result, path):
    write_json(result, path)


# Z-MODEL FIGURES OF THE PREWARPED DESIGN

def integrator_gain_error(integrator, c2, gain, omega_t):
    """Gain error at w of one integrator drawn with c2, from its alpha and beta."""
    from . import zmodel
    k_sum = integrator.input_sum / c2
    if integrator.kind == "nagaraj86":
        alpha, beta = zmodel.nagaraj_alpha_beta(k_sum, integrator.holding / c2, gain)
    else:
        alpha, beta = zmodel.ki_alpha_beta(k_sum, gain)
    w = complex(math.cos(omega_t), -math.sin(omega_t))
    real = (1 / c2) * alpha / (1 - beta * w)
    ideal = (1 / integrator.c2) / (1 - w)
    return abs(real / ideal) - 1


def zmodel_reduction(integrator, a0, delta, omega_t):
    """Ratio of the plain to the prewarped gain error at A = a0 + delta, from alpha and beta."""
    plain = integrator_gain_error(integrator, integrator.c2, a0 + delta, omega_t)
    prewarped = integrator_gain_error(integrator, closed(integrator, a0), a0 + delta, omega_t)
    return abs(plain / prewarped)
