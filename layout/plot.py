import os
import sys

import klayout.lay as lay

GDS = os.path.join("build", "layout", "costherm_opamp.gds")
PNG = os.path.join("doc", "opamp_layout.png")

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
    (69, 5, "met2 port", 0x000000, 1),
    (70, 5, "met3 port", 0x000000, 1),
]


def main():
    if not os.path.isfile(GDS):
        print(f"no layout {GDS}; run make layout first")
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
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
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 900, 660)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
