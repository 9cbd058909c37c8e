import json
import math
from pathlib import Path

import pytest

from wimprew import InputError, cli, prewarp
from wimprew.prewarp import NOTCH_LIMIT_PERCENT, Integrator

CASES = Path(__file__).parent / "cases" / "prewarp"
WORKED = CASES / "worked_example.toml"
OMEGA_T = 2 * math.pi * 50.0 / 8333.3333

FIRST = Integrator("first", "nagaraj86", "C1", 26.277786, 1.0, {"C5": 1.0, "C6": 1.0})
SECOND = Integrator("second", "ki89", "C2", 26.277786, None, {"C3": 1.0, "C4": 1.0095594, "C7": 26.779371})


def test_worked_example():
    design = prewarp.read_design(WORKED)
    result = prewarp.prewarp(design)
    assert round(result["integrators"]["first"]["closed"], 6) == 25.987907
    assert round(result["integrators"]["second"]["closed"], 6) == 25.732571


@pytest.mark.parametrize("integrator", [FIRST, SECOND])
@pytest.mark.parametrize("a0", [30.0, 100.0, 305.0, 1000.0])
def test_sympy_and_numpy_agree(integrator, a0):
    assert prewarp.exact_sympy(integrator, a0) == pytest.approx(prewarp.exact_numpy(integrator, a0), rel=1e-12)


def test_exact_closed_and_first_order_forms():
    assert prewarp.exact_numpy(FIRST, 100.0) == pytest.approx(25.987899, abs=1e-6)
    assert prewarp.first_order(FIRST, 100.0) == pytest.approx(26.277786 - 29.277786 / 100, rel=1e-12)
    # (11) solves the Ki-89 alpha exactly, so its exact and closed values are one
    assert prewarp.exact_numpy(SECOND, 100.0) == pytest.approx(prewarp.closed(SECOND, 100.0), rel=1e-12)


@pytest.mark.parametrize("integrator", [FIRST, SECOND])
@pytest.mark.parametrize("delta", [-8.0, 8.0])
def test_reduction_is_a0_over_delta(integrator, delta):
    assert prewarp.reduction(integrator, 100.0, delta, OMEGA_T) == pytest.approx(12.5, rel=1e-9)
    assert prewarp.zmodel_reduction(integrator, 100.0, delta, OMEGA_T) == pytest.approx(12.5, rel=0.1)


def test_summing_node_counts_as_an_input():
    loaded = Integrator("first", "nagaraj86", "C1", 26.277786, 1.0, {"C5": 1.0, "C6": 1.0}, summing_node=0.5)
    assert prewarp.closed(FIRST, 100.0) - prewarp.closed(loaded, 100.0) == pytest.approx(0.5 / 101, rel=1e-9)


# OTA CAPACITANCES

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold")


def notch_design(tmp_path, cin_ff=188.0, cgd_ff=5.2, changes=None):
    """The worked example's capacitors behind a gain table with OTA capacitances at every corner."""
    table = {"a0_db": {corner: 49.7 for corner in CORNERS}, "cin_ff": {corner: cin_ff for corner in CORNERS},
             "cgd_ff": {corner: cgd_ff for corner in CORNERS}}
    for key, corner, value in changes or ():
        table[key][corner] = value
    (tmp_path / "gain.json").write_text(json.dumps(table))
    limits = Path(__file__).parents[1] / "signoff" / "notch_filter.limits.toml"
    text = edited("a0 = 100.0", f'table = "gain.json"\ncorner = "tt"\ncorners = "{limits.as_posix()}"')
    return write_case(tmp_path, text)


def test_without_ota_capacitances_the_closed_forms_stand(tmp_path):
    design = prewarp.read_design(notch_design(tmp_path, 0.0, 0.0))
    result = prewarp.prewarp(design)
    for item in result["integrators"].values():
        assert item["ota"] == item["closed"]


def test_ota_prewarp_restores_the_notch_and_poles(tmp_path):
    design = prewarp.read_design(notch_design(tmp_path))
    gain = design["gain"]
    assert gain["cin"] == pytest.approx(188.0 / gain["capacitances"]["tt"]["unit_ff"], rel=1e-12)
    result = prewarp.prewarp(design)
    closed = prewarp.prewarped_values(design, result, "closed")
    target = prewarp.biquad_figures(closed, gain["a0"], design["fs_hz"])
    plain = prewarp.biquad_figures(closed, gain["a0"], design["fs_hz"], gain["cin"], gain["cgd"])
    warped = prewarp.biquad_figures(prewarp.prewarped_values(design, result), gain["a0"], design["fs_hz"],
                                    gain["cin"], gain["cgd"])
    assert warped == pytest.approx(target, rel=1e-8)
    # the gate-drain capacitance lowers the first integrator's gain, so the notch falls and C1 must shrink
    assert plain[0] < target[0] - 0.05
    assert result["integrators"]["first"]["ota"] < result["integrators"]["first"]["closed"]


def test_corner_units_follow_the_mim_corner(tmp_path):
    gain = prewarp.read_design(notch_design(tmp_path))["gain"]["capacitances"]
    assert gain["ss_cold"]["unit_ff"] > gain["tt"]["unit_ff"] > gain["ff_hot"]["unit_ff"]
    assert gain["ss_cold"]["cgd"] < gain["tt"]["cgd"] < gain["ff_hot"]["cgd"]


def gain_of(a0_by_corner, cgd_units=0.0):
    capacitances = {corner: {"cin": 0.0, "cgd": cgd_units, "cin_ff": 0.0, "cgd_ff": 0.0, "unit_ff": 206.0}
                    for corner in a0_by_corner}
    return {"table": dict(a0_by_corner), "capacitances": capacitances}


def shift_at(a0):
    """The z-model notch shift of the worked example's prewarp at A0 = 100, seen with gain a0."""
    design = prewarp.read_design(WORKED)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    return prewarp.corner_check(values, gain_of({"tt": a0}), design["fs_hz"])["rows"][0]["shift_percent"]


def test_corner_check_just_past_the_limit():
    design = prewarp.read_design(WORKED)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    # the notch falls as the gain falls, about 0.55 % per unit of 1/A: find the gains either side of -0.15 %
    low, high = 30.0, 100.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if shift_at(middle) < -NOTCH_LIMIT_PERCENT else (low, middle)
    check = prewarp.corner_check(values, gain_of({"tt": 100.0, "ss_cold": low * 0.999, "ff_hot": high * 1.001}),
                                 design["fs_hz"])
    rows = {row["corner"]: row for row in check["rows"]}
    assert rows["ss_cold"]["flagged"] and not rows["ff_hot"]["flagged"]
    assert rows["ss_cold"]["shift_percent"] == pytest.approx(-NOTCH_LIMIT_PERCENT, abs=0.001)


def test_corner_check_flags_a_notch_too_high():
    design = prewarp.read_design(WORKED)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    values = dict(values, C1=values["C1"] * (1 - 0.004))
    check = prewarp.corner_check(values, gain_of({"tt": 100.0}), design["fs_hz"])
    assert check["rows"][0]["shift_percent"] > NOTCH_LIMIT_PERCENT and check["rows"][0]["flagged"]


@pytest.mark.parametrize("low, high", [("ss_cold", "sf_cold"), ("sf_cold", "ss_cold")])
def test_worst_corner_in_both_orders(low, high):
    design = prewarp.read_design(WORKED)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    check = prewarp.corner_check(values, gain_of({"tt": 100.0, low: 60.0, high: 80.0}), design["fs_hz"])
    assert check["worst"] == low


def test_corner_check_needs_the_typical_corner_and_its_capacitances():
    design = prewarp.read_design(WORKED)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    with pytest.raises(InputError, match="tt"):
        prewarp.corner_check(values, gain_of({"ss_cold": 250.0}), design["fs_hz"])
    gain = gain_of({"tt": 250.0, "ss_cold": 250.0})
    del gain["capacitances"]["ss_cold"]
    with pytest.raises(InputError, match="corner ss_cold has no OTA capacitances"):
        prewarp.corner_check(values, gain, design["fs_hz"])


@pytest.mark.parametrize("key, corner, value, message", [
    ("cin_ff", "ss_cold", float("nan"), "cin_ff.ss_cold: must be a finite number"),
    ("cgd_ff", "ff_hot", -1.0, "cgd_ff.ff_hot: must be at least 0, not -1"),
    ("cgd_ff", "ff_hot", "5.2", "cgd_ff.ff_hot: must be a number"),
])
def test_bad_ota_capacitance_names_the_corner(tmp_path, key, corner, value, message):
    with pytest.raises(InputError, match=message):
        prewarp.read_design(notch_design(tmp_path, changes=[(key, corner, value)]))


def test_gain_table_without_ota_capacitances_fails(tmp_path):
    path = notch_design(tmp_path)
    (tmp_path / "gain.json").write_text(json.dumps({"a0_db": {"tt": 49.7}, "cin_ff": {"tt": 188.0}}))
    with pytest.raises(InputError, match="cgd_ff: missing"):
        prewarp.read_design(path)


def test_corner_missing_from_the_corners_file_fails(tmp_path):
    path = notch_design(tmp_path)
    table = json.loads((tmp_path / "gain.json").read_text())
    for key in ("a0_db", "cin_ff", "cgd_ff"):
        table[key]["nokit_corner"] = table[key]["tt"]
    (tmp_path / "gain.json").write_text(json.dumps(table))
    with pytest.raises(InputError, match="a0_db.nokit_corner: not a corner of"):
        prewarp.read_design(path)


# BAD INPUT

def write_case(tmp_path, text):
    path = tmp_path / "filter.toml"
    path.write_text(text)
    return path


def edited(old, new):
    text = WORKED.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, field", [
    ("C3 = 1.0", "C3 = 0.0", "C3"),
    ("C6 = 1.0", "C6 = -1.0", "C6"),
    ("a0 = 100.0", "a0 = 1.0", "gain.a0"),
    ('kind = "ki89"', 'kind = "ki91"', "integrator.second.kind"),
    ('inputs = ["C5", "C6"]\n', "", "integrator.first.inputs"),
    ('holding = "C2"', 'holding = "Ch1"', "integrator.second.holding"),
    ('inputs = ["C3", "C4", "C7"]', 'inputs = ["C3", "C4", "C8"]', "integrator.second.inputs"),
    ("fs_hz = 8333.3333\n", "", "fs_hz"),
])
def test_bad_input_names_the_field(tmp_path, old, new, field):
    path = write_case(tmp_path, edited(old, new))
    with pytest.raises(InputError, match=field.replace(".", r"\.")):
        prewarp.read_design(path)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(InputError, match="missing"):
        prewarp.read_design(tmp_path / "none.toml")
    with pytest.raises(InputError, match="TOML"):
        prewarp.read_design(write_case(tmp_path, "fs_hz = = 3\n"))


def test_gain_table_errors(tmp_path):
    path = notch_design(tmp_path)
    (tmp_path / "gain.json").unlink()
    with pytest.raises(InputError, match="missing"):
        prewarp.read_design(path)
    (tmp_path / "gain.json").write_text("{ not json")
    with pytest.raises(InputError, match="JSON"):
        prewarp.read_design(path)
    (tmp_path / "gain.json").write_text(json.dumps({"a0_db": {"tt": 49.7, "ss_cold": 0.0}}))
    with pytest.raises(InputError, match="ss_cold"):
        prewarp.read_design(path)
    table = {key: {corner: value for corner in CORNERS} for key, value in
             (("a0_db", 49.0), ("cin_ff", 188.0), ("cgd_ff", 5.2))}
    table["a0_db"]["tt"] = 49.671
    (tmp_path / "gain.json").write_text(json.dumps(table))
    design = prewarp.read_design(path)
    assert design["gain"]["a0"] == pytest.approx(10 ** (49.671 / 20))
    del table["a0_db"]["tt"]
    (tmp_path / "gain.json").write_text(json.dumps(table))
    with pytest.raises(InputError, match="cin_ff.tt: is not a corner of a0_db"):
        prewarp.read_design(path)


def test_nothing_is_written_on_bad_input(tmp_path):
    out = tmp_path / "out" / "prewarp.json"
    path = write_case(tmp_path, edited("C3 = 1.0", "C3 = 0.0"))
    assert cli.main(["prewarp", "--design", str(path), "--out", str(out)]) == 1
    assert not out.exists()


# SUMMING NODES FROM THE EXTRACTED FILTER

def summing_view(tmp_path, units):
    (tmp_path / "summing.json").write_text(json.dumps({"generated": "test", "summing_node_units": units}))
    text = WORKED.read_text().replace("summing_node = 0.0", 'summing_node = "summing.json"')
    return write_case(tmp_path, text)


def test_summing_node_view_gives_each_integrator_its_own(tmp_path):
    design = prewarp.read_design(summing_view(tmp_path, {"C1": 0.8, "C2": 1.75}))
    assert {item.integrating: item.summing_node for item in design["integrators"]} == {"C1": 0.8, "C2": 1.75}
    assert prewarp.read_design(tmp_path / "filter.toml", summing_nodes=False)["integrators"][0].summing_node == 0.0


@pytest.mark.parametrize("units, message", [({"C1": 0.8}, "summing_node_units.C2: missing"),
                                            ({"C1": 0.8, "C2": -0.1}, "C2: must be at least 0"),
                                            ({"C1": "x", "C2": 1.0}, "C1: must be a number")])
def test_bad_summing_node_view_fails(tmp_path, units, message):
    with pytest.raises(InputError, match=message):
        prewarp.read_design(summing_view(tmp_path, units))


def test_missing_summing_node_view_fails(tmp_path):
    path = summing_view(tmp_path, {"C1": 0.8, "C2": 1.75})
    (tmp_path / "summing.json").unlink()
    with pytest.raises(InputError, match="summing.json: file is missing"):
        prewarp.read_design(path)


def test_ota_prewarp_with_summing_nodes_restores_the_notch(tmp_path):
    """The summing nodes move the prewarped C1 and C2, and the biquad with the OTA's capacitances and
    the summing nodes as grounded inputs gives the closed forms' notch and poles."""
    path = notch_design(tmp_path)
    plain = prewarp.prewarp(prewarp.read_design(path))
    path.write_text(path.read_text().replace("summing_node = 0.0", "summing_node = 1.5", 1))
    design = prewarp.read_design(path)
    gain, summing = design["gain"], prewarp.summing_inputs(design)
    assert summing == {"C1": 1.5}
    result = prewarp.prewarp(design)
    closed = prewarp.prewarped_values(design, result, "closed")
    target = prewarp.biquad_figures(closed, gain["a0"], design["fs_hz"], summing=summing)
    warped = prewarp.biquad_figures(prewarp.prewarped_values(design, result), gain["a0"], design["fs_hz"],
                                    gain["cin"], gain["cgd"], summing)
    assert warped == pytest.approx(target, rel=1e-8)
    assert result["integrators"]["first"]["ota"] != pytest.approx(plain["integrators"]["first"]["ota"], rel=1e-4)
    assert result["integrators"]["second"]["ota"] == pytest.approx(plain["integrators"]["second"]["ota"], rel=1e-3)
