import math
import re
from pathlib import Path

import numpy
import pytest

from test_identify import FS, network
from wimprew import InputError, kit, psrr, ripple, zmodel

ROOT = Path(__file__).parents[1]
PERIOD_NS = 1e9 / FS
PERIODS = 8
RIPPLE = 0.1
SETTINGS = {"period_ns": PERIOD_NS, "ripple_v": RIPPLE, "ripple_hz": 1e6, "periods": PERIODS}
ODD_CHARGE = {"C1": 2e-4, "C2": -1.5e-4}       # units x volts a period, turned with the ripple's sign
EVEN_CHARGE = {"C1": 3e-3, "C2": 1e-3}         # the switches' own charge, the same in both runs
DIRECT_V = numpy.array([150e-6, -250e-6])      # v1 and vout at the hold instant, turned with the sign


# SYNTHETIC RUNS

def charge(values, scale=1.0):
    net = network()
    found = numpy.zeros(len(net.capacitors))
    names = [name for name, _, _ in net.capacitors]
    for name, value in values.items():
        found[names.index(name)] = scale * value
    return found


def run(sign, periods=PERIODS, direct=DIRECT_V):
    """v1 and vout at the end of phase 1 from rest, with the odd and even charges and the direct shift."""
    zeros = numpy.zeros(periods)
    total = charge(ODD_CHARGE, sign) + charge(EVEN_CHARGE)
    states = zmodel.sampled(network(), zeros, zeros, charge=total) + sign * direct
    return {"v1": states[:, 0], "vout": states[:, 1]}


def long_run_shift(periods=6000):
    """The odd part's settled value, from a z-model run long enough for the poles to die out."""
    plus, minus = run(1, periods), run(-1, periods)
    return (plus["v1"][-1] - minus["v1"][-1]) / 2, (plus["vout"][-1] - minus["vout"][-1]) / 2


def figures(plus, minus, settings=SETTINGS):
    net = network()
    return ripple.figures(plus, minus, settings, ripple.state_matrix(net), zmodel.Response(net, FS)(0.0))


def write_run(folder, plus, minus, **changes):
    values = dict(SETTINGS, **changes)
    (folder / "settings.txt").write_text(" ".join(f"{name} {value:.10g}" for name, value in values.items()) + "\n")
    period = values["period_ns"] * 1e-9
    for name, record in (("plus.txt", plus), ("minus.txt", minus)):
        rows = []
        for n in range(len(record["v1"])):
            for quarter in range(4):
                held = quarter == 3
                rows.append(f" {(n + quarter / 4) * period:.10e} {record['v1'][n] if held else 0.5:.10e} "
                            f"{record['vout'][n] if held else 0.5:.10e}")
        (folder / name).write_text("\n".join(rows) + "\n")
    return folder


# FIT

def test_the_state_matrix_is_the_z_model_one():
    net = network()
    a = ripple.state_matrix(net)
    poles = sorted(numpy.linalg.eigvals(a), key=lambda pole: pole.imag)
    expected = sorted(zmodel.Response(net, FS).poles(), key=lambda pole: pole.imag)
    assert numpy.allclose(poles, expected, atol=1e-9)


def test_the_steady_shift_matches_a_long_z_model_run():
    v1, vout = long_run_shift()
    found = figures(run(1), run(-1))
    assert found["shift_uv"] == pytest.approx(vout * 1e6, rel=1e-6)
    assert found["v1_shift_uv"] == pytest.approx(v1 * 1e6, rel=1e-6)
    assert found["fit_residual_uv"] < 1e-6


def test_a_direct_shift_alone_settles_at_itself():
    net = network()
    zeros = numpy.zeros(PERIODS)
    base = zmodel.sampled(net, zeros, zeros)
    plus = {"v1": base[:, 0] + DIRECT_V[0], "vout": base[:, 1] + DIRECT_V[1]}
    minus = {"v1": base[:, 0] - DIRECT_V[0], "vout": base[:, 1] - DIRECT_V[1]}
    found = figures(plus, minus)
    assert found["shift_uv"] == pytest.approx(-250.0, rel=1e-6)
    assert found["v1_shift_uv"] == pytest.approx(150.0, rel=1e-6)


def test_psrr_against_a_hand_figure():
    # A 100 mV ripple that settles vout 250 uV away, with a DC gain of 0.9996, is
    # 20 log10(0.9996 x 0.1 / 250e-6) = 52.04 dB.
    net = network()
    zeros = numpy.zeros(PERIODS)
    base = zmodel.sampled(net, zeros, zeros)
    plus = {"v1": base[:, 0], "vout": base[:, 1] + 250e-6}
    minus = {"v1": base[:, 0], "vout": base[:, 1] - 250e-6}
    dc_gain = abs(zmodel.Response(net, FS)(0.0))
    assert dc_gain == pytest.approx(0.9996, abs=5e-4)
    assert figures(plus, minus)["psrr_1mhz_db"] == pytest.approx(20 * math.log10(dc_gain * 0.1 / 250e-6), abs=1e-6)
    assert figures(plus, minus)["psrr_1mhz_db"] == pytest.approx(52.04, abs=0.01)


def test_swapped_runs_turn_the_shift_and_keep_the_psrr():
    forward, backward = figures(run(1), run(-1)), figures(run(-1), run(1))
    assert backward["shift_uv"] == pytest.approx(-forward["shift_uv"])
    assert backward["psrr_1mhz_db"] == pytest.approx(forward["psrr_1mhz_db"])


def test_a_larger_shift_reads_a_lower_psrr():
    small = figures(run(1, direct=DIRECT_V), run(-1, direct=DIRECT_V))
    large = figures(run(1, direct=4 * DIRECT_V), run(-1, direct=4 * DIRECT_V))
    assert large["psrr_1mhz_db"] < small["psrr_1mhz_db"]


def test_a_dead_filter_still_gives_figures():
    flat = {"v1": numpy.full(PERIODS, 0.3), "vout": numpy.full(PERIODS, 0.3)}
    found = figures(flat, dict(flat))
    assert found["shift_uv"] == 0.0
    assert found["psrr_1mhz_db"] == pytest.approx(20 * math.log10(0.9996 * 0.1 / ripple.FLOOR), abs=0.01)
    ripple.judge(found)


# RESIDUAL

@pytest.mark.parametrize("error_uv, passes", [(2.98, True), (3.02, False)])
def test_residual_just_either_side_of_its_limit(error_uv, passes):
    # The residual is linear in an error added to one run, so a probe of 1 uV scales it exactly.
    alternate = numpy.array([(-1) ** n for n in range(PERIODS)], dtype=float)
    plus, minus = run(1), run(-1)
    probe = dict(plus, vout=plus["vout"] + 1e-6 * alternate)
    unit = figures(probe, minus)["fit_residual_uv"]
    scaled = dict(plus, vout=plus["vout"] + 1e-6 * (error_uv / unit) * alternate)
    found = figures(scaled, minus)
    assert found["fit_residual_uv"] == pytest.approx(error_uv, rel=1e-6)
    if passes:
        ripple.judge(found)
    else:
        with pytest.raises(InputError, match="fit residual"):
            ripple.judge(found)


# INPUTS

def test_too_few_periods_fail():
    with pytest.raises(InputError, match="at least"):
        figures(run(1, 4), run(-1, 4))


def test_records_of_unequal_length_fail():
    with pytest.raises(InputError):
        figures(run(1, 8), run(-1, 7))


def test_a_sample_that_is_not_a_number_fails():
    plus = run(1)
    plus["vout"][3] = float("nan")
    with pytest.raises(InputError, match="not a number"):
        figures(plus, run(-1))


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert ripple.main([str(write_run(tmp_path, run(1), run(-1)))]) == 0
    printed = capsys.readouterr().out
    for name in ("psrr_1mhz_db", "shift_uv", "v1_shift_uv", "step_uv", "fit_residual_uv"):
        assert re.search(rf"^{name} = -?[0-9.e+-]+$", printed, re.MULTILINE)


@pytest.mark.parametrize("broken", ["missing", "garbled", "short"])
def test_main_fails_on_a_broken_record(tmp_path, capsys, monkeypatch, broken):
    monkeypatch.chdir(ROOT)
    write_run(tmp_path, run(1), run(-1))
    record = tmp_path / "minus.txt"
    if broken == "missing":
        record.unlink()
    elif broken == "garbled":
        record.write_text(record.read_text().replace("e-", "x-", 1))
    else:
        record.write_text("\n".join(record.read_text().splitlines()[:20]) + "\n")
    assert ripple.main([str(tmp_path)]) == 1
    assert "minus.txt" in capsys.readouterr().err


def test_main_fails_without_settings(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_run(tmp_path, run(1), run(-1))
    (tmp_path / "settings.txt").unlink()
    assert ripple.main([str(tmp_path)]) == 1


def test_the_deck_writes_every_setting():
    deck = (ROOT / "bench" / "notch_filter" / "ripple.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("echo"))
    assert [word for word in re.findall(r"\b([a-z_]+) \$&", line)] == list(ripple.SETTINGS)


def test_the_study_deck_sets_its_reltol_and_length(monkeypatch):
    monkeypatch.chdir(ROOT)
    deck = ripple.study_deck(1e-6, 8)
    assert "option reltol=1e-06" in deck and ripple.DECK_RELTOL not in deck
    assert "periods=8 " in deck and "$ROOT" not in deck


def test_the_study_fails_on_a_deck_without_its_reltol_line(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = tmp_path / "ripple.sp"
    bench.write_text(ripple.BENCH.read_text().replace(ripple.DECK_RELTOL, "option reltol=1e-4"))
    monkeypatch.setattr(ripple, "BENCH", bench)
    with pytest.raises(InputError, match="reltol"):
        ripple.study_deck(1e-6, 8)


def test_the_kits_start_up_lines_are_read_and_a_missing_kit_fails(tmp_path, monkeypatch):
    lines = kit.spinit("sky130")
    assert "set ngbehavior=hsa" in lines and not any(line.startswith("*") for line in lines)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="spinit"):
        kit.spinit("sky130")
