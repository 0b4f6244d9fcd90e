import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from ..tech import technology
from ..template import slice_template, snap

METAL2, METAL3 = 2, 3
_rule = technology().rule
SPACE = _rule("Mn.b")
HALF = snap(_rule("Mn.a") / 2)
VIA_END = snap(_rule("Vn.a") / 2 + _rule("Vn.c1"))
# Mn.d; a group of pieces with less area grows along its longest wire to LENGTH, or widens to WIDE_HALF over
# WIDE_LENGTH, both the least that meets it
AREA = _rule("Mn.d")
LENGTH = snap(AREA / (2 * HALF))
WIDE_HALF = 0.15
WIDE_LENGTH = snap(AREA / (2 * WIDE_HALF))
VIA_COST = 0.3
JOG_COST = 0.3
CHANNEL_WEIGHT = 4.0
# cost of crossing another net's wire while looking for the nets to rip up
CROSSING_COST = 20.0
RIP_LIMIT = 10
# added to the cost of each place where one net had to rip up another
HISTORY_COST = 4.0
BUCKET = 0.5
GRID = 0.005
# Magic's GDS input grows each Via2 cut by 0.005 and closes gaps of up to 0.21 between them, which joins two cuts
# whose centres lie 0.41 apart in a line
MERGED = 0.41
# Mn.e: metal at least Mn.e_w wide keeps Mn.e from other metal that runs beside it for more than Mn.e_cr. Two
# wires of one net on lanes half a lane apart are joined by the notch fill into such wide metal.
WIDE = _rule("Mn.e_w")
WIDE_SPACE = _rule("Mn.e")
WIDE_RUN = _rule("Mn.e_cr")


class RouteError(ValueError):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


class Blocked(Exception):
    def __init__(self, where, nets=(), box=None, layer=None):
        super().__init__(where)
        self.where = where
        self.nets = set(nets)
        self.box = box
        self.layer = layer


@dataclass
class Route:
    """One net's wires: Metal2 boxes, Metal3 boxes and Via2 positions (x, track)."""
    metal2: list = field(default_factory=list)
    metal3: list = field(default_factory=list)
    vias: list = field(default_factory=list)


def clash(a, b):
    """True where two boxes (x1, y1, x2, y2) on one metal lie closer than Mn.b."""
    x_gap = max(b[0] - a[2], a[0] - b[2])
    y_gap = max(b[1] - a[3], a[1] - b[3])
    return x_gap < SPACE - 1e-9 and y_gap < SPACE - 1e-9


def touching(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


class Shapes:
    """Boxes of each net on one metal, bucketed by x for the spacing checks."""

    def __init__(self):
        self.buckets = {}

    def _keys(self, box):
        for i in range(int((box[0] - SPACE) // BUCKET), int((box[2] + SPACE) // BUCKET) + 1):
            for j in range(int((box[1] - SPACE) // BUCKET), int((box[3] + SPACE) // BUCKET) + 1):
                yield i, j

    def add(self, net, box):
        item = (net, box)
        for key in self._keys(box):
            self.buckets.setdefault(key, []).append(item)

    def remove(self, net):
        for key, items in self.buckets.items():
            self.buckets[key] = [item for item in items if item[0] != net]

    def near(self, box):
        found = {}
        for key in self._keys(box):
            for item in self.buckets.get(key, ()):
                found[id(item)] = item
        return list(found.values())

    def blockers(self, net, box):
        """The other nets whose boxes break Mn.b with the box."""
        return {other for other, shape in self.near(box) if other != net and clash(box, shape)}


class Router:
    """Maze routing of every net on Metal2 lanes and Metal3 tracks, with rip-up and reroute.

    Each net grows as a tree from its first pin: the cheapest path to the next pin over free lanes and
    tracks joins the tree, by the A* method on wire length plus a cost per Via2 and per Metal3 jog. Pins
    are Via1 positions (x, y) or edge pins, whose Metal2 stub meets a track. A spine net starts from its
    Metal3 spine, which meets every track at its x. Each spine is given as (net, x); no net but a spine's
    may place Metal3 left of keep_left or right of keep_right, the inner edges of the spines' columns.
    `fixed` holds further Metal2 boxes (net, box) that the routes keep clear of; each is the stub of an edge
    pin that its net reaches by a Via1 pin inside. A net that finds no path rips up the nets that stand in its
    way, which are routed again after it, and the places fought over cost more from then on, as in
    negotiated-congestion routing. A net ripped up more than RIP_LIMIT times ends the routing with a RouteError.
    """

    def __init__(self, pins, tracks, lanes, width, keep_left=0.0, spines=(), order=(), keep_right=None, fixed=()):
        t = slice_template()
        self.pins = pins
        self.tracks = sorted(tracks)
        # a lane beside an edge pin's stub could only clash with it or put two Via2s of one net too close
        edges = [pin.x for pin in pins if pin.low is not None]
        lanes = [x for x in lanes if all(abs(x - edge) >= 2 * HALF + SPACE - 1e-9 for edge in edges)]
        self.lanes = sorted(set(lanes) | {pin.x for pin in pins if pin.low is None})
        self.keep_left = keep_left
        self.spines = dict(spines)
        self.fixed = list(fixed)
        self.bottom = t.metal2_keepout
        self.top = snap(t.slice_height - t.metal2_keepout)
        # metal keeps half of Mn.b from the right edge, as from the top and bottom
        self.right = snap(width - t.metal2_keepout)
        self.keep_right = self.right if keep_right is None else keep_right
        nets = {pin.net for pin in pins}
        unknown = [net for net in order if net not in nets]
        if unknown:
            raise RouteError(unknown[0], "is in the routing order but no pin carries it")

        def key(net):
            mine = [pin for pin in pins if pin.net == net]
            return (not any(pin.low is not None for pin in mine), -len(mine), net)

        self.nets = list(order) + sorted(nets - set(order), key=key)
        # The two tracks beside the VDD rail are where nets cross between the rows, and the two beside the VSS
        # rails are the only way out for a gate pad wedged against a drain, so running along them costs more.
        middle = t.row_height
        kept = sorted(self.tracks, key=lambda y: abs(y - middle))[:2] + [self.tracks[0], self.tracks[-1]]
        self.weight = {track: CHANNEL_WEIGHT for track in kept}
        self.stops = {}
        for x in self.lanes:
            self.stops[x] = sorted(set(self.tracks) | {pin.y for pin in pins if pin.low is None and pin.x == x})

    def metal2_box(self, x, low, high):
        return (snap(x - HALF), snap(low - VIA_END), snap(x + HALF), snap(high + VIA_END))

    def metal3_box(self, net, track, left, right, edge=None):
        low = snap(left - VIA_END)
        high = snap(right + VIA_END)
        spine = self.spines.get(net)
        if spine is not None and abs(left - spine) < 1e-9:
            low = snap(spine - HALF)
        if spine is not None and abs(right - spine) < 1e-9:
            high = snap(spine + HALF)
        if edge is not None:
            low, high = (snap(edge - HALF), high) if abs(left - edge) < 1e-9 else (low, snap(edge + HALF))
        return (low, snap(track - HALF), high, snap(track + HALF))

    def pin_box(self, pin):
        if pin.low is None:
            return self.metal2_box(pin.x, pin.y, pin.y)
        return (snap(pin.x - HALF), pin.low, snap(pin.x + HALF), pin.high)

    def solve(self):
        """{net: Route} for every net. A net whose own wires join into wide metal beside other metal, which Mn.e
        forbids, routes again, kept off that place."""
        self.fixed2, self.fixed3 = Shapes(), Shapes()
        self.wired2, self.wired3 = Shapes(), Shapes()
        for pin in self.pins:
            self.fixed2.add(pin.net, self.pin_box(pin))
        for net, box in self.fixed:
            self.fixed2.add(net, box)
        for net, x in self.spines.items():
            self.fixed3.add(net, self.spine_box(x))
        self.history = {}
        self.ripped = {}
        self.retried = {}
        routes = self.rerouted(list(self.nets), {})
        again = {}
        while (clash := self.wide_clash(routes)) is not None:
            net, box = clash
            again[net] = again.get(net, 0) + 1
            if again[net] > RIP_LIMIT:
                raise RouteError(net, f"keeps wide Metal2 at {box} closer than Mn.e to other metal")
            self.penalise(box, METAL2)
            self.rip(net)
            del routes[net]
            routes = self.rerouted([net], routes)
        return {net: routes[net] for net in self.nets}

    def rerouted(self, queue, routes):
        """The routes with the nets of the queue routed, ripping up and routing again the nets that stand in
        the way."""
        ripped, retried = self.ripped, self.retried
        while queue:
            net = queue.pop(0)
            try:
                routes[net] = self.route(net)
                continue
            except Blocked as blocked:
                where, standing, placed = blocked.where, blocked.nets, blocked.box
                if placed is not None:
                    self.penalise(placed, blocked.layer)
            self.rip(net)
            standing = standing or self.standing(net)
            if not standing:
                # metal that a finished net needed met a pin; the net tries again, kept off that place
                if placed is not None and retried.get(net, 0) < RIP_LIMIT:
                    retried[net] = retried.get(net, 0) + 1
                    queue.insert(0, net)
                    continue
                raise RouteError(net, f"finds no free path to {where}, even through other nets")
            for other in sorted(standing):
                ripped[other] = ripped.get(other, 0) + 1
                if ripped[other] > RIP_LIMIT:
                    raise RouteError(net, f"finds no free path to {where} without ripping up {other} "
                                          f"more than {RIP_LIMIT} times")
                self.rip(other)
                del routes[other]
            queue = [net] + queue + sorted(standing)
        return routes

    def wide_clash(self, routes):
        """(net, box) of the first wide Metal2 of a net with other Metal2 closer than Mn.e beside it for more than
        Mn.e_cr, as the kit's rule reads it, or None."""
        metal = {net: list(route.metal2) for net, route in routes.items()}
        for pin in self.pins:
            metal.setdefault(pin.net, []).append(self.pin_box(pin))
        for net, box in self.fixed:
            metal.setdefault(net, []).append(box)
        everything = boxes_region([box for boxes in metal.values() for box in boxes])
        half = round(WIDE * 500)
        for net in self.nets:
            wide = boxes_region(metal.get(net, [])).sized(-half).sized(half)
            if wide.is_empty():
                continue
            found = everything.separation_check(wide, round(WIDE_SPACE * 1000), False, db.Metrics.Euclidian, None,
                                                round(WIDE_RUN * 1000) + 1, None)
            if not found.is_empty():
                box = wide.bbox()
                return net, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
        return None

    def spine_box(self, x):
        return (snap(x - HALF), self.bottom, snap(x + HALF), self.top)

    def penalise(self, box, layer):
        """Raise the cost of every node under a box where metal could not be added."""
        for x, ys in self.stops.items():
            if box[0] - HALF <= x <= box[2] + HALF:
                for y in ys:
                    if box[1] - HALF <= y <= box[3] + HALF:
                        self.history[(x, y, layer)] = self.history.get((x, y, layer), 0.0) + HISTORY_COST

    def rip(self, net):
        self.wired2.remove(net)
        self.wired3.remove(net)

    def standing(self, net):
        """The routed nets that the net's cheapest path would cross."""
        try:
            self.route(net, crossing=True)
        except Blocked as blocked:
            self.rip(net)
            return blocked.nets
        crossed = self.crossed
        # the places fought over cost more from now on, so that nets that keep displacing each other part
        for state in self.contested:
            self.history[state] = self.history.get(state, 0.0) + HISTORY_COST
        self.rip(net)
        return crossed

    def route(self, net, crossing=False):
        pins = [pin for pin in self.pins if pin.net == net]
        inner = [pin for pin in pins if pin.low is None]
        edges = [pin for pin in pins if pin.low is not None]
        tree = {}
        if net in self.spines:
            for track in self.tracks:
                tree[(self.spines[net], track)] = {METAL3}
            targets = inner + edges
        else:
            if not inner:
                raise RouteError(net, "has no Via1 pin to start from")
            tree[(inner[0].x, inner[0].y)] = {METAL2}
            targets = inner[1:] + edges
        self.crossed = set()
        self.contested = []
        wires2, wires3, jogs, vias = set(), set(), set(), set()
        self.net_vias = vias
        # nearest pins first, so the tree grows outwards
        while targets:
            targets.sort(key=lambda pin: (min(abs(pin.x - x) + abs(pin.y - y) for x, y in tree), pin.x, pin.y))
            pin = targets.pop(0)
            path = self.search(net, pin, tree, crossing)
            if path is None:
                where = f"the edge pin at x = {pin.x}" if pin.low is not None else f"the pin at ({pin.x}, {pin.y})"
                raise Blocked(where)
            self.commit(net, path, tree, wires2, wires3, jogs, vias, pin)
        if crossing:
            return None
        return self.finish(net, wires2, wires3, jogs, vias, edges)

    @staticmethod
    def free(fixed, wired, net, box, crossing):
        """(allowed, nets crossed) for a box on one metal, given its fixed and its routed shapes. Only other
        nets count; a gap to the net's own metal is filled when the net is finished."""
        if fixed.blockers(net, box):
            return False, set()
        crossed = wired.blockers(net, box)
        if crossed and not crossing:
            return False, set()
        return True, crossed

    def metal2_free(self, net, box, crossing):
        return self.free(self.fixed2, self.wired2, net, box, crossing)

    def metal3_free(self, net, box, crossing):
        return self.free(self.fixed3, self.wired3, net, box, crossing)

    def search(self, net, pin, tree, crossing):
        """Cheapest path of states (x, y, layer) from the tree to the pin, or None."""
        spine = self.spines.get(net)
        if pin.low is None:
            goals = {(pin.x, pin.y, METAL2)}
        else:
            goals = {(pin.x, track, METAL3) for track in self.tracks if pin.low + VIA_END <= track <= pin.high - VIA_END}
        if not goals:
            return None
        lanes = list(self.lanes)
        if pin.low is not None:
            lanes = sorted(set(lanes) | {pin.x})
        if spine is not None:
            lanes = sorted(set(lanes) | {spine})
        index = {x: k for k, x in enumerate(lanes)}
        edge_pin = pin.x if pin.low is not None else None
        goal_ys = [state[1] for state in goals]

        # A*: the Manhattan distance to the pin never exceeds the cost left, so the first path found is cheapest
        def estimate(x, y):
            return abs(x - pin.x) + min(abs(y - goal) for goal in goal_ys)

        heap, best, before, crossed_at = [], {}, {}, {}
        for (x, y), layers in tree.items():
            for layer in layers:
                best[(x, y, layer)] = 0.0
                heap.append((estimate(x, y), 0.0, x, y, layer))
        heapq.heapify(heap)
        while heap:
            _, cost, x, y, layer = heapq.heappop(heap)
            state = (x, y, layer)
            if cost > best.get(state, float("inf")) + 1e-12:
                continue
            if state in goals:
                path = [state]
                while path[-1] in before:
                    if crossed_at.get(path[-1]):
                        self.crossed |= crossed_at[path[-1]]
                        self.contested.append(path[-1])
                    path.append(before[path[-1]])
                return path[::-1]
            moves = []
            if layer == METAL2:
                ys = self.stops.get(x, self.tracks)
                k = ys.index(y)
                for other in (k - 1, k + 1):
                    if 0 <= other < len(ys) and x != edge_pin and x != spine:
                        low, high = sorted((y, ys[other]))
                        box = self.metal2_box(x, low, high)
                        if box[1] < self.bottom - 1e-9 or box[3] > self.top + 1e-9:
                            continue
                        allowed, crossed = self.metal2_free(net, box, crossing)
                        if allowed:
                            moves.append((high - low, (x, ys[other], METAL2), crossed))
                if y in self.tracks and self.metal3_allowed(net, x) and self.via_apart(x, y):
                    allowed, crossed = self.metal3_free(net, self.cap(x, y), crossing)
                    if allowed:
                        moves.append((VIA_COST, (x, y, METAL3), crossed))
            else:
                k = index.get(x)
                if k is not None:
                    for other in (k - 1, k + 1):
                        if not 0 <= other < len(lanes):
                            continue
                        left, right = sorted((x, lanes[other]))
                        if not all(self.metal3_allowed(net, x) or x in (edge_pin, spine) for x in (left, right)):
                            continue
                        box = self.metal3_box(net, y, left, right, edge_pin if edge_pin in (left, right) else None)
                        allowed, crossed = self.metal3_free(net, box, crossing)
                        if allowed and edge_pin in (left, right):
                            allowed, more = self.metal3_free(net, self.edge_cap(edge_pin, y), crossing)
                            crossed = crossed | more
                        if allowed:
                            moves.append(((right - left) * self.weight.get(y, 1.0), (lanes[other], y, METAL3),
                                          crossed))
                    # a short Metal3 jog to the next track, where no Metal2 lane is free
                    if self.jog_allowed(x) and x != edge_pin:
                        t = self.tracks.index(y)
                        for other in (t - 1, t + 1):
                            if 0 <= other < len(self.tracks):
                                low, high = sorted((y, self.tracks[other]))
                                box = (snap(x - HALF), snap(low - HALF), snap(x + HALF), snap(high + HALF))
                                allowed, crossed = self.metal3_free(net, box, crossing)
                                if allowed:
                                    moves.append((high - low + JOG_COST, (x, self.tracks[other], METAL3), crossed))
                if x in self.stops and x != edge_pin and x != spine \
                        and self.via_apart(x, y) and self.apart_on_path(state, before):
                    allowed, crossed = self.metal3_free(net, self.cap(x, y), crossing)
                    if allowed:
                        moves.append((VIA_COST, (x, y, METAL2), crossed))
            for step, after, crossed in moves:
                total = cost + step + self.history.get(after, 0.0)
                total += sum(CROSSING_COST * (1 + self.ripped.get(other, 0)) for other in crossed)
                if total < best.get(after, float("inf")) - 1e-12:
                    best[after] = total
                    before[after] = state
                    crossed_at[after] = crossed
                    heapq.heappush(heap, (total + estimate(after[0], after[1]), total, *after))
        return None

    def via_apart(self, x, track):
        """True where a Via2 at (x, track) keeps Vn.b from the net's Via2s placed so far."""
        return all(other_track != track or abs(other_x - x) < 1e-9 or abs(other_x - x) >= 2 * HALF + SPACE - 1e-9
                   for other_x, other_track in self.net_vias)

    @staticmethod
    def apart_on_path(state, before):
        """True where a Via2 at a Metal3 state keeps Vn.b from the Via2 that brought the path onto its track."""
        x, track, _ = state
        while state in before:
            previous = before[state]
            if previous[2] != METAL3:
                return abs(previous[0] - x) < 1e-9 or abs(previous[0] - x) >= 2 * HALF + SPACE - 1e-9
            if previous[1] != track:
                return True
            state = previous
        return True

    def cap(self, x, track):
        """Metal3 around a Via2 with its end caps across the track."""
        return (snap(x - VIA_END), snap(track - HALF), snap(x + VIA_END), snap(track + HALF))

    def edge_cap(self, x, track):
        """Metal3 around the Via2 on an edge pin's stub, with its end caps along the stub."""
        return (snap(x - HALF), snap(track - VIA_END), snap(x + HALF), snap(track + VIA_END))

    def metal3_allowed(self, net, x):
        """True where the net may place Metal3 around x: between the spines' columns, and for a spine net
        also in its own spine's column."""
        if x + VIA_END > self.right + 1e-9:
            return False
        inside_left = x - VIA_END >= self.keep_left - 1e-9
        inside_right = x + VIA_END <= self.keep_right + 1e-9
        if inside_left and inside_right:
            return True
        spine = self.spines.get(net)
        if spine is None:
            return False
        return inside_right if spine < self.keep_left else inside_left

    def jog_allowed(self, x):
        return x - VIA_END >= self.keep_left - 1e-9 and x + VIA_END <= self.keep_right + 1e-9

    def commit(self, net, path, tree, wires2, wires3, jogs, vias, pin):
        start = path[0]
        if start[2] not in tree.get(start[:2], set()):
            vias.add(start[:2])
        for a, b in zip(path, path[1:]):
            if a[2] != b[2]:
                vias.add(a[:2])
            elif a[2] == METAL2:
                low, high = sorted((a[1], b[1]))
                wires2.add((a[0], low, high))
                self.wired2.add(net, self.metal2_box(a[0], low, high))
            elif a[1] != b[1]:
                low, high = sorted((a[1], b[1]))
                jogs.add((a[0], low, high))
                self.wired3.add(net, (snap(a[0] - HALF), snap(low - HALF), snap(a[0] + HALF), snap(high + HALF)))
            else:
                left, right = sorted((a[0], b[0]))
                wires3.add((a[1], left, right))
                edge = pin.x if pin.low is not None and pin.x in (left, right) else None
                self.wired3.add(net, self.metal3_box(net, a[1], left, right, edge))
        if pin.low is not None:
            vias.add(path[-1][:2])
            self.wired3.add(net, self.edge_cap(*path[-1][:2]))
        for x, y in vias:
            if pin.low is None or x != pin.x:
                self.wired3.add(net, self.cap(x, y))
        for x, y, layer in path:
            tree.setdefault((x, y), set()).add(layer)

    def finish(self, net, wires2, wires3, jogs, vias, edges):
        """Merged pieces, with metal that fills each notch and grows each group to Mn.d."""
        route = Route(vias=sorted(vias))
        by_lane = {}
        for x, low, high in wires2:
            by_lane.setdefault(x, []).append((low, high))
        for x, spans in sorted(by_lane.items()):
            route.metal2.extend(self.metal2_box(x, low, high) for low, high in joined(spans))
        by_track = {}
        for track, left, right in wires3:
            by_track.setdefault(track, []).append((left, right))
        edge_xs = {pin.x for pin in edges}
        for track, spans in sorted(by_track.items()):
            for left, right in joined(spans):
                edge = next((x for x in edge_xs if x in (left, right)), None)
                route.metal3.append(self.metal3_box(net, track, left, right, edge))
        for x, low, high in sorted(jogs):
            route.metal3.append((snap(x - HALF), snap(low - HALF), snap(x + HALF), snap(high + HALF)))
        pads = [self.pin_box(pin) for pin in self.pins if pin.net == net]
        route.metal3.extend(self.capped(net, route, edges))
        if edges or any(net == owner for owner, _ in self.fixed):
            merged = self.merged(net, route.vias)
            route.metal2.extend(merged)
            route.metal3.extend(merged)
        spine = [self.spine_box(self.spines[net])] if net in self.spines else []
        for layer, boxes, fixed, others in ((METAL2, route.metal2, pads, (self.fixed2, self.wired2)),
                                            (METAL3, route.metal3, spine, (self.fixed3, self.wired3))):
            boxes.extend(self.bridges(net, boxes + fixed, others, layer))
            boxes.extend(self.filled(net, boxes, fixed, others, vertical=layer == METAL2))
        return route

    def merged(self, net, vias):
        """Metal2 and Metal3 over each pair of the net's Via2s that lie in one line and at most MERGED apart.

        Magic reads such a pair as one via and writes Metal3 and Metal2 over the space between them into the
        LEF, so a pin's net carries both metals there to keep its LEF true."""
        made = []
        for index, a in enumerate(vias):
            for b in vias[index + 1:]:
                if abs(a[0] - b[0]) < 1e-9 and abs(a[1] - b[1]) <= MERGED + 1e-9:
                    box = (snap(a[0] - HALF), snap(min(a[1], b[1]) - HALF), snap(a[0] + HALF),
                           snap(max(a[1], b[1]) + HALF))
                elif abs(a[1] - b[1]) < 1e-9 and abs(a[0] - b[0]) <= MERGED + 1e-9:
                    box = (snap(min(a[0], b[0]) - HALF), snap(a[1] - HALF), snap(max(a[0], b[0]) + HALF),
                           snap(a[1] + HALF))
                else:
                    continue
                for layer, shapes in ((METAL2, (self.fixed2, self.wired2)), (METAL3, (self.fixed3, self.wired3))):
                    fixed, wired = (found.blockers(net, box) for found in shapes)
                    if fixed or wired:
                        raise Blocked(f"the space between the Via2s at {a} and {b}", set() if fixed else wired,
                                      box, layer)
                for shapes in (self.wired2, self.wired3):
                    shapes.add(net, box)
                made.append(box)
        return made

    def capped(self, net, route, edges):
        """Metal3 that gives each Via2 its end caps (Vn.c1) on two opposite sides: across the track, or along
        the stub of an edge pin."""
        edge_xs = {pin.x for pin in edges}
        return [self.edge_cap(x, track) if x in edge_xs else self.cap(x, track) for x, track in route.vias]

    def bridges(self, net, boxes, others, layer):
        """Metal that fills each gap under Mn.b between two pieces of the net, which would be a notch."""
        made = []
        for index, a in enumerate(boxes):
            for b in boxes[index + 1:]:
                x_gap = max(b[0] - a[2], a[0] - b[2])
                y_gap = max(b[1] - a[3], a[1] - b[3])
                if x_gap >= SPACE - 1e-9 or y_gap >= SPACE - 1e-9 or (x_gap <= 1e-9 and y_gap <= 1e-9):
                    continue
                if x_gap > 1e-9 and y_gap > 1e-9:
                    # a corner: a patch over the gap that reaches one wire width into both pieces
                    bridge = (snap(min(a[2], b[2]) - 2 * HALF), snap(min(a[3], b[3]) - 2 * HALF),
                              snap(max(a[0], b[0]) + 2 * HALF), snap(max(a[1], b[1]) + 2 * HALF))
                # a patch across the gap that covers both pieces' width, so that it leaves no sliver
                elif x_gap > 1e-9:
                    low, high = widened(max(a[1], b[1]), min(a[3], b[3]))
                    bridge = (min(a[0], b[0]), low, max(a[2], b[2]), high)
                else:
                    low, high = widened(max(a[0], b[0]), min(a[2], b[2]))
                    bridge = (low, min(a[1], b[1]), high, max(a[3], b[3]))
                fixed, wired = (shapes.blockers(net, bridge) for shapes in others)
                if fixed or wired:
                    raise Blocked(f"the gap between {a} and {b}", set() if fixed else wired, bridge, layer)
                boxes.append(bridge)
                others[1].add(net, bridge)
                made.append(bridge)
        return made

    def filled(self, net, boxes, fixed, others, vertical):
        """Extra metal for each connected group of the net's boxes whose area is under Mn.d."""
        made = []
        for group in groups(boxes + fixed):
            if area(group) >= AREA - 1e-9:
                continue
            mine = [box for box in group if box in boxes]
            if not mine:
                continue
            longest = max(mine, key=lambda box: ((box[3] - box[1]) if vertical else (box[2] - box[0]), box))
            made.append(self.grown(net, longest, others, vertical))
        return made

    def grown(self, net, box, others, vertical):
        """A longer or wider copy of the box that meets Mn.d without breaking Mn.b."""
        x1, y1, x2, y2 = box
        along = (y2 - y1) if vertical else (x2 - x1)
        options = []
        need = LENGTH - along
        for share in (0.5, 0.0, 1.0):
            low, high = need * share, need * (1 - share)
            options.append((x1, y1 - low, x2, y2 + high) if vertical else (x1 - low, y1, x2 + high, y2))
        grow = max(0.0, WIDE_LENGTH - along)
        across = WIDE_HALF - HALF
        for share in (0.5, 0.0, 1.0):
            low, high = grow * share, grow * (1 - share)
            options.append((x1 - across, y1 - low, x2 + across, y2 + high) if vertical
                           else (x1 - low, y1 - across, x2 + high, y2 + across))
        standing = set()
        for option in options:
            if vertical:
                shift = max(0.0, self.bottom - option[1]) - max(0.0, option[3] - self.top)
                option = (option[0], option[1] + shift, option[2], option[3] + shift)
            option = tuple(snap(value) for value in option)
            if vertical and (option[1] < self.bottom - 1e-9 or option[3] > self.top + 1e-9):
                continue
            fixed, wired = (shapes.blockers(net, option) for shapes in others)
            if not fixed and not wired:
                others[1].add(net, option)
                return option
            if not fixed:
                standing |= wired
        raise Blocked(f"the least metal area of the piece at {box}", standing, box, METAL2 if vertical else METAL3)


def widened(low, high):
    """An interval grown about its middle to one wire width, the least that Mn.a allows. Its ends round
    outwards onto the grid, since rounding both to the nearest point could leave it under Mn.a."""
    if high - low >= 2 * HALF - 1e-9:
        return low, high
    middle = (low + high) / 2
    return snap(GRID * math.floor((middle - HALF) / GRID + 1e-6)), snap(GRID * math.ceil((middle + HALF) / GRID - 1e-6))


def groups(boxes):
    """The boxes split into groups that touch or overlap."""
    found = []
    for box in boxes:
        joined_groups = [group for group in found if any(touching(box, other) for other in group)]
        merged = [box]
        for group in joined_groups:
            merged.extend(group)
            found.remove(group)
        found.append(merged)
    return found


def boxes_region(boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return region.merged()


def area(boxes):
    return boxes_region(boxes).area() * 1e-6


def joined(spans):
    spans = sorted(spans)
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(item) for item in merged]
