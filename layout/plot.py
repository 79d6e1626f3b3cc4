# Draws doc/plots/mixer_core.png from build/gds/mixer_core.gds (run layout/core.py first)
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "mixer_core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "mixer_core.png")

# drawn layers, bottom first, with fill colours
STYLE = [
    ("nwell", 64, 20, 0xd0d0a0),
    ("diff", 65, 20, 0x30a030),
    ("tap", 65, 44, 0x206020),
    ("poly", 66, 20, 0xd03030),
    ("rpm", 86, 20, 0xf0b0b0),
    ("li", 67, 20, 0x9060c0),
    ("met1", 68, 20, 0x3070f0),
    ("met2", 69, 20, 0xe0a020),
    ("met3", 70, 20, 0x20b0b0),
    ("capm", 89, 44, 0x606060),
    ("met4", 71, 20, 0xa0a0a0),
]


def main():
    if not os.path.exists(GDS):
        print(f"plot: {GDS} is missing; run layout/core.py first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.clear_layers()
    for name, layer, datatype, colour in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 1100, 520)
    print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
