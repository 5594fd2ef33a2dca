"""Render a cell of a GDS to PNG for the documentation.

    $PYTHON_EXE flow/klayout/render_png.py IN.gds TOP OUT.png WIDTH_PX [labels]

Draws the kit layers the slice template talks about with fixed colours, so the
picture is the generated layout itself, not a drawing of it. With `labels`,
the pin labels of the top cell (the kit's label datatype 5 of li1, met1, met2
and met3) are written on the picture too.
"""
import sys
import klayout.db as db
import klayout.lay as lay

# layer/datatype -> (name, fill colour, dither pattern index)
LAYERS = [
    ((64, 20), "nwell", 0x8fd18f, 5),
    ((65, 20), "diff", 0x3cb371, 2),
    ((65, 44), "tap", 0x2e8b57, 2),
    ((66, 20), "poly", 0xd62728, 2),
    ((66, 44), "licon1", 0x111111, 0),
    ((67, 20), "li1", 0x9467bd, 3),
    ((67, 44), "mcon", 0x333333, 0),
    ((68, 20), "met1", 0x1f77b4, 4),
    ((68, 44), "via", 0x444444, 0),
    ((69, 20), "met2", 0xff7f0e, 6),
    ((69, 44), "via2", 0x555555, 0),
    ((70, 20), "met3", 0x17becf, 7),
    ((235, 4), "prBoundary", 0x000000, 1),
]

# Label layers: text only, drawn in black over the shapes.
LABELS = [((67, 5), "li1.label"), ((68, 5), "met1.label"), ((69, 5), "met2.label"), ((70, 5), "met3.label")]


def main(gds, top, out, width, labels=False):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(gds, True)
    cv = view.cellview(idx)
    cell = cv.layout().cell(top)
    if cell is None:
        sys.exit(f"{gds}: no cell {top}")
    view.select_cell(cell.cell_index(), idx)
    view.clear_layers()
    for (l, d), name, colour, dither in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{l}/{d}@{idx + 1}"
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = dither
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    if labels:
        view.set_config("text-color", "#000000")
        view.set_config("default-text-size", "0.25")
        for (l, d), name in LABELS:
            p = lay.LayerPropertiesNode()
            p.source = f"{l}/{d}@{idx + 1}"
            p.name = name
            p.frame_color = 0x000000
            p.fill_color = 0x000000
            p.dither_pattern = 1
            p.transparent = False
            view.insert_layer(view.end_layers(), p)
    view.max_hier()
    bbox = cell.dbbox()
    if labels:
        # room for the names of the right edge's pins
        bbox = bbox.enlarged(0.8, 0.1)
        view.zoom_box(bbox)
    else:
        view.zoom_fit()
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-6)))
    view.save_image(out, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6) or (len(sys.argv) == 6 and sys.argv[5] != "labels"):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), len(sys.argv) == 6)
