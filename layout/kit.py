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
VIAS = [("Via1", 0.05, 0.05), ("Via2", 0.05, 0.05), ("Via3", 0.05, 0.05),
        ("Via4", 0.05, 0.05), ("TopVia1", 0.10, 0.42)]
