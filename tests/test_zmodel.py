import math
from pathlib import Path

import numpy
import pytest

from wimprew import InputError, cli, prewarp, vcvs, zmodel

FS = 8333.3333
IDEAL = dict(C1=26.277786, C2=26.277786, C3=1.0, C4=1.0095594, C5=1.0, C6=1.0, C7=26.779371, Ch1=1.0)
PREWARPED = dict(IDEAL, C1=25.987907, C2=25.732571)
WORKED = Path(__file__).parent / "cases" / "prewarp" / "worked_example.toml"
BENCH = Path(__file__).parents[1] / "bench" / "studies" / "vcvs"
PAPER = Path(__file__).parent / "fixtures" / "fgi_paper_tables.txt"


# BIQUAD AND ALPHA FORMS

def test_ideal_values_give_the_notch_at_50_hz():
    for response in (zmodel.Response(zmodel.biquad_network(IDEAL, 1e12, 1e12), FS),
                     zmodel.biquad_transfer(IDEAL, 1e12, 1e12, FS)):
        frequency, _ = zmodel.notch(response)
        assert frequency == pytest.approx(50.0, abs=5e-5)
        assert zmodel.decibels(response(500.0)) == pytest.approx(-0.044, abs=0.001)
        assert abs(response(0.01)) == pytest.approx(1.0, abs=1e-6)
    pole_hz, q = zmodel.pole_figures(zmodel.biquad_transfer(IDEAL, 1e12, 1e12, FS).poles(), FS)
    assert pole_hz == pytest.approx(50.0, abs=1e-3)
    assert q == pytest.approx(1.0, abs=1e-3)


def test_alpha_forms_differ_by_the_lost_term():
    circuit, _ = zmodel.nagaraj_alpha_beta(0.1, 0.05, 100.0, "circuit")
    copied, _ = zmodel.nagaraj_alpha_beta(0.1, 0.05, 100.0, "copied")
    assert 1 - circuit == pytest.approx((1 + 0.1 + 0.05) / 100, rel=0.03)
    assert 1 - copied == pytest.approx((0.1 + 0.05) / 100, rel=0.03)


def test_exact_charge_model_agrees_with_the_nagaraj_alpha():
    values = dict(IDEAL, C1=1.7, C6=0.3, C5=0.2, Ch1=0.45)
    for gain in (30.0, 1000.0):
        alpha, beta = zmodel.step_alpha_beta("nagaraj86", values, gain)
        expected = zmodel.nagaraj_alpha_beta(0.5 / 1.7, 0.45 / 1.7, gain)
        assert alpha == pytest.approx(expected[0], rel=1e-9)
        assert 1 - beta == pytest.approx(1 - expected[1], rel=1e-6)


def test_notch_outside_the_search_range_fails():
    response = zmodel.Response(zmodel.biquad_network(IDEAL, 1e12, 1e12), FS)
    with pytest.raises(InputError, match="no minimum"):
        zmodel.notch(response, 40.0, 45.0)


def test_worked_example_at_gain_100_beside_the_paper():
    design = prewarp.read_design(WORKED)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    figures = zmodel.figures(zmodel.biquad_transfer(values, 100.0, 100.0, FS), FS)
    assert figures["notch_hz"] == pytest.approx(50.0, abs=0.001)
    circuit = zmodel.figures(zmodel.Response(zmodel.biquad_network(values, 100.0, 100.0), FS), FS)
    assert circuit["notch_hz"] == pytest.approx(50.0, rel=5e-4)


# THE PAPER'S TABLES

def test_paper_table_reader(tmp_path):
    path = tmp_path / "paper.txt"
    path.write_text("in Fig. 2\t49.7\t-0.5\t-31\t-30\n92\t49.9\t-0.04\t-72\t-60\n")
    with pytest.raises(InputError, match="expected 2 rows of Table 1"):
        zmodel.paper_tables(path)
    with pytest.raises(InputError, match="missing"):
        zmodel.paper_tables(tmp_path / "none.txt")


def test_paper_tables_print_plain_numbers(capsys):
    table1, table2 = zmodel.paper_tables(PAPER)
    assert [len(fields) for _, fields in table1 + table2] == [4] * 5
    assert [float(field) for field in dict(table2)[100]] == [50.00009, 1.8e-4, -74.004, -74.002]

    # the printed paper rows
    cli.paper_comparison(prewarp.read_design(WORKED), PAPER)
    printed = [line.split("paper:")[1].split() for line in capsys.readouterr().out.splitlines() if "paper:" in line]
    assert len(printed) == 4
    for fields in printed:
        assert len(fields) == 4
        assert all(math.isfinite(float(field)) for field in fields)


def test_garbled_paper_row_is_refused(tmp_path):
    # an unclosed exponent in row 108
    lines = PAPER.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("108\t"))
    lines[row] = lines[row].replace("-75.37", "-75.3$7^{")
    path = tmp_path / "paper.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="Table 2, row 108"):
        zmodel.paper_tables(path)


# VCVS BENCHES

def test_zmodel_matches_ngspice_at_gain_100(tmp_path):
    result = vcvs.tone(PREWARPED, 100.0, FS, 50.0, 0.1, 100, tmp_path, bench=BENCH)
    assert result["notch_hz"] == pytest.approx(result["model_notch_hz"], rel=1e-4)
    assert result["attenuation_db"] == pytest.approx(result["model_attenuation_db"], abs=1.0)


@pytest.mark.parametrize("cgd_ff", [0.0, 5.0, 50.0])
def test_zmodel_matches_ngspice_with_the_ota_capacitances(tmp_path, cgd_ff):
    unit_ff = 206.58
    cin, cgd = 149.75 / unit_ff, cgd_ff / unit_ff
    result = vcvs.tone(PREWARPED, 100.0, FS, 50.0, 0.1, 100, tmp_path, bench=BENCH, cin=cin, cgd=cgd)
    assert result["notch_hz"] == pytest.approx(result["model_notch_from_tone_hz"], rel=1e-4)
    assert result["attenuation_db"] == pytest.approx(result["model_attenuation_db"], abs=1.0)
    plain = zmodel.notch(zmodel.Response(zmodel.biquad_network(PREWARPED, 100.0, 100.0, cin=cin), FS))[0]
    if cgd_ff == 50.0:
        # notch pulled down on both
        assert result["notch_hz"] < plain - 0.5 and result["model_notch_hz"] < plain - 0.5


# THE OTA'S CAPACITANCES

@pytest.mark.parametrize("kind, c, k_sum, k_hold", [
    ("nagaraj86", "C1", 2.0 / 26.277786, 1.0 / 26.277786),
    ("ki89", "C2", (1.0 + 1.0095594) / 26.277786, None),
])
@pytest.mark.parametrize("cin, cgd", [(0.9, 0.0), (0.0, 0.0025), (0.9, 0.0025)])
def test_first_order_ota_error_against_the_charge_model(kind, c, k_sum, k_hold, cin, cgd):
    gain = 306.0
    plain = zmodel.step_alpha_beta(kind, IDEAL, gain)[0]
    loaded = zmodel.step_alpha_beta(kind, IDEAL, gain, cin=cin, cgd=cgd)[0]
    predicted = zmodel.ota_alpha_error(kind, k_sum, k_hold, cin / IDEAL[c], cgd / IDEAL[c], gain)
    assert loaded / plain - 1 == pytest.approx(predicted, rel=0.02)


def test_ota_capacitances_must_not_be_negative():
    with pytest.raises(InputError, match="cgd of v1"):
        zmodel.biquad_network(IDEAL, 100.0, 100.0, cgd=-1e-3)
    with pytest.raises(InputError, match="cin of v2"):
        zmodel.integrator_network("ki89", IDEAL, 100.0, cin=float("nan"))


# INTEGRATORS ALONE

def test_nagaraj_bench_has_the_circuit_alpha(tmp_path):
    result = vcvs.integrator("nagaraj86", 30.0, IDEAL, FS, 60, tmp_path, bench=BENCH)
    assert result["alpha"] == pytest.approx(result["alpha_model"], rel=1e-5)
    assert abs(result["alpha"] - result["alpha_copied"]) > 0.02


def test_integrator_fit_on_exact_data():
    samples = [0.0]
    for _ in range(30):
        samples.append(0.999 * samples[-1] + 0.25)
    beta, g, residual = vcvs.fit_integrator(samples[1:])
    assert beta == pytest.approx(0.999, rel=1e-12)
    assert g == pytest.approx(0.25, rel=1e-9)
    with pytest.raises(InputError, match="fewer"):
        vcvs.fit_integrator([1.0, 2.0])


def test_samples_missing_or_garbled(tmp_path):
    with pytest.raises(InputError, match="missing"):
        vcvs.read_samples(tmp_path / "samples.txt")
    path = tmp_path / "samples.txt"
    path.write_text(" 3.0e-05 1.0e-3 3.0e-05 2.0e-3\n 6.0e-05 nan? 6.0e-05 1.0\n")
    with pytest.raises(InputError, match=":2:"):
        vcvs.read_samples(path)
    path.write_text(" 3.0e-05 1.0e-3 3.0e-05\n")
    with pytest.raises(InputError, match="columns"):
        vcvs.read_samples(path)
    path.write_text("")
    with pytest.raises(InputError, match="no samples"):
        vcvs.read_samples(path)
    path.write_text(" 3.0e-05 1.0e-3 3.0e-05 2.0e-3\n")
    with pytest.raises(InputError, match="no row"):
        vcvs.pick(vcvs.read_samples(path), 0, [9.0e-05], FS)


def test_exact_charge_model_agrees_with_the_ki89_alpha():
    for gain in (30.0, 1000.0):
        alpha, beta = zmodel.step_alpha_beta("ki89", IDEAL, gain, unswitched=False)
        expected = zmodel.ki_alpha_beta((1.0 + 1.0095594) / 26.277786, gain)
        assert alpha == pytest.approx(expected[0], rel=1e-9)
        assert 1 - beta == pytest.approx(1 - expected[1], rel=1e-6)
