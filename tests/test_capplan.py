import copy
import json
import re
from pathlib import Path

import pytest

from wimprew import InputError, capplan, prewarp

CASES = Path(__file__).parent / "cases" / "capplan"
DESIGN = Path(__file__).parents[1] / "design" / "filter.toml"


@pytest.fixture(scope="module")
def nominal():
    return capplan.nominal_parameters()


@pytest.fixture(scope="module")
def design_plan():
    return capplan.plan(capplan.read_values(CASES / "prewarp_values.json"))


def pieces(plan):
    return {name: item["piece_um"] for name, item in plan["capacitors"].items() if item["piece_um"] is not None}


# SWEEP OF A0 AND SUMMING NODE

def design_at(tmp_path, a0_db, summing_node):
    text = DESIGN.read_text()
    text, gains = re.subn(r"(?m)^table = .*\ncorner = .*\ncorners = .*$", f"a0 = {10 ** (a0_db / 20)!r}", text)
    text, nodes = re.subn(r"(?m)^summing_node = .*$", f"summing_node = {summing_node!r}", text)
    assert (gains, nodes) == (1, 2)
    path = tmp_path / "filter.toml"
    path.write_text(text)
    return prewarp.read_design(path)


@pytest.mark.parametrize("summing_node", [0.0, 1.0, 2.0])
@pytest.mark.parametrize("a0_db", [40.0, 42.5, 45.0, 47.5, 50.0, 52.5, 55.0])
def test_pieces_stay_drawable_over_the_sweep(tmp_path, a0_db, summing_node):
    design = design_at(tmp_path, a0_db, summing_node)
    values = prewarp.prewarped_values(design, prewarp.prewarp(design))
    plan = capplan.plan(values)
    assert plan["capacitors"]["Ch2"]["value"] == round(values["C2"], capplan.VALUE_DIGITS)
    assert all(2.0 <= length <= 30.0 for length in pieces(plan).values())
    capplan.check(plan)


# LENGTH LIMITS

@pytest.mark.parametrize("length", [1.995, 30.005])
def test_length_just_outside_fails(length):
    with pytest.raises(InputError, match=rf"C7: piece of {length:.3f} um"):
        capplan.check_length("C7", length)


@pytest.mark.parametrize("length", [2.000, 30.000])
def test_length_at_the_limit_passes(length):
    capplan.check_length("C7", length)


# LENGTHENED UNIT

def test_threshold_is_a_two_micron_piece(nominal):
    unit = capplan.capacitance(10.0, 10.0, nominal)
    assert capplan.length_for(capplan.threshold(nominal) * unit, nominal) == pytest.approx(2.0, abs=1e-9)


def test_fraction_either_side_of_the_threshold(nominal):
    fraction = capplan.threshold(nominal)
    units, piece = capplan.split("C7", 3 + fraction - 0.001, nominal)
    assert units == 2 and 10.0 < piece < 12.3
    units, piece = capplan.split("C7", 3 + fraction + 0.001, nominal)
    assert units == 3 and 2.0 <= piece < 2.1


def test_whole_values_and_undrawable_ones(nominal):
    assert capplan.split("C3", 3 + 1e-5, nominal) == (3, None)
    assert capplan.split("C3", 3 - 1e-5, nominal) == (3, None)
    with pytest.raises(InputError, match="C4: .* cannot be drawn"):
        capplan.split("C4", capplan.threshold(nominal) - 0.001, nominal)
    with pytest.raises(InputError, match="C4"):
        capplan.split("C4", 0.0, nominal)


# NOMINAL MATCH AND CORNERS

def test_realised_values_match_drawable_targets(design_plan):
    targets = {name: item["realised"] for name, item in design_plan["capacitors"].items()
               if name not in capplan.HOLDING}
    plan = capplan.plan(targets)
    for name, item in plan["capacitors"].items():
        assert (item["units"], item["piece_um"]) == (design_plan["capacitors"][name]["units"],
                                                     design_plan["capacitors"][name]["piece_um"])
        assert abs(item["realised"] / targets[capplan.HOLDING.get(name, name)] - 1) < 1e-5


def test_design_values_within_half_a_grid_step(design_plan, nominal):
    step = capplan.capacitance(10.0, 10.0 + capplan.GRID_UM / 2, nominal) / capplan.capacitance(10.0, 10.0, nominal) - 1
    for name, item in design_plan["capacitors"].items():
        assert abs(item["realised"] - item["value"]) <= step * (1 + 1e-9), name
    for name in ("C1", "C2", "Ch2", "C7"):
        item = design_plan["capacitors"][name]
        assert abs(item["realised"] / item["value"] - 1) < 1e-5, name


def test_corner_error_of_the_notch_ratio(design_plan):
    errors = capplan.corner_errors(design_plan, ["C3", "C6"], ["C1", "C7"])
    assert len(errors) == 4 and all(re.search(r"cap_(high|low)$", corner) for corner in errors)
    worst = max(errors, key=lambda corner: abs(errors[corner]))
    print(f"C3*C6/(C1*C7) worst corner error {100 * errors[worst]:+.5f} % at {worst}")
    assert abs(errors[worst]) < 2e-4


def test_site_map_is_common_centroid(design_plan):
    rows = design_plan["map"]
    inner = [row[1:-1] for row in rows[1:-1]]
    count = len(inner) * len(inner[0])
    assert count == sum(capplan.sites_of(item) for item in design_plan["capacitors"].values())
    assert abs(len(inner) - len(inner[0])) <= 1
    for name in ("C1", "C2", "C7", "Ch2"):
        sites = [(r, c) for r, row in enumerate(inner) for c, site in enumerate(row) if site == name]
        centre = [sum(axis) / len(sites) for axis in zip(*sites)]
        assert centre == pytest.approx([(len(inner) - 1) / 2, (len(inner[0]) - 1) / 2], abs=0.5), name


# KIT

def test_missing_kit_and_parameter(tmp_path):
    with pytest.raises(InputError, match="missing"):
        capplan.plan({"C1": 1.0, "C2": 1.0}, kit_root=tmp_path / "nokit")
    source = capplan.kit_folder() / capplan.RESCAP / "res_typical__cap_typical__lin.spice"
    folder = tmp_path / "nokit"
    library = folder / capplan.LIBRARY
    (library.parent / "r+c").mkdir(parents=True)
    lines = [line for line in source.read_text().splitlines() if "camimc" not in line]
    (library.parent / "r+c" / source.name).write_text("\n".join(lines) + "\n")
    library.write_text(f'.lib tt\n.include "r+c/{source.name}"\n.endl tt\n')
    with pytest.raises(InputError, match="camimc"):
        capplan.nominal_parameters(folder)


# PLAN FILE

def test_plan_round_trip(tmp_path, design_plan):
    path = tmp_path / "plan.json"
    capplan.write(design_plan, path)
    assert capplan.read_plan(path) == json.loads(json.dumps(design_plan))


def test_missing_and_garbled_plan(tmp_path):
    with pytest.raises(InputError, match="missing"):
        capplan.read_plan(tmp_path / "plan.json")
    with pytest.raises(InputError, match="JSON"):
        capplan.read_plan(CASES / "garbled.json")


def units_as_text(plan):
    plan["capacitors"]["C1"]["units"] = "25"


def unknown_capacitor(plan):
    plan["map"][1][1] = "C9"


def one_site_short(plan):
    row = next(row for row in plan["map"] if "C7" in row)
    row[row.index("C7")] = capplan.DUMMY


def short_piece(plan):
    plan["capacitors"]["C7"]["piece_um"] = 1.5


@pytest.mark.parametrize("damage, message", [
    (units_as_text, "C1.units"), (unknown_capacitor, "C9"), (one_site_short, "C7 has"), (short_piece, "C7.piece_um: piece of 1.500"),
])
def test_damaged_plan_is_refused(tmp_path, design_plan, damage, message):
    plan = copy.deepcopy(design_plan)
    damage(plan)
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(plan))
    with pytest.raises(InputError, match=message):
        capplan.read_plan(path)
    with pytest.raises(InputError, match=message):
        capplan.write(plan, tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()


def test_nothing_is_written_when_a_capacitor_fails(tmp_path):
    values = capplan.read_values(CASES / "prewarp_values.json")
    values["C4"] = 0.1
    path = tmp_path / "plan.json"
    with pytest.raises(InputError, match="C4"):
        capplan.write(capplan.plan(values), path)
    assert not path.exists()
