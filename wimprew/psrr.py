import math
import os
import sys
from fractions import Fraction
from pathlib import Path

import numpy

from . import InputError, capplan, prewarp, vcvs, zmodel
from .inputs import read_pairs

SETTINGS = ("period_ns", "tone_hz", "amplitude_v", "ripple_v", "periods")
RECORDS = ("plus.txt", "minus.txt")
LEAST_SAMPLES = 8           # five unknowns in each fit, and some left to judge it
SETTLING = 1                # periods left out while the OTAs settle from the .ic state
FLOOR = 1e-12               # gains below this print as this, so a dead filter still gives figures
STUDY_PERIODS = (9, 10, 12, 14, 16, 20, 25, 30, 40, 50, 75, 100)
DFT_SKIP = 25               # periods left out before the second method's DFT, three tone cycles
AGREEMENT_DB = 1.0          # fit against DFT; a factor of 2 is 6 dB
SIGNOFF_PERIODS = 12        # the psrr deck's periods, which the sign-off runs


# READING THE RUN

def read_settings(path, names=SETTINGS):
    """The deck's 'name value' pairs; every name in names must be there, and positive."""
    found = read_pairs(path, names, positive=True, what="settings")
    if found["periods"] != int(found["periods"]):
        raise InputError(f"{path}: periods must be whole, not {found['periods']:g}")
    return found


def sampled(path, settings):
    """vout at the end of each phase 1, held and read three quarters into each period."""
    period = settings["period_ns"] * 1e-9
    count = int(settings["periods"])
    if count - SETTLING < LEAST_SAMPLES:
        raise InputError(f"{path}: {count} periods, the fit needs at least {LEAST_SAMPLES + SETTLING}")
    table = vcvs.read_samples(path)
    if not numpy.all(numpy.isfinite(table)):
        raise InputError(f"{path}: a sample is not a number")
    return vcvs.pick(table, 0, [(n + 0.75) * period for n in range(SETTLING, count)], 1 / period)


# FIGURES

def halves(plus, minus):
    """The signal's share (half the sum) and the supply's (half the difference) of two records."""
    plus, minus = numpy.asarray(plus, dtype=float), numpy.asarray(minus, dtype=float)
    if len(plus) != len(minus):
        raise InputError(f"records of {len(plus)} and {len(minus)} samples")
    return (plus + minus) / 2, (plus - minus) / 2


def gains(signal, supply, settings):
    """Input-referred gains of both shares and their ratio in dB, small gains held at FLOOR."""
    signal_gain = max(abs(signal) / settings["amplitude_v"], FLOOR)
    supply_gain = max(abs(supply) / settings["ripple_v"], FLOOR)
    return {"psrr_1khz_db": 20 * math.log10(signal_gain / supply_gain), "signal_gain": signal_gain,
            "supply_gain": supply_gain}


def figures(plus, minus, settings, poles):
    """Signal and supply gains at the tone from two records of opposite ripple sign."""
    signal_share, supply_share = halves(plus, minus)
    cycles = settings["tone_hz"] * settings["period_ns"] * 1e-9
    signal, signal_residual = vcvs.tone_fit(signal_share, cycles, poles)
    supply, supply_residual = vcvs.tone_fit(supply_share, cycles, poles)
    found = gains(signal, supply, settings)
    found["signal_residual_uv"] = signal_residual * 1e6
    found["supply_residual_uv"] = supply_residual * 1e6
    return found


# SIGN-OFF RUN

def plan_network(design_path="design/filter.toml", plan_path="design/plan.json"):
    """The z-model of the drawn plan at A0(tt) with the OTA's capacitances and the summing nodes, and
    the clock frequency."""
    design = prewarp.read_design(design_path)
    values = capplan.realised_values(capplan.read_plan(plan_path))
    gain = design["gain"]
    network = zmodel.biquad_network(values, gain["a0"], gain["a0"], cin=gain["cin"], cgd=gain["cgd"],
                                    summing=prewarp.summing_inputs(design))
    return network, design["fs_hz"]


def model_poles(design_path="design/filter.toml", plan_path="design/plan.json"):
    network, fs_hz = plan_network(design_path, plan_path)
    return zmodel.Response(network, fs_hz).poles()


def measure(folder, poles):
    folder = Path(folder)
    settings = read_settings(folder / "settings.txt")
    plus, minus = (sampled(folder / name, settings) for name in RECORDS)
    return figures(plus, minus, settings, poles)


# SECOND METHOD AND RECORD LENGTH, OUTSIDE CI

def dft_figures(plus, minus, settings, skip=DFT_SKIP):
    """psrr_1khz_db by a plain DFT over whole tone cycles after skip samples, without any model."""
    signal_share, supply_share = halves(plus, minus)
    cycles = settings["tone_hz"] * settings["period_ns"] * 1e-9
    whole = Fraction(cycles).limit_denominator(1000)
    if abs(float(whole) - cycles) > 1e-9 * cycles:
        raise InputError(f"the tone makes {cycles:.9g} cycles a period, no whole count in 1000 periods")
    block = whole.denominator
    count = (len(signal_share) - skip) // block * block
    if count < block:
        raise InputError(f"{len(signal_share)} samples, the DFT needs {skip + block}")
    kernel = numpy.exp(-2j * math.pi * cycles * numpy.arange(count))

    def amplitude(samples):
        return 2 * numpy.sum(samples[skip:skip + count] * kernel) / count

    found = gains(amplitude(signal_share), amplitude(supply_share), settings)
    found["samples"] = count
    return found


def study(folder, poles, counts=STUDY_PERIODS):
    """The fit over the first N periods of one long run, for each N, and the DFT of the whole run.
    The first N periods of a run are what a run of N periods gives."""
    folder = Path(folder)
    settings = read_settings(folder / "settings.txt")
    counts = [count for count in counts if count <= settings["periods"]]
    if not counts:
        raise InputError(f"{folder}: {settings['periods']:g} periods, shorter than every study length")
    plus, minus = (sampled(folder / name, settings) for name in RECORDS)

    # fit over the first N periods
    fits = {}
    for count in counts:
        if count - SETTLING < LEAST_SAMPLES:
            raise InputError(f"{folder}: {count} periods, the fit needs at least {LEAST_SAMPLES + SETTLING}")
        used = count - SETTLING
        fits[count] = figures(plus[:used], minus[:used], dict(settings, periods=count), poles)
    return fits, dft_figures(plus, minus, settings)


def shortest(fits, reference, within=0.5):
    """The least N from which every longer fit stays within the given dB of the reference."""
    good = None
    for count in sorted(fits, reverse=True):
        if abs(fits[count]["psrr_1khz_db"] - reference) > within:
            break
        good = count
    if good is None:
        raise InputError(f"no record length holds the figure within {within} dB of {reference:.3f} dB")
    return good


def agrees(fit_db, dft_db):
    return abs(fit_db - dft_db) <= AGREEMENT_DB


# COMMANDS

def main_study(folders):
    """Prints the record study of each run folder; fails when the 12-period fit and the DFT disagree."""
    poles = model_poles()
    status = 0
    for folder in folders:
        fits, dft = study(folder, poles)

        # record length
        longest = max(fits)
        print(f"{folder}")
        print(f"{'periods':>8s} {'psrr_db':>9s} {'signal':>9s} {'supply':>11s} {'res_uv':>8s}")
        for count, found in fits.items():
            print(f"{count:8d} {found['psrr_1khz_db']:9.3f} {found['signal_gain']:9.5f} "
                  f"{found['supply_gain']:11.4e} {found['supply_residual_uv']:8.2f}")
        print(f"shortest within 0.5 dB of the {longest}-period fit: {shortest(fits, fits[longest]['psrr_1khz_db'])}")

        # sign-off length against the DFT
        short = fits.get(SIGNOFF_PERIODS)
        print(f"dft over {dft['samples']} samples after {DFT_SKIP}: psrr {dft['psrr_1khz_db']:.3f} dB, "
              f"signal {dft['signal_gain']:.5f}, supply {dft['supply_gain']:.4e}")
        if short is None or not agrees(short["psrr_1khz_db"], dft["psrr_1khz_db"]):
            print(f"OFF: the {SIGNOFF_PERIODS}-period fit and the DFT differ by more than {AGREEMENT_DB} dB")
            status = 1
        else:
            difference = short["psrr_1khz_db"] - dft["psrr_1khz_db"]
            print(f"ok: the {SIGNOFF_PERIODS}-period fit is {difference:+.3f} dB from the DFT")
    return status


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # record study
    if argv[:1] == ["--study"]:
        try:
            if len(argv) < 2:
                raise InputError("--study needs one or more run folders")
            return main_study(argv[1:])
        except InputError as failure:
            print(f"psrr: {failure}", file=sys.stderr)
            return 1

    # post script of a sign-off run
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise InputError("no run folder: give one or set SIGNOFF_DIR")
        found = measure(folder, model_poles())
    except InputError as failure:
        print(f"psrr: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
