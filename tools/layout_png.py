# Layout plot for the documents
#
# Run by KLayout: klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG
import os

import pya

PIXELS = 900
# Drawn layers worth a look: wells, diffusion, poly, poly resistor, li, metals
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20),
         (68, 20), (69, 20), (70, 20), (86, 20)}

gds = globals().get("gds") or os.environ.get("gds")
png = globals().get("png") or os.environ.get("png")
if not gds or not png:
    raise SystemExit("layout_png: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"layout_png: no layout at {gds}")

# Load the layout with the kit's colours
print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide implants and markers, which cover the devices
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

# Write the image at the layout's aspect ratio
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(PIXELS * box.height() / box.width())
view.save_image(png, PIXELS, height)
print(f"layout_png: wrote {png}, {os.path.getsize(png)} bytes")
