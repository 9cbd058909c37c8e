import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wimprew import InputError                          # noqa: E402
from wimprew.caparray import mim_lines, plates          # noqa: E402

NETLIST = "netlist/notch_filter.spice"
GROUND = "vss"
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = (71, 5)
WIRING = (1000, 0)          # layers of the picture only
TEXT = (1001, 0)
WIDTH_PX = 1100
PALETTE = [0x1f77b4, 0xff7f0e, 0x2ca02c, 0xd62728, 0x9467bd, 0x8c564b, 0xe377c2, 0xbcbd22, 0x17becf,
           0x393b79, 0x637939]
DUMMY_COLOUR = 0xc8c8c8


def sites(layout, top):
    """Capm box of every MiM instance, in the top cell's coordinates."""
    capm = layout.layer(*CAPM)
    boxes = []
    for instance in top.each_inst():
        box = db.Region(instance.cell.begin_shapes_rec(capm)).bbox()
        if not box.empty():
            boxes.append(box.transformed(instance.trans))
    if not boxes:
        raise InputError(f"{top.name}: no MiM instance")
    return boxes


def nets_at(layout, top, boxes):
    """Net names of the top plate (met4) and bottom plate (met3) over each capm box."""
    flat = layout.dup()
    flat.top_cell().flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat.top_cell(), []))
    met3 = l2n.make_layer(flat.layer(*MET3), "met3")
    # A via3 over capm lands on the top plate, not on met3.
    capm = l2n.make_layer(flat.layer(*CAPM), "capm")
    via3 = l2n.make_layer(flat.layer(*VIA3), "via3_drawn") - capm
    l2n.register(via3, "via3")
    met4 = l2n.make_layer(flat.layer(*MET4), "met4")
    labels = l2n.make_text_layer(flat.layer(*LABEL), "labels")
    for layer in (met3, met4):
        l2n.connect(layer)
    l2n.connect(met3, via3)
    l2n.connect(via3, met4)
    l2n.connect(met4, labels)
    l2n.extract_netlist()

    def name(layer, point):
        net = l2n.probe_net(layer, db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return net.name if net is not None and net.name else "?"

    # The top plate is probed at the capm's centre, the bottom plate in its met3 margin.
    return [(name(met4, box.center()), name(met3, db.Point(box.center().x, box.bottom - 100))) for box in boxes]


def render(gds, image, netlist=NETLIST):
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = sites(layout, top)
    nets = nets_at(layout, top, boxes)
    names = {pair: name for name, pair in plates(mim_lines(netlist)).items()}

    # PICTURE LAYOUT
    picture = db.Layout()
    picture.dbu = layout.dbu
    cell = picture.create_cell(top.name)
    wiring = picture.layer(*WIRING)
    for layer in (MET3, MET4):
        cell.shapes(wiring).insert(db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged())
    text = picture.layer(*TEXT)
    unit = max(set(box.height() for box in boxes), key=lambda height: sum(box.height() == height for box in boxes))
    groups = {}
    for box, pair in zip(boxes, nets):
        name = "dummy" if pair == (GROUND, GROUND) else names.get(pair, "/".join(pair))
        groups.setdefault(name, []).append(box)
        if name == "dummy":
            continue
        caption = name if box.height() == unit else f"{name}\n{box.height() * layout.dbu:g} um"
        label = db.Text(caption, db.Trans(box.center()))
        label.halign = db.HAlign.HAlignCenter
        label.valign = db.VAlign.VAlignCenter
        cell.shapes(text).insert(label)
    order = sorted(groups, key=lambda name: (name == "dummy", name))
    layers = {name: picture.layer(100 + index, 0) for index, name in enumerate(order)}
    for name, group in groups.items():
        for box in group:
            cell.shapes(layers[name]).insert(box)

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.6")
    view.set_config("text-font", "0")
    index = view.show_layout(picture, False)
    view.clear_layers()

    def add(layer, fill, dither, frame=None, width=1):
        node = lay.LayerPropertiesNode()
        node.source = f"{layer[0]}/{layer[1]}@{index + 1}"
        node.fill_color = fill
        node.frame_color = fill if frame is None else frame
        node.dither_pattern = dither
        node.width = width
        view.insert_layer(view.end_layers(), node)

    add(WIRING, 0x909090, 1, frame=0xb0b0b0)
    for position, name in enumerate(order):
        colour = DUMMY_COLOUR if name == "dummy" else PALETTE[position % len(PALETTE)]
        add((100 + position, 0), colour, 0, frame=0x303030)
    add(TEXT, 0x000000, 1)
    view.max_hier()
    view.zoom_fit()
    outline = cell.bbox()
    height = round(WIDTH_PX * outline.height() / outline.width())
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), WIDTH_PX, height)
    print(f"{image}: {len(boxes)} sites, " + ", ".join(f"{name} {len(groups[name])}" for name in order))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: picture.py GDS IMAGE [NETLIST]", file=sys.stderr)
        return 2
    try:
        render(*argv)
    except InputError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
