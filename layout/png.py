"""Small picture of a drawn block, from its GDS, for the docs."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom first: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xd0d0d0, 1),   # nwell
    (65, 20, 0x40b040, 1),   # diff
    (66, 20, 0xd04040, 5),   # poly
    (67, 20, 0x8060a0, 9),   # li1
    (68, 20, 0x3050ff, 5),   # met1
    (69, 20, 0xff40c0, 5),   # met2
    (70, 20, 0x30c030, 1),   # met3
    (89, 44, 0xffe040, 1),   # capm
    (71, 20, 0xc03020, 9),   # met4
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, help="pixels across (default 25 a micrometre, 400 to 1000)")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    cell = view.cellview(index).layout().top_cell()
    if cell is None:
        sys.exit(f"png: {args.gds} has no top cell")
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    width = args.width or min(1000, max(400, round(25 * box.width())))
    height = round(width * box.height() / box.width())
    view.save_image(args.png, width, height)


if __name__ == "__main__":
    main()
