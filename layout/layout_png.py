"""Render build/layout/lna_core.gds to a small PNG for the documents (run with $PYTHON_EXE)."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern (KLayout index)
LAYERS = [
    ((64, 20), 0xA0C8A0, 0x60A060, 5),    # nwell
    ((65, 20), 0x40C040, 0x208020, 0),    # diff
    ((65, 44), 0x80E080, 0x40A040, 0),    # tap
    ((66, 20), 0xE04040, 0xA02020, 0),    # poly
    ((86, 20), 0xE0A040, 0xA06020, 9),    # high-ohmic poly marker
    ((67, 20), 0xA060E0, 0x7040A0, 9),    # li
    ((68, 20), 0x4080FF, 0x2050C0, 9),    # met1
    ((69, 20), 0xE0C000, 0xA08000, 10),   # met2
    ((70, 20), 0x00C0C0, 0x008080, 11),   # met3
    ((89, 44), 0xFF80C0, 0xC04080, 12),   # capm
    ((71, 20), 0xFF8000, 0xC06000, 13),   # met4
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(top.dbbox().enlarged(2.0, 2.0))
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/lna_core.gds")
    parser.add_argument("--png", default="doc/lna_core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    box = render(args.gds, args.png, args.width)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
