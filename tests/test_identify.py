import math
from pathlib import Path

import numpy
import pytest

from wimprew import InputError, capplan, identify, prewarp, response, zmodel

ROOT = Path(__file__).parents[1]
DESIGN = prewarp.read_design(ROOT / "design" / "filter.toml")
PLAN = capplan.realised_values(capplan.read_plan(ROOT / "design" / "plan.json"))
FS = DESIGN["fs_hz"]
GAIN = DESIGN["gain"]
IDEAL = identify.ideal_response(DESIGN["capacitors"], FS)
NODES = (("v1", zmodel.INTEGRATE), ("v2", zmodel.INTEGRATE))
SHORT, LONG = response.SHORT_PERIODS, 64
SIMULATOR_ERROR_V = 1e-6        # rms at the sampling instants, above the measured reltol 1e-4 error


def network(values=PLAN, **options):
    """The plan's z-model with the OTA's capacitances and the summing nodes that the prewarp holds."""
    return zmodel.biquad_network(values, GAIN["a0"], GAIN["a0"], cin=GAIN["cin"], cgd=GAIN["cgd"],
                                 summing=prewarp.summing_inputs(DESIGN), **options)


def true_notch(values=PLAN):
    return zmodel.notch(zmodel.Response(network(values), FS))[0]


def stimulus(periods, seed, amplitude=0.1):
    """A level each half period and the 50 Hz tone, at the ends of both phases."""
    levels = numpy.random.default_rng(seed).uniform(-1, 1, 2 * periods) * amplitude
    n = numpy.arange(periods)
    tone = amplitude * numpy.sin(2 * math.pi * 50.0 * n / FS)
    late = amplitude * numpy.sin(2 * math.pi * 50.0 * (n + 0.5) / FS)
    return levels[0::2] + tone, levels[1::2] + late


def switch_charge(net):
    return response.switch_charge(net)


def pair(net, periods, seed, error_v=0.0, charge=None):
    phase1, phase2 = stimulus(periods, seed)
    noise = numpy.random.default_rng(seed + 1000)
    runs = []
    for sign in (1, -1):
        states = zmodel.sampled(net, sign * phase1, sign * phase2, NODES, charge)
        runs.append(states + noise.normal(0.0, error_v, states.shape))
    return runs, phase1, phase2


def notch_error_percent(model, values=PLAN):
    return 100 * (identify.figures(model, IDEAL, FS)["notch_hz"] / true_notch(values) - 1)


# NOISE-FREE DATA

@pytest.mark.parametrize("periods", [SHORT, LONG])
def test_noise_free_data_fit_to_rounding(periods):
    (plus, minus), phase1, phase2 = pair(network(), periods, seed=1)
    model = identify.fit(identify.paired(plus, minus), phase1, phase2)
    assert abs(notch_error_percent(model)) < 1e-6
    assert model.residual_v < 1e-12
    found = identify.figures(model, IDEAL, FS)
    model_response = zmodel.Response(network(), FS)
    assert found["attenuation_50hz_db"] == pytest.approx(-zmodel.decibels(model_response(50.0)), abs=1e-6)
    assert found["gain_error_500hz_db"] == pytest.approx(
        zmodel.decibels(model_response(500.0)) - zmodel.decibels(IDEAL(500.0)), abs=1e-9)


def test_too_few_lags_leave_the_notch_off():
    (plus, minus), phase1, phase2 = pair(network(), SHORT + 12, seed=2)
    states = identify.paired(plus, minus)

    # the same regression without the phase-2 levels
    rows, targets = identify.equations(states, phase1, phase2)
    kept = [0, 1, 2, 3, 4]
    solution, *_ = numpy.linalg.lstsq(rows[:, kept], targets, rcond=None)
    model = identify.Model(solution[:2].T, solution[2:5].T, numpy.zeros((2, 3)), 0.0, len(rows))
    assert abs(notch_error_percent(model)) > 0.1


# SWITCH CHARGE AND SIMULATOR ERROR

def test_a_single_run_with_switch_charge_is_flagged_by_its_residual():
    net = network()
    (plus, _), phase1, phase2 = pair(net, SHORT, seed=3, error_v=SIMULATOR_ERROR_V, charge=switch_charge(net))
    model = identify.fit(plus, phase1, phase2)
    assert model.residual_v * 1e6 > response.RESIDUAL_LIMIT_UV
    with pytest.raises(InputError, match="fit residual"):
        response.judge(identify.figures(model, IDEAL, FS))


def deck_pair(values, periods):
    """The deck's own stimulus through the z-model, with the switches' charge and the simulator's
    error measured on that stimulus (reltol 1e-4 against 1e-6 at tt)."""
    error = response.read_error(ROOT / response.ERROR_CASE)
    return response.deck_fit(network(values), FS, periods, error)


# detuned by C1 so that the notch at 50 Hz is about 69, 55 and 40 dB deep
DEPTHS = {"69_db": 1.0, "55_db": 1.0016, "40_db": 1.0098}


@pytest.mark.parametrize("periods, limit_percent", [(SHORT, 0.05), (LONG, 0.01)])
@pytest.mark.parametrize("depth", DEPTHS)
def test_a_pair_holds_the_notch_at_the_measured_simulator_error(periods, limit_percent, depth):
    values = dict(PLAN, C1=PLAN["C1"] * DEPTHS[depth])
    model = deck_pair(values, periods)
    assert abs(notch_error_percent(model, values)) < limit_percent
    response.judge(identify.figures(model, IDEAL, FS))


def test_near_40_db_the_short_record_reads_the_attenuation_within_half_a_db():
    values = dict(PLAN, C1=PLAN["C1"] * DEPTHS["40_db"])
    true = -zmodel.decibels(zmodel.Response(network(values), FS)(50.0))
    found = identify.figures(deck_pair(values, SHORT), IDEAL, FS)["attenuation_50hz_db"]
    assert 39.5 < true < 41.0 and abs(found - true) < 0.5


def test_the_measured_error_is_the_simulator_s_own():
    error = response.read_error(ROOT / response.ERROR_CASE)
    rms = numpy.sqrt((error ** 2).mean(axis=0))
    assert len(error) >= LONG and numpy.all((0.1e-6 < rms) & (rms < 1e-6))


@pytest.mark.xfail(strict=True, reason="miss:response_white_error, white error scatters the short record")
def test_a_pair_holds_the_notch_at_white_error_of_the_same_size():
    net = network()
    charge = switch_charge(net)
    worst = 0.0
    for seed in range(20):
        (plus, minus), phase1, phase2 = pair(net, SHORT, seed, 0.3e-6, charge)
        model = identify.fit(identify.paired(plus, minus), phase1, phase2)
        worst = max(worst, abs(notch_error_percent(model)))
    assert worst < 0.05


def test_ten_periods_leave_no_residual():
    (plus, minus), phase1, phase2 = pair(network(), 10, seed=4)
    with pytest.raises(InputError, match="8 equations for 8 terms"):
        identify.fit(identify.paired(plus, minus), phase1, phase2)


@pytest.mark.parametrize("where", ["states", "phase1"])
def test_a_nan_sample_fails(where):
    (plus, minus), phase1, phase2 = pair(network(), SHORT, seed=5)
    states = identify.paired(plus, minus)
    if where == "states":
        states[4, 1] = math.nan
    else:
        phase1[3] = math.nan
    with pytest.raises(InputError, match="not a number"):
        identify.fit(states, phase1, phase2)


def test_records_of_unequal_length_fail():
    with pytest.raises(InputError, match="records of 12 and 11"):
        identify.paired(numpy.zeros((12, 2)), numpy.zeros((11, 2)))


# LIMITS AND BAD CIRCUITS

def test_residual_just_past_its_limit():
    limit = response.RESIDUAL_LIMIT_UV
    response.judge({"fit_residual_uv": limit * 0.999})
    with pytest.raises(InputError, match="above"):
        response.judge({"fit_residual_uv": limit * 1.001})
    with pytest.raises(InputError):
        response.judge({"fit_residual_uv": math.nan})


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_a_detuned_filter_gets_its_figures(scale):
    values = dict(PLAN, C1=PLAN["C1"] * scale, C2=PLAN["C2"] * scale)
    (plus, minus), phase1, phase2 = pair(network(values), SHORT, seed=6)
    found = identify.figures(identify.fit(identify.paired(plus, minus), phase1, phase2), IDEAL, FS)
    assert abs(found["notch_hz"] / true_notch(values) - 1) < 1e-6
    assert found["attenuation_50hz_db"] < 40.0


def test_a_dead_filter_gets_its_figures():
    model = identify.Model(numpy.zeros((2, 2)), numpy.zeros((2, 3)), numpy.zeros((2, 3)), 0.0, 10)
    found = identify.figures(model, IDEAL, FS)
    assert found["attenuation_50hz_db"] == pytest.approx(240.0)
    assert 45.0 <= found["notch_hz"] <= 55.0
    assert all(math.isfinite(value) for value in found.values())


# CONTINUOUS TONE

@pytest.mark.parametrize("sample, above", [(zmodel.INTEGRATE, True), (zmodel.HOLD, False)])
def test_c6_sampling_in_phase_2_reads_below_40_db(sample, above):
    values = dict(DESIGN["capacitors"])
    net = zmodel.biquad_network(values, 1e9, 1e9, c6_sample=sample)
    (plus, minus), phase1, phase2 = pair(net, SHORT, seed=7)
    found = identify.figures(identify.fit(identify.paired(plus, minus), phase1, phase2), IDEAL, FS)
    assert (found["attenuation_50hz_db"] > 40.0) == above
