import klayout.db as db

# absolute imports, so that `klayout -rm` can also run this file as a script
from ogslice.draw import Canvas, new_layout
from ogslice.primitives import PAIRS, contact_row, finger_stack, substrate_tap_ring, well_tap_ring

NAME = "ogslice"


def _choices(values):
    return [[value, value] for value in values]


class Primitive(db.PCellDeclarationHelper):
    """A PCell that draws one primitive function at the origin."""

    integers = ()

    def draw(self, canvas):
        raise NotImplementedError

    def coerce_parameters_impl(self):
        # KLayout passes a script's 3.0 for an integer parameter unchanged, so whole floats become ints.
        for name in self.integers:
            value = getattr(self, name)
            if isinstance(value, float) and value.is_integer():
                setattr(self, name, int(value))
        # A trial drawing on a scratch layout raises on a bad parameter. KLayout then skips
        # produce_impl, leaves the cell empty and shows the message.
        scratch = new_layout()
        self.draw(Canvas(scratch, scratch.create_cell("trial")))

    def produce_impl(self):
        # clear a partial drawing, so that a failed cell stays empty
        try:
            self.draw(Canvas(self.layout, self.cell))
        except Exception:
            self.cell.clear_shapes()
            raise


class FingerStack(Primitive):

    integers = ("fingers",)

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default="nmos", choices=_choices(("nmos", "pmos")))
        self.param("w", self.TypeDouble, "Finger width", default=0.44, unit="um")
        self.param("l", self.TypeDouble, "Gate length", default=0.13, unit="um")
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("gate_side", self.TypeString, "Gate contacts", default="low",
                   choices=_choices(("low", "high", "none")))
        self.param("shared", self.TypeBoolean, "Shared diffusions", default=True)
        self.param("custom_stubs", self.TypeBoolean, "Set the Metal1 stub ends", default=False)
        self.param("stub_low", self.TypeDouble, "Stub low end", default=0.0, unit="um")
        self.param("stub_high", self.TypeDouble, "Stub high end", default=0.44, unit="um")
        self.param("gate_gap", self.TypeDouble, "Gate pad gap", default=0.11, unit="um")
        self.param("implant", self.TypeBoolean, "pSD implant on pmos", default=True)

    def display_text_impl(self):
        return f"FingerStack({self.device} w={self.w} l={self.l} fingers={self.fingers})"

    def draw(self, canvas):
        stubs = (self.stub_low, self.stub_high) if self.custom_stubs else (None, None)
        finger_stack(canvas, self.device, self.w, l=self.l, fingers=self.fingers, gate_side=self.gate_side,
                     shared=self.shared, stub_low=stubs[0], stub_high=stubs[1], gate_gap=self.gate_gap,
                     implant=self.implant)


class TapRing(Primitive):

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width", default=1.92, unit="um")
        self.param("height", self.TypeDouble, "Height", default=1.50, unit="um")
        self.param("bar", self.TypeDouble, "Bar width", default=0.30, unit="um")
        self.param("side", self.TypeDouble, "Side width", default=0.15, unit="um")
        self.param("low_pitch", self.TypeDouble, "Low bar contact pitch", default=0.34, unit="um")
        self.param("high_pitch", self.TypeDouble, "High bar contact pitch", default=0.34, unit="um")

    def display_text_impl(self):
        return f"{type(self).__name__}({self.width} x {self.height})"


class SubstrateTapRing(TapRing):

    def __init__(self):
        super().__init__()
        self.param("kit_tap", self.TypeBoolean, "Kit ptap1 (Substrate and sub!)", default=True)

    def draw(self, canvas):
        substrate_tap_ring(canvas, 0.0, 0.0, self.width, self.height, bar=self.bar, side=self.side,
                           low_pitch=self.low_pitch, high_pitch=self.high_pitch, kit_tap=self.kit_tap)


class WellTapRing(TapRing):

    def __init__(self):
        super().__init__()
        self.param("middle_bar", self.TypeBoolean, "Middle bar", default=False)
        self.param("middle", self.TypeDouble, "Middle bar low edge", default=0.60, unit="um")
        self.param("middle_pitch", self.TypeDouble, "Middle bar contact pitch", default=0.34, unit="um")
        self.param("kit_tap", self.TypeBoolean, "Kit ntap1 (well)", default=True)

    def draw(self, canvas):
        well_tap_ring(canvas, 0.0, 0.0, self.width, self.height, bar=self.bar, side=self.side,
                      low_pitch=self.low_pitch, high_pitch=self.high_pitch,
                      middle=self.middle if self.middle_bar else None, middle_pitch=self.middle_pitch,
                      kit_tap=self.kit_tap)


class ContactRow(Primitive):

    integers = ("count",)

    def __init__(self):
        super().__init__()
        self.param("pair", self.TypeString, "Layer pair", default="activ", choices=_choices(PAIRS))
        self.param("length", self.TypeDouble, "Length", default=1.02, unit="um")
        self.param("pitch", self.TypeDouble, "Pitch (0 for the least)", default=0.0, unit="um")
        self.param("count", self.TypeInt, "Cuts (0 for as many as fit)", default=0)
        self.param("lower", self.TypeBoolean, "Lower layer", default=True)
        self.param("upper", self.TypeBoolean, "Upper layer", default=True)
        self.param("upper_height", self.TypeDouble, "Upper layer height (0 for the least)", default=0.0, unit="um")

    def display_text_impl(self):
        return f"ContactRow({self.pair} length={self.length})"

    def draw(self, canvas):
        # a row of no cuts is meaningless, so count 0 asks for as many as fit
        contact_row(canvas, self.pair, 0.0, self.length, 0.0, pitch=self.pitch, count=self.count or None,
                    lower=self.lower, upper=self.upper, upper_height=self.upper_height)


def register():
    """The ogslice library, registered with KLayout on the first call."""
    library = db.Library.library_by_name(NAME)
    if library is None:
        library = db.Library()
        library.description = "Radiation-tolerant slice primitives for IHP SG13G2"
        for declaration in (FingerStack, SubstrateTapRing, WellTapRing, ContactRow):
            library.layout().register_pcell(declaration.__name__, declaration())
        library.register(NAME)
    return library


register()
