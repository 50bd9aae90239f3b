"""Render a GDS cell to a PNG with KLayout's Python module (generated figure for doc/)."""
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, back to front
LAYERS = [
    ("pwell", 64, 44, "#d0d0d0"),
    ("diffusion", 65, 20, "#3cb371"),
    ("tap", 65, 44, "#8fbc8f"),
    ("poly", 66, 20, "#d2222d"),
    ("poly resistor", 66, 13, "#ff8c00"),
    ("li", 67, 20, "#8a2be2"),
    ("met1", 68, 20, "#1e90ff"),
    ("met2", 69, 20, "#ff00ff"),
    ("met3", 70, 20, "#00ced1"),
    ("met4", 71, 20, "#daa520"),
]


def render(gds, png, width, height, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 9):
        sys.exit("usage: layout_png.py GDS PNG WIDTH HEIGHT [X1 Y1 X2 Y2]")
    box = [float(value) for value in sys.argv[5:9]] or None
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]), box)
