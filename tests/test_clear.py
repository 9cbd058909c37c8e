import numpy
import pytest

from test_identify import FS, network
from wimprew import InputError, clear, zmodel

PERIOD_NS = 1e9 / FS
PERIODS = 12
SETTINGS = {"period_ns": PERIOD_NS, "periods": PERIODS, "clr_rise_ns": 2.25 * PERIOD_NS,
            "clr_fall_ns": 3.25 * PERIOD_NS}
RELEASE, JUDGED = 3, 4


def tone(offset=0.0):
    """A 100 mV, 50 Hz tone from zero at the release, at the ends of both phases."""
    n = numpy.arange(PERIODS) - RELEASE
    phase1 = 0.1 * numpy.sin(2 * numpy.pi * 50.0 * (n + 0.25 + offset) / FS)
    phase2 = 0.1 * numpy.sin(2 * numpy.pi * 50.0 * (n + 0.75 + offset) / FS)
    phase1[:RELEASE], phase2[:RELEASE] = 0.0, 0.0
    return phase1, phase2


def record(v1_shift=None, vout_shift=None):
    """The cleared filter's own response from the release, with the charge before it."""
    phase1, phase2 = tone()
    response = numpy.zeros((PERIODS, 2))
    response[RELEASE:] = zmodel.sampled(network(), phase1[RELEASE:], phase2[RELEASE:])
    response[:RELEASE - 1] = 1.0
    if v1_shift is not None:
        response[RELEASE:, 0] += v1_shift
    if vout_shift is not None:
        response[RELEASE:, 1] += vout_shift
    return {"v1": response[:, 0], "vout": response[:, 1], "vin_phase1": phase1, "vin_phase2": phase2}


def test_a_cleared_filter_reads_zero():
    found = clear.figures(record(), SETTINGS, network())
    assert found["v1_error_mv"] < 1e-9 and found["vout_error_mv"] < 1e-9 and found["release_error_mv"] < 1e-9
    assert found["vout_charged_mv"] == pytest.approx(1000.0)


def test_the_judged_sample_is_two_periods_after_clr_rises():
    shift = numpy.zeros(PERIODS - RELEASE)
    shift[JUDGED - RELEASE] = 0.021
    found = clear.figures(record(vout_shift=shift), SETTINGS, network())
    assert found["vout_error_mv"] == pytest.approx(21.0) and found["v1_error_mv"] < 1e-9
    shift[JUDGED - RELEASE] = -0.019
    assert clear.figures(record(v1_shift=shift), SETTINGS, network())["v1_error_mv"] == pytest.approx(19.0)


@pytest.mark.parametrize("first, second", [(0.005, 0.008), (0.008, 0.005)])
def test_release_error_is_the_largest_in_either_order(first, second):
    shift = numpy.zeros(PERIODS - RELEASE)
    shift[5], shift[7] = first, -second
    found = clear.figures(record(vout_shift=shift), SETTINGS, network())
    assert found["release_error_mv"] == pytest.approx(1e3 * max(first, second))


def test_a_judged_sample_outside_the_record_fails():
    with pytest.raises(InputError, match="judged sample"):
        clear.figures(record(), dict(SETTINGS, periods=4), network())
    with pytest.raises(InputError, match="judged sample"):
        clear.figures(record(), dict(SETTINGS, clr_fall_ns=0.0), network())


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(InputError, match="settings"):
        clear.measure(tmp_path, network())
    (tmp_path / "settings.txt").write_text(
        " ".join(f"{key} {value!r}" for key, value in SETTINGS.items()) + "\n")
    with pytest.raises(InputError, match="record.txt"):
        clear.measure(tmp_path, network())
    (tmp_path / "record.txt").write_text("0 1 2\n")
    with pytest.raises(InputError, match="columns"):
        clear.measure(tmp_path, network())
    assert clear.main([str(tmp_path)]) == 1
