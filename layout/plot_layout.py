# ============================================================================
# plot_layout.py                PNG picture of a drawn cell
# ============================================================================

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, lowest first, with fill colour and stipple
SHOWN = [
    ((64, 18), 0xc8c8ff, 0), ((64, 20), 0xa8a8f0, 0), ((65, 20), 0x00a000, 0),
    ((65, 44), 0x40c040, 0), ((66, 20), 0xd00000, 0), ((89, 44), 0xf0c040, 0),
    ((70, 20), 0x30b0b0, 5), ((68, 20), 0x3060e0, 5), ((69, 20), 0xe070b0, 5),
    ((71, 20), 0x808000, 9),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for (layer, datatype), colour, stipple in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(arguments.png)), exist_ok=True)
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
