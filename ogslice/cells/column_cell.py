from ..checks.node_spacing import read_devices, sensitive_pairs
from ..primitives import contact_row
from ..slices import draw_frame, slice_width
from ..template import slice_template, snap
from . import CELLS
from .columns import BANDS, RAILS, VIA_END, WIRE_HALF, Pin, Spines, make_columns, plan, rules

PIN_LENGTH = 0.72


def edge_pins(width, pins):
    t = slice_template()
    made = []
    for net, (side, y) in pins.items():
        x = t.data_pin_x if side == "left" else snap(width - t.data_pin_x)
        made.append(Pin(net, x, y, snap(y - PIN_LENGTH / 2), snap(y + PIN_LENGTH / 2)))
    return made


def band_heights(canvas):
    """Row 0 heights of each band: Activ, contact, stubs, gate pad, poly pad and gate poly ends."""
    t = slice_template()
    rule = canvas.tech.rule
    contact = rule("Cnt.a")
    poly_enclosure = rule("Cnt.d")
    cap = rule("Gat.c")
    nmos_contact = snap(t.nmos_band.low + rule("Cnt.c"))
    pmos_contact = snap(t.pmos_band.high - (t.wp - contact) / 2)
    return {
        "nmos": {
            "activ": (t.nmos_band.low, t.nmos_band.high),
            "contact": (nmos_contact, snap(nmos_contact + contact)),
            "rail_stub": (nmos_contact, t.inner_p_bar.low),
            "drain_stub": (nmos_contact, snap(t.inner_p_bar.low - rule("M1.b"))),
            "pad": (t.nmos_gate_pad.low, t.nmos_gate_pad.high),
            "gate_contact": (t.nmos_gate_pad.low, snap(t.nmos_gate_pad.low + contact)),
            "poly_pad": (snap(t.nmos_gate_pad.low - poly_enclosure),
                         snap(t.nmos_gate_pad.low + contact + poly_enclosure)),
            "gate": (snap(t.nmos_gate_pad.low - poly_enclosure), snap(t.nmos_band.high + cap)),
        },
        "pmos": {
            "activ": (t.pmos_band.low, t.pmos_band.high),
            "contact": (snap(pmos_contact - contact), pmos_contact),
            "rail_stub": (t.inner_n_bar.high, pmos_contact),
            "drain_stub": (snap(t.inner_n_bar.high + rule("M1.b")), pmos_contact),
            "pad": (t.pmos_gate_pad.low, t.pmos_gate_pad.high),
            "gate_contact": (snap(t.pmos_gate_pad.high - contact), t.pmos_gate_pad.high),
            "poly_pad": (snap(t.pmos_gate_pad.high - contact - poly_enclosure),
                         snap(t.pmos_gate_pad.high + poly_enclosure)),
            "gate": (snap(t.pmos_band.low - cap), snap(t.pmos_gate_pad.high + poly_enclosure)),
        },
    }


def draw_band(canvas, row, band, heights):
    r = rules()
    h = heights[band]
    half = snap(r.length / 2)
    poly_half = snap(r.poly_pad / 2)
    for island in row.islands[band]:
        canvas.box("Activ", island.left, h["activ"][0], island.right, h["activ"][1])
        for strip in island.strips:
            if not strip.contacted:
                continue
            canvas.box("Cont", snap(strip.x - r.contact_half), h["contact"][0], snap(strip.x + r.contact_half),
                       h["contact"][1])
            stub = h["rail_stub"] if strip.net == RAILS[band] else h["drain_stub"]
            canvas.box("Metal1", snap(strip.x - r.stub_half), stub[0], snap(strip.x + r.stub_half), stub[1])
    for gate in row.gates[band]:
        for x, contact in zip(gate.xs, gate.contacts):
            canvas.box("GatPoly", snap(x - half), h["gate"][0], snap(x + half), h["gate"][1])
            canvas.box("GatPoly", snap(contact - poly_half), h["poly_pad"][0], snap(contact + poly_half),
                       h["poly_pad"][1])
            canvas.box("Cont", snap(contact - r.contact_half), h["gate_contact"][0],
                       snap(contact + r.contact_half), h["gate_contact"][1])
        canvas.box("Metal1", gate.pad[0], h["pad"][0], gate.pad[1], h["pad"][1])


def draw_routes(canvas, layout):
    for route in layout.routes.values():
        for box in route.metal2:
            canvas.box("Metal2", *box)
        for box in route.metal3:
            canvas.box("Metal3", *box)
        for x, track in route.vias:
            contact_row(canvas, "via2", snap(x - VIA_END), snap(x + VIA_END), track, count=1, lower=False,
                        upper=False)


def draw_edge_pins(canvas, layout):
    """Each edge pin: a Metal1 pin under a Metal2 stub, which the router's Via2 joins to a track, or which
    reaches on Metal1 to a Via1 inside another net's clock spine."""
    rule = canvas.tech.rule
    # the Metal1 pin is only as tall as M1.d needs, to keep M1.b from the straps
    metal1_half = snap(rule("V1.a") / 2 + rule("V1.c"))
    metal1_reach = snap(slice_template().gate_pad_width / 2)
    for pin in layout.pins:
        if pin.low is None:
            continue
        metal1 = (snap(pin.x - metal1_half), snap(pin.y - metal1_reach), snap(pin.x + metal1_half),
                  snap(pin.y + metal1_reach))
        canvas.pin("Metal1", pin.net, *metal1)
        canvas.box("Metal1", *metal1)
        if pin.reach is not None:
            low, high = sorted((pin.x, pin.reach))
            canvas.box("Metal1", snap(low - metal1_half), metal1[1], snap(high + metal1_half), metal1[3])
            contact_row(canvas, "via1", snap(pin.reach - VIA_END), snap(pin.reach + VIA_END), pin.y, count=1,
                        lower=False, upper=False)
        canvas.pin("Metal2", pin.net, snap(pin.x - WIRE_HALF), pin.low, snap(pin.x + WIRE_HALF), pin.high)
        canvas.box("Metal2", snap(pin.x - WIRE_HALF), pin.low, snap(pin.x + WIRE_HALF), pin.high)
        contact_row(canvas, "via1", snap(pin.x - VIA_END), snap(pin.x + VIA_END), pin.y, count=1, lower=False,
                    upper=False)


def draw_spines(canvas, spines, width):
    t = slice_template()
    low, high = t.metal2_keepout, snap(t.slice_height - t.metal2_keepout)
    for net, x in Spines.of(spines).placed(width):
        left = snap(x - t.clock_spine_width / 2)
        right = snap(x + t.clock_spine_width / 2)
        # no pin on the spine: the LEF's port is the edge pin, and the spine an obstruction
        canvas.box("Metal3", left, low, right, high)


def cell_pairs(name):
    """The sensitive pairs that the node spacing check derives from the cell's own schematic."""
    return sensitive_pairs(read_devices(CELLS / f"{name}.spice", name))


def planned(name, sites, columns, rows, pins, spines=(), sensitive=False, order=()):
    """The placement and routes of the cell `name` from its parameters."""
    made = make_columns(columns)
    separate = cell_pairs(name) if sensitive else ()
    return plan([[made[entry] if entry else None for entry in row] for row in rows], sites,
                edge_pins(slice_width(sites), pins), spines, separate, order)


def draw(canvas, sites, columns, rows, pins, spines=(), sensitive=False, order=()):
    t = slice_template()
    width = draw_frame(canvas, sites)
    layout = planned(canvas.cell.name, sites, columns, rows, pins, spines, sensitive, order)
    heights = band_heights(canvas)
    for index, row_canvas in enumerate((canvas, canvas.mirrored(t.row_height))):
        for band in BANDS:
            draw_band(row_canvas, layout.rows[index], band, heights)
    for pin in layout.pins:
        if pin.low is None:
            contact_row(canvas, "via1", snap(pin.x - VIA_END), snap(pin.x + VIA_END), pin.y, count=1,
                        lower=False, upper=False)
    draw_routes(canvas, layout)
    draw_edge_pins(canvas, layout)
    draw_spines(canvas, spines, width)
    return width
