# Layout plots

import os
import sys

import pya

LEAVES = ["rarray", "sense_hp", "sense_core", "core"]
WIDTH = 1000
LIMIT_BYTES = 150_000

# Drawing layers shown; implants, cuts and markers other than these stay hidden
SHOWN = {
    (64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
    (68, 20), (68, 13), (69, 20), (69, 13), (70, 20), (70, 13), (71, 20), (89, 44), (86, 20), (75, 20),
    (68, 5), (69, 5), (70, 5), (71, 5),
}
OUTLINED = {(64, 20), (64, 18), (75, 20), (86, 20), (89, 44)}


def source_layer(props):
    text = props.source.split("@")[0]
    try:
        layer, datatype = text.split("/")
        return int(layer), int(datatype)
    except ValueError:
        return None


def plot(name, properties):
    gds = os.path.join("build", "gds", f"{name}.gds")
    png = os.path.join("doc", f"layout_{name}.png")
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} is missing; run make layout first")

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0")
    view.set_config("default-font-size", "3")
    view.set_config("apply-text-trans", "false")
    view.max_hier()

    # Hide all but the drawing layers
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = source_layer(props) in SHOWN
        if source_layer(props) in OUTLINED:
            props.dither_pattern = 1
        view.set_layer_properties(layers, props)
        layers.next()

    # Size the picture to the cell's aspect
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
    size = os.path.getsize(png)
    print(f"plot: {png} {WIDTH} x {height} px, {size / 1000:.0f} kB")
    if size > LIMIT_BYTES:
        sys.exit(f"plot: {png} is {size} bytes, over the {LIMIT_BYTES} limit")


# Plot each drawn leaf and the floor plan
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
for leaf in LEAVES:
    plot(leaf, properties)
