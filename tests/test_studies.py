import json
import math
import re
from pathlib import Path

import pytest

from wimprew import InputError, blocks, capplan, charge, transient

ROOT = Path(__file__).parents[1]
PLAN = ROOT / "tests" / "cases" / "notch" / "plan.json"

# rows that meet every own target
CLOCK_ROW = {"corner": "tt", "lead1_ns": 30.0, "lead2_ns": 30.0, "gap12_ns": 200.0, "gap21_ns": 200.0,
             "skew_ns": 2.0, "iddd_ua": 0.4}
BIAS_ROW = {"corner": "tt", "iout1_ua": 1.0, "iout2_ua": 1.0, "own_ua": 2.3,
            "start_ratio_1e-06": 1.0, "start_ratio_0.01": 1.0}


# CLOCK GENERATOR AND BIAS

EDGES = {"p1e_fall": 60.0e-6, "p1_fall": 60.03e-6, "p1n_rise": 60.032e-6, "p1en_rise": 60.0e-6,
         "p1e_rise": 120.2e-6, "p1_rise": 120.201e-6, "p1n_fall": 120.203e-6,
         "p2e_fall": 120.0e-6, "p2_fall": 120.03e-6, "p2n_rise": 120.031e-6, "p2en_rise": 120.0e-6,
         "p2e_rise": 60.23e-6, "p2_rise": 60.231e-6, "p2n_fall": 60.235e-6, "iddd": -4e-7}


def clock_from(monkeypatch, edges):
    monkeypatch.setattr(blocks, "run_bench", lambda *args, **kwargs: dict(edges))
    return blocks.clock("tt", 8333.3333, "unused", "unused")


def test_clock_figures_take_the_late_edge_after_the_early_one(monkeypatch):
    row = clock_from(monkeypatch, EDGES)
    assert row["lead1_ns"] == pytest.approx(30.0)
    assert row["gap12_ns"] == pytest.approx(200.0)
    assert row["gap21_ns"] == pytest.approx(170.0)
    assert row["iddd_ua"] == pytest.approx(0.4)


def test_clock_skew_is_the_greatest_in_either_order(monkeypatch):
    edges = dict(EDGES, p1n_rise=60.036e-6)
    assert clock_from(monkeypatch, edges)["skew_ns"] == pytest.approx(6.0)
    edges = dict(EDGES, p2n_fall=60.237e-6)
    assert clock_from(monkeypatch, edges)["skew_ns"] == pytest.approx(6.0)


def test_missing_clock_edge_fails(monkeypatch):
    edges = dict(EDGES)
    del edges["p2_fall"]
    with pytest.raises(InputError, match="p2_fall"):
        clock_from(monkeypatch, edges)


@pytest.mark.parametrize("key, value", [("lead1_ns", 100.1), ("lead2_ns", 9.9), ("gap12_ns", 79.9),
                                        ("gap21_ns", 500.1), ("skew_ns", 5.01)])
def test_clock_just_past_each_target_misses(key, value):
    assert blocks.judge([BIAS_ROW], [CLOCK_ROW]) == []
    row = dict(CLOCK_ROW, **{key: value})
    misses = blocks.judge([BIAS_ROW], [row])
    assert len(misses) == 1 and key in misses[0]


@pytest.mark.parametrize("value", [0.899, 1.101])
def test_bias_start_just_past_ten_percent_misses(value):
    row = dict(BIAS_ROW, **{"start_ratio_0.01": value})
    assert len(blocks.judge([row], [CLOCK_ROW])) == 1


# CHARGE INJECTION

def fake_effective(errors):
    def effective(kind, corner_name, *args, **kwargs):
        return {"kind": kind, "corner": corner_name, "error": errors[(kind, corner_name)],
                "offset_v_per_period": 0.0}
    return effective


def test_effective_capacitor_just_past_the_limit_misses(monkeypatch, tmp_path):
    plan = json.loads(PLAN.read_text())
    errors = {("nagaraj86", "tt"): 2.0e-4, ("ki89", "tt"): -2.001e-4}
    monkeypatch.setattr(charge, "effective", fake_effective(errors))
    report = charge.study(plan, 8333.3333, tmp_path, "unused", corner_names=("tt",))
    met = {row["capacitor"]: row["met"] for row in report["rows"]}
    assert met == {"C6": True, "C3": False}


def test_corner_without_temperature_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(InputError, match="temp"):
        charge.corners(limits)


# TONES

def line_through(notch_hz, slope=0.02):
    """A response that is linear in frequency and zero at notch_hz."""
    return [{"frequency_hz": frequency, "measured": complex(slope * (frequency - notch_hz), 0.001)}
            for frequency in transient.TONES_HZ]


@pytest.mark.parametrize("notch_hz", [49.8, 50.2])
def test_notch_from_tones_finds_either_side(notch_hz):
    found = transient.notch_from_tones(line_through(notch_hz))
    assert found["notch_hz"] == pytest.approx(notch_hz, abs=1e-3)
    gain = abs(complex(0.02 * (50.0 - notch_hz), 0.001))
    assert found["attenuation_50hz_db"] == pytest.approx(-20 * math.log10(gain))


def test_notch_needs_all_three_tones():
    with pytest.raises(InputError, match="50.5"):
        transient.notch_from_tones(line_through(50.0)[:2])


# FILTER DECK AND STEADY STATE

def test_quiet_rails_carry_no_pulse():
    assert "pulse" not in transient.supplies(0.0)
    assert transient.supplies(0.1).count("pulse") == 2


def test_one_pole_copy_replaces_only_the_ota(tmp_path):
    netlist = tmp_path / "filter.spice"
    netlist.write_text(".subckt ota vinp vinn vout ibias vdda vss\nXM1 a b c d nfet\n.ends\n"
                       ".subckt bias vdda vss iout1 iout2\nXM2 a b c d nfet\n.ends\n")
    copy = transient.with_one_pole_opamps(netlist, 300.0, tmp_path / "copy").read_text()
    assert "XM1" not in copy and "XM2" in copy
    assert "{300.0/12.566u}" in copy


def test_one_pole_copy_needs_an_ota(tmp_path):
    netlist = tmp_path / "filter.spice"
    netlist.write_text(".subckt bias vdda vss iout1 iout2\n.ends\n")
    with pytest.raises(InputError, match="subckt ota"):
        transient.with_one_pole_opamps(netlist, 300.0, tmp_path / "copy")


def test_state_cards_scale_the_steady_state_by_the_deck_amplitude():
    values = capplan.realised_values(capplan.read_plan(ROOT / "design" / "plan.json"))
    gain, fs_hz, amplitude = 306.26, 8333.3333, 0.1
    text = transient.state_text(values, gain, fs_hz, 1000.0)

    # every node, scaled by the deck's amplitude
    cards = re.findall(r"^\.ic v\((\S+)\)=\{1\.2\+amplitude\*\((\S+)\)\}$", text, re.M)
    expected = transient.steady_state(values, gain, fs_hz, 1000.0, amplitude=amplitude)
    assert {node for node, _ in cards} == set(expected)
    for node, per_volt in cards:
        assert 1.2 + amplitude * float(per_volt) == pytest.approx(expected[node], abs=1e-9)
    assert any(abs(float(per_volt)) > 1e-3 for _, per_volt in cards)


# SOLVER SETTINGS

DESIGN = {"gain": {"a0": 306.26}, "fs_hz": 8333.3333}


def fake_solver_runs(monkeypatch, step=0.0, samples=True, log=True):
    """ngspice stand-in: KLU runs read `step` high on their last sample and cost 4.6 s a period."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(transient.spice, "header", lambda *arguments: f".options {arguments[-1]}\n")

    def run_timed(deck, folder):
        folder = Path(folder)

        # solver line
        klu = "klu" in deck
        periods = int(re.search(r"\bperiods=(\d+)", (folder / "params.sp").read_text()).group(1))
        if log:
            solver = "KLU" if klu else "SPARSE 1.3"
            (folder / "run.out").write_text(f"Using {solver} as Direct Linear Solver\n")

        # samples every quarter period
        if samples:
            tclk = 1 / DESIGN["fs_hz"]
            last = 4 * periods - 1
            rows = [f"{k * tclk / 4:.12e} {0.05 + (step if klu and k == last else 0.0):.12e}"
                    for k in range(4 * periods + 1)]
            (folder / "samples.txt").write_text("\n".join(rows) + "\n")
        return "", (4.6 if klu else 1.4) * periods + 3.0

    monkeypatch.setattr(transient.spice, "run_timed", run_timed)


@pytest.mark.parametrize("step, met", [(0.999e-6, True), (1.001e-6, False)])
def test_solver_difference_just_past_one_microvolt_misses(monkeypatch, tmp_path, step, met):
    fake_solver_runs(monkeypatch, step)
    report = transient.solver_comparison(json.loads(PLAN.read_text()), DESIGN, "unused", tmp_path)
    assert report["met"] is met
    assert report["largest_difference_v"] == pytest.approx(step, rel=1e-6)
    cost = {row["setting"]: row["cpu_s_per_period"] for row in report["rows"]}
    assert cost == pytest.approx({"klu_gear": 4.6, "sparse_trap": 1.4})


def test_solver_run_without_samples_fails(monkeypatch, tmp_path):
    fake_solver_runs(monkeypatch, samples=False)
    with pytest.raises(InputError, match="no samples"):
        transient.solver_comparison(json.loads(PLAN.read_text()), DESIGN, "unused", tmp_path)


def test_solver_run_without_its_solver_line_fails(monkeypatch, tmp_path):
    fake_solver_runs(monkeypatch, log=False)
    with pytest.raises(InputError, match="KLU"):
        transient.solver_comparison(json.loads(PLAN.read_text()), DESIGN, "unused", tmp_path)


# COMMAND LINE

def test_tone_capacitances_need_a_gain_table(tmp_path, capsys):
    from wimprew import cli
    design = ROOT / "tests" / "cases" / "prewarp" / "worked_example.toml"
    code = cli.main(["tones", "--design", str(design), "--ota-capacitances", "150", "8",
                     "--runs", str(tmp_path)])
    assert code == 1
    assert "needs a gain table" in capsys.readouterr().err
