import math

from ..primitives import contact_row, cut_positions
from ..slices import draw_frame
from ..template import slice_template, snap


def fill_rows(first, last, pitch):
    """Contact row centres from `first` at `pitch` that keep a full pitch clear of `last`."""
    rows = []
    y = snap(first + pitch)
    while y <= snap(last - pitch) + 1e-9:
        rows.append(y)
        y = snap(y + pitch)
    return rows


def via_stack(canvas, x, y, pad_length, top_layer_box):
    """Via1 to Via3 on one spot, with Metal2 and Metal3 pads along the strap."""
    rule = canvas.tech.rule
    cut = rule("V1.a")
    pad_height = snap(cut + 2 * rule("Vn.c1"))
    for pair in ("via1", "via2", "via3"):
        contact_row(canvas, pair, snap(x - pad_length / 2), snap(x + pad_length / 2), y, count=1, lower=False,
                    upper=pair != "via3", upper_height=pad_height)
    canvas.box("Metal4", *top_layer_box)


def draw(canvas, sites):
    t = slice_template()
    rule = canvas.tech.rule
    width = draw_frame(canvas, sites, kit_tap=True, pmos_implant=False)
    row1 = canvas.mirrored(t.row_height)
    columns = cut_positions(0.0, width, t.contact, t.contact_pitch)
    if len(columns) > rule("Cnt.b1_nr"):
        raise ValueError(f"sites: {sites} gives a contact array wider than Cnt.b1 allows at {t.contact_pitch} um")

    # substrate side of each row: solid p+ tap between the outer and inner bars
    for rows in (canvas, row1):
        rows.box("Activ", 0.0, t.vss_bar.high, width, t.inner_p_bar.low)
        rows.box("Substrate", 0.0, t.vss_bar.low, width, t.inner_p_bar.high)
        rows.box("pSD", 0.0, t.vss_bar.high, width, t.inner_p_bar.low)
        for y in fill_rows(t.vss_bar.centre, t.inner_p_bar.centre, t.contact_pitch):
            contact_row(rows, "activ", 0.0, width, y, pitch=t.contact_pitch, lower=False, upper=False)
        for left in columns:
            rows.box("Metal1", left, t.vss_bar.centre, snap(left + t.contact), t.inner_p_bar.centre)

    # well side: solid n+ tap from the row 0 inner bar to the row 1 inner bar
    n_low, n_high = t.inner_n_bar.low, t.row1(t.inner_n_bar).high
    canvas.box("Activ", 0.0, n_low, width, n_high)
    for rows in (canvas, row1):
        for y in fill_rows(t.inner_n_bar.centre, t.vdd_bar.centre, t.contact_pitch):
            contact_row(rows, "activ", 0.0, width, y, pitch=t.contact_pitch, lower=False, upper=False)
    for left in columns:
        canvas.box("Metal1", left, t.inner_n_bar.centre, snap(left + t.contact), t.row1(t.inner_n_bar).centre)

    # supply via stacks to the Metal4 pins
    stripe = t.tap_stripe_width
    pad_length = snap(math.ceil(rule("Mn.d") / snap(rule("V1.a") + 2 * rule("Vn.c1")) / 0.01 - 1e-9) * 0.01)
    # The stripes stop half of Mn.b short of the top and bottom edges, like the data pins: a tap and end
    # slice of the next row that sits a site or more to the side would otherwise meet them in a notch.
    low, high = t.metal2_keepout, snap(t.slice_height - t.metal2_keepout)
    vss_box = (snap(t.tap_vss_x - stripe / 2), low, snap(t.tap_vss_x + stripe / 2), high)
    vdd_box = (snap(t.tap_vdd_x - stripe / 2), low, snap(t.tap_vdd_x + stripe / 2), high)
    # VSS stacks land on the inner p+ straps, which Metal1 ties to the rails here, so that no
    # Metal2 or Metal3 crosses the cell's top or bottom edge into a stacked neighbour
    for y in (t.inner_p_bar.centre, t.row1(t.inner_p_bar).centre):
        via_stack(canvas, t.tap_vss_x, y, pad_length, vss_box)
    via_stack(canvas, t.tap_vdd_x, t.row_height, pad_length, vdd_box)
    canvas.pin("Metal4", "VSS", *vss_box)
    canvas.pin("Metal4", "VDD", *vdd_box)
    return width
