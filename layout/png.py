"""Picture of a drawn layout, for the docs: python3 layout/png.py LAYOUT.gds OUT.png [x1 y1 x2 y2]."""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 GDS layers, drawing order from the substrate up
LAYERS = [
    ("NWell", (31, 0), 0x8080ff, 2),
    ("Activ", (1, 0), 0x00c000, 1),
    ("GatPoly", (5, 0), 0xff0000, 1),
    ("Metal1", (8, 0), 0x0000ff, 5),
    ("Metal2", (10, 0), 0xff00ff, 5),
    ("Metal3", (30, 0), 0x00cccc, 5),
    ("Metal4", (50, 0), 0xcccc00, 5),
    ("Metal5", (67, 0), 0xffa000, 5),
    ("MIM", (36, 0), 0xff8080, 5),
    ("TopMetal1", (126, 0), 0x8080ff, 5),
]


def picture(gds, png, window=None, width=1600, height=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, (layer, datatype), color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        raise SystemExit(__doc__)
    window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) == 7 else None
    picture(sys.argv[1], sys.argv[2], window)
