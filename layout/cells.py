# ==============================================================================
# cells.py    Layout function of each mixer cell
# ==============================================================================

from .mixer import mixer
from .mixer_gm import mixer_gm
from .mixer_load import mixer_load
from .mixer_switch import mixer_switch

CELLS = {
    "mixer_gm":     mixer_gm,
    "mixer_switch": mixer_switch,
    "mixer_load":   mixer_load,
    "mixer":        mixer,
}
