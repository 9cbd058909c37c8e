import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wimprew import InputError                          # noqa: E402
from wimprew.ringcheck import read_layout               # noqa: E402

TOP = "notch_filter"
TAP = (65, 44)
MET2 = (69, 20)
MET3 = (70, 20)
MET4 = (71, 20)
WIDTH_PX = 1100
MARGIN = 4.0                # um around the drawing
LABEL_SIZE = 6.0            # um, block labels
LEGEND_SIZE = 3.5           # um, legend text
FONT = 2                    # klayout's plain sans stroke font
ADVANCE = 0.85              # its character pitch over its size
SWATCH = (8.0, 4.0)         # um

# kind, its cells, fill, frame
KINDS = [
    ("cap_array", ("cap_array",), 0xdbe7f5, 0x4f7cac),
    ("ota", ("ota",), 0xfde2c4, 0xc8812f),
    ("bias", ("bias",), 0xd9eed2, 0x4f9441),
    ("clockgen", ("clockgen",), 0xebdcf3, 0x8a63a6),
    ("switches", ("nsw", "nsum", "tg", "inv"), 0xfff1b8, 0xb0912a),
]
LABELLED = {"cap_array", "ota", "bias", "clockgen"}

# name, source layer, colour
WIRES = [
    ("met2", MET2, 0x1b9e4b),
    ("met3", MET3, 0xd62728),
    ("met4", MET4, 0x3b5bdb),
    ("p+ guard ring", TAP, 0x707070),
]


def read(gds):
    layout = read_layout(gds)
    top = layout.cell(TOP)
    if top is None:
        raise InputError(f"{gds}: no cell {TOP}")
    return layout, top


def blocks(top):
    """The direct instances of the top cell by kind, as (cell name, box in um)."""
    kind_of = {cell: kind for kind, cells, _, _ in KINDS for cell in cells}
    found = {kind: [] for kind, _, _, _ in KINDS}
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in kind_of:
            raise InputError(f"{TOP}: instance of {name}, which has no block kind")
        if instance.size() != 1:
            raise InputError(f"{TOP}: {name} is placed as an array")
        found[kind_of[name]].append((name, instance.dbbox()))
    return found


# TABLE

def table(top, found):
    print(f"{'block':<10} {'cells':<28} {'count':>5} {'x0':>8} {'y0':>8} {'x1':>8} {'y1':>8} "
          f"{'width':>8} {'height':>8} {'area um2':>10}")
    for kind, cells, _, _ in KINDS:
        placed = found[kind]
        if not placed:
            print(f"{kind:<10} {'-':<28} {0:>5}")
            continue
        union = db.DBox()
        for _, box in placed:
            union += box
        counts = ", ".join(f"{cell} {sum(name == cell for name, _ in placed)}" for cell in cells
                           if any(name == cell for name, _ in placed))
        area = sum(box.area() for _, box in placed)
        print(f"{kind:<10} {counts:<28} {len(placed):>5} {union.left:>8.2f} {union.bottom:>8.2f} "
              f"{union.right:>8.2f} {union.top:>8.2f} {union.width():>8.2f} {union.height():>8.2f} {area:>10.0f}")
    extent = top.dbbox()
    print(f"{TOP}: {extent.left:.2f} {extent.bottom:.2f} {extent.right:.2f} {extent.top:.2f}, "
          f"{extent.width():.2f} x {extent.height():.2f} um, {extent.area():.0f} um2")


# PICTURE

def text(shapes, string, x, y, size, centred=False):
    label = db.DText(string, db.DTrans(x, y))
    label.size = size
    label.font = FONT
    label.valign = db.VAlign.VAlignCenter
    if centred:
        label.halign = db.HAlign.HAlignCenter
    shapes.insert(label)


def clear_spot(box, string, wiring, dbu):
    """The centre of the label's place in the box that covers the least wiring, near the middle."""
    width, height = ADVANCE * LABEL_SIZE * len(string), 2 * LABEL_SIZE
    centre = box.center()
    spots = sorted((db.DPoint(centre.x, centre.y + step * height / 2) for step in range(-8, 9)
                    if abs(step * height / 2) < (box.height() - height) / 2),
                   key=lambda point: abs(point.y - centre.y))
    spots = spots or [centre]

    def covered(point):
        place = db.DBox(point.x - width / 2, point.y - height / 2, point.x + width / 2, point.y + height / 2)
        return (wiring & db.Region(place.to_itype(dbu))).area()

    return min(spots, key=covered)


def render(gds, image):
    layout, top = read(gds)
    found = blocks(top)
    table(top, found)

    picture = db.Layout()
    picture.dbu = layout.dbu
    cell = picture.create_cell(TOP)
    labels = cell.shapes(picture.layer(1000, 0))

    # top cell wiring, not the cells' own
    sources = []
    wiring = db.Region()
    for index, (_, layer, colour) in enumerate(WIRES):
        source = layout.find_layer(*layer)
        if source is not None:
            shapes = db.Region(top.shapes(source)).merged()
            cell.shapes(picture.layer(200 + index, 0)).insert(shapes)
            wiring += shapes
        sources.append(((200 + index, 0), colour, colour))

    # block outlines and labels
    for index, (kind, _, fill, frame) in enumerate(KINDS):
        layer = picture.layer(100 + index, 0)
        for name, box in found[kind]:
            cell.shapes(layer).insert(box)
            if name in LABELLED:
                spot = clear_spot(box, name, wiring, layout.dbu)
                text(labels, name, spot.x, spot.y, LABEL_SIZE, centred=True)
        sources.insert(index, ((100 + index, 0), fill, frame))

    # legend, two rows below the drawing
    extent = top.dbbox()
    rows = [[(kind if len(cells) == 1 else f"{kind} ({', '.join(cells)})", 100 + index, SWATCH[1])
             for index, (kind, cells, _, _) in enumerate(KINDS)],
            [(name, 200 + index, 0.8) for index, (name, _, _) in enumerate(WIRES)]]
    for row, entries in enumerate(rows):
        x = extent.left
        y = extent.bottom - MARGIN - (row + 1) * 2.2 * SWATCH[1]
        for name, number, thickness in entries:
            box = db.DBox(x, y - thickness / 2, x + SWATCH[0], y + thickness / 2)
            cell.shapes(picture.layer(number, 0)).insert(box)
            text(labels, name, x + SWATCH[0] + 1.5, y, LEGEND_SIZE)
            x += SWATCH[0] + 1.5 + ADVANCE * LEGEND_SIZE * len(name) + 6.0

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    index = view.show_layout(picture, False)
    view.clear_layers()
    for (number, datatype), fill, frame in sources:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"1000/0@{index + 1}"
    node.fill_color = node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()

    window = cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(window)
    height = round(WIDTH_PX * window.height() / window.width())
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), WIDTH_PX, height)
    print(f"{image}: {WIDTH_PX} x {height} px")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: floorplan.py GDS IMAGE", file=sys.stderr)
        return 2
    try:
        render(*argv)
    except InputError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
