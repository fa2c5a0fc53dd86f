"""Picture of the drawn core: $PYTHON_EXE layout/render.py [GDS [PNG]]."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = 800

# layer, colour and stipple, drawn from the bottom up
STYLE = [
    ((64, 18), 0x909090, 1),   # dnwell, outline
    ((64, 20), 0xdcefdc, 0),   # nwell
    ((65, 20), 0x5cb85c, 0),   # diff
    ((65, 44), 0xb0a040, 0),   # tap
    ((66, 20), 0xd9534f, 0),   # poly
    ((89, 44), 0xc8c8c8, 0),   # capm
    ((69, 20), 0xc060c0, 2),   # met2
    ((70, 20), 0x1e9e9e, 9),   # met3
    ((71, 20), 0xe8900c, 5),   # met4
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "haaxo_core.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "haaxo_core_layout.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (number, datatype), colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
