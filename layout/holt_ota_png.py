#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 640
HEIGHT = 820

# Text and marker layers clutter a picture this small.
HIDDEN = ("TEXT", "HeatTrans", "Substrate", "nBuLay", "ThickGateOx")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: holt_ota_png.py IN.gds OUT.png")
    gds, png = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        name = properties.name.split(".")[0] if properties.name else ""
        properties.visible = bool(properties.source_layer >= 0 and name not in HIDDEN)
        shown += properties.visible
        view.set_layer_properties(layer, properties)
        layer.next()
    if shown == 0:
        raise SystemExit("no layer of the .lyp is shown")

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
