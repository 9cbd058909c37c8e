import json
import sys
from pathlib import Path

import klayout.db as db

from cells import implants, load_devices, unique
from draw import (CONTACT, CONTACT_PITCH, HVI, HVI_OVER_CELL, MCON, MET1, MET3, NSDM, NWELL,
                  NWELL_OVER_TAP, PAD, PSDM, RING_WIDTH, TIE_OVERLAP, TRACK, Canvas, Channel, Row, Slot, bar,
                  device_name, label_ports, ring, snap, wire_row, write_gds)

NWELL_TO_NDIFF = 1000        # from an n row's outline to the n-well edge
NWELL_TO_PTAP = 500          # diff/tap.20 wants 0.76 um from the well's n tap to the p ring
ROW_TO_RING = 600            # from a row's outline to the tap of the ring beside it
TRACK_GAP = 600              # between the ends of two nets that share a track
LANE_PITCH = 600             # met2 tracks of a packed channel
TRUNK_PITCH = 700            # met3 trunks
ROW_MARGIN = 200             # from a row's outline to the nearest via pad
SEAM_MARGIN = 200            # from a via pad to a rail, a ring or the other row's channel

# FLOORPLAN
# Rows from the bottom ring up, phase 1 on the left. The rows alternate in flip, so that two
# gate channels or two contact channels meet at every seam, and a contact seam holds a rail.
N_ROWS = [
    ["xgap1a/MC", "xgap1c/MC", "xgap2a/MC", "xgap2c/MC"],
    ["xlead1a/MN", "xlead1b/MN", "xlead2a/MN", "xlead2b/MN"],
    ["xgap1a/MN", "xgap1b/MN", "xgap2a/MN", "xgap2b/MN"],
    ["xgap1c/MN", "xgap1d/MN", "xgap2c/MN", "xgap2d/MN"],
    ["xlead1a/MC", "xclkb/MN", "xcore1/MNA", "xcore1/MNB", "xbuf1ea/MN", "xbuf1eb/MN", "xlate1/MNA",
     "xlate1/MNB", "xbuf1a/MN", "xbuf1b/MN", "xcore2/MNA", "xcore2/MNB", "xbuf2ea/MN", "xbuf2eb/MN",
     "xlate2/MNA", "xlate2/MNB", "xbuf2a/MN", "xbuf2b/MN", "xlead2a/MC"],
]
P_ROWS = [
    ["xclkb/MP", "xcore1/MPA", "xcore1/MPB", "xbuf1ea/MP", "xbuf1eb/MP", "xlate1/MPA", "xlate1/MPB",
     "xbuf1a/MP", "xbuf1b/MP", "xgap1b/MP", "xcore2/MPA", "xcore2/MPB", "xbuf2ea/MP", "xbuf2eb/MP",
     "xlead2b/MP", "xlate2/MPA", "xlate2/MPB", "xbuf2a/MP", "xbuf2b/MP", "xgap2b/MP", "xgap2d/MP"],
    ["xgap1c/MP", "xgap1d/MP", "xgap2c/MP"],
    ["xgap1a/MP", "xlead1b/MP", "xgap2a/MP"],
    ["xlead1a/MP", "xlead2a/MP"],
]


# CHANNELS

class PackedChannel(Channel):
    """A one-sided channel whose nets share tracks wherever their spans do not overlap.

    The rail net lands on the tap rail at rail_y, or on a new rail that closes the channel."""

    def __init__(self, spans, start, low_margin, high_margin, rail=None, rail_y=None, least_far=None):
        tracks, ends = {}, []
        for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
            if net == rail:
                continue
            for index, end in enumerate(ends):
                if left - end >= TRACK_GAP:
                    ends[index] = right
                    tracks[net] = index
                    break
            else:
                tracks[net] = len(ends)
                ends.append(right)
        super().__init__(spans, start, +1)
        self.y = {net: start + low_margin + PAD // 2 + track * LANE_PITCH for net, track in tracks.items()}
        self.far = start + low_margin + PAD + high_margin + (max(len(ends), 1) - 1) * LANE_PITCH
        if least_far is not None:
            self.far = max(self.far, least_far)
        self.rail = rail
        if rail is not None:
            if rail_y is None:
                rail_y = self.far + RING_WIDTH // 2
                self.far += RING_WIDTH
            self.y[rail] = rail_y

    def draw(self, canvas):
        # Stubs land on the rail itself; a via there could overlap one from the other side.
        nets = self.nets
        self.nets = [net for net in nets if net != self.rail]
        super().draw(canvas)
        self.nets = nets


def rail(canvas, y, half, implant):
    """A tap bar with met1 across a ring, for the source stubs of the rows on both sides."""
    bar(canvas, y, half, implant)
    canvas.box(MET1, -half, y - RING_WIDTH // 2, half, y + RING_WIDTH // 2)
    count = (2 * half - CONTACT_PITCH) // CONTACT_PITCH + 1
    first = snap(-(count - 1) * CONTACT_PITCH / 2)
    for index in range(count):
        x = first + index * CONTACT_PITCH
        canvas.box(MCON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)


def capacitor(slot):
    return slot.nets["d"] == slot.nets["s"]


def terminal_x(row):
    """Where each net leaves the row, per side: gates on one side, contacts on the other."""
    gates, contacts = {}, {}
    for slot in row.slots:
        terminals = slot.terminals
        gates.setdefault(slot.nets["g"], []).append(terminals["g"].center().x)
        for name in ("d", "s"):
            contacts.setdefault(slot.nets[name], []).append(terminals[name].center().x)
    return gates, contacts


# TRUNKS

def place_trunks(channels, limit):
    """A met3 x for every net found in more than one channel, kept apart where their spans overlap."""
    homes = {}
    for index, stubs in enumerate(channels):
        for net, xs in stubs.items():
            homes.setdefault(net, {})[index] = xs
    wanted = []
    for net, home in homes.items():
        if len(home) > 1:
            xs = sorted(x for positions in home.values() for x in positions)
            wanted.append((net, min(home), max(home), xs[len(xs) // 2]))
    wanted.sort(key=lambda item: item[1] - item[2])

    placed = {}
    for net, low, high, preferred in wanted:
        blocking = [x for other, (x, other_low, other_high) in placed.items()
                    if other_low <= high and low <= other_high]
        candidates = [preferred] + [x + side * TRUNK_PITCH for x in blocking for side in (-1, 1)]
        free = [x for x in candidates
                if abs(x) <= limit and all(abs(x - other) >= TRUNK_PITCH for other in blocking)]
        if not free:
            raise ValueError(f"no room for the trunk of {net}")
        placed[net] = (snap(min(free, key=lambda x: abs(x - preferred))), low, high)
    return {net: x for net, (x, _, _) in placed.items()}


# CELL

def build(name, cell, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    devices = load_devices(layout, folder, cell)
    entries = {entry["name"]: entry for entry in cell["devices"]}
    planned = [device for rows in (N_ROWS, P_ROWS) for row in rows for device in row]
    if sorted(planned) != sorted(entries):
        missing = sorted(set(entries) - set(planned))
        extra = sorted(set(planned) - set(entries))
        raise ValueError(f"{name}: floorplan differs from the view (missing {missing}, unknown {extra})")

    # ROWS
    def make_row(names, flipped):
        slots = []
        for device_id in names:
            entry = entries[device_id]
            device = devices[device_name(entry["model"], entry["w"], entry["l"])]
            slots.append(Slot(device, {terminal: entry[terminal] for terminal in "dgsb"}))
        row = Row(slots, flipped)
        row.place(0)
        return row

    # The first row of each region faces the ring below with its contacts
    nrows = [make_row(names, flipped=index % 2 == 1) for index, names in enumerate(N_ROWS)]
    prows = [make_row(names, flipped=index % 2 == 1) for index, names in enumerate(P_ROWS)]
    for row in nrows:
        if any(slot.device.pmos or slot.nets["b"] != "vss" for slot in row.slots):
            raise ValueError(f"{name}: an n row holds a p device or a body off vss")
    wells = unique(slot.nets["b"] for row in prows for slot in row.slots)
    if len(wells) != 1 or not all(slot.device.pmos for row in prows for slot in row.slots):
        raise ValueError(f"{name}: the p rows need one well net and p devices only")
    well = wells[0]

    # RING WIDTHS
    half = lambda row: max(-row.outline().left, row.outline().right)
    nring_inner = snap(max(half(row) for row in prows) + ROW_TO_RING)
    nring_outer = nring_inner + RING_WIDTH
    inner = snap(max(max(half(row) for row in nrows) + ROW_TO_RING,
                     nring_outer + NWELL_OVER_TAP + NWELL_TO_PTAP))

    # CHANNEL SIDES, BOTTOM TO TOP
    # Each row owns the channel below and the one above it; the lower is the contact side
    # when the row is not flipped.
    rows = nrows + prows
    sides = []
    for row in rows:
        gates, contacts = terminal_x(row)
        sides += [gates, contacts] if row.flipped else [contacts, gates]
    rails = ("vss", well)
    signals = [{net: xs for net, xs in stubs.items() if net not in rails} for stubs in sides]
    trunks = place_trunks(signals, nring_inner - 2 * SEAM_MARGIN)

    def spans(stubs):
        result = {}
        for net, xs in stubs.items():
            xs = xs + ([trunks[net]] if net in trunks else [])
            result[net] = (min(xs), max(xs))
        return result

    # STACK
    # Source stubs land on tap with met1, which is the bottom side of a ring or a rail between
    # two contact channels.
    channels, bars = [], []
    supply, rail_y, y = "vss", RING_WIDTH // 2, RING_WIDTH
    for index, row in enumerate(rows):
        if index == len(nrows):
            well_bottom = snap(max(y, nrows[-1].outline().top + NWELL_TO_NDIFF))
            ring_bottom = well_bottom + NWELL_OVER_TAP
            supply, rail_y, y = well, ring_bottom + RING_WIDTH // 2, ring_bottom + RING_WIDTH
        stubs = sides[2 * index]
        landing = supply if rail_y is not None and supply in stubs else None
        below = PackedChannel(spans(stubs), y, SEAM_MARGIN, ROW_MARGIN, landing, rail_y)
        row.place(0)
        row.place(below.far - row.outline().bottom)
        stubs = sides[2 * index + 1]
        landing = supply if supply in stubs else None
        if landing and index == len(nrows) - 1:
            raise ValueError(f"{name}: the last n row must face the well with its gates")
        start, least_far = row.outline().top, None
        short = [slot for slot in row.slots if not capacitor(slot)]
        if short and len(short) < len(row.slots) and not row.flipped:
            # Gate tracks may pass over the capacitors, which have no metal there but their
            # own gate stub, so the channel starts at the top of the other devices.
            start = max(slot.at(slot.device.outline).top for slot in short)
            least_far = row.outline().top + TIE_OVERLAP + SEAM_MARGIN
        above = PackedChannel(spans(stubs), start, ROW_MARGIN, SEAM_MARGIN, landing, least_far=least_far)
        channels += [below, above]
        rail_y, y = (above.y[supply] if landing else None), above.far
        if landing and index not in (len(nrows) - 1, len(rows) - 1):
            bars.append((rail_y, PSDM if index < len(nrows) else NSDM))
    ring_top = y if rail_y is not None else y + RING_WIDTH
    pring_top = ring_top + NWELL_OVER_TAP + NWELL_TO_PTAP + RING_WIDTH

    # RINGS, RAILS AND WELL
    ring(canvas, -inner - RING_WIDTH, 0, inner + RING_WIDTH, pring_top, PSDM)
    ring(canvas, -nring_outer, ring_bottom, nring_outer, ring_top, NSDM)
    canvas.box(NWELL, -nring_outer - NWELL_OVER_TAP, well_bottom, nring_outer + NWELL_OVER_TAP,
               ring_top + NWELL_OVER_TAP)
    canvas.box(HVI, -inner - RING_WIDTH - HVI_OVER_CELL, -HVI_OVER_CELL, inner + RING_WIDTH + HVI_OVER_CELL,
               pring_top + HVI_OVER_CELL)
    for seam, implant in bars:
        rail(canvas, seam, inner if implant == PSDM else nring_inner, implant)

    # DEVICES AND WIRING
    for index, row in enumerate(rows):
        for slot in row.slots:
            top.insert(db.CellInstArray(slot.device.cell.cell_index(), slot.trans))
        implants(canvas, layout, row)
        below, above = channels[2 * index], channels[2 * index + 1]
        gates, contacts = (below, above) if row.flipped else (above, below)
        wire_row(canvas, row, contacts, gates)

    for net, x in trunks.items():
        home = [channel for channel in channels if net in channel.nets]
        ys = [channel.y[net] for channel in home]
        for channel in home:
            canvas.via2(x, channel.y[net])
            channel.reach[net].append(x)
        canvas.box(MET3, x - TRACK // 2, min(ys) - TRACK // 2, x + TRACK // 2, max(ys) + TRACK // 2)
    for channel in channels:
        channel.draw(canvas)

    # PORT LABELS
    label_ports(canvas, name, cell["ports"], channels,
                {"vss": (MET1, 0, RING_WIDTH // 2), well: (MET1, 0, ring_top - RING_WIDTH // 2)})
    return layout, top


def main(view_path, device_folder, output):
    view = json.loads(Path(view_path).read_text())["cells"]
    layout, top = build("clockgen", view["clockgen"], device_folder)
    write_gds(layout, top, output)


if __name__ == "__main__":
    main(*sys.argv[1:])
