# Layout picture

import os
import sys

import pya

WIDTH = 1400
HEIGHT = 900

# Wells, diffusion, poly, metals and the MIM plate; implants and markers would hide the wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        sys.exit("core_png: give -rd gds=FILE -rd png=FILE, for the core or the four-channel top cell")
    if not os.path.isfile(gds):
        sys.exit(f"core_png: {gds} is missing; run make layout first")

    print(f"core_png: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                              "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # Hide every layer but the ones that show the floorplan
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layer, node)
        layer.next()

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"core_png: wrote {png} ({os.path.getsize(png) // 1024} kB)")


main()
