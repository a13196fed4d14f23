"""Picture of the drawn read column: build/layout/column.gds to doc/column.png."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "column.gds")
PNG = os.path.join(ROOT, "doc", "column.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# layers shown: nwell, diffusion/tap, poly, licon, li, mcon, met1 to met4 and their vias (GDS layer, datatype)
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(LYP)
    view.max_hier()
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 360, 1600)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
