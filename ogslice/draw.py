import klayout.db as db

from .tech import technology

DBU = 0.001


def nm(value):
    """Microns to database units, on the kit's 5 nm grid."""
    units = round(value / DBU)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm manufacturing grid")
    return units


class Canvas:
    """Draws boxes and labels in microns into one cell, through an optional mirror about y = axis."""

    def __init__(self, layout, cell, tech=None, mirror_axis=None):
        self.layout = layout
        self.cell = cell
        self.tech = tech or technology()
        self.mirror_axis = mirror_axis
        self._indexes = {}

    def mirrored(self, axis):
        """A canvas on the same cell that mirrors every y about `axis`."""
        other = Canvas(self.layout, self.cell, self.tech, axis)
        other._indexes = self._indexes
        return other

    def index(self, name):
        if name not in self._indexes:
            layer, datatype = self.tech.layer(name)
            self._indexes[name] = self.layout.layer(layer, datatype)
        return self._indexes[name]

    def _y(self, y):
        return y if self.mirror_axis is None else 2 * self.mirror_axis - y

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self._y(y1), self._y(y2)))
        xa, xb = sorted((x1, x2))
        if xb <= xa or yb <= ya:
            raise ValueError(f"empty box on {layer}: {x1}, {y1}, {x2}, {y2}")
        self.cell.shapes(self.index(layer)).insert(db.Box(nm(xa), nm(ya), nm(xb), nm(yb)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(nm(x), nm(self._y(y)))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """A pin shape with its text on the metal's text layer, the way the kit's cells mark ports, and again
        on its pin layer, which Magic reads as a port of the pin shape's size."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        self.label(f"{metal}.text", text, x, y)
        self.label(f"{metal}.pin", text, x, y)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout
