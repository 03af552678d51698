"""Clovane core layout plot"""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/core.gds"
PNG = "doc/plots/core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = 1000  # pixels a side

# Layers drawn, bottom to top; implants, markers and cuts would only hide the wiring.
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot_layout: {GDS} is missing (run make first)")
    print(f"plot_layout: rendering {GDS}", flush=True)
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()

    # show the conducting layers alone
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, SIZE, SIZE)
    print(f"plot_layout: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
