import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import InputError, charge, identify, kit, spice, zmodel
from .inputs import post, write_json
from .psrr import plan_network, read_settings
from .response import sampled

SETTINGS = ("period_ns", "ripple_v", "ripple_hz", "periods")
RECORDS = ("plus.txt", "minus.txt")
COLUMNS = ("v1", "vout")
SETTLING = 1                # periods left out while the OTAs settle from the .ic state
LEAST_EQUATIONS = 4         # two unknowns, and some left to judge the fit
FLOOR = 1e-12               # shifts below this print as this, so a dead filter still gives figures
# At the deck's reltol of 1e-5 every run at tt left 0.1 to 1.3 uV of residual (both rails and each
# alone), 0.2 uV at 1e-6, and 4.6 to 6.4 uV at 1e-4, which reads the figure 4 to 5 dB high; the bound
# lies between.
RESIDUAL_LIMIT_UV = 3.0
MODEL_SEED = 2


# MODEL

def state_matrix(network, periods=40, seed=MODEL_SEED):
    """A of v1 and vout at the end of phase 1, fitted to noise-free z-model data of random levels."""
    rng = numpy.random.default_rng(seed)
    phase1, phase2 = rng.uniform(-1.0, 1.0, (2, periods))
    model = identify.fit(zmodel.sampled(network, phase1, phase2), phase1, phase2)
    return model.a


# FIGURES

def figures(plus, minus, settings, a, dc_gain):
    """The steady shift of v1 and vout under the ripple, from x[n+1] = A x[n] + c fitted to half
    the difference of the two runs. The switches' charge and any shift that follows the ripple's
    level at the hold instant both end up in c, because A is fixed."""
    half = identify.paired(numpy.column_stack([plus["v1"], plus["vout"]]),
                           numpy.column_stack([minus["v1"], minus["vout"]]))
    if not numpy.all(numpy.isfinite(half)):
        raise InputError("ripple: a sample is not a number")
    steps = half[SETTLING + 1:] - half[SETTLING:-1] @ numpy.asarray(a).T
    if len(steps) < LEAST_EQUATIONS:
        raise InputError(f"ripple: {len(steps)} periods to fit, at least {LEAST_EQUATIONS} needed")
    drive = steps.mean(axis=0)
    residual = math.sqrt(float(((steps - drive) ** 2).sum()) / (2 * (len(steps) - 1)))
    steady = numpy.linalg.solve(numpy.eye(2) - a, drive)
    shift = float(steady[1])
    return {
        "psrr_1mhz_db": 20 * math.log10(abs(dc_gain) * settings["ripple_v"] / max(abs(shift), FLOOR)),
        "shift_uv": shift * 1e6,
        "v1_shift_uv": float(steady[0]) * 1e6,
        "step_uv": float(drive[1]) * 1e6,
        "fit_residual_uv": residual * 1e6,
    }


def measure(folder, network, fs_hz):
    folder = Path(folder)
    settings = read_settings(folder / "settings.txt", SETTINGS)
    plus, minus = (sampled(folder / name, settings, COLUMNS, ()) for name in RECORDS)
    dc_gain = zmodel.Response(network, fs_hz)(0.0)
    return figures(plus, minus, settings, state_matrix(network), dc_gain)


def judge(found, limit_uv=RESIDUAL_LIMIT_UV):
    if not found["fit_residual_uv"] <= limit_uv:
        raise InputError(f"fit residual of {found['fit_residual_uv']:.3g} uV is above {limit_uv:g} uV")


# RELTOL STUDY, OUTSIDE CI

BENCH = Path("bench/notch_filter/ripple.sp")
DECK_RELTOL = "option reltol=1e-5"
DECK_PERIODS = "periods=6 "
STUDY_TOLERANCES = (1e-4, 1e-5, 1e-6)
STUDY_PERIODS = 8
STUDY_LENGTHS = (6, 8)


def study_deck(reltol, periods, netlist="netlist/notch_filter.spice", corner="tt"):
    """The ripple deck at one corner for ngspice itself, with its reltol and length set here."""
    deck = charge.deck(BENCH, charge.corners()[corner], netlist)
    # reltol is set before each of the two runs, because reset returns the options to the netlist's.
    for text, count in ((DECK_RELTOL, 2), (DECK_PERIODS, 1)):
        if deck.count(text) != count:
            raise InputError(f"{BENCH}: {text.strip()!r} is not in the deck {count} times")
    deck = deck.replace(DECK_RELTOL, f"option reltol={reltol:g}").replace(DECK_PERIODS, f"periods={periods} ")
    return deck.replace("$ROOT", str(Path.cwd().resolve()))


def reltol_study(folder="build/ripple_reltol", periods=STUDY_PERIODS, out=None):
    """The figures at tt for each reltol and for records of the first N periods, one thread a run."""
    folder = Path(folder)
    network, fs_hz = plan_network()
    a = state_matrix(network)
    dc_gain = zmodel.Response(network, fs_hz)(0.0)

    def one(reltol):
        work = folder / f"reltol_{reltol:g}"
        # the kit's start-up lines (its compatibility mode), as the sign-off's runs have them
        _, seconds = spice.run_timed(study_deck(reltol, periods), work, init=kit.spinit("sky130"))
        settings = read_settings(work / "settings.txt", SETTINGS)
        plus, minus = (sampled(work / name, settings, COLUMNS, ()) for name in RECORDS)
        rows = {}
        for length in STUDY_LENGTHS:
            cut = [{key: values[:length] for key, values in record.items()} for record in (plus, minus)]
            rows[str(length)] = figures(*cut, settings, a, dc_gain)
        return {"reltol": reltol, "cpu_s": seconds, "periods": rows}

    with ThreadPoolExecutor(len(STUDY_TOLERANCES)) as pool:
        runs = list(pool.map(one, STUDY_TOLERANCES))
    report = {"generated": "by make ripple-reltol (wimprew.ripple.reltol_study); renew with it, do not edit",
              "corner": "tt", "runs": runs}
    write_json(report, out or folder / "report.json")
    for run in runs:
        for length, found in run["periods"].items():
            print(f"reltol {run['reltol']:g} periods {length}: psrr_1mhz_db {found['psrr_1mhz_db']:.2f} "
                  f"shift_uv {found['shift_uv']:.1f} v1_shift_uv {found['v1_shift_uv']:.1f} "
                  f"fit_residual_uv {found['fit_residual_uv']:.2f} cpu_s {run['cpu_s']:.0f}")
    return report


# SIGN-OFF RUN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--reltol-study"]:
        reltol_study(*argv[1:2])
        return 0

    def run(folder):
        network, fs_hz = plan_network()
        return measure(folder, network, fs_hz)

    return post("wimprew.ripple", argv, run, judge, digits=6)


if __name__ == "__main__":
    sys.exit(main())
