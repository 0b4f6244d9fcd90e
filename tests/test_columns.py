from itertools import combinations

import klayout.db as db
import pytest

from ogslice.cells import ROOT, build_cell, parameters
from ogslice.cells.column_cell import cell_pairs, edge_pins, planned
from ogslice.cells.columns import (PIN_ORIGIN, PIN_STEP, TRACKS, Grid, Pin, PlanError, make_columns, plan, plan_rows,
                                   rules, series_nets)
from ogslice.cells.router import Route, RouteError, Router, widened
from ogslice.checks.node_spacing import read_devices
from ogslice.draw import new_layout
from ogslice.slices import slice_width
from ogslice.template import slice_template, snap

LATCH = "ogslice_dice_latch_1"
SR_LATCH = "ogslice_dice_srlatch_1"
SPACE = 0.21


def latch_parameters():
    return parameters(LATCH).PARAMETERS


def one_row(table, order, sites=12, pins=()):
    columns = make_columns(table)
    return plan_rows([[columns[name] for name in order], []], sites, list(pins))


def strips(layout, band="nmos", row=0):
    return [[(strip.net, strip.x, strip.contacted) for strip in island.strips]
            for island in layout.rows[row].islands[band]]


def assert_spaced(routes, pins=()):
    """Every Metal2 and Metal3 box of one net keeps SPACE from those of every other net."""
    for layer in ("metal2", "metal3"):
        shapes = [(net, box) for net, route in routes.items() for box in getattr(route, layer)]
        if layer == "metal2":
            shapes += [(pin.net, (pin.x - 0.1, pin.low, pin.x + 0.1, pin.high)) for pin in pins if pin.low is not None]
        for (net_a, a), (net_b, b) in combinations(shapes, 2):
            if net_a == net_b:
                continue
            x_gap = max(b[0] - a[2], a[0] - b[2])
            y_gap = max(b[1] - a[3], a[1] - b[3])
            assert x_gap >= SPACE - 1e-6 or y_gap >= SPACE - 1e-6, f"{layer} of {net_a} {a} and {net_b} {b}"


def test_facing_drains_of_one_net_share_one_contacted_strip():
    layout = one_row({"A": ("IN", "IN", "VSS OUT", "VDD OUT"), "B": ("OUT", "OUT", "OUT VSS", "OUT VDD")}, "AB")
    assert [[net for net, _, _ in island] for island in strips(layout)] == [["VSS", "OUT", "VSS"]]
    (_, out, contacted), = [strip for strip in strips(layout)[0] if strip[0] == "OUT"]
    gates = layout.rows[0].positions
    assert contacted
    assert gates[1] - gates[0] >= rules().contacted - 1e-9
    # the contact keeps Cnt.f and half a contact from both gates
    assert gates[0] + rules().contacted / 2 - 1e-9 <= out <= gates[1] - rules().contacted / 2 + 1e-9


def test_facing_sources_share_one_strip_and_drains_do_not():
    layout = one_row({"A": ("IN", "IN", "OUT1 VSS", "OUT1 VDD"), "B": ("IN2", "IN2", "VSS OUT2", "VDD OUT2")}, "AB")
    assert [[net for net, _, _ in island] for island in strips(layout, "pmos")] == [["OUT1", "VDD", "OUT2"]]


def test_series_devices_share_an_uncontacted_strip_at_the_least_gate_spacing():
    table = {"A": ("DB", "DB", "VSS N1", "VDD P1"), "B": ("G", "GB", "N1 OUT", "P1 OUT")}
    layout = one_row(table, "AB")
    assert series_nets(list(make_columns(table).values()), set()) == {"N1", "P1"}
    for band in ("nmos", "pmos"):
        (island,) = strips(layout, band)
        assert [(net, contacted) for net, _, contacted in island][1] in (("N1", False), ("P1", False))
    gates = layout.rows[0].positions
    assert gates[1] - gates[0] == pytest.approx(rules().uncontacted)
    assert rules().uncontacted == pytest.approx(0.13 + 0.18)


def test_a_net_on_three_devices_is_contacted():
    table = {"A": ("I1", "I1", "VSS N1", "VDD P1"), "B": ("I2", "I2", "N1 OUT", "P1 OUT"),
             "C": ("N1", "P1", "VSS X", "VDD X")}
    layout = one_row(table, "ABC", sites=14)
    assert ("N1", True) in [(net, contacted) for net, _, contacted in strips(layout)[0]]


def test_facing_nets_that_differ_break_the_diffusion():
    layout = one_row({"A": ("I1", "I1", "VSS O1", "VDD O1"), "B": ("I2", "I2", "VSS O2", "VDD O2")}, "AB")
    islands = layout.rows[0].islands["nmos"]
    assert len(islands) == 2
    assert islands[1].left - islands[0].right >= 0.21 - 1e-9


def test_fingers_alternate_source_and_drain():
    layout = one_row({"A": ("IN", "IN", "VSS OUT VSS", "VDD OUT VDD", 2)}, "A")
    (island,) = strips(layout)
    assert [net for net, _, _ in island] == ["VSS", "OUT", "VSS"]
    gate = layout.rows[0].gates["nmos"][0]
    assert gate.xs[1] - gate.xs[0] == pytest.approx(rules().contacted)
    assert island[1][1] == pytest.approx((gate.xs[0] + gate.xs[1]) / 2)


def test_three_series_devices_place_with_the_middle_gate_further_apart():
    table = {"A": ("C", "C", "VSS N2", "VDD P1"), "B": ("B", "B", "N2 N1", "P1 OUT"),
             "C": ("A", None, "N1 OUT", None)}
    layout = one_row(table, "ABC")
    (island,) = strips(layout)
    assert [(net, contacted) for net, _, contacted in island] == [
        ("VSS", True), ("N2", False), ("N1", False), ("OUT", True)]
    gates = layout.rows[0].positions
    # the middle gate's pad needs M1.b to both neighbours' pads, so neither series strip keeps the least spacing
    assert gates[1] - gates[0] > rules().uncontacted + 1e-9
    assert gates[2] - gates[1] > rules().uncontacted + 1e-9
    pads = [gate.pad for gate in layout.rows[0].gates["nmos"]]
    assert all(right[0] - left[1] >= rules().pad_space - 1e-9 for left, right in zip(pads, pads[1:]))


def test_a_band_left_empty_breaks_its_diffusion_only():
    table = {"A": ("I1", "I1", "VSS O1", "VDD O1"), "B": ("I2", None, "O1 VSS", None),
             "C": ("I3", "I3", "VSS O3", "VDD O3")}
    layout = one_row(table, "ABC")
    assert [[net for net, _, _ in island] for island in strips(layout)] == [["VSS", "O1", "VSS", "O3"]]
    assert [[net for net, _, _ in island] for island in strips(layout, "pmos")] == [["VDD", "O1"], ["VDD", "O3"]]
    assert [gate.net for gate in layout.rows[0].gates["pmos"]] == ["I1", "I3"]
    islands = layout.rows[0].islands["pmos"]
    assert islands[1].left - islands[0].right >= 0.21 - 1e-9


def test_a_series_net_across_an_empty_band_fails():
    table = {"A": ("G1", "G1", "VSS N1", "VDD P1"), "B": ("G2", None, "N1 OUT", None),
             "C": ("G3", "G3", "OUT VSS", "P1 OUT")}
    with pytest.raises(PlanError, match="P1 ends a diffusion"):
        one_row(table, "ABC")


@pytest.mark.parametrize("entry, message", [
    (("IN", "IN", "VSS OUT", "VDD OUT", 0), "finger count"),
    (("IN", "IN", "VSS OUT VSS", "VDD OUT"), "lists 3 nets for 1 fingers"),
    (("IN", "IN", "VSS OUT"), "two gates, two net lists"),
    (("IN", None, "VSS OUT", "VDD OUT"), "pmos needs both a gate and its nets"),
    (("IN", "IN", None, "VDD OUT"), "nmos needs both a gate and its nets"),
    ((None, None, None, None), "holds no device"),
])
def test_garbled_column_entries_fail(entry, message):
    with pytest.raises(PlanError, match=message):
        make_columns({"A": entry})


def test_a_series_net_at_the_end_of_a_diffusion_fails():
    table = {"A": ("DB", "DB", "VSS N1", "VDD P1"), "B": ("G", "GB", "OUT N1", "OUT P1")}
    with pytest.raises(PlanError, match="ends a diffusion"):
        one_row(table, "AB")


def test_pins_lie_on_the_pin_grid():
    values = latch_parameters()
    layout = planned(LATCH, **values)
    grid = Grid(PIN_ORIGIN, PIN_STEP)
    assert all(grid.on(pin.x) for pin in layout.pins if pin.low is None)


# the pmos of the DB2 inverter shares VDD with the GATE_BA NAND's, so one diffusion holds both nets
CROWDED_ROW = ("NA1", "NA2", "D2", "W1A", "W1B", "W1B2", "W1A2", "W1C2", "S1", "OUT", "S2", "W2C2", "W2A2", "W2B2",
               "W2B", "W2A")


def test_sensitive_pair_never_shares_a_diffusion():
    values = dict(latch_parameters())
    values["rows"] = (values["rows"][0], CROWDED_ROW)
    with pytest.raises(PlanError, match="joins DB2 and GATE_BA, a sensitive pair"):
        planned(LATCH, **values)


def test_the_same_order_places_without_the_pairs():
    values = dict(latch_parameters())
    values["rows"] = (values["rows"][0], CROWDED_ROW)
    columns = make_columns(values["columns"])
    rows = [[columns[name] if name else None for name in row] for row in values["rows"]]
    plan_rows(rows, values["sites"], edge_pins(slice_width(values["sites"]), values["pins"]))


def test_latch_pairs_come_from_its_schematic():
    pairs = cell_pairs(LATCH)
    assert len(pairs) == 112 and ("X0", "X2") in pairs


def test_too_narrow_a_cell_fails():
    values = dict(latch_parameters())
    values["sites"] -= 2
    with pytest.raises(PlanError, match="too narrow"):
        planned(LATCH, **values)


def test_edge_pin_outside_another_nets_spine_reaches_inside_on_metal1():
    # the clock spine's Metal3 stands between a left edge pin and the columns, so the pin's Metal1 runs under it
    table = {"A": ("IN", "IN", "VSS OUT", "VDD OUT")}
    columns = make_columns(table)
    pins = edge_pins(slice_width(8), {"IN": ("left", 0.84)})
    layout = plan([[columns["A"]], []], 8, pins, ("GATE",))
    (pin,) = [pin for pin in layout.pins if pin.low is not None]
    keep_left = snap(slice_template().clock_spine_x + slice_template().clock_spine_width / 2 + SPACE)
    assert pin.reach == snap(PIN_ORIGIN + 4 * PIN_STEP) and pin.reach - 0.145 >= keep_left - 1e-9
    assert min(box[0] for box in layout.routes["IN"].metal3) >= keep_left - 1e-6
    # the spine's own net reaches its edge pin from the spine, past the keep-out
    layout = plan([[columns["A"]], []], 8, pins, ("IN",))
    assert set(layout.routes) == {"IN", "OUT"}
    assert all(pin.reach is None for pin in layout.pins)


def test_second_spine_keeps_other_metal3_left_of_its_column():
    table = {"A": ("IN", "IN", "VSS OUT", "VDD OUT"), "B": ("CLK", "CLK", "VSS CB", "VDD CB")}
    columns = make_columns(table)
    width = slice_width(10)
    pins = edge_pins(width, {"IN": ("right", 2.94), "OUT": ("right", 6.72), "CLK": ("right", 0.84)})
    layout = plan([[columns["A"], columns["B"]], []], 10, pins, (None, "CLK"))
    keep_right = snap(width - slice_template().clock_spine_x - slice_template().clock_spine_width / 2 - SPACE)
    reaches = {pin.net: pin.reach for pin in layout.pins if pin.low is not None}
    assert reaches["CLK"] is None and reaches["IN"] == reaches["OUT"] <= keep_right - 0.145 + 1e-9
    for net, route in layout.routes.items():
        if net != "CLK":
            assert max((box[2] for box in route.metal3), default=0.0) <= keep_right + 1e-6, net
    assert_spaced(layout.routes, layout.pins)


def test_more_than_two_spines_fail():
    columns = make_columns({"A": ("IN", "IN", "VSS OUT", "VDD OUT")})
    with pytest.raises(PlanError, match="at most two clock spines"):
        plan([[columns["A"]], []], 8, [], ("A", "B", "C"))


def test_unroutable_order_fails_naming_the_net():
    values = dict(latch_parameters())
    # X2's drivers moved to the left of row 1, under X0's; the latch's nets then crowd the rail channel past repair
    values["rows"] = (values["rows"][0], ("S2", "W2B", "W2A", "D2", "NA1", "NA2", "W1A", "W1B", "S1", "OUT"))
    with pytest.raises(RouteError, match=r"^net \w+: finds no free path") as error:
        planned(LATCH, **values)
    nets = {net for device in read_devices(ROOT / "cells" / f"{LATCH}.spice", LATCH)
            for net in (device.drain, device.gate, device.source)}
    assert error.value.net in nets


def test_router_repeats():
    values = latch_parameters()
    first = planned(LATCH, **values).routes
    second = planned(LATCH, **values).routes
    assert first == second


def test_latch_routes_are_spaced_and_complete():
    values = latch_parameters()
    layout = planned(LATCH, **values)
    assert_spaced(layout.routes, layout.pins)
    assert {pin.net for pin in layout.pins} == set(layout.routes)
    t = slice_template()
    keep_left = snap(t.clock_spine_x + t.clock_spine_width / 2 + SPACE)
    keep_right = snap(layout.width - keep_left)
    left, right = values["spines"]
    for net, route in layout.routes.items():
        if net != left:
            assert min(box[0] for box in route.metal3) >= keep_left - 1e-6, net
        if net != right:
            assert max((box[2] for box in route.metal3), default=0.0) <= keep_right + 1e-6, net


def test_router_crossing_nets_on_one_lane_use_two_tracks():
    pins = [Pin("A", 2.0, 0.435), Pin("A", 2.0, 7.125), Pin("B", 2.0, 3.345), Pin("B", 2.0, 4.215)]
    lanes = [snap(0.355 + 0.205 * k) for k in range(30)]
    routes = Router(pins, TRACKS, lanes, 8.0).solve()
    assert set(routes) == {"A", "B"}
    assert_spaced(routes)


def test_latch_drawing_keeps_metal_off_the_edges():
    layout = new_layout()
    cell = build_cell(layout, LATCH)
    sites = latch_parameters()["sites"]
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(189, 4)))
    assert boundary.bbox() == db.Box(0, 0, sites * 480, 7560)
    inside = db.Region(db.Box(105, 105, sites * 480 - 105, 7455))
    for layer in ((10, 0), (30, 0)):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        assert not metal.is_empty()
        assert (metal - inside).is_empty(), f"{layer} within 0.105 um of an edge"


def test_sr_latch_pin_nets_cover_the_space_between_close_via2s():
    # Magic reads two Via2 cuts a track apart as one via, with Metal3 between them, when it writes the LEF
    layout = planned(SR_LATCH, **parameters(SR_LATCH).PARAMETERS)
    assert_spaced(layout.routes, layout.pins)
    edge_nets = {pin.net for pin in layout.pins if pin.low is not None}
    pairs = 0
    for net, route in layout.routes.items():
        for index, a in enumerate(route.vias):
            for b in route.vias[index + 1:]:
                if abs(a[0] - b[0]) > 1e-9 or abs(a[1] - b[1]) > 0.41 + 1e-9 or net not in edge_nets:
                    continue
                pairs += 1
                between = (a[0] - 0.1, min(a[1], b[1]), a[0] + 0.1, max(a[1], b[1]))
                for layer in ("metal2", "metal3"):
                    assert any(box[0] <= between[0] + 1e-9 and box[1] <= between[1] + 1e-9 and
                               box[2] >= between[2] - 1e-9 and box[3] >= between[3] - 1e-9
                               for box in getattr(route, layer)), (net, a, b, layer)
    assert pairs >= 1


def wide_case(run, offset=0.41):
    """A router whose net A holds two wires half a lane apart from y = 4 to 7, wide metal, and whose net B runs
    a wire `offset` from A's nearer wire for `run` um beside it."""
    router = Router([], TRACKS, [], 8.0)
    routes = {"A": Route(metal2=[(2.51, 4.0, 2.71, 7.0), (2.715, 4.0, 2.915, 7.0), (2.71, 4.0, 2.715, 7.0)]),
              "B": Route(metal2=[(snap(2.51 - offset - 0.2), 4.0, snap(2.51 - offset), 4.0 + run)])}
    router.nets = ["A", "B"]
    return router, routes


@pytest.mark.parametrize("run, offset, clash", [(1.01, 0.21, True), (0.99, 0.21, False), (3.0, 0.24, False),
                                                (3.0, 0.235, True)])
def test_wide_metal_keeps_mn_e_beside_a_long_run(run, offset, clash):
    router, routes = wide_case(run, offset)
    found = router.wide_clash(routes)
    assert (found is not None) is clash
    if clash:
        assert found[0] == "A" and found[1] == (2.51, 4.0, 2.915, 7.0)


def test_wires_of_one_net_narrower_than_mn_e_w_are_not_wide():
    router, routes = wide_case(3.0, 0.21)
    routes["A"].metal2 = routes["A"].metal2[:1]
    assert router.wide_clash(routes) is None


@pytest.mark.parametrize("low, high", [(4.205, 4.36), (4.2, 4.355), (1.0, 1.1)])
def test_notch_fill_is_at_least_one_wire_wide(low, high):
    start, end = widened(low, high)
    assert end - start >= 0.2 - 1e-9
    assert start <= low and end >= high
    assert abs(start / 0.005 - round(start / 0.005)) < 1e-6 and abs(end / 0.005 - round(end / 0.005)) < 1e-6
