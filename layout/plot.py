import os
import sys

import klayout.lay as lay

# LAYERS
# GDS layer, datatype, name, colour, stipple (KLayout's pattern index)
LAYERS = [
    (64, 20, "nwell", 0xb0d8b0, 0),
    (65, 20, "diff", 0x40a040, 0),
    (65, 44, "tap", 0x6a8a3a, 0),
    (66, 20, "poly", 0xd03030, 0),
    (67, 20, "li", 0x9a6ad0, 5),
    (68, 20, "met1", 0x3060e0, 5),
    (69, 20, "met2", 0xe09020, 9),
    (70, 20, "met3", 0x20a0b0, 13),
    (89, 44, "capm", 0xe05080, 2),
    (71, 20, "met4", 0x808080, 17),
    (69, 16, "met2 pin", 0x000000, 1),
    (70, 16, "met3 pin", 0x000000, 1),
    (69, 5, "met2 label", 0x000000, 1),
    (70, 5, "met3 label", 0x000000, 1),
    (71, 5, "met4 label", 0x000000, 1),
]


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"no layout {gds}; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-color", "#000000")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 900, 660)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
