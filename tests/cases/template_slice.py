import sys

import klayout.db as db

from ogslice.cells import build_cell
from ogslice.draw import Canvas, new_layout, nm
from ogslice.slices import device_pair, draw_frame
from ogslice.template import slice_template

SITES = 4


def draw_test_slice(layout):
    t = slice_template()
    cell = layout.create_cell("template_slice")
    canvas = Canvas(layout, cell)
    draw_frame(canvas, SITES)
    x = t.device_keepout
    device_pair(canvas, x)
    device_pair(canvas.mirrored(t.row_height), x)
    return cell


def build(path):
    t = slice_template()
    layout = new_layout()
    top = layout.create_cell("template_placements")
    slice_cell = draw_test_slice(layout)
    tapend = build_cell(layout, "ogslice_tapend")
    width = SITES * t.site_width
    height = t.slice_height
    tap_width = tapend.bbox_per_layer(layout.layer(189, 4)).width() * layout.dbu
    gap = 10.0

    def place(cell, x, y, mirror_y=False, mirror_x=False):
        # MY mirrors about the slice's own left edge, then shifts it back into place
        if mirror_y:
            trans = db.Trans(db.Trans.M90, nm(x + cell_width(cell)), nm(y))
        elif mirror_x:
            trans = db.Trans(db.Trans.M0, nm(x), nm(y + height))
        else:
            trans = db.Trans(nm(x), nm(y))
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    def cell_width(cell):
        return width if cell is slice_cell else tap_width

    column = 0.0
    # alone
    place(slice_cell, column, 0.0)
    column += width + gap
    # abutted to itself
    place(slice_cell, column, 0.0)
    place(slice_cell, column + width, 0.0)
    column += 2 * width + gap
    # beside its mirror (MY)
    place(slice_cell, column, 0.0)
    place(slice_cell, column + width, 0.0, mirror_y=True)
    place(slice_cell, column + 2 * width, 0.0)
    column += 3 * width + gap
    # flipped (MX) and stacked on a shared VSS rail
    place(slice_cell, column, 0.0)
    place(slice_cell, column, height, mirror_x=True)
    place(slice_cell, column, 2 * height)
    column += width + gap
    # between tap/end slices, stacked and mirrored
    place(tapend, column, 0.0)
    place(slice_cell, column + tap_width, 0.0)
    place(tapend, column + tap_width + width, 0.0, mirror_y=True)
    place(tapend, column, height, mirror_x=True)
    place(slice_cell, column + tap_width, height, mirror_x=True)
    place(tapend, column + tap_width + width, height, mirror_x=True)
    layout.write(path)
    return top.name


if __name__ == "__main__":
    print(build(sys.argv[1]))
