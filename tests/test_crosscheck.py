import subprocess
from pathlib import Path

import pytest

from wimprew import InputError, crosscheck
from wimprew.schematic import read_view

ROOT = Path(__file__).parents[1]

# A MADE-UP KIT
MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
CARD = """.model {model}__model.{index} pmos
+ epsrox = 3.9
+ toxe = {{1.0e-008*{model}__toxe_mult+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(1.0e-08*({model}__toxe_slope/sqrt(l*w*mult)))}}
+ cgdo = {{{cgdo}*{model}__overlap_mult}}
+ cgso = {{2.0e-010*{model}__overlap_mult}}
"""


def fake_kit(root, cgdo=("2.0e-010", "2.0e-010"), overlap="0.5"):
    folder = root / "libs.ref" / "sky130_fd_pr" / "spice"
    folder.mkdir(parents=True)
    (folder / f"{MODEL}__tt_discrete.corner.spice").write_text(
        f"* corner\n.param\n+ {MODEL}__toxe_mult = 1.0\n+ {MODEL}__overlap_mult = {overlap}\n"
        f'.include "{MODEL}.pm3.spice"\n')
    cards = "".join(CARD.format(model=MODEL, index=index, cgdo=value) for index, value in enumerate(cgdo))
    (folder / f"{MODEL}.pm3.spice").write_text(
        f".subckt {MODEL} d g s b\n.param l = 1 w = 1 mult = 1\n{cards}.ends\n")
    return root


# TOLERANCES

@pytest.mark.parametrize("ratio, good", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_tolerance_just_past(ratio, good):
    rows = crosscheck.compare({"ugf_khz": 100.0 * ratio}, {"ugf_khz": 100.0})
    assert rows[0][-1] is good


@pytest.mark.parametrize("ratio, good", [(1.249, True), (1.251, False), (0.751, True), (0.749, False),
                                         (2.0, False), (0.5, False)])
def test_capacitance_tolerance_just_past(ratio, good):
    rows = crosscheck.compare({"cin_ff": 100.0 * ratio}, {"cin_ff": 100.0}, crosscheck.CAPACITANCE_TOLERANCE)
    assert rows[0][-1] is good


def test_decibels_compared_as_ratios():
    good = crosscheck.compare({"a0_db": 50.0 + 20 * 0.0410}, {"a0_db": 50.0})
    off = crosscheck.compare({"a0_db": 50.0 + 20 * 0.0420}, {"a0_db": 50.0})
    assert good[0][-1] and not off[0][-1]


def test_missing_bench_figure_fails():
    with pytest.raises(InputError, match="no a0_db"):
        crosscheck.compare({"ugf_khz": 100.0}, {"a0_db": 50.0})


# BENCH DECK

def test_bench_without_control_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\n.end\n")
    with pytest.raises(InputError, match="no .control"):
        crosscheck.split_bench(deck)


# KIT PARAMETERS

@pytest.mark.parametrize("text, value", [
    ("{2.0e-010*x}", 1.0e-10),
    ("{1.0e-008*x+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(1.0e-08/sqrt(l*w))}", 5.0e-9),
    ("'-3*x/2'", -0.75),
    ("4.0", 4.0),
])
def test_kit_expressions(text, value):
    lookup = {"x": 0.5, "mc_mm_switch": 0.0}.__getitem__
    assert crosscheck.evaluate(text, lookup, "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["{AGAUSS(0,1.0,1)*x}", "{x**2}", "{x*}"])
def test_kit_expression_refused(text):
    with pytest.raises(InputError, match="kit: test: "):
        crosscheck.evaluate(text, {"x": 0.5}.__getitem__, "test")


def test_gate_parameters_from_the_corner_file(tmp_path):
    kit = crosscheck.gate_parameters("pfet_g5v0d10v5", fake_kit(tmp_path))
    assert kit == pytest.approx({"cgdo": 1.0e-10, "cgso": 1.0e-10, "toxe": 1.0e-8, "epsrox": 3.9})


def test_hand_capacitances(tmp_path):
    view = read_view(ROOT / "design" / "ota.json")
    group = view["groups"]["inn"]
    width, length = group["units"] * group["w"] * 1e-6, group["l"] * 1e-6
    cox = 3.9 * crosscheck.EPSILON_0 / 1.0e-8
    hand = crosscheck.capacitance_figures(view, fake_kit(tmp_path))
    assert hand["cgd_ff"] == pytest.approx(1.0e-10 * width * 1e15)
    assert hand["cin_ff"] == pytest.approx((2 / 3 * width * length * cox + 1.0e-10 * width) / 2 * 1e15)


def test_bins_that_differ_fail(tmp_path):
    with pytest.raises(InputError, match="bins .* differ in cgdo"):
        crosscheck.gate_parameters("pfet_g5v0d10v5", fake_kit(tmp_path, cgdo=("2.0e-010", "2.1e-010")))


def test_unset_kit_parameter_fails(tmp_path):
    kit = fake_kit(tmp_path)
    corner = kit / "libs.ref" / "sky130_fd_pr" / "spice" / f"{MODEL}__tt_discrete.corner.spice"
    corner.write_text(corner.read_text().replace("overlap_mult", "overlap_scale"))
    with pytest.raises(InputError, match="overlap_mult is not set"):
        crosscheck.gate_parameters("pfet_g5v0d10v5", kit)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        crosscheck.gate_parameters("pfet_g5v0d10v5", tmp_path)


# BENCH AGAINST HAND FIGURES

def test_bench_against_hand_figures_at_tt(tmp_path):
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True)

    # every row within its tolerance
    rows = crosscheck.run(bench=ROOT / "bench" / "ota" / "ota.sp", netlist=ROOT / "netlist" / "ota.spice",
                          view_path=ROOT / "design" / "ota.json", folder=tmp_path)
    assert {row[0] for row in rows} == {"a0_db", "ugf_khz", "cgd_ff", "cin_ff"}
    for name, bench_value, hand_value, error, good in rows:
        assert good, f"{name}: bench {bench_value:.3f}, hand {hand_value:.3f}"

    # a tail held at ac ground fails
    cin = next(row for row in rows if row[0] == "cin_ff")
    held = crosscheck.compare({"cin_ff": cin[1]}, {"cin_ff": cin[2] / (1 - crosscheck.TAIL_SHARE)},
                              crosscheck.CAPACITANCE_TOLERANCE)
    assert not held[0][-1]
