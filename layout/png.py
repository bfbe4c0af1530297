import argparse

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN, BOTTOM FIRST
STYLE = [
    ((64, 20), 0xd8d8d8, "nwell", 0),
    ((65, 20), 0x30a030, "diff", 0),
    ((65, 44), 0x208080, "tap", 0),
    ((66, 20), 0xd03030, "poly", 0),
    ((67, 20), 0x8050c0, "li1", 1),
    ((68, 20), 0x3070e0, "met1", 1),
    ((69, 20), 0xe0a020, "met2", 0),
    ((70, 20), 0xc02090, "met3", 0),
]


def picture(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    view.clear_layers()
    for (layer, datatype), colour, name, outline in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        # li1 and met1 are drawn as outlines, so that the devices under them stay visible
        node.dither_pattern = 1 if outline else 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()
    picture(options.gds, options.png, options.width)


if __name__ == "__main__":
    main()
