"""Renders a GDS to a small PNG with KLayout: $PYTHON_EXE layout/plot.py IN.gds OUT.png"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern, name
STYLE = [
    ((64, 20), 0x8080ff, 5, "nwell"), ((65, 20), 0x00cc66, 0, "diff"), ((65, 44), 0x66aa00, 0, "tap"),
    ((75, 20), 0xcc9900, 5, "thick oxide"), ((66, 20), 0xff4040, 0, "poly"), ((67, 20), 0xcc66ff, 5, "li"),
    ((68, 20), 0x3399ff, 5, "met1"), ((69, 20), 0xff66cc, 5, "met2"), ((70, 20), 0x00cccc, 5, "met3"),
    ((71, 20), 0xffcc00, 5, "met4"), ((89, 44), 0x996633, 1, "capm"),
]


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
