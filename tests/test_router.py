# ------------------------------------------------------------------------------
# test_router.py : tests of the layout grid router
# ------------------------------------------------------------------------------

import random

import pytest

from howlsize.layout.router import GridRouter, RoutingError, check_spacing

LAYERS = [
    {"name": "met1", "direction": "h",  "width_um": 0.14, "space_um": 0.14},
    {"name": "met2", "direction": "v",  "width_um": 0.14, "space_um": 0.14},
    {"name": "met3", "direction": "h",  "width_um": 0.30, "space_um": 0.30},
    {"name": "met4", "direction": "v",  "width_um": 0.30, "space_um": 0.30},
]

VIAS = {
    ("met1", "met2"): {"cut": "via1", "size_um": 0.16, "enclosure_um": 0.085,
                       "space_um": 0.17},
    ("met2", "met3"): {"cut": "via2", "size_um": 0.20, "enclosure_um": (0.085, 0.065),
                       "space_um": 0.20},
    ("met3", "met4"): {"cut": "via3", "size_um": 0.20, "enclosure_um": 0.065,
                       "space_um": 0.20},
}


def router(size=(12, 12), pitch=0.2, layers=LAYERS, **options):
    return GridRouter((0, 0) + size, pitch, layers, via_cost=4, vias=VIAS, **options)


def single_layer(space):
    return [{"name": "met1", "direction": None, "width_um": 0.14, "space_um": space}]


def net_shapes(shapes, net, layer=None):
    return [box for name, lay, box in shapes if name == net and (layer is None or lay == layer)]


def edge_gap(a, b):
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def mirror(box, axis):
    return (round(2 * axis - box[2], 3), box[1], round(2 * axis - box[0], 3), box[3])


# ==============================================================================
# Connection
# ==============================================================================

def test_connects_two_pins_on_one_layer():
    r = router()
    r.add_pin("en", "met1", (1.0, 2.0, 1.4, 2.4))
    r.add_pin("en", "met1", (9.0, 2.0, 9.4, 2.4))
    shapes = r.route("en")

    assert {layer for _, layer, _ in shapes} == {"met1"}
    wire = max(net_shapes(shapes, "en"), key=lambda box: box[2] - box[0])
    assert wire[0] <= 1.4 and wire[2] >= 9.0
    assert wire[3] - wire[1] == pytest.approx(0.14)
    assert r.violations() == []


def test_changes_layer_through_a_via():
    r = router()
    r.add_pin("vg", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("vg", "met2", (6.0, 8.0, 6.4, 8.4))
    shapes = r.route("vg")

    cuts = net_shapes(shapes, "vg", "via1")
    assert cuts
    for cut in cuts:
        assert cut[2] - cut[0] == pytest.approx(0.16)
        centre = ((cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2)
        for layer in ("met1", "met2"):
            pads = [box for box in net_shapes(shapes, "vg", layer)
                    if box[2] - box[0] == pytest.approx(0.33)
                    and box[0] < centre[0] < box[2] and box[1] < centre[1] < box[3]]
            assert pads, f"no {layer} landing pad at {centre}"
    assert r.violations() == []


def test_preferred_direction_is_kept():
    r = router()
    r.add_pin("vb", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("vb", "met1", (8.0, 7.0, 8.4, 7.4))
    shapes = r.route("vb")

    for box in net_shapes(shapes, "vb", "met1"):
        assert box[3] - box[1] <= 0.33 + 1e-9
    for box in net_shapes(shapes, "vb", "met2"):
        assert box[2] - box[0] <= 0.33 + 1e-9


def test_route_takes_one_bend_where_one_will_do():
    r = GridRouter((0, 0, 8, 8), 0.2, single_layer(0.14))
    for x, y in ((2.2, 3.7), (2.8, 4.0), (4.1, 1.3)):
        r.block("met1", (x, y, x + 0.6, y + 0.6))
    r.add_pin("en", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("en", "met1", (6.0, 6.0, 6.4, 6.4))
    assert len(r.route("en")) == 2


def test_three_pins_form_one_tree():
    r = router()
    for box in ((1.0, 1.0, 1.4, 1.4), (9.0, 1.0, 9.4, 1.4), (5.0, 9.0, 5.4, 9.4)):
        r.add_pin("tail", "met1", box)
    shapes = r.route("tail")
    assert len(net_shapes(shapes, "tail", "via1")) >= 2
    assert r.violations() == []


# ==============================================================================
# Spacing and width
# ==============================================================================

def keep_out_scene(space, halo=None):
    r = GridRouter((0, 0, 10, 4), 0.02, single_layer(space))
    r.add_pin("a", "met1", (2.0, 1.93, 2.5, 2.07))
    r.add_pin("a", "met1", (7.5, 1.93, 8.0, 2.07))
    r.add_pin("b", "met1", (0.0, 1.9, 0.5, 3.0))
    r.add_pin("b", "met1", (9.5, 1.9, 10.0, 3.0))
    r.route("a", halo_um=halo)
    r.route("b")
    return r


def closest(shapes):
    return min(edge_gap(a, b) for a in net_shapes(shapes, "a") for b in net_shapes(shapes, "b"))


def test_second_net_passes_at_exactly_the_space():
    r = keep_out_scene(0.14)
    assert closest(r.shapes()) == pytest.approx(0.14)
    assert r.violations() == []


def test_second_net_moves_out_just_past_the_space():
    at_limit = keep_out_scene(0.14).shapes()
    assert check_spacing(at_limit, single_layer(0.145)) != []

    r = keep_out_scene(0.145)
    assert closest(r.shapes()) >= 0.145 - 1e-9
    assert r.violations() == []


def test_halo_keeps_other_nets_off_the_centre_line():
    r = keep_out_scene(0.14, halo=0.5)
    wire = max(net_shapes(r.shapes(), "b"), key=lambda box: box[2] - box[0])
    assert wire[1] - 2.0 >= 0.5 - 1e-9


def test_halo_below_the_rule_still_keeps_the_space():
    r = keep_out_scene(0.14, halo=0.1)
    assert closest(r.shapes()) == pytest.approx(0.14)


def test_per_net_width_is_drawn():
    r = router()
    r.add_pin("tankp", "met1", (1.0, 2.0, 2.0, 3.0))
    r.add_pin("tankp", "met1", (9.0, 2.0, 10.0, 3.0))
    shapes = r.route("tankp", width_um=0.5)
    wire = max(net_shapes(shapes, "tankp", "met1"), key=lambda box: box[2] - box[0])
    assert wire[3] - wire[1] == pytest.approx(0.5)

    r = router()
    r.add_pin("tail", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("tail", "met2", (6.0, 8.0, 6.4, 8.4))
    shapes = r.route("tail", width_um={"met2": 0.4})
    assert all(box[2] - box[0] >= 0.4 - 1e-9 for box in net_shapes(shapes, "tail", "met2"))


def test_wide_net_gets_a_via_array():
    r = router()
    r.add_pin("tankn", "met1", (1.0, 1.0, 2.0, 2.0))
    r.add_pin("tankn", "met2", (8.0, 8.0, 9.0, 9.0))
    shapes = r.route("tankn", width_um=1.0)
    assert len(net_shapes(shapes, "tankn", "via1")) > 1
    assert r.violations() == []


def test_route_keeps_the_space_to_obstacles():
    r = router()
    r.block("met1", (3.0, 0.0, 3.5, 2.6))
    r.block("met1", (6.0, 2.7, 6.5, 6.0))
    r.add_pin("en", "met1", (1.0, 2.0, 1.4, 2.4))
    r.add_pin("en", "met1", (9.0, 2.0, 9.4, 2.4))
    r.route("en")
    assert r.violations() == []


def test_thin_obstacle_between_grid_lines_is_not_crossed():
    layers = single_layer(0.14)
    for top, passable in ((4.2, False), (3.2, True)):
        r = GridRouter((0, 0, 5, 5), 1.0, layers)
        r.block("met1", (1.49, 0.0, 1.51, top))
        r.add_pin("en", "met1", (0.95, 1.95, 1.05, 2.05))
        r.add_pin("en", "met1", (1.95, 1.95, 2.05, 2.05))
        if not passable:
            with pytest.raises(RoutingError, match="net en: cannot reach .* past the obstacles"):
                r.route("en")
            continue
        shapes = r.route("en")
        assert max(box[3] for _, _, box in shapes) > top
        assert r.violations() == []


def test_one_track_jog_keeps_the_cut_space():
    r = router()
    r.add_pin("vg", "met2", (5.13, 1.0, 5.27, 1.4))
    r.add_pin("vg", "met2", (5.33, 9.0, 5.47, 9.4))
    shapes = r.route("vg")
    cuts = net_shapes(shapes, "vg", "via1") + net_shapes(shapes, "vg", "via2")
    assert cuts
    for index, a in enumerate(cuts):
        for b in cuts[index + 1:]:
            assert edge_gap(a, b) >= 0.17 - 1e-9
    assert r.violations() == []


def test_owned_obstacle_is_free_for_its_net_only():
    r = router()
    owned = (4.0, 1.0, 6.0, 3.0)
    r.block("met1", owned, net="vss")
    r.add_pin("vss", "met1", (1.0, 2.0, 1.4, 2.4))
    r.add_pin("vss", "met1", (9.0, 2.0, 9.4, 2.4))
    shapes = r.route("vss")
    assert net_shapes(shapes, "vss", "via1") == []

    r.add_pin("en", "met1", (1.0, 3.1, 1.4, 3.7))
    r.add_pin("en", "met1", (9.0, 3.1, 9.4, 3.7))
    shapes = r.route("en")
    assert min(edge_gap(owned, box) for box in net_shapes(shapes, "en")) >= 0.14 - 1e-9
    assert r.violations() == []

    r.add_pin("vg", "met1", (1.0, 8.0, 1.4, 8.4))
    r.add_pin("vg", "met1", (4.5, 1.5, 4.9, 1.9), name="inside vss")
    with pytest.raises(RoutingError, match="net vg: inside vss is walled in"):
        r.route("vg")


def test_random_scenes_break_no_rule():
    shuffle = random.Random(7)
    routed = 0
    for _ in range(3):
        r = router(size=(16, 16))
        for _ in range(10):
            x, y = shuffle.uniform(1, 12), shuffle.uniform(1, 12)
            r.block(shuffle.choice(["met1", "met2", "met3"]),
                    (round(x, 2), round(y, 2), round(x + shuffle.uniform(0.2, 3), 2),
                     round(y + shuffle.uniform(0.2, 3), 2)))
        for net in ("tankp", "tail", "vg", "vb"):
            for _ in range(3):
                x, y = round(shuffle.uniform(1, 14), 1), round(shuffle.uniform(1, 14), 1)
                r.add_pin(net, shuffle.choice(["met1", "met2"]), (x, y, x + 0.4, y + 0.4))
        for net in ("tankp", "tail", "vg", "vb"):
            try:
                r.route(net, width_um=0.6 if net == "tankp" else None)
                routed += 1
            except RoutingError as error:
                assert "breaks spacing" not in str(error)
        assert r.violations() == []
        assert r.violations(metric="euclidean") == []
    assert routed >= 8


def stacked_scene(layers, ring=False):
    r = router(layers=layers)
    r.add_pin("vb", "met2", (5.0, 5.0, 5.4, 5.4))
    r.add_pin("vb", "met4", (5.0, 5.0, 5.4, 5.4))
    if ring:
        for box in ((3.0, 3.0, 4.735, 7.4), (5.665, 3.0, 7.4, 7.4),
                    (3.0, 3.0, 7.4, 4.735), (3.0, 5.665, 7.4, 7.4)):
            r.block("met3", box)
    return r


def test_island_below_minimum_area_is_stretched():
    plain = stacked_scene(LAYERS)
    shapes = plain.route("vb")
    areas = [(box[2] - box[0]) * (box[3] - box[1]) for box in net_shapes(shapes, "vb", "met3")]
    assert areas and max(areas) < 0.24

    layers = [dict(layer) for layer in LAYERS]
    layers[2]["min_area_um2"] = 0.24
    r = stacked_scene(layers)
    shapes = r.route("vb")
    areas = [(box[2] - box[0]) * (box[3] - box[1]) for box in net_shapes(shapes, "vb", "met3")]
    assert max(areas) >= 0.24 - 1e-9
    assert r.violations() == []


def test_island_with_no_room_to_grow_fails_clearly():
    layers = [dict(layer) for layer in LAYERS]
    layers[2]["min_area_um2"] = 0.24
    r = stacked_scene(layers, ring=True)
    with pytest.raises(RoutingError, match="net vb: no room to bring the met3 island"):
        r.route("vb")
    assert stacked_scene(LAYERS, ring=True).route("vb")


# ==============================================================================
# Failures
# ==============================================================================

def test_walled_in_pin_names_net_and_pin():
    r = router()
    r.add_pin("ibias", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("ibias", "met1", (6.0, 6.0, 6.4, 6.4), name="MD drain")
    for layer in ("met1", "met2", "met3", "met4"):
        for box in ((5.0, 5.0, 7.4, 5.3), (5.0, 7.1, 7.4, 7.4),
                    (5.0, 5.0, 5.3, 7.4), (7.1, 5.0, 7.4, 7.4)):
            r.block(layer, box)
    with pytest.raises(RoutingError, match=r"net ibias: cannot reach MD drain"):
        r.route("ibias")
    assert r.shapes() == []


def test_pin_under_a_foreign_obstacle_is_walled_in():
    r = router()
    r.add_pin("en", "met1", (1.0, 1.0, 1.4, 1.4), name="inverter input")
    r.add_pin("en", "met1", (6.0, 6.0, 6.4, 6.4))
    r.block("met1", (0.9, 0.9, 1.5, 1.5), net="vdd")
    with pytest.raises(RoutingError, match=r"net en: inverter input is walled in"):
        r.route("en")


def test_pin_between_grid_points_fails_clearly():
    r = router()
    r.add_pin("en", "met1", (1.08, 1.08, 1.12, 1.12), name="inverter input")
    r.add_pin("en", "met1", (6.0, 6.0, 6.4, 6.4))
    with pytest.raises(RoutingError, match="net en: inverter input holds no grid point"):
        r.route("en")


def test_expansion_cap_fails_clearly():
    r = router(max_expansions=20)
    r.add_pin("en", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("en", "met2", (10.0, 10.0, 10.4, 10.4))
    with pytest.raises(RoutingError, match=r"net en: gave up after 20 expansions"):
        r.route("en")


def test_failed_net_leaves_no_shapes_and_others_still_route():
    r = router(max_expansions=20)
    r.add_pin("en", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("en", "met2", (10.0, 10.0, 10.4, 10.4))
    with pytest.raises(RoutingError):
        r.route("en")
    r.add_pin("vg", "met1", (1.0, 3.0, 1.4, 3.4))
    r.add_pin("vg", "met1", (2.0, 3.0, 2.4, 3.4))
    r.route("vg")
    assert {net for net, _, _ in r.shapes()} == {"vg"}


@pytest.mark.parametrize("call, message", [
    (lambda r: r.block("met9", (1, 1, 2, 2)), "unknown layer 'met9'"),
    (lambda r: r.add_pin("en", "poly", (1, 1, 2, 2)), "unknown layer 'poly'"),
    (lambda r: r.add_pin("en", "met1", (11.5, 1, 12.5, 2)), "outside the bounds"),
    (lambda r: r.add_pin("en", "met1", (2, 2, 1, 3)), "empty or inverted"),
    (lambda r: r.add_pin("en", "met1", (1, 2, 3)), "a box is"),
    (lambda r: r.add_pin("en", "met1", (1, "a", 2, 3)), "must be a number"),
    (lambda r: r.route("en"), "has 0 pin"),
])
def test_garbled_input_fails_clearly(call, message):
    with pytest.raises(ValueError, match=message):
        call(router())


@pytest.mark.parametrize("width, message", [
    (-0.2, "must be positive"),
    (0.0, "must be positive"),
    (0.2, "below the layer's 0.3 um minimum"),
    (0.145, "multiple of 0.01"),
    ({"met7": 0.5}, "unknown layer 'met7'"),
])
def test_bad_net_width_fails_clearly(width, message):
    r = router()
    r.add_pin("en", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("en", "met1", (6.0, 1.0, 6.4, 1.4))
    with pytest.raises(ValueError, match=message):
        r.route("en", width_um=width)


@pytest.mark.parametrize("change, message", [
    (lambda layers, vias: layers[0].update(width_um=-0.14), "must be positive"),
    (lambda layers, vias: layers[1].update(direction="x"), "direction must be"),
    (lambda layers, vias: layers[2].pop("space_um"), "lacks space_um"),
    (lambda layers, vias: layers[2].update(min_area_um2=0), "must be positive"),
    (lambda layers, vias: vias[("met1", "met2")].pop("cut"), "needs a 'cut'"),
    (lambda layers, vias: vias.update({("met1", "met5"): {}}), "unknown layer 'met5'"),
])
def test_bad_rules_fail_clearly(change, message):
    layers = [dict(layer) for layer in LAYERS]
    vias = {key: dict(value) for key, value in VIAS.items()}
    change(layers, vias)
    with pytest.raises(ValueError, match=message):
        GridRouter((0, 0, 10, 10), 0.2, layers, vias=vias)


def test_bad_lattice_fails_clearly():
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        GridRouter((0, 0, 10, 10), 0.203, LAYERS, vias=VIAS)
    with pytest.raises(ValueError, match="must be positive"):
        GridRouter((0, 0, 10, 10), -0.2, LAYERS, vias=VIAS)
    with pytest.raises(ValueError, match="max_expansions"):
        GridRouter((0, 0, 10, 10), 0.2, LAYERS, vias=VIAS, max_expansions=0)


def test_net_is_routed_once():
    r = router()
    r.add_pin("en", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("en", "met1", (6.0, 1.0, 6.4, 1.4))
    r.route("en")
    with pytest.raises(ValueError, match="already routed"):
        r.route("en")


# ==============================================================================
# Determinism
# ==============================================================================

def busy_scene():
    r = router()
    r.block("met1", (4.0, 0.0, 4.5, 7.0))
    r.block("met2", (2.0, 5.0, 9.0, 5.4))
    r.add_pin("tail", "met1", (1.0, 1.0, 1.4, 1.4))
    r.add_pin("tail", "met1", (9.0, 2.0, 9.4, 2.4))
    r.add_pin("tail", "met2", (6.0, 9.0, 6.4, 9.4))
    r.add_pin("vg", "met1", (1.0, 9.0, 1.4, 9.4))
    r.add_pin("vg", "met2", (10.0, 1.0, 10.4, 1.4))
    r.route("tail", width_um=0.4)
    r.route("vg")
    return r.shapes()


def test_same_input_gives_same_output():
    first = busy_scene()
    assert first
    assert busy_scene() == first


# ==============================================================================
# Mirrored pair
# ==============================================================================

AXIS = 6.0
TANK_PINS = [("met1", (7.0, 1.0, 8.0, 2.0)), ("met2", (10.0, 9.0, 11.0, 10.0)),
             ("met1", (6.6, 5.0, 7.2, 5.6))]


def tank_router(**options):
    r = router(**options)
    for layer, box in TANK_PINS:
        r.add_pin("tankp", layer, box)
        r.add_pin("tankn", layer, mirror(box, AXIS))
    return r


def test_mirrored_pair_is_mirror_image():
    r = tank_router()
    r.block("met1", (8.0, 3.0, 11.0, 3.5))
    r.route_mirrored("tankp", "tankn", AXIS, width_um=0.5)
    shapes = r.shapes()
    image = sorted((layer, mirror(box, AXIS)) for net, layer, box in shapes if net == "tankp")
    assert image
    assert image == sorted((layer, box) for net, layer, box in shapes if net == "tankn")
    assert all(box[0] >= AXIS for box in net_shapes(shapes, "tankp"))
    assert r.violations() == []


def test_mirrored_pair_keeps_its_halo():
    r = tank_router()
    r.route_mirrored("tankp", "tankn", AXIS, width_um=0.5, halo_um=1.0)
    shapes = r.shapes()
    for layer in ("met1", "met2", "met3", "met4"):
        for a in net_shapes(shapes, "tankp", layer):
            for b in net_shapes(shapes, "tankn", layer):
                assert edge_gap(a, b) >= 1.0 - 0.25 - 1e-9


def test_mirror_image_collision_fails_clearly():
    r = tank_router()
    for layer in ("met1", "met2", "met3", "met4"):
        r.block(layer, (3.5, 0.0, 4.5, 11.99))
    with pytest.raises(RoutingError, match="net tankp mirrored as tankn.*mirror image"):
        r.route_mirrored("tankp", "tankn", AXIS)

    r = tank_router()
    r.block("met1", mirror((6.9, 0.9, 8.1, 2.1), AXIS))
    with pytest.raises(RoutingError, match="mirror image of every landing collides"):
        r.route_mirrored("tankp", "tankn", AXIS)


def test_pair_may_not_run_on_its_axis():
    r = GridRouter((0, 0, 12, 12), 0.2, single_layer(0.14))
    r.add_pin("tankp", "met1", (6.6, 1.0, 7.2, 1.6))
    r.add_pin("tankp", "met1", (6.6, 9.0, 7.2, 9.6))
    r.add_pin("tankn", "met1", (4.8, 1.0, 5.4, 1.6))
    r.add_pin("tankn", "met1", (4.8, 9.0, 5.4, 9.6))
    r.block("met1", (6.25, 4.0, 12.0, 5.0))
    with pytest.raises(RoutingError, match="collision-free mirror image"):
        r.route_mirrored("tankp", "tankn", AXIS)


def test_mirrored_pins_must_match():
    r = router()
    r.add_pin("tankp", "met1", (7.0, 1.0, 8.0, 2.0))
    r.add_pin("tankp", "met1", (9.0, 5.0, 10.0, 6.0))
    r.add_pin("tankn", "met1", (4.0, 1.0, 5.0, 2.0))
    r.add_pin("tankn", "met1", (2.0, 5.0, 3.0, 6.2))
    with pytest.raises(ValueError, match="not the mirror image"):
        r.route_mirrored("tankp", "tankn", AXIS)
    with pytest.raises(ValueError, match="grid line"):
        r.route_mirrored("tankp", "tankn", 6.05)


# ==============================================================================
# Spacing check
# ==============================================================================

def pair(gap, first="a", second="b", layer="met1"):
    return [(first, layer, (0.0, 0.0, 1.0, 0.14)),
            (second, layer, (0.0, 0.14 + gap, 1.0, 0.28 + gap))]


@pytest.mark.parametrize("order", [1, -1])
def test_check_passes_at_the_space_and_fails_just_below(order):
    assert check_spacing(pair(0.14)[::order], LAYERS) == []
    found = check_spacing(pair(0.135)[::order], LAYERS)
    assert len(found) == 1
    assert found[0].kind == "spacing"
    assert found[0].gap_um == pytest.approx(0.135)
    assert found[0].space_um == pytest.approx(0.14)


@pytest.mark.parametrize("order", [1, -1])
def test_check_reports_overlap_of_two_nets(order):
    found = check_spacing(pair(-0.01)[::order], LAYERS)
    assert [violation.kind for violation in found] == ["short"]
    assert {found[0].net_a, found[0].net_b} == {"a", "b"}


def test_check_lets_one_net_touch_but_not_leave_a_gap():
    assert check_spacing(pair(0.0, "a", "a"), LAYERS) == []
    assert check_spacing(pair(-0.05, "a", "a"), LAYERS) == []
    found = check_spacing(pair(0.1, "a", "a"), LAYERS)
    assert [violation.kind for violation in found] == ["same-net gap"]
    notch = [("a", "met1", (0.0, 0.0, 0.2, 0.5))]
    assert len(check_spacing(pair(0.1, "a", "a") + notch, LAYERS)) == 1
    bridge = [("a", "met1", (0.0, 0.1, 1.0, 0.3))]
    assert check_spacing(pair(0.1, "a", "a") + bridge, LAYERS) == []


def test_check_corner_metric():
    corner = [("a", "met1", (0.0, 0.0, 1.0, 1.0)), ("b", "met1", (1.1, 1.1, 2.0, 2.0))]
    assert len(check_spacing(corner, LAYERS)) == 1
    assert check_spacing(corner, LAYERS, metric="euclidean") == []
    far = [("a", "met1", (0.0, 0.0, 1.0, 1.0)), ("b", "met1", (1.09, 1.09, 2.0, 2.0))]
    assert len(check_spacing(far, LAYERS, metric="euclidean")) == 1


def test_check_cuts_of_one_net_keep_their_space():
    cuts = [("a", "via1", (0.0, 0.0, 0.16, 0.16)), ("a", "via1", (0.32, 0.0, 0.48, 0.16))]
    found = check_spacing(cuts, LAYERS, VIAS)
    assert [violation.kind for violation in found] == ["cut spacing"]
    cuts[1] = ("a", "via1", (0.33, 0.0, 0.49, 0.16))
    assert check_spacing(cuts, LAYERS, VIAS) == []


def test_check_fixed_shapes_are_not_checked_among_themselves():
    fixed = pair(0.05)
    assert check_spacing([], LAYERS, fixed=fixed) == []
    assert len(check_spacing(fixed[:1], LAYERS, fixed=fixed[1:])) == 1


@pytest.mark.parametrize("shapes, layers, message", [
    ([("a", "met9", (0, 0, 1, 1))], LAYERS, "unknown layer 'met9'"),
    ([("a", "met1", (1, 0, 0, 1))], LAYERS, "empty or inverted"),
    ([("a", "met1")], LAYERS, r"\(net, layer, box\)"),
    ([], [{"name": "met1"}], "space_um"),
    ([], [{"name": "met1", "space_um": -1}], "must be positive"),
])
def test_check_garbled_input_fails_clearly(shapes, layers, message):
    with pytest.raises(ValueError, match=message):
        check_spacing(shapes, layers)


def test_check_rejects_unknown_metric():
    with pytest.raises(ValueError, match="metric"):
        check_spacing([], LAYERS, metric="manhattan")
