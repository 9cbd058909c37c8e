import json
import sys
from pathlib import Path

import klayout.db as db

from draw import (DIFF, HVI, HVI_OVER_CELL, HVNTM, MET1, MET3, NSDM, NWELL, NWELL_OVER_TAP, NWELL_TO_PTAP,
                  POLY, PSDM, RING_WIDTH, ROW_TO_RING, TRACK, TRACK_PITCH, Canvas, Channel, Device, Row, Slot,
                  device_name, label_ports, ring, snap, write_gds)

RESISTOR_BODY = (66, 13)
RESISTOR_GAP = 2000          # from a resistor's implants to the next device body
NWELL_TO_NDIFF = 1500        # from the n row's outline to the n-well edge
TRUNK_MARGIN = 600           # from a row's end to the first trunk


# DEVICES

class Resistor:
    """A poly resistor turned on its side, so that its heads face left and right."""

    def __init__(self, layout, cell):
        turned = layout.create_cell(cell.name + "_turned")
        turned.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
        self.cell = turned
        shapes = lambda layer: db.Region(turned.begin_shapes_rec(layout.layer(*layer))).merged()
        heads = sorted((polygon.bbox() for polygon in shapes(MET1).each()), key=lambda box: box.center().x)
        if len(heads) != 2:
            raise ValueError(f"{cell.name}: expected two met1 heads")
        self.drain, self.source = heads
        self.gate = db.Box()
        self.body = db.Box()
        for layer in (POLY, MET1):
            self.body += shapes(layer).bbox()
        self.diff = self.body
        self.outline = self.body
        for layer in (PSDM, NSDM, (79, 20), (95, 20)):
            self.outline += shapes(layer).bbox()
        self.pmos = False
        self.width = self.outline.width() + RESISTOR_GAP
        self.length_um = shapes(RESISTOR_BODY).bbox().width() / 1000


def drawn_size(layout, cell):
    """Gate width and length of a generated transistor, from its poly over diffusion."""
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    gate = (diff & poly).bbox()
    return gate.height() / 1000, gate.width() / 1000


def load_devices(layout, folder, cell):
    """Every device of the cell, read back and held against the sizes of the view."""
    devices = {}
    for entry in cell["devices"]:
        name = device_name(entry["model"], entry["w"], entry["l"])
        if name in devices:
            continue
        layout.read(str(Path(folder) / f"{name}.gds"))
        device = layout.cell(name)
        w, l = drawn_size(layout, device)
        if abs(w - entry["w"]) > 0.0025 or abs(l - entry["l"]) > 0.0025:
            raise ValueError(f"{name}: drawn {w:g}/{l:g} um, planned {entry['w']:g}/{entry['l']:g} um")
        devices[name] = Device(layout, device)
    for entry in cell["resistors"]:
        name = device_name(entry["model"], entry["w"], entry["l"])
        layout.read(str(Path(folder) / f"{name}.gds"))
        devices[name] = Resistor(layout, layout.cell(name))
        if abs(devices[name].length_um - entry["l"]) > 0.0025:
            raise ValueError(f"{name}: drawn length {devices[name].length_um:g} um, planned {entry['l']:g} um")
    return devices


# WIRING

def unique(nets):
    return list(dict.fromkeys(nets))


def wire(canvas, row, contacts, gates):
    for slot in row.slots:
        terminals = slot.terminals
        for name in ("d", "s"):
            box = terminals[name]
            contacts.connect(canvas, slot.nets[name], snap(box.center().x), box.top if row.flipped else box.bottom,
                             snap(box.width()))
        if not isinstance(slot.device, Resistor):
            gate = terminals["g"]
            gates.connect(canvas, slot.nets["g"], snap(gate.center().x), gate.bottom if row.flipped else gate.top)


def implants(canvas, layout, row):
    """One implant box over each run of transistors, so that no gap between neighbours breaks a spacing rule."""
    runs, current = [], []
    for slot in row.slots:
        if isinstance(slot.device, Resistor):
            runs.append(current)
            current = []
        else:
            current.append(slot)
    runs.append(current)
    for run in runs:
        if not run:
            continue
        for layer in (PSDM,) if run[0].device.pmos else (NSDM, HVNTM):
            box = db.Box()
            for slot in run:
                box += slot.trans * db.Region(slot.device.cell.begin_shapes_rec(layout.layer(*layer))).bbox()
            canvas.box(layer, box.left, box.bottom, box.right, box.top)


# CELL

def build(name, cell, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    devices = load_devices(layout, folder, cell)

    # ROWS
    nslots, pslots = [], []
    for entry in cell["devices"]:
        device = devices[device_name(entry["model"], entry["w"], entry["l"])]
        (pslots if device.pmos else nslots).append(Slot(device, {terminal: entry[terminal] for terminal in "dgsb"}))
    for entry in cell["resistors"]:
        device = devices[device_name(entry["model"], entry["w"], entry["l"])]
        nslots.append(Slot(device, {"d": entry["p"], "s": entry["m"], "b": entry["b"]}))
    for slot in nslots:
        if slot.nets["b"] != "vss":
            raise ValueError(f"{name}: an n device with its body on {slot.nets['b']}; vss is the only substrate net")
    wells = unique(slot.nets["b"] for slot in pslots)
    if len(wells) > 1:
        raise ValueError(f"{name}: p devices on more than one well net ({', '.join(wells)})")
    well = wells[0] if wells else None

    # CHANNELS AND TRUNKS
    contact_nets = lambda slots: unique(slot.nets[t] for slot in slots for t in ("d", "s"))
    gate_nets = lambda slots: unique(slot.nets["g"] for slot in slots if not isinstance(slot.device, Resistor))
    groups = [gate_nets(nslots), contact_nets(nslots)]
    if pslots:
        groups += [contact_nets(pslots), gate_nets(pslots)]
    rails = {"vss": [0, 1]}
    if well:
        rails[well] = [2, 3]
    trunks = []
    for net in unique(net for group in groups for net in group):
        home = [index for index, group in enumerate(groups) if net in group]
        reaches_rail = net in rails and any(index in rails[net] for index in home)
        if len(home) > 1 or (net in rails and not reaches_rail):
            trunks.append(net)

    nrow = Row(nslots, flipped=True)
    prow = Row(pslots, flipped=False)
    nrow.place(0)
    prow.place(0)
    half = lambda row: max(-row.outline().left, row.outline().right) if row.slots else 0
    row_half = max(half(nrow), half(prow))
    trunk_x = {}
    for index, net in enumerate(trunks):
        side = -1 if index % 2 == 0 else 1
        trunk_x[net] = side * (row_half + TRUNK_MARGIN + (index // 2) * TRACK_PITCH + TRACK // 2)
    trunk_half = row_half + TRUNK_MARGIN + ((len(trunks) + 1) // 2) * TRACK_PITCH
    inner = snap(max(row_half + ROW_TO_RING, trunk_half + ROW_TO_RING // 2))

    # STACK, BOTTOM TO TOP
    ngates = Channel(groups[0], RING_WIDTH, +1)
    nrow.place(0)
    nrow.place(ngates.far - nrow.gate_extent())
    ncontacts = Channel(groups[1], nrow.contact_extent(), +1)
    top_edge = ncontacts.far
    channels = [ngates, ncontacts]
    if pslots:
        well_bottom = snap(max(ncontacts.far, nrow.contact_extent() + NWELL_TO_NDIFF))
        ring_bottom = well_bottom + NWELL_OVER_TAP
        pcontacts = Channel(groups[2], ring_bottom + RING_WIDTH, +1)
        prow.place(0)
        prow.place(pcontacts.far - prow.contact_extent())
        pgates = Channel(groups[3], prow.gate_extent(), +1)
        ring_top = pgates.far + RING_WIDTH
        channels += [pcontacts, pgates]
        nring_inner = inner
        inner = nring_inner + RING_WIDTH + NWELL_OVER_TAP + NWELL_TO_PTAP
        top_edge = ring_top + NWELL_OVER_TAP + NWELL_TO_PTAP
    pring_top = top_edge + RING_WIDTH

    # RINGS AND WELL
    ring(canvas, -inner - RING_WIDTH, 0, inner + RING_WIDTH, pring_top, PSDM)
    if pslots:
        outer = nring_inner + RING_WIDTH
        ring(canvas, -outer, ring_bottom, outer, ring_top, NSDM)
        canvas.box(NWELL, -outer - NWELL_OVER_TAP, well_bottom, outer + NWELL_OVER_TAP, ring_top + NWELL_OVER_TAP)
    canvas.box(HVI, -inner - RING_WIDTH - HVI_OVER_CELL, -HVI_OVER_CELL, inner + RING_WIDTH + HVI_OVER_CELL,
               pring_top + HVI_OVER_CELL)

    # DEVICES
    for row in (nrow, prow):
        for slot in row.slots:
            top.insert(db.CellInstArray(slot.device.cell.cell_index(), slot.trans))
        if row.slots:
            implants(canvas, layout, row)

    # WIRING
    wire(canvas, nrow, ncontacts, ngates)
    if pslots:
        wire(canvas, prow, pcontacts, pgates)

    # Rails reach their ring sides through via1 on the ring met1.
    sides = {"vss": (inner + RING_WIDTH // 2, [ngates, ncontacts])}
    if well:
        sides[well] = (nring_inner + RING_WIDTH // 2, [pcontacts, pgates])
    for net, (x, reachable) in sides.items():
        for channel in reachable:
            if net in channel.nets:
                for side in (-x, x):
                    canvas.via1(side, channel.y[net])
                    channel.reach[net].append(side)

    for net, x in trunk_x.items():
        home = [channel for channel in channels if net in channel.nets]
        if net in sides and not any(net in channel.nets for channel in sides[net][1]):
            raise ValueError(f"{name}: {net} has no track in a channel beside its ring")
        low, high = min(channel.y[net] for channel in home), max(channel.y[net] for channel in home)
        for channel in home:
            canvas.via2(x, channel.y[net])
            channel.reach[net].append(x)
        canvas.box(MET3, x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high + TRACK // 2)
    for channel in channels:
        channel.draw(canvas)

    # PORT LABELS
    places = {"vss": (MET1, 0, RING_WIDTH // 2)}
    if well:
        places[well] = (MET1, 0, ring_top - RING_WIDTH // 2)
    label_ports(canvas, name, cell["ports"], channels, places)
    return layout, top


def main(view_path, device_folder, output_folder, *names):
    view = json.loads(Path(view_path).read_text())["cells"]
    for name in names:
        if name not in view:
            raise SystemExit(f"{view_path}: no cell {name}")
        layout, top = build(name, view[name], device_folder)
        write_gds(layout, top, Path(output_folder) / f"{name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
