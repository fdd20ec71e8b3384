"""Layout plot of one drawn block"""

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers, bottom to top: (layer, datatype, name, colour, dither pattern)
LAYERS = [
    (64, 18, "dnwell", 0xe0e0e0, 0),
    (64, 20, "nwell", 0xfdd49e, 0),
    (65, 20, "diff", 0x7fc97f, 0),
    (65, 44, "tap", 0x7f7f7f, 0),
    (66, 20, "poly", 0xd62728, 0),
    (86, 20, "rpm", 0xe377c2, 3),
    (67, 20, "li", 0x9467bd, 5),
    (68, 20, "met1", 0x1f77b4, 5),
    (69, 20, "met2", 0xff7f0e, 9),
    (70, 20, "met3", 0x17becf, 9),
    (89, 44, "capm", 0x8c564b, 13),
    (71, 20, "met4", 0xbcbd22, 11),
    (72, 20, "met5", 0x9edae5, 7),
]
PIN_DATATYPE = 5
WIDTH_PX = 1600
MARGIN_X = 7.5
MARGIN_Y = 3.0


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot: {gds}, cell {top.name}, {box.width():.2f} x {box.height():.2f} um")

    # Copy each port label onto a text layer of its own, outside the cell with a leader where
    # the port is near a side, so that no shape covers it
    label_layer = layout.layer(250, 0)
    size = 1.4
    ports = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != PIN_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            name = shape.text.string
            at = db.DPoint(0, 0) + shape.text.trans.disp * layout.dbu
            if at.x < box.left + 0.2 * box.width():
                where = db.DPoint(box.left - 1.0, at.y)
                halign = db.HAlign.HAlignRight
            elif at.x > box.right - 0.2 * box.width():
                where = db.DPoint(box.right + 1.0, at.y)
                halign = db.HAlign.HAlignLeft
            elif at.y < box.bottom + 1.0:
                where = db.DPoint(at.x, box.bottom - 1.6)
                halign = db.HAlign.HAlignCenter
            else:
                where = at
                halign = db.HAlign.HAlignCenter
            text = db.DText(name, db.DTrans(where.x, where.y))
            text.size = size
            text.halign = halign
            text.valign = db.VAlign.VAlignCenter
            top.shapes(label_layer).insert(text)
            if where != at:
                top.shapes(label_layer).insert(db.DPath([at, where], 0.08))
            ports += 1
    print(f"plot: {ports} port labels")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", str(size))
    view.set_config("text-color", "#000000")
    view.set_config("cell-box-visible", "false")
    handle = view.show_layout(layout, False)
    view.active_cellview_index = handle
    view.clear_layers()
    for number, datatype, name, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerProperties()
    props.source = "250/0@1"
    props.name = "ports"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    props.dither_pattern = 0
    props.text_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    frame = box.enlarged(MARGIN_X, MARGIN_Y)
    view.zoom_box(frame)

    height_px = int(WIDTH_PX * frame.height() / frame.width())
    view.save_image(png, WIDTH_PX, height_px)
    print(f"plot: wrote {png} ({WIDTH_PX} x {height_px} px)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    main(sys.argv[1], sys.argv[2])
