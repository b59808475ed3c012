# SG13G2 layout rules

# Values are in um (areas in um2), from the SG13G2 Layout Rules, Rev. 0.4, by section.
# Where a rule has a thick-oxide variant, that variant is used, because every transistor
# here is a 3.3 V device under ThickGateOx.

# grid, section 3.1
GRID = 0.005

# NWell, section 5.1
NW_B1 = 1.80
NW_C1 = 0.62
NW_D1 = 0.62
NW_E1 = 0.62
NW_F1 = 0.62

# nBuLay, section 5.3
NBL_F = 0.50

# Activ, section 5.5
ACT_B = 0.21

# ThickGateOx, section 5.7
TGO_A = 0.27

# GatPoly, section 5.8
GAT_C = 0.18

# pSD, section 5.10
PSD_C1 = 0.03
PSD_D = 0.18
PSD_I1 = 0.40
PSD_J1 = 0.40

# Cont, section 5.14
CNT_A = 0.16
CNT_B = 0.18
CNT_B1 = 0.20
CNT_C = 0.07
CNT_D = 0.07

# Metal1, section 5.16
M1_A = 0.16
M1_B = 0.18
M1_C1 = 0.05
M1_D = 0.09
M1_E = 0.22

# Metal2 to Metal5, section 5.17
MN_A = 0.20
MN_B = 0.21
MN_C1 = 0.05
MN_D = 0.144
MN_E = 0.24
MN_F = 0.60

# Via1, section 5.19
V1_A = 0.19
V1_B = 0.22
V1_B1 = 0.29
V1_C1 = 0.05

# Via2 to Via4, section 5.20
VN_A = 0.19
VN_B = 0.22
VN_B1 = 0.29
VN_C1 = 0.05

# TopVia1, section 5.21
TV1_A = 0.42
TV1_B = 0.42
TV1_C = 0.10
TV1_D = 0.42

# TopMetal1, section 5.22
TM1_A = 1.64
TM1_B = 1.64

# MIM, section 6.11
MIM_B = 0.60
MIM_C = 0.60
MIM_E = 0.60

# metal slits, section 7.3
SLT_C = 30.0

# Current limits from the process specification, section 2.15 (11 years at 105 C). They
# size wires and via counts; DRC does not check them.
JMAX_M1 = 1.0  # mA/um
JMAX_MN = 2.0  # mA/um, Metal2 to Metal5
IMAX_VIA = 0.4  # mA per Via1 to Via4


def nm(value):
    """A length in um as whole nanometres, the database unit."""
    return int(round(value * 1000))


def wire(current, jmax):
    """Width in nm of a wire for a current in mA at a density limit in mA/um."""
    return snap(nm(current / jmax), up=True)


def vias(current):
    """Cuts of Via1 to Via4 needed for a current in mA."""
    return -int(-current // IMAX_VIA)


def snap(value_nm, up=False):
    """Round a length in nm to the drawing grid."""
    grid = nm(GRID)
    if up:
        return -(-value_nm // grid) * grid
    return value_nm // grid * grid
