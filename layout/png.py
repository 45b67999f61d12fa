# Layout picture

import os
import pathlib
import struct
import zlib

GENERATOR = "layout/png.py, generated; do not edit"
SIGNATURE = b"\x89PNG\r\n\x1a\n"


def add_text(path, key, value):
    """Add a tEXt chunk right after the header chunk of a PNG file."""
    path = pathlib.Path(path)
    data = path.read_bytes()
    if data[:8] != SIGNATURE or data[12:16] != b"IHDR":
        raise RuntimeError(f"{path} is not a PNG file")
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def draw(gds, png, width):
    # Import pya here, because only KLayout's own Python has it
    import pya

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")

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

    # Name the generator in the picture
    add_text(png, "Software", GENERATOR)
    print(f"layout png: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB")


# KLayout runs this file as the main script, with the -rd settings as globals
if __name__ == "__main__":
    draw(globals().get("gds", "build/layout/colbuf.gds"),
         globals().get("png", "doc/layout.png"),
         int(globals().get("width", "900")))
