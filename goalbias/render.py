# Layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

from .tech import LAYERS

WIDTH = 2000
MARGIN = 0.02

# Colour, stipple and outline width in pixels of every layer that is shown, drawn bottom to top. Every other layer
# stays hidden, among them the n-well, implants, npc, urpm, poly.res, boundary, pins and labels.
STYLE = {
    "diff": (0x2ca02c, 5, 1),
    "tap": (0x8c6d1f, 13, 1),
    "poly": (0xd62728, 11, 1),
    "licon": (0x222222, 0, 1),
    "li": (0xe8a33d, 3, 1),
    "mcon": (0x5a3a00, 0, 1),
    "met1": (0x1f5bd6, 4, 1),
    "via": (0x0b2a66, 0, 1),
    "met2": (0xc23bc2, 8, 1),
    "via2": (0x5c135c, 0, 1),
    "met3": (0x0e9f9f, 13, 1),
    "via3": (0x064d4d, 0, 1),
    "met4": (0x7d4cc4, 9, 1),
    "capm": (0x606060, 15, 2),
}

# part outlines and names, drawn over the layout
FRAME = (0x000000, 1, 5)
HALO = (0xffffff, 0, 0)
NAME = (0x000000, 0, 0)

# name size, stroke, halo and inset in pixels of the finished picture
NAME_HEIGHT = 24
NAME_STROKE = 1
NAME_HALO = 3
NAME_INSET = 10

# extent of the stick font per unit of text size, with some room to spare
CHARACTER_WIDTH = 0.85
LINE_HEIGHT = 1.55


class RenderError(Exception):
    pass


def _style(props, colour, stipple, width):
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = width


def _load(view, path, cell_name):
    if not os.path.isfile(path):
        raise RenderError(f"no GDS at {path}")
    try:
        index = view.load_layout(path, True)
    except RuntimeError as error:
        reason = str(error).rsplit(" in ", 1)[0].replace("\n", " ")
        raise RenderError(f"cannot read {path}: {reason}")
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    listed = ", ".join(tops) or "none"
    if cell_name is None:
        if len(tops) != 1:
            raise RenderError(f"{path} has {len(tops)} top cells ({listed}), so --cell must name one")
        cell_name = tops[0]
    elif cell_name not in tops:
        raise RenderError(f"{path} has no top cell {cell_name} (top cells: {listed})")
    top = layout.cell(cell_name)
    view.select_cell(top.cell_index(), index)
    return index, layout, top


def _spare_layer(layout):
    used = [layout.get_info(index).layer for index in layout.layer_indexes()]
    return layout.layer(db.LayerInfo(max(used, default=0) + 1, 0))


def _add_layer(view, index, layer, style):
    props = lay.LayerProperties()
    props.source_cellview = index
    props.source_layer_index = layer
    _style(props, *style)
    view.insert_layer(view.end_layers(), props)


def _write(shapes, name, corner, size, reach, pixel):
    # Stick font strokes are one pixel wide at any size, so each name is repeated a pixel apart to thicken it.
    steps = range(-reach, reach + 1)
    for dx in steps:
        for dy in steps:
            text = db.DText(name, db.DTrans(corner + db.DVector(dx * pixel, dy * pixel)), size, -1)
            text.halign = db.HAlign.HAlignLeft
            text.valign = db.VAlign.VAlignTop
            shapes.insert(text)


def _room(box, others, size, inset):
    left, top = box.left + inset, box.top - inset
    bottom = top - LINE_HEIGHT * size
    right = box.right - inset
    for other in others:
        for edge in (other.left, other.right):
            if left < edge < right and other.bottom < top and other.top > bottom:
                right = edge - inset
    return right - left


def _mark_parts(view, index, layout, top, scale):
    frames = _spare_layer(layout)
    halos = _spare_layer(layout)
    names = _spare_layer(layout)
    pixel = 1 / scale
    inset = NAME_INSET * pixel
    reach = NAME_STROKE + NAME_HALO
    boxes = [(instance.cell.name, instance.dbbox()) for instance in top.each_inst()]
    for name, box in boxes:
        top.shapes(frames).insert(box)

        # shrink a name that would run into another frame or out of its own
        size = NAME_HEIGHT * pixel
        others = [other for _, other in boxes if other != box]
        room = _room(box, others, size, inset) - reach * pixel
        size = min(size, room / (CHARACTER_WIDTH * len(name)), (box.height() - 2 * inset) / LINE_HEIGHT)
        corner = db.DVector(box.left + inset, box.top - inset)
        _write(top.shapes(halos), name, corner, size, reach, pixel)
        _write(top.shapes(names), name, corner, size, NAME_STROKE, pixel)

    _add_layer(view, index, frames, FRAME)
    _add_layer(view, index, halos, HALO)
    _add_layer(view, index, names, NAME)


def render(gds, png, width=WIDTH, cell_name=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("text-lazy-rendering", "false")
    index, layout, top = _load(view, gds, cell_name)
    view.max_hier()

    # show the styled layers only
    styles = {LAYERS[name]: style for name, style in STYLE.items()}
    step = view.begin_layers()
    while not step.at_end():
        props = step.current()
        key = (props.source_layer, props.source_datatype)
        if key in styles:
            _style(props, *styles[key])
        props.visible = key in styles
        view.set_layer_properties(step, props)
        step.next()

    # fit the picture to the cell and its margin
    box = top.dbbox()
    if box.empty():
        raise RenderError(f"{top.name} in {gds} is empty")
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    # Frames and names go into the loaded copy only. The view never writes the layout back.
    _mark_parts(view, index, layout, top, width / box.width())

    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    try:
        view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    except RuntimeError as error:
        raise RenderError(f"cannot write {png}: {str(error).rsplit(' in ', 1)[0]}")
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goalbias.render", description="Draw a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"picture width in pixels, {WIDTH} when left out")
    parser.add_argument("--cell", help="top cell to draw, the only top cell when left out")
    args = parser.parse_args(argv)
    if args.width < 16:
        parser.error("--width must be at least 16")

    try:
        width, height = render(args.gds, args.png, args.width, args.cell)
    except RenderError as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.png}, {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
