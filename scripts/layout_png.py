"""Render a GDS file to a small PNG, one colour a layer."""

import argparse

from klayout import db, lay

# sky130 drawing layers, bottom to top
LAYERS = [
    ((64, 20), "nwell", "#8fbc8f"),
    ((65, 20), "diff", "#2e8b57"),
    ((65, 44), "tap", "#3cb371"),
    ((66, 20), "poly", "#cd3333"),
    ((67, 20), "li1", "#9370db"),
    ((68, 20), "met1", "#1e90ff"),
    ((69, 20), "met2", "#ff8c00"),
    ((70, 20), "met3", "#6b8e23"),
    ((89, 44), "capm", "#ff1493"),
    ((71, 20), "met4", "#20b2aa"),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um -> {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
