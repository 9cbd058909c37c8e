import sys
from pathlib import Path

import numpy

from . import InputError, zmodel
from .inputs import post
from .psrr import plan_network, read_settings
from .response import sampled

SETTINGS = ("period_ns", "periods", "clr_rise_ns", "clr_fall_ns")
COLUMNS = ("v1", "vout", "vin_phase1", "vin_phase2")
PHASE2 = ("vin_phase2",)
AFTER_RISE = 2              # periods from clr rising to the judged sample


# FIGURES

def figures(record, settings, network):
    """Each integrator output against the z-model's response from rest to the same input, from
    the first phase 1 after clr falls; the rows judge the sample two periods after clr rises."""
    period_ns = settings["period_ns"]
    release = int(numpy.ceil(settings["clr_fall_ns"] / period_ns - 0.5))
    judged = int(numpy.ceil(settings["clr_rise_ns"] / period_ns + AFTER_RISE - 0.5))
    count = int(settings["periods"])
    if not 0 < release <= judged < count:
        raise InputError(f"clear: clr falls in period {release} and the judged sample is in period {judged} "
                         f"of {count}")
    model = zmodel.sampled(network, record["vin_phase1"][release:], record["vin_phase2"][release:])
    v1_error = record["v1"][release:] - model[:, 0]
    vout_error = record["vout"][release:] - model[:, 1]
    before = max(release - 2, 0)
    return {
        "v1_error_mv": abs(v1_error[judged - release]) * 1e3,
        "vout_error_mv": abs(vout_error[judged - release]) * 1e3,
        "release_error_mv": float(numpy.max(abs(vout_error))) * 1e3,
        "v1_charged_mv": record["v1"][before] * 1e3,
        "vout_charged_mv": record["vout"][before] * 1e3,
    }


def measure(folder, network):
    folder = Path(folder)
    settings = read_settings(folder / "settings.txt", SETTINGS)
    record = sampled(folder / "record.txt", settings, COLUMNS, PHASE2)
    return figures(record, settings, network)


# SIGN-OFF RUN

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return post("wimprew.clear", argv, lambda folder: measure(folder, plan_network()[0]), digits=6)


if __name__ == "__main__":
    sys.exit(main())
