import math

import klayout.db as db
import pytest

from ogslice.draw import Canvas, new_layout, nm
from ogslice.primitives import (PAIRS, ParameterError, contact_row, finger_stack, substrate_tap_ring,
                                well_tap_ring)
from ogslice.primitives.library import register
from ogslice.tech import technology
from ogslice.template import snap

CUT_LAYERS = {"Cont", "Via1", "Via2", "Via3"}


def fresh():
    layout = new_layout()
    return Canvas(layout, layout.create_cell("primitive"))


def region(canvas, name):
    index = canvas.layout.layer(*technology().layer(name))
    return db.Region(canvas.cell.begin_shapes_rec(index))


def texts(canvas):
    index = canvas.layout.layer(*technology().layer("TEXT"))
    return [(shape.text_string, db.Point(shape.text.x, shape.text.y))
            for shape in canvas.cell.shapes(index).each() if shape.is_text()]


def cuts_between(canvas, low, high):
    return sum(nm(low) < cut.bbox().center().y < nm(high) for cut in region(canvas, "Cont").each())


@pytest.mark.parametrize("shared", [True, False])
@pytest.mark.parametrize("fingers", [1, 3])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_finger_stack_gates(device, fingers, shared):
    canvas = fresh()
    stack = finger_stack(canvas, device, 0.74, l=0.15, fingers=fingers, shared=shared)
    activ = region(canvas, "Activ")
    gates = (region(canvas, "GatPoly") & activ).merged()
    assert gates.count() == len(stack.gates) == fingers
    for gate in gates.each():
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (nm(0.15), nm(0.74))
    assert activ.merged().count() == (1 if shared else fingers)
    implant = region(canvas, "pSD")
    if device == "pmos":
        assert (activ - implant).is_empty()
    else:
        assert implant.is_empty()


def test_limits_come_from_the_rules():
    rule = technology().rule
    assert snap(rule("Cnt.a") + 2 * rule("Cnt.c")) == 0.30
    assert rule("Gat.a1") == 0.13


def test_finger_stack_at_limits():
    canvas = fresh()
    finger_stack(canvas, "nmos", 0.30, l=0.13)
    gates = (region(canvas, "GatPoly") & region(canvas, "Activ")).merged()
    assert [(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()] == [(nm(0.13), nm(0.30))]


@pytest.mark.parametrize("name, change", [
    ("w", {"w": 0.25}),
    ("l", {"l": 0.12}),
    ("fingers", {"fingers": -1}),
    ("fingers", {"fingers": 0}),
    ("device", {"device": "jfet"}),
    ("w", {"w": 0.742}),
    ("l", {"l": 0.132}),
], ids=["narrow", "short", "negative_fingers", "zero_fingers", "unknown_device", "w_off_grid", "l_off_grid"])
def test_finger_stack_rejects(name, change):
    canvas = fresh()
    with pytest.raises(ParameterError, match=f"^{name}: "):
        finger_stack(canvas, **{"device": "nmos", "w": 0.74, **change})
    assert canvas.cell.is_empty()


@pytest.mark.parametrize("kit_tap", [True, False])
def test_substrate_ring_label(kit_tap):
    canvas = fresh()
    substrate_tap_ring(canvas, 0.0, 0.0, 1.92, 1.50, kit_tap=kit_tap)
    labels = texts(canvas)
    substrate = region(canvas, "Substrate")
    if kit_tap:
        assert [text for text, point in labels] == ["sub!"]
        assert any(polygon.inside(labels[0][1]) for polygon in substrate.merged().each())
        assert (region(canvas, "Activ") - substrate).is_empty()
    else:
        assert labels == []
        assert substrate.is_empty()


def test_well_ring_label_and_enclosure():
    canvas = fresh()
    well_tap_ring(canvas, 0.0, 0.0, 1.92, 1.50)
    assert [text for text, point in texts(canvas)] == ["well"]
    activ = region(canvas, "Activ")
    nwell = region(canvas, "NWell")
    assert nwell.bbox() == activ.bbox().enlarged(nm(0.24), nm(0.24))
    assert nwell.enclosing_check(activ, nm(0.24)).is_empty()


@pytest.mark.parametrize("length, hand_count", [(0.96, 2), (1.92, 5), (3.36, 9)])
@pytest.mark.parametrize("ring", [substrate_tap_ring, well_tap_ring])
def test_ring_bar_contacts(ring, length, hand_count):
    assert math.floor(length / 0.34) == hand_count
    canvas = fresh()
    extra = {"middle": 0.60} if ring is well_tap_ring else {}
    bars = ring(canvas, 0.0, 0.0, length, 1.50, **extra)
    assert len(bars) == 2 + len(extra)
    assert [cuts_between(canvas, low, high) for low, high, pitch in bars] == [hand_count] * len(bars)


@pytest.mark.parametrize("pair, cut, hand_count", [
    ("activ", "Cont", 5), ("poly", "Cont", 5), ("via1", "Via1", 4), ("via2", "Via2", 4), ("via3", "Via3", 4),
])
def test_contact_row(pair, cut, hand_count):
    lower, upper = PAIRS[pair][1:3]
    canvas = fresh()
    positions = contact_row(canvas, pair, 0.0, 1.92, 0.0)
    cuts = region(canvas, cut)
    assert cuts.count() == len(positions) == hand_count
    for other in CUT_LAYERS - {cut}:
        assert region(canvas, other).is_empty()
    assert (cuts - region(canvas, lower)).is_empty()
    assert (cuts - region(canvas, upper)).is_empty()


@pytest.mark.parametrize("pair", list(PAIRS))
def test_contact_row_pitch(pair):
    size, space = PAIRS[pair][3:5]
    rule = technology().rule
    least = snap(rule(size) + rule(space))
    with pytest.raises(ParameterError, match="^pitch: "):
        contact_row(fresh(), pair, 0.0, 1.92, 0.0, pitch=snap(least - 0.005))
    assert contact_row(fresh(), pair, 0.0, 1.92, 0.0, pitch=least)


def pcell(name, parameters):
    layout = new_layout()
    return layout, layout.create_cell(name, "ogslice", parameters)


def content(layout, cell):
    return {str(layout.get_info(index)): sorted(str(shape) for shape in cell.shapes(index).each())
            for index in layout.layer_indexes() if not cell.shapes(index).is_empty()}


def errors(layout, cell):
    return [shape.text_string for shape in cell.shapes(layout.error_layer()).each()]


def values(declaration, changes):
    return [changes.get(item.name, item.default) for item in declaration.get_parameters()]


def test_register_once():
    first = register()
    second = register()
    assert db.Library.library_names().count("ogslice") == 1
    assert first.id() == second.id() == db.Library.library_by_name("ogslice").id()
    assert sorted(first.layout().pcell_names()) == ["ContactRow", "FingerStack", "SubstrateTapRing", "WellTapRing"]


@pytest.mark.parametrize("name, parameters, function, arguments", [
    ("FingerStack", {}, finger_stack, {"device": "nmos", "w": 0.44}),
    ("FingerStack", {"fingers": 3}, finger_stack, {"device": "nmos", "w": 0.44, "fingers": 3}),
    ("FingerStack", {"fingers": 3.0}, finger_stack, {"device": "nmos", "w": 0.44, "fingers": 3}),
    ("SubstrateTapRing", {}, substrate_tap_ring, {"x": 0.0, "y": 0.0, "width": 1.92, "height": 1.50}),
    ("SubstrateTapRing", {"width": 2.88}, substrate_tap_ring, {"x": 0.0, "y": 0.0, "width": 2.88, "height": 1.50}),
    ("WellTapRing", {}, well_tap_ring, {"x": 0.0, "y": 0.0, "width": 1.92, "height": 1.50}),
    ("WellTapRing", {"middle_bar": True}, well_tap_ring,
     {"x": 0.0, "y": 0.0, "width": 1.92, "height": 1.50, "middle": 0.60}),
    ("ContactRow", {}, contact_row, {"pair": "activ", "x1": 0.0, "x2": 1.02, "y": 0.0}),
    ("ContactRow", {"pair": "via1"}, contact_row, {"pair": "via1", "x1": 0.0, "x2": 1.02, "y": 0.0}),
])
def test_pcell_draws_its_function(name, parameters, function, arguments):
    register()
    layout, cell = pcell(name, parameters)
    assert errors(layout, cell) == []
    reference = fresh()
    function(reference, **arguments)
    drawn = content(layout, cell)
    assert drawn
    assert drawn == content(reference.layout, reference.cell)


@pytest.mark.parametrize("name, parameters, message", [
    ("FingerStack", {"w": 0.25}, "w: 0.25 um"),
    ("SubstrateTapRing", {"bar": 0.20}, "bar: 0.2 um"),
    ("WellTapRing", {"height": 0.50}, "height: 0.5 um"),
    ("ContactRow", {"pitch": 0.20}, "pitch: 0.2 um"),
])
def test_pcell_bad_parameter_draws_nothing(name, parameters, message):
    declaration = register().layout().pcell_declaration(name)
    with pytest.raises(ParameterError, match=f"^{message}"):
        declaration.coerce_parameters(new_layout(), values(declaration, parameters))
    layout, cell = pcell(name, parameters)
    assert content(layout, cell) == {}
    [error] = errors(layout, cell)
    assert error.startswith(f"ParameterError: {message}")


def test_failed_produce_leaves_cell_empty():
    # an off-grid middle bar is refused before anything is drawn
    bad = {"middle_bar": True, "middle": 0.601}
    partial = fresh()
    with pytest.raises(ValueError):
        well_tap_ring(partial, 0.0, 0.0, 1.92, 1.50, middle=bad["middle"])
    assert partial.cell.is_empty()
    declaration = register().layout().pcell_declaration("WellTapRing")
    layout = new_layout()
    cell = layout.create_cell("ring")
    with pytest.raises(ValueError, match="off the 5 nm"):
        declaration.produce(layout, [], values(declaration, bad), cell)
    assert cell.is_empty()
