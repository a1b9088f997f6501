# Layout plot

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom up: GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x9ec5e8),   # nwell
    (64, 18, 0x7a8fc0),   # deep nwell
    (65, 20, 0x6ab04c),   # diffusion
    (66, 20, 0xd9534f),   # poly
    (67, 20, 0xb0a0d0),   # li
    (68, 20, 0x4f81bd),   # met1
    (69, 20, 0xe0a030),   # met2
    (70, 20, 0x8ec07c),   # met3
    (89, 44, 0xc05050),   # MIM
    (71, 20, 0xa070c0),   # met4
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS as a small PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()

    print(f"plot_layout: reading {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit("plot_layout: no top cell")
    box = top.dbbox()
    print(f"plot_layout: {top.name} is {box.width():.2f} x {box.height():.2f} um")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for number, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number in (70, 71) else 0
        props.transparent = number in (70, 71, 89)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
