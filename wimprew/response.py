import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import InputError, capplan, charge, identify, prewarp, spice, zmodel
from .inputs import post, write_json
from .psrr import read_settings

SETTINGS = ("period_ns", "tone_hz", "amplitude_v", "periods")
RECORDS = ("plus.txt", "minus.txt")
COLUMNS = ("v1", "vout", "vin_phase1", "v1_phase2", "vout_phase2", "vin_phase2")
PHASE2 = ("v1_phase2", "vout_phase2", "vin_phase2")     # held at the end of phase 2, the others at the end of phase 1
LEVEL_DELAY = 1e-6          # s, each level switches this long after its clock edge
LEVEL_EDGE = 10e-9          # s
HOLD_LEAD = 20e-9           # s, the deck's holds close this long before each clock edge
LEVEL_SEED = 1
LEVEL_PERIODS = 80          # enough for the long record of make characterise
RESIDUAL_LIMIT_UV = 2.0     # fit residual; the runs at every corner leave 0.23 to 0.31 uV
NEGATION_LIMIT_V = 1e-6     # the second run's input against the first, negated
SHORT_PERIODS = 16          # the deck's periods, which the sign-off runs
LONG_PERIODS = 64
BENCH = Path("bench/notch_filter/response.sp")
ERROR_CASE = Path("tests/cases/response/simulator_error.json")
DRIFT_V = (1.54e-3, 0.70e-3)   # v1 and vout a period from the switches' charge, from the z-model's steady state
TOLERANCES = (1e-4, 1e-6)     # the sign-off's reltol, and the reference of the simulator error study


# BENCH INPUT

def levels(periods=LEVEL_PERIODS, seed=LEVEL_SEED):
    """One level per half period, uniform in -1 to 1 (of the deck's amplitude)."""
    return numpy.random.default_rng(seed).uniform(-1.0, 1.0, 2 * periods)


def levels_text(fs_hz, periods=LEVEL_PERIODS, seed=LEVEL_SEED):
    """The PWL source of the levels between nodes vin and tone, zero until the first edge's delay."""
    half = 0.5 / fs_hz
    points = ["0 0"]
    previous = "0"
    for index, level in enumerate(levels(periods, seed)):
        start = index * half + LEVEL_DELAY
        value = f"{{amplitude*({level:.9f})}}"
        points += [f"{start:.9e} {previous}", f"{start + LEVEL_EDGE:.9e} {value}"]
        previous = value
    body = "\n".join(f"+ {point}" for point in points)
    return (f"* random levels on vin, one a half period from {LEVEL_DELAY * 1e6:g} us after its clock edge, per volt "
            f"of {{amplitude}}\n* written by wimprew levels (seed {seed}, {periods} periods at {fs_hz:g} Hz); "
            f"do not edit\nvlevels vin tone pwl(\n{body}\n+ )\n")


def deck_inputs(fs_hz, periods, amplitude=0.1, tone_hz=50.0, seed=LEVEL_SEED):
    """vin at the holds of the deck (20 ns before each clock edge), as the z-model's phase inputs."""
    values = levels(max(periods, LEVEL_PERIODS), seed)[:2 * periods] * amplitude
    period = 1 / fs_hz
    n = numpy.arange(periods)
    ends = [(n + 0.5) * period - HOLD_LEAD, (n + 1.0) * period - HOLD_LEAD]
    tone = [amplitude * numpy.sin(2 * numpy.pi * tone_hz * end) for end in ends]
    return values[0::2] + tone[0], values[1::2] + tone[1]


# READING THE RUN

def sampled(path, settings, columns=COLUMNS, phase2=PHASE2):
    """Each column at the end of its phase, read a quarter period after that phase ends."""
    path = Path(path)
    period = settings["period_ns"] * 1e-9
    count = int(settings["periods"])
    if not path.is_file():
        raise InputError(f"{path}: missing, the deck wrote no record")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    if table.shape[1] != 1 + len(columns):
        raise InputError(f"{path}: {table.shape[1]} columns, expected time and {', '.join(columns)}")
    if not numpy.all(numpy.isfinite(table)):
        raise InputError(f"{path}: a sample is not a number")
    time = table[:, 0]
    found = {}
    for index, name in enumerate(columns, 1):
        offset = 1.25 if name in phase2 else 0.75
        picked = []
        for n in range(count):
            instant = (n + offset) * period
            row = int(numpy.argmin(abs(time - instant)))
            if abs(time[row] - instant) > 1e-3 * period:
                raise InputError(f"{path}: no row at t = {instant:.9g} s, the record is short")
            picked.append(table[row, index])
        found[name] = numpy.array(picked)
    return found


# FIGURES

def figures(plus, minus, fs_hz, ideal):
    """The fit to half the difference of the two runs and its figures."""
    for name in ("vin_phase1", "vin_phase2"):
        worst = float(numpy.max(abs(plus[name] + minus[name])))
        if worst > NEGATION_LIMIT_V:
            raise InputError(f"minus.txt: {name} is not the first run's negated, off by {worst * 1e6:.3g} uV")
    model = identify.fit(*states(plus, minus))
    return identify.figures(model, ideal, fs_hz)


def measure(folder, design_path="design/filter.toml"):
    folder = Path(folder)
    settings = read_settings(folder / "settings.txt", SETTINGS)
    plus, minus = (sampled(folder / name, settings) for name in RECORDS)
    fs_hz = 1e9 / settings["period_ns"]
    design = prewarp.read_design(design_path)
    return figures(plus, minus, fs_hz, identify.ideal_response(design["capacitors"], fs_hz))


def judge(found, limit_uv=RESIDUAL_LIMIT_UV):
    """A fit residual above the simulator's error means the record is not this model's, so the run fails."""
    if not found["fit_residual_uv"] <= limit_uv:
        raise InputError(f"fit residual of {found['fit_residual_uv']:.3g} uV is above {limit_uv:g} uV")


def states(plus, minus):
    """v1 and vout of half the difference of the two runs, and the inputs of the first."""
    paired = identify.paired(numpy.column_stack([plus["v1"], plus["vout"]]),
                             numpy.column_stack([minus["v1"], minus["vout"]]))
    return paired, plus["vin_phase1"], plus["vin_phase2"]


# SIMULATOR ERROR, OUTSIDE CI

def direct_run(folder, reltol, periods, netlist="netlist/notch_filter.spice", corner="tt"):
    """The response deck at one corner through ngspice itself, with the solver's reltol set here."""
    root = Path.cwd().resolve()
    deck = charge.deck(BENCH, charge.corners()[corner], netlist, options=f"method=trap reltol={reltol!r}")
    deck = deck.replace("$ROOT", str(root)).replace(f"periods={SHORT_PERIODS} ", f"periods={periods} ", 1)
    _, seconds = spice.run_timed(deck, folder)
    settings = read_settings(Path(folder) / "settings.txt", SETTINGS)
    records = [sampled(Path(folder) / name, settings) for name in RECORDS]
    return records, seconds


def simulator_error(folder="build/response_error", periods=LONG_PERIODS, out=ERROR_CASE):
    """The reltol 1e-4 records against reltol 1e-6 ones at the sampling instants, at tt, written as a
    test case of the fit."""
    folder = Path(folder)
    with ThreadPoolExecutor(len(TOLERANCES)) as pool:
        runs = list(pool.map(lambda reltol: direct_run(folder / f"reltol_{reltol:g}", reltol, periods),
                             TOLERANCES))
    (coarse, coarse_seconds), (fine, fine_seconds) = runs
    coarse_states, _, _ = states(*coarse)
    fine_states, phase1, phase2 = states(*fine)
    error = coarse_states - fine_states
    design = prewarp.read_design("design/filter.toml")
    ideal = identify.ideal_response(design["capacitors"], design["fs_hz"])
    notches = {}
    for name, found in (("coarse", coarse_states), ("fine", fine_states)):
        for length in (SHORT_PERIODS, periods):
            model = identify.fit(found[:length], phase1[:length], phase2[:length])
            notches[f"{name}_{length}"] = identify.figures(model, ideal, design["fs_hz"])["notch_hz"]
    report = {
        "generated": "by make simulator-error (wimprew.response.simulator_error); renew with it, do not edit",
        "corner": "tt", "periods": periods, "tolerances": list(TOLERANCES),
        "cpu_s": {"coarse": coarse_seconds, "fine": fine_seconds},
        "rms_uv": {"v1": float(numpy.sqrt((error[:, 0] ** 2).mean()) * 1e6),
                   "vout": float(numpy.sqrt((error[:, 1] ** 2).mean()) * 1e6)},
        "notch_hz": notches,
        "error_v": [[float(value) for value in row] for row in error],
    }
    write_json(report, out)
    print(f"{out}: rms v1 {report['rms_uv']['v1']:.3f} uV, vout {report['rms_uv']['vout']:.3f} uV; "
          + ", ".join(f"{key} {value:.5f} Hz" for key, value in notches.items())
          + f"; {coarse_seconds:.0f} and {fine_seconds:.0f} CPU s")
    return report


def switch_charge(network, drift_v=DRIFT_V, nodes=(("v1", 0), ("v2", 0))):
    """A charge on C1 and C2 each period that moves v1 and vout by drift_v in the first period."""
    names = [name for name, _, _ in network.capacitors]
    columns = []
    for name in ("C1", "C2"):
        charge = numpy.zeros(len(names))
        charge[names.index(name)] = 1.0
        first = zmodel.sampled(network, [0.0, 0.0], [0.0, 0.0], nodes, charge)
        columns.append(first[1] - first[0])
    scale = numpy.linalg.solve(numpy.array(columns).T, drift_v)
    charge = numpy.zeros(len(names))
    charge[names.index("C1")], charge[names.index("C2")] = scale
    return charge


def deck_fit(network, fs_hz, periods, error=None):
    """The deck's own stimulus through the z-model, with the switches' charge in both runs and the
    simulator's error added to half their difference, fitted as the post script fits it."""
    charge = switch_charge(network)
    phase1, phase2 = deck_inputs(fs_hz, periods)
    plus, minus = (zmodel.sampled(network, sign * phase1, sign * phase2, charge=charge) for sign in (1, -1))
    states = identify.paired(plus, minus)
    if error is not None:
        states = states + error[:periods]
    return identify.fit(states, phase1, phase2)


def fit_study(lengths=(12, 14, 16, 18, 20, 24, 32, 64), depths=(1.0, 1.0016, 1.0098)):
    """Notch and attenuation errors of the fit per record length, on the z-model of the plan with C1
    detuned to three notch depths, at the simulator error measured on the deck's stimulus."""
    design = prewarp.read_design("design/filter.toml")
    fs_hz, gain = design["fs_hz"], design["gain"]
    ideal = identify.ideal_response(design["capacitors"], fs_hz)
    plan = capplan.realised_values(capplan.read_plan("design/plan.json"))
    error = read_error()
    print("periods  depth_db  notch_error_%  attenuation_error_db  residual_uv")
    for scale in depths:
        values = dict(plan, C1=plan["C1"] * scale)
        network = zmodel.biquad_network(values, gain["a0"], gain["a0"], cin=gain["cin"], cgd=gain["cgd"])
        model_response = zmodel.Response(network, fs_hz)
        notch = zmodel.notch(model_response)[0]
        depth = -zmodel.decibels(model_response(50.0))
        for length in lengths:
            found = identify.figures(deck_fit(network, fs_hz, length, error), ideal, fs_hz)
            print(f"{length:7d}  {depth:8.2f}  {100 * (found['notch_hz'] / notch - 1):+13.4f}  "
                  f"{found['attenuation_50hz_db'] - depth:+20.2f}  {found['fit_residual_uv']:11.3f}")


def read_error(path=ERROR_CASE):
    """The measured simulator error as (periods, 2) volts of v1 and vout."""
    data = json.loads(Path(path).read_text())
    error = numpy.asarray(data["error_v"], dtype=float)
    if error.ndim != 2 or error.shape[1] != 2 or not numpy.all(numpy.isfinite(error)):
        raise InputError(f"{path}: error_v must be rows of two finite numbers")
    return error


# SIGN-OFF RUN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--simulator-error"]:
        simulator_error()
        return 0
    if argv[:1] == ["--fit-study"]:
        fit_study()
        return 0
    return post("wimprew.response", argv, measure, judge)


if __name__ == "__main__":
    sys.exit(main())
