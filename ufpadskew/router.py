import heapq
import math
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from .devices.grid import UNITS_PER_UM, draw as paint, rule

ROUTED = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}
STEP_COST = (4, 1, 1, 1)
VIA_COST = 3
FREE, CROWDED = -1, -2
ATTEMPTS = 12


class RouteError(ValueError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


@dataclass(frozen=True)
class RouteMargins:
    """distances of the routing grid in database units, all from the rule table"""
    pad: int
    track: int
    space: dict
    wide_space: int
    edge: int
    via: dict
    via_space: dict

    @classmethod
    def of(cls, rules):
        grid = rule(rules, "grid")
        # one square pad for every routed wire and via landing, large enough for Mn.d alone
        area_side = math.isqrt(round(rules["Mn.d"] * UNITS_PER_UM ** 2) - 1) + 1
        pad = max(-(-area_side // grid) * grid, rule(rules, "V1.a") + 2 * rule(rules, "V1.c1"),
                  rule(rules, "Vn.a") + 2 * rule(rules, "Vn.c1"))
        # a routed wire is one pad wide, and a wire wider than a layer's wide line keeps its wide-line space
        metal1 = rule(rules, "M1.e") if pad > rule(rules, "M1.e.w") else rule(rules, "M1.b")
        metaln = rule(rules, "Mn.e") if pad > rule(rules, "Mn.e.w") else rule(rules, "Mn.b")
        space = {"Metal1": metal1, "Metal2": metaln, "Metal3": metaln, "Metal4": metaln}
        return cls(
            pad=pad,
            track=pad + max(space.values()),
            space=space,
            # the rails given to route_all are wider than the wide-metal limit
            wide_space=rule(rules, "Mn.f"),
            # routed metal keeps Mn.b from the cell edge
            edge=rule(rules, "Mn.b"),
            via={"Via1": rule(rules, "V1.a"), "Via2": rule(rules, "Vn.a"), "Via3": rule(rules, "Vn.a")},
            via_space={"Via1": rule(rules, "V1.b1"), "Via2": rule(rules, "Vn.b1"), "Via3": rule(rules, "Vn.b1")},
        )


class Router:
    """a maze router on a square grid over Metal1 to Metal4

    Every node holds one pad wide enough for a via. A node is free for a
    net when no other net's metal comes within the layer's spacing of its
    pad, and when its own net's metal either overlaps the pad or keeps the
    same spacing, so that no notch is left."""

    def __init__(self, margins, width, height):
        self.margins = margins
        self.bounds = kdb.Box(0, 0, width, height)
        self.half = margins.pad // 2
        self.origin = margins.edge + self.half
        self.nx = (width - 2 * self.origin) // margins.track + 1
        self.ny = (height - 2 * self.origin) // margins.track + 1
        if self.nx < 1 or self.ny < 1:
            raise ValueError(f"a canvas of {width} x {height} dbu holds no routing node")
        shape = (len(ROUTED), self.nx, self.ny)
        self.near = np.full(shape, FREE, np.int32)
        self.graze = np.full(shape, FREE, np.int32)
        self.cut_near = np.zeros((len(ROUTED) - 1, self.nx, self.ny), bool)
        self.names = []
        self.drawn = []

    def net_id(self, name):
        if name not in self.names:
            self.names.append(name)
        return self.names.index(name)

    def span(self, low, high, reach, count):
        """indices of the nodes whose centre lies strictly within reach of [low, high]"""
        pitch = self.margins.track
        first = max(0, (low - reach - self.origin) // pitch + 1)
        last = min(count - 1, -(-(high + reach - self.origin) // pitch) - 1)
        return slice(first, last + 1) if last >= first else None

    def within(self, low, high, count):
        """indices of the nodes whose pad lies inside [low, high] or holds it, in one axis"""
        half, pitch = self.half, self.margins.track
        inner, outer = sorted((low + half, high - half))
        first = max(0, -(-(inner - self.origin) // pitch))
        last = min(count - 1, (outer - self.origin) // pitch)
        return slice(first, last + 1) if last >= first else None

    def add(self, layer, box, net, space=None):
        self.add_polygon(layer, [box], net, space)

    def add_polygon(self, layer, boxes, net, space=None, inside_only=False):
        """mark one polygon given as boxes; a node near it is grazed unless its pad joins it cleanly

        With inside_only, only a pad wholly inside joins, so that the shape keeps its outline."""
        if layer in CUTS.values():
            index = list(CUTS.values()).index(layer)
            reach = self.margins.via[layer] + self.margins.via_space[layer]
            for box in boxes:
                xs = self.span(box.left, box.right, reach, self.nx)
                ys = self.span(box.bottom, box.top, reach, self.ny)
                if xs is not None and ys is not None:
                    self.cut_near[index, xs, ys] = True
            return
        if layer not in ROUTED:
            raise ValueError(f"{layer} is neither a routed metal nor a cut")
        level = ROUTED.index(layer)
        reach = self.half + (self.margins.space[layer] if space is None else space)
        outline = boxes[0].dup()
        for box in boxes[1:]:
            outline += box
        xs = self.span(outline.left, outline.right, reach, self.nx)
        ys = self.span(outline.bottom, outline.top, reach, self.ny)
        if xs is None or ys is None:
            return
        near = np.zeros((xs.stop - xs.start, ys.stop - ys.start), bool)
        grazed = np.zeros_like(near)
        inside = np.zeros_like(near)

        def fill(mask, columns, rows):
            if columns is not None and rows is not None:
                mask[columns.start - xs.start:columns.stop - xs.start, rows.start - ys.start:rows.stop - ys.start] = True

        for box in boxes:
            close = np.zeros_like(near)
            clean = np.zeros_like(near)
            fill(close, self.span(box.left, box.right, reach, self.nx), self.span(box.bottom, box.top, reach, self.ny))
            # a pad joins a box cleanly when it lies across the box in one axis and overlaps it in the other
            overlap_x = self.span(box.left, box.right, self.half, self.nx)
            overlap_y = self.span(box.bottom, box.top, self.half, self.ny)
            across_x = self.within(box.left, box.right, self.nx)
            across_y = self.within(box.bottom, box.top, self.ny)
            if min(box.width(), box.height()) >= self.margins.pad:
                fill(inside, across_x, across_y)
            if not inside_only:
                fill(clean, across_x, overlap_y)
                fill(clean, overlap_x, across_y)
            near |= close
            grazed |= close & ~clean
        # near one box without joining it leaves a notch, unless the pad lies wholly inside the polygon
        grazed &= ~inside
        for array, mask in ((self.near, near), (self.graze, grazed)):
            cells = array[level, xs, ys]
            chosen = cells[mask]
            chosen[(chosen != FREE) & (chosen != net)] = CROWDED
            chosen[chosen == FREE] = net
            cells[mask] = chosen

    def centre(self, index):
        return self.origin + index * self.margins.track

    def free(self, net):
        near, graze = self.near, self.graze
        return (near == FREE) | ((near == net) & (graze == FREE))

    def landing(self, free, layer, box):
        """flat indices of the free nodes whose pad joins box on layer"""
        level = ROUTED.index(layer)
        found = set()
        for xs, ys in ((self.within(box.left, box.right, self.nx), self.span(box.bottom, box.top, self.half, self.ny)),
                       (self.span(box.left, box.right, self.half, self.nx), self.within(box.bottom, box.top, self.ny))):
            if xs is None or ys is None:
                continue
            for i, j in np.argwhere(free[level, xs, ys]):
                found.add((level * self.nx + xs.start + int(i)) * self.ny + ys.start + int(j))
        return found

    def route(self, name, clusters):
        """join the clusters of one net; each cluster is a list of (layer, box)"""
        net = self.net_id(name)
        free = self.free(net)
        targets = []
        for shapes in clusters:
            nodes = set()
            for layer, box in shapes:
                if layer not in ROUTED and layer not in CUTS.values():
                    raise ValueError(f"net {name}: {layer} is neither a routed metal nor a cut")
                if not box.inside(self.bounds):
                    raise ValueError(f"net {name}: its {layer} at {box.to_dtype(0.001)} lies outside the canvas")
                if layer in ROUTED:
                    nodes |= self.landing(free, layer, box)
            if not nodes:
                where = shapes[0][1].to_dtype(0.001)
                raise RouteError(name, f"net {name}: no free node reaches its metal at {where}")
            targets.append(nodes)
        tree = set(targets.pop(0))
        passable = free.tobytes()
        cuts_blocked = self.cut_near.tobytes()
        while targets:
            path = self.search(name, tree, targets, passable, cuts_blocked)
            reached = next(index for index, nodes in enumerate(targets) if path[-1] in nodes)
            tree |= targets.pop(reached)
            tree |= set(path)
            self.draw_path(net, path)

    def search(self, name, tree, targets, passable, cuts_blocked):
        nx, ny = self.nx, self.ny
        plane = nx * ny
        goal = set().union(*targets)
        columns = [index // ny % nx for index in goal]
        rows = [index % ny for index in goal]
        low_x, high_x, low_y, high_y = min(columns), max(columns), min(rows), max(rows)

        def estimate(index):
            i, j = index // ny % nx, index % ny
            return max(low_x - i, 0, i - high_x) + max(low_y - j, 0, j - high_y)

        cost = {index: 0 for index in tree}
        parent = {}
        heap = [(estimate(index), index) for index in tree]
        heapq.heapify(heap)
        while heap:
            _, index = heapq.heappop(heap)
            if index in goal:
                path = [index]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            level, rest = divmod(index, plane)
            i, j = divmod(rest, ny)
            here = cost[index]
            steps = []
            step = STEP_COST[level]
            if i > 0:
                steps.append((index - ny, step))
            if i < nx - 1:
                steps.append((index + ny, step))
            if j > 0:
                steps.append((index - 1, step))
            if j < ny - 1:
                steps.append((index + 1, step))
            if level > 0 and not cuts_blocked[(level - 1) * plane + rest]:
                steps.append((index - plane, VIA_COST))
            if level < len(ROUTED) - 1 and not cuts_blocked[level * plane + rest]:
                steps.append((index + plane, VIA_COST))
            for following, price in steps:
                if not passable[following]:
                    continue
                total = here + price
                if total < cost.get(following, total + 1):
                    cost[following] = total
                    parent[following] = index
                    heapq.heappush(heap, (total + estimate(following), following))
        stranded = min(goal)
        level, rest = divmod(stranded, plane)
        where = (self.centre(rest // ny) / 1000, self.centre(rest % ny) / 1000)
        raise RouteError(name, f"net {name}: no route left to its piece on {ROUTED[level]} at {where} um")

    def draw_path(self, net, path):
        plane = self.nx * self.ny
        half = self.half

        def place(index):
            level, rest = divmod(index, plane)
            i, j = divmod(rest, self.ny)
            return ROUTED[level], self.centre(i), self.centre(j)

        shapes = []
        for index in path:
            layer, x, y = place(index)
            shapes.append((layer, kdb.Box(x - half, y - half, x + half, y + half)))
        for first, second in zip(path, path[1:]):
            layer, x0, y0 = place(first)
            other, x1, y1 = place(second)
            if layer == other:
                shapes.append((layer, kdb.Box(min(x0, x1) - half, min(y0, y1) - half,
                                              max(x0, x1) + half, max(y0, y1) + half)))
            else:
                cut = CUTS[tuple(sorted((layer, other), key=ROUTED.index))]
                size = self.margins.via[cut] // 2
                shapes.append((cut, kdb.Box(x0 - size, y0 - size, x0 + size, y0 + size)))
        for layer, box in shapes:
            self.drawn.append((layer, box))
            self.add(layer, box, net)

    def snapshot(self):
        return self.near.copy(), self.graze.copy(), self.cut_near.copy()

    def restore(self, saved):
        self.near, self.graze, self.cut_near = (array.copy() for array in saved)
        self.drawn = []


def metal_clusters(canvas):
    """connected metal from Metal1 to Metal4 through Via1 to Via3: the LayoutToNetlist and its layers"""
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
    # a flat copy, so that every cluster is a net of the top circuit
    layout = kdb.Layout()
    layout.dbu = canvas.layout.dbu
    cell = layout.create_cell(canvas.cell.name)
    for name in names:
        index = layout.layer(*canvas.rules.layer(name))
        cell.shapes(index).insert(canvas.region(name))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*canvas.rules.layer(name)), name) for name in names}
    for name in names:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(names[0::2], names[1::2], names[2::2]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def route_all(canvas, router, pins, rails=(), first=()):
    """name every metal cluster from the pins on it, then join each net's clusters

    Pins and rails are (net, layer, box). The nets in first are routed
    ahead of the rest, in that order."""
    l2n, layers = metal_clusters(canvas)
    named = {}
    for net, layer, box in pins:
        if layer not in layers:
            raise ValueError(f"pin {net} is on {layer}, which the router does not join")
        found = l2n.probe_net(layers[layer], box.center())
        if found is None:
            raise ValueError(f"pin {net} on {layer} at {box.to_dtype(0.001)} lies on no metal")
        other = named.setdefault(found.cluster_id, net)
        if other != net:
            raise ValueError(f"nets {other} and {net} share metal at {box.to_dtype(0.001)}")

    circuit = l2n.netlist().top_circuit()
    clusters = {}
    for found in circuit.each_net():
        net = named.get(found.cluster_id)
        number = router.net_id(net) if net else CROWDED
        shapes = []
        for layer in (*ROUTED, *CUTS.values()):
            region = l2n.shapes_of_net(found, layers[layer], True).merged()
            for polygon in region.each():
                boxes = [piece.bbox() for piece in polygon.decompose_trapezoids()]
                router.add_polygon(layer, boxes, number)
                shapes += [(layer, box) for box in boxes]
        if net:
            clusters.setdefault(net, []).append(shapes)
    # vias land wholly inside a rail, which keeps the kit's outline
    for net, layer, box in rails:
        router.add_polygon(layer, [box], router.net_id(net), router.margins.wide_space, inside_only=True)

    def spread(net):
        boxes = [box for shapes in clusters[net] for _, box in shapes]
        return max(box.right for box in boxes) - min(box.left for box in boxes) + \
            max(box.top for box in boxes) - min(box.bottom for box in boxes)

    order = [net for net in first if net in clusters]
    order += sorted((net for net in clusters if net not in first), key=lambda net: (-len(clusters[net]), spread(net)))
    order = [net for net in order if len(clusters[net]) > 1]
    saved = router.snapshot()
    failures = []
    # a net that finds no way is routed first on the next attempt
    for _ in range(ATTEMPTS):
        router.restore(saved)
        try:
            for net in order:
                router.route(net, clusters[net])
            break
        except RouteError as error:
            failures.append(str(error))
            order.remove(error.net)
            order.insert(0, error.net)
    else:
        raise ValueError(f"no routing after {ATTEMPTS} attempts; the last: {failures[-1]}")
    for layer, box in router.drawn:
        paint(canvas, layer, box)
    return order
