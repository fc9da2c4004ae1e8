# ==============================================================================
# test_kit.py    Kit tables of the layout generator against each other
# ==============================================================================

from layout.kit import CUTS, LAYERS, METALS, STACK, VIAS
from layout.router import DIRECTIONS


def test_every_metal_and_cut_has_a_layer_number():
    drawn = STACK + [via for via, _, _ in VIAS] + list(CUTS)
    assert [layer for layer in drawn if layer not in LAYERS] == []


def test_every_metal_has_rules_and_a_direction_and_every_via_its_cut():
    assert set(METALS) == set(STACK) == set(DIRECTIONS)
    assert len(VIAS) == len(STACK) - 1
    assert [via for via, _, _ in VIAS if via not in CUTS] == []
