import cmath
import math
import re
from pathlib import Path

import numpy

from . import InputError

INTEGRATE, HOLD = 0, 1  # phase indices, phase 1 first


# ALPHA AND BETA

def nagaraj_alpha_beta(k_sum, k_hold, gain, form="circuit"):
    """alpha and beta of the Nagaraj-86 integrator, output read at the end of phase 2.

    "circuit" is the alpha of the rebuilt switch arrangement. "copied" is the alpha as it
    stands in the copied text, whose first factor has lost its 1 + term.
    """
    if form == "circuit":
        first = 1 + (1 + k_sum) / gain
    elif form == "copied":
        first = 1 + k_sum / gain
    else:
        raise InputError(f"nagaraj alpha: unknown form {form!r}")
    alpha = (1 + 1 / gain) / (first * (1 + (1 + k_hold) / gain))
    beta = 1 - alpha * k_sum / (gain ** 2 * (1 + 1 / gain))
    return alpha, beta


def ki_alpha_beta(k_sum, gain):
    """alpha and beta of the Ki-89 integrator, holding capacitor equal to C2, output read at the end of phase 1."""
    alpha = 1 / (1 + (1 + k_sum) / gain)
    beta = 1 - alpha * k_sum / (gain ** 2 * (1 + 2 / gain))
    return alpha, beta


def ota_alpha_error(kind, k_sum, k_hold, cin, cgd, gain):
    """First-order change of alpha from the op-amp's input and gate-drain capacitances.

    cin, cgd, k_sum (the switched inputs) and k_hold are relative to the integrating capacitor.
    The gate-drain term does not fall with the gain, and in the Nagaraj-86 integrator it grows
    with the inputs over the small holding capacitor.
    """
    if kind == "nagaraj86":
        factor = 2 + k_sum / k_hold
    elif kind == "ki89":
        factor = 2 + k_sum
    else:
        raise InputError(f"integrator: unknown kind {kind!r}")
    return -factor * (cgd + cin / gain)


# SWITCHED-CAPACITOR NETWORK

class Network:
    """Ideal switches, capacitors and VCVS amplifiers, settled at the end of every phase.

    A capacitor names the node of each plate in each phase; a plate on "g" is grounded (vcm)
    and a plate on a node of its own floats. An amplifier drives its output to -gain times its
    input node. Inputs are ideal sources.
    """

    def __init__(self, phases=2):
        self.phases = phases
        self.capacitors = []
        self.amplifiers = {}
        self.inputs = []

    def capacitor(self, name, value, *plates):
        if len(plates) != self.phases:
            raise InputError(f"capacitor {name}: needs plates for {self.phases} phases")
        if not value > 0:
            raise InputError(f"capacitor {name}: value must be above 0, not {value!r}")
        self.capacitors.append((name, float(value), plates))

    def amplifier(self, node_in, node_out, gain):
        if not gain > 1:
            raise InputError(f"amplifier {node_out}: gain must be above 1, not {gain!r}")
        self.amplifiers[node_out] = (node_in, float(gain))

    def source(self, name):
        self.inputs.append(name)

    def _phase(self, index):
        count = len(self.capacitors)

        # floating nodes of this phase
        nodes = []
        for _, _, plates in self.capacitors:
            for node in plates[index]:
                if node != "g" and node not in self.inputs and node not in self.amplifiers and node not in nodes:
                    nodes.append(node)
        for node_in, _ in self.amplifiers.values():
            if node_in not in nodes:
                nodes.append(node_in)
        position = {node: i for i, node in enumerate(nodes)}
        width = len(nodes) + len(self.inputs)

        def expression(node):
            row = numpy.zeros(width)
            if node == "g":
                return row
            if node in self.inputs:
                row[len(nodes) + self.inputs.index(node)] = 1.0
            elif node in self.amplifiers:
                node_in, gain = self.amplifiers[node]
                row[position[node_in]] = -gain
            else:
                row[position[node]] = 1.0
            return row

        # charge balance at every floating node
        charge_rows = numpy.zeros((len(nodes), width))
        previous = numpy.zeros((len(nodes), count))
        for k, (_, value, plates) in enumerate(self.capacitors):
            top, bottom = plates[index]
            if top == bottom:
                continue
            difference = value * (expression(top) - expression(bottom))
            if top in position:
                charge_rows[position[top]] += difference
                previous[position[top], k] += 1
            if bottom in position:
                charge_rows[position[bottom]] -= difference
                previous[position[bottom], k] -= 1

        # node voltages from old charges and inputs
        solve = numpy.linalg.solve(charge_rows[:, :len(nodes)], numpy.eye(len(nodes)))
        voltage_q = solve @ previous
        voltage_u = -solve @ charge_rows[:, len(nodes):]

        def node_map(node):
            row = expression(node)
            return row[:len(nodes)] @ voltage_q, row[:len(nodes)] @ voltage_u + row[len(nodes):]

        # new charge of every capacitor
        charge_q = numpy.zeros((count, count))
        charge_u = numpy.zeros((count, len(self.inputs)))
        for k, (_, value, plates) in enumerate(self.capacitors):
            top, bottom = plates[index]
            if top == bottom:
                continue
            top_q, top_u = node_map(top)
            bottom_q, bottom_u = node_map(bottom)
            charge_q[k] = value * (top_q - bottom_q)
            charge_u[k] = value * (top_u - bottom_u)
        return charge_q, charge_u, node_map

    def maps(self):
        return [self._phase(index) for index in range(self.phases)]


# THE BIQUAD

SUMMING_NODES = {"C1": "s1", "C2": "s2"}     # the summing node of the integrator on each capacitor

def ota_capacitances(network, node_in, node_out, cin=0.0, cgd=0.0):
    """The op-amp's input capacitance to vcm and its gate-drain capacitance, in units, in both phases."""
    for name, value in (("cin", cin), ("cgd", cgd)):
        if not (value >= 0.0 and math.isfinite(value)):
            raise InputError(f"{name} of {node_out}: must be 0 or above, not {value!r}")
    if cin:
        network.capacitor(f"Cin_{node_out}", cin, (node_in, "g"), (node_in, "g"))
    if cgd:
        network.capacitor(f"Cgd_{node_out}", cgd, (node_out, node_in), (node_out, node_in))


def biquad_network(values, gain_first, gain_second, v2_read=INTEGRATE, cin=0.0, cgd=0.0, c6_sample=INTEGRATE,
                   summing=None):
    """The notch biquad: Nagaraj-86 (v1) with C5, C6; Ki-89 (v2) with C3, C4 and an unswitched C7.

    values holds C1 to C7 and Ch1 as drawn (prewarped where the design is); Ch2 equals C2.
    v2_read=HOLD makes C4 and C5 take v2 at the end of phase 2, half a period late. cin and cgd
    are each OTA's input and gate-drain capacitances, in units. c6_sample=HOLD makes C6 sample vin
    at the end of phase 2 and give its charge in phase 1, the second review's first case.
    summing maps an integrating capacitor (C1, C2) to its integrator's summing-node capacitance in
    units, a grounded input on the summing node in phase 1 and on vcm in phase 2.
    """
    network = Network()
    network.source("vin")
    network.amplifier("x1", "v1", gain_first)
    network.amplifier("x2", "v2", gain_second)
    ota_capacitances(network, "x1", "v1", cin, cgd)
    ota_capacitances(network, "x2", "v2", cin, cgd)
    c = values
    # Nagaraj-86, s1 joined to x1 in phase 2
    network.capacitor("C1", c["C1"], ("s1", "v1"), ("x1", "v1"))
    network.capacitor("Ch1", c["Ch1"], ("x1", "s1"), ("x1", "g"))
    if c6_sample == INTEGRATE:
        network.capacitor("C6", c["C6"], ("vin", "s1"), ("g", "g"))
    else:
        network.capacitor("C6", c["C6"], ("s1", "g"), ("vin", "g"))
    if v2_read == INTEGRATE:
        network.capacitor("C5", c["C5"], ("v2", "s1"), ("g", "g"))
    else:
        network.capacitor("C5", c["C5"], ("s1", "g"), ("v2", "g"))
    # Ki-89, Ch2 equal to C2
    network.capacitor("C2", c["C2"], ("s2", "v2"), ("x2", "v2"))
    network.capacitor("Ch2", c["C2"], ("x2", "s2"), ("x2", "g"))
    network.capacitor("C3", c["C3"], ("g", "s2"), ("v1", "g"))
    if v2_read == INTEGRATE:
        network.capacitor("C4", c["C4"], ("v2", "s2"), ("g", "g"))
    else:
        network.capacitor("C4", c["C4"], ("s2", "g"), ("v2", "g"))
    network.capacitor("C7", c["C7"], ("vin", "s2"), ("vin", "x2"))
    for name, value in (summing or {}).items():
        if name not in SUMMING_NODES:
            raise InputError(f"summing-node capacitance of {name}: the biquad integrates on "
                             f"{' and '.join(SUMMING_NODES)} only")
        if not (value >= 0.0 and math.isfinite(value)):
            raise InputError(f"summing-node capacitance of {name}: must be 0 or above, not {value!r}")
        if value:
            node = SUMMING_NODES[name]
            network.capacitor(f"Cp_{node}", value, (node, "g"), ("g", "g"))
    return network


def integrator_network(kind, values, gain, unswitched=True, cin=0.0, cgd=0.0):
    """One integrator alone as its bench has it: the driven input and the others at vcm."""
    network = Network()
    network.source("vin")
    c = values
    if kind == "nagaraj86":
        network.amplifier("x1", "v1", gain)
        ota_capacitances(network, "x1", "v1", cin, cgd)
        network.capacitor("C1", c["C1"], ("s1", "v1"), ("x1", "v1"))
        network.capacitor("Ch1", c["Ch1"], ("x1", "s1"), ("x1", "g"))
        network.capacitor("C6", c["C6"], ("vin", "s1"), ("g", "g"))
        network.capacitor("C5", c["C5"], ("g", "s1"), ("g", "g"))
        return network, "v1", HOLD, c["C6"] / c["C1"], -1.0
    if kind == "ki89":
        network.amplifier("x2", "v2", gain)
        ota_capacitances(network, "x2", "v2", cin, cgd)
        network.capacitor("C2", c["C2"], ("s2", "v2"), ("x2", "v2"))
        network.capacitor("Ch2", c["C2"], ("x2", "s2"), ("x2", "g"))
        network.capacitor("C3", c["C3"], ("g", "s2"), ("vin", "g"))
        network.capacitor("C4", c["C4"], ("g", "s2"), ("g", "g"))
        if unswitched:
            network.capacitor("C7", c["C7"], ("g", "s2"), ("g", "x2"))
        return network, "v2", INTEGRATE, c["C3"] / c["C2"], 1.0
    raise InputError(f"integrator: unknown kind {kind!r}")


def step_alpha_beta(kind, values, gain, unswitched=True, periods=60, cin=0.0, cgd=0.0):
    """alpha and beta of one integrator from its exact charge model, read as the bench reads them."""
    network, output, phase, k_input, sign = integrator_network(kind, values, gain, unswitched, cin, cgd)
    (q_integrate, u_integrate, node_integrate), (q_hold, u_hold, node_hold) = network.maps()
    charges = numpy.zeros(len(network.capacitors))
    samples = []
    for period in range(periods):
        # A step at t = 0 reaches Nagaraj-86 in phase 1, but Ki-89 samples it in phase 2 first.
        level = 1.0 if (kind == "nagaraj86" or period >= 1) else 0.0
        if phase == INTEGRATE:
            voltage_q, voltage_u = node_integrate(output)
            samples.append(voltage_q @ charges + voltage_u[0] * level)
        charges = q_integrate @ charges + u_integrate[:, 0] * level
        if phase == HOLD:
            voltage_q, voltage_u = node_hold(output)
            samples.append(voltage_q @ charges + voltage_u[0] * 1.0)
        charges = q_hold @ charges + u_hold[:, 0] * 1.0

    # fit as the bench fits
    samples = numpy.array(samples[1:] if kind == "ki89" else samples)
    rows = numpy.column_stack([samples[:-1], numpy.ones(len(samples) - 1)])
    (beta, g), *_ = numpy.linalg.lstsq(rows, samples[1:], rcond=None)
    return sign * g / k_input, beta


class Response:
    """Sampled frequency response of a two-phase network.

    The input is read at the end of phase 1 (t = nT) and at the end of phase 2, delay periods
    later: 0.5 for a continuous signal, 1.0 for a signal stepped at the start of phase 2.
    """

    def __init__(self, network, fs_hz, output="v2", output_phase=INTEGRATE, delay=0.5):
        self.network = network
        self.fs_hz = fs_hz
        self.output = output
        self.output_phase = output_phase
        self.delay = delay
        self.maps = network.maps()

    def _steady(self, frequency_hz):
        omega_t = 2 * math.pi * frequency_hz / self.fs_hz
        (q_integrate, u_integrate, _), (q_hold, u_hold, _) = self.maps
        late = cmath.exp(-1j * omega_t)
        hold_input = cmath.exp(1j * omega_t * self.delay)
        loop = numpy.eye(q_integrate.shape[0]) - q_integrate @ q_hold * late
        after_integrate = numpy.linalg.solve(loop, u_integrate[:, 0] + q_integrate @ u_hold[:, 0] * hold_input * late)
        after_hold = q_hold @ after_integrate + u_hold[:, 0] * hold_input
        return after_integrate, after_hold, late, hold_input

    def voltage(self, node, phase, frequency_hz):
        """Phasor of a node at the end of a phase of period 0, per unit of input at t = 0."""
        after_integrate, after_hold, late, hold_input = self._steady(frequency_hz)
        if phase == INTEGRATE:
            voltage_q, voltage_u = self.maps[INTEGRATE][2](node)
            return complex(voltage_q @ (after_hold * late) + voltage_u[0])
        voltage_q, voltage_u = self.maps[HOLD][2](node)
        return complex(voltage_q @ after_integrate + voltage_u[0] * hold_input)

    def poles(self):
        (q_integrate, _, _), (q_hold, _, _) = self.maps
        values = numpy.linalg.eigvals(q_integrate @ q_hold)
        return values[numpy.argsort(-abs(values))][:2]

    def __call__(self, frequency_hz):
        return self.voltage(self.output, self.output_phase, frequency_hz)


def sampled(network, phase1, phase2, nodes=(("v1", INTEGRATE), ("v2", INTEGRATE)), charge=None):
    """(node, phase) pairs at the end of that phase of every period, under the inputs of each phase.

    A period is phase 1 and then phase 2, from zero charge. charge, if given, is added to the
    capacitors' charges in every phase 1, as the switches inject it.
    """
    (q_integrate, u_integrate, node_integrate), (q_hold, u_hold, node_hold) = network.maps()
    maps = [((node_integrate if phase == INTEGRATE else node_hold)(node), phase) for node, phase in nodes]
    charges = numpy.zeros(q_integrate.shape[0])
    rows = []
    for first, second in zip(phase1, phase2):
        charges = q_integrate @ charges + u_integrate[:, 0] * first
        if charge is not None:
            charges = charges + charge
        row = [voltage_q @ charges + voltage_u[0] * first for (voltage_q, voltage_u), phase in maps
               if phase == INTEGRATE]
        charges = q_hold @ charges + u_hold[:, 0] * second
        held = iter(voltage_q @ charges + voltage_u[0] * second for (voltage_q, voltage_u), phase in maps
                    if phase == HOLD)
        rows.append([next(held) if phase == HOLD else row.pop(0) for _, phase in maps])
    return numpy.array(rows)


# H(z) FROM ALPHA AND BETA

class Transfer:
    """H(z) = numerator / denominator, both in powers of z^-1."""

    def __init__(self, numerator, denominator, fs_hz):
        self.numerator = numpy.asarray(numerator, dtype=float)
        self.denominator = numpy.asarray(denominator, dtype=float)
        self.fs_hz = fs_hz

    def __call__(self, frequency_hz):
        w = cmath.exp(-2j * math.pi * frequency_hz / self.fs_hz)
        return complex(numpy.polyval(self.numerator[::-1], w) / numpy.polyval(self.denominator[::-1], w))

    def zeros(self):
        return numpy.roots(self.numerator)

    def poles(self):
        return numpy.roots(self.denominator)


def biquad_transfer(values, gain_first, gain_second, fs_hz, nagaraj_form="circuit"):
    """The biquad from the two integrators' alpha and beta, C7 taking the second integrator's alpha."""
    c = values
    k5, k6, k_hold = c["C5"] / c["C1"], c["C6"] / c["C1"], c["Ch1"] / c["C1"]
    k3, k4, k7 = c["C3"] / c["C2"], c["C4"] / c["C2"], c["C7"] / c["C2"]
    alpha1, beta1 = nagaraj_alpha_beta(k5 + k6, k_hold, gain_first, nagaraj_form)
    alpha2, beta2 = ki_alpha_beta(k3 + k4 + k7, gain_second)
    first = numpy.array([1.0, -beta1])
    second = numpy.array([1 + alpha2 * k4, -beta2])
    denominator = numpy.convolve(second, first)
    denominator[1] += alpha1 * alpha2 * k3 * k5
    numerator = k7 * alpha2 * numpy.convolve([1.0, -1.0], first)
    numerator[1] += alpha1 * alpha2 * k3 * k6
    return Transfer(-numerator, denominator, fs_hz)


# FIGURES

def notch(response, low_hz=45.0, high_hz=55.0, steps=200, strict=True):
    """Frequency of the least gain between low and high, and that gain in dB.

    A least gain at an end of the band is an error, or with strict=False that end.
    """

    # coarse grid
    grid = numpy.linspace(low_hz, high_hz, steps + 1)
    magnitudes = [abs(response(f)) for f in grid]
    best = int(numpy.argmin(magnitudes))
    if best in (0, steps):
        if strict:
            raise InputError(f"notch: no minimum between {low_hz:g} and {high_hz:g} Hz")
        return float(grid[best]), decibels(magnitudes[best])

    # ternary search around the grid minimum
    left, right = grid[best - 1], grid[best + 1]
    for _ in range(60):
        step = (right - left) / 3
        if abs(response(left + step)) < abs(response(right - step)):
            right = right - step
        else:
            left = left + step
    frequency = (left + right) / 2
    return frequency, decibels(response(frequency))


def decibels(value):
    return 20 * math.log10(max(abs(value), 1e-300))


def slope(response, frequency_hz, step_hz=1e-3):
    return (response(frequency_hz + step_hz) - response(frequency_hz - step_hz)) / (2 * step_hz)


def pole_figures(poles, fs_hz):
    """Pole frequency and Q of the dominant pair, through z = exp(sT)."""
    pole = max(poles, key=lambda value: value.imag)
    s = cmath.log(pole) * fs_hz
    frequency = abs(s) / (2 * math.pi)
    return frequency, abs(s) / (-2 * s.real)


# COMPARISON WITH THE PAPER

def figures(response, fs_hz, nominal_hz=50.0):
    frequency, depth = notch(response)
    return {"notch_hz": frequency, "shift_percent": 100 * (frequency / nominal_hz - 1),
            "gain_at_notch_db": depth, "gain_50hz_db": decibels(response(nominal_hz))}


# LaTeX markup of the copied text, in the order it is taken out
MARKUP = [
    (re.compile(r"\\(?:mathrm|text|mathit)\{([^{}]*)\}"), r"\1"),
    (re.compile(r"\s*\\(?:cdot|times)\s*10\^\{?([-+\u2212]?\d+)\}?"), r"e\1"),
    (re.compile(r"\\[,;!% ]|[$~%{}]"), ""),
    (re.compile("\u2212"), "-"),
]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?")


def plain_number(field):
    """A table field with the LaTeX markup of the copied text taken out, or None when it is no number."""
    text = field
    for pattern, replacement in MARKUP:
        text = pattern.sub(replacement, text)
    text = "".join(text.split())
    return text if NUMBER.fullmatch(text) else None


def paper_tables(path):
    """Rows of Table 1 and Table 2 of the FGI paper, each field a plain number."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"paper: {path} is missing")

    # rows of five tab-separated fields
    tables = {1: [], 2: []}
    for line in path.read_text().splitlines():
        fields = [field.strip() for field in line.split("\t") if field.strip()]
        if len(fields) != 5:
            continue
        if fields[0].startswith("in Fig."):
            table, label = 1, fields[0]
        elif fields[0].isdigit():
            table, label = 2, int(fields[0])
        else:
            continue
        numbers = [plain_number(field) for field in fields[1:]]
        for field, number in zip(fields[1:], numbers):
            if number is None:
                raise InputError(f"paper: {path}: Table {table}, row {label}: {field!r} is not a number")
        tables[table].append((label, numbers))

    # row counts
    for table, expected in ((1, 2), (2, 3)):
        if len(tables[table]) != expected:
            raise InputError(f"paper: {path}: expected {expected} rows of Table {table}, found {len(tables[table])}")
    return tables[1], tables[2]
