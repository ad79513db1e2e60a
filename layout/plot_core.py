# Liltrim core picture
#
# Generates doc/images/liltrim_core.png from the built GDS (make layout-image).

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "nwell", 0xd0e0ff, 9),
    ("65/20", "diffusion", 0x20a020, 0),
    ("66/20", "poly", 0xd02020, 0),
    ("67/20", "li", 0x8060c0, 9),
    ("68/20", "metal1", 0x3050ff, 9),
    ("69/20", "metal2", 0xd060d0, 9),
    ("70/20", "metal3", 0x20b0b0, 9),
    ("71/20", "metal4", 0xc0a000, 9),
    ("89/44", "capm", 0x606060, 9),
]


def main(gds, png):
    print(f"plot_core: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for source, name, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    view.save_image_with_options(png, 1400, 420, 0, 0, 0.0, db.DBox(), False)
    print(f"plot_core: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
