# Layout picture

import os

import pya

gds = globals().get("gds", "build/layout/colbuf.gds")
png = globals().get("png", "doc/layout.png")
width = int(globals().get("width", "900"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Raise, since KLayout exits with 0 on sys.exit
if not os.path.exists(gds):
    raise RuntimeError(f"no layout at {gds}")

print(f"layout png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Keep the picture's aspect ratio to the cell's
box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, height)
print(f"layout png: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB")
