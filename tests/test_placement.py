# ==============================================================================
# test_placement.py    Centroids of small arrays against hand values
# ==============================================================================

import pytest

from layout.placement import PlacementError, Template, parse, place

# Unit 1 um wide and 2 um high with two fingers, dummy 0.4 um with one
UNIT  = Template(1.0, 2.0, [(0.2, 0.0, 0.4, 2.0), (0.6, 0.0, 0.8, 2.0)])
DUMMY = Template(0.4, 2.0, [(0.1, 0.0, 0.3, 2.0)])


def quad(order):
    return place(order, UNIT, DUMMY, pitch=1.5, row_pitch=3.0)


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def test_every_switch_of_the_quad_sits_at_the_array_centre():
    placement = quad("1234/4321")
    # fingers span x 1.95 to 7.05 (columns 1 to 4 at 1.5 um, unit 0.25 um in
    # from the slot edge) and y 0 to 5
    assert placement.centre() == (4.5, 2.5)
    for symbol in "1234":
        assert placement.centroid(symbol) == (4.5, 2.5)


def test_broken_order_puts_the_outer_switches_one_and_a_half_pitches_off():
    placement = quad("1234/1234")
    # switch 1 in column 1 of both rows: x = 1.5 + 0.25 + 0.5 = 2.25
    assert placement.centroid("1") == (2.25, 2.5)
    assert placement.centroid("4") == (6.75, 2.5)
    assert placement.centroid("2") == (3.75, 2.5)
    assert placement.centre() == (4.5, 2.5)


def test_load_row_in_common_centroid_and_broken():
    good = place("pnnp", UNIT, DUMMY, pitch=1.5, row_pitch=0.0)
    assert good.centre() == (4.5, 1.0)
    assert good.centroid("p") == good.centroid("n") == (4.5, 1.0)

    broken = place("ppnn", UNIT, DUMMY, pitch=1.5, row_pitch=0.0)
    assert broken.centroid("p") == (3.0, 1.0)
    assert broken.centroid("n") == (6.0, 1.0)


def test_centroid_weighs_the_finger_areas():
    wide = Template(1.0, 2.0, [(0.0, 0.0, 0.3, 2.0), (0.9, 0.0, 1.0, 2.0)])
    placement = place("A", wide, DUMMY, pitch=1.5, row_pitch=0.0)
    # areas 0.6 and 0.2 at x 1.9 and 2.7 (slot 1.5 to 3.0, unit from 1.75)
    assert placement.centroid("A") == (round((0.6 * 1.9 + 0.2 * 2.7) / 0.8, 4), 1.0)


# ------------------------------------------------------------------------------
# Names, dummies and flipped rows
# ------------------------------------------------------------------------------

def test_units_and_dummies_are_named_as_in_the_netlists():
    assert sorted(quad("1234/4321").units) == ["1a", "1b", "2a", "2b", "3a", "3b", "4a", "4b",
                                               "dal", "dar", "dbl", "dbr"]
    assert sorted(place("pnnp", UNIT, DUMMY, 1.5, 0.0).units) == ["dl", "dr", "na", "nb", "pa", "pb"]


def test_dummies_sit_in_the_end_slots_centred():
    placement = quad("1234/4321")
    assert placement.units["dal"].x == 0.55
    assert placement.units["dbr"].x == 7.5 + 0.55
    assert placement.units["dbr"].y == 3.0


def test_flipped_row_mirrors_its_fingers_in_y():
    low = Template(1.0, 2.0, [(0.2, 0.5, 0.8, 2.0)])
    placement = place("AB/BA", low, DUMMY, pitch=1.5, row_pitch=3.0, flipped=(0,))
    assert placement.units["Aa"].fingers() == [(1.95, 0.0, 2.55, 1.5)]
    assert placement.units["Ab"].fingers() == [(3.45, 3.5, 4.05, 5.0)]
    assert placement.units["Aa"].origin == (1.75, 2.0)


# ------------------------------------------------------------------------------
# Orders that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, words", [
    ("", "empty"),
    ("1234/", "empty row"),
    ("123/4321", "unequal length"),
    ("1123/4321", "same number of times"),
    ("12-3/4321", "not a letter or digit"),
])
def test_garbled_order_fails(order, words):
    with pytest.raises(PlacementError, match=words):
        parse(order)


def test_pitch_under_the_unit_width_fails():
    with pytest.raises(PlacementError, match="under the instance size"):
        place("1234/4321", UNIT, DUMMY, pitch=0.9, row_pitch=3.0)


def test_unknown_symbol_fails():
    with pytest.raises(PlacementError, match="no unit or symbol '5'"):
        quad("1234/4321").fingers("5")
