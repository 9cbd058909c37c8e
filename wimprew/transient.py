import cmath
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import InputError, capplan, charge, spice, vcvs, zmodel
from .charge import LIMITS, corners
from .inputs import write_json

BENCH = Path("bench/studies/filter_tone.sp")
VCM = 1.2
AMPLITUDE = 0.1
TONE_PERIODS = 170      # one 50 Hz cycle and three pole time constants
TONES_HZ = (49.5, 50.0, 50.5)
ONE_POLE = Path("bench/studies/onepole_ota.sp")
JOBS = 2                # ngspice runs at once, one thread each

# (z-model node, phase) at the end of the phase 2 before t = 0, None for vcm
NODES = {
    "x1": ("x1", zmodel.HOLD), "s1": ("x1", zmodel.HOLD), "hp1": None, "a6": None, "b6": None,
    "a5": None, "b5": None, "x2": ("x2", zmodel.HOLD), "s2": ("x2", zmodel.HOLD), "hp2": None,
    "a3": ("v1", zmodel.HOLD), "b3": None, "a4": None, "b4": None, "v1": ("v1", zmodel.HOLD),
}


# FILTER DECK

def supplies(ripple):
    """Both rails; a quiet rail is a plain source, because a pulse of zero height still forces
    the simulator onto every one of its edges."""
    if not ripple:
        return "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd}\n"
    square = f"pulse({{vdd}} {{vdd+{ripple!r}}} 0 5n 5n {{0.5u-5n}} 1u)"
    return f"vdda vdda 0 {square}\nvddd vddd 0 {square}\n"


def run(corner_name, params, folder, netlist, initial=None, reltol=1e-4, bench=BENCH, limits=LIMITS,
        options=spice.OPTIONS):
    """One run of the filter deck; returns the sample table and the CPU seconds ngspice took."""
    corner = corners(limits)[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcvs.write_params(folder, params, initial)
    with open(folder / "params.sp", "a") as handle:
        handle.write(f".option reltol={reltol!r}\n" + supplies(params.get("ripple", 0.0)))
    deck = charge.deck(bench, corner, netlist, options)
    samples = folder / "samples.txt"
    samples.unlink(missing_ok=True)
    _, seconds = spice.run_timed(deck, folder)
    return vcvs.read_samples(samples), seconds


# COST AND SOLVER

def cost_probe(netlist, folder, fs_hz, periods=(2, 12)):
    """CPU seconds per clock period at tt, quiet and with a 100 mV 1 MHz square on both supplies.

    Two lengths of run are timed, so that the operating point and the first period drop out."""
    rows = []
    for reltol in (1e-3, 1e-4):
        for ripple in (0.0, 0.1):
            seconds = []
            for count in periods:
                params = {"fs": fs_hz, "amplitude": AMPLITUDE, "frequency": 50.0, "phase_deg": 0.0,
                          "periods": count, "ripple": ripple}
                name = f"probe_reltol{reltol:g}_ripple{ripple:g}_{count}"
                seconds.append(run("tt", params, Path(folder) / name, netlist, reltol=reltol)[1])
            rows.append({"reltol": reltol, "ripple_v": ripple, "periods": list(periods), "cpu_s": seconds,
                         "cpu_s_per_period": (seconds[1] - seconds[0]) / (periods[1] - periods[0])})
    return rows


# the former setting first, as the reference
SOLVERS = (("klu_gear", "klu method=gear", "KLU"), ("sparse_trap", spice.OPTIONS, "SPARSE 1.3"))
AGREEMENT_V = 1e-6      # largest vout difference between two settings


def solver_comparison(plan, design, netlist, folder, settings=SOLVERS, periods=(2, 12), limit=AGREEMENT_V):
    """vout of the 50 Hz tone at tt under each solver setting against the first, and the CPU seconds
    per clock period of each from two lengths of run."""
    values = capplan.realised_values(plan)
    gain, fs_hz = design["gain"]["a0"], design["fs_hz"]
    rows, records = [], []

    # timed runs of each setting
    for name, options, solver in settings:
        seconds = []
        for count in periods:
            run_folder = Path(folder) / f"{name}_{count}"
            samples, cpu_s = tone_samples(values, gain, fs_hz, 50.0, count, run_folder, netlist, options=options)
            # ngspice ignores a misspelt option silently, so the solver is read back from its log.
            log = run_folder / "run.out"
            if not log.is_file() or f"Using {solver} as Direct Linear Solver" not in log.read_text():
                raise InputError(f"{log}: ngspice did not report {solver} as its solver")
            seconds.append(cpu_s)
        records.append(samples)
        rows.append({"setting": name, "options": options, "periods": list(periods), "cpu_s": seconds,
                     "cpu_s_per_period": (seconds[-1] - seconds[0]) / (periods[-1] - periods[0])})

    # differences from the reference
    for row, record in zip(rows, records):
        row["largest_difference_v"] = float(numpy.max(numpy.abs(record - records[0])))
    largest = max(row["largest_difference_v"] for row in rows)
    for row in rows:
        print(f"{row['setting']:12s} {row['options']!r:20s} {row['cpu_s_per_period']:6.2f} CPU s per period, "
              f"vout within {row['largest_difference_v'] * 1e6:.3f} uV of {rows[0]['setting']}")
    met = bool(largest <= limit)
    print(f"largest vout difference over {periods[-1]} periods {largest * 1e6:.3f} uV, "
          f"limit {limit * 1e6:g} uV: {'met' if met else 'MISSED'}")
    report = {"netlist": str(netlist), "a0": gain, "frequency_hz": 50.0, "amplitude_v": AMPLITUDE,
              "limit_v": limit, "largest_difference_v": largest, "met": met, "rows": rows,
              "vout": {row["setting"]: [float(value) for value in record] for row, record in zip(rows, records)}}
    write_json(report, Path(folder) / "report.json")
    return report


# STEADY STATE FROM THE Z-MODEL

def steady_state(values, gain, fs_hz, frequency_hz, amplitude=AMPLITUDE, cin=0.0, cgd=0.0):
    """Initial voltages of the filter's nodes from the z-model's steady state for a tone."""
    model = zmodel.Response(zmodel.biquad_network(values, gain, gain, cin=cin, cgd=cgd), fs_hz)
    phasor = vcvs.input_phasor(amplitude, frequency_hz, fs_hz)
    back = cmath.exp(-2j * math.pi * frequency_hz / fs_hz)
    initial = {}
    for node, where in NODES.items():
        offset = 0.0 if where is None else (phasor * back * model.voltage(where[0], where[1], frequency_hz)).real
        initial[f"xdut.{node}"] = VCM + offset
    initial["vout"] = VCM + (phasor * back * model.voltage("v2", zmodel.HOLD, frequency_hz)).real
    return initial


def state_text(values, gain, fs_hz, frequency_hz, cin=0.0, cgd=0.0):
    """.ic cards of the z-model's steady state for vin = amplitude sin(2 pi f t), scaled by the deck's
    own {amplitude} parameter, for a deck whose filter instance is xdut."""
    initial = steady_state(values, gain, fs_hz, frequency_hz, amplitude=1.0, cin=cin, cgd=cgd)
    lines = [f"* z-model steady state for a {frequency_hz:g} Hz sine on vin, per volt of {{amplitude}}",
             f"* written by wimprew state from the capacitor plan at A0 = {gain:.2f}; do not edit"]
    lines += [f".ic v({node})={{{VCM!r}+amplitude*({value - VCM:.9g})}}" for node, value in initial.items()]
    return "\n".join(lines) + "\n"


# TONES

def tone_samples(values, gain, fs_hz, frequency_hz, periods, folder, netlist, amplitude=AMPLITUDE, corner="tt",
                 reltol=1e-4, options=spice.OPTIONS, cin=0.0, cgd=0.0):
    """vout at the end of each phase 1 under a direct tone; amplitude 0 gives the filter's own drift."""
    initial = steady_state(values, gain, fs_hz, frequency_hz, amplitude, cin, cgd)
    params = {"fs": fs_hz, "amplitude": amplitude, "frequency": frequency_hz, "phase_deg": 0.0,
              "periods": periods, "ripple": 0.0}
    table, seconds = run(corner, params, folder, netlist, initial, reltol, options=options)
    period = 1 / fs_hz
    return vcvs.pick(table, 0, [(n + 0.75) * period for n in range(periods)], fs_hz), seconds


def tone(values, gain, fs_hz, frequency_hz, samples, reference=None, cin=0.0, cgd=0.0):
    """H at one frequency from the samples of a tone run, less those of the run without input.

    The filter settles from its offsets (OTA, switch charge) through the poles, near 50 Hz and
    three periods of the tone long; taking the run without input off removes that settling, which
    the fit could not tell from the tone."""
    model = zmodel.Response(zmodel.biquad_network(values, gain, gain, cin=cin, cgd=cgd), fs_hz)
    phasor = vcvs.input_phasor(AMPLITUDE, frequency_hz, fs_hz)
    samples = numpy.asarray(samples, dtype=float)
    if reference is not None:
        if len(reference) != len(samples):
            raise InputError(f"tone: {len(reference)} reference samples for {len(samples)}")
        samples = samples - numpy.asarray(reference, dtype=float)
    measured = vcvs.fit_tone(samples, frequency_hz / fs_hz, model.poles()) / phasor
    return {"frequency_hz": frequency_hz, "periods": len(samples), "measured": measured,
            "model": model(frequency_hz)}


def notch_from_tones(results):
    """Notch frequency and gain at 50 Hz from tones at 49.5, 50 and 50.5 Hz (measured slope)."""
    by_frequency = {round(result["frequency_hz"], 6): result["measured"] for result in results}
    try:
        low, centre, high = by_frequency[49.5], by_frequency[50.0], by_frequency[50.5]
    except KeyError:
        raise InputError("notch: tones at 49.5, 50 and 50.5 Hz are needed") from None
    # quadratic through the three complex points, root nearest 50 Hz
    coefficients = numpy.polyfit([-0.5, 0.0, 0.5], [low, centre, high], 2)
    roots = numpy.roots(coefficients)
    root = min(roots, key=lambda value: abs(value))
    return {"notch_hz": 50.0 + root.real, "attenuation_50hz_db": -zmodel.decibels(centre)}


def first_proof(plan, design, netlist, folder, periods=TONE_PERIODS, jobs=JOBS, capacitances=None):
    """Notch and 50 Hz attenuation at tt from three direct tones, against the z-model of the plan.

    capacitances are the OTA's input and gate-drain capacitances in units, by default the design's."""
    values = capplan.realised_values(plan)
    gain, fs_hz = design["gain"]["a0"], design["fs_hz"]
    cin, cgd = capacitances if capacitances is not None else (design["gain"]["cin"], design["gain"]["cgd"])

    # reference run and three tones
    runs = [(0.0, 50.0)] + [(AMPLITUDE, frequency) for frequency in TONES_HZ]

    def one(case):
        amplitude, frequency_hz = case
        name = f"tone_{frequency_hz:g}hz" if amplitude else "no_input"
        return tone_samples(values, gain, fs_hz, frequency_hz, periods, Path(folder) / name, netlist, amplitude,
                            cin=cin, cgd=cgd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        (reference, _), *tones = list(pool.map(one, runs))

    # fits, with and without the reference
    results = []
    for (samples, seconds), frequency_hz in zip(tones, TONES_HZ):
        result = tone(values, gain, fs_hz, frequency_hz, samples, reference, cin, cgd)
        result["without_reference"] = tone(values, gain, fs_hz, frequency_hz, samples, None, cin, cgd)["measured"]
        result["cpu_s"] = seconds
        results.append(result)

    # notch against the z-model
    found = notch_from_tones(results)
    model = zmodel.Response(zmodel.biquad_network(values, gain, gain, cin=cin, cgd=cgd), fs_hz)
    found["model"] = zmodel.figures(model, fs_hz)
    for result in results:
        print(f"{result['frequency_hz']:5.1f} Hz: gain {zmodel.decibels(result['measured']):7.2f} dB "
              f"(z-model {zmodel.decibels(result['model']):7.2f} dB, "
              f"{zmodel.decibels(result['without_reference']):7.2f} dB without the reference run), "
              f"{result['cpu_s']:.0f} CPU s")
    print(f"notch {found['notch_hz']:.4f} Hz (z-model {found['model']['notch_hz']:.4f} Hz), "
          f"attenuation at 50 Hz {found['attenuation_50hz_db']:.2f} dB")
    print(f"z-model with cin {cin:.4f} and cgd {cgd:.5f} units")

    # report
    report = {"netlist": str(netlist), "a0": gain, "cin": cin, "cgd": cgd, "periods": periods, "tones": [
        {key: ([value.real, value.imag] if isinstance(value, complex) else value) for key, value in result.items()}
        for result in results], **found}
    write_json(report, Path(folder) / "report.json")
    return report


# OTA REPLACEMENTS

def with_one_pole_opamps(netlist, gain, folder, model=ONE_POLE):
    """A copy of the filter's netlist whose OTA is the one-pole model of the given gain."""
    _, _, body = Path(model).read_text().partition("\n")
    body = body.replace("{gain/", "{" + repr(float(gain)) + "/")
    return with_ota(netlist, body, folder)


def with_extracted_ota(netlist, extracted, folder):
    """A copy of the filter's netlist whose OTA is the extracted cell of the OTA's sign-off."""
    text = Path(extracted).read_text() if Path(extracted).is_file() else ""
    start = text.find(".subckt ota ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise InputError(f"{extracted}: no .subckt ota; run signoff run signoff/ota.toml first")
    return with_ota(netlist, text[start:end + len(".ends")], folder)


def with_ota(netlist, body, folder):
    text = Path(netlist).read_text()
    start = text.find(".subckt ota ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise InputError(f"{netlist}: no .subckt ota to replace")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist.spice"
    path.write_text(text[:start] + body.rstrip() + text[end + len(".ends"):])
    return path
