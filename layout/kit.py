# ==============================================================================
# kit.py    Layers and design rules of the SG13G2 kit
# ==============================================================================

# ------------------------------------------------------------------------------
# Grid and units
# ------------------------------------------------------------------------------

GRID = 0.005


def nm(value):
    return int(round(value * 1000))


def um(value):
    return round(value / 1000, 3)


# ------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

LABEL_PURPOSE = 25

# ------------------------------------------------------------------------------
# Cuts
# ------------------------------------------------------------------------------

# Cut size, space, and the wider space of an array with more than `crowd`
# rows and more than `crowd` columns (Cnt.b1, V1.b1, Vn.b1).
CUTS = {
    "Cont":    (0.16, 0.18, 0.20, 4),
    "Via1":    (0.19, 0.22, 0.29, 3),
    "Via2":    (0.19, 0.22, 0.29, 3),
    "Via3":    (0.19, 0.22, 0.29, 3),
    "Via4":    (0.19, 0.22, 0.29, 3),
    "TopVia1": (0.42, 0.42, 0.42, 0),
}

# Metal around a cut
VIA1_SIDE     = 0.01     # V1.c
VIA_SIDE      = 0.005    # M2.c to M5.c, Vn.c
VIA_ENDCAP    = 0.05     # V1.c1, Vn.c1, M2.c1 to M5.c1
TOPVIA1_BELOW = 0.10     # TV1.c
TOPVIA1_ABOVE = 0.42     # TV1.d

# ------------------------------------------------------------------------------
# Metals
# ------------------------------------------------------------------------------

class Metal:
    def __init__(self, width, space, wide_space, wide_width, area):
        self.width = width
        self.space = space
        self.wide_space = wide_space
        self.wide_width = wide_width
        self.area = area

    def space_beside(self, first, second):
        """Space between lines of the given widths (M*.b, M*.e and M*.f)."""
        if self.wide_width is None:
            return self.space
        if min(first, second) > HUGE_WIDTH:
            return HUGE_SPACE
        if max(first, second) > self.wide_width:
            return self.wide_space
        return self.space


# Space between lines both wider than HUGE_WIDTH (M1.f, Mn.f)
HUGE_WIDTH = 10.0
HUGE_SPACE = 0.60

# Width (M*.a), space (M*.b), space beside a wide line (M*.e), the width above
# which a line is wide, and least area (M*.d)
METALS = {
    "Metal1":    Metal(0.16, 0.18, 0.22, 0.30, 0.090),
    "Metal2":    Metal(0.20, 0.21, 0.24, 0.39, 0.144),
    "Metal3":    Metal(0.20, 0.21, 0.24, 0.39, 0.144),
    "Metal4":    Metal(0.20, 0.21, 0.24, 0.39, 0.144),
    "Metal5":    Metal(0.20, 0.21, 0.24, 0.39, 0.144),
    "TopMetal1": Metal(1.64, 1.64, 1.64, None, None),
}

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Via between STACK[k] and STACK[k + 1], with the enclosure on each side
VIAS = [("Via1", VIA_ENDCAP, VIA_ENDCAP), ("Via2", VIA_ENDCAP, VIA_ENDCAP), ("Via3", VIA_ENDCAP, VIA_ENDCAP),
        ("Via4", VIA_ENDCAP, VIA_ENDCAP), ("TopVia1", TOPVIA1_BELOW, TOPVIA1_ABOVE)]

# Least pads
VIA_PAD    = round(CUTS["Via1"][0] + 2 * VIA_ENDCAP, 4)    # a Via1 to Via4 cut with its end caps
METAL5_PAD = CUTS["TopVia1"][0] + 2 * TOPVIA1_BELOW        # Metal5 under a TopVia1

# ------------------------------------------------------------------------------
# PCell devices
# ------------------------------------------------------------------------------

GATE_ENDCAP = 0.18       # Gat.c, the PCell's poly beyond the Activ
PSD_GATE    = 0.30       # pSD.i, pSD around a PFET gate
PSD_ACTIV   = 0.18       # pSD.c, pSD around P+ Activ in the N-well
CONT_HALF   = 0.08       # Cnt.a

# Source and drain strips: the PCell's 0.16 um Metal1 widened to hold Via1
# (V1.a, V1.c); an outer strip, centred Cnt.c + Cnt.a / 2 from the Activ
# edge, then starts STRIP_INSET inside it
STRIP_HALF  = 0.105
STRIP_INSET = 0.045

# Gate bar beyond the Activ edge: contacts of Cnt.a, poly around them by Cnt.d,
# Metal1 past the end contacts by M1.c1
BAR_POLY    = (0.13, 0.43)
BAR_CONT    = (0.20, 0.36)
BAR_METAL   = (0.20, 0.48)
BAR_REACH   = 0.15       # poly beyond the end gate centres, at least
BAR_END     = 0.13       # Metal1 beyond the end gate centres
