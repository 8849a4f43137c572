"""Layout plot of the QVCO core."""

import argparse
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, name
LAYERS = [
    (64, 20, 0xC8E6C9, "nwell"),
    (65, 20, 0x2E7D32, "diff"),
    (65, 44, 0x66BB6A, "tap"),
    (66, 20, 0xD32F2F, "poly"),
    (67, 20, 0x8D6E63, "li"),
    (68, 20, 0x1E88E5, "met1"),
    (69, 20, 0x8E24AA, "met2"),
    (70, 20, 0x00ACC1, "met3"),
    (89, 44, 0xFFB300, "capm"),
    (71, 20, 0x5D4037, "met4"),
    (72, 20, 0x9E9E9E, "met5"),
]


def tag_png(path, fields):
    """Insert tEXt chunks after the header chunk of a PNG file."""
    with open(path, "rb") as file:
        data = file.read()
    chunks = b""
    for key, value in fields.items():
        body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body
        chunks += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 25
    with open(path, "wb") as file:
        file.write(data[:header_end] + chunks + data[header_end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a GDS layout to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    options = parser.parse_args(argv)

    # Read the layout and size the image to its aspect
    layout = db.Layout()
    layout.read(options.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(options.width * box.height() / box.width()))
    print(f"plot: {top.name}, {box.width():.1f} x {box.height():.1f} um")

    # Show the drawn layers, the upper metals half transparent
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(options.gds, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer < 70 else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(options.png, options.width, height)

    # Name the generator and the source in the file
    tag_png(options.png, {"Software": "doc/plot_layout.py", "Source": options.gds})
    print(f"plot: wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
