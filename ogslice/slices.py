from .primitives import contact_row, finger_stack, substrate_tap_ring, well_tap_ring
from .template import slice_template, snap


def slice_width(sites):
    if not isinstance(sites, int) or sites < 1:
        raise ValueError(f"sites: {sites!r} is not a positive count")
    return snap(sites * slice_template().site_width)


def draw_frame(canvas, sites, kit_tap=False, pmos_implant=True, boundary=True):
    """Rails, guard rings, half-bar closures, NWell and implants of a slice `sites` wide."""
    t = slice_template()
    width = slice_width(sites)
    row1 = canvas.mirrored(t.row_height)
    for rows in (canvas, row1):
        substrate_tap_ring(rows, 0.0, t.vss_bar.low, width, snap(t.inner_p_bar.high - t.vss_bar.low),
                           bar=t.bar_width, side=t.half_bar_width, low_pitch=t.outer_pitch,
                           high_pitch=t.contact_pitch, kit_tap=kit_tap)
        if pmos_implant:
            rows.box("pSD", snap(t.half_bar_width + t.psd_tap_enclosure), t.pmos_implant.low,
                     snap(width - t.half_bar_width - t.psd_tap_enclosure), t.pmos_implant.high)
    well_tap_ring(canvas, 0.0, t.inner_n_bar.low, width, snap(t.row1(t.inner_n_bar).high - t.inner_n_bar.low),
                  bar=t.bar_width, side=t.half_bar_width, middle=t.vdd_bar.low, kit_tap=kit_tap)
    label_supplies(canvas, width)
    if boundary:
        canvas.box("prBoundary.boundary", 0.0, 0.0, width, t.slice_height)
    return width


def label_supplies(canvas, width):
    """A pin label on every rail and strap piece, since signoff joins labelled pieces only."""
    t = slice_template()
    for name, kind, band, outer in t.guard_bars():
        net = "VSS" if kind == "p" else "VDD"
        # An outer rail's pin covers only its half inside the slice. With pins across the slice edge, Magic's
        # lef write -pinonly made one of the two outer rails a port of its outer half alone.
        canvas.pin("Metal1", net, 0.0, max(band.low, 0.0), width, min(band.high, t.slice_height))


def device_pair(canvas, x, l=0.13, fingers=1):
    """One contacted NMOS and one contacted PMOS finger stack of row 0 at x, with stubs toward the straps."""
    t = slice_template()
    rule = canvas.tech.rule
    nmos = finger_stack(canvas, "nmos", t.wn, l=l, fingers=fingers, x=x, y=t.nmos_band.low, gate_side="low",
                        stub_high=snap(t.inner_p_bar.low - rule("M1.b")), gate_gap=t.gate_gap)
    pmos = finger_stack(canvas, "pmos", t.wp, l=l, fingers=fingers, x=x, y=t.pmos_band.low, gate_side="high",
                        stub_low=snap(t.inner_n_bar.high + rule("M1.b")), gate_gap=t.gate_gap, implant=False)
    return nmos, pmos
