import struct
import sys
import zlib

import klayout.lay as lay

# layer/datatype, colour, dither pattern (0 solid, 1 hollow, 5 light hatch)
STYLE = [
    ((64, 20), 0x9ccc65, 1), ((65, 20), 0x2e7d32, 0), ((65, 44), 0x795548, 0), ((66, 20), 0xd32f2f, 0),
    ((66, 13), 0x6a1b9a, 0), ((68, 20), 0x1565c0, 5), ((69, 20), 0xef6c00, 5), ((70, 20), 0x00897b, 5),
    ((89, 44), 0xfbc02d, 5), ((71, 20), 0x5e35b1, 5),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, False)
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(target, 1000, round(1000 * box.height() / box.width()))

# Name the script and the source in a PNG text chunk after the header
with open(target, "rb") as image:
    data = image.read()
text = f"Software\0layout/render.py from {source}".encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(target, "wb") as image:
    image.write(data[:33] + chunk + data[33:])
