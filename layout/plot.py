#!/usr/bin/env python3
"""Writes a small PNG of the drawn ota (build/gds/ota.gds) for the datasheet.

Generated picture: python3 layout/plot.py [--gds build/gds/ota.gds] [--out doc/ota_layout.png]
Only the layers that show the floorplan are drawn: diffusion, poly, met1 to met4 and the MIM.
"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern index (KLayout's built-in stipples)
SHOWN = [
    ((64, 20), 0xd0d0a0, 1),    # nwell
    ((65, 20), 0x30b030, 0),    # diffusion
    ((65, 44), 0x208020, 0),    # taps (guard rings)
    ((66, 20), 0xd03030, 0),    # poly
    ((68, 20), 0x4060ff, 5),    # met1
    ((69, 20), 0xc040c0, 5),    # met2
    ((70, 20), 0x40c0c0, 9),    # met3
    ((71, 20), 0xff9020, 9),    # met4
    ((89, 44), 0x905020, 2),    # MIM top plate
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/ota.gds")
    parser.add_argument("--out", default="doc/ota_layout.png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(round(args.width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
