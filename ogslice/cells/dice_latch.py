from ..primitives import contact_row, finger_stack
from ..slices import draw_frame
from ..template import slice_template, snap
from .columns import VIA_END, Column, Pin, diffusion_xs, gate_pin_side, plan

STUB = 0.13
PIN_LENGTH = 0.72


def make_columns(columns):
    made = {}
    for name, (kind, gate_n, gate_p, nets) in columns.items():
        column = Column(kind, gate_n, gate_p, name=name)
        if kind == "series_a":
            column.series_n, column.series_p = nets.split()
        else:
            column.drain = nets
        made[name] = column
    return made


def edge_pins(width, pins):
    t = slice_template()
    made = []
    for net, (side, y) in pins.items():
        x = t.data_pin_x if side == "left" else snap(width - t.data_pin_x)
        made.append(Pin(net, x, y, snap(y - PIN_LENGTH / 2), snap(y + PIN_LENGTH / 2)))
    return made


def draw_column(canvas, column, gate, left, right):
    """Both devices of a column, their rail ties and the gate pad reaching the pin's Metal2 column."""
    t = slice_template()
    rule = canvas.tech.rule
    for device, width, band, side, stub in (
            ("nmos", t.wn, t.nmos_band, "low", {"stub_high": snap(t.inner_p_bar.low - rule("M1.b"))}),
            ("pmos", t.wp, t.pmos_band, "high", {"stub_low": snap(t.inner_n_bar.high + rule("M1.b"))})):
        length = column.l_n if device == "nmos" else column.l_p
        stack = finger_stack(canvas, device, width, l=length, x=snap(gate - 0.34 - length / 2), y=band.low,
                             gate_side=side, gate_gap=t.gate_gap, implant=False, **stub)
        pad_left, pad_low, pad_right, pad_high = stack.gate_pad
        if gate_pin_side(column) == "left":
            canvas.box("Metal1", snap(left - VIA_END), pad_low, pad_left, pad_high)
        else:
            canvas.box("Metal1", pad_right, pad_low, snap(right + VIA_END), pad_high)
        # sources on the left diffusion reach the inner strap of their supply
        if column.kind in ("inv", "series_a"):
            if device == "nmos":
                canvas.box("Metal1", snap(left - STUB), stub["stub_high"], snap(left + STUB), t.inner_p_bar.low)
            else:
                canvas.box("Metal1", snap(left - STUB), t.inner_n_bar.high, snap(left + STUB), stub["stub_low"])


def draw_series_links(canvas, row, layout):
    """Metal1 bars that join a series_a column's right diffusion to the next column's left one."""
    t = slice_template()
    for index, column in enumerate(layout.rows[row][:-1]):
        after = layout.rows[row][index + 1]
        if column is None or column.kind != "series_a":
            continue
        if after is None or after.kind != "series_b":
            raise ValueError(f"column {column.name} needs a series_b column on its right")
        start = snap(diffusion_xs(layout.gate(index), column.l_n)[1] - STUB)
        end = snap(diffusion_xs(layout.gate(index + 1), after.l_n)[0] + STUB)
        contact_low = snap(t.nmos_band.low + canvas.tech.rule("Cnt.c"))
        canvas.box("Metal1", start, contact_low, end, snap(contact_low + t.contact))
        contact_high = snap(t.pmos_band.high - (t.wp - t.contact) / 2)
        canvas.box("Metal1", start, snap(contact_high - t.contact), end, contact_high)


def draw_routes(canvas, layout):
    half = 0.10
    for net, (extents, spans) in layout.tracks.items():
        for track, (low, high) in extents.items():
            canvas.box("Metal3", snap(low), snap(track - half), snap(high), snap(track + half))
        for x, intervals in spans.items():
            for low, high in intervals:
                canvas.box("Metal2", snap(x - half), snap(low), snap(x + half), snap(high))
                for track in extents:
                    if low - 1e-6 <= track - VIA_END and track + VIA_END <= high + 1e-6:
                        contact_row(canvas, "via2", snap(x - VIA_END), snap(x + VIA_END), track, count=1,
                                    lower=False, upper=False)


def draw(canvas, sites, columns, rows, pins, spine=None):
    t = slice_template()
    made = make_columns(columns)
    width = draw_frame(canvas, sites)
    layout = plan([[made[name] if name else None for name in row] for row in rows], sites, edge_pins(width, pins),
                  spine)
    for row, canvas_row in enumerate((canvas, canvas.mirrored(t.row_height))):
        for index, column in enumerate(layout.rows[row]):
            if column is None:
                continue
            gate = layout.gate(index)
            draw_column(canvas_row, column, gate, *diffusion_xs(gate, column.l_n))
        draw_series_links(canvas_row, row, layout)

    # Via1 under every pin but the edge ones
    for pin in layout.pins:
        if pin.low is None:
            contact_row(canvas, "via1", snap(pin.x - VIA_END), snap(pin.x + VIA_END), pin.y, count=1,
                        lower=False, upper=False)
    draw_routes(canvas, layout)

    # edge pins: Metal1 pin under a Metal2 stub, Via2 to the net's track
    rule = canvas.tech.rule
    for pin in layout.pins:
        if pin.low is None:
            continue
        # the Metal1 pin is only as tall as M1.d needs, to keep M1.b from the straps
        metal1_half = snap(rule("V1.a") / 2 + rule("V1.c"))
        metal1_reach = snap(0.43 / 2)
        metal1 = (snap(pin.x - metal1_half), snap(pin.y - metal1_reach), snap(pin.x + metal1_half),
                  snap(pin.y + metal1_reach))
        canvas.pin("Metal1", pin.net, *metal1)
        canvas.box("Metal1", *metal1)
        canvas.pin("Metal2", pin.net, snap(pin.x - 0.10), pin.low, snap(pin.x + 0.10), pin.high)
        canvas.box("Metal2", snap(pin.x - 0.10), pin.low, snap(pin.x + 0.10), pin.high)
        contact_row(canvas, "via1", snap(pin.x - VIA_END), snap(pin.x + VIA_END), pin.y, count=1, lower=False,
                    upper=False)
        tracks = [track for track in layout.tracks[pin.net][0] if pin.low < track < pin.high]
        for track in tracks:
            canvas.box("Metal3", snap(pin.x - 0.10), snap(track - VIA_END), snap(pin.x + 0.10),
                       snap(track + VIA_END))
            contact_row(canvas, "via2", snap(pin.x - VIA_END), snap(pin.x + VIA_END), track, count=1, lower=False,
                        upper=False)

    # clock spine
    if spine is None:
        return width
    spine_low = t.metal2_keepout
    spine_high = snap(t.slice_height - t.metal2_keepout)
    spine_left = snap(t.clock_spine_x - t.clock_spine_width / 2)
    spine_right = snap(t.clock_spine_x + t.clock_spine_width / 2)
    canvas.box("Metal3", spine_left, spine_low, spine_right, spine_high)
    canvas.pin("Metal3", spine, spine_left, spine_low, spine_right, spine_high)
    return width
