from ..slices import draw_frame
from ..template import slice_template, snap


def draw(canvas, sites):
    """Rails, guard bars with their contacts and half-bar closures, and NWell: a gap in a row keeps its guards."""
    t = slice_template()
    rule = canvas.tech.rule
    width = draw_frame(canvas, sites, pmos_implant=False)
    if width - 2 * t.half_bar_width >= rule("Act.b") - 1e-9:
        return width
    # one site leaves the two closures closer than Act.b, so they merge into one solid closure
    enclosure = rule("pSD.c1")
    for rows in (canvas, canvas.mirrored(t.row_height)):
        rows.box("Activ", 0.0, t.vss_bar.high, width, t.inner_p_bar.low)
        rows.box("pSD", 0.0, snap(t.vss_bar.high - enclosure), width, snap(t.inner_p_bar.low + enclosure))
        rows.box("Activ", 0.0, t.inner_n_bar.high, width, t.vdd_bar.low)
    return width
