import sys
from pathlib import Path

import klayout.db as db

from draw import snap

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wimprew import InputError                          # noqa: E402
from wimprew.capplan import read_plan                   # noqa: E402
from wimprew.caparray import mim_lines, plates          # noqa: E402

NAME = "cap_array"
NETLIST = "netlist/notch_filter.spice"
DUMMY = "dummy"
GROUND = "vss"

# LAYERS
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = (71, 5)
PIN = (71, 16)

# RULES, NM
ROW_GAP = 1150              # met3 plates of two rows; Magic wants 1.34 um from capm to another met3
CONTACT_CLEAR = 400         # met3 plate to a lane wire on the contact side (met3.3d next to a plate)
PLATE_CLEAR = 1150          # met3 plate to a lane wire on the top-plate side (capm.11 in Magic, capm.2b_a)
WIRE = 300                  # lane wires, stubs and tracks, narrow to keep crossings small
PAD = 400                   # met3 and met4 over each via3
PITCH = 700
VIA3_SIZE = 200
STUB_OFFSET = 1000          # stubs from the two sides of a lane sit above and below the row's centre line
JUMPER = 2000               # met4 between neighbouring dummies
TRACK_CLEAR = 400
SUMMING = ("C1", "C2")      # their top plates are the integrators' summing nodes
HOLDING = ("Ch1", "Ch2")    # their bottom plates hold charge near vcm, switched to a summing node or vcm


def device_name(model, w, l):
    return f"{model}_w{w:.3f}_l{l:.3f}".replace(".", "p")


class Unit:
    """A generated MiM cell, with the contact strip on its right as Magic draws it."""

    def __init__(self, layout, cell):
        self.cell = cell
        region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        self.plate = region(MET3).bbox()
        self.capm = region(CAPM).bbox()
        metal = sorted((polygon.bbox() for polygon in region(MET4).each()), key=lambda box: box.center().x)
        if len(metal) != 2 or self.capm.empty():
            raise InputError(f"{cell.name}: expected capm and two met4 plates")
        self.top, self.contact = metal
        self.bridge = self.top + self.contact


def load_units(layout, plan, folder):
    """The unit and every piece, each held against the plan's length to the database unit."""
    model = plan["model"]
    width = plan["unit"]["w_um"]
    lengths = {plan["unit"]["l_um"]}
    lengths.update(item["piece_um"] for item in plan["capacitors"].values() if item["piece_um"] is not None)
    units = {}
    for length in sorted(lengths):
        name = device_name(model, width, length)
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise InputError(f"{path}: missing, run layout/mim_devices.tcl first")
        layout.read(str(path))
        unit = Unit(layout, layout.cell(name))
        drawn = (unit.capm.width() * layout.dbu, unit.capm.height() * layout.dbu)
        if round(drawn[0] * 1000) != round(width * 1000) or round(drawn[1] * 1000) != round(length * 1000):
            raise InputError(f"{name}: capm drawn {drawn[0]:.3f} x {drawn[1]:.3f} um, "
                             f"planned {width:.3f} x {length:.3f} um")
        units[round(length, 3)] = unit
    return units


def piece_sites(grid, plan):
    """Site of each capacitor's piece: its site nearest the centre, the first in row order on a tie.

    This is the order in which capplan.fill hands out the single sites, so the piece lands on
    one of them.
    """
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    sites = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name == DUMMY or plan["capacitors"][name]["piece_um"] is None:
                continue
            key = ((row - centre[0]) ** 2 + (column - centre[1]) ** 2, row, column)
            if name not in sites or key < sites[name]:
                sites[name] = key
    return {name: key[1:] for name, key in sites.items()}


def lane_order(left, right, quiet):
    """Wires of one lane, left to right, from the nets of the stubs that reach it from each side.

    Driven nets keep the order that spares crossings: those of the left column first, those of
    both in the middle, those of the right column last. The quiet nets lie together between two
    vss wires, at the place among the driven ones where the fewest stubs cross a wire of the other
    kind; the first such place wins a tie.
    """
    driven_left = set(left) - quiet
    driven_right = set(right) - quiet
    driven = (sorted(driven_left - driven_right) + sorted(driven_left & driven_right)
              + sorted(driven_right - driven_left))
    group = sorted(set(left + right) & quiet)
    if not group:
        return driven
    quiet_left = sum(net in quiet for net in left)
    quiet_right = sum(net in quiet for net in right)

    def crossings(place):
        count = quiet_left * place + quiet_right * (len(driven) - place)
        count += sum(left.count(net) for net in driven[place:])
        count += sum(right.count(net) for net in driven[:place])
        return count

    place = min(range(len(driven) + 1), key=crossings)
    return driven[:place] + [GROUND] + group + [GROUND] + driven[place:]


# DRAWING

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def via3(self, x, y):
        half = VIA3_SIZE // 2
        self.box(VIA3, x - half, y - half, x + half, y + half)
        for layer in (MET3, MET4):
            self.box(layer, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def pin(self, net, x, y):
        self.cell.shapes(self.layout.layer(*LABEL)).insert(db.Text(net, db.Trans(x, y)))
        self.box(PIN, x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)


class Site:
    def __init__(self, row, column, name, unit, nets):
        self.row = row
        self.column = column
        self.name = name
        self.unit = unit
        self.nets = nets                  # top plate, bottom plate
        self.trans = db.Trans()

    @property
    def flipped(self):
        """Odd columns are mirrored, so that lanes alternate between contact sides and top-plate sides."""
        return self.column % 2 == 1

    def at(self, box):
        return self.trans * box


def build(plan_path, folder, output, netlist=NETLIST):
    plan = read_plan(plan_path)
    grid = plan["map"]
    nets = plates(mim_lines(netlist))
    missing = sorted(set(plan["capacitors"]) - set(nets))
    if missing:
        raise InputError(f"{netlist}: no MiM instances of {', '.join(missing)}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    canvas = Canvas(layout, top)
    units = load_units(layout, plan, folder)
    unit = units[round(plan["unit"]["l_um"], 3)]
    pieces = piece_sites(grid, plan)

    # SITES
    rows, columns = len(grid), len(grid[0])
    sites = []
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if name == DUMMY:
                sites.append(Site(row, column, name, unit, (GROUND, GROUND)))
                continue
            item = plan["capacitors"][name]
            chosen = units[round(item["piece_um"], 3)] if pieces.get(name) == (row, column) else unit
            sites.append(Site(row, column, name, chosen, nets[name]))
    at = {(site.row, site.column): site for site in sites}

    # LANES
    # Lane k lies between columns k and k + 1. Even lanes face contact strips and carry the bottom
    # plates' nets, odd lanes face top plates and carry theirs. Quiet nets (the top plates and the
    # holding plates of Ch1 and Ch2) sit near vcm at the end of every phase and take the upper
    # channel; the driven bottom plates take the lower one. Quiet wires lie side by side between two
    # vss wires, so that no driven wire runs beside them: unshielded, the holding plate hp2 beside v1
    # over the array's height coupled 87 fF into the second integrator's input in phase 1.
    quiet = {nets[name][0] for name in plan["capacitors"]} | {nets[name][1] for name in HOLDING}
    stubs = {}
    for site in sites:
        if site.name == DUMMY:
            continue
        for index in (0, 1):
            facing_right = (index == 1) != site.flipped
            lane = site.column if facing_right else site.column - 1
            side = "left" if facing_right else "right"
            stubs.setdefault((lane, side), []).append(site.nets[index])
    lanes = []
    for lane in range(columns - 1):
        left = stubs.get((lane, "left"), [])
        right = stubs.get((lane, "right"), [])
        lanes.append({"bottom": lane % 2 == 0, "nets": lane_order(left, right, quiet)})

    half = unit.plate.width() // 2
    gaps = []
    for lane in lanes:
        clear = CONTACT_CLEAR if lane["bottom"] else PLATE_CLEAR
        count = len(lane["nets"])
        gaps.append(2 * clear + (count - 1) * PITCH + PAD if count else CONTACT_CLEAR)
    centres_x = [0]
    for gap in gaps:
        centres_x.append(centres_x[-1] + 2 * half + gap)
    for lane, gap, x in zip(lanes, gaps, centres_x):
        first = x + half + (CONTACT_CLEAR if lane["bottom"] else PLATE_CLEAR) + PAD // 2
        lane["wires"] = [(net, first + index * PITCH) for index, net in enumerate(lane["nets"])]
        lane["x"] = {net: x for net, x in lane["wires"] if net != GROUND}

    heights = [max(at[row, column].unit.plate.height() for column in range(columns)) for row in range(rows)]
    centres_y = [0]
    for row in range(1, rows):
        centres_y.append(centres_y[-1] - (heights[row - 1] + heights[row]) // 2 - ROW_GAP)

    for site in sites:
        x, y = centres_x[site.column], centres_y[site.row]
        site.trans = db.Trans(db.Trans.M90, x, y) if site.flipped else db.Trans(0, False, x, y)
        top.insert(db.CellInstArray(site.unit.cell.cell_index(), site.trans))

    # STUBS
    # A stub runs in met4 from its plate across the lane to its own wire, with a via3 down to it.
    reach = {}
    for site in sites:
        if site.name == DUMMY:
            continue
        y = centres_y[site.row]
        for index, box in ((0, site.at(site.unit.top)), (1, site.at(site.unit.contact))):
            facing_right = (index == 1) != site.flipped
            lane = site.column if facing_right else site.column - 1
            net = site.nets[index]
            wire_x = lanes[lane]["x"][net]
            stub_y = y + (STUB_OFFSET if facing_right else -STUB_OFFSET)
            if facing_right:
                start, end = box.right - WIRE // 2, wire_x + WIRE // 2
            else:
                start, end = box.left + WIRE // 2, wire_x - WIRE // 2
            canvas.box(MET4, start, stub_y - WIRE // 2, end, stub_y + WIRE // 2)
            canvas.via3(wire_x, stub_y)
            reach.setdefault((lane, net), []).append(stub_y)

    # DUMMIES
    # Both plates of every dummy are joined in met4 and chained round the ring to the vss pin.
    for site in sites:
        if site.name == DUMMY:
            box = site.at(site.unit.bridge)
            canvas.box(MET4, box.left, box.bottom, box.right, box.top)
    ring = [(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]
    for row, column in ring:
        box = at[row, column].at(at[row, column].unit.bridge)
        if (row, column + 1) in ring and row in (0, rows - 1):
            other = at[row, column + 1].at(at[row, column + 1].unit.bridge)
            y = centres_y[row]
            canvas.box(MET4, box.right - WIRE, y - JUMPER // 2, other.left + WIRE, y + JUMPER // 2)
        if (row + 1, column) in ring and column in (0, columns - 1):
            other = at[row + 1, column].at(at[row + 1, column].unit.bridge)
            x = snap(box.center().x)
            canvas.box(MET4, x - JUMPER // 2, other.top - WIRE, x + JUMPER // 2, box.bottom + WIRE)

    # CHANNELS
    # The quiet nets take the upper channel between two vss tracks, the driven ones the lower.
    left_edge = centres_x[0] - half
    summing = {nets[name][0] for name in SUMMING}
    upper_nets = {net for lane in lanes for net in lane["nets"] if net in quiet}
    lower_nets = {net for lane in lanes for net in lane["nets"]} - upper_nets - {GROUND}
    upper = centres_y[0] + heights[0] // 2 + TRACK_CLEAR + PAD // 2
    lower = centres_y[-1] - heights[-1] // 2 - TRACK_CLEAR - PAD // 2
    upper_order = [GROUND] + sorted(upper_nets & summing) + sorted(upper_nets - summing) + [GROUND]
    tracks = {net: upper + index * PITCH for index, net in enumerate(upper_order) if net != GROUND}
    tracks.update({net: lower - index * PITCH for index, net in enumerate(sorted(lower_nets))})
    shield_tracks = [upper + index * PITCH for index, net in enumerate(upper_order) if net == GROUND]

    # Shields run from the lower ring of dummies through the upper one to the last shield track.
    shields = [x for lane in lanes for net, x in lane["wires"] if net == GROUND]
    for x in shields:
        canvas.box(MET3, x - WIRE // 2, centres_y[-1] - WIRE // 2, x + WIRE // 2, max(shield_tracks) + WIRE // 2)
        for y in [centres_y[-1], centres_y[0]] + shield_tracks:
            canvas.via3(x, y)
    for y in shield_tracks:
        canvas.box(MET4, min(shields) - WIRE // 2, y - WIRE // 2, max(shields) + WIRE // 2, y + WIRE // 2)

    for lane_index, lane in enumerate(lanes):
        for net, x in lane["wires"]:
            if net == GROUND:
                continue
            ys = reach[lane_index, net]
            end = tracks[net]
            start = min(ys) if end > max(ys) else max(ys)
            canvas.box(MET3, x - WIRE // 2, start - WIRE // 2, x + WIRE // 2, end + WIRE // 2)
            canvas.via3(x, end)
    for net, y in tracks.items():
        far = max(lane["x"][net] for lane in lanes if net in lane["x"])
        canvas.box(MET4, left_edge, y - WIRE // 2, far + WIRE // 2, y + WIRE // 2)
        canvas.pin(net, left_edge + WIRE // 2, y)

    # PINS
    middle = rows // 2
    box = at[middle, 0].at(at[middle, 0].unit.bridge)
    y = centres_y[middle]
    canvas.box(MET4, left_edge, y - JUMPER // 2, box.left + WIRE, y + JUMPER // 2)
    canvas.pin(GROUND, left_edge + WIRE // 2, y)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    outline = top.bbox()
    print(f"{output}: {rows} x {columns} sites, {outline.width() / 1000:.2f} x {outline.height() / 1000:.2f} um, "
          f"{outline.width() * outline.height() / 1e6:.0f} um2")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print("usage: cap_array.py PLAN DEVICES OUTPUT [NETLIST]", file=sys.stderr)
        return 2
    try:
        build(*argv)
    except InputError as error:
        print(f"cap_array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
