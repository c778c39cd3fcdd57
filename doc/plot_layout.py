import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vicra_sa.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/vicra_sa_layout.png"
window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None

# gds layer, name, colour and stipple, drawn from the bottom of the stack up
layers = [
    ((64, 20), "nwell", 0x66BB6A, 3),
    ((65, 20), "diff", 0x2E7D32, 0),
    ((66, 20), "poly", 0xD32F2F, 0),
    ((67, 20), "li", 0x8E24AA, 1),
    ((68, 20), "met1", 0x1565C0, 5),
    ((69, 20), "met2", 0xEF6C00, 9),
    ((70, 20), "met3", 0x00838F, 7),
    ((89, 44), "capm", 0x5D4037, 3),
    ((71, 20), "met4", 0xF9A825, 4),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "0.6")
view.set_config("text-font", "1")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
top = layout.top_cell()
box = top.dbbox()

# title as a text on a layer of its own, kept in memory only
title_layer = layout.layer(1000, 0)
title = f"{top.name}  {box.width():.2f} x {box.height():.2f} um"
top.shapes(title_layer).insert(db.DText(title, db.DTrans(db.DVector(box.left, box.top + 0.8))))

for (layer, datatype), name, colour, stipple in layers + [((1000, 0), "title", 0x000000, 0)]:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.max_hier()

frame = db.DBox(*window) if window else db.DBox(box.left, box.bottom, box.right, box.top + 2.0).enlarged(0.5, 0.5)
view.zoom_box(frame)
pixels = 1000
view.save_image_with_options(png, pixels, int(pixels * frame.height() / frame.width()), 0, 1, 0.0, db.DBox(), False)
