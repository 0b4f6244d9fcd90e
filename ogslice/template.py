import math
from dataclasses import dataclass
from functools import lru_cache

from .tech import technology


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


@dataclass(frozen=True)
class Band:
    low: float
    high: float

    @property
    def centre(self):
        return snap((self.low + self.high) / 2)

    @property
    def height(self):
        return snap(self.high - self.low)

    def mirrored(self, axis):
        return Band(snap(2 * axis - self.high), snap(2 * axis - self.low))


@dataclass(frozen=True)
class Template:
    """The slice template of doc/slice_template.rst. Row 0 values in microns; row 1 mirrors them about the VDD rail."""

    site_width: float
    slice_height: float
    row_height: float
    rail_width: float
    bar_width: float
    half_bar_width: float
    contact: float
    contact_space: float
    contact_pitch: float
    outer_pitch: float
    contact_edge: float
    psd_tap_enclosure: float
    psd_side_column: float
    nwell_tie_enclosure: float
    vss_bar: Band
    nmos_gate_pad: Band
    nmos_band: Band
    inner_p_bar: Band
    inner_p_implant: Band
    nwell_low: float
    inner_n_bar: Band
    pmos_implant: Band
    pmos_band: Band
    pmos_gate_pad: Band
    vdd_bar: Band
    wn: float
    wp: float
    gate_gap: float
    gate_pad_width: float
    stub_width: float
    device_keepout: float
    gate_keepout: float
    metal1_keepout: float
    metal2_keepout: float
    data_pin_pairs: tuple
    data_pin_x: float
    data_pin_width: float
    data_pin_length: float
    clock_spine_x: float
    clock_spine_width: float
    tap_vss_x: float
    tap_vdd_x: float
    tap_stripe_width: float

    @property
    def vdd_y(self):
        return self.row_height

    def row1(self, band):
        return band.mirrored(self.row_height)

    def bar_contacts(self, width, outer):
        """Least contact count on a bar of a slice `width` wide: floor(W / pitch), never below 1."""
        pitch = self.outer_pitch if outer else self.contact_pitch
        return max(1, math.floor(width / pitch + 1e-9))

    def gate_via_rows(self):
        """y centres of the reserved Via1 positions over the gate contact pads, both rows."""
        rows = [self.nmos_gate_pad.centre, self.pmos_gate_pad.centre]
        return tuple(sorted(rows + [snap(2 * self.row_height - y) for y in rows]))

    def guard_bars(self):
        """Every horizontal guard bar of a slice: (name, kind, band, outer)."""
        return (
            ("vss_low", "p", self.vss_bar, True),
            ("inner_p_0", "p", self.inner_p_bar, False),
            ("inner_n_0", "n", self.inner_n_bar, False),
            ("vdd", "n", self.vdd_bar, False),
            ("inner_n_1", "n", self.row1(self.inner_n_bar), False),
            ("inner_p_1", "p", self.row1(self.inner_p_bar), False),
            ("vss_high", "p", self.row1(self.vss_bar), True),
        )


@lru_cache(maxsize=None)
def slice_template(wn=0.30, wp=0.44):
    rule = technology().rule
    site_width = 0.48
    slice_height = 7.56
    row_height = slice_height / 2
    rail_width = 0.30

    # contacts and bars
    contact = rule("Cnt.a")
    contact_space = rule("Cnt.b")
    contact_pitch = snap(contact + contact_space)
    bar_width = snap(contact + 2 * rule("Cnt.c"))
    contact_edge = snap(contact_space / 2)
    half_bar_width = snap(bar_width / 2)
    psd_tap_enclosure = rule("pSD.c1")
    psd_side_column = rule("pSD.a")

    # vss bar under the rail
    vss_bar = Band(-bar_width / 2, bar_width / 2)

    # nmos gate pad, one Via1 tall, M1.b from the rail
    via_pad = snap(rule("V1.a") + 2 * rule("V1.c"))
    pad_low = snap(rail_width / 2 + rule("M1.b"))
    nmos_gate_pad = Band(pad_low, snap(pad_low + via_pad))

    # nmos band: contact row flush with its stub, M1.b above the gate pad
    gate_gap = snap(rule("M1.b") - rule("Cnt.c"))
    nmos_low = snap(nmos_gate_pad.high + gate_gap)
    nmos_band = Band(nmos_low, snap(nmos_low + wn))
    top = nmos_band.high

    # inner p+ bar: pSD.j from the nmos gate, Gat.c end cap plus Gat.d, Act.b
    implant_low = snap(top + rule("pSD.j"))
    bar_low = snap(max(implant_low + psd_tap_enclosure, top + rule("Gat.c") + rule("Gat.d"), top + rule("Act.b")))
    inner_p_bar = Band(bar_low, snap(bar_low + bar_width))
    inner_p_implant = Band(implant_low, snap(inner_p_bar.high + psd_tap_enclosure))

    # nwell edge and inner n+ bar
    nwell_low = snap(inner_p_bar.high + rule("NW.f"))
    nwell_tie_enclosure = rule("NW.e")
    inner_n_bar = Band(snap(nwell_low + nwell_tie_enclosure), snap(nwell_low + nwell_tie_enclosure + bar_width))

    # pmos band: pSD.d1 from the n+ bar, pSD.i around the gate
    pmos_implant_low = snap(inner_n_bar.high + rule("pSD.d1"))
    pmos_low = snap(pmos_implant_low + rule("pSD.i"))
    pmos_band = Band(pmos_low, snap(pmos_low + wp))

    # vdd bar and the mirrored pmos gate pad
    vdd_bar = Band(snap(row_height - bar_width / 2), snap(row_height + bar_width / 2))
    pmos_gate_pad = nmos_gate_pad.mirrored(row_height / 2)
    pmos_implant = Band(pmos_implant_low, snap(vdd_bar.low - rule("pSD.d1")))

    if pmos_band.high > snap(pmos_gate_pad.low - gate_gap):
        raise ValueError(f"row stack does not close: Wp = {wp} um leaves the pmos band above the gate pad row")
    if snap(pmos_band.high + rule("pSD.i")) > pmos_implant.high:
        raise ValueError(f"row stack does not close: pSD.i above the pmos band with Wp = {wp} um")

    # edge keep-outs: device Activ clear of the half-bar implant (pSD.d, pSD.c)
    device_keepout = snap(half_bar_width + psd_tap_enclosure + max(rule("pSD.d"), rule("pSD.c")))
    gate_keepout = snap(device_keepout + rule("Cnt.c") + contact + rule("Cnt.f"))
    metal1_keepout = snap(rule("M1.e") / 2)
    metal2_keepout = snap(rule("Mn.b") / 2)

    # data pins: Metal2 stubs centred in the edge sites, on Metal3 tracks, symmetric about the vdd rail
    data_pin_pairs = ((0.84, 6.72), (2.94, 4.62))
    data_pin_width = rule("Mn.a")
    data_pin_length = snap(math.ceil(rule("Mn.d") / data_pin_width / 0.005 - 1e-9) * 0.005)

    return Template(
        site_width=site_width,
        slice_height=slice_height,
        row_height=snap(row_height),
        rail_width=rail_width,
        bar_width=bar_width,
        half_bar_width=half_bar_width,
        contact=contact,
        contact_space=contact_space,
        contact_pitch=contact_pitch,
        outer_pitch=site_width,
        contact_edge=contact_edge,
        psd_tap_enclosure=psd_tap_enclosure,
        psd_side_column=psd_side_column,
        nwell_tie_enclosure=nwell_tie_enclosure,
        vss_bar=vss_bar,
        nmos_gate_pad=nmos_gate_pad,
        nmos_band=nmos_band,
        inner_p_bar=inner_p_bar,
        inner_p_implant=inner_p_implant,
        nwell_low=nwell_low,
        inner_n_bar=inner_n_bar,
        pmos_implant=pmos_implant,
        pmos_band=pmos_band,
        pmos_gate_pad=pmos_gate_pad,
        vdd_bar=vdd_bar,
        wn=wn,
        wp=wp,
        gate_gap=gate_gap,
        gate_pad_width=snap(math.ceil(rule("M1.d") / via_pad / 0.005 - 1e-9) * 0.005),
        stub_width=snap(contact + 2 * rule("M1.c1")),
        device_keepout=device_keepout,
        gate_keepout=gate_keepout,
        metal1_keepout=metal1_keepout,
        metal2_keepout=metal2_keepout,
        data_pin_pairs=data_pin_pairs,
        data_pin_x=snap(site_width / 2),
        data_pin_width=data_pin_width,
        data_pin_length=data_pin_length,
        clock_spine_x=snap(1.5 * site_width),
        clock_spine_width=rule("Mn.a"),
        tap_vss_x=0.36,
        tap_vdd_x=1.08,
        tap_stripe_width=0.40,
    )
