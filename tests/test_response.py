import math
from pathlib import Path

import numpy
import pytest

from test_identify import FS, PLAN, network, stimulus, true_notch
from wimprew import InputError, response, zmodel

PERIOD_NS = 1e9 / FS
SAMPLED = (("v1", zmodel.INTEGRATE), ("v2", zmodel.INTEGRATE), ("v1", zmodel.HOLD), ("v2", zmodel.HOLD))


def write_run(folder, values=PLAN, periods=response.SHORT_PERIODS, seed=11):
    """A run folder as the deck leaves it, from z-model samples: each held value on the row where
    the post script reads it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.txt").write_text(f"period_ns {PERIOD_NS!r} tone_hz 50 amplitude_v 0.1 periods {periods}\n")
    phase1, phase2 = stimulus(periods, seed)
    net = network(values)
    for name, sign in (("plus.txt", 1), ("minus.txt", -1)):
        states = zmodel.sampled(net, sign * phase1, sign * phase2, SAMPLED)
        rows = []
        for n in range(periods):
            first = [states[n, 0], states[n, 1], sign * phase1[n], 0.0, 0.0, 0.0]
            second = [0.0, 0.0, 0.0, states[n, 2], states[n, 3], sign * phase2[n]]
            rows.append([(n + 0.75) * PERIOD_NS * 1e-9] + first)
            rows.append([(n + 1.25) * PERIOD_NS * 1e-9] + second)
        numpy.savetxt(folder / name, numpy.array(rows))
    return folder


def edit(path, change):
    table = numpy.loadtxt(path, ndmin=2)
    table = change(table)
    numpy.savetxt(path, table)


# RUN FOLDER

def test_a_run_gives_the_model_figures(tmp_path, capsys):
    assert response.main([str(write_run(tmp_path / "run"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"notch_hz", "attenuation_50hz_db", "gain_error_5hz_db", "gain_error_500hz_db",
                            "fit_residual_uv"}
    assert float(printed["notch_hz"]) == pytest.approx(true_notch(), rel=1e-8)


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_a_detuned_filter_prints_its_figures_and_exits_0(tmp_path, capsys, scale):
    values = dict(PLAN, C1=PLAN["C1"] * scale, C2=PLAN["C2"] * scale)
    assert response.main([str(write_run(tmp_path / "run", values))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["attenuation_50hz_db"]) < 40.0


def test_a_record_one_sample_short_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run")
    edit(folder / "minus.txt", lambda table: table[:-1])
    assert response.main([str(folder)]) == 1
    assert "record is short" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["plus.txt", "minus.txt", "settings.txt"])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    assert response.main([str(folder)]) == 1


def test_a_nan_sample_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run")

    def spoil(table):
        table[6, 2] = math.nan
        return table
    edit(folder / "plus.txt", spoil)
    assert response.main([str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_garbled_records_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "plus.txt").write_text("0 1 2\nnot a number\n")
    assert response.main([str(folder)]) == 1
    folder = write_run(tmp_path / "other")
    edit(folder / "plus.txt", lambda table: table[:, :5])
    assert response.main([str(folder)]) == 1


def test_a_second_run_not_negated_fails(tmp_path, capsys):
    folder = write_run(tmp_path / "run")

    def shift(table):
        table[:, 3] += 2e-6
        return table
    edit(folder / "minus.txt", shift)
    assert response.main([str(folder)]) == 1
    assert "negated" in capsys.readouterr().err


def test_a_residual_past_the_limit_fails_the_run(tmp_path, capsys):
    folder = write_run(tmp_path / "run")
    noise = numpy.random.default_rng(3)

    def spoil(table):
        table[:, 1:3] += noise.normal(0.0, 3 * response.RESIDUAL_LIMIT_UV * 1e-6, (len(table), 2))
        return table
    edit(folder / "plus.txt", spoil)
    assert response.main([str(folder)]) == 1
    assert "fit residual" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert response.main([]) == 1


# BENCH INPUT

def test_levels_are_fixed_and_scale_with_the_amplitude():
    text = response.levels_text(FS, periods=3, seed=1)
    assert text == response.levels_text(FS, periods=3, seed=1)
    assert text.count("{amplitude*(") == 2 * 6 - 1      # each level starts one segment and ends the next
    values = response.levels(3, 1)
    assert numpy.all(abs(values) <= 1.0) and len(set(numpy.round(values, 6))) == 6

    # each level switches LEVEL_DELAY after its clock edge, the last at 2.5 periods
    last = 5 * 0.5 / FS + response.LEVEL_DELAY
    assert f"{last:.9e}" in text


# DEAD FILTER

@pytest.mark.xfail(strict=True, reason="miss:response_dead_filter, the residual exit voids the run of a dead filter")
def test_a_dead_filter_prints_failing_figures_without_a_void(capsys, monkeypatch):
    root = Path(__file__).parents[1]
    monkeypatch.chdir(root)
    status = response.main([str(root / "tests" / "cases" / "response" / "dead_filter")])
    printed = capsys.readouterr().out
    assert "attenuation_50hz_db = " in printed
    assert status == 0
