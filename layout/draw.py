from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVNTM = (125, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

# RULES, NM
RING_WIDTH = 500            # tap, li and met1 of both rings
CONTACT = 170               # licon and mcon
CONTACT_PITCH = 500
IMPLANT_OVER_TAP = 130
HVNTM_OVER_TAP = 185
NWELL_OVER_TAP = 400
NWELL_TO_PTAP = 1000
NWELL_SPACING = 2000        # hv wells on different nets
ROW_TO_RING = 1000          # from a row's outermost layer to the inner edge of a ring tap
DEVICE_GAP = 1000           # between device bodies inside a row
VIA1_SIZE = 150
VIA2_SIZE = 200
PAD = 320                   # met1 and met2 around via1, and the gate stub width
TRACK = 400                 # met2 track and met3 trunk width
TRACK_PITCH = 800
CHANNEL_MARGIN = 500        # device or ring metal to the nearest via pad
TIE_OVERLAP = 200
JUMPER = 400
TRUNK_OFFSET = 500
BRIDGE_GAP = 400            # same-net pads closer than this are joined
HVI_OVER_CELL = 500
GRID = 10


# DRAWING

def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def via1(self, x, y):
        half = VIA1_SIZE // 2
        self.box(VIA1, x - half, y - half, x + half, y + half)
        self.box(MET1, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        self.box(MET2, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def via2(self, x, y):
        half = VIA2_SIZE // 2
        self.box(VIA2, x - half, y - half, x + half, y + half)
        self.box(MET2, x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)
        self.box(MET3, x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2)

    def label(self, layer, net, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(net, db.Trans(x, y)))
        self.box(PIN[layer], x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


# DEVICES
def device_name(model, w, l):
    return f"{model}_w{w:.2f}_l{l:.2f}".replace(".", "p")


class Device:
    """One generated transistor, measured in its own coordinates."""

    def __init__(self, layout, cell):
        self.cell = cell
        shapes = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        self.diff = shapes(DIFF).bbox()
        metal = sorted(shapes(MET1).each(), key=lambda polygon: polygon.bbox().center().x)
        strips = [polygon.bbox() for polygon in metal]
        gates = [box for box in strips if box.bottom >= self.diff.top]
        sides = [box for box in strips if box not in gates]
        if len(gates) != 1 or len(sides) != 2:
            raise ValueError(f"{cell.name}: expected a gate strip above two contact strips in met1")
        self.gate = gates[0]
        self.drain, self.source = sides
        self.body = db.Box()
        for layer in (DIFF, POLY, LI, MET1):
            self.body += shapes(layer).bbox()
        self.outline = self.body
        for layer in (NSDM, PSDM, HVNTM, NPC):
            self.outline += shapes(layer).bbox()
        self.pmos = not shapes(NWELL).is_empty()
        self.width = self.body.width()


class Slot:
    def __init__(self, device, nets, dummy=False):
        self.device = device
        self.nets = nets
        self.dummy = dummy
        self.trans = db.Trans()

    def at(self, box):
        return self.trans * box

    @property
    def terminals(self):
        return {"d": self.at(self.device.drain), "s": self.at(self.device.source), "g": self.at(self.device.gate)}


# ROWS

def centroid(first, second, first_units, second_units):
    """A B B A when the counts agree, else the second group centred between halves of the first."""
    if first_units == second_units:
        order = []
        for index in range(first_units):
            order += [first, second] if index % 2 == 0 else [second, first]
        return order
    left = first_units // 2
    return [first] * left + [second] * second_units + [first] * (first_units - left)


class Row:
    def __init__(self, slots, flipped):
        self.slots = slots
        self.flipped = flipped          # gate strip below the devices

    def place(self, contact_edge):
        """Put the side facing the source/drain channel on contact_edge, centred on x = 0."""
        total = sum(slot.device.width for slot in self.slots) + DEVICE_GAP * (len(self.slots) - 1)
        x = -total // 2
        for slot in self.slots:
            device = slot.device
            centre = snap(x + device.width / 2 - device.body.center().x)
            if self.flipped:
                slot.trans = db.Trans(db.Trans.M0, centre, contact_edge + device.diff.bottom)
            else:
                slot.trans = db.Trans(0, False, centre, contact_edge - device.diff.bottom)
            x += device.width + DEVICE_GAP

    def outline(self):
        box = db.Box()
        for slot in self.slots:
            box += slot.at(slot.device.outline)
        return box

    def gate_extent(self):
        """The outermost edge on the gate side."""
        outline = self.outline()
        return outline.bottom if self.flipped else outline.top

    def contact_extent(self):
        outline = self.outline()
        return outline.top if self.flipped else outline.bottom


# CHANNELS
class Channel:
    """Horizontal met2 tracks, numbered away from start in direction (+1 up, -1 down)."""

    def __init__(self, nets, start, direction):
        self.nets = list(nets)
        self.y = {net: start + direction * (CHANNEL_MARGIN + PAD // 2 + index * TRACK_PITCH)
                  for index, net in enumerate(self.nets)}
        self.far = start + direction * (2 * CHANNEL_MARGIN + PAD + (len(self.nets) - 1) * TRACK_PITCH)
        self.stubs = {net: [] for net in self.nets}
        self.reach = {net: [] for net in self.nets}

    def connect(self, canvas, net, x, edge, width=PAD):
        """A met1 stub from a device edge to the track; draw() adds the via."""
        y = self.y[net]
        inside = edge + TIE_OVERLAP if y < edge else edge - TIE_OVERLAP
        canvas.box(MET1, x - width // 2, inside, x + width - width // 2, y)
        self.stubs[net].append(x)
        self.reach[net].append(x)

    def draw(self, canvas):
        for net in self.nets:
            xs = sorted(self.reach[net])
            if not xs:
                continue
            y = self.y[net]

            # track
            canvas.box(MET2, xs[0] - TRACK // 2, y - TRACK // 2, xs[-1] + TRACK // 2, y + TRACK // 2)

            # Stubs from both sides of a channel can land almost on top of each other. Near ones
            # share one met1 bar with a single via, since overlapping vias break via.1a.
            stubs = sorted(self.stubs[net])
            groups = [[stubs[0]]] if stubs else []
            for x in stubs[1:]:
                if x - groups[-1][-1] < PAD + BRIDGE_GAP:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                canvas.box(MET1, group[0] - PAD // 2, y - PAD // 2, group[-1] + PAD // 2, y + PAD // 2)
                canvas.via1(group[0], y)


# TERMINALS

def wire_row(canvas, row, channel, gates):
    """Stubs from every live terminal to its tracks; diode-connected drains tie to their own gate."""
    for slot in row.slots:
        if slot.dummy:
            continue
        terminals = slot.terminals
        for name in ("d", "s"):
            box = terminals[name]
            edge = box.top if row.flipped else box.bottom
            diode = name == "d" and slot.nets["d"] == slot.nets["g"]
            if diode:
                tie(canvas, box, terminals["g"])
            if slot.nets[name] in channel.nets:
                channel.connect(canvas, slot.nets[name], box.center().x, edge, box.width())
            elif not diode:
                raise ValueError(f"net {slot.nets[name]} has no track beside its row")
        gate = terminals["g"]
        gates.connect(canvas, slot.nets["g"], gate.center().x, gate.bottom if row.flipped else gate.top)


def tie(canvas, strip, gate):
    """Join a contact strip to the near end of the gate strip in met1."""
    if gate.bottom >= strip.top:
        bottom, top = strip.top - TIE_OVERLAP, gate.top
    else:
        bottom, top = gate.bottom, strip.bottom + TIE_OVERLAP
    if strip.center().x < gate.center().x:
        left, right = strip.left, min(gate.left + TIE_OVERLAP, gate.center().x)
    else:
        left, right = max(gate.right - TIE_OVERLAP, gate.center().x), strip.right
    canvas.box(MET1, left, bottom, right, top)


def tie_dummies(canvas, row, ring_inner):
    """Every terminal of an end dummy goes to the ring beside it, so LVS drops it as shorted."""
    for slot in row.slots:
        if not slot.dummy:
            continue
        terminals = slot.terminals
        drain, gate = terminals["d"], terminals["g"]
        if gate.bottom >= drain.top:
            canvas.box(MET1, drain.left, drain.top - TIE_OVERLAP, terminals["s"].right, gate.top)
        else:
            canvas.box(MET1, drain.left, gate.bottom, terminals["s"].right, drain.bottom + TIE_OVERLAP)
        outer = terminals["d"] if terminals["d"].center().x < 0 else terminals["s"]
        y = outer.center().y
        edge = -ring_inner if outer.center().x < 0 else ring_inner
        canvas.box(MET1, outer.center().x, y - JUMPER // 2, edge, y + JUMPER // 2)


# RINGS
def ring(canvas, left, bottom, right, top, implant):
    """A contacted tap ring; the box is the outer edge of the tap."""
    outer = db.Region(db.Box(left, bottom, right, top))
    band = outer - db.Region(db.Box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH))
    for layer in (TAP, LI, MET1):
        canvas.region(layer, band)
    canvas.region(implant, band.sized(IMPLANT_OVER_TAP))
    if implant == NSDM:
        canvas.region(HVNTM, band.sized(HVNTM_OVER_TAP))

    # contacts along each side
    half, middle = CONTACT // 2, RING_WIDTH // 2
    for start, end, fixed, horizontal in ((left, right, bottom, True), (left, right, top - RING_WIDTH, True),
                                          (bottom + RING_WIDTH, top - RING_WIDTH, left, False),
                                          (bottom + RING_WIDTH, top - RING_WIDTH, right - RING_WIDTH, False)):
        inset = middle if horizontal else middle + CONTACT_PITCH // 2
        count = max(1, (end - start - 2 * inset) // CONTACT_PITCH + 1)
        first = snap((start + end) / 2 - (count - 1) * CONTACT_PITCH / 2)
        for index in range(count):
            along, across = first + index * CONTACT_PITCH, fixed + middle
            x, y = (along, across) if horizontal else (across, along)
            canvas.box(LICON, x - half, y - half, x + half, y + half)
            canvas.box(MCON, x - half, y - half, x + half, y + half)


def bar(canvas, y, half, implant):
    """A tap bar across a ring, contacted to li only, so that met1 stubs can cross it."""
    band = db.Region(db.Box(-half, y - RING_WIDTH // 2, half, y + RING_WIDTH // 2))
    for layer in (TAP, LI):
        canvas.region(layer, band)
    canvas.region(implant, band.sized(IMPLANT_OVER_TAP))
    if implant == NSDM:
        canvas.region(HVNTM, band.sized(HVNTM_OVER_TAP))
    half_contact = CONTACT // 2
    count = (2 * half - CONTACT_PITCH) // CONTACT_PITCH + 1
    first = snap(-(count - 1) * CONTACT_PITCH / 2)
    for index in range(count):
        x = first + index * CONTACT_PITCH
        canvas.box(LICON, x - half_contact, y - half_contact, x + half_contact, y + half_contact)


# PORTS

def label_ports(canvas, cell_name, ports, channels, places):
    """Label each port on its ring (places) or at the left end of its first channel track."""
    places = dict(places)
    for channel in channels:
        for net in channel.nets:
            if net not in places and channel.reach[net]:
                places[net] = (MET2, min(channel.reach[net]), channel.y[net])
    for port in ports:
        if port not in places:
            raise ValueError(f"{cell_name}: port {port} has no wire to carry its label")
        canvas.label(places[port][0], port, *places[port][1:])


# OUTPUT

def write_gds(layout, top, output):
    """Write the layout and print its size."""
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    extent = top.dbbox()
    print(f"{output}: {extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2")
