# =============================================================================
# picture.py: small PNG picture of a drawn cell's GDS
# =============================================================================
"""Render the top cell of a sky130 GDS into a PNG with KLayout.

Usage: $PYTHON_EXE layout/picture.py CELL.gds CELL.png [width]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ---- drawn layers, bottom to top ---------------------------------------------
# (gds layer, datatype, name, colour, dither pattern)
LAYERS = [
    (64, 18, "dnwell", 0x7f7fff, 1),
    (64, 20, "nwell", 0x9fbf3f, 1),
    (65, 20, "diff", 0x2fbf2f, 0),
    (65, 44, "tap", 0x1f7f1f, 0),
    (66, 20, "poly", 0xdf2f2f, 0),
    (66, 44, "licon", 0x202020, 0),
    (67, 20, "li1", 0x9f5fdf, 2),
    (67, 44, "mcon", 0x101010, 0),
    (68, 20, "met1", 0x3f6fff, 5),
    (68, 44, "via", 0x000000, 0),
    (69, 20, "met2", 0xff9f1f, 9),
    (69, 44, "via2", 0x000000, 0),
    (70, 20, "met3", 0x1fcfcf, 1),
    (70, 44, "via3", 0x000000, 0),
    (89, 44, "capm", 0xff5fbf, 1),
    (71, 20, "met4", 0xbf3fbf, 13),
]


def top_cell(layout, gds):
    """The only top cell, or else the one named after the file."""
    tops = layout.top_cells()
    if len(tops) == 1:
        return tops[0]
    stem = os.path.splitext(os.path.basename(gds))[0]
    for cell in tops:
        if cell.name == stem:
            return cell
    raise SystemExit(f"{gds}: {len(tops)} top cells and none is named {stem}")


def render(gds, png, width=480):
    """Draw every layer of LAYERS that the file holds, with its text labels."""
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")

    cellview = view.cellview(0)
    layout = cellview.layout()
    top = top_cell(layout, gds)
    cellview.cell = top
    view.clear_layers()
    drawn = 0
    for number, datatype, name, colour, dither in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
        drawn += 1
    if drawn == 0:
        raise SystemExit(f"{gds}: none of the drawn sky130 layers is present")

    # labels sit on the metal label purposes
    for number in (67, 68, 69, 70, 71):
        if layout.find_layer(number, 5) is not None:
            props = lay.LayerPropertiesNode()
            props.source = f"{number}/5@1"
            props.frame_color = 0x000000
            view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    width = int(argv[3]) if len(argv) == 4 else 480
    render(argv[1], argv[2], width)


if __name__ == "__main__":
    main(sys.argv)
