import os
import pya

# reads build/rx_core.gds and writes doc/rx_core.png
COLOURS = {
    (31, 0): 0xd8d8c0,   # nwell
    (1, 0): 0x40a040,    # activ
    (5, 0): 0xc03030,    # gatpoly
    (128, 0): 0xe08060,  # rsil body
    (8, 0): 0x3050c0,    # metal1
    (10, 0): 0xa060c0,   # metal2
    (30, 0): 0x30a0a0,   # metal3
    (50, 0): 0xc0a030,   # metal4
    (67, 0): 0x808080,   # metal5
    (36, 0): 0x60c0e0,   # mim
    (126, 0): 0xe0a0a0,  # topmetal1
}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(os.path.join("build", "rx_core.gds"), True)
for (layer, datatype), colour in COLOURS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (31, 1) else 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(os.path.join("doc", "rx_core.png"), 800, 640, 0, 0, 0, pya.DBox(), False)
