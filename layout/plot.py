import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern
LAYERS = [
    ("64/20", 0xB0B0B0, 1, "nwell"),
    ("65/20", 0x2E9E3E, 5, "diffusion"),
    ("65/44", 0x1E6E2E, 9, "tap"),
    ("66/20", 0xD02020, 2, "poly"),
    ("66/44", 0x000000, 0, "contact"),
    ("67/20", 0x8A5A9E, 3, "local interconnect"),
    ("68/20", 0x2060D0, 6, "metal1"),
    ("68/44", 0x101010, 0, "via1"),
    ("69/20", 0xE0A000, 7, "metal2"),
]


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    view.set_config("cell-box-color", "#000000")
    view.set_config("cell-box-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for source, colour, pattern, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    # port names
    for source in ("68/5", "69/5"):
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 760)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
