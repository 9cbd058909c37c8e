import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import InputError

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MET1 = (68, 20)

RING_OF = {"nmos": "p+", "pmos": "n-well"}
SEARCH_STEP = 25          # nm of closing radius between trials
SEARCH_LIMIT = 2500       # nm of closing radius, so gaps up to 5 um are measured

# A ring is a merged polygon of tap, p+ (under PSDM, outside NWELL) or n-well (under NSDM,
# inside NWELL), and each hole of it is a closed loop. A device is a gate, POLY over DIFF, NMOS
# outside NWELL and PMOS inside, and it must lie in a loop of its own kind. For a device that
# does not, the tap of its kind is closed (grown and shrunk by the same radius) until a loop
# forms around it. The gap is twice the smallest radius that does it, and it lies where the
# closing at that radius adds tap that one nanometre less does not.


@dataclass
class Ring:
    kind: str
    box: tuple                # left, bottom, right, top in um
    loops: int
    gaps: list = field(default_factory=list)     # (x, y, width) in um

    @property
    def closed(self):
        return self.loops > 0 and not self.gaps


@dataclass
class Device:
    kind: str
    x: float
    y: float
    enclosed: bool


@dataclass
class Result:
    rings: list
    devices: list
    findings: list
    worst_gap: float | None     # um, None when no ring has a gap

    @property
    def passed(self):
        return not self.findings

    @property
    def closed_rings(self):
        return sum(ring.closed for ring in self.rings)

    @property
    def loops(self):
        return sum(ring.loops for ring in self.rings if ring.closed)


# READING

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise InputError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    return layout


def top_cells(layout, path, names=None):
    if names:
        missing = [name for name in names if not layout.has_cell(name)]
        if missing:
            raise InputError(f"{path}: no cell {', '.join(missing)}")
        return [layout.cell(name) for name in names]
    cells = list(layout.each_top_cell())
    if not cells:
        raise InputError(f"{path}: no top cell")
    return [layout.cell(index) for index in cells]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return coherent(db.Region(cell.begin_shapes_rec(index)))


def coherent(found):
    # Tap that meets only at a corner is kept as two pieces, because such a joint does not
    # close a ring (the default merge would join them).
    found.min_coherence = True
    found.merge()
    return found


# GEOMETRY

def loops_of(taps):
    found = db.Region()
    for polygon in taps.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def closing(taps, radius):
    return coherent(taps.sized(radius).sized(-radius)) if radius else taps


def encloses(taps, gate):
    return not gate.inside(loops_of(taps)).is_empty()


def um(dbu, point):
    return point.x * dbu, point.y * dbu


def smallest_radius(taps, gate, dbu):
    """Closing radius in dbu that first puts a loop around the gate, or None within the limit."""
    step, limit = round(SEARCH_STEP * 0.001 / dbu), round(SEARCH_LIMIT * 0.001 / dbu)
    low, high = 0, None
    for radius in range(step, limit + step, step):
        if encloses(closing(taps, radius), gate):
            high = radius
            break
        low = radius
    if high is None:
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if encloses(closing(taps, middle), gate):
            high = middle
        else:
            low = middle
    return high


# ONE CELL

def taps_of(layout, cell, nwell):
    tap = region(layout, cell, TAP)
    return {"p+": coherent((tap & region(layout, cell, PSDM)) - nwell),
            "n-well": coherent(tap & region(layout, cell, NSDM) & nwell)}


def check_cell(layout, cell):
    dbu = layout.dbu
    nwell = region(layout, cell, NWELL)
    taps = taps_of(layout, cell, nwell)
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    kinds = {"nmos": gates.not_interacting(nwell), "pmos": gates.interacting(nwell)}
    if gates.is_empty() and all(found.is_empty() for found in taps.values()):
        raise InputError(f"{cell.name}: no gates and no guard rings")

    rings, devices = [], []
    for ring_kind, found in taps.items():
        for polygon in found.each():
            if polygon.holes():
                box = polygon.bbox()
                rings.append(Ring(ring_kind, tuple(value * dbu for value in (box.left, box.bottom, box.right,
                                                                             box.top)), polygon.holes()))

    # DEVICES, AND THE GAP THAT LEAVES EACH STRAY ONE OPEN
    open_rings = {}
    for kind, ring_kind in RING_OF.items():
        loops = loops_of(taps[ring_kind])
        for polygon in kinds[kind].each():
            gate = db.Region(polygon)
            enclosed = not gate.inside(loops).is_empty()
            devices.append(Device(kind, *um(dbu, polygon.bbox().center()), enclosed))
            if enclosed:
                continue
            radius = smallest_radius(taps[ring_kind], gate, dbu)
            if radius is None:
                continue
            closed = closing(taps[ring_kind], radius)
            holder = [piece for piece in closed.each()
                      if not gate.inside(loops_of(db.Region(piece))).is_empty()][0]
            box = holder.bbox()
            key = (ring_kind, box.left, box.bottom, box.right, box.top)
            if key in open_rings:
                continue
            bridges = (closed - closing(taps[ring_kind], radius - 1)) & db.Region(holder)
            ring = Ring(ring_kind, tuple(value * dbu for value in key[1:]), 0)
            ring.gaps = [(*um(dbu, piece.bbox().center()), 2 * radius * dbu) for piece in bridges.merged().each()]
            open_rings[key] = ring
    return rings + list(open_rings.values()), devices


# SHARED RING

def around_names(text):
    names = text.split(",")
    if not all(name.strip() for name in names):
        raise InputError(f"empty cell name in --around '{text}'")
    return [name.strip() for name in names]


def named_instances(cell, names):
    found = [instance for instance in cell.each_inst() if instance.cell.name in names]
    missing = sorted(set(names) - {instance.cell.name for instance in found})
    if missing:
        raise InputError(f"{cell.name}: no instance of {', '.join(missing)}")
    return found


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def shared_ring(layout, cell, names):
    """The finding when no single p+ loop of the cell holds every instance of the named cells."""
    instances = named_instances(cell, names)
    boxes = db.Region()
    for instance in instances:
        boxes.insert(instance.bbox())
    taps = taps_of(layout, cell, region(layout, cell, NWELL))["p+"]
    if any((boxes - db.Region(loop)).is_empty() for loop in loops_of(taps).each()):
        return []
    return [f"no closed p+ ring around {listing(sorted(instance.cell.name for instance in instances))}"]


# CHECK

def findings_of(rings, devices):
    lines = []
    for ring in sorted(rings, key=lambda ring: (ring.kind, ring.box)):
        for x, y, width in sorted(ring.gaps, key=lambda gap: (gap[1], gap[0])):
            lines.append(f"ring {ring.kind} at ({x:.3f}, {y:.3f}) um: open, gap {width:.3f} um")
    for device in sorted(devices, key=lambda device: (device.kind, device.y, device.x)):
        if not device.enclosed:
            lines.append(f"device {device.kind} at ({device.x:.3f}, {device.y:.3f}) um: "
                         f"outside every closed {RING_OF[device.kind]} ring")
    return lines


def check(path, cells=None, around=None):
    layout = read_layout(path)
    chosen = top_cells(layout, path, cells)
    rings, devices, findings = [], [], []
    for cell in chosen:
        cell_rings, cell_devices = check_cell(layout, cell)
        lines = findings_of(cell_rings, cell_devices)
        if around:
            lines += shared_ring(layout, cell, around)
        prefix = f"{cell.name}: " if len(chosen) > 1 else ""
        findings += [prefix + line for line in lines]
        rings += cell_rings
        devices += cell_devices
    widths = [width for ring in rings for _, _, width in ring.gaps]
    return Result(rings, devices, findings, max(widths) if widths else None)


def summary(result):
    widest = "none" if result.worst_gap is None else f"{result.worst_gap:.3f} um"
    return (f"summary: {result.closed_rings} closed rings ({result.loops} loops), "
            f"{len(result.devices)} devices checked, widest gap {widest}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wimprew.ringcheck")
    parser.add_argument("gds", nargs="+", help="layouts to check")
    parser.add_argument("--cell", action="append", help="cell to check, every top cell by default")
    parser.add_argument("--around", metavar="CELL[,CELL...]",
                        help="cells whose instances must share one p+ ring in the top cell")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.gds:
        try:
            around = None if arguments.around is None else around_names(arguments.around)
            result = check(path, arguments.cell, around)
        except InputError as error:
            print(f"ringcheck: {error}", file=sys.stderr)
            return 2
        prefix = f"{path}: " if len(arguments.gds) > 1 else ""
        for line in result.findings:
            print(prefix + line)
        print(prefix + summary(result))
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
