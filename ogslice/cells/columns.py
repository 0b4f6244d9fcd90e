import math
from dataclasses import dataclass, field
from functools import lru_cache
from itertools import product

from ..slices import slice_width
from ..tech import technology
from ..template import slice_template, snap
from .router import HALF, SPACE, VIA_END, Router

BANDS = ("nmos", "pmos")
RAILS = {"nmos": "VSS", "pmos": "VDD"}
SIDES = ("left", "right")
# Via1 heights on the nmos and pmos drain stubs of row 0, each a Vn.c1 end cap from the stub's end
DRAIN_Y = {"nmos": 0.955, "pmos": 2.685}
METAL_SPACE = SPACE
WIRE_HALF = HALF
# least distance between two Via1 pins on one row of pads: one Metal2 width plus Mn.b
LANE = snap(2 * HALF + SPACE)
# The pin grid: half a lane, from the first x right of the clock spine's keep-out where Metal3 may start
PIN_STEP = 0.205
PIN_ORIGIN = 0.355
# weight, in um of row length, of a gate Via1 crowded by an output strip in the placement's choice
CROWDING = 0.2
# moves of one column before a pad choice counts as one that never clears the rules
SETTLE_LIMIT = 200
TRACKS = tuple(snap(0.25 + 0.41 * k) for k in range(18))


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    """Pitches and clearances of the column rows, from the kit's rule values."""

    length: float
    contacted: float
    uncontacted: float
    broken: float
    poly_pad: float
    jog: float
    poly_clear: float
    poly_pad_space: float
    pad_inner: float
    pad_length: float
    pad_space: float
    stub_half: float
    contact_half: float


@lru_cache(maxsize=None)
def rules():
    rule = technology().rule
    t = slice_template()
    length = rule("Gat.a1")
    contact = rule("Cnt.a")
    poly_pad = snap(contact + 2 * rule("Cnt.d"))
    end = snap(rule("Cnt.f") + contact + rule("Cnt.c"))
    return Rules(
        length=length,
        contacted=snap(length + 2 * rule("Cnt.f") + contact),
        uncontacted=snap(length + rule("Gat.b")),
        broken=snap(length + 2 * end + rule("Act.b")),
        poly_pad=poly_pad,
        jog=snap((poly_pad - length) / 2),
        poly_clear=snap(poly_pad / 2 + length / 2 + rule("Gat.b")),
        poly_pad_space=snap(poly_pad + rule("Gat.b")),
        pad_inner=snap(contact / 2 + rule("M1.c1")),
        pad_length=t.gate_pad_width,
        pad_space=rule("M1.b"),
        stub_half=snap(t.stub_width / 2),
        contact_half=snap(contact / 2),
    )


@dataclass(frozen=True)
class Column:
    """A device column: an nmos and a pmos on shared gate x positions, each with `fingers` gates.

    nets[band] lists the source and drain nets from left to right, fingers + 1 of them. A band whose gate
    is None holds no device in this column.
    """
    name: str
    gates: dict
    nets: dict
    fingers: int = 1

    def has(self, band):
        return self.gates[band] is not None

    @property
    def bands(self):
        return [band for band in BANDS if self.has(band)]


def make_columns(table):
    """Columns from a cell's table {name: (nmos gate, pmos gate, nmos nets, pmos nets[, fingers])}.

    A gate of None with nets of None leaves that band of the column empty."""
    made = {}
    for name, entry in table.items():
        if len(entry) not in (4, 5):
            raise PlanError(f"column {name}: needs two gates, two net lists and an optional finger count")
        gate_n, gate_p, nets_n, nets_p = entry[:4]
        fingers = entry[4] if len(entry) == 5 else 1
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise PlanError(f"column {name}: finger count {fingers!r} is not a positive count")
        gates = {"nmos": gate_n, "pmos": gate_p}
        nets = {}
        for band, listed in zip(BANDS, (nets_n, nets_p)):
            if (gates[band] is None) != (listed is None):
                raise PlanError(f"column {name}: {band} needs both a gate and its nets, or neither")
            nets[band] = () if listed is None else tuple(listed.split())
            if gates[band] is not None and len(nets[band]) != fingers + 1:
                raise PlanError(f"column {name}: {band} lists {len(nets[band])} nets for {fingers} fingers")
        if gate_n is None and gate_p is None:
            raise PlanError(f"column {name}: holds no device; leave an empty slot in the row instead")
        made[name] = Column(name, gates, nets, fingers)
    return made


@dataclass
class Pin:
    """A Via1 pin at (x, y), or an edge pin whose Metal2 stub runs from low to high. An edge pin outside
    another net's clock spine reaches the columns on Metal1, to a Via1 at x = reach."""
    net: str
    x: float
    y: float
    low: float = None
    high: float = None
    reach: float = None


@dataclass(frozen=True)
class Spines:
    """The clock spine nets of a cell: `left` on the spine at x = 0.72, `right` on the second spine at
    x = W - 0.72. No other net places Metal3 in a spine's column."""
    left: str = None
    right: str = None

    @classmethod
    def of(cls, nets):
        nets = tuple(nets or ())
        if len(nets) > 2:
            raise PlanError(f"a cell has at most two clock spines, not {len(nets)}")
        return cls(*nets)

    def __contains__(self, net):
        return net is not None and net in (self.left, self.right)

    def placed(self, width):
        """(net, x) of each spine in a cell of `width`."""
        t = slice_template()
        spots = ((self.left, t.clock_spine_x), (self.right, snap(width - t.clock_spine_x)))
        return [(net, x) for net, x in spots if net is not None]

    def keep_left(self):
        """Least x of any Metal3 but the left spine's own."""
        return spine_keepout() if self.left else 0.0

    def keep_right(self, width):
        """Greatest x of any Metal3 but the right spine's own."""
        return snap(width - spine_keepout()) if self.right else snap(width - slice_template().metal2_keepout)

    def pin_left(self):
        """Least x of a Via1 pin that reaches Metal3, for every net but the left spine's."""
        return snap(self.keep_left() + VIA_END) if self.left else 0.0

    def pin_right(self, width):
        """Greatest x of a Via1 pin that reaches Metal3, for every net but the right spine's."""
        return snap(self.keep_right(width) - VIA_END) if self.right else math.inf


@dataclass
class Gate:
    """One column's gates in one band, with its contacts, Metal1 pad and the pad's Via1."""
    net: str
    xs: list
    contacts: list
    pad: tuple
    via: float


@dataclass
class Strip:
    net: str
    x: float
    contacted: bool


@dataclass
class Island:
    left: float
    right: float
    strips: list


@dataclass
class Row:
    columns: list
    positions: list
    gates: dict = field(default_factory=dict)
    islands: dict = field(default_factory=dict)


@dataclass
class Layout:
    width: float
    rows: list
    pins: list = field(default_factory=list)
    routes: dict = field(default_factory=dict)


def row_y(row, y):
    return y if row == 0 else snap(2 * slice_template().row_height - y)


def series_nets(columns, ports):
    """Nets that join exactly two neighbouring devices and nothing else; their shared strip needs no contact."""
    count = {}
    for column in columns:
        for band in column.bands:
            for index, net in enumerate(column.nets[band]):
                # an inner strip of a fingered device joins two fingers and is contacted
                weight = 2 if 0 < index < column.fingers else 1
                count.setdefault(net, {})
                count[net][band] = count[net].get(band, 0) + weight
    gates = {net for column in columns for net in column.gates.values() if net is not None}
    return {net for net, bands in count.items() if list(bands.values()) == [2] and net not in gates
            and net not in ports and net not in RAILS.values()}


def boundary(left, right, band, series):
    """'uncontacted', 'contacted' or 'broken' between two neighbouring columns in one band, or None where
    either holds no device in it."""
    if not (left.has(band) and right.has(band)):
        return None
    facing = left.nets[band][-1]
    if facing != right.nets[band][0]:
        return "broken"
    return "uncontacted" if facing in series else "contacted"


def pitch_of(kind):
    r = rules()
    return {"uncontacted": r.uncontacted, "contacted": r.contacted, "broken": r.broken}[kind]


def pad_extents(side):
    """Reach of a gate's Metal1 pad to the left and to the right of its contact."""
    r = rules()
    far = snap(r.pad_length - r.pad_inner)
    return (far, r.pad_inner) if side == "left" else (r.pad_inner, far)


def choices(column, series=(), band=None):
    """(pad side, poly jog) choices of a column's gate pad; only a gate beside an uncontacted strip jogs.
    A band without a device has one choice, which nothing reads."""
    r = rules()
    if band is not None and not column.has(band):
        return [(SIDES[0], 0.0)]
    beside = any(net in series for band in column.bands for net in (column.nets[band][0], column.nets[band][-1]))
    jogs = (0.0, -r.jog, r.jog) if column.fingers == 1 and beside else (0.0,)
    return [(side, jog) for side in SIDES for jog in jogs]


def poly_pitch(choice_a, choice_b):
    """Least gate pitch between the last gate of one column and the first of the next, in one band,
    from the gate contacts' poly pads."""
    r = rules()
    (_, jog_a), (_, jog_b) = choice_a, choice_b
    return max(snap(r.poly_pad_space + jog_a - jog_b), snap(r.poly_clear - jog_b), snap(r.poly_clear + jog_a))


def margins(edge_pins, width):
    """{(row, band): (device keep-out, Metal1 left limit, right device keep-out, Metal1 right limit)}.

    Activ keeps the device keep-out from the edges. Where an edge pin's Metal1 pad, or the Metal1 by which it
    reaches inside, faces a band, the band's stubs and gate pads keep M1.b from it.
    """
    t = slice_template()
    rule = technology().rule
    space = rule("M1.b")
    pin_half = snap(rule("V1.a") / 2 + rule("V1.c"))
    pin_reach = snap(t.gate_pad_width / 2)
    reaches = {"nmos": (t.nmos_gate_pad.low, t.inner_p_bar.low), "pmos": (t.inner_n_bar.high, t.pmos_gate_pad.high)}
    limits = {}
    for row in (0, 1):
        for band in BANDS:
            low, high = sorted(row_y(row, y) for y in reaches[band])
            left, right = t.metal1_keepout, snap(width - t.metal1_keepout)
            for pin in edge_pins:
                if pin.y + pin_reach + space <= low or pin.y - pin_reach - space >= high:
                    continue
                xs = (pin.x, pin.x if pin.reach is None else pin.reach)
                if pin.x < width / 2:
                    left = max(left, snap(max(xs) + pin_half + space))
                else:
                    right = min(right, snap(min(xs) - pin_half - space))
            limits[(row, band)] = (t.device_keepout, left, snap(width - t.device_keepout), right)
    return limits


class Grid:
    """Positions on which Via1 pins may lie: every `step` from `origin`."""

    def __init__(self, origin=0.0, step=0.005):
        self.origin = origin
        self.step = step

    def up(self, x):
        return snap(self.origin + self.step * math.ceil((x - self.origin) / self.step - 1e-6))

    def down(self, x):
        return snap(self.origin + self.step * math.floor((x - self.origin) / self.step + 1e-6))

    def on(self, x):
        return abs(self.up(x) - x) < 1e-6


@dataclass
class Band:
    """One column's gate and left strips in one band, as placed; activ_left is set where a diffusion starts."""
    gate: Gate
    left: Strip
    inner: list
    activ_left: float = None


def pad_and_via(column, band, first, choice, grid):
    """The gate's contacts, its Metal1 pad and the lane of its Via1, the pad grown to reach the lane."""
    r = rules()
    side, jog = choice
    xs = [snap(first + k * r.contacted) for k in range(column.fingers)]
    contacts = [snap(x + jog) for x in xs]
    left_reach, right_reach = pad_extents(side)
    low, high = snap(contacts[0] - left_reach), snap(contacts[-1] + right_reach)
    # the Via1 sits at the pad's far end, or on the grid position nearest to it
    if side == "left":
        window = (snap(low + VIA_END), snap(contacts[-1] + r.pad_inner - VIA_END))
        via = grid.up(window[0])
        if via > window[1] + 1e-9:
            via = grid.down(window[0])
            low = snap(via - VIA_END)
    else:
        window = (snap(contacts[0] - r.pad_inner + VIA_END), snap(high - VIA_END))
        via = grid.down(window[1])
        if via < window[0] - 1e-9:
            via = grid.up(window[1])
            high = snap(via + VIA_END)
    return Gate(column.gates[band], xs, contacts, (low, high), via)


def output(net, band, series):
    return net != RAILS[band] and net not in series


def wedged(gate, net, spines):
    """True where a gate's Via1 must keep a lane from an output strip of `net`: the gate's Metal2 could
    otherwise leave its pad only outwards. A spine net's gates may, since the outer track meets the spine."""
    return gate.net != net and gate.net not in spines


def realise(column, band, first, choice, before, grid, series, spines):
    """A column's gate and strips in one band at gate x `first`, after the placed `before`. An output strip's
    contact keeps a lane from the Via1s on either side of it."""
    r = rules()
    gate = pad_and_via(column, band, first, choice, grid)
    net = column.nets[band][0]
    xs = gate.xs
    if before is not None and before.column.nets[band][-1] == net:
        last = before.last_gate
        if net in series:
            left = Strip(net, snap((last + xs[0]) / 2), False)
        elif output(net, band, series):
            x = snap(last + r.contacted / 2)
            previous = before.bands[band].gate
            if wedged(previous, net, spines):
                x = max(x, snap(previous.via + LANE))
            left = Strip(net, grid.up(x), True)
        else:
            left = Strip(net, snap((last + xs[0]) / 2), True)
        activ_left = None
    else:
        x = snap(xs[0] - r.contacted / 2)
        if output(net, band, series):
            if wedged(gate, net, spines):
                x = min(x, snap(gate.via - LANE))
            x = grid.down(x)
        left = Strip(net, x, True)
        activ_left = snap(x - r.contact_half - technology().rule("Cnt.c"))
    inner = []
    for k in range(1, column.fingers):
        inner.append(Strip(column.nets[band][k], snap((xs[k - 1] + xs[k]) / 2), True))
    return Band(gate, left, inner, activ_left)


class Slot:
    """A column placed at gate x `first` with one pad choice per band, and what the next column needs of it."""

    def __init__(self, column, first, choice, before, grid, series, spines=Spines(), apart=False):
        r = rules()
        self.spines = spines
        self.column = column
        self.first = first
        self.choice = choice
        self.last_gate = snap(first + (column.fingers - 1) * r.contacted)
        self.before = before
        # the last slot before this one that holds a device in each band; a band's diffusion breaks where a
        # column leaves it empty
        self.previous = {band: before and (before if before.column.has(band) else before.previous[band])
                         for band in BANDS}
        self.bands = {band: realise(column, band, first, choice[k],
                                    None if apart or before is None or not before.column.has(band) else before,
                                    grid, series, spines)
                      for k, band in enumerate(BANDS) if column.has(band)}
        # an nmos and a pmos drain of one net share an x, so that one Metal2 lane joins them
        lefts = [self.bands[band].left for band in self.bands]
        if len(lefts) == 2 and lefts[0].net == lefts[1].net and all(strip.contacted for strip in lefts):
            starts = [self.bands[band].activ_left for band in BANDS]
            x = min(strip.x for strip in lefts) if None not in starts else max(strip.x for strip in lefts)
            for band in BANDS:
                self.bands[band].left.x = x
                if self.bands[band].activ_left is not None:
                    self.bands[band].activ_left = snap(x - rules().contact_half - technology().rule("Cnt.c"))
        self.crowded = (before.crowded if before else 0) + sum(self.crowding(band, grid, series) for band in self.bands)

    def crowding(self, band, grid, series):
        """1 where the gate's Via1 lies closer than a lane to an output strip of another net in its band,
        so that the gate can reach only the track outside its pad row."""
        here = self.bands[band]
        strips = [here.left] + here.inner + [Strip(self.column.nets[band][-1], self.right_end(band, grid, series)[0],
                                                    True)]
        return int(any(strip.contacted and output(strip.net, band, series) and strip.net != here.gate.net
                       and abs(strip.x - here.gate.via) < LANE - 1e-9 for strip in strips))

    def cost(self):
        return snap(self.first + CROWDING * self.crowded)

    def right_end(self, band, grid, series):
        """(contact x, Activ right edge) of the strip that ends the column's diffusion on the right."""
        r = rules()
        xs = {}
        for each in self.bands:
            net = self.column.nets[each][-1]
            x = snap(self.last_gate + r.contacted / 2)
            if output(net, each, series):
                gate = self.bands[each].gate
                if wedged(gate, net, self.spines):
                    x = max(x, snap(gate.via + LANE))
                x = grid.up(x)
            xs[each] = x
        if len(xs) == 2 and self.column.nets["nmos"][-1] == self.column.nets["pmos"][-1]:
            xs[band] = max(xs.values())
        return xs[band], snap(xs[band] + r.contact_half + technology().rule("Cnt.c"))


def shortfall(slot, limits, grid, series, pin_left, spines):
    """How far the slot's gate must move right to clear every rule with the last column placed in each band, or
    with the left edge where the band has none yet."""
    r = rules()
    rule = technology().rule
    need = 0.0
    for k, band in enumerate(BANDS):
        if band not in slot.bands:
            continue
        here = slot.bands[band]
        gate = here.gate
        if gate.net != spines.left:
            need = max(need, pin_left - gate.via)
        before = slot.previous[band]
        if before is None:
            keepout, metal1, _, _ = limits[band]
            if here.activ_left is not None:
                need = max(need, keepout - here.activ_left)
                need = max(need, metal1 - (here.left.x - r.stub_half))
                if output(here.left.net, band, series) and here.left.net != spines.left:
                    need = max(need, pin_left - here.left.x)
            need = max(need, metal1 - gate.pad[0])
            continue
        previous = before.bands[band]
        if before is not slot.before:
            need = max(need, snap(before.last_gate + poly_pitch(before.choice[k], slot.choice[k])) - slot.first)
        need = max(need, previous.gate.pad[1] + r.pad_space - gate.pad[0])
        if previous.gate.net != gate.net:
            need = max(need, previous.gate.via + LANE - gate.via)
        if here.activ_left is None:
            if here.left.contacted:
                need = max(need, here.left.x + r.contacted / 2 - slot.first)
                if output(here.left.net, band, series) and wedged(gate, here.left.net, spines):
                    need = max(need, here.left.x + LANE - gate.via)
        else:
            _, right = before.right_end(band, grid, series)
            need = max(need, right + rule("Act.b") - here.activ_left)
        for strip in here.inner:
            if output(strip.net, band, series) and not grid.on(strip.x):
                need = max(need, grid.up(strip.x) - strip.x)
    return snap(need)


def place_row(columns, series, limits, row, grid, spines=Spines(), gaps=None, width=None):
    """Gate x of every column and the pad choice of each band, with the least row length.

    A dynamic programme over the columns: the state is the pad choice (side and poly jog) in each band,
    kept with the least gate x that clears every rule with the column before it. Each Via1 pin lies on a
    lane of the grid, so the pads grow and the gates move until it does.
    """
    r = rules()
    if not columns:
        return []
    bands = {band: limits[(row, band)] for band in BANDS}
    pin_left = spines.pin_left()
    pin_right = spines.pin_right(width) if width is not None else math.inf

    gaps = gaps or [0.0] * len(columns)

    def settle(column, first, choice, before, apart=False):
        """The slot at the least gate x from `first` that clears every rule, or None where the choice
        never does: a drain shared with the column before may pin one band's Via1 to the other's."""
        for _ in range(SETTLE_LIMIT):
            slot = Slot(column, first, choice, before, grid, series, spines, apart)
            move = shortfall(slot, bands, grid, series, pin_left, spines)
            if move <= 1e-9:
                return slot
            first = snap(first + max(move, 0.005))
        return None

    def options(column):
        return product(*(choices(column, series, band) for band in BANDS))

    # a gate between two uncontacted strips has no pad choice at the least spacing, so it and its
    # neighbours may stand further apart
    middle = [False] * len(columns)
    for index in range(1, len(columns) - 1):
        middle[index] = any(boundary(columns[index - 1], columns[index], band, series) == "uncontacted"
                            and boundary(columns[index], columns[index + 1], band, series) == "uncontacted"
                            for band in BANDS)

    states = {}
    for choice in options(columns[0]):
        states[choice] = settle(columns[0], 0.0, choice, None)
        if gaps[0] and states[choice] is not None:
            states[choice] = settle(columns[0], snap(states[choice].first + gaps[0]), choice, None)
    history = [states]
    for index in range(1, len(columns)):
        before_column, column = columns[index - 1], columns[index]
        kinds = {boundary(before_column, column, band, series) for band in BANDS} - {None}
        if gaps[index]:
            kinds = {"broken"}
        diffusion = snap(max([pitch_of(kind) for kind in kinds] or [r.uncontacted]) + gaps[index])
        shared = [k for k, band in enumerate(BANDS) if before_column.has(band) and column.has(band)]
        new = {}
        for choice in options(column):
            best = None
            for previous in states.values():
                if previous is None:
                    continue
                pitch = max([diffusion] + [poly_pitch(previous.choice[k], choice[k]) for k in shared])
                slot = settle(column, snap(previous.last_gate + pitch), choice, previous, bool(gaps[index]))
                if slot is None:
                    continue
                # series devices keep the least gate spacing, but for a gate between two of them
                if (kinds == {"uncontacted"} and not (middle[index] or middle[index - 1])
                        and slot.first - previous.last_gate > diffusion + 1e-9):
                    continue
                if best is None or slot.cost() < best.cost() - 1e-9:
                    best = slot
            new[choice] = best
        states = new
        history.append(states)

    def overrun(slot):
        worst = -math.inf
        for band in BANDS:
            last = slot if slot.column.has(band) else slot.previous[band]
            if last is None:
                continue
            _, _, keepout, metal1 = bands[band]
            x, activ = last.right_end(band, grid, series)
            worst = max(worst, activ - keepout, x + r.stub_half - metal1, last.bands[band].gate.pad[1] - metal1)
        # every pin but the right spine's must reach Metal3 left of the right spine's column
        while slot is not None:
            for band, here in slot.bands.items():
                if here.gate.net != spines.right:
                    worst = max(worst, here.gate.via - pin_right)
                strips = [here.left, *here.inner, Strip(slot.column.nets[band][-1],
                                                        slot.right_end(band, grid, series)[0], True)]
                for strip in strips:
                    if strip.contacted and output(strip.net, band, series) and strip.net != spines.right:
                        worst = max(worst, strip.x - pin_right)
            slot = slot.before
        return snap(worst)

    finals = [slot for slot in states.values() if slot is not None]
    if not finals:
        raise PlanError(f"row {row}: no pad choice fits the gates of series devices at the least spacing")
    fitting = [slot for slot in finals if overrun(slot) <= 1e-9]
    final = min(fitting or finals, key=lambda slot: (slot.crowded, overrun(slot), slot.choice))
    if overrun(final) > 1e-9:
        raise PlanError(f"row {row} needs {overrun(final)} um more than the cell's width; the cell is too narrow")
    placed = [final]
    while placed[-1].before is not None:
        placed.append(placed[-1].before)
    return placed[::-1]


def islands_of(slots, band, grid, series):
    """The diffusion islands of one band, from the placed columns."""
    islands = []
    for slot in slots:
        if band not in slot.bands:
            continue
        here = slot.bands[band]
        if here.activ_left is not None:
            islands.append(Island(here.activ_left, 0.0, [here.left]))
        else:
            islands[-1].strips[-1] = here.left
        islands[-1].strips.extend(here.inner)
        x, right = slot.right_end(band, grid, series)
        islands[-1].strips.append(Strip(slot.column.nets[band][-1], x, True))
        islands[-1].right = right
    for island in islands:
        for strip in (island.strips[0], island.strips[-1]):
            if strip.net in series:
                raise PlanError(f"{band} net {strip.net} ends a diffusion but joins only two devices")
    return islands


def check_separation(islands, separate, row, band):
    for island in islands:
        nets = {strip.net for strip in island.strips}
        for first, second in separate:
            if first in nets and second in nets:
                raise PlanError(f"row {row} {band}: one diffusion joins {first} and {second}, a sensitive pair")


def plan_rows(rows, sites, edge_pins, separate=(), ports=(), spines=Spines(), grid=None):
    """Gate positions, diffusion islands and pins of the two rows of columns, in the order given."""
    t = slice_template()
    rows = [list(row) for row in rows]
    grid = grid or Grid()
    width = slice_width(sites)
    limits = margins(edge_pins, width)
    # an empty slot (None) in a row leaves one contacted pitch of bare space before the next column
    gaps = []
    for index, entries in enumerate(rows):
        columns, spaces, space = [], [], 0.0
        for entry in entries:
            if entry is None:
                space = snap(space + rules().contacted)
                continue
            columns.append(entry)
            spaces.append(space)
            space = 0.0
        rows[index] = columns
        gaps.append(spaces)
    everything = [column for row in rows for column in row]
    series = series_nets(everything, set(ports) | {pin.net for pin in edge_pins})
    layout = Layout(width, [], list(edge_pins))
    pad_y = {"nmos": t.nmos_gate_pad.centre, "pmos": t.pmos_gate_pad.centre}
    for index, columns in enumerate(rows):
        slots = place_row(columns, series, limits, index, grid, spines, gaps[index], width)
        row = Row(list(columns), [slot.first for slot in slots])
        for band in BANDS:
            row.gates[band] = [slot.bands[band].gate for slot in slots if band in slot.bands]
            row.islands[band] = islands_of(slots, band, grid, series)
            check_separation(row.islands[band], separate, index, band)
            for gate in row.gates[band]:
                layout.pins.append(Pin(gate.net, gate.via, row_y(index, pad_y[band])))
            for island in row.islands[band]:
                for strip in island.strips:
                    if strip.contacted and strip.net != RAILS[band]:
                        layout.pins.append(Pin(strip.net, strip.x, row_y(index, DRAIN_Y[band])))
        layout.rows.append(row)
    return layout


def spine_keepout():
    """Distance from a slice edge to the inner edge of a clock spine's column."""
    t = slice_template()
    return snap(t.clock_spine_x + t.clock_spine_width / 2 + METAL_SPACE)


def reach_inside(pins, spines, width, lanes):
    """Give each edge pin that lies outside another net's spine the lane where its Metal1 meets a Via1, the
    lane nearest to the edge from which a Via2 clears the spine's column."""
    for pin in pins:
        if pin.low is None:
            continue
        if pin.x < width / 2 and spines.left and pin.net != spines.left:
            pin.reach = min(x for x in lanes if x >= spines.pin_left() - 1e-9)
        elif pin.x > width / 2 and spines.right and pin.net != spines.right:
            pin.reach = max(x for x in lanes if x <= spines.pin_right(width) + 1e-9)


def router_pins(pins):
    """The pins as the router sees them: an edge pin that reaches inside on Metal1 becomes a Via1 pin at its
    reach, and its stub a fixed box of its net."""
    seen, fixed = [], []
    for pin in pins:
        if pin.reach is None:
            seen.append(pin)
        else:
            seen.append(Pin(pin.net, pin.reach, pin.y))
            fixed.append((pin.net, (snap(pin.x - HALF), pin.low, snap(pin.x + HALF), pin.high)))
    return seen, fixed


def plan(rows, sites, edge_pins, spines=(), separate=(), order=()):
    """Placement and routes of a two-row column cell. Every Via1 pin lies on the pin grid, which the router's
    Metal2 lanes follow, so that pins and wires of one row line up with those of the other."""
    t = slice_template()
    spines = Spines.of(spines)
    width = slice_width(sites)
    grid = Grid(PIN_ORIGIN, PIN_STEP)
    lanes = [snap(PIN_ORIGIN + PIN_STEP * k) for k in range(int(width / PIN_STEP) + 1)]
    lanes = [x for x in lanes if t.metal2_keepout + WIRE_HALF <= x <= width - t.metal2_keepout - WIRE_HALF]
    edge_pins = [Pin(pin.net, pin.x, pin.y, pin.low, pin.high) for pin in edge_pins]
    reach_inside(edge_pins, spines, width, lanes)
    layout = plan_rows(rows, sites, edge_pins, separate, spines=spines, grid=grid)
    # a lane beside an edge pin's stub could only clash with it or put two Via2s of one net too close
    edges = [pin.x for pin in edge_pins]
    lanes = [x for x in lanes if all(abs(x - edge) >= LANE - 1e-9 for edge in edges)]
    pins, fixed = router_pins(layout.pins)
    layout.routes = Router(pins, TRACKS, lanes, width, spines.keep_left(), spines.placed(width), order,
                           spines.keep_right(width), fixed).solve()
    return layout
