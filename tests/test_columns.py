from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from ogslice.cells import build_cell, parameters
from ogslice.cells.columns import Pin, Router, plan, stretched
from ogslice.cells.dice_latch import edge_pins, make_columns
from ogslice.draw import new_layout
from ogslice.slices import slice_width
from ogslice.template import slice_template, snap

SCHEMATIC = Path(__file__).parents[1] / "cells" / "ogslice_dice_latch_1.spice"
SPACE = 0.21
WIDTH = 0.20
TRACKS = [snap(0.25 + 0.41 * k) for k in range(18)]
# gate pad pins of row 0 and, mirrored about the VDD rail, of row 1
NMOS_GATE, PMOS_GATE = 0.435, 3.345
UPPER_PMOS_GATE, UPPER_NMOS_GATE = 4.215, 7.125


def assert_spaced(routes, pins=()):
    """Every Metal2 drop and Metal3 track of one net keeps SPACE from those of every other net.

    Shapes are compared as drawn, WIDTH wide about their x or track, so drops on nearby columns count
    as well as drops on the same column. Edge pins add their Metal2 stubs.
    """
    metal2 = []
    metal3 = []
    for net, (extents, spans) in routes.items():
        for x, intervals in spans.items():
            for low, high in intervals:
                metal2.append((net, x - WIDTH / 2, low, x + WIDTH / 2, high))
        for track, (low, high) in extents.items():
            metal3.append((net, low, track - WIDTH / 2, high, track + WIDTH / 2))
    for pin in pins:
        if pin.low is not None:
            metal2.append((pin.net, pin.x - WIDTH / 2, pin.low, pin.x + WIDTH / 2, pin.high))
    for layer, shapes in (("Metal2", metal2), ("Metal3", metal3)):
        for a, b in combinations(shapes, 2):
            if a[0] == b[0]:
                continue
            x_gap = max(b[1] - a[3], a[1] - b[3])
            y_gap = max(b[2] - a[4], a[2] - b[4])
            assert x_gap >= SPACE - 1e-6 or y_gap >= SPACE - 1e-6, f"{layer} of {a} and {b} closer than {SPACE}"


def assert_clear_of_spine(routes, keep_left, spine_nets):
    for net, (extents, _) in routes.items():
        if net in spine_nets:
            continue
        for track, (low, _) in extents.items():
            assert low >= keep_left - 1e-6, f"{net} on track {track} reaches {low}, left of {keep_left}"


def tracks_of(routes, net):
    return routes[net][0]


def dice_parameters():
    return parameters("ogslice_dice_latch_1").PARAMETERS


def dice_plan(sites=None):
    values = dice_parameters()
    sites = sites or values["sites"]
    made = make_columns(values["columns"])
    rows = [[made[name] if name else None for name in row] for row in values["rows"]]
    return plan(rows, sites, edge_pins(slice_width(sites), values["pins"]), values["spine"])


def schematic_nets():
    nets = set()
    for line in SCHEMATIC.read_text().splitlines():
        if line[:1].upper() == "X":
            nets.update(line.split()[1:5])
    return nets


def keep_left():
    t = slice_template()
    return snap(t.clock_spine_x + t.clock_spine_width / 2 + SPACE)


def test_short_interval_grows_about_its_middle():
    low, high = stretched(1.0, 1.2)
    assert high - low == pytest.approx(0.72)
    assert (low + high) / 2 == pytest.approx(1.1)


def test_long_interval_is_unchanged():
    assert stretched(1.0, 2.0) == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("low, high", [(0.2, 0.4), (0.05, 1.0)], ids=["short", "long"])
def test_interval_near_the_bottom_moves_up(low, high):
    assert slice_template().metal2_keepout == 0.105
    moved_low, moved_high = stretched(low, high)
    assert moved_low == pytest.approx(0.105)
    assert moved_high - moved_low == pytest.approx(max(0.72, high - low))


@pytest.mark.parametrize("low, high", [(7.2, 7.4), (6.56, 7.51)], ids=["short", "long"])
def test_interval_near_the_top_moves_down(low, high):
    assert slice_template().slice_height == 7.56
    moved_low, moved_high = stretched(low, high)
    assert moved_high == pytest.approx(7.56 - 0.105)
    assert moved_high - moved_low == pytest.approx(max(0.72, high - low))


def interleaved_pins(x_a, x_b):
    return [Pin("A", x_a, NMOS_GATE), Pin("A", x_a, UPPER_PMOS_GATE),
            Pin("B", x_b, PMOS_GATE), Pin("B", x_b, UPPER_NMOS_GATE)]


@pytest.mark.parametrize("jumpers", [[], [3.0], [1.0, 3.0, 4.0]], ids=["none", "one", "three"])
def test_interleaved_nets_on_one_column_keep_apart(jumpers):
    routes = Router(interleaved_pins(2.0, 2.0), TRACKS, jumpers, 0.0, {}).solve()
    if routes is None:
        return
    assert_spaced(routes)
    # one track each would run both drops across the middle of the column
    assert len(tracks_of(routes, "A")) + len(tracks_of(routes, "B")) > 2


def test_interleaved_nets_route_with_free_columns():
    routes = Router(interleaved_pins(2.0, 2.0), TRACKS, [1.0, 3.0, 4.0], 0.0, {}).solve()
    assert routes is not None
    assert set(routes) == {"A", "B"}


def test_interleaved_nets_without_a_jumper_column_do_not_route():
    assert Router(interleaved_pins(2.0, 2.0), TRACKS, [], 0.0, {}).solve() is None


def test_nets_on_different_columns_route():
    routes = Router(interleaved_pins(2.0, 3.0), TRACKS, [], 0.0, {}).solve()
    assert routes is not None
    assert set(routes) == {"A", "B"}
    assert_spaced(routes)


def test_edge_pin_without_a_track_does_not_route():
    # the pin's range 0.30 to 0.60 leaves no track a Via2 end cap inside it
    pins = [Pin("A", 0.24, 0.45, 0.30, 0.60), Pin("A", 2.0, NMOS_GATE)]
    assert Router(pins, TRACKS, [], 0.0, {}).solve() is None


def test_edge_pin_on_a_track_routes():
    pins = [Pin("A", 0.24, 0.84, 0.48, 1.20), Pin("A", 2.0, NMOS_GATE)]
    routes = Router(pins, TRACKS, [], 0.0, {}).solve()
    assert routes is not None
    assert_spaced(routes, pins)


def test_only_spine_nets_reach_left_of_keep_left():
    pins = [Pin("S", 1.185, NMOS_GATE), Pin("S", 1.185, UPPER_PMOS_GATE),
            Pin("A", 2.0, NMOS_GATE), Pin("A", 3.0, 0.955)]
    routes = Router(pins, TRACKS, [], 1.5, {"S": 0.62}).solve()
    assert routes is not None
    assert_spaced(routes)
    assert_clear_of_spine(routes, 1.5, {"S"})
    assert min(low for low, _ in tracks_of(routes, "S").values()) == pytest.approx(0.62)


def test_net_left_of_keep_left_routes_only_on_the_spine():
    pins = [Pin("A", 1.185, NMOS_GATE), Pin("A", 3.0, 0.955)]
    assert Router(pins, TRACKS, [], 1.5, {}).solve() is None
    routes = Router(pins, TRACKS, [], 1.5, {"A": 0.62}).solve()
    assert routes is not None


def test_router_repeats_with_a_fixed_seed():
    pins = interleaved_pins(2.0, 2.0) + [Pin("C", 3.0, NMOS_GATE), Pin("C", 4.0, UPPER_NMOS_GATE)]
    first = Router(list(pins), TRACKS, [1.0, 3.0, 4.0], 0.0, {}).solve()
    second = Router(list(pins), TRACKS, [1.0, 3.0, 4.0], 0.0, {}).solve()
    assert first == second


def test_dice_plan_repeats():
    assert dice_plan().tracks == dice_plan().tracks


def test_dice_plan_is_spaced():
    layout = dice_plan()
    assert_spaced(layout.tracks, layout.pins)
    assert_clear_of_spine(layout.tracks, keep_left(), {dice_parameters()["spine"]})


def test_dice_plan_routes_every_net_between_columns():
    layout = dice_plan()
    columns_of = {}
    for row in layout.rows:
        for column in row:
            if column is None:
                continue
            # a series_a column's right diffusion joins its neighbour on Metal1, so it has no drain pin
            nets = {column.gate_n, column.gate_p} | ({column.drain} if column.kind != "series_a" else set())
            for net in nets:
                columns_of.setdefault(net, set()).add(column.name)
    shared = {net for net, names in columns_of.items() if len(names) > 1} & schematic_nets()
    assert {"X0", "X1", "X2", "X3", "GATE", "D"} <= shared
    assert shared <= set(layout.tracks)


def test_dice_plan_one_column_too_narrow():
    values = dice_parameters()
    with pytest.raises(ValueError, match="too narrow"):
        dice_plan(values["sites"] - 1)


def test_dice_latch_drawing_keeps_metal_off_the_edges():
    layout = new_layout()
    cell = build_cell(layout, "ogslice_dice_latch_1")
    # 25 sites of 0.48 um by 7.56 um, in nanometres
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(189, 4)))
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, 25 * 480, 7560)
    inside = db.Region(db.Box(-1000, 105, 25 * 480 + 1000, 7455))
    for layer in ((10, 0), (30, 0)):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        assert not metal.is_empty()
        assert (metal - inside).is_empty(), f"{layer} within 0.105 um of the top or bottom edge"


def test_rows_of_unequal_gate_length_keep_metal2_apart():
    from ogslice.cells.columns import Column

    rows = [[None, Column("inv", "A", "A", "B"), Column("inv", "C", "C", "E"), None],
            [None, Column("inv", "B", "B", "C", l_n=0.5, l_p=0.5), Column("inv", "E", "E", "F", l_n=0.5, l_p=0.5),
             None]]
    try:
        layout = plan(rows, 14, edge_pins(slice_width(14), {"F": ("right", 6.72)}), "G")
    except ValueError:
        return
    assert_spaced(layout.tracks, layout.pins)


def test_column_beside_an_edge_pin_keeps_metal2_apart():
    params = dice_parameters()
    rows = (("W1A", "W1B", "S0", "W0A", "W0B", "GA", "S1", "D0", None, "CA", "CB"), params["rows"][1])
    columns = make_columns(params["columns"])
    try:
        layout = plan([[columns[name] if name else None for name in row] for row in rows], params["sites"],
                      edge_pins(slice_width(params["sites"]), params["pins"]), params["spine"])
    except ValueError:
        return
    assert_spaced(layout.tracks, layout.pins)


def test_solve_twice_gives_the_same_routes():
    layout = dice_plan()
    router = Router(layout.pins, [snap(0.25 + 0.41 * k) for k in range(18)],
                    sorted({pin.x for pin in layout.pins if pin.low is None}), keep_left(), {"GATE": 0.62})
    assert router.solve() == router.solve()
