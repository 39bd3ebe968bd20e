# Core layout picture
#
# Run with KLayout in batch:
#   klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
# and optionally -rd box=x1,y1,x2,y2 (um) to draw one window of the layout.
import pya

LAYERS = {
    (1, 0): ("Activ", "#00c000"),
    (5, 0): ("GatPoly", "#d00000"),
    (31, 0): ("NWell", "#a0a0ff"),
    (8, 0): ("Metal1", "#3060ff"),
    (10, 0): ("Metal2", "#c0c000"),
    (30, 0): ("Metal3", "#ff8000"),
    (50, 0): ("Metal4", "#00b0b0"),
    (67, 0): ("Metal5", "#b000b0"),
    (36, 0): ("MIM", "#606060"),
    (126, 0): ("TopMetal1", "#ff60a0"),
}

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core_layout.png")
window = globals().get("box", "")
width = int(globals().get("width", "1200"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()

# Show the drawing layers only, each in its own colour
view.clear_layers()
for (layer, datatype), (name, colour) in LAYERS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5 if layer in (67, 126, 36, 31) else 1
    view.insert_layer(view.end_layers(), props)

view.max_hier()
if window:
    x1, y1, x2, y2 = (float(value) for value in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()

top = layout.top_cell().dbbox()
height = int(width * top.height() / top.width()) if not window else width
view.save_image(png, width, max(height, 200))
print(f"render: {png} from {gds}, {width} pixels wide")
