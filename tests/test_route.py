import importlib.util
import json
import pathlib

import klayout.db as db
import pytest

from bobtau.layout import layers
from bobtau.layout import route as router
from bobtau.layout.devices import GRID_NM
from bobtau.layout.route import PITCH_NM, RouteError, _Grid, route
from bobtau.layout.rules import nm, um

MET1, VIA, MET2 = layers.MET1, layers.VIA, layers.MET2
SPACE = {MET1: nm("m1.2"), MET2: nm("m2.2")}
WIDTH = {MET1: nm("m1.1"), MET2: nm("m2.1")}


def bar(layer, x, y):
    """A terminal bar like a primitive's, 410 by 230 nm (met1) or 230 by 410 nm (met2), lower left at x, y."""
    return (layer, db.Box(x, y, x + 410, y + 230) if layer == MET1 else db.Box(x, y, x + 230, y + 410))


KEPT = []


def new_cell():
    """A top cell in a layout of its own; the layout is kept, since a cell dies with its layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    KEPT.append(layout)
    return layout.create_cell("top")


def drawn(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def region(shapes, layer):
    return db.Region([box for on, box in shapes if on == layer]).merged()


def pieces(shapes, pins):
    """How many connected pieces a net's met1 and met2 make, joined through its vias."""
    metal = [(layer, polygon) for layer in (MET1, MET2) for polygon in region(shapes + pins, layer).each()]
    parent = list(range(len(metal)))

    def root(k):
        while parent[k] != k:
            k = parent[k]
        return k

    for on, cut in shapes:
        if on == VIA:
            holding = [k for k, (layer, polygon) in enumerate(metal) if (db.Region(cut) - db.Region(polygon)).is_empty()]
            assert sorted(metal[k][0] for k in holding) == [MET1, MET2]
            parent[root(holding[0])] = root(holding[1])
    return len({root(k) for k in range(len(metal))})


def several():
    """Four nets in a 10 um square with an obstruction, most of them off the track grid."""
    nets = {
        "A": [bar(MET1, 300, 4400), bar(MET1, 8900, 4630), bar(MET2, 4620, 8800)],
        "B": [bar(MET2, 4500, 250), bar(MET2, 4555, 8200), bar(MET1, 1200, 1200)],
        "C": [bar(MET1, 2200, 7000), bar(MET1, 7300, 2100)],
        "D": [bar(MET2, 1000, 8000), bar(MET1, 8000, 8900), bar(MET2, 9000, 1000)],
    }
    obstructions = [(MET1, db.Box(3000, 3000, 3900, 3600)), (MET2, db.Box(6000, 5500, 6600, 6900))]
    return nets, obstructions, db.Box(0, 0, 10000, 10000)


def test_crossing_nets_are_apart_and_each_in_one_piece():
    nets = {
        "A": [bar(MET1, 200, 4500), bar(MET1, 8300, 4560)],
        "B": [bar(MET1, 4480, 200), bar(MET1, 4400, 8300)],
    }
    cell = new_cell()
    routed = route(cell, nets, [], db.Box(0, 0, 9000, 9000))

    for layer in (MET1, VIA, MET2):
        assert (drawn(cell, layer) ^ region(routed["A"] + routed["B"], layer)).is_empty()
    for layer in (MET1, MET2):
        a, b = region(routed["A"] + nets["A"], layer), region(routed["B"] + nets["B"], layer)
        assert a.interacting(b).is_empty()
        assert a.separation_check(b, SPACE[layer]).is_empty()
    for name, pins in nets.items():
        assert pieces(routed[name], pins) == 1


def test_walled_in_pin_fails_naming_its_net_and_draws_nothing():
    pin = db.Box(4000, 4000, 4410, 4230)
    ring = pin.enlarged(100, 100)
    walls = [db.Box(ring.left - 200, ring.bottom - 200, ring.right + 200, ring.bottom),
             db.Box(ring.left - 200, ring.top, ring.right + 200, ring.top + 200),
             db.Box(ring.left - 200, ring.bottom, ring.left, ring.top),
             db.Box(ring.right, ring.bottom, ring.right + 200, ring.top)]
    nets = {"FREE": [bar(MET1, 300, 300), bar(MET1, 2000, 300)], "OUT": [(MET1, pin), bar(MET1, 300, 8000)]}
    cell = new_cell()
    with pytest.raises(RouteError, match=r"^net OUT: pin 0 .*no free access node") as failure:
        route(cell, nets, [(MET1, wall) for wall in walls], db.Box(0, 0, 9000, 9000))
    assert "\n" not in str(failure.value)
    assert cell.is_empty()


@pytest.mark.parametrize("nets, message", [
    ({"A": [bar(MET1, 300, 300)]}, r"^net A: 1 pin\(s\)"),
    ({"A": [bar(MET1, 300, 300), (layers.LI, db.Box(2000, 300, 2410, 530))]}, r"^net A: pin 1 is on layer \(67, 20\)"),
    ([("A", [bar(MET1, 300, 300), bar(MET1, 2000, 300)])], r"^nets is a list, not a mapping"),
    ({"A": "met1"}, r"^net A: pins are a str"),
    ({"A": [bar(MET1, 300, 300), (MET1, (2000, 300, 2410, 530))]}, r"^net A: pin 1 is \(2000, 300, 2410, 530\), not a db.Box"),
    ({"": [bar(MET1, 300, 300), bar(MET1, 2000, 300)]}, r"^net name '' is not"),
    ({"A": [bar(MET1, 300, 300), bar(MET1, 8800, 300)]}, r"^net A: pin 1 \(met1 at .*\) is not inside the area"),
    ({"A": [bar(MET1, 300, 300), bar(MET1, 710, 300)]}, r"^net A: pins 0 and 1 touch on met1 at \(710,300;710,530\); give them as one pin"),
    ({"A": [bar(MET1, 300, 300), bar(MET1, 3000, 300)], "B": [bar(MET1, 600, 400), bar(MET1, 3000, 3000)]},
     r"^net A pin 0 and net B pin 0 touch on met1 .*, a short"),
], ids=["one_pin", "li_pin", "list_of_nets", "pins_a_string", "pin_not_a_box", "empty_name", "pin_outside", "pins_touch", "short"])
def test_bad_input_fails_in_one_line(nets, message):
    cell = new_cell()
    with pytest.raises(RouteError, match=message) as failure:
        route(cell, nets, [], db.Box(0, 0, 9000, 9000))
    assert "\n" not in str(failure.value)
    assert cell.is_empty()


def test_no_spacing_under_the_rule_between_or_within_nets():
    nets, obstructions, area = several()
    cell = new_cell()
    routed = route(cell, nets, obstructions, area)

    for layer in (MET1, MET2):
        pins = [shape for pins in nets.values() for shape in pins]
        metal = drawn(cell, layer) + region(pins, layer)
        assert not drawn(cell, layer).is_empty()
        assert metal.space_check(SPACE[layer]).is_empty()
        assert metal.width_check(WIDTH[layer]).is_empty()
        assert min(piece.area() for piece in metal.each()) >= um("m1.6" if layer == MET1 else "m2.6") * 1e6
        assert metal.holes().is_empty()
        assert drawn(cell, layer).separation_check(region(obstructions, layer), SPACE[layer]).is_empty()
        for name in nets:
            for other in nets:
                if other != name:
                    mine, theirs = region(routed[name] + nets[name], layer), region(routed[other] + nets[other], layer)
                    assert mine.separation_check(theirs, SPACE[layer]).is_empty()
    for name, pins in nets.items():
        assert pieces(routed[name], pins) == 1


def corridor(clearance, room_above):
    """Net A along track row 2 of five, between blocks on both metals that keep clearance from the row's pads."""
    top = 5 * PITCH_NM - nm("m1.2")
    area = db.Box(0, 0, 8000, top + room_above)
    row = _Grid(area).pad((0, 0, 2))
    blocks = [db.Box(3000, 0, 5000, row.bottom - clearance), db.Box(3000, row.top + clearance, 5000, top)]
    ends = [db.Box(x, row.bottom + 45, x + 410, row.top - 45) for x in (100, 7400)]
    return {"A": [(MET1, end) for end in ends]}, [(layer, box) for layer in (MET1, MET2) for box in blocks], area


@pytest.mark.parametrize("under", [0, GRID_NM], ids=["at_rule", "one_step_under"])
def test_walled_track_one_step_too_close_is_not_used(under):
    nets, obstructions, area = corridor(nm("m1.2") - under, 0)
    cell = new_cell()
    if under:
        with pytest.raises(RouteError, match=r"^net A: no route from its tree to pin 1 "):
            route(cell, nets, obstructions, area)
        assert cell.is_empty()
    else:
        route(cell, nets, obstructions, area)
        assert drawn(cell, VIA).is_empty()
        assert drawn(cell, MET1).separation_check(region(obstructions, MET1), nm("m1.2")).is_empty()


@pytest.mark.parametrize("under", [0, GRID_NM], ids=["at_rule", "one_step_under"])
def test_route_goes_round_a_track_one_step_too_close(under):
    nets, obstructions, area = corridor(nm("m1.2") - under, 3 * PITCH_NM)
    cell = new_cell()
    route(cell, nets, obstructions, area)

    assert drawn(cell, VIA).is_empty() == (not under)
    for layer in (MET1, MET2):
        assert drawn(cell, layer).separation_check(region(obstructions, layer), SPACE[layer]).is_empty()


def test_every_via_is_a_square_enclosed_on_all_sides():
    nets, obstructions, area = several()
    cell = new_cell()
    route(cell, nets, obstructions, area)

    vias = drawn(cell, VIA)
    assert vias.count() > 0
    for cut in vias.each():
        assert cut.is_box() and cut.bbox().width() == cut.bbox().height() == nm("via.1a")
    grown = vias.sized(nm("via.5a"))
    assert (grown - drawn(cell, MET1)).is_empty()
    assert (grown - drawn(cell, MET2)).is_empty()
    assert vias.space_check(nm("via.2")).is_empty()


def test_small_pin_anywhere_on_the_track_pitch_is_reached_cleanly():
    area = db.Box(0, 0, 6000, 6000)
    for dx in range(0, PITCH_NM, 45):
        for dy in range(0, PITCH_NM, 45):
            small = (MET1, db.Box(2500 + dx, 2500 + dy, 2790 + dx, 2790 + dy))
            nets = {"A": [small, bar(MET2, 300, 300)], "B": [bar(MET1, 2400 + dx, 3400), bar(MET1, 4800, 5200)]}
            cell = new_cell()
            routed = route(cell, nets, [], area)

            for layer in (MET1, MET2):
                metal = drawn(cell, layer) + region(nets["A"] + nets["B"], layer)
                assert metal.space_check(SPACE[layer]).is_empty() and metal.width_check(WIDTH[layer]).is_empty()
            assert all(pieces(routed[name], pins) == 1 for name, pins in nets.items())


@pytest.mark.parametrize("more_on_right", [False, True])
def test_pin_no_pad_joins_grows_to_the_pad_it_overlaps_most(more_on_right):
    area = db.Box(0, 0, 6000, 6000)
    grid = _Grid(area)
    left, right, below = grid.pad((0, 5, 5)), grid.pad((0, 6, 5)), grid.pad((0, 5, 4))

    # 290 nm square over the corner of four pads: 50 and 100 nm onto the two columns, 70 and 80 onto the two rows
    x = right.left - 290 + 100 if more_on_right else left.right - 100
    small = db.Box(x, below.top - 80, x + 290, below.top - 80 + 290)
    nets = {"A": [(MET1, small), bar(MET1, 300, 300)]}
    routed = route(new_cell(), nets, [], area)["A"]

    nearest = grid.pad((0, 6 if more_on_right else 5, 4))
    assert routed[0] == (MET1, small + nearest)
    assert pieces(routed, nets["A"]) == 1


def test_same_input_gives_the_same_shapes():
    nets, obstructions, area = several()
    first, second = new_cell(), new_cell()
    assert route(first, nets, obstructions, area) == route(second, nets, obstructions, area)
    for layer in (MET1, VIA, MET2):
        assert [s.box for s in first.each_shape(first.layout().layer(*layer))] == \
            [s.box for s in second.each_shape(second.layout().layer(*layer))]


@pytest.mark.parametrize("order", [("far", "near"), ("near", "far")])
def test_nearer_pin_is_joined_first_in_either_order(order):
    pins = {"start": bar(MET1, 300, 4400), "near": bar(MET1, 2600, 6100), "far": bar(MET1, 8600, 4400)}
    nets = {"A": [pins["start"]] + [pins[name] for name in order]}
    routed = route(new_cell(), nets, [], db.Box(0, 0, 9500, 9500))["A"]

    reached = next(name for on, box in routed for name in ("near", "far")
                   if on == pins[name][0] and box.overlaps(pins[name][1]))
    assert reached == "near"
    other = {"A": [pins["start"]] + [pins[name] for name in reversed(order)]}
    assert route(new_cell(), other, [], db.Box(0, 0, 9500, 9500))["A"] == routed
    assert pieces(routed, nets["A"]) == 1


def over_the_grid(stats):
    """The searches of one route() call together expanded more nodes than the grid holds."""
    for key in ("nodes", "searches", "expanded"):
        if not isinstance(stats.get(key), int) or stats[key] < 0:
            raise ValueError(f"the router's stats have no count {key}: {stats!r}")
    return stats["expanded"] > stats["nodes"]


def test_four_nets_in_40um_expand_fewer_nodes_than_the_grid_holds():
    """Each A* search is guided to its targets, so all eight together stay under one sweep of the grid."""
    nets = {
        name: [bar(MET1 if k % 2 == 0 else MET2, 1000 + (7919 * (3 * n + k) + 1500 * n) % 37000, 1000 + (6133 * (3 * n + k) + 900 * k) % 37000)
               for k in range(3)]
        for n, name in enumerate(["A", "B", "C", "D"])
    }
    stats = {}
    routed = route(new_cell(), nets, [], db.Box(0, 0, 40000, 40000), stats)
    print(f"\nfour nets in 40 um: {stats['expanded']} nodes expanded by {stats['searches']} searches, the grid holds {stats['nodes']}")
    assert stats["searches"] == 8 and stats["nodes"] == 2 * 87 * 87
    assert not over_the_grid(stats)
    for name, pins in nets.items():
        assert pieces(routed[name], pins) == 1


@pytest.mark.parametrize("expanded, over", [(15138, False), (15139, True), (0, False)])
def test_a_count_just_past_the_grid_is_over(expanded, over):
    assert over_the_grid({"nodes": 15138, "searches": 8, "expanded": expanded}) is over


@pytest.mark.parametrize("stats", [{}, {"nodes": 15138, "searches": 8}, {"nodes": 15138, "searches": 8, "expanded": "5881"},
                                   {"nodes": -1, "searches": 8, "expanded": 0}])
def test_stats_without_a_count_fail(stats):
    with pytest.raises(ValueError, match="no count"):
        over_the_grid(stats)

# the dense set of tests/cases/dense_routes.json (written by tests/cases/dense_routes.py)

DENSE = json.loads((pathlib.Path(__file__).resolve().parent / "cases/dense_routes.json").read_text())["cases"]
METALS = {"met1": MET1, "met2": MET2}
# the fixed-order router (one pass) fails these seeds; the negotiation routes 13 and 18
FIXED_ORDER_FAILS = {3, 7, 13, 18, 19}
# listed misses (signoff/pending, bobtau:route:walled_pins): in each a pin is walled in by the
# spacing of other nets' pins on its own layer, so no route on the grid reaches it; the net is
# the one the router names (seed 7 walls in a pin of N7 too)
WALLED = {3: "N12", 7: "N2", 19: "N5"}


def dense(seed):
    case = DENSE[seed - 1]
    assert case["seed"] == seed
    return {name: [(METALS[metal], db.Box(*box)) for metal, *box in pins] for name, pins in case["nets"].items()}, db.Box(*case["area_nm"])


def routed_with(seed, passes):
    nets, area = dense(seed)
    stats = {}
    cell = new_cell()
    return router._route(cell, nets, [], area, stats, passes), stats, cell


def test_the_dense_set_is_as_written():
    spec = importlib.util.spec_from_file_location("dense_routes", pathlib.Path(__file__).resolve().parent / "cases/dense_routes.py")
    written = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(written)
    assert [written.case(seed) for seed in written.SEEDS] == DENSE
    assert len(DENSE) >= 40
    for case in DENSE:
        pins = [pin for net in case["nets"].values() for pin in net]
        assert len(case["nets"]) == 12 and all(len(net) == 3 for net in case["nets"].values())
        assert sum(metal == "met1" for metal, *_ in pins) == sum(metal == "met2" for metal, *_ in pins) == 18


def test_the_router_routes_nine_in_ten_of_the_dense_set_and_all_the_fixed_order_router_routes():
    routed, fixed = set(), set()
    for case in DENSE:
        for passes, into in ((router.PASSES, routed), (1, fixed)):
            try:
                routed_with(case["seed"], passes)
                into.add(case["seed"])
            except RouteError:
                pass
    print(f"\ndense set: {len(routed)} of {len(DENSE)} routed, {len(fixed)} by the fixed-order router")
    assert len(routed) >= 0.9 * len(DENSE)
    assert fixed <= routed
    assert {case["seed"] for case in DENSE} - fixed == FIXED_ORDER_FAILS
    assert {case["seed"] for case in DENSE} - routed == set(WALLED)


@pytest.mark.parametrize("seed", sorted(FIXED_ORDER_FAILS - set(WALLED)))
def test_a_case_the_fixed_order_router_fails_is_routed_clean(seed):
    nets, _ = dense(seed)
    routed, stats, cell = routed_with(seed, router.PASSES)
    assert stats["passes"] > 1 and stats["ripups"] > 0
    for layer in (MET1, MET2):
        pins = [shape for pins in nets.values() for shape in pins]
        metal = drawn(cell, layer) + region(pins, layer)
        assert metal.space_check(SPACE[layer]).is_empty() and metal.width_check(WIDTH[layer]).is_empty()
        for name in nets:
            mine = region(routed[name] + nets[name], layer)
            for other in nets:
                if other != name:
                    assert mine.separation_check(region(routed[other] + nets[other], layer), SPACE[layer]).is_empty()
    for name, pins in nets.items():
        assert pieces(routed[name], pins) == 1


def walled_pins(seed):
    """The pins whose free access nodes reach no access node of another pin of their net through
    nodes that the other nets' pins leave free, whatever the paths."""
    nets, area = dense(seed)
    problem, blocks = router._check(nets, [], area)
    grid = _Grid(area)
    reached, _ = router._reach(grid, problem, blocks)
    reach = router.HALF_NM + router.SPACE_NM
    walled = []
    for index, (name, _) in enumerate(problem):
        hard = {node for other, pins in enumerate(reached) if other != index for layer, box in pins for node in grid.near(layer, box, reach)}
        access = [[node for node in grid.near(layer, box, reach) if router._joins(grid.pad(node), box, router.WIDTH_NM[layer])]
                  for layer, box in reached[index]]
        for k, nodes in enumerate(access):
            seen = {node for node in nodes if node not in hard}
            todo = list(seen)
            while todo:
                for step, _ in grid.neighbours(todo.pop()):
                    if step not in hard and step not in seen:
                        seen.add(step)
                        todo.append(step)
            if not any(seen & set(others) for j, others in enumerate(access) if j != k):
                walled.append(name)
    return walled


@pytest.mark.parametrize("seed", sorted(WALLED))
def test_a_walled_in_pin_still_fails_naming_its_net(seed):
    """Listed misses: the negotiation can't open a wall of other nets' pins."""
    assert WALLED[seed] in walled_pins(seed)
    with pytest.raises(RouteError, match=rf"^net {WALLED[seed]}: no route from its tree to pin"):
        routed_with(seed, router.PASSES)


@pytest.mark.parametrize("seed", sorted(FIXED_ORDER_FAILS - set(WALLED)))
def test_a_case_with_no_walled_pin_is_found_so(seed):
    assert walled_pins(seed) == []


def test_a_case_just_past_the_pass_limit_fails_naming_its_net():
    seed = min(FIXED_ORDER_FAILS - set(WALLED))
    _, stats, _ = routed_with(seed, router.PASSES)
    needed = stats["passes"]
    routed_with(seed, needed)
    with pytest.raises(RouteError, match=rf"^net N\d+: still shares a met[12] track at \(\d+, \d+\) nm with net N\d+ after {needed - 1} passes$"):
        routed_with(seed, needed - 1)


def test_a_negotiated_case_gives_the_same_shapes_twice():
    seed = max(FIXED_ORDER_FAILS - set(WALLED))
    first, _, one = routed_with(seed, router.PASSES)
    second, _, other = routed_with(seed, router.PASSES)
    assert first == second
    for layer in (MET1, VIA, MET2):
        assert [s.box for s in one.each_shape(one.layout().layer(*layer))] == [s.box for s in other.each_shape(other.layout().layer(*layer))]


def test_the_stats_count_passes_and_ripups():
    stats = {}
    nets, obstructions, area = several()
    route(new_cell(), nets, obstructions, area, stats)
    assert stats["passes"] == 1 and stats["ripups"] == 0


@pytest.mark.parametrize("passes", [0, -1, 1.5, True])
def test_a_pass_limit_that_is_no_count_is_refused(passes):
    nets, obstructions, area = several()
    with pytest.raises(RouteError, match="must be a whole number, 1 or more"):
        router._route(new_cell(), nets, obstructions, area, None, passes)
