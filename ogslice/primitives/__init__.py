import math
from dataclasses import dataclass, field

from ..template import snap

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# cut layer, lower layer, upper layer, and the rule names of size, space and enclosures
PAIRS = {
    "activ": ("Cont", "Activ", "Metal1", "Cnt.a", "Cnt.b", "Cnt.c", "M1.c", "M1.c1"),
    "poly": ("Cont", "GatPoly", "Metal1", "Cnt.a", "Cnt.b", "Cnt.d", "M1.c", "M1.c1"),
    "via1": ("Via1", "Metal1", "Metal2", "V1.a", "V1.b", "V1.c", "Mn.c", "Vn.c1"),
    "via2": ("Via2", "Metal2", "Metal3", "Vn.a", "Vn.b", "Mn.c", "Mn.c", "Vn.c1"),
    "via3": ("Via3", "Metal3", "Metal4", "Vn.a", "Vn.b", "Mn.c", "Mn.c", "Vn.c1"),
}


class ParameterError(ValueError):
    pass


def _check(condition, name, message):
    if not condition:
        raise ParameterError(f"{name}: {message}")


def _on_grid(**values):
    for name, value in values.items():
        if value is not None:
            _check(abs(snap(value) - value) < 1e-6, name, f"{value} um is off the 5 nm grid")


def cut_positions(x1, x2, cut, pitch, count=None):
    """Left edges of `count` cuts at `pitch`, centred in [x1, x2]; count defaults to floor(length / pitch)."""
    length = x2 - x1
    if count is None:
        count = math.floor(length / pitch + 1e-9)
    if count < 1:
        return []
    span = (count - 1) * pitch + cut
    first = x1 + (length - span) / 2
    return [snap(first + k * pitch) for k in range(count)]


def contact_row(canvas, pair, x1, x2, y, pitch=None, count=None, lower=True, upper=True, upper_height=None):
    """A horizontal row of contacts or vias centred on y, with lower and upper layers along [x1, x2]."""
    _check(pair in PAIRS, "pair", f"{pair!r} is not one of {', '.join(PAIRS)}")
    _on_grid(x1=x1, x2=x2, y=y, pitch=pitch, upper_height=upper_height)
    cut_layer, lower_layer, upper_layer, size, space, lower_enc, upper_side, upper_end = PAIRS[pair]
    rule = canvas.tech.rule
    cut = rule(size)
    pitch = pitch or snap(cut + rule(space))
    _check(pitch >= snap(cut + rule(space)), "pitch", f"{pitch} um is below {size} plus {space}")
    _check(count is None or count >= 0, "count", "must not be negative")
    positions = cut_positions(x1, x2, cut, pitch, count)
    _check(positions, "length", f"{snap(x2 - x1)} um holds no {cut_layer} at {pitch} um pitch")
    end = max(rule(upper_end), rule(lower_enc) if lower else 0.0)
    _check(positions[0] - x1 >= end - 1e-9, "x2", f"{snap(x2 - x1)} um leaves under {end} um at the row's ends")
    half = cut / 2
    for left in positions:
        canvas.box(cut_layer, left, y - half, snap(left + cut), y + half)
    if lower:
        enc = rule(lower_enc)
        canvas.box(lower_layer, x1, snap(y - half - enc), x2, snap(y + half + enc))
    if upper:
        height = upper_height or snap(cut + 2 * rule(upper_side))
        canvas.box(upper_layer, x1, snap(y - height / 2), x2, snap(y + height / 2))
    return positions


@dataclass
class Stack:
    device: str
    gates: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)
    activ: tuple = ()
    gate_pad: tuple = ()


def finger_stack(canvas, device, w, l=0.13, fingers=1, x=0.0, y=0.0, gate_side="low", shared=True,
                 stub_low=None, stub_high=None, gate_gap=0.11, implant=True):
    """A straight-gate finger stack with its Activ lower-left corner at (x, y)."""
    rule = canvas.tech.rule
    _check(device in DEVICES, "device", f"{device!r} is not one of {', '.join(DEVICES)}")
    contact = rule("Cnt.a")
    _check(w >= snap(contact + 2 * rule("Cnt.c")) - 1e-9, "w",
           f"{w} um is below the least contacted finger height {snap(contact + 2 * rule('Cnt.c'))} um")
    _check(l >= rule("Gat.a1") - 1e-9, "l", f"{l} um is below the least gate length {rule('Gat.a1')} um")
    _check(isinstance(fingers, int) and not isinstance(fingers, bool) and fingers >= 1, "fingers",
           f"{fingers!r} is not a positive count")
    _check(gate_side in ("low", "high", "none"), "gate_side", f"{gate_side!r} is not low, high or none")
    _check(gate_gap >= 0.09 - 1e-9, "gate_gap", "is below Cnt.e less the pad's end cap")
    _on_grid(w=w, l=l, x=x, y=y, stub_low=stub_low, stub_high=stub_high, gate_gap=gate_gap)
    if stub_low is not None and stub_high is not None:
        _check(stub_high > stub_low, "stub_high", f"{stub_high} um is not above stub_low {stub_low} um")

    to_gate = rule("Cnt.f")
    enclosure = rule("Cnt.c")
    diffusion = snap(enclosure + contact + to_gate)
    stack = Stack(device=device)
    islands = [list(range(fingers))] if shared else [[k] for k in range(fingers)]
    cursor = x
    for island in islands:
        left = cursor
        column = snap(left + enclosure)
        stack.diffusions.append(snap(column + contact / 2))
        for _ in island:
            gate = snap(column + contact + to_gate)
            stack.gates.append(snap(gate + l / 2))
            column = snap(gate + l + to_gate)
            stack.diffusions.append(snap(column + contact / 2))
        right = snap(column + contact + enclosure)
        canvas.box("Activ", left, y, right, snap(y + w))
        cursor = snap(right + rule("Act.b"))
    stack.activ = (x, y, right, snap(y + w))
    stack.diffusions = sorted(set(stack.diffusions))

    # gates with end caps
    cap = rule("Gat.c")
    for centre in stack.gates:
        canvas.box("GatPoly", snap(centre - l / 2), snap(y - cap), snap(centre + l / 2), snap(y + w + cap))

    # source and drain contacts and stubs
    count = max(1, math.floor((w - 2 * enclosure + rule("Cnt.b")) / (contact + rule("Cnt.b")) + 1e-9))
    pitch = snap(contact + rule("Cnt.b"))
    span = snap((count - 1) * pitch + contact)
    first = snap(y + (w - span) / 2)
    stub = snap(contact + 2 * rule("M1.c1"))
    low = first if stub_low is None else stub_low
    high = snap(first + span) if stub_high is None else stub_high
    for centre in stack.diffusions:
        for k in range(count):
            bottom = snap(first + k * pitch)
            canvas.box("Cont", snap(centre - contact / 2), bottom, snap(centre + contact / 2), snap(bottom + contact))
        canvas.box("Metal1", snap(centre - stub / 2), low, snap(centre + stub / 2), high)

    # gate contact row, one Via1 tall, the contact flush with the pad's far side
    if gate_side != "none":
        pad = snap(rule("V1.a") + 2 * rule("V1.c"))
        poly_enc = rule("Cnt.d")
        if gate_side == "low":
            pad_near = snap(y - gate_gap)
            pad_far = snap(pad_near - pad)
            contact_far = pad_far
            contact_near = snap(pad_far + contact)
        else:
            pad_near = snap(y + w + gate_gap)
            pad_far = snap(pad_near + pad)
            contact_far = pad_far
            contact_near = snap(pad_far - contact)
        poly_far = snap(contact_far - poly_enc) if gate_side == "low" else snap(contact_far + poly_enc)
        poly_near = snap(contact_near + poly_enc) if gate_side == "low" else snap(contact_near - poly_enc)
        pad_width = snap(math.ceil(rule("M1.d") / pad / 0.005 - 1e-9) * 0.005)
        left = snap(stack.gates[0] - pad_width / 2)
        right = snap(stack.gates[-1] + pad_width / 2)
        canvas.box("Metal1", left, pad_near, right, pad_far)
        poly_half = snap(contact / 2 + poly_enc)
        canvas.box("GatPoly", snap(stack.gates[0] - poly_half), poly_near, snap(stack.gates[-1] + poly_half), poly_far)
        for centre in stack.gates:
            canvas.box("GatPoly", snap(centre - l / 2), min(poly_near, y), snap(centre + l / 2), max(poly_near, y + w))
            canvas.box("Cont", snap(centre - contact / 2), contact_near, snap(centre + contact / 2), contact_far)
        stack.gate_pad = (left, min(pad_near, pad_far), right, max(pad_near, pad_far))

    if device == "pmos" and implant:
        enc = rule("pSD.i")
        canvas.box("pSD", snap(x - enc), snap(y - enc), snap(stack.activ[2] + enc), snap(y + w + enc))
    return stack


def _tap_ring(canvas, kind, x, y, width, height, bar, side, pitches, middle, kit_tap):
    rule = canvas.tech.rule
    _on_grid(x=x, y=y, width=width, height=height, bar=bar, side=side, middle=middle)
    for name, value in (("width", width), ("height", height), ("bar", bar), ("side", side)):
        _check(value > 0, name, f"{value} um is not positive")
    _check(bar >= snap(rule("Cnt.a") + 2 * rule("Cnt.c")) - 1e-9, "bar", f"{bar} um holds no contact")
    _check(side >= rule("Act.a") - 1e-9, "side", f"{side} um is below Act.a")
    _check(height >= 2 * bar + rule("Act.b") - 1e-9, "height", f"{height} um leaves no room inside the ring")
    for name, pitch in zip(("low_pitch", "high_pitch", "middle_pitch"), pitches):
        _check(pitch >= snap(rule("Cnt.a") + rule("Cnt.b")) - 1e-9, name, f"{pitch} um is below Cnt.a plus Cnt.b")
    _check(width >= snap(rule("Cnt.a") + 2 * rule("Cnt.b") / 2) - 1e-9, "width", f"{width} um holds no contact")
    if middle is not None:
        _check(middle >= y + bar + rule("Act.b") - 1e-9 and middle + 2 * bar + rule("Act.b") <= y + height + 1e-9,
               "middle", f"{middle} um does not leave Act.b to the low and high bars")
    top = snap(y + height)
    right = snap(x + width)
    bars = [(y, snap(y + bar), pitches[0]), (snap(top - bar), top, pitches[1])]
    if middle is not None:
        bars.insert(1, (middle, snap(middle + bar), pitches[2] if len(pitches) > 2 else pitches[1]))
    shapes = []
    for low, high, pitch in bars:
        centre = snap((low + high) / 2)
        contact_row(canvas, "activ", x, right, centre, pitch=pitch, lower=False, upper_height=bar)
        shapes.append((x, low, right, high))
    shapes.append((x, y, snap(x + side), top))
    shapes.append((snap(right - side), y, right, top))
    for box in shapes:
        canvas.box("Activ", *box)
    if kind == "p":
        enc = rule("pSD.c1")
        column = max(rule("pSD.a"), snap(side + 2 * enc))
        outer_left = snap(x + side + enc - column)
        outer_right = snap(right - side - enc + column)
        for low, high, _ in bars:
            canvas.box("pSD", outer_left, snap(low - enc), outer_right, snap(high + enc))
        canvas.box("pSD", outer_left, snap(y - enc), snap(x + side + enc), snap(top + enc))
        canvas.box("pSD", snap(right - side - enc), snap(y - enc), outer_right, snap(top + enc))
        if kit_tap:
            for box in shapes:
                canvas.box("Substrate", *box)
            canvas.label("TEXT", "sub!", snap(x + width / 2), snap(y + bar / 2))
    else:
        enc = rule("NW.e")
        canvas.box("NWell", snap(x - enc), snap(y - enc), snap(right + enc), snap(top + enc))
        if kit_tap:
            canvas.label("TEXT", "well", snap(x + width / 2), snap(y + bar / 2))
    return bars


def substrate_tap_ring(canvas, x, y, width, height, bar=0.30, side=0.15, low_pitch=0.34, high_pitch=0.34,
                       kit_tap=True):
    """p+ ring in substrate; with kit_tap it lies under the Substrate layer with the TEXT label sub!, a ptap1."""
    return _tap_ring(canvas, "p", x, y, width, height, bar, side, (low_pitch, high_pitch), None, kit_tap)


def well_tap_ring(canvas, x, y, width, height, bar=0.30, side=0.15, low_pitch=0.34, high_pitch=0.34, middle=None,
                  middle_pitch=0.34, kit_tap=True):
    """n+ ring in NWell, with an optional middle bar; with kit_tap the TEXT label well makes it an ntap1."""
    return _tap_ring(canvas, "n", x, y, width, height, bar, side, (low_pitch, high_pitch, middle_pitch), middle,
                     kit_tap)
