import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wimprew import InputError                          # noqa: E402
from wimprew.caparray import logical_lines              # noqa: E402

from draw import (GRID, HVI, HVI_OVER_CELL, MET1, MET2, MET3, PAD, PSDM, RING_WIDTH, TRACK, TRACK_PITCH, VIA2,
                  Canvas, ring, write_gds)

MET4 = (71, 20)
VIA3 = (70, 44)
VIA3_SIZE = 200
MET4_WIRE = 300             # the array's own pin wires
HVI_SPACING = 700
MIN_LINE = 1000             # keeps a line with one via above the met3 area rule
LABELS = {(68, 5): MET1, (69, 5): MET2, (70, 5): MET3, (71, 5): MET4}
PINS = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {metal: label for label, metal in LABELS.items()}

MET2_SPACING = 140
MET3_SPACING = 300
STACK_PAD = 500             # met3 of a via2 and via3 stack, 0.25 um2
LINE_MARGIN = 1000          # from a cell's outline to the nearest line of a channel
ARRAY_MARGIN = 1500         # from the gate lines to the array, whose MiM wants 1.34 um to other met3
ESCAPE_SPACING = 800        # between two escapes that share a stretch of channel
SEARCH_STEP = 100
SEARCH_LIMIT = 8000
BLOCK_MARGIN = 500          # from the outer guard ring to the cells inside it
STRAP_OFFSET = 1500         # vss straps beyond the ends of the channel

# Left to right. The clock lines sit farthest from the array and the OTAs. A vss line separates
# the nets that swing from those that hold charge near vcm (summing nodes, OTA inputs, top plates
# of the small capacitors and the holding plates).
CHANNEL = ["clk", "p1", "p1n", "p2", "p2n", "p1e", "p2e", "clr", "vddd", "vss",
           "vin", "a3", "a4", "a5", "a6", "v1", "vout", "vss", "vcm", "vss",
           "b3", "b4", "b5", "b6", "vss", "hp1", "vss", "hp2", "vss",
           "s1", "vss", "x1", "vss", "s2", "vss", "x2", "vss"]
# Gate lines of the switches beside the array, between them and the array, so that no gate wire
# crosses a line that holds charge; joined to the channel's lines below the array. A gate at its
# high level carries vddd, so each crossing coupled vddd into a summing node (Layout of the filter,
# "Supply rejection after extraction").
GATE_ORDER = ["p1e", "p2e", "clr"]       # first, in this order; any other gate net after them
GATE_PINS = ("on",)
JUMPER_PITCH = 1000         # the met4 jumpers from the channel to the gate lines, below the array
LOCAL = ["ib1", "ib2", "vdda", "vss"]
PORTS = ["vdda", "vddd", "vss", "vin", "vout", "vcm", "clk", "clr", "v1"]

# Switches beside the array, top to bottom, and the column on the far side of the channel,
# bottom to top above the clock generator. Their nets come from the filter's netlist.
# The switches with a side on a quiet net stand beside the array; those between a bottom plate and
# its input or vcm stand on the far side.
NEAR = ["xs1x1", "xh1s", "xc6s", "xc5s", "xk1s", "xk1c", "xk1h", "xh1c", "xc6b", "xc5b",
        "xs2x2", "xh2s", "xc3s", "xc4s", "xk2s", "xk2c", "xk2h", "xh2c", "xc3b", "xc4b"]
FAR = ["xc6cm", "xc5cm", "xc3cm", "xc4cm", "xc6in", "xc5in", "xc3in", "xc4in"]


# NETLIST

def instances(path, top="notch_filter"):
    """Cell and nets by port of every subcircuit instance of the top cell."""
    ports, found, inside = {}, {}, False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports[words[1]] = words[2:]
            inside = words[1] == top
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and not any("=" in word for word in words):
            found[words[0]] = (words[-1], words[1:-1])
    if not found:
        raise InputError(f"{path}: no subcircuit {top} with instances")
    result = {}
    for name, (cell, nets) in found.items():
        if cell not in ports or len(ports[cell]) != len(nets):
            raise InputError(f"{path}: {name} does not match the ports of {cell}")
        result[name] = (cell, dict(zip(ports[cell], nets)))
    return result


# CELLS

class Block:
    """A signed-off cell copied in without its labels, with the place and shape of each pin."""

    def __init__(self, layout, path):
        source = db.Layout()
        source.read(str(path))
        top = source.top_cell()
        self.name = top.name
        self.box = top.bbox()
        self.pins = {}
        self.points = {}
        self.met2 = db.Region(top.begin_shapes_rec(source.layer(*MET2))).merged()
        self.met3 = db.Region(top.begin_shapes_rec(source.layer(*MET3))).merged()
        via2 = source.find_layer(*VIA2)
        self.via2 = db.Region(top.begin_shapes_rec(via2)).merged() if via2 is not None else db.Region()
        for label, metal in LABELS.items():
            index = source.find_layer(*label)
            if index is None:
                continue
            shapes = db.Region(top.begin_shapes_rec(source.layer(*metal))).merged()
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                found = list(shapes.interacting(db.Region(point)).each())
                if len(found) != 1:
                    raise ValueError(f"{path}: label {shape.text.string} is on {len(found)} shapes")
                self.pins[shape.text.string] = (metal, found[0].bbox(), shape.text.y)
                self.points[shape.text.string] = db.Point(shape.text.x, shape.text.y)
        for layer in list(LABELS) + list(PINS.values()):
            index = source.find_layer(*layer)
            if index is not None:
                top.shapes(index).clear()
        self.cell = layout.create_cell(self.name)
        self.cell.copy_tree(top)

    def exit(self, pin, side, end=None, neighbours=None):
        """Layer, start and height of the pin's way out towards side (+1 right, -1 left), as far as end.

        A pin whose way is crossed by other met2 (of its own cell or of the neighbours, given in
        the cell's coordinates) rises through via2 and via3 at the end of its own piece and leaves
        on met4, which no cell but the array uses."""
        metal, box, label_y = self.pins[pin]
        y = escape_y(metal, box, label_y)
        if metal == MET1:
            start = box.right - RING_WIDTH // 2 if side > 0 else box.left + RING_WIDTH // 2
        elif metal == MET2:
            start = box.left if side > 0 else box.right
        else:
            raise ValueError(f"{self.name}: pin {pin} on a layer with no escape")
        edge = end if end is not None else self.box.right if side > 0 else self.box.left
        band = db.Box(min(start, edge), y - TRACK // 2, max(start, edge), y + TRACK // 2)
        obstacles = self.met2 if neighbours is None else self.met2 + neighbours
        near = obstacles.interacting(db.Region(band.enlarged(MET2_SPACING, MET2_SPACING)))
        if not any(metal != MET2 or polygon.bbox() != box for polygon in near.each()):
            return MET2, start, y, False
        if metal != MET2:
            raise ValueError(f"{self.name}: the escape of {pin} meets the cell's own met2")

        # the pin's own met3 trunk, where via3 alone lifts it
        for via in self.via2.interacting(db.Region(box)).each():
            x = via.bbox().center().x
            if not self.met3.interacting(db.Region(via.bbox())).is_empty():
                return MET4, x, y, False
        reach = STACK_PAD // 2 + MET3_SPACING
        candidates = range(box.right - TRACK // 2, box.left + TRACK // 2 - 1, -GRID) if side > 0 else \
            range(box.left + TRACK // 2, box.right - TRACK // 2 + 1, GRID)
        for x in candidates:
            if self.met3.interacting(db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))).is_empty():
                return MET4, x, y, True
        raise ValueError(f"{self.name}: pin {pin} has no way out on met2 or met4")

    @property
    def width(self):
        return self.box.width()

    @property
    def height(self):
        return self.box.height()


class Placed:
    def __init__(self, parent, block, x, y, name=""):
        """Put the block's outline with its lower left corner at x, y."""
        self.block = block
        self.name = name
        self.trans = db.Trans(x - block.box.left, y - block.box.bottom)
        parent.insert(db.CellInstArray(block.cell.cell_index(), self.trans))

    @property
    def box(self):
        return self.trans * self.block.box

    def pin(self, name):
        metal, box, label_y = self.block.pins[name]
        return metal, self.trans * box, label_y + self.trans.disp.y

    def escape(self, canvas, pin, net, side, line_x, neighbours=None):
        """A wire from the pin out of the cell to a via on the line at line_x, over the neighbours."""
        local = self.trans.inverted()
        others = None if neighbours is None else neighbours.transformed(local)
        metal, start, y, lift = self.block.exit(pin, side, (local * db.Point(line_x, 0)).x, others)
        start += self.trans.disp.x
        y += self.trans.disp.y
        left, right = sorted((start, line_x))
        if metal == MET2:
            if self.block.pins[pin][0] == MET1:
                canvas.via1(start, y)
            canvas.box(MET2, left - PAD // 2, y - TRACK // 2, right + PAD // 2, y + TRACK // 2)
            canvas.via2(line_x, y)
        else:
            if lift:
                # the met3 between the two vias is drawn to its minimum area
                canvas.via2(start, y)
                canvas.box(MET3, start - STACK_PAD // 2, y - STACK_PAD // 2, start + STACK_PAD // 2,
                           y + STACK_PAD // 2)
            via3(canvas, start, y)
            canvas.box(MET4, left - TRACK // 2, y - TRACK // 2, right + TRACK // 2, y + TRACK // 2)
            via3(canvas, line_x, y)
        return Escape(net, y, left - PAD // 2, right + PAD // 2, metal)


def escape_y(metal, box, label_y):
    """The track of a met2 pin, or the corner of a ring on the side that carries the label."""
    if metal == MET2:
        return box.center().y
    return box.bottom + RING_WIDTH // 2 if label_y < box.center().y else box.top - RING_WIDTH // 2


def planned(block, x, y, pins, nets, side, lines):
    """The escapes that the block would have with its outline's lower left corner at x, y."""
    dx, dy = x - block.box.left, y - block.box.bottom
    found = []
    for pin, net in zip(pins, nets):
        metal, start, y_pin, _ = block.exit(pin, side)
        line = lines.at(net, -side)
        left, right = sorted((start + dx, line))
        found.append(Escape(net, y_pin + dy, left - PAD // 2, right + PAD // 2, metal))
    return found


class Escape:
    def __init__(self, net, y, left, right, metal=MET2):
        self.net, self.y, self.left, self.right, self.metal = net, y, left, right, metal

    def meets(self, other):
        apart = abs(self.y - other.y) >= ESCAPE_SPACING or self.metal != other.metal
        return not apart and self.left < other.right + PAD and other.left < self.right + PAD


# CHANNELS

class Lines:
    """Vertical met3 lines at TRACK_PITCH, one for each entry, numbered from left."""

    def __init__(self, nets, left):
        self.nets = nets
        self.x = [left + TRACK // 2 + index * TRACK_PITCH for index in range(len(nets))]
        self.ys = [[] for _ in nets]
        self.right = self.x[-1] + TRACK // 2

    def index(self, net, side):
        """The line of net nearest the side the wire comes from (-1 left, +1 right)."""
        found = [index for index, name in enumerate(self.nets) if name == net]
        if not found:
            raise ValueError(f"net {net} has no line")
        return found[0] if side < 0 else found[-1]

    def at(self, net, side):
        return self.x[self.index(net, side)]

    def land(self, net, side, y):
        self.ys[self.index(net, side)].append(y)

    def draw(self, canvas, low=None, high=None):
        for net, x, ys in zip(self.nets, self.x, self.ys):
            if net == "vss" and low is not None:
                ys = ys + [low, high]
            if ys:
                ys = ys + [min(ys) + MIN_LINE]
                canvas.box(MET3, x - TRACK // 2, min(ys) - TRACK // 2, x + TRACK // 2, max(ys) + TRACK // 2)


def via3(canvas, x, y):
    half = VIA3_SIZE // 2
    canvas.box(VIA3, x - half, y - half, x + half, y + half)
    for layer in (MET3, MET4):
        canvas.box(layer, x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)


def label(canvas, metal, net, x, y):
    canvas.cell.shapes(canvas.layout.layer(*TEXT[metal])).insert(db.Text(net, db.Trans(x, y)))
    canvas.box(PINS[metal], x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)


# FILTER

def connect(canvas, lines, escapes, placed, pins, nets, side, neighbours=None):
    for pin, net in zip(pins, nets):
        x = lines.at(net, -side)
        escape = placed.escape(canvas, pin, net, side, x, neighbours)
        lines.land(net, -side, escape.y)
        escapes.append(escape)


def first_free(trial, escapes, start, step):
    """The first offset from start, in steps, at which the trial's escapes meet none of the others."""
    offset = 0
    while abs(offset) <= SEARCH_LIMIT:
        found = trial(start + offset)
        if not any(new.meets(old) for new in found for old in escapes):
            return start + offset
        offset += step
    raise ValueError("no free place for a cell's escapes within the search limit")


def build(folder, netlist):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("notch_filter")
    canvas = Canvas(layout, top)
    blocks = {name: Block(layout, Path(folder) / f"{name}.gds")
              for name in ("ota", "bias", "nsw", "nsum", "tg", "clockgen", "cap_array")}
    cells = instances(netlist)
    users = {}
    for cell, nets in cells.values():
        for net in nets.values():
            users[net] = users.get(net, 0) + 1
    escapes = []

    def pins_of(name, only=None):
        """Ports of the instance whose nets leave it, in port order, with those nets."""
        cell, nets = cells[name]
        chosen = [(pin, net) for pin, net in nets.items()
                  if (only is None or pin in only) and (users[net] > 1 or net in PORTS)]
        return [pin for pin, _ in chosen], [net for _, net in chosen]

    # ARRAY AND THE COLUMN BESIDE IT
    array_block = blocks["cap_array"]
    near_width = max(blocks[cells[name][0]].width for name in NEAR)
    channel_right = 0
    near_left = channel_right + LINE_MARGIN
    gate_nets = {cells[name][1][pin] for name in NEAR for pin in GATE_PINS if pin in cells[name][1]}
    gate_nets = [net for net in GATE_ORDER if net in gate_nets] + sorted(gate_nets - set(GATE_ORDER))
    gates = Lines(["vss"] + gate_nets, near_left + near_width + LINE_MARGIN)
    array_left = gates.right + ARRAY_MARGIN
    array = Placed(top, array_block, array_left, 0, "array")
    lines = Lines(CHANNEL, channel_right - LINE_MARGIN - len(CHANNEL) * TRACK_PITCH + TRACK_PITCH - TRACK)
    channel_left = lines.x[0] - TRACK // 2

    # The array's pins are the ends of its met4 wires, on its left edge.
    for pin, point in sorted(array_block.points.items()):
        end = array.trans * point
        x = lines.at(pin, +1)
        canvas.box(MET4, x - TRACK // 2, end.y - MET4_WIRE // 2, end.x, end.y + MET4_WIRE // 2)
        via3(canvas, x, end.y)
        escapes.append(Escape(pin, end.y, x - TRACK // 2, end.x, MET4))
        lines.land(pin, +1, end.y)

    # The column stands on the array's bottom edge and reaches its top edge or above it.
    column_height = sum(blocks[cells[name][0]].height for name in NEAR)
    y = column_top = max(array.box.top, array.box.bottom + column_height)
    for name in NEAR:
        block = blocks[cells[name][0]]
        y -= block.height
        placed = Placed(top, block, near_left + (near_width - block.width) // 2, y, name)
        pins, nets = pins_of(name)
        sides = [+1 if pin in GATE_PINS else -1 for pin in pins]
        for side in (-1, +1):
            chosen = [(pin, net) for pin, net, pin_side in zip(pins, nets, sides) if pin_side == side]
            connect(canvas, lines if side < 0 else gates, escapes, placed, *map(list, zip(*chosen)), side)

    # OTAS AND BIAS IN ONE GUARD RING
    ota, bias = blocks["ota"], blocks["bias"]
    ring_left = channel_right + LINE_MARGIN
    ring_bottom = column_top + HVI_SPACING + 2 * HVI_OVER_CELL
    inner_left = ring_left + RING_WIDTH + BLOCK_MARGIN
    inner_bottom = ring_bottom + RING_WIDTH + BLOCK_MARGIN
    # Side by side, so that the block is one OTA high; the wires of the far OTA cross the near
    # one on met4.
    ota1 = Placed(top, ota, inner_left, inner_bottom, "xota1")
    ota2 = Placed(top, ota, ota1.box.right, inner_bottom, "xota2")
    local = Lines(LOCAL, ota2.box.right + LINE_MARGIN)
    met2 = lambda placed: ota.met2.transformed(placed.trans)
    local_escapes = []
    for placed, other in ((ota1, ota2), (ota2, ota1)):
        connect(canvas, lines, escapes, placed, *pins_of(placed.name, ("vinp", "vinn", "vout", "vss")), -1,
                met2(other))
        connect(canvas, local, local_escapes, placed, *pins_of(placed.name, ("ibias", "vdda", "vss")), +1,
                met2(other))

    bias_left = local.right + LINE_MARGIN
    bias_pins, bias_nets = pins_of("xbias")
    bias_y = first_free(lambda y: planned(bias, bias_left, y, bias_pins, bias_nets, -1, local), local_escapes,
                        inner_bottom, SEARCH_STEP)
    placed_bias = Placed(top, bias, bias_left, bias_y, "xbias")
    connect(canvas, local, local_escapes, placed_bias, bias_pins, bias_nets, -1)

    block_right = placed_bias.box.right + BLOCK_MARGIN
    block_top = max(ota2.box.top, placed_bias.box.top) + BLOCK_MARGIN
    ring(canvas, ring_left, ring_bottom, block_right + RING_WIDTH, block_top + RING_WIDTH, PSDM)
    canvas.box(HVI, ring_left - HVI_OVER_CELL, ring_bottom - HVI_OVER_CELL, block_right + RING_WIDTH + HVI_OVER_CELL,
               block_top + RING_WIDTH + HVI_OVER_CELL)
    # the guard ring joins the OTA's own ring on vss below it
    bridge = ota2.box.center().x
    canvas.box(MET1, bridge - TRACK // 2, ring_bottom + RING_WIDTH // 2, bridge + TRACK // 2,
               ota2.box.bottom + HVI_OVER_CELL + RING_WIDTH // 2)

    # CLOCK GENERATOR AND THE FAR COLUMN
    far_right = channel_left - LINE_MARGIN
    y = array.box.bottom
    for name in ["xclock"] + FAR:
        block = blocks[cells[name][0]]
        pins, nets = pins_of(name)
        x = far_right - block.width
        y = first_free(lambda y_try: planned(block, x, y_try, pins, nets, +1, lines), escapes, y, SEARCH_STEP)
        placed = Placed(top, block, x, y, name)
        connect(canvas, lines, escapes, placed, pins, nets, +1)
        y = placed.box.top
    # one implant over the column, so that the gaps the search left break no hvi spacing
    far_width = max(blocks[cells[name][0]].width for name in FAR)
    canvas.box(HVI, far_right - far_width, array.box.bottom, far_right, y)

    # LINES, STRAPS AND PORTS
    low = array.box.bottom - STRAP_OFFSET
    high = max(block_top, y) + STRAP_OFFSET
    for index, net in enumerate(gate_nets):
        jumper = low - (index + 1) * JUMPER_PITCH
        left, right = lines.at(net, +1), gates.at(net, -1)
        canvas.box(MET4, left - TRACK // 2, jumper - TRACK // 2, right + TRACK // 2, jumper + TRACK // 2)
        for group, x in ((lines, left), (gates, right)):
            via3(canvas, x, jumper)
            group.land(net, +1 if group is lines else -1, jumper)
    # the shield beside the switches reaches from the lower strap to the top of their column
    gates.land("vss", -1, low)
    gates.land("vss", -1, column_top)
    lines.draw(canvas, low, high)
    gates.draw(canvas)
    local.draw(canvas)
    for strap in (low, high):
        groups = (lines, gates) if strap == low else (lines,)
        xs = [x for group in groups for net, x in zip(group.nets, group.x) if net == "vss"]
        canvas.box(MET4, xs[0] - TRACK // 2, strap - TRACK // 2, xs[-1] + TRACK // 2, strap + TRACK // 2)
        for x in xs:
            via3(canvas, x, strap)
    for net in PORTS:
        group = local if net == "vdda" else lines
        index = group.index(net, -1)
        ys = group.ys[index] or [high]
        label(canvas, MET3, net, group.x[index], max(ys))
    return layout, top


def main(folder, netlist, output):
    layout, top = build(folder, netlist)
    write_gds(layout, top, output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
