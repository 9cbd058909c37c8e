import cmath
import math
import re
from pathlib import Path

import numpy
import pytest

from wimprew import InputError, psrr, vcvs

# SYNTHETIC RUNS

PERIOD_NS = 120000.0
TONE_HZ = 1000.0
AMPLITUDE = 0.1
RIPPLE = 0.1
POLES = [0.98 - 0.032j, 0.98 + 0.032j]
CYCLES = TONE_HZ * PERIOD_NS * 1e-9


def settings(**changes):
    values = {"period_ns": PERIOD_NS, "tone_hz": TONE_HZ, "amplitude_v": AMPLITUDE, "ripple_v": RIPPLE,
              "periods": 12}
    values.update(changes)
    return values


def record(gain, level, periods, phase=0.4, offset=0.0, drift=0.0):
    """vout at the end of each phase 1: a tone of gain x level, an offset and a free response."""
    n = numpy.arange(periods)
    tone = (gain * level * cmath.exp(1j * phase) * numpy.exp(2j * math.pi * CYCLES * n)).real
    free = (drift * numpy.power(POLES[1], n)).real
    return tone + offset + free


def runs(signal_gain, supply_gain, periods=12, offset=3e-3, drift=2e-3):
    """The two records of the deck: the supply's share changes sign, the signal and offsets do not."""
    signal = record(signal_gain, AMPLITUDE, periods, 0.4, offset, drift)
    supply = record(supply_gain, RIPPLE, periods, -1.1, 0.0, 1e-5)
    return signal + supply, signal - supply


def write_run(folder, plus, minus, **changes):
    values = settings(**changes)
    (folder / "settings.txt").write_text(" ".join(f"{name} {value:.10g}" for name, value in values.items()) + "\n")
    period = values["period_ns"] * 1e-9

    # The held value is written only in the last quarter, where the reader picks it.
    for name, samples in (("plus.txt", plus), ("minus.txt", minus)):
        rows = []
        for n, value in enumerate(samples):
            for quarter in range(4):
                rows.append(f" {(n + quarter / 4) * period:.10e} {value if quarter == 3 else 0.5:.10e}")
        (folder / name).write_text("\n".join(rows) + "\n")
    return folder


def figures(signal_gain, supply_gain, periods=12):
    plus, minus = runs(signal_gain, supply_gain, periods)
    cut = psrr.SETTLING
    return psrr.figures(plus[cut:], minus[cut:], settings(periods=periods), POLES)


# FIT

def test_exact_on_a_record_with_offset_and_free_response():
    found = figures(1.0016, 1.54e-3)
    assert found["signal_gain"] == pytest.approx(1.0016, rel=1e-9)
    assert found["supply_gain"] == pytest.approx(1.54e-3, rel=1e-9)
    assert found["psrr_1khz_db"] == pytest.approx(20 * math.log10(1.0016 / 1.54e-3), abs=1e-6)
    assert found["supply_residual_uv"] < 1e-6


@pytest.mark.parametrize("decibels", [39.9, 40.1])
def test_just_either_side_of_40_db(decibels):
    found = figures(1.0, 10 ** (-decibels / 20))
    assert found["psrr_1khz_db"] == pytest.approx(decibels, abs=1e-6)


def test_signal_and_supply_are_not_swapped():
    assert figures(1.0, 0.01)["psrr_1khz_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures(0.01, 1.0)["psrr_1khz_db"] == pytest.approx(-40.0, abs=1e-6)


def test_agrees_with_a_plain_dft_over_whole_cycles():
    periods = 25 + psrr.SETTLING                    # three cycles of 1 kHz after the settling period
    signal, supply = record(1.0, AMPLITUDE, periods), record(2e-3, RIPPLE, periods, -1.1)
    plus, minus = signal + supply, signal - supply
    found = psrr.figures(plus[psrr.SETTLING:], minus[psrr.SETTLING:], settings(periods=periods), POLES)

    # plain DFT of the supply's share
    difference = (plus - minus)[psrr.SETTLING:] / 2
    n = numpy.arange(len(difference))
    dft = 2 * abs(numpy.sum(difference * numpy.exp(-2j * math.pi * CYCLES * n))) / len(n)
    assert found["supply_gain"] == pytest.approx(dft / RIPPLE, rel=1e-9)


def test_a_dead_filter_still_gives_figures(tmp_path):
    plus, minus = runs(2e-4, 3e-4)
    found = psrr.measure(write_run(tmp_path, plus, minus), POLES)
    assert found["psrr_1khz_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)


def test_a_flat_record_prints_the_floor(tmp_path):
    flat = numpy.full(12, 1e-3)
    found = psrr.measure(write_run(tmp_path, flat, flat), POLES)
    assert found["signal_gain"] == psrr.FLOOR and found["supply_gain"] == psrr.FLOOR
    assert found["psrr_1khz_db"] == 0.0


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(psrr, "model_poles", lambda: POLES)
    plus, minus = runs(1.0, 1e-3)
    assert psrr.main([str(write_run(tmp_path, plus, minus))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"psrr_1khz_db", "signal_gain", "supply_gain", "signal_residual_uv",
                            "supply_residual_uv"}
    assert float(printed["psrr_1khz_db"]) == pytest.approx(60.0, abs=1e-4)


# BAD INPUT

def test_fit_residual_is_the_rms_misfit():
    samples = record(1.0, 0.1, 12) + numpy.array([1e-6, -1e-6] * 6)
    _, residual = vcvs.tone_fit(samples, CYCLES, [])
    assert 0.3e-6 < residual < 1e-6


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "settings.txt").unlink(), "missing, the deck wrote no settings"),
    (lambda folder: (folder / "minus.txt").unlink(), "missing, ngspice wrote no samples"),
    (lambda folder: (folder / "plus.txt").write_text(" 0.0 1.0\n 3e-05 x\n"), "cannot read"),
    (lambda folder: (folder / "plus.txt").write_text(" 0.0 nan\n"), "not a number"),
    (lambda folder: (folder / "settings.txt").write_text("period_ns 120000 tone_hz 1000\n"), "amplitude_v is missing"),
    (lambda folder: (folder / "settings.txt").write_text("period_ns 120000 tone_hz\n"), "name and value pairs"),
    (lambda folder: (folder / "settings.txt").write_text(
        "period_ns 120000 tone_hz 1000 amplitude_v 0.1 ripple_v 0 periods 12\n"), "ripple_v must be above 0"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    plus, minus = runs(1.0, 1e-3)
    folder = write_run(tmp_path, plus, minus)
    damage(folder)
    with pytest.raises(InputError, match=message):
        psrr.measure(folder, POLES)


def test_short_record_fails(tmp_path):
    periods = psrr.LEAST_SAMPLES + psrr.SETTLING - 1
    plus, minus = runs(1.0, 1e-3, periods)
    with pytest.raises(InputError, match="the fit needs at least"):
        psrr.measure(write_run(tmp_path, plus, minus, periods=periods), POLES)


def test_record_shorter_than_its_settings_fails(tmp_path):
    plus, minus = runs(1.0, 1e-3)
    folder = write_run(tmp_path, plus, minus[:-1])
    with pytest.raises(InputError, match="no row at"):
        psrr.measure(folder, POLES)


def test_main_fails_without_a_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert psrr.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


# RECORD LENGTH AND SECOND METHOD

def test_first_periods_of_a_long_run_are_a_short_run(tmp_path):
    long_plus, long_minus = runs(1.0, 2e-3, periods=60)
    (tmp_path / "long").mkdir()
    (tmp_path / "short").mkdir()
    long_run = write_run(tmp_path / "long", long_plus, long_minus, periods=60)
    short_run = write_run(tmp_path / "short", long_plus[:12], long_minus[:12], periods=12)
    fits, _ = psrr.study(long_run, POLES, counts=(12, 60))
    assert fits[12] == psrr.measure(short_run, POLES)
    assert fits[60] == psrr.measure(long_run, POLES)


def test_study_lengths_outside_the_run_fail(tmp_path):
    plus, minus = runs(1.0, 1e-3)
    folder = write_run(tmp_path, plus, minus)
    with pytest.raises(InputError, match="shorter than every study length"):
        psrr.study(folder, POLES, counts=(13, 20))
    with pytest.raises(InputError, match="the fit needs at least"):
        psrr.study(folder, POLES, counts=(psrr.LEAST_SAMPLES + psrr.SETTLING - 1, 12))


# DFT

def tones_only(signal_gain, supply_gain, periods=100):
    """The two records with an offset and no free response, which a DFT over whole cycles reads exactly."""
    signal = record(signal_gain, AMPLITUDE, periods, 0.4, 3e-3)
    supply = record(supply_gain, RIPPLE, periods, -1.1)
    return signal + supply, signal - supply


def test_dft_is_exact_on_whole_cycles_with_an_offset():
    plus, minus = tones_only(1.0, 2e-3)
    found = psrr.dft_figures(plus, minus, settings(periods=100))
    assert found["samples"] == 75
    assert found["signal_gain"] == pytest.approx(1.0, rel=1e-9)
    assert found["supply_gain"] == pytest.approx(2e-3, rel=1e-6)


def test_dft_sees_signal_and_supply_the_right_way_round():
    expected = 20 * math.log10(1.0 / 2e-3)
    plus, minus = tones_only(1.0, 2e-3)
    assert psrr.dft_figures(plus, minus, settings(periods=100))["psrr_1khz_db"] == pytest.approx(expected, abs=1e-6)
    assert psrr.dft_figures(minus, plus, settings(periods=100))["psrr_1khz_db"] == pytest.approx(expected, abs=1e-6)
    plus, minus = tones_only(2e-3, 1.0)
    assert psrr.dft_figures(plus, minus, settings(periods=100))["psrr_1khz_db"] == pytest.approx(-expected, abs=1e-6)


def test_dft_fails_on_a_short_record_or_a_tone_without_whole_cycles():
    plus, minus = runs(1.0, 2e-3, periods=40)
    with pytest.raises(InputError, match="the DFT needs 50"):
        psrr.dft_figures(plus[:49], minus[:49], settings(periods=49))
    with pytest.raises(InputError, match="no whole count"):
        psrr.dft_figures(plus, minus, settings(period_ns=120000 * math.sqrt(2)))
    with pytest.raises(InputError, match="records of 40 and 39"):
        psrr.dft_figures(plus, minus[:-1], settings(periods=40))


# JUDGING THE RECORD LENGTH

@pytest.mark.parametrize("fit, dft, good", [(50.99, 50.0, True), (51.01, 50.0, False),
                                            (50.0, 50.99, True), (50.0, 51.01, False)])
def test_fit_and_dft_agree_within_one_db_either_way(fit, dft, good):
    assert psrr.agrees(fit, dft) is good


@pytest.mark.parametrize("figures, expected", [
    ({9: 51.0, 12: 50.4, 100: 50.0}, 12),
    ({9: 49.0, 12: 49.6, 100: 50.0}, 12),
    ({9: 50.1, 12: 50.6, 100: 50.0}, 100),
    ({9: 50.4, 12: 49.6, 100: 50.0}, 9),
])
def test_shortest_record_holds_every_longer_one(figures, expected):
    fits = {count: {"psrr_1khz_db": value} for count, value in figures.items()}
    assert psrr.shortest(fits, 50.0) == expected


def test_no_record_within_the_bound_fails():
    with pytest.raises(InputError, match="no record length"):
        psrr.shortest({100: {"psrr_1khz_db": 51.0}}, 50.0)


def test_study_prints_each_length_and_the_dft(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(psrr, "model_poles", lambda: POLES)
    plus, minus = tones_only(1.0, 2e-3)
    folder = write_run(tmp_path, plus, minus, periods=100)

    # agreeing
    assert psrr.main(["--study", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "shortest within 0.5 dB of the 100-period fit: 9" in out and "ok: the 12-period fit" in out

    # a DFT that disagrees
    monkeypatch.setattr(psrr, "dft_figures", lambda *args: {"psrr_1khz_db": 60.0, "signal_gain": 1.0,
                                                            "supply_gain": 1e-3, "samples": 75})
    assert psrr.main(["--study", str(folder)]) == 1
    assert "OFF" in capsys.readouterr().out


def test_study_without_a_folder_fails(capsys):
    assert psrr.main(["--study"]) == 1
    assert "needs one or more run folders" in capsys.readouterr().err


def test_the_deck_runs_the_periods_that_the_study_names():
    deck = (Path(__file__).parents[1] / "bench" / "notch_filter" / "psrr.sp").read_text()
    assert re.search(r"^\.param .*\bperiods=(\d+)\b", deck, re.M).group(1) == str(psrr.SIGNOFF_PERIODS)
