# Pixel layout plot

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, name, colour, dither pattern (0 solid, 1 hollow, 5 and 9 light hatches)
LAYERS = [
    ((31, 0), "NWell", 0x909090, 1),
    ((1, 0), "Activ", 0x2ca02c, 5),
    ((5, 0), "GatPoly", 0xd62728, 9),
    ((8, 0), "Metal1", 0x1f4fd6, 5),
    ((10, 0), "Metal2", 0xb030b0, 5),
    ((30, 0), "Metal3", 0xff8c00, 0),
    ((50, 0), "Metal4", 0x00a0a0, 0),
    ((67, 0), "Metal5", 0x8c564b, 1),
    ((36, 0), "MIM", 0x404040, 9),
    ((126, 0), "TopMetal1", 0xd4b000, 1),
]
OUTLINE = (1000, 0)
WIDTH_PX = 1000
MARGIN_UM = 1.0

gds, png = sys.argv[1], sys.argv[2]
print(f"plot: reading {gds}")
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# Outline every block and name it after its instance, at its top left
outline = layout.layer(*OUTLINE)
for instance in top.each_inst():
    box = instance.dbbox()
    top.shapes(outline).insert(box)
    name = instance.property(61) or layout.cell(instance.cell_index).name
    text = db.DText(str(name), db.DTrans(db.DVector(box.left + 0.3, box.top - 0.3)))
    text.size = 1.4
    text.halign = db.HAlign.HAlignLeft
    text.valign = db.VAlign.VAlignTop
    top.shapes(outline).insert(text)

view = lay.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview_index = index
view.max_hier()
view.clear_layers()

# Show the main layers, the lower ones hatched so that the wiring reads
for (layer, datatype), name, colour, pattern in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.width = 2 if pattern == 1 else 1
    view.insert_layer(view.end_layers(), properties)

properties = lay.LayerPropertiesNode()
properties.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
properties.name = "blocks"
properties.frame_color = 0x000000
properties.fill_color = 0x000000
properties.dither_pattern = 1
properties.width = 3
view.insert_layer(view.end_layers(), properties)

# Draw the labels of the outline layer only, scaled with the layout
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "2")
view.set_config("text-color", "#000000")

bbox = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
height_px = round(WIDTH_PX * bbox.height() / bbox.width())
view.zoom_box(bbox)
view.save_image(png, WIDTH_PX, height_px)
print(f"plot: wrote {png} ({WIDTH_PX} x {height_px} px)")
