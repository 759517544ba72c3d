import sys

import klayout.lay as lay

GDS = "build/layout/snaptherm_osc.gds"
PNG = "doc/layout_osc.png"

# LAYERS SHOWN
# Drawn bottom to top, so the upper metals stay readable over the devices.
STYLE = [
    ("NWell", 31, 0, 0x9ec9e8, 2),
    ("Activ", 1, 0, 0x2e9e3f, 0),
    ("pSD", 14, 0, 0xc9a23a, 2),
    ("PolyRes", 128, 0, 0x7f4aa8, 1),
    ("GatPoly", 5, 0, 0xd23b3b, 0),
    ("Metal1", 8, 0, 0x3a62c9, 1),
    ("Metal2", 10, 0, 0xc93aa8, 1),
    ("Metal3", 30, 0, 0x3ab7c9, 1),
    ("Metal4", 50, 0, 0x8a8a3a, 1),
    ("Metal5", 67, 0, 0x5a5a5a, 2),
    ("TopMetal1", 126, 0, 0xe07b20, 2),
]


def main(gds=GDS, png=PNG, width="900"):
    width = int(width)
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
