# SG13G2 GDS layers

# (number, datatype), from the layer table in section 2 of the layout rules

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = (63, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

# metals bottom up, and the cut above each
METALS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)
CUTS = (VIA1, VIA2, VIA3, VIA4, TOPVIA1)

PIN = 2
LABEL = 25


def name(metal):
    """Metal1 for index 1, TopMetal1 for index 6."""
    return "TopMetal1" if metal == 6 else f"Metal{metal}"


def metal(index):
    return METALS[index - 1]


def pin(index):
    return (METALS[index - 1][0], PIN)


def label(index):
    return (METALS[index - 1][0], LABEL)
