"""Pictures of drawn blocks: build/layout/CELL.gds to doc/CELL.png.
Run: python3 layout/png.py [CELL [WIDTH HEIGHT]] (default: the column, 360 x 1600 pixels)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# layers shown: nwell, diffusion/tap, poly, licon, li, mcon, met1 to met4 and their vias (GDS layer, datatype)
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20)}


def main(cell="column", width=360, height=1600):
    gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
    png = os.path.join(ROOT, "doc", cell + ".png")
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LYP)
    view.max_hier()
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    args = sys.argv[1:]
    main(*args[:1], *(int(a) for a in args[1:3]))
