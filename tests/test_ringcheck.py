import random

import klayout.db as db
import pytest

from wimprew import InputError, ringcheck

# The narrowest gap a DRC-clean ring can have is the minimum spacing of diff or tap, 0.27 um
# (sky130 rule difftap.3). The tap width rule, difftap.1, only asks for 0.15 um.
GAP_MIN = 270
WIDTH = 500                  # ring width, as drawn by the OTA's layout
IMPLANT_OVER = 130
NWELL_OVER = 400


def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def band(left, bottom, right, top, width=WIDTH):
    return box(left, bottom, right, top) - box(left + width, bottom + width, right - width, top - width)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def add(self, layer, shapes):
        self.top.shapes(self.layout.layer(*layer)).insert(shapes)

    def ring(self, tap, implant):
        self.add(ringcheck.TAP, tap)
        self.add(ringcheck.LI, tap)
        self.add(implant, tap.sized(IMPLANT_OVER))

    def device(self, x, y, implant):
        """A gate 0.5 um long on 2 um of diffusion, centred on (x, y)."""
        diffusion = box(x - 1000, y - 1000, x + 1000, y + 1000)
        self.add(ringcheck.DIFF, diffusion)
        self.add(ringcheck.POLY, box(x - 250, y - 1300, x + 250, y + 1300))
        self.add(implant, diffusion.sized(IMPLANT_OVER))

    def save(self, path):
        self.layout.write(str(path))
        return path


def nmos_ring(drawing, dx=0, gap=0):
    """A p+ ring 6 um by 5 um around one NMOS, with a gap in its left side."""
    tap = band(dx, 0, dx + 6000, 5000)
    if gap:
        tap -= box(dx, 2500 - gap // 2, dx + WIDTH, 2500 + gap - gap // 2)
    drawing.ring(tap, ringcheck.PSDM)
    drawing.device(dx + 3000, 2500, ringcheck.NSDM)


def run(tmp_path, drawing):
    return ringcheck.check(drawing.save(tmp_path / "test.gds"))


# RINGS AND DEVICES

def test_closed_ring_passes(tmp_path):
    drawing = Drawing()
    nmos_ring(drawing)
    result = run(tmp_path, drawing)
    assert result.passed and result.worst_gap is None
    assert result.closed_rings == 1 and len(result.devices) == 1


def test_gap_at_the_minimum_fails(tmp_path, capsys):
    drawing = Drawing()
    nmos_ring(drawing, gap=GAP_MIN)
    path = drawing.save(tmp_path / "gap.gds")
    assert ringcheck.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "ring p+ at (0.250, 2.500) um: open, gap 0.270 um",
        "device nmos at (3.000, 2.500) um: outside every closed p+ ring",
        "summary: 0 closed rings (0 loops), 1 devices checked, widest gap 0.270 um",
    ]


def test_device_left_outside_a_closed_ring(tmp_path):
    drawing = Drawing()
    nmos_ring(drawing)
    drawing.device(9000, 2500, ringcheck.NSDM)
    result = run(tmp_path, drawing)
    assert result.closed_rings == 1
    assert result.findings == ["device nmos at (9.000, 2.500) um: outside every closed p+ ring"]


@pytest.mark.parametrize("first, second", [(GAP_MIN, 500), (500, GAP_MIN)])
def test_widest_of_two_gaps_in_either_order(tmp_path, first, second):
    drawing = Drawing()
    nmos_ring(drawing, 0, first)
    nmos_ring(drawing, 8000, second)
    result = run(tmp_path, drawing)
    assert result.worst_gap == pytest.approx(0.5)
    assert sorted(gap[2] for ring in result.rings for gap in ring.gaps) == pytest.approx([0.27, 0.5])


def test_pmos_in_an_n_well_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.add(ringcheck.NWELL, box(-NWELL_OVER, -NWELL_OVER, 6000 + NWELL_OVER, 5000 + NWELL_OVER))
    drawing.ring(band(0, 0, 6000, 5000), ringcheck.NSDM)
    drawing.device(3000, 2500, ringcheck.PSDM)
    result = run(tmp_path, drawing)
    assert result.passed and [device.kind for device in result.devices] == ["pmos"]


def test_pmos_in_a_p_ring_only_fails(tmp_path):
    drawing = Drawing()
    drawing.add(ringcheck.NWELL, box(1500, 1000, 4500, 4000))
    drawing.ring(band(0, 0, 6000, 5000), ringcheck.PSDM)
    drawing.device(3000, 2500, ringcheck.PSDM)
    result = run(tmp_path, drawing)
    assert result.findings == ["device pmos at (3.000, 2.500) um: outside every closed n-well ring"]


def test_bar_across_a_ring_makes_two_loops(tmp_path):
    drawing = Drawing()
    drawing.ring(band(0, 0, 6000, 9000) + box(0, 4250, 6000, 4750), ringcheck.PSDM)
    drawing.device(3000, 2125, ringcheck.NSDM)
    drawing.device(3000, 6875, ringcheck.NSDM)
    result = run(tmp_path, drawing)
    assert result.passed
    assert result.closed_rings == 1 and result.loops == 2 and len(result.devices) == 2


# INPUT THAT MUST NOT PASS

def test_layout_without_shapes_fails(tmp_path, capsys):
    path = Drawing().save(tmp_path / "empty.gds")
    with pytest.raises(InputError, match="no gates"):
        ringcheck.check(path)
    assert ringcheck.main([str(path)]) == 2
    assert "ringcheck:" in capsys.readouterr().err


def test_layout_without_cells_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "none.gds"))
    with pytest.raises(InputError, match="no top cell"):
        ringcheck.check(tmp_path / "none.gds")


def test_missing_cell_fails(tmp_path):
    drawing = Drawing()
    nmos_ring(drawing)
    with pytest.raises(InputError, match="no cell ota"):
        ringcheck.check(drawing.save(tmp_path / "test.gds"), ["ota"])


@pytest.mark.parametrize("content", [None, b"", random.Random(130).randbytes(4096)])
def test_unreadable_file_fails(tmp_path, capsys, content):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    assert ringcheck.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("ringcheck: ")


# SEARCH LIMIT

@pytest.mark.parametrize("gap, measured", [(4900, True), (5100, False)])
def test_gap_just_inside_and_past_the_search_limit(tmp_path, gap, measured):
    drawing = Drawing()
    tap = band(0, 0, 8000, 12000) - box(0, 6000 - gap // 2, WIDTH, 6000 + gap - gap // 2)
    drawing.ring(tap, ringcheck.PSDM)
    drawing.device(4000, 6000, ringcheck.NSDM)
    result = run(tmp_path, drawing)
    assert not result.passed
    assert result.findings[-1] == "device nmos at (4.000, 6.000) um: outside every closed p+ ring"
    if measured:
        assert result.worst_gap == pytest.approx(gap / 1000, abs=0.002)
    else:
        assert result.worst_gap is None and len(result.findings) == 1


# SHARED RING AROUND INSTANCES

OWN_BOX = (-IMPLANT_OVER, -IMPLANT_OVER, 6000 + IMPLANT_OVER, 5000 + IMPLANT_OVER)   # of a placed cell
PITCH = 8000


def place(drawing, name, x):
    """An instance at (x, 0) of a cell that holds one NMOS in a p+ ring of its own."""
    if not drawing.layout.has_cell(name):
        top, drawing.top = drawing.top, drawing.layout.create_cell(name)
        nmos_ring(drawing)
        drawing.top = top
    index = drawing.layout.cell(name).cell_index()
    drawing.top.insert(db.CellInstArray(index, db.Trans(x, 0)))


def shared_ring(drawing, count, right_margin=500, gap=0):
    """A p+ ring 0.5 um clear of the first count instances, and right_margin clear on the right."""
    left, bottom, right, top = OWN_BOX
    right += (count - 1) * PITCH + right_margin
    margin = WIDTH + 500
    tap = band(left - margin, bottom - margin, right + WIDTH, top + margin)
    if gap:
        tap -= box(left - margin, 2500, left - 500, 2500 + gap)
    drawing.ring(tap, ringcheck.PSDM)


def pair(ring=True, gap=0):
    drawing = Drawing()
    place(drawing, "ota", 0)
    place(drawing, "bias", PITCH)
    if ring:
        shared_ring(drawing, 2, gap=gap)
    return drawing


def around(tmp_path, drawing, names="ota,bias"):
    return ringcheck.check(drawing.save(tmp_path / "test.gds"), around=ringcheck.around_names(names))


def test_shared_ring_around_two_instances_passes(tmp_path, capsys):
    path = pair().save(tmp_path / "test.gds")
    assert ringcheck.main([str(path), "--around", "ota,bias"]) == 0
    assert capsys.readouterr().out == "summary: 3 closed rings (3 loops), 2 devices checked, widest gap none\n"


def test_shared_ring_removed_fails(tmp_path, capsys):
    path = pair(ring=False).save(tmp_path / "test.gds")
    assert ringcheck.main([str(path)]) == 0
    assert ringcheck.main([str(path), "--around", "ota,bias"]) == 1
    assert capsys.readouterr().out.splitlines()[-2] == "no closed p+ ring around bias and ota"


def test_shared_ring_with_a_gap_fails(tmp_path):
    result = around(tmp_path, pair(gap=GAP_MIN))
    assert result.findings == ["no closed p+ ring around bias and ota"]


# The ring's inner edge on the second box passes, 10 nm inside it fails.

@pytest.mark.parametrize("count, right_margin, passed", [(2, 0, True), (2, -10, False), (1, 500, False)])
def test_ring_around_both_or_one_of_two_instances(tmp_path, count, right_margin, passed):
    drawing = pair(ring=False)
    shared_ring(drawing, count, right_margin)
    result = around(tmp_path, drawing)
    assert result.passed == passed
    if not passed:
        assert result.findings == ["no closed p+ ring around bias and ota"]


@pytest.mark.parametrize("order, names", [(["ota", "ota", "bias"], "ota,bias"), (["bias", "ota", "ota"], "bias,ota")])
def test_message_is_the_same_in_any_order(tmp_path, order, names):
    drawing = Drawing()
    for step, name in enumerate(order):
        place(drawing, name, step * PITCH)
    result = around(tmp_path, drawing, names)
    assert result.findings == ["no closed p+ ring around bias, ota and ota"]


def test_own_ring_alone_does_not_count(tmp_path):
    drawing = Drawing()
    place(drawing, "ota", 0)
    result = around(tmp_path, drawing, "ota")
    assert result.closed_rings == 1
    assert result.findings == ["no closed p+ ring around ota"]


@pytest.mark.parametrize("names, message", [("ota,pll", "no instance of pll"), ("ota,,bias", "empty cell name"),
                                            ("", "empty cell name")])
def test_absent_or_empty_cell_name_fails(tmp_path, capsys, names, message):
    path = pair().save(tmp_path / "test.gds")
    assert ringcheck.main([str(path), "--around", names]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ringcheck: ") and message in error
