# ==============================================================================
# test_router.py    Grid router on small generated areas
# ==============================================================================

import klayout.db as db
import pytest

from layout.draw import Canvas, box
from layout.kit import LAYERS
from layout.router import Router, RouteError


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout.create_cell("top"))


def region(canvas, layer):
    index = canvas.layout.layer(*LAYERS[layer])
    return db.Region(canvas.cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def test_default_grid_holds_a_via_pad_beside_a_wide_line():
    router = Router(canvas(), box(0, 0, 10, 10))
    # 0.38 um holds a 0.19 um cut with 0.05 um each side and 0.144 um2;
    # 0.24 um is the space beside a line wider than 0.39 um on Metal2 to Metal4
    assert router.widths["Metal2"] == 380
    assert router.pitch_um == 0.62


def test_narrower_track_than_a_via_pad_is_refused():
    with pytest.raises(RouteError, match="track width 0.28 um on Metal1 is under the 0.3 um"):
        Router(canvas(), box(0, 0, 10, 10), width=0.28)


def test_layers_must_be_adjacent():
    with pytest.raises(RouteError, match="not adjacent"):
        Router(canvas(), box(0, 0, 10, 10), layers=("Metal1", "Metal3"))


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def walled(layers=("Metal1", "Metal2")):
    """Two Metal1 pins of net a on either side of a Metal1 wall."""
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=layers)
    for pin in (box(0.43, 2.91, 0.81, 3.29), box(5.39, 2.91, 5.77, 3.29)):
        drawing.box("Metal1", pin)
        router.pin("a", "Metal1", pin)
    wall = box(2.9, 0, 3.3, 6.2)
    drawing.box("Metal1", wall)
    router.shape(None, "Metal1", wall)
    return drawing, router


def test_two_pin_net_is_routed_around_a_blockage():
    drawing, router = walled()
    paths = router.route("a")
    router.finish()

    # from x 0.62 to 5.58 at y 3.1 is 8 steps of 0.62 um; Metal1 is blocked
    # at the wall, so the path climbs to Metal2 and comes down again
    assert len(paths) == 1
    assert paths[0].length == pytest.approx(8 * 0.62)
    assert "Metal2" in paths[0].layers
    assert not (region(drawing, "Metal2") & db.Region(db.Box(2900, 0, 3300, 6200))).is_empty()
    assert region(drawing, "Via1").count() == 2


def test_net_blocked_on_every_layer_fails_with_its_name():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal1", "Metal2"))
    for pin in (box(0.43, 2.91, 0.81, 3.29), box(5.39, 2.91, 5.77, 3.29)):
        drawing.box("Metal1", pin)
        router.pin("lo_p", "Metal1", pin)
    for layer in ("Metal1", "Metal2"):
        wall = box(2.9, 0, 3.3, 6.2)
        drawing.box(layer, wall)
        router.shape(None, layer, wall)

    with pytest.raises(RouteError, match="net lo_p cannot be routed"):
        router.route("lo_p")


def test_pin_in_a_foreign_halo_fails_with_its_name():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal1", "Metal2"))
    router.pin("if_n", "Metal1", box(0.5, 3.0, 0.7, 3.2))
    router.pin("if_n", "Metal1", box(5.4, 3.0, 5.7, 3.2))
    router.shape("if_p", "Metal1", box(0.8, 2.0, 1.0, 4.0))
    with pytest.raises(RouteError, match="net if_n: the pin on Metal1 at \\(0.5, 3\\) reaches no free grid node"):
        router.route("if_n")


def test_wide_route_keeps_the_wide_space():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal2", "Metal3"))
    router.pin("src_p", "Metal2", box(0.43, 0.43, 1.43, 1.43))
    router.pin("src_p", "Metal2", box(4.77, 0.43, 5.77, 1.43))
    router.path("src_n", [("Metal2", 0.62, 3.1), ("Metal2", 5.58, 3.1)])
    router.route("src_p", span=2)
    router.finish()

    metal2 = region(drawing, "Metal2")
    assert metal2.space_check(240).is_empty()
    wide = metal2.sized(-200)
    assert not wide.is_empty(), "the span-2 wire must be wider than 0.39 um"


def test_reaches_topmetal1_through_metal5():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 12.4, 12.4), layers=("Metal4", "Metal5", "TopMetal1"))
    path = router.path("plate", [("Metal4", 1.24, 6.2), ("Metal5", 1.24, 6.2), ("TopMetal1", 1.24, 6.2),
                                 ("TopMetal1", 9.92, 6.2)])
    router.finish()
    assert path.layers == ["Metal4", "Metal5", "TopMetal1"]
    assert region(drawing, "TopVia1").count() == 1
    assert region(drawing, "TopMetal1").width_check(1640).is_empty()
    # TopVia1 needs 0.10 um of Metal5 around its 0.42 um cut
    assert db.Region(region(drawing, "TopVia1").bbox()).sized(100).inside(region(drawing, "Metal5")).count() == 1


# ------------------------------------------------------------------------------
# Spacing, measured on the drawn shapes
# ------------------------------------------------------------------------------

def test_parallel_tracks_lie_at_the_kit_minimum_space():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 4.1, 4.1), layers=("Metal2",), width=0.2, pitch=0.41, wide=False)
    router.path("a", [("Metal2", 0.41, 1.23), ("Metal2", 3.69, 1.23)])
    router.path("b", [("Metal2", 0.41, 1.64), ("Metal2", 3.69, 1.64)])

    metal2 = region(drawing, "Metal2")
    assert metal2.count() == 2
    assert metal2.space_check(210).is_empty()
    assert not metal2.space_check(211).is_empty()


def test_pitch_one_grid_step_under_the_space_is_refused():
    with pytest.raises(RouteError, match="leaves 0.205 um between Metal2 tracks, under the 0.21 um"):
        Router(canvas(), box(0, 0, 4.1, 4.1), layers=("Metal2",), width=0.2, pitch=0.405, wide=False)


def test_wire_one_grid_step_under_the_space_is_refused():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 4.1, 4.1), layers=("Metal2",), width=0.2, pitch=0.41, wide=False)
    router.wire("a", "Metal2", box(0.3, 1.0, 3.8, 1.2))
    router.wire("b", "Metal2", box(0.3, 1.41, 3.8, 1.61))
    with pytest.raises(RouteError, match="net c on Metal2 at .0.3, 1.815. would lie 0.205 um from net b"):
        router.wire("c", "Metal2", box(0.3, 1.815, 3.8, 2.015))

    metal2 = region(drawing, "Metal2")
    assert metal2.count() == 2
    assert metal2.space_check(210).is_empty()


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_line_space_is_held_whichever_is_drawn_first(wide_first):
    # Mn.e: 0.24 um beside a line wider than 0.39 um, one step less refused
    wide, narrow, closer = box(0.5, 1.0, 3.5, 2.0), box(0.5, 2.24, 3.5, 2.44), box(0.5, 2.235, 3.5, 2.435)
    drawing = canvas()
    router = Router(drawing, box(0, 0, 4.1, 4.1))
    first, second = (("a", wide), ("b", narrow)) if wide_first else (("b", narrow), ("a", wide))
    router.wire(first[0], "Metal2", first[1])
    router.wire(second[0], "Metal2", second[1])

    again = Router(canvas(), box(0, 0, 4.1, 4.1))
    first, second = (("a", wide), ("b", closer)) if wide_first else (("b", closer), ("a", wide))
    again.wire(first[0], "Metal2", first[1])
    with pytest.raises(RouteError, match="0.235 um from net .*, under the 0.24 um space"):
        again.wire(second[0], "Metal2", second[1])


def test_metal1_beside_a_wide_line_keeps_0_22_um():
    router = Router(canvas(), box(0, 0, 4.1, 4.1))
    router.wire("a", "Metal1", box(0.5, 1.0, 3.5, 1.31))
    router.wire("b", "Metal1", box(0.5, 1.53, 3.5, 1.69))
    with pytest.raises(RouteError, match="0.215 um from net b, under the 0.22 um space"):
        router.wire("c", "Metal1", box(0.5, 1.905, 3.5, 2.215))


def test_cut_one_step_inside_the_via_space_is_refused():
    router = Router(canvas(), box(0, 0, 4.1, 4.1))
    router.wire("a", "Metal2", box(0.5, 0.5, 3.5, 1.5))
    router.cuts("a", "Via2", box(0.95, 0.9, 1.24, 1.19), 0.05)
    router.cuts("a", "Via2", box(1.36, 0.9, 1.65, 1.19), 0.05)
    with pytest.raises(RouteError, match="Via2 cut at .* would lie within 0.22 um of another"):
        router.cuts("a", "Via2", box(1.765, 0.9, 2.055, 1.19), 0.05)


def test_wire_over_another_net_is_a_short_and_fails():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 4.1, 4.1))
    router.wire("gate_p", "Metal3", box(1.0, 0.5, 1.4, 3.5))
    with pytest.raises(RouteError, match="net gate_n on Metal3 .* would lie 0 um from net gate_p"):
        router.wire("gate_n", "Metal3", box(0.5, 1.0, 3.5, 1.4))


def test_wire_near_its_own_net_without_touching_is_a_notch():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 4.1, 4.1))
    router.wire("vss", "Metal2", box(0.5, 1.0, 3.5, 1.4))
    with pytest.raises(RouteError, match="notch of 0.1 um"):
        router.wire("vss", "Metal2", box(0.5, 1.5, 3.5, 1.9))


@pytest.mark.parametrize("tab_first", [False, True])
def test_node_on_a_tab_over_its_own_pin_is_free(tab_first):
    # A resistor head 0.3 um high between two grid rows, with a tab up to the
    # next row: a block anchored on the tab is near the head and touches the tab
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal1", "Metal2"))
    head = box(1.69, 2.015, 2.65, 2.315)
    tab = box(1.69, 2.015, 2.65, 2.63)
    drawing.box("Metal1", head)
    steps = [(router.shape, head), (router.wire, tab), (router.pin, tab)]
    if tab_first:
        steps = steps[1:] + steps[:1]
    for register, area in steps:
        register("vdd", "Metal1", area)
    router.path("vdd", [("Metal1", 1.86, 2.48), ("Metal2", 1.86, 2.48)], span=2)
    router.finish()


def test_node_near_its_own_pin_without_touching_is_still_a_notch():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal1", "Metal2"))
    head = box(1.69, 2.015, 2.65, 2.315)
    drawing.box("Metal1", head)
    router.pin("vdd", "Metal1", head)
    with pytest.raises(RouteError, match=r"net vdd on Metal1 at \(1.71, 2.33\) would leave a notch of 0.015 um"):
        router.path("vdd", [("Metal1", 1.86, 2.48), ("Metal2", 1.86, 2.48)], span=2)


def test_path_through_a_node_beside_its_own_pin_is_drawn():
    # The node above the head is a notch to a search, but the path's own wire fills the gap
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal1", "Metal2"))
    head = box(1.0, 1.80, 3.0, 2.10)
    drawing.box("Metal2", head)
    router.pin("vdd", "Metal2", head)
    router.path("vdd", [("Metal2", 1.86, 1.86), ("Metal2", 1.86, 3.1)])
    router.pin("vdd", "Metal2", router.extent("Metal2", 1.86, 3.1))
    router.finish()
    assert not region(drawing, "Metal2").merged().is_empty()


def test_node_inside_its_own_metal_beside_more_of_it_is_free():
    # A square inside the net's own tab adds no metal, so the plate beside it leaves no notch
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2), layers=("Metal1", "Metal2"))
    router.wire("x", "Metal2", box(1.0, 2.78, 5.0, 5.0))
    node = router.node(1.86, 2.48)
    assert not router._free("x", "Metal2", 380, 380)[node]
    router.wire("x", "Metal2", box(1.6, 2.2, 2.12, 2.9))
    assert router._free("x", "Metal2", 380, 380)[node]
    assert not router._free("y", "Metal2", 380, 380)[node]


# ------------------------------------------------------------------------------
# Layers of a route
# ------------------------------------------------------------------------------

def test_route_keeps_to_the_layers_it_is_given():
    with pytest.raises(RouteError, match="net a cannot be routed: no free path"):
        walled()[1].route("a", layers=("Metal1",))
    _, router = walled()
    paths = router.route("a", layers=("Metal1", "Metal2"))
    router.finish()
    assert paths[0].layers == ["Metal1", "Metal2", "Metal1"]


def test_route_on_a_layer_the_router_lacks_fails():
    with pytest.raises(RouteError, match="net a: Metal3 is not a layer of this router"):
        walled()[1].route("a", layers=("Metal1", "Metal3"))


def test_route_with_a_pin_off_its_layers_fails():
    with pytest.raises(RouteError, match="net a has a pin on Metal1, which this route does not use"):
        walled()[1].route("a", layers=("Metal2",))


# ------------------------------------------------------------------------------
# Open nets and stray metal
# ------------------------------------------------------------------------------

def test_unrouted_net_is_reported_open():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2))
    router.pin("if_p", "Metal2", box(0.43, 0.43, 1.43, 1.43))
    router.pin("if_p", "Metal2", box(4.77, 4.77, 5.77, 5.77))
    with pytest.raises(RouteError, match="net if_p is left open: its pins fall into 2 unjoined groups"):
        router.finish()


def test_metal_drawn_outside_the_router_fails():
    drawing = canvas()
    router = Router(drawing, box(0, 0, 6.2, 6.2))
    drawing.rect("Metal3", 1.0, 1.0, 2.0, 2.0)
    with pytest.raises(RouteError, match="Metal3 at .1, 1. was drawn outside the router"):
        router.finish()


def test_pins_in_either_order_give_the_same_wires():
    drawn = []
    for order in ((0, 1, 2), (2, 1, 0)):
        drawing = canvas()
        router = Router(drawing, box(0, 0, 9.3, 6.2), layers=("Metal1", "Metal2"))
        pins = [box(0.43, 0.43, 0.81, 0.81), box(4.15, 0.43, 4.53, 0.81), box(8.49, 4.15, 8.87, 4.53)]
        for k in order:
            router.pin("x", "Metal1", pins[k])
        router.route("x")
        router.finish()
        drawn.append(sorted(str(shape) for shape in region(drawing, "Metal1").merged().each()))
    assert drawn[0] == drawn[1]
