import cmath
import math
from dataclasses import dataclass

import numpy

from . import InputError, zmodel

LAGS = (-1, 0, 1)               # periods, of the input levels of both phases
STATES = 2                      # v1 and vout at the end of phase 1
TERMS = STATES + 2 * len(LAGS)
SETTLING = 1                    # periods left out while the OTAs settle from the .ic state
FLOOR = 1e-12                   # gains below this print as this, so a dead filter still gives figures
NOTCH_BAND_HZ = (45.0, 55.0)


# MODEL

@dataclass
class Model:
    """x[n+1] = A x[n] + sum over lags of B1 u1[n+lag] + B2 u2[n+lag], x = (v1, vout) at the end of
    phase 1 of period n, u1 and u2 the input at the end of phase 1 and of the phase 2 after it."""
    a: numpy.ndarray
    phase1: numpy.ndarray
    phase2: numpy.ndarray
    residual_v: float
    equations: int

    def response(self, frequency_hz, fs_hz):
        """vout at the end of phase 1 per unit of a continuous tone there, read at its true instants."""
        z = cmath.exp(2j * math.pi * frequency_hz / fs_hz)
        half = cmath.exp(1j * math.pi * frequency_hz / fs_hz)
        drive = sum((self.phase1[:, i] + self.phase2[:, i] * half) * z ** lag for i, lag in enumerate(LAGS))
        return complex(numpy.linalg.solve(z * numpy.eye(STATES) - self.a, drive)[1])


def equations(states, phase1, phase2, settling=SETTLING):
    """Rows of the regression and their targets, one per period from the settling period on."""
    states = numpy.asarray(states, dtype=float)
    phase1, phase2 = numpy.asarray(phase1, dtype=float), numpy.asarray(phase2, dtype=float)
    if states.ndim != 2 or states.shape[1] != STATES:
        raise InputError(f"fit: states must be {STATES} columns, not shape {states.shape}")
    if not len(states) == len(phase1) == len(phase2):
        raise InputError(f"fit: {len(states)} states against {len(phase1)} and {len(phase2)} inputs")
    for name, values in (("states", states), ("phase 1 input", phase1), ("phase 2 input", phase2)):
        if not numpy.all(numpy.isfinite(values)):
            raise InputError(f"fit: a {name} sample is not a number")
    first = max(settling, -min(LAGS))
    last = len(states) - 1 - max(max(LAGS), 1)
    rows, targets = [], []
    for n in range(first, last + 1):
        inputs = [phase1[n + lag] for lag in LAGS] + [phase2[n + lag] for lag in LAGS]
        rows.append(list(states[n]) + inputs)
        targets.append(states[n + 1])
    return numpy.array(rows).reshape(-1, TERMS), numpy.array(targets).reshape(-1, STATES)


def fit(states, phase1, phase2, settling=SETTLING):
    """Least-squares model of one record; needs more equations than terms, so a residual is left."""
    rows, targets = equations(states, phase1, phase2, settling)
    if len(rows) <= TERMS:
        raise InputError(f"fit: {len(rows)} equations for {TERMS} terms leave no residual to judge")
    solution, *_ = numpy.linalg.lstsq(rows, targets, rcond=None)
    error = targets - rows @ solution
    residual = math.sqrt(float((error ** 2).sum()) / (STATES * (len(rows) - TERMS)))
    k = len(LAGS)
    return Model(solution[:STATES].T, solution[STATES:STATES + k].T, solution[STATES + k:].T, residual, len(rows))


def paired(plus, minus):
    """Half the difference of two records of opposite stimulus, which cancels the switches' offset."""
    plus, minus = numpy.asarray(plus, dtype=float), numpy.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise InputError(f"fit: records of {len(plus)} and {len(minus)} samples")
    return (plus - minus) / 2


# FIGURES

def ideal_response(capacitors, fs_hz):
    """The biquad of the ideal capacitors at a gain that stands in for infinity."""
    return zmodel.Response(zmodel.biquad_network(capacitors, 1e12, 1e12), fs_hz)


def decibels(value):
    return 20 * math.log10(max(abs(value), FLOOR))


def figures(model, ideal, fs_hz):
    """The response rows' figures from a fitted model; a dead or detuned filter still gets them."""
    def response(frequency_hz):
        return model.response(frequency_hz, fs_hz)

    notch_hz, _ = zmodel.notch(response, *NOTCH_BAND_HZ, strict=False)
    return {
        "notch_hz": notch_hz,
        "attenuation_50hz_db": -decibels(response(50.0)),
        "gain_error_5hz_db": decibels(response(5.0)) - decibels(ideal(5.0)),
        "gain_error_500hz_db": decibels(response(500.0)) - decibels(ideal(500.0)),
        "fit_residual_uv": model.residual_v * 1e6,
    }
