"""Picture of a GDS layout, one colour a layer, for the design documents."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer/datatype, colour, fill pattern (KLayout's dither index)
LAYERS = [
    ((64, 20), "nwell", 0x8080ff, 1),
    ((65, 20), "diff", 0x30c030, 0),
    ((66, 20), "poly", 0xd03030, 0),
    ((66, 13), "rpoly", 0xff8000, 0),
    ((67, 20), "li1", 0x9060c0, 5),
    ((68, 20), "met1", 0x3060ff, 5),
    ((69, 20), "met2", 0xe040a0, 9),
    ((70, 20), "met3", 0x60c0c0, 9),
    ((89, 44), "capm", 0xf0d000, 3),
    ((71, 20), "met4", 0x208020, 7),
    ((72, 20), "met5", 0xa05000, 10),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
