# Router tests

import klayout.db as db
import pytest

from manystage.errors import InputError
from manystage.layout import layers, route
from manystage.layout import rules as r
from manystage.layout.draw import Canvas

AREA = db.Box(0, 0, 10000, 10000)


def at(metal, x, y):
    return route.access(metal).moved(db.Vector(x, y))


def crossing():
    """Two nets on Metal2 whose straight runs cross at the centre."""
    router = route.Router(AREA)
    router.pin("east", 2, at(2, 1000, 5000))
    router.pin("east", 2, at(2, 9000, 5000))
    router.pin("north", 2, at(2, 5000, 1000))
    router.pin("north", 2, at(2, 5000, 9000))
    return router


def by_net(router, routed):
    found = {}
    for net in routed.nets:
        shapes = routed.shapes(net)
        for metal, box in router.pins[net]:
            shapes.setdefault(layers.metal(metal), []).append(box)
        found[net] = shapes
    return found


@pytest.fixture(scope="module")
def crossed():
    router = crossing()
    routed = router.route()
    print(f"route: routed {routed.nets} on a {route.PITCH} nm pitch")
    return router, routed


def test_crossing_nets_change_metal(crossed):
    router, routed = crossed
    east, north = routed.shapes("east"), routed.shapes("north")
    print(f"route: east on {sorted(east)}, north on {sorted(north)}")
    assert set(east) == {layers.METAL2}
    assert layers.METAL3 in north and len(north[layers.VIA2]) == 2


def test_wires_meet_least_width_and_area(crossed):
    router, routed = crossed
    for net, shapes in by_net(router, routed).items():
        for index in route.METALS:
            region = db.Region(shapes.get(layers.metal(index), []))
            areas = [polygon.area() / 1e6 for polygon in region.merged().each()]
            print(f"route: {net} on {layers.name(index)}, pieces of {areas} um2")
            assert region.width_check(route.WIDTH).is_empty()
            assert all(area >= r.MN_D for area in areas)


def test_draw_writes_the_same_shapes(crossed):
    _, routed = crossed
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell("top"))
    routed.draw(canvas)
    for layer, boxes in routed.shapes().items():
        drawn = sorted((shape.box for shape in canvas.cell.shapes(canvas.index(layer)).each()), key=str)
        assert drawn == sorted(boxes, key=str)


def test_blocked_track_forces_a_detour():
    router = route.Router(AREA)
    router.pin("a", 2, at(2, 2000, 5000))
    router.pin("a", 2, at(2, 8000, 5000))
    wall = db.Box(4800, 2000, 5200, 8000)
    for metal in (2, 3, 4):
        router.obstacle(metal, wall)
    routed = router.route()
    boxes = [box for layer, found in routed.shapes().items() for box in found]
    print(f"route: detour spans {db.Region(boxes).bbox()}")
    assert any(box.top < wall.bottom or box.bottom > wall.top for box in boxes)


def test_net_without_route_is_named():
    router = crossing()
    router.pin("boxed", 2, at(2, 2500, 2500))
    router.pin("boxed", 2, at(2, 7500, 2500))
    for box in (db.Box(1500, 1500, 3500, 1800), db.Box(1500, 3200, 3500, 3500),
                db.Box(1500, 1500, 1800, 3500), db.Box(3200, 1500, 3500, 3500)):
        router.obstacle(2, box)
    router.obstacle(3, db.Box(1500, 1500, 3500, 3500))
    with pytest.raises(InputError, match="net boxed") as error:
        router.route()
    print(f"route: {error.value}")


def test_check_catches_a_planted_short(crossed):
    router, routed = crossed
    shapes = by_net(router, routed)
    shapes["east"][layers.METAL2].append(db.Box(5350, 700, 5550, 1300))
    with pytest.raises(InputError, match="short between net east and net north") as error:
        route.check(shapes, route.SPACE)
    print(f"route: {error.value}")


def test_check_catches_an_open(crossed):
    router, routed = crossed
    shapes = by_net(router, routed)
    shapes["north"][layers.METAL3] = [box for box in shapes["north"][layers.METAL3] if box.height() < 1000]
    with pytest.raises(InputError, match="open in net north") as error:
        route.check(shapes, route.SPACE)
    print(f"route: {error.value}")


def test_same_input_gives_same_shapes():
    first, second = crossing().route(), crossing().route()
    assert first.nets == second.nets
    for net in first.nets:
        assert first.shapes(net) == second.shapes(net)
