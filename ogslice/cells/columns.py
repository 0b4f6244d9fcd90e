import random
from dataclasses import dataclass, field

from ..slices import slice_width
from ..template import slice_template, snap

# Via1 heights on the nmos and pmos drain stubs of row 0, each a Vn.c1 end cap from the stub's end
DRAIN_Y = {"nmos": 0.955, "pmos": 2.685}
VIA_END = 0.145
METAL_SPACE = 0.21
# least Metal2 and Metal3 length at 0.20 um width for Mn.d
METAL2_LENGTH = 0.72


def stretched(low, high):
    """A Metal2 interval grown about its middle to the least length, kept inside the edge keep-outs."""
    t = slice_template()
    if high - low < METAL2_LENGTH:
        middle = (low + high) / 2
        low, high = middle - METAL2_LENGTH / 2, middle + METAL2_LENGTH / 2
    shift = max(0.0, t.metal2_keepout - low) - max(0.0, high - (t.slice_height - t.metal2_keepout))
    return low + shift, high + shift


@dataclass
class Column:
    """One nmos under one pmos on a shared gate x.

    kind: 'inv' (left diffusion on the rails, right diffusion the drain, gates on the left),
    'series_a' (left on the rails, right a series node, gates on the right),
    'series_b' (left a series node, right the drain, gates on the left).
    """
    kind: str
    gate_n: str
    gate_p: str
    drain: str = ""
    series_n: str = ""
    series_p: str = ""
    l_n: float = 0.13
    l_p: float = 0.13
    name: str = ""


@dataclass
class Pin:
    net: str
    x: float
    y: float
    low: float = None
    high: float = None


@dataclass
class Layout:
    width: float
    rows: list
    pitch: float
    first_gate: float
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    def gate(self, index):
        return snap(self.first_gate + index * self.pitch)


def diffusion_xs(gate, length=0.13):
    """x of the left and right source/drain contacts of a gate: half the gate, Cnt.f and half a contact off."""
    return snap(gate - length / 2 - 0.19), snap(gate + length / 2 + 0.19)


def gate_pin_side(column):
    return "right" if column.kind == "series_a" else "left"


def row_y(row, y):
    return y if row == 0 else snap(2 * slice_template().row_height - y)


def column_pins(column, row, x_left, x_right):
    t = slice_template()
    pins = []
    gate_x = x_right if gate_pin_side(column) == "right" else x_left
    pins.append(Pin(column.gate_n, gate_x, row_y(row, t.nmos_gate_pad.centre)))
    pins.append(Pin(column.gate_p, gate_x, row_y(row, t.pmos_gate_pad.centre)))
    if column.kind in ("inv", "series_b"):
        pins.append(Pin(column.drain, x_right, row_y(row, DRAIN_Y["nmos"])))
        pins.append(Pin(column.drain, x_right, row_y(row, DRAIN_Y["pmos"])))
    return pins


class Router:
    """Metal3 tracks and Metal2 drops for every net, checked for spacing.

    A net takes one track, or one track in each row joined by a Metal2 jumper at a free column.
    A net on the clock spine takes one track in each row and needs no jumper.
    """

    def __init__(self, pins, tracks, columns, keep_left, spine_nets):
        self.pins = pins
        self.tracks = tracks
        self.columns = columns
        self.keep_left = keep_left
        self.spine_nets = spine_nets
        self.edge_xs = {pin.x for pin in pins if pin.low is not None}
        self.middle = slice_template().row_height
        # nets on an edge pin first, then nets within one row, since they have the fewest ways through
        def crossing(net):
            return len({pin.y > self.middle for pin in pins if pin.net == net})

        def edge(net):
            return any(pin.low is not None for pin in pins if pin.net == net)

        self.nets = sorted({pin.net for pin in pins},
                           key=lambda net: (not edge(net), crossing(net), sum(p.net == net for p in pins), net))

    def drops(self, net, track_of):
        """Metal2 intervals per x that join each pin to its track, or None when an edge pin misses it."""
        spans = {}
        for pin in self.pins:
            if pin.net != net:
                continue
            track = track_of(pin.y)
            if pin.low is not None:
                if not (pin.low + VIA_END <= track <= pin.high - VIA_END):
                    return None
                continue
            spans.setdefault(pin.x, []).append(stretched(min(pin.y, track) - VIA_END, max(pin.y, track) + VIA_END))
        return spans

    def extent(self, net, xs):
        # an edge pin's track ends on the pin's own Metal3 pad, one track width wide
        reach = [0.10 if x in self.edge_xs else VIA_END for x in xs]
        low = min(x - r for x, r in zip(xs, reach))
        high = max(x + r for x, r in zip(xs, reach))
        if high - low < METAL2_LENGTH:
            middle = (low + high) / 2
            low, high = middle - METAL2_LENGTH / 2, middle + METAL2_LENGTH / 2
        if net in self.spine_nets:
            low = min(low, self.spine_nets[net])
        return low, high

    def candidates(self, net):
        pins = [pin for pin in self.pins if pin.net == net]
        rows = {pin.y > self.middle for pin in pins}
        ys = sorted(pin.y for pin in pins)
        centre = ys[len(ys) // 2]
        for track in sorted(self.tracks, key=lambda y: abs(y - centre)):
            spans = self.drops(net, lambda y: track)
            if spans is not None:
                yield {track: [pin.x for pin in pins]}, spans
        if len(rows) < 2:
            return
        low_tracks = [y for y in self.tracks if y < self.middle]
        high_tracks = [y for y in self.tracks if y > self.middle]
        low_centre = sorted(pin.y for pin in pins if pin.y < self.middle)[0]
        high_centre = sorted(pin.y for pin in pins if pin.y > self.middle)[-1]
        pairs = sorted(((a, b) for a in low_tracks for b in high_tracks),
                       key=lambda pair: abs(pair[0] - low_centre) + abs(pair[1] - high_centre))
        for low, high in pairs:
            spans = self.drops(net, lambda y: low if y < self.middle else high)
            if spans is None:
                continue
            low_xs = [pin.x for pin in pins if pin.y < self.middle]
            high_xs = [pin.x for pin in pins if pin.y > self.middle]
            if net in self.spine_nets:
                yield {low: low_xs, high: high_xs}, spans
                continue
            for x in self.columns:
                if any(pin.x == x and pin.net != net for pin in self.pins):
                    continue
                jumped = {key: list(value) for key, value in spans.items()}
                jumped.setdefault(x, []).append((low - VIA_END, high + VIA_END))
                yield {low: low_xs + [x], high: high_xs + [x]}, jumped

    def solve(self, attempts=300, seed=1):
        """Greedy placement in net order, restarted with shuffled candidates (fixed seed) until every net fits."""
        generator = random.Random(seed)
        order = list(self.nets)
        options = {net: [(tracks, self.merged(spans)) for tracks, spans in self.candidates(net)] for net in order}
        for attempt in range(attempts):
            # the edge pins' stubs are Metal2 of their nets from the start
            metal2 = {}
            for pin in self.pins:
                if pin.low is not None:
                    metal2.setdefault(pin.x, []).append((pin.low, pin.high, pin.net))
            metal3 = {}
            placed = {}
            for net in order:
                choices = options[net]
                if attempt:
                    head = choices[:40]
                    generator.shuffle(head)
                    choices = head + choices[40:]
                for tracks, spans in choices:
                    if self.fits(net, tracks, spans, metal2, metal3):
                        extents = {track: self.extent(net, xs) for track, xs in tracks.items()}
                        for track, extent in extents.items():
                            metal3.setdefault(track, []).append(extent)
                        for x, intervals in spans.items():
                            metal2.setdefault(x, []).extend((low, high, net) for low, high in intervals)
                        placed[net] = (extents, spans)
                        break
                else:
                    # try the net that failed first on the next attempt
                    order.insert(0, order.pop(order.index(net)))
                    break
            else:
                return placed
        return None

    @staticmethod
    def merged(spans):
        result = {}
        for x, intervals in spans.items():
            intervals = sorted(intervals)
            joined = [list(intervals[0])]
            for low, high in intervals[1:]:
                if low <= joined[-1][1]:
                    joined[-1][1] = max(joined[-1][1], high)
                else:
                    joined.append([low, high])
            result[x] = joined
        return result

    def fits(self, net, tracks, spans, metal2, metal3):
        for track, xs in tracks.items():
            low, high = self.extent(net, xs)
            if net not in self.spine_nets and low < self.keep_left:
                return False
            for other_low, other_high in metal3.get(track, []):
                if low < other_high + METAL_SPACE and other_low < high + METAL_SPACE:
                    return False
        # Metal2 of another net on any column closer than one width plus Mn.b
        reach = 2 * 0.10 + METAL_SPACE - 1e-9
        for x, intervals in spans.items():
            for other_x, others in metal2.items():
                if abs(other_x - x) >= reach:
                    continue
                for a_low, a_high in intervals:
                    for b_low, b_high, other in others:
                        if other != net and a_low < b_high + METAL_SPACE and b_low < a_high + METAL_SPACE:
                            return False
        return True


def free_columns(layout):
    """Metal2 columns of empty slots, where jumpers may run."""
    xs = []
    for columns in layout.rows:
        for index, column in enumerate(columns):
            if column is None:
                xs.extend(diffusion_xs(layout.gate(index)))
    return xs


def plan(rows, sites, edge_pins, spine_net, attempts=300):
    """Column x grid and routes for the two rows of columns, in the order given."""
    t = slice_template()
    width = slice_width(sites)
    l_max = max(max(c.l_n, c.l_p) for row in rows for c in row if c is not None)
    pitch = snap(0.89 + l_max)
    first_gate = 0.93
    slots = max(len(row) for row in rows)
    if snap(first_gate + (slots - 1) * pitch + pitch / 2) > width:
        raise ValueError(f"sites: {sites} is too narrow for {slots} columns")
    layout = Layout(width, [list(row) + [None] * (slots - len(row)) for row in rows], pitch, first_gate,
                    list(edge_pins))
    tracks = [snap(0.25 + 0.41 * k) for k in range(18)]
    # a cell without a clock spine may use the spine's column for tracks
    keep_left = snap(t.clock_spine_x + t.clock_spine_width / 2 + METAL_SPACE) if spine_net else 0.0
    for row, columns in enumerate(layout.rows):
        for index, column in enumerate(columns):
            if column is not None:
                layout.pins.extend(column_pins(column, row, *diffusion_xs(layout.gate(index), column.l_n)))
    # jumpers keep Mn.b from the edge pins' stubs
    edges = [pin.x for pin in edge_pins]
    columns = sorted(x for x in {pin.x for pin in layout.pins if pin.low is None} | set(free_columns(layout))
                     if all(abs(x - edge) >= 2 * 0.10 + METAL_SPACE for edge in edges))
    router = Router(layout.pins, tracks, columns, keep_left,
                    {spine_net: snap(t.clock_spine_x - t.clock_spine_width / 2)} if spine_net else {})
    layout.tracks = router.solve(attempts)
    if layout.tracks is None:
        raise ValueError(f"the router found no route in {attempts} attempts")
    return layout
