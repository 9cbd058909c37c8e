import cmath
import math
from pathlib import Path

import numpy

from . import InputError, spice, zmodel
from .inputs import write_json
from .zmodel import HOLD, INTEGRATE

BENCH = Path("bench/studies/vcvs")
NONOVERLAP = 50e-9      # s, tnov of the decks
STEP = 0.01             # V, step of the integrator benches


# RUNS

def write_params(folder, params, initial=None):
    lines = [".param " + " ".join(f"{key}={value!r}" for key, value in params.items())]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value!r}" for node, value in initial.items()))
    (folder / "params.sp").write_text("\n".join(lines) + "\n")


def run(deck, params, folder, initial=None, bench=BENCH, edit=None):
    """One ngspice run of a committed deck in its own folder; returns the sample table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(folder, params, initial)
    text = (Path(bench) / deck).read_text()
    if edit:
        text = edit(text)
    samples = folder / "samples.txt"
    if samples.exists():
        samples.unlink()
    spice.run(text, folder)
    return read_samples(samples)


def read_samples(path):
    """wrdata columns (time, value) pairs; a missing, empty or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing, ngspice wrote no samples")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) < 2 or len(values) % 2 or (rows and len(values) != len(rows[0])):
            raise InputError(f"{path}:{number}: {len(values)} columns")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no samples")
    return numpy.array(rows)


def pick(table, column, times, fs_hz):
    """Values of one wrdata column at the given times; each must lie on a row."""
    time = table[:, 2 * column]
    values = table[:, 2 * column + 1]
    tolerance = 1e-3 / fs_hz
    picked = []
    for instant in times:
        index = int(numpy.argmin(abs(time - instant)))
        if abs(time[index] - instant) > tolerance:
            raise InputError(f"samples: no row at t = {instant:.9g} s")
        picked.append(values[index])
    return numpy.array(picked)


# INTEGRATORS ALONE

def fit_integrator(samples):
    """beta and g of y[n] = beta y[n-1] + g, from a record that starts at y[0] = g."""
    samples = numpy.asarray(samples, dtype=float)
    if len(samples) < 4:
        raise InputError("integrator fit: fewer than 4 samples")
    rows = numpy.column_stack([samples[:-1], numpy.ones(len(samples) - 1)])
    (beta, g), *_ = numpy.linalg.lstsq(rows, samples[1:], rcond=None)
    residual = float(numpy.max(abs(rows @ [beta, g] - samples[1:])))
    return float(beta), float(g), residual


def without_c7(text):
    """Deck edit: the Ki-89 bench with its switched inputs only."""
    line = "c7 d7 s2 {c7*1p}\n"
    if line not in text:
        raise InputError("without_c7: deck line for C7 not found")
    return text.replace(line, "")


def integrator(kind, gain, values, fs_hz, periods, folder, unswitched=True, bench=BENCH):
    """Step response of one integrator alone; alpha and beta against the models."""
    period = 1 / fs_hz
    base = {"fs": fs_hz, "amplitude": STEP, "periods": periods}
    if kind == "nagaraj86":
        params = dict(base, gain1=gain, c1=values["C1"], ch1=values["Ch1"], c5=values["C5"], c6=values["C6"])
        table = run("nagaraj.sp", params, folder, bench=bench)
        # v1 is read at the end of phase 2 and held until the next phase 2.
        held = pick(table, 0, [(n + 1.25) * period for n in range(periods - 1)], fs_hz)
        early = pick(table, 1, [(n + 0.75) * period for n in range(periods - 1)], fs_hz)
        k_input = values["C6"] / values["C1"]
        k_sum = (values["C5"] + values["C6"]) / values["C1"]
        k_hold = values["Ch1"] / values["C1"]
        sign = -1.0
        circuit = zmodel.nagaraj_alpha_beta(k_sum, k_hold, gain, "circuit")
        copied = zmodel.nagaraj_alpha_beta(k_sum, k_hold, gain, "copied")
    elif kind == "ki89":
        params = dict(base, gain2=gain, c2=values["C2"], c3=values["C3"], c4=values["C4"], c7=values["C7"])
        table = run("ki89.sp", params, folder, bench=bench, edit=None if unswitched else without_c7)
        # C3 samples in phase 2 of period 0, and v2 is read at the end of phase 1 of period 1.
        held = pick(table, 0, [(n + 1.75) * period for n in range(periods - 2)], fs_hz)
        early = pick(table, 1, [(n + 1.25) * period for n in range(periods - 2)], fs_hz)
        k_input = values["C3"] / values["C2"]
        k_sum = (values["C3"] + values["C4"] + (values["C7"] if unswitched else 0.0)) / values["C2"]
        sign = 1.0
        circuit = copied = zmodel.ki_alpha_beta(k_sum, gain)
    else:
        raise InputError(f"integrator: unknown kind {kind!r}")

    # fits and models
    beta, g, residual = fit_integrator(held)
    other_beta, other_g, _ = fit_integrator(early)
    network = zmodel.step_alpha_beta(kind, values, gain, unswitched)
    return {
        "kind": kind, "gain": gain, "periods": periods, "unswitched_c7": unswitched and kind == "ki89",
        "alpha_network": network[0], "beta_network": network[1],
        "alpha": sign * g / (k_input * STEP), "beta": beta, "fit_residual": residual,
        "alpha_other_phase": sign * other_g / (k_input * STEP),
        "alpha_model": circuit[0], "beta_model": circuit[1],
        "alpha_copied": copied[0], "beta_copied": copied[1],
    }


# WHOLE BIQUAD, DIRECT TONE

# (network node, phase) at the last phase 2 before t = 0, None for a grounded plate
BIQUAD_NODES = {
    "x1": ("x1", HOLD), "s1": ("x1", HOLD), "hp1": None, "a6": None, "b6": None, "a5": None, "b5": None,
    "x2": ("x2", HOLD), "s2": ("x2", HOLD), "hp2": None, "a3": ("v1", HOLD), "b3": None, "a4": None, "b4": None,
    "h1": ("v1", HOLD), "h2": ("v2", INTEGRATE), "v1": ("v1", HOLD), "v2": ("v2", HOLD),
}


def late_reading(text):
    """Deck edit for the fault prediction: C4 and C5 take v2 at the end of phase 2."""
    swaps = {
        "a_5ai %v(phi1) %gd(a5 v2) swi": "a_5ai %v(phi1) %gd(a5 s1) swi",
        "a_5ah %v(phi2) %gd(a5 0) swi": "a_5ah %v(phi2) %gd(a5 v2) swi",
        "a_5bi %v(phi1) %gd(b5 s1) swi": "a_5bi %v(phi1) %gd(b5 0) swi",
        "a_4ai %v(phi1) %gd(a4 v2) swi": "a_4ai %v(phi1) %gd(a4 s2) swi",
        "a_4ah %v(phi2) %gd(a4 0) swi": "a_4ah %v(phi2) %gd(a4 v2) swi",
        "a_4bi %v(phi1) %gd(b4 s2) swi": "a_4bi %v(phi1) %gd(b4 0) swi",
    }
    for old, new in swaps.items():
        if old not in text:
            raise InputError(f"late_reading: deck line {old!r} not found")
        text = text.replace(old, new)
    return text


def input_phasor(amplitude, frequency_hz, fs_hz):
    """vin = amplitude sin(wt) in deck time, as a phasor in model time (t = 0 at the end of phase 1)."""
    omega = 2 * math.pi * frequency_hz
    shift = 1 / (2 * fs_hz) - NONOVERLAP
    return amplitude * cmath.exp(1j * (omega * shift - math.pi / 2))


def tone(values, gain, fs_hz, frequency_hz, amplitude, periods, folder, v2_read=INTEGRATE, bench=BENCH,
         cin=0.0, cgd=0.0):
    """A direct tone from the z-model's steady state; H at that frequency from the sampled vout."""
    # steady state from the model
    network = zmodel.biquad_network(values, gain, gain, v2_read, cin, cgd)
    model = zmodel.Response(network, fs_hz)
    phasor = input_phasor(amplitude, frequency_hz, fs_hz)
    back = cmath.exp(-2j * math.pi * frequency_hz / fs_hz)
    initial = {}
    for node, where in BIQUAD_NODES.items():
        if where is None:
            initial[node] = 0.0
        else:
            initial[node] = (phasor * back * model.voltage(where[0], where[1], frequency_hz)).real

    # run
    params = {"fs": fs_hz, "amplitude": amplitude, "frequency": frequency_hz, "phase_deg": 0.0,
              "periods": periods, "gain1": gain, "gain2": gain, "c1": values["C1"], "c2": values["C2"],
              "c3": values["C3"], "c4": values["C4"], "c5": values["C5"], "c6": values["C6"],
              "c7": values["C7"], "ch1": values["Ch1"], "cin": cin, "cgd": cgd}
    edit = late_reading if v2_read == HOLD else None
    table = run("biquad.sp", params, folder, initial, bench=bench, edit=edit)

    # tone and notch
    period = 1 / fs_hz
    samples = pick(table, 1, [(n + 0.75) * period for n in range(periods)], fs_hz)
    measured = fit_tone(samples, frequency_hz / fs_hz, model.poles()) / phasor
    predicted = model(frequency_hz)
    derivative = zmodel.slope(model, frequency_hz)
    return {
        "gain": gain, "frequency_hz": frequency_hz, "periods": periods, "v2_read": v2_read,
        "measured": measured, "model": predicted,
        "attenuation_db": -zmodel.decibels(measured),
        "model_attenuation_db": -zmodel.decibels(predicted),
        "notch_hz": frequency_hz - (measured / derivative).real,
        "model_notch_hz": zmodel.notch(model)[0],
        # the same one-tone estimate on the model, which a notch far from the tone needs
        "model_notch_from_tone_hz": frequency_hz - (predicted / derivative).real,
    }


# TONE FIT

def fit_tone(samples, cycles_per_sample, poles):
    """Complex amplitude of the tone in y[n], beside the free response of the poles and an offset."""
    return tone_fit(samples, cycles_per_sample, poles)[0]


def tone_fit(samples, cycles_per_sample, poles):
    """As fit_tone, with the rms residual of the fit."""
    samples = numpy.asarray(samples, dtype=float)
    n = numpy.arange(len(samples))
    angle = 2 * math.pi * cycles_per_sample * n
    columns = [numpy.cos(angle), -numpy.sin(angle), numpy.ones(len(n))]
    for pole in poles:
        if pole.imag > 0:
            columns += [(pole ** n).real, -(pole ** n).imag]
    rows = numpy.column_stack(columns)
    solution, *_ = numpy.linalg.lstsq(rows, samples, rcond=None)
    residual = float(numpy.sqrt(numpy.mean((rows @ solution - samples) ** 2)))
    return complex(solution[0], solution[1]), residual


# THE STUDY BEHIND THE Z-MODEL NOTE

GAINS = (30.0, 100.0, 1000.0)
TONE_GAIN = 100.0
TONE_PERIODS = 100
TONE_AMPLITUDE = 0.1
GATE_DRAIN_FF = (0.0, 5.0, 50.0)


def _figures(values, gain, fs_hz, v2_read=INTEGRATE, delay=0.5, cin=0.0, cgd=0.0):
    response = zmodel.Response(zmodel.biquad_network(values, gain, gain, v2_read, cin, cgd), fs_hz, delay=delay)
    figures = zmodel.figures(response, fs_hz)
    figures["pole_hz"], figures["q"] = zmodel.pole_figures(response.poles(), fs_hz)
    figures["gain_500hz_db"] = zmodel.decibels(response(500.0))
    figures["gain_5hz_db"] = zmodel.decibels(response(5.0))
    return figures


def study(design_path, runs, periods):
    from . import prewarp
    design = prewarp.read_design(design_path)
    fs_hz = design["fs_hz"]
    ideal = dict(design["capacitors"])
    runs = Path(runs)
    report = {"design": str(design_path), "integrators": [], "tones": [], "predictions": {}}

    # integrators alone
    print("integrators alone: alpha and beta from the sampled step response")
    print(f"  {'kind':10s} {'C7':4s} {'A':>6s} {'alpha':>10s} {'circuit':>10s} {'paper':>10s} "
          f"{'1-beta':>10s} {'circuit':>10s} {'paper':>10s}")
    for kind, unswitched in (("nagaraj86", False), ("ki89", False), ("ki89", True)):
        for gain in GAINS:
            name = f"{kind}{'_c7' if unswitched else ''}_a{gain:g}"
            result = integrator(kind, gain, ideal, fs_hz, periods, runs / name, unswitched)
            report["integrators"].append(result)
            print(f"  {kind:10s} {'yes' if unswitched else 'no':4s} {gain:6g} {result['alpha']:10.7f} "
                  f"{result['alpha_network']:10.7f} {result['alpha_copied']:10.7f} {1 - result['beta']:10.3e} "
                  f"{1 - result['beta_network']:10.3e} {1 - result['beta_copied']:10.3e}")

    # biquad at gain 100
    at_100 = prewarp.prewarp(dict(design, gain=prewarp.given_gain(TONE_GAIN)))
    prewarped = prewarp.prewarped_values(design, at_100)
    print(f"biquad at VCVS gain {TONE_GAIN:g}: direct {TONE_AMPLITUDE * 1e3:g} mV 50 Hz tone, {TONE_PERIODS} periods")
    for label, values, v2_read in (("prewarped", prewarped, INTEGRATE), ("ideal values", ideal, INTEGRATE),
                                   ("prewarped, v2 read in phase 2", prewarped, HOLD)):
        folder = runs / ("tone_" + label.replace(",", "").replace(" ", "_"))
        result = tone(values, TONE_GAIN, fs_hz, 50.0, TONE_AMPLITUDE, TONE_PERIODS, folder, v2_read)
        result["label"] = label
        report["tones"].append(result)
        print(f"  {label:30s} notch {result['notch_hz']:.5f} Hz (z-model {result['model_notch_hz']:.5f}), "
              f"{result['attenuation_db']:.2f} dB at 50 Hz (z-model {result['model_attenuation_db']:.2f})")

    # biquad with the OTA's capacitances
    parts = design["gain"]["capacitances"].get(design["gain"]["corner"])
    if parts:
        print(f"biquad at VCVS gain {TONE_GAIN:g} with the OTA's input capacitance ({parts['cin_ff']:.1f} fF) "
              "and a gate-drain capacitance")
        report["ota_tones"] = []
        for cgd_ff in GATE_DRAIN_FF:
            folder = runs / f"tone_cgd_{cgd_ff:g}ff"
            result = tone(prewarped, TONE_GAIN, fs_hz, 50.0, TONE_AMPLITUDE, TONE_PERIODS, folder,
                          cin=parts["cin"], cgd=cgd_ff / parts["unit_ff"])
            result["cgd_ff"] = cgd_ff
            report["ota_tones"].append(result)
            print(f"  cgd {cgd_ff:4g} fF  notch from the 50 Hz tone {result['notch_hz']:.5f} Hz "
                  f"(z-model {result['model_notch_from_tone_hz']:.5f}, true z-model notch {result['model_notch_hz']:.5f}), "
                  f"{result['attenuation_db']:.2f} dB at 50 Hz (z-model {result['model_attenuation_db']:.2f})")

    # fault predictions
    typical = prewarp.prewarp(design)
    values = prewarp.prewarped_values(design, typical)
    gain = typical["a0"]
    ota = typical["ota"]
    cases = {
        "design": (values, INTEGRATE),
        "v2 read in phase 2": (values, HOLD),
        "one unit off C1": (dict(values, C1=values["C1"] - 1.0), INTEGRATE),
        "one unit off C2": (dict(values, C2=values["C2"] - 1.0), INTEGRATE),
    }
    print(f"predictions, z-model at A0 = {gain:.1f} with cin {ota['cin']:.4f} and cgd {ota['cgd']:.5f} units, "
          "prewarped there")
    for label, (case, v2_read) in cases.items():
        figures = _figures(case, gain, fs_hz, v2_read, cin=ota["cin"], cgd=ota["cgd"])
        report["predictions"][label] = figures
        print(f"  {label:20s} notch {figures['notch_hz']:.4f} Hz ({figures['shift_percent']:+.3f} %), "
              f"{-figures['gain_50hz_db']:.2f} dB at 50 Hz, poles {figures['pole_hz']:.3f} Hz Q {figures['q']:.4f}, "
              f"{figures['gain_500hz_db']:+.3f} dB at 500 Hz")
    stepped = _figures(values, gain, fs_hz, delay=1.0, cin=ota["cin"], cgd=ota["cgd"])
    report["predictions"]["vin stepped at the start of phase 2"] = stepped
    print(f"  vin stepped at the start of phase 2: {-stepped['gain_50hz_db']:.2f} dB at 50 Hz "
          f"against {-report['predictions']['design']['gain_50hz_db']:.2f} dB for a continuous tone")
    return report


# REPORT

def write_report(report, path):
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, list):
            return [plain(item) for item in value]
        if isinstance(value, numpy.generic):
            return value.item()
        return value

    write_json(plain(report), path)
