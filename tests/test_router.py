import klayout.db as kdb
import pytest

from ufpadskew import widespace
from ufpadskew.devices import Canvas
from ufpadskew.devices.grid import draw as paint, rule
from ufpadskew.router import CROWDED, ROUTED, RouteError, RouteMargins, Router, metal_clusters, route_all
from ufpadskew.rules import TABLE, Rules, default

RULES = default()
MARGINS = RouteMargins.of(RULES)
TRACKS = 11
MIDDLE = TRACKS // 2


def empty_router():
    side = 2 * (MARGINS.edge + MARGINS.pad // 2) + (TRACKS - 1) * MARGINS.track
    return Router(MARGINS, side, side)


def node(router, i, j):
    """the pad of node (i, j); i and j may lie off the grid"""
    half = MARGINS.pad // 2
    x, y = router.centre(i), router.centre(j)
    return kdb.Box(x - half, y - half, x + half, y + half)


def ends(router, row):
    return [[("Metal2", node(router, 0, row))], [("Metal2", node(router, TRACKS - 1, row))]]


def wall(router, layers, gaps=()):
    for layer in layers:
        for j in range(TRACKS):
            if j not in gaps:
                router.add(layer, node(router, MIDDLE, j), CROWDED)


# margins

def test_pad_meets_metal_area_by_one_grid_step():
    area = round(RULES["Mn.d"] * 1000 ** 2)
    assert MARGINS.pad ** 2 >= area
    assert (MARGINS.pad - rule(RULES, "grid")) ** 2 < area


def neighbours(pitch):
    """two wires on tracks pitch apart, running side by side for three tracks"""
    length = 3 * MARGINS.track
    return kdb.Region([kdb.Box(0, 0, MARGINS.pad, length), kdb.Box(pitch, 0, pitch + MARGINS.pad, length)])


def broken(layer, pitch):
    wires = neighbours(pitch)
    wide = "M1.e" if layer == "Metal1" else "Mn.e"
    limit = next(limit for limit in widespace.limits(RULES) if limit.rule == wide)
    return wires.space_check(rule(RULES, "M1.b" if layer == "Metal1" else "Mn.b")).count() \
        + len(widespace.gaps(wires, limit))


@pytest.mark.parametrize("layer", ROUTED)
def test_track_keeps_metal_space(layer):
    assert broken(layer, MARGINS.track) == 0


def test_a_track_less_breaks_metal1():
    assert broken("Metal1", MARGINS.track - rule(RULES, "grid")) > 0


def planted_margins(tmp_path, old, new):
    text = TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new))
    return RouteMargins.of(Rules(path))


def test_wide_line_spaces_follow_the_pad():
    assert MARGINS.pad == 380
    assert MARGINS.space["Metal1"] == rule(RULES, "M1.e")
    assert MARGINS.space["Metal2"] == rule(RULES, "Mn.b")


def test_pad_just_past_the_metaln_wide_line(tmp_path):
    # Mn.d of 0.16 um2 makes the pad 0.40 um, past Mn.e.w
    margins = planted_margins(tmp_path, '"Mn.d" = { value = 0.144,', '"Mn.d" = { value = 0.16,')
    assert margins.pad == 400
    assert [margins.space[layer] for layer in ROUTED[1:]] == [rule(RULES, "Mn.e")] * 3


def test_pad_as_wide_as_the_metal1_wide_line(tmp_path):
    margins = planted_margins(tmp_path, '"M1.e.w" = { value = 0.30,', '"M1.e.w" = { value = 0.38,')
    assert margins.space["Metal1"] == rule(RULES, "M1.b")


# routes

def test_two_pins_joined():
    canvas = Canvas("two_pins")
    router = empty_router()
    pins = [("A", "Metal2", paint(canvas, "Metal2", node(router, 1, 2))),
            ("A", "Metal1", paint(canvas, "Metal1", node(router, 8, 7)))]
    route_all(canvas, router, pins)
    l2n, layers = metal_clusters(canvas)
    assert len({l2n.probe_net(layers[layer], box.center()).cluster_id for _, layer, box in pins}) == 1


@pytest.mark.parametrize("row, near_gap, far_gap", [(3, 1, 9), (7, 9, 1)])
def test_cheaper_gap_taken(row, near_gap, far_gap):
    router = empty_router()
    for layer in ROUTED:
        if layer != "Metal2":
            router.add(layer, router.bounds, CROWDED)
    wall(router, ["Metal2"], gaps=(near_gap, far_gap))
    router.route("A", ends(router, row))

    def crosses(j):
        centre = kdb.Point(router.centre(MIDDLE), router.centre(j))
        return any(box.contains(centre) for _, box in router.drawn)

    assert {layer for layer, _ in router.drawn} == {"Metal2"}
    assert crosses(near_gap) and not crosses(far_gap)


# one Metal1 step costs 4 and a climb to Metal2 and back 6, so only a long run climbs
@pytest.mark.parametrize("length, layers", [(1, {"Metal1"}), (TRACKS - 1, {"Metal1", "Via1", "Metal2"})])
def test_cheaper_layer_taken(length, layers):
    router = empty_router()
    router.route("A", [[("Metal1", node(router, 0, 3))], [("Metal1", node(router, length, 3))]])
    assert {layer for layer, _ in router.drawn} == layers


def test_walled_off_net_raises():
    router = empty_router()
    wall(router, ROUTED)
    with pytest.raises(RouteError) as caught:
        router.route("A", ends(router, 3))
    assert caught.value.net == "A"


def test_route_all_gives_up():
    canvas = Canvas("walled")
    router = empty_router()
    wall(router, ROUTED)
    pins = [("A", "Metal2", paint(canvas, "Metal2", box)) for [(_, box)] in ends(router, 3)]
    with pytest.raises(ValueError, match="no routing after"):
        route_all(canvas, router, pins)


# bad inputs

def test_unknown_layer():
    router = empty_router()
    with pytest.raises(ValueError, match="Metal9"):
        router.add("Metal9", node(router, 1, 1), 0)
    with pytest.raises(ValueError, match="Metal9"):
        router.route("A", [[("Metal9", node(router, 1, 1))], [("Metal2", node(router, 3, 3))]])
    canvas = Canvas("unknown_layer")
    with pytest.raises(ValueError, match="Metal9"):
        route_all(canvas, router, [("A", "Metal9", node(router, 1, 1))])


def test_pin_outside_the_canvas():
    router = empty_router()
    with pytest.raises(ValueError, match="outside") as caught:
        router.route("A", [[("Metal2", node(router, -2, 3))], [("Metal2", node(router, 3, 3))]])
    assert not isinstance(caught.value, RouteError)


def test_pin_on_no_metal():
    canvas = Canvas("bare")
    router = empty_router()
    with pytest.raises(ValueError, match="no metal"):
        route_all(canvas, router, [("A", "Metal2", node(router, 1, 1))])


def test_canvas_without_a_node():
    with pytest.raises(ValueError, match="no routing node"):
        Router(MARGINS, MARGINS.pad, MARGINS.pad)


def test_rule_table_without_metal_area(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("\n".join(line for line in TABLE.read_text().splitlines() if not line.startswith('"Mn.d"')))
    with pytest.raises(KeyError, match="Mn.d"):
        RouteMargins.of(Rules(path))
