"""Cell picture"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 560
HIDDEN = {(235, 4)}
NOTE = "Drawn from {source} by layout/plot.py (make layout-plot); do not edit."


def tag(path, text):
    """Add a tEXt comment after the PNG header chunk."""
    data = path.read_bytes()
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    path.write_bytes(data[:end] + chunk + data[end:])


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.exists():
        raise SystemExit(f"no layout at {source}; run make layout first")

    # Load the cell with the kit's colours
    print(f"rendering {source}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # Hide the outline, whose hatching would cover the cell
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    # Write the picture at the cell's aspect and say where it came from
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_fit()
    view.save_image(str(target), WIDTH, height)
    tag(target, NOTE.format(source=source))
    print(f"wrote {target}, {WIDTH} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um", flush=True)


if __name__ == "__main__":
    main()
