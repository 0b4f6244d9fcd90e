import sys
from pathlib import Path

from ogslice.cells import column_cell
from ogslice.cells.columns import DRAIN_Y, row_y
from ogslice.draw import Canvas, new_layout

CELL = "spacing_pair"
SCHEMATIC = Path(__file__).with_name("spacing_pair.cdl")

# the four storage nodes of a DICE cell, no drivers; each column pulls its node up and down
COLUMNS = {
    "S0": ("X1", "X3", "VSS X0", "VDD X0"),
    "S1": ("X2", "X0", "VSS X1", "VDD X1"),
    "S2": ("X3", "X1", "VSS X2", "VDD X2"),
    "S3": ("X0", "X2", "VSS X3", "VDD X3"),
}

# X0 at the left of row 0 and X2 at the right of row 1, two empty slots apart, and X1 and X3 the other way round
PARAMETERS = {
    "sites": 10,
    "columns": COLUMNS,
    "rows": (("S0", None, None, "S1"), ("S3", None, None, "S2")),
    "pins": {},
}


def drains(parameters=PARAMETERS):
    """{node: (x, y)} of each node's nmos drain contact, where the node's label goes."""
    layout = column_cell.planned(CELL, **parameters)
    found = {}
    for index, row in enumerate(layout.rows):
        for island in row.islands["nmos"]:
            for strip in island.strips:
                if strip.net != "VSS":
                    found[strip.net] = (strip.x, row_y(index, DRAIN_Y["nmos"]))
    return found


def build(path):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    canvas = Canvas(layout, cell)
    column_cell.draw(canvas, **PARAMETERS)
    # The four nodes are alike but for their names, so each carries a label, which the kit's LVS takes
    # as a port; without them its net matching could give any node the name of another.
    for node, (x, y) in drains().items():
        canvas.label("Metal1.text", node, x, y)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell


if __name__ == "__main__":
    build(sys.argv[1])
