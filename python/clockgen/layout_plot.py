"""Picture of a drawn layout: python layout_plot.py LAYOUT.gds OUT.png [WIDTH]."""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer/datatype, fill colour, frame colour, dither pattern, drawn last on top
LAYERS = [
    ((64, 20), 0x808080, 0x606060, 9, "nwell"),
    ((65, 20), 0x00cc66, 0x00cc66, 5, "diff"),
    ((65, 44), 0x00cc66, 0x008844, 0, "tap"),
    ((66, 20), 0xff0000, 0xff0000, 5, "poly"),
    ((66, 44), 0xffffff, 0xffffff, 0, "licon"),
    ((67, 20), 0xd9a3ff, 0xb070f0, 9, "li1"),
    ((68, 20), 0x3366ff, 0x3366ff, 9, "met1"),
    ((69, 20), 0xff00ff, 0xff00ff, 9, "met2"),
    ((70, 20), 0x00cccc, 0x00aaaa, 9, "met3"),
    ((71, 20), 0xffcc00, 0xffaa00, 9, "met4"),
    ((89, 44), 0x996633, 0x663300, 1, "capm"),
    ((72, 20), 0x00aa00, 0x008800, 9, "met5"),
]


def render(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.01)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
