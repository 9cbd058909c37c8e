import sys
from pathlib import Path

import klayout.db as db
import pytest

from wimprew import InputError

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import cap_array  # noqa: E402

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PLAN = {"model": MODEL, "unit": {"w_um": 10.0, "l_um": 10.0},
        "capacitors": {"C1": {"piece_um": 9.965}, "C3": {"piece_um": None}}}


def mim(folder, length_um, drawn_um):
    """A stand-in for Magic's MiM cell: capm, the met3 plate and two met4 strips."""
    layout = db.Layout()
    layout.dbu = 0.001
    name = cap_array.device_name(MODEL, 10.0, length_um)
    cell = layout.create_cell(name)
    height = round(drawn_um * 1000)
    cell.shapes(layout.layer(*cap_array.CAPM)).insert(db.Box(0, 0, 10000, height))
    cell.shapes(layout.layer(*cap_array.MET3)).insert(db.Box(-140, -140, 10140, height + 140))
    cell.shapes(layout.layer(*cap_array.MET4)).insert(db.Box(500, 500, 9500, height - 500))
    cell.shapes(layout.layer(*cap_array.MET4)).insert(db.Box(10500, 0, 11000, height))
    layout.write(str(folder / f"{name}.gds"))


def test_pieces_drawn_as_planned_load(tmp_path):
    mim(tmp_path, 10.0, 10.0)
    mim(tmp_path, 9.965, 9.965)
    units = cap_array.load_units(db.Layout(), PLAN, tmp_path)
    assert sorted(units) == [9.965, 10.0]


@pytest.mark.parametrize("drawn", [9.970, 9.960])
def test_piece_drawn_5_nm_off_stops(tmp_path, drawn):
    mim(tmp_path, 10.0, 10.0)
    mim(tmp_path, 9.965, drawn)
    with pytest.raises(InputError, match=f"capm drawn 10.000 x {drawn:.3f} um, planned 10.000 x 9.965 um"):
        cap_array.load_units(db.Layout(), PLAN, tmp_path)


def test_missing_piece_stops(tmp_path):
    mim(tmp_path, 10.0, 10.0)
    with pytest.raises(InputError, match="missing"):
        cap_array.load_units(db.Layout(), PLAN, tmp_path)


# LANE ORDER

QUIET = {"s1", "s2", "hp2"}


def test_lane_of_top_plates_is_one_shielded_group():
    assert cap_array.lane_order(["s2", "s1"], ["s1"], QUIET) == ["vss", "s1", "s2", "vss"]


def test_lane_of_driven_nets_alone_has_no_shield():
    assert cap_array.lane_order(["vin", "v1"], ["v1", "vout"], QUIET) == ["vin", "v1", "vout"]


def test_quiet_group_goes_where_fewer_stubs_cross():
    # hp2 comes from the left column three times: the group goes left of every driven wire
    left = ["hp2", "hp2", "hp2", "v1"]
    right = ["vout"]
    assert cap_array.lane_order(left, right, QUIET) == ["vss", "hp2", "vss", "v1", "vout"]
    # and from the right column three times, in the other order: right of every driven wire
    assert cap_array.lane_order(right, left, QUIET) == ["vout", "v1", "vss", "hp2", "vss"]


def test_quiet_group_between_the_sides_when_both_bring_it():
    # one hp2 stub and one driven stub from each side: between the two driven wires crosses nothing
    assert cap_array.lane_order(["hp2", "v1"], ["hp2", "vout"], QUIET) == ["v1", "vss", "hp2", "vss", "vout"]


def test_quiet_group_on_a_tie_takes_the_first_place():
    # left of vout one vout stub crosses the group, right of it the hp2 stub crosses vout: 1 each
    assert cap_array.lane_order(["hp2", "vout"], ["v1"], QUIET) == ["vss", "hp2", "vss", "vout", "v1"]
