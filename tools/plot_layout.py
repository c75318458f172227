import argparse
import os
import struct
import zlib
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def stamp(png, text):
    """Puts a tEXt chunk naming the writer after the PNG header."""
    data = png.read_bytes()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header = 8 + 25  # signature and IHDR
    png.write_bytes(data[:header] + chunk + data[header:])


def plot(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    stamp(png, f"tools/plot_layout.py from {gds}")


def main():
    parser = argparse.ArgumentParser(description="Writes a PNG of a cell's GDS with the kit's layer colours.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--png", help="default doc/layout_CELL.png")
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    arguments = parser.parse_args()
    gds = Path(arguments.gds or f"build/gds/{arguments.cell}.gds")
    png = Path(arguments.png or f"doc/layout_{arguments.cell}.png")
    png.parent.mkdir(parents=True, exist_ok=True)
    plot(gds, png, arguments.width)
    print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
