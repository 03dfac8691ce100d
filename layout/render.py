"""Draw the top cell of a SKY130 GDS as a PNG: render.py LAYOUT.gds PICTURE.png"""

import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

WIDTH = 800

# layer, colour and KLayout dither pattern (0 solid, 1 hollow, 2 dotted, 4 to 9 hatched), bottom first
LAYERS = [
    ((64, 20), 0xd8c99b, 1),  # nwell
    ((65, 44), 0x6e9e3a, 0),  # tap
    ((65, 20), 0x3fa34d, 0),  # diffusion
    ((66, 20), 0xd1362f, 8),  # poly
    ((86, 20), 0xe8a33d, 2),  # high-resistance poly implant
    ((67, 20), 0x9b7bb8, 2),  # local interconnect
    ((68, 20), 0x2f6fd1, 5),  # metal1
    ((68, 44), 0x14315e, 0),  # via1
    ((69, 20), 0xd13fb8, 9),  # metal2
    ((69, 44), 0x5e1452, 0),  # via2
    ((70, 20), 0xc9a80c, 4),  # metal3
    ((89, 44), 0x8a6d3b, 6),  # MIM top plate
    ((71, 20), 0x1fa3a3, 7),  # metal4
    ((72, 20), 0x7a7a7a, 1),  # metal5, hollow so that the blocks under the supply straps show
    ((68, 5), 0x000000, 1),   # labels on metal1 to metal5
    ((69, 5), 0x000000, 1),
    ((70, 5), 0x000000, 1),
    ((71, 5), 0x000000, 1),
    ((72, 5), 0x000000, 1),
]


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "1.2")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise SystemExit(f"{gds}: no top cell")

    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    box = layout.top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box.enlarged(1.0, 1.0), False)
    note(png, f"Drawn by layout/render.py from {Path(gds).name}")


def note(png, text):
    """Put a comment chunk right after the PNG header."""
    data = Path(png).read_bytes()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header = 8 + 25
    Path(png).write_bytes(data[:header] + chunk + data[header:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
