"""Writes doc/mobra_column.png, a picture of the drawn column, from build/layout/mobra_column.gds."""

import argparse

import klayout.lay as lay

# layer, colour, dither pattern
STYLE = [
    ((64, 20), 0x9ad1a4, 2), ((65, 20), 0x2e8b57, 1), ((65, 44), 0x6b8e23, 1),
    ((66, 20), 0xd03030, 1), ((67, 20), 0x8b6cc4, 2), ((68, 20), 0x3060d0, 3),
    ((69, 20), 0xd09020, 3), ((68, 44), 0x202020, 0),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/mobra_column.gds")
    parser.add_argument("--out", default="doc/mobra_column.png")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, 300, 1800)


if __name__ == "__main__":
    main()
