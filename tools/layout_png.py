"""layout_png: the datasheet's picture of a drawn leaf, from the GDS that make layout builds.

Usage: python3 tools/layout_png.py [GDS] [PNG]   ($PYTHON_EXE, which has the klayout module;
the CSA core's by default)
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/mca_csa_core.gds"
PNG = "doc/img/mca_csa_core_layout.png"
WIDTH = 800

# (layer, datatype, name, colour, dither pattern); m5 as an outline so the array shows through
LAYERS = [
    (64, 20, "nwell", 0xd8c8a8, 1),
    (65, 20, "diff", 0x3c9c3c, 2),
    (65, 44, "tap", 0x6cc06c, 2),
    (66, 20, "poly", 0xd02020, 0),
    (67, 20, "li1", 0x9a5ad0, 8),
    (68, 20, "met1", 0x2a6fd6, 8),
    (69, 20, "met2", 0xd68a1e, 8),
    (70, 20, "met3", 0x1eb0b0, 9),
    (89, 44, "capm", 0x8a6a2a, 3),
    (71, 20, "met4", 0x9a9a20, 10),
    (72, 20, "met5", 0x303030, 1),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]  # the ports' texts


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no {gds} (run make layout first)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.5")
    cv = view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for ln, dt, name, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{ln}/{dt}@{cv + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = ln != 72
        if ln == 72:
            node.dither_pattern = 1
            node.frame_color = 0x303030
            node.width = 1
        view.insert_layer(view.end_layers(), node)
    for ln, dt in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{ln}/{dt}@{cv + 1}"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, height)
    print(f"layout_png: wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
