import sys
from pathlib import Path

import klayout.db as db
import pytest

from wimprew import InputError

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import assemble  # noqa: E402

NETLIST = """* filter
.subckt notch_filter vdda vss s1 x1 p2e
xs1x1 s1 x1 p2e vss nsw
XC1_1 s1 x1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
xlong s1
+ x1 p2e vss nsw
.ends
.subckt nsw a b on vss
XMN a on b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.0 nf=1 m=1
.ends
"""


def write(folder, text):
    path = folder / "filter.spice"
    path.write_text(text)
    return path


# NETLIST

def test_instances_by_port(tmp_path):
    found = assemble.instances(write(tmp_path, NETLIST))
    assert found == {"xs1x1": ("nsw", {"a": "s1", "b": "x1", "on": "p2e", "vss": "vss"}),
                     "xlong": ("nsw", {"a": "s1", "b": "x1", "on": "p2e", "vss": "vss"})}


def test_filter_netlist_has_every_placed_instance():
    found = assemble.instances(Path(__file__).parents[1] / "netlist" / "notch_filter.spice")
    assert set(assemble.NEAR + assemble.FAR + ["xclock", "xota1", "xota2", "xbias"]) == set(found)


@pytest.mark.parametrize("text", ["", "* nothing\n", NETLIST.replace("notch_filter", "other"),
                                  NETLIST.replace("xs1x1 s1 x1 p2e vss nsw", "xs1x1 s1 x1 vss nsw")])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(InputError):
        assemble.instances(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError):
        assemble.instances(tmp_path / "absent.spice")


# ESCAPES

@pytest.mark.parametrize("apart, meets", [(assemble.ESCAPE_SPACING, False), (assemble.ESCAPE_SPACING - 1, True)])
def test_escapes_at_the_spacing(apart, meets):
    low = assemble.Escape("a", 0, 0, 5000)
    high = assemble.Escape("b", apart, 1000, 6000)
    assert low.meets(high) == meets
    assert high.meets(low) == meets


def test_escapes_side_by_side_or_on_other_layers_do_not_meet():
    left = assemble.Escape("a", 0, 0, 1000)
    right = assemble.Escape("b", 0, 1000 + assemble.PAD, 3000)
    assert not left.meets(right) and not right.meets(left)
    upper = assemble.Escape("b", 0, 0, 1000, assemble.MET4)
    assert not left.meets(upper)


def test_search_takes_the_first_free_step():
    taken = [assemble.Escape("a", 0, 0, 1000)]
    trial = lambda y: [assemble.Escape("b", y, 0, 1000)]
    assert assemble.first_free(trial, taken, 0, 100) == assemble.ESCAPE_SPACING
    assert assemble.first_free(trial, taken, 0, -100) == -assemble.ESCAPE_SPACING


def test_search_gives_up_past_its_limit():
    taken = [assemble.Escape("a", y, 0, 1000) for y in range(0, 2 * assemble.SEARCH_LIMIT, 500)]
    with pytest.raises(ValueError):
        assemble.first_free(lambda y: [assemble.Escape("b", y, 0, 1000)], taken, 0, 100)


def cell_with_shared_track(folder, trunk):
    """Pin a on the left half of a met2 track whose right half is another net's."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("shared")
    met2 = layout.layer(*assemble.MET2)
    cell.shapes(met2).insert(db.Box(0, 0, 1000, 400))
    cell.shapes(met2).insert(db.Box(2000, 0, 3000, 400))
    cell.shapes(layout.layer(69, 5)).insert(db.Text("a", db.Trans(200, 200)))
    if trunk:
        cell.shapes(layout.layer(*assemble.VIA2)).insert(db.Box(100, 100, 300, 300))
        cell.shapes(layout.layer(*assemble.MET3)).insert(db.Box(0, 0, 400, 5000))
    cell.shapes(layout.layer(*assemble.HVI)).insert(db.Box(-500, -500, 3500, 5500))
    path = folder / "shared.gds"
    layout.write(str(path))
    return assemble.Block(db.Layout(), path)


def test_pin_leaves_on_met2_where_its_track_is_free(tmp_path):
    block = cell_with_shared_track(tmp_path, trunk=False)
    assert block.exit("a", -1) == (assemble.MET2, 1000, 200, False)


def test_pin_rises_to_met4_past_another_net(tmp_path):
    block = cell_with_shared_track(tmp_path, trunk=False)
    metal, x, y, lift = block.exit("a", +1)
    assert (metal, y, lift) == (assemble.MET4, 200, True)
    assert 200 <= x <= 800


def test_pin_rises_from_its_own_trunk(tmp_path):
    block = cell_with_shared_track(tmp_path, trunk=True)
    assert block.exit("a", +1) == (assemble.MET4, 200, 200, False)


# THE TWO COLUMNS OF SWITCHES

def test_switches_beside_the_array_touch_a_quiet_net_and_the_far_ones_none():
    from wimprew.couplings import QUIET
    cells = assemble.instances(Path(__file__).parents[1] / "netlist" / "notch_filter.spice")
    for name in assemble.NEAR:
        assert set(cells[name][1].values()) & set(QUIET), name
    for name in assemble.FAR:
        assert not set(cells[name][1].values()) & set(QUIET), name
    switches = {name for name, (cell, _) in cells.items() if cell in ("nsw", "nsum", "tg")}
    assert switches == set(assemble.NEAR) | set(assemble.FAR)
