import json
import sys
from pathlib import Path

import klayout.db as db

from draw import (HVI, HVI_OVER_CELL, MET1, MET3, NSDM, HVNTM, NWELL, NWELL_OVER_TAP,
                  NWELL_SPACING, NWELL_TO_PTAP, PSDM, RING_WIDTH, ROW_TO_RING, TRACK, TRUNK_OFFSET, Canvas,
                  Channel, Device, Row, Slot, bar, centroid, device_name, label_ports, ring, snap, tie_dummies,
                  wire_row, write_gds)


def main(design_path, device_folder, output):
    design = json.loads(Path(design_path).read_text())
    groups = design["groups"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(design["cell"])
    canvas = Canvas(layout, top)

    # DEVICE CELLS
    devices = {}
    for entry in groups.values():
        for suffix in ("", "_dummy"):
            name = device_name(entry["model"], entry["w"], entry["l"]) + suffix
            if name not in devices:
                layout.read(str(Path(device_folder) / f"{name}.gds"))
                devices[name] = Device(layout, layout.cell(name))

    # ROWS WITH END DUMMIES
    def unit(group):
        entry = groups[group]
        device = devices[device_name(entry["model"], entry["w"], entry["l"])]
        return Slot(device, {terminal: entry[terminal] for terminal in "dgs"})

    def row(order, rail):
        slots = [unit(group) for group in order]
        ends = []
        for neighbour in (slots[0], slots[-1]):
            dummy = devices[neighbour.device.cell.name + "_dummy"]
            ends.append(Slot(dummy, dict.fromkeys("dgs", rail), dummy=True))
        return [ends[0]] + slots + [ends[1]]

    count = lambda group: groups[group]["units"]
    vdda, vss, body = groups["tail"]["s"], groups["diode"]["s"], groups["inp"]["b"]
    pair = row(centroid("inp", "inn", count("inp"), count("inn")), body)
    source = row(centroid("tail", "bias", count("tail"), count("bias")), vdda)
    mirror = row(centroid("diode", "load", count("diode"), count("load")), vss)

    mirror_net, output_net, tail_net = groups["inp"]["d"], groups["inn"]["d"], groups["inp"]["s"]

    # STACK, BOTTOM TO TOP
    mirror_gates = Channel([groups["load"]["g"]], RING_WIDTH, +1)
    mirror_row = Row(mirror, flipped=True)
    mirror_row.place(0)
    mirror_row.place(mirror_gates.far - mirror_row.gate_extent())
    mirror_channel = Channel([vss, mirror_net, output_net], mirror_row.contact_extent(), +1)

    pair_bottom = mirror_channel.far + NWELL_OVER_TAP
    pair_gates = Channel([groups["inp"]["g"], groups["inn"]["g"]], pair_bottom + RING_WIDTH, +1)
    pair_row = Row(pair, flipped=True)
    pair_row.place(0)
    pair_row.place(pair_gates.far - pair_row.gate_extent())
    pair_channel = Channel(dict.fromkeys([mirror_net, output_net, tail_net, body]), pair_row.contact_extent(), +1)
    pair_top = pair_channel.far + RING_WIDTH

    source_bottom = pair_top + 2 * NWELL_OVER_TAP + NWELL_SPACING
    source_channel = Channel([tail_net, vdda], source_bottom + RING_WIDTH, +1)
    source_row = Row(source, flipped=False)
    source_row.place(0)
    source_row.place(source_channel.far - source_row.contact_extent())
    source_gates = Channel([groups["tail"]["g"]], source_row.gate_extent(), +1)
    source_top = source_gates.far + RING_WIDTH
    pring_top = source_top + NWELL_OVER_TAP + NWELL_TO_PTAP + RING_WIDTH

    # RING WIDTHS
    half = lambda each: max(-each.outline().left, each.outline().right)
    pair_inner = half(pair_row) + ROW_TO_RING
    source_inner = half(source_row) + ROW_TO_RING
    nwell_half = max(pair_inner, source_inner) + RING_WIDTH + NWELL_OVER_TAP
    pring_inner = snap(max(nwell_half + NWELL_TO_PTAP, half(mirror_row) + ROW_TO_RING))
    pring_outer = pring_inner + RING_WIDTH


    # rings and wells
    ring(canvas, -pring_outer, 0, pring_outer, pring_top, PSDM)
    for inner, bottom, top_edge in ((pair_inner, pair_bottom, pair_top), (source_inner, source_bottom, source_top)):
        outer = inner + RING_WIDTH
        ring(canvas, -outer, bottom, outer, top_edge, NSDM)
        canvas.box(NWELL, -outer - NWELL_OVER_TAP, bottom - NWELL_OVER_TAP, outer + NWELL_OVER_TAP,
                   top_edge + NWELL_OVER_TAP)
    # A bar under the wide mirror channel keeps every n diffusion within the latch-up distance of a tap.
    bar(canvas, snap((mirror_row.contact_extent() + mirror_channel.far) / 2), pring_inner, PSDM)
    canvas.box(HVI, -pring_outer - HVI_OVER_CELL, -HVI_OVER_CELL, pring_outer + HVI_OVER_CELL, pring_top + HVI_OVER_CELL)

    # DEVICES AND IMPLANTS
    for each in (mirror_row, pair_row, source_row):
        for slot in each.slots:
            top.insert(db.CellInstArray(slot.device.cell.cell_index(), slot.trans))
        for layer in (PSDM,) if each.slots[0].device.pmos else (NSDM, HVNTM):
            implants = db.Box()
            for slot in each.slots:
                cell = slot.device.cell
                implants += slot.trans * db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox()
            canvas.box(layer, implants.left, implants.bottom, implants.right, implants.top)

    # WIRING
    wire_row(canvas, mirror_row, mirror_channel, mirror_gates)
    wire_row(canvas, pair_row, pair_channel, pair_gates)
    wire_row(canvas, source_row, source_channel, source_gates)
    tie_dummies(canvas, mirror_row, pring_inner)
    tie_dummies(canvas, pair_row, pair_inner)
    tie_dummies(canvas, source_row, source_inner)

    # Rails reach their ring sides through via1 on the ring met1.
    for channel, net, side in ((mirror_channel, vss, pring_inner), (pair_channel, body, pair_inner),
                               (source_channel, vdda, source_inner)):
        for x in (-side - RING_WIDTH // 2, side + RING_WIDTH // 2):
            canvas.via1(x, channel.y[net])
            channel.reach[net].append(x)

    # TRUNKS
    for net, x, lower, upper in ((mirror_net, -TRUNK_OFFSET, mirror_channel, pair_channel),
                                 (output_net, TRUNK_OFFSET, mirror_channel, pair_channel),
                                 (tail_net, 0, pair_channel, source_channel)):
        low, high = lower.y[net], upper.y[net]
        canvas.via2(x, low)
        canvas.via2(x, high)
        canvas.box(MET3, x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high + TRACK // 2)
        lower.reach[net].append(x)
        upper.reach[net].append(x)

    # tracks and vias
    for channel in (mirror_gates, mirror_channel, pair_gates, pair_channel, source_channel, source_gates):
        channel.draw(canvas)

    # PORT LABELS
    label_ports(canvas, "ota", design["ports"], (pair_channel, pair_gates, source_gates, mirror_channel),
                {vss: (MET1, 0, RING_WIDTH // 2), vdda: (MET1, 0, source_top - RING_WIDTH // 2)})

    # GDS
    write_gds(layout, top, output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
