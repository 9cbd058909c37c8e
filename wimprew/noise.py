import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import InputError, capplan, prewarp, spice, vcvs, zmodel
from .zmodel import HOLD, INTEGRATE

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SWITCH_OHMS = 10e3          # every switch's on-resistance in the sign-off figure
PLATE_UNITS = 1e-3          # parasitic of every plate to vcm, so that no node is left without capacitance
SETTLED = 15                # least half period over the slowest time constant of a phase
DECK = Path("bench/notch_filter/noise.sp")
SCHEMATIC = Path("netlist/notch_filter.spice")
CELLS = ("ota", "bias")
SPECTRUM = "noise.txt"
FIGURE = "output_uvrms"

# PHYSICAL BIQUAD
# Each capacitor's plates as the schematic draws them, and each phase's switches. vcm is "g"
# and the amplifier inputs are x1 and x2, as in the z-model.
PLATES = {
    "Cin_v1": ("x1", "g"), "Cgd_v1": ("v1", "x1"), "Cin_v2": ("x2", "g"), "Cgd_v2": ("v2", "x2"),
    "C1": ("s1", "v1"), "Ch1": ("x1", "hp1"), "C6": ("a6", "b6"), "C5": ("a5", "b5"),
    "C2": ("s2", "v2"), "Ch2": ("x2", "hp2"), "C3": ("a3", "b3"), "C4": ("a4", "b4"), "C7": ("vin", "s2"),
}
SWITCHES = {
    INTEGRATE: {"h1i": ("hp1", "s1"), "6ai": ("a6", "vin"), "6bi": ("b6", "s1"), "5ai": ("a5", "v2"),
                "5bi": ("b5", "s1"), "h2i": ("hp2", "s2"), "3ai": ("a3", "g"), "3bi": ("b3", "s2"),
                "4ai": ("a4", "v2"), "4bi": ("b4", "s2")},
    HOLD: {"sx1": ("s1", "x1"), "h1h": ("hp1", "g"), "6ah": ("a6", "g"), "6bh": ("b6", "g"), "5ah": ("a5", "g"),
           "5bh": ("b5", "g"), "sx2": ("s2", "x2"), "h2h": ("hp2", "g"), "3ah": ("a3", "v1"), "3bh": ("b3", "g"),
           "4ah": ("a4", "g"), "4bh": ("b4", "g")},
}
AMPLIFIERS = {"v1": "x1", "v2": "x2"}
OUTPUT = "v2"


# THE FILTER AT A CORNER

def corner_network(corner, design_path="design/filter.toml", plan_path="design/plan.json"):
    """The z-model of the drawn plan at a corner's A0 and OTA capacitances, the unit in farads, and fs."""
    design = prewarp.read_design(design_path)
    values = capplan.realised_values(capplan.read_plan(plan_path))
    gain = design["gain"]
    parts = gain["capacitances"].get(corner)
    if corner not in gain["table"] or parts is None:
        raise InputError(f"{gain['table_path']}: no A0 and OTA capacitances for corner {corner!r}")
    a0 = gain["table"][corner]
    network = zmodel.biquad_network(values, a0, a0, cin=parts["cin"], cgd=parts["cgd"])
    return network, parts["unit_ff"] * 1e-15, design["fs_hz"]


# NOISE OF ONE PHASE

class Phase:
    """The settled phase as a linear RC network with the amplifiers, for the noise at its end.

    With gm=None the amplifiers are the z-model's ideal VCVS; with a transconductance they are
    single-pole OTAs of the same A0, their outputs loaded by the plates on them.
    """

    def __init__(self, network, index, unit_farads, ohms=SWITCH_OHMS, gm=None):
        self.network = network
        self.index = index
        self.unit = unit_farads
        self.gm = gm
        self.names = [name for name, _, _ in network.capacitors]
        self.values = {name: value for name, value, _ in network.capacitors}
        for name in self.names:
            if name not in PLATES:
                raise InputError(f"noise: capacitor {name} has no plates in the physical biquad")
        self.switches = SWITCHES[index]
        self.ohms = ohms if isinstance(ohms, dict) else {name: ohms for name in self.switches}
        for name, value in self.ohms.items():
            if not value > 0:
                raise InputError(f"noise: switch {name} needs a resistance above 0, not {value!r}")

        # nodes
        fixed = {"g", "vin"} | (set() if gm else set(AMPLIFIERS))
        nodes = []
        for name in self.names:
            nodes += [node for node in PLATES[name] if node not in fixed and node not in nodes]
        for pair in self.switches.values():
            nodes += [node for node in pair if node not in fixed and node not in nodes]
        self.nodes = nodes
        self.every = nodes + sorted(fixed)

        # node voltages from the free ones, the ideal amplifiers folded in
        self.voltage = numpy.zeros((len(self.every), len(nodes)))
        for i in range(len(nodes)):
            self.voltage[i, i] = 1.0
        if not gm:
            for output, node_in in AMPLIFIERS.items():
                self.voltage[self.every.index(output), nodes.index(node_in)] = -self.gain(output)

    def gain(self, output):
        return self.network.amplifiers[output][1]

    def laplacian(self, pairs, weights):
        matrix = numpy.zeros((len(self.every), len(self.every)))
        for (first, second), weight in zip(pairs, weights):
            i, j = self.every.index(first), self.every.index(second)
            matrix[i, i] += weight
            matrix[j, j] += weight
            matrix[i, j] -= weight
            matrix[j, i] -= weight
        return matrix[:len(self.nodes)] @ self.voltage

    def system(self, temperature, white_volts2=0.0, switch_noise=True):
        """Matrices of C dv/dt = -G v + B n, and the one-sided density of each source in n."""
        pairs = [PLATES[name] for name in self.names] + [(node, "g") for node in self.nodes]
        farads = [self.values[name] * self.unit for name in self.names] + [PLATE_UNITS * self.unit] * len(self.nodes)
        capacitance = self.laplacian(pairs, farads)
        conductance = self.laplacian(list(self.switches.values()), [1 / self.ohms[name] for name in self.switches])
        columns, densities = [], []
        if switch_noise:
            for name, (first, second) in self.switches.items():
                column = numpy.zeros(len(self.nodes))
                if first in self.nodes:
                    column[self.nodes.index(first)] += 1.0
                if second in self.nodes:
                    column[self.nodes.index(second)] -= 1.0
                columns.append(column)
                densities.append(4 * BOLTZMANN * temperature / self.ohms[name])

        # OTA: the output takes -gm (x - e) - gm v / A
        if self.gm:
            for output, node_in in AMPLIFIERS.items():
                row = self.nodes.index(output)
                conductance[row, self.nodes.index(node_in)] += self.gm
                conductance[row, row] += self.gm / self.gain(output)
                if white_volts2:
                    column = numpy.zeros(len(self.nodes))
                    column[row] = self.gm
                    columns.append(column)
                    densities.append(white_volts2)
        return capacitance, conductance, numpy.array(columns).T, numpy.array(densities)

    def covariance(self, temperature, white_volts2=0.0, switch_noise=True):
        """Covariance of the free node voltages at the end of the settled phase, and the slowest time constant."""
        capacitance, conductance, sources, densities = self.system(temperature, white_volts2, switch_noise)
        drive = numpy.linalg.solve(capacitance, sources)
        rates, modes = numpy.linalg.eig(-numpy.linalg.solve(capacitance, conductance))
        inverse = numpy.linalg.inv(modes)

        # Lyapunov equation in the modes; a conserved charge (zero rate) takes no noise
        forcing = inverse @ drive @ numpy.diag(densities / 2) @ drive.T @ inverse.conj().T
        scale = numpy.max(abs(rates))
        moving = abs(rates) > 1e-9 * scale
        if numpy.any(rates[moving].real >= 0):
            raise InputError(f"noise: phase {self.index + 1} is unstable")
        held = numpy.logical_or.outer(~moving, ~moving)
        if numpy.any(abs(forcing[held]) > 1e-9 * numpy.max(abs(forcing))):
            raise InputError(f"noise: phase {self.index + 1} drives a conserved charge")
        denominator = rates[:, None] + rates[None, :].conj()
        modal = numpy.where(held, 0.0, -forcing / numpy.where(held, 1.0, denominator))
        slowest = float(numpy.max(-1 / rates[moving].real))
        return (modes @ modal @ modes.conj().T).real, slowest

    def readout(self, outputs):
        """Rows that give the z-model's charges (units x V) and the outputs from the free node voltages."""
        charges = numpy.zeros((len(self.names), len(self.nodes)))
        for k, name in enumerate(self.names):
            top, bottom = PLATES[name]
            charges[k] = self.values[name] * (self.voltage[self.every.index(top)] - self.voltage[self.every.index(bottom)])
        return numpy.vstack([charges] + [self.voltage[self.every.index(output)] for output in outputs])


def phase_noise(network, index, unit_farads, temperature, fs_hz, ohms=SWITCH_OHMS, gm=None, white_volts2=0.0,
                switch_noise=True, outputs=(OUTPUT,)):
    """Covariance of the charges and the outputs at the end of a phase, charges first."""
    phase = Phase(network, index, unit_farads, ohms, gm)
    covariance, slowest = phase.covariance(temperature, white_volts2, switch_noise)
    if slowest * SETTLED > 0.5 / fs_hz:
        raise InputError(f"noise: phase {index + 1} settles with {slowest * 1e9:.3g} ns, "
                         f"more than 1/{SETTLED} of a half period")
    rows = phase.readout(outputs)
    return rows @ covariance @ rows.T, slowest


# FROM PHASE TO PERIOD

def state_covariance(network, first, second):
    """Covariance of the charges after phase 2 under fresh charges of the given covariance in each phase."""
    (q_integrate, _, _), (q_hold, _, _) = network.maps()
    count = q_integrate.shape[0]
    transition = q_hold @ q_integrate
    forcing = q_hold @ first[:count, :count] @ q_hold.T + second[:count, :count]
    identity = numpy.eye(count * count)
    return numpy.linalg.solve(identity - numpy.kron(transition, transition), forcing.reshape(-1)).reshape(count, count)


def stationary(network, first, second):
    """Variance of the output at the end of phase 1; first holds the output read then after the charges."""
    count = len(network.capacitors)
    read = network.maps()[INTEGRATE][2](OUTPUT)[0]
    return float(read @ state_covariance(network, first, second) @ read + first[count, count])


def plate_sums(network, index, node):
    """Charge per volt that a source in series with every plate on the node would move, by capacitor."""
    sums = numpy.zeros(len(network.capacitors))
    for k, (_, value, plates) in enumerate(network.capacitors):
        top, bottom = plates[index]
        if top == bottom:
            continue
        sums[k] = value * ((top == node) - (bottom == node))
    return sums


def error_response(network, node_in, fs_hz, frequencies, delay=0.5):
    """vout at the end of phase 1 per volt of a slow error at an amplifier input, in both phases."""
    maps = network.maps()
    (q_integrate, _, node_integrate), (q_hold, _, _) = maps
    sums = [plate_sums(network, index, node_in) for index in (INTEGRATE, HOLD)]
    injected = [(numpy.eye(len(total)) - maps[index][0]) @ total for index, total in zip((INTEGRATE, HOLD), sums)]
    read = node_integrate(OUTPUT)[0]
    response = []
    for frequency in frequencies:
        omega_t = 2 * math.pi * frequency / fs_hz
        late = numpy.exp(-1j * omega_t)
        hold_input = numpy.exp(1j * omega_t * delay)
        loop = numpy.eye(q_integrate.shape[0]) - q_integrate @ q_hold * late
        after_integrate = numpy.linalg.solve(loop, injected[0] + q_integrate @ injected[1] * hold_input * late)
        before = (q_hold @ after_integrate + injected[1] * hold_input) * late
        response.append(read @ (before - sums[0]))
    return numpy.array(response)


# OTA SPECTRUM

def read_spectrum(path):
    """Frequency, input-referred density (V/rtHz) and open-loop gain of the .noise run; missing or
    garbled input is an error."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing, the .noise run wrote no spectrum")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != 3:
            raise InputError(f"{path}:{number}: {len(values)} columns, expected frequency, inoise and onoise")
        rows.append(values)
    if len(rows) < 10:
        raise InputError(f"{path}: {len(rows)} rows, too few for a spectrum")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
        raise InputError(f"{path}: a frequency or density is not a positive number")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: frequencies do not rise")
    return table[:, 0], table[:, 1], table[:, 2] / table[:, 1]


def white_floor(frequencies, density, gain, fs_hz):
    """The least input-referred density above fs/2 where the open loop still gains, taken as the
    OTA's white noise (V^2/Hz). Above unity gain the input-referred density means nothing."""
    usable = (frequencies > fs_hz / 2) & (gain > 1)
    if not numpy.any(usable):
        raise InputError("the spectrum has no point above fs/2 with an open-loop gain above 1")
    return float(numpy.min(density[usable]) ** 2)


# OUTPUT NOISE

def figures(network, unit_farads, temperature, fs_hz, spectrum, gm):
    """kT/C of the switches, the OTA's white noise sampled in each phase and its excess at low
    frequency through the z-model, each as the output's rms at the end of phase 1, in uV."""
    frequencies, density, gain = spectrum
    if not (gm > 0 and math.isfinite(gm)):
        raise InputError(f"OTA gm must be above 0, not {gm!r}")
    white = white_floor(frequencies, density, gain, fs_hz)

    def sampled(**options):
        first, slow_first = phase_noise(network, INTEGRATE, unit_farads, temperature, fs_hz, gm=gm, **options)
        second, slow_second = phase_noise(network, HOLD, unit_farads, temperature, fs_hz, gm=gm, **options)
        return stationary(network, first, second), max(slow_first, slow_second)

    switches, slowest = sampled()
    ota_white, slowest_ota = sampled(white_volts2=white, switch_noise=False)

    # excess over the white floor up to fs/2, in both phases alike
    band = frequencies <= fs_hz / 2
    excess = numpy.clip(density[band] ** 2 - white, 0.0, None)
    power = numpy.zeros(band.sum())
    for node_in in AMPLIFIERS.values():
        power += abs(error_response(network, node_in, fs_hz, frequencies[band])) ** 2 * excess
    ota_flicker = float(numpy.trapezoid(power, frequencies[band]))

    total = switches + ota_white + ota_flicker
    found = {FIGURE: math.sqrt(total) * 1e6, "ktc_uvrms": math.sqrt(switches) * 1e6,
             "ota_white_uvrms": math.sqrt(ota_white) * 1e6, "ota_flicker_uvrms": math.sqrt(ota_flicker) * 1e6,
             "ota_white_nv": math.sqrt(white) * 1e9, "gm_us": gm * 1e6,
             "slowest_ns": max(slowest, slowest_ota) * 1e9}
    for name, value in found.items():
        if not math.isfinite(value):
            raise InputError(f"{name} is not a number")
    return found


def ideal_ktc(network, unit_farads, temperature, fs_hz, ohms=SWITCH_OHMS):
    """kT/C of the switches with the z-model's ideal amplifiers, as the VCVS netlist has them (V^2)."""
    first, _ = phase_noise(network, INTEGRATE, unit_farads, temperature, fs_hz, ohms)
    second, _ = phase_noise(network, HOLD, unit_farads, temperature, fs_hz, ohms)
    return stationary(network, first, second)


# SIGN-OFF RUN

def environment_number(name):
    raw = os.environ.get(name)
    if raw is None:
        raise InputError(f"{name} is not set")
    try:
        value = float(raw)
    except ValueError:
        raise InputError(f"{name} is {raw!r}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{name} is {raw!r}, not a number")
    return value


def ota_deck(header, netlist, deck=DECK):
    title, _, body = Path(deck).read_text().partition("\n")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise InputError(f"{path}: missing")
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"


def run_ota(folder, header, netlist):
    """The .noise run in the folder; gm and the spectrum it leaves."""
    spectrum = Path(folder) / SPECTRUM
    if spectrum.exists():
        spectrum.unlink()
    try:
        output, seconds = spice.run_timed(ota_deck(header, netlist), folder)
    except spice.SimulationError as failure:
        raise InputError(str(failure)) from None
    return read_ota(folder, output) + (seconds,)


def read_ota(folder, output):
    found = spice.figures(output)
    if "gm_s" not in found:
        raise InputError(f"{folder}: the .noise run printed no gm_s")
    return found["gm_s"], read_spectrum(Path(folder) / SPECTRUM)


def defines_cells(netlist, cells=CELLS):
    if not Path(netlist).is_file():
        raise InputError(f"{netlist}: missing")
    found = {line.split()[1] for line in Path(netlist).read_text(errors="replace").splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    return set(cells) <= found


def cells_netlist(netlist, schematic=SCHEMATIC):
    """The netlist that holds the OTA and the bias: the given one, or the schematic's.

    The filter's extracted netlist is flat, so after extraction the OTA and the bias of the
    .noise run come from the schematic."""
    if defines_cells(netlist):
        return netlist
    if not defines_cells(schematic):
        raise InputError(f"neither {netlist} nor {schematic} defines the subcircuits {' and '.join(CELLS)}")
    print(f"noise: {netlist} defines no {' or '.join(CELLS)} subcircuit; they are taken from {schematic}",
          file=sys.stderr)
    return schematic


def measure(folder, corner, temperature):
    network, unit_farads, fs_hz = corner_network(corner)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    gm, spectrum, seconds = run_ota(folder, header, cells_netlist(netlist))
    found = figures(network, unit_farads, temperature + KELVIN, fs_hz, spectrum, gm)
    found["ngspice_cpu_s"] = seconds
    return found


# WORST CORNER

def read_figure(path):
    """output_uvrms of one run: a run folder (its command.log) or a file of 'name = number' lines."""
    path = Path(path)
    if path.is_dir():
        path = path / "command.log"
    if not path.is_file():
        raise InputError(f"{path}: missing")
    values = []
    for line in path.read_text().splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1) == FIGURE:
            values.append(float(match.group(2)))
        elif re.match(rf"\s*{FIGURE}\s*=", line):
            raise InputError(f"{path}: cannot read {line.strip()!r}")
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines '{FIGURE} = number', expected one")
    if not (math.isfinite(values[0]) and values[0] > 0):
        raise InputError(f"{path}: {FIGURE} is {values[0]!r}, not a positive number")
    return values[0]


def worst(paths):
    """(path, figure) of every run and the run of the greatest noise."""
    if not paths:
        raise InputError("--worst needs one or more run folders or files")
    found = [(str(path), read_figure(path)) for path in paths]
    return found, max(found, key=lambda item: item[1])


# TRNOISE CROSS-CHECK ON THE VCVS NETLIST

TRNOISE_DECK = Path("bench/studies/noise/biquad_trnoise.sp")
TRNOISE_CORNER = "tt"
TRNOISE_PERIODS = 260
TRNOISE_SKIP = 20           # periods left out while the noise builds up from rest
TRNOISE_KELVIN = 300.0
TRNOISE_STEP = 25e-9        # s, between the noise samples, a fifth of the fastest settling mode
TRNOISE_OHMS = 1e6
# The switches that see a fraction of a unit through the amplifiers' loop get more
# resistance, and the one that sees Ch2 alone less, so that the modes of both phases lie
# within 0.12 to 1.4 us.
TRNOISE_SPECIAL_OHMS = {"h1i": 20e6, "h2i": 20e6, "sx1": 20e6, "sx2": 20e6, "h2h": 100e3}
AGREEMENT = 1.4             # variance ratio either way; a factor of 2 fails it


def trnoise_ohms(index):
    return {name: TRNOISE_SPECIAL_OHMS.get(name, TRNOISE_OHMS) for name in SWITCHES[index]}


def trnoise_params(network, unit_farads, fs_hz):
    values = {name: value for name, value, _ in network.capacitors}
    params = {"fs": fs_hz, "periods": TRNOISE_PERIODS, "unit": unit_farads, "nt": TRNOISE_STEP,
              "gain": network.amplifiers["v1"][1], "cin": values.get("Cin_v1", 0.0), "cgd": values.get("Cgd_v1", 0.0)}
    params.update({name.lower(): values[name] for name in ("C1", "C2", "C3", "C4", "C5", "C6", "C7", "Ch1")})
    for index in (INTEGRATE, HOLD):
        for name, ohms in trnoise_ohms(index).items():
            params[f"r_{name}"] = ohms
            # trnoise draws a sample every nt, so 4kTR one-sided needs an rms of sqrt(2kTR/nt)
            params[f"na_{name}"] = math.sqrt(2 * BOLTZMANN * TRNOISE_KELVIN * ohms / TRNOISE_STEP)
    return params


def innovations(samples):
    """Covariance of the one-period innovation of (v1, vout), by least squares on the record."""
    samples = numpy.asarray(samples, dtype=float)
    if len(samples) < 20 or not numpy.all(numpy.isfinite(samples)):
        raise InputError(f"trnoise: {len(samples)} samples or a sample that is not a number")
    before, after = samples[:-1], samples[1:]
    transition, *_ = numpy.linalg.lstsq(before, after, rcond=None)
    residual = after - before @ transition
    return residual.T @ residual / (len(residual) - samples.shape[1])


def model_innovations(network, unit_farads, fs_hz):
    """The same covariance from the model, and the plain covariance of (v1, vout)."""
    first, _ = phase_noise(network, INTEGRATE, unit_farads, TRNOISE_KELVIN, fs_hz, trnoise_ohms(INTEGRATE),
                           outputs=("v2",))
    second, _ = phase_noise(network, HOLD, unit_farads, TRNOISE_KELVIN, fs_hz, trnoise_ohms(HOLD), outputs=("v1",))
    count = len(network.capacitors)
    state = state_covariance(network, first, second)
    (q_integrate, _, node_integrate), (q_hold, _, node_hold) = network.maps()
    read_out, read_first = node_integrate("v2")[0], node_hold("v1")[0]

    # y = L s + J e and s' = T s + E e, with e the fresh charges and readings of both phases
    size = 2 * (count + 1)
    fresh = numpy.zeros((size, size))
    fresh[:count + 1, :count + 1] = first
    fresh[count + 1:, count + 1:] = second
    observe = numpy.vstack([read_first @ q_integrate, read_out])
    direct = numpy.zeros((2, size))
    direct[0, :count] = read_first
    direct[0, -1] = 1.0
    direct[1, count] = 1.0
    carry = numpy.zeros((count, size))
    carry[:, :count] = q_hold
    carry[:, count + 1:2 * count + 1] = numpy.eye(count)
    transition = q_hold @ q_integrate
    plain = observe @ state @ observe.T + direct @ fresh @ direct.T
    lagged = observe @ (transition @ state @ observe.T + carry @ fresh @ direct.T)
    return plain - lagged @ numpy.linalg.solve(plain, lagged.T), plain


def trnoise(folder):
    """One trnoise run of the VCVS netlist at tt against the model; figures and whether they agree."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    network, unit_farads, fs_hz = corner_network(TRNOISE_CORNER)
    vcvs.write_params(folder, trnoise_params(network, unit_farads, fs_hz))
    samples = folder / "samples.txt"
    if samples.exists():
        samples.unlink()
    try:
        _, seconds = spice.run_timed(TRNOISE_DECK.read_text(), folder)
    except spice.SimulationError as failure:
        raise InputError(str(failure)) from None
    table = vcvs.read_samples(samples)
    period = 1 / fs_hz
    count = range(TRNOISE_SKIP, TRNOISE_PERIODS)
    record = numpy.column_stack([vcvs.pick(table, 0, [(n + 1.0) * period for n in count], fs_hz),
                                 vcvs.pick(table, 1, [(n + 0.5) * period for n in count], fs_hz)])
    measured = innovations(record)
    predicted, plain = model_innovations(network, unit_farads, fs_hz)
    found = {"periods": len(record), "ngspice_cpu_s": seconds}
    for k, name in enumerate(("v1", "vout")):
        found[f"{name}_innovation_uvrms"] = math.sqrt(measured[k, k]) * 1e6
        found[f"{name}_innovation_model_uvrms"] = math.sqrt(predicted[k, k]) * 1e6
        found[f"{name}_uvrms"] = float(numpy.std(record[:, k])) * 1e6
        found[f"{name}_model_uvrms"] = math.sqrt(plain[k, k]) * 1e6
    ratios = [measured[k, k] / predicted[k, k] for k in range(2)]
    return found, all(1 / AGREEMENT <= ratio <= AGREEMENT for ratio in ratios)


# COMMANDS

def main_worst(paths):
    found, (worst_path, worst_value) = worst(paths)
    for path, value in found:
        print(f"{path}: {FIGURE} = {value:.6g}")
    print(f"worst: {worst_path}")
    print(f"{FIGURE} = {worst_value:.6g}")
    return 0


def main_trnoise(folder):
    found, agree = trnoise(folder)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if not agree:
        print(f"trnoise: the innovation variances differ from the model's by more than a factor {AGREEMENT}",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--worst"]:
            return main_worst(argv[1:])
        if argv[:1] == ["--trnoise"]:
            if len(argv) != 2:
                raise InputError("--trnoise needs one run folder")
            return main_trnoise(argv[1])
        if argv:
            raise InputError(f"unknown arguments {' '.join(argv)}; give none, --worst FILES or --trnoise FOLDER")

        # sign-off run of one corner
        folder = os.environ.get("SIGNOFF_DIR")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not folder or not corner:
            raise InputError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        found = measure(folder, corner, environment_number("SIGNOFF_TEMP"))
    except InputError as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
