# Hand equations of one doubler stage

import math
from dataclasses import dataclass

# area and perimeter capacitance of cap_cmim, process specification section 2.12
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18

# Metal5 to substrate as the series stack of section 2.17 (Metal1 to substrate, then four
# metal-to-metal gaps), over the MIM area capacitance; metal thickness is left out, so this
# is the upper estimate.
BOTTOM_PLATE_F_PER_UM2 = 1.0 / (1 / 37e-18 + 4 / 68e-18)
BOTTOM_PLATE_RATIO = BOTTOM_PLATE_F_PER_UM2 / MIM_AREA_F_PER_UM2

# on-resistance times width at |Vgs| = 3.3 V and the shortest drawn length (0.45 um NMOS,
# 0.40 um PMOS), measured on this kit; scaled by L / Lmin to the rated lengths
RON_UM = {
    "sg13_hv_nmos": {"tt": 1.42e3, "ss": 1.51e3, "ff": 1.32e3},
    "sg13_hv_pmos": {"tt": 4.8e3, "ss": 6.4e3, "ff": 3.9e3},
}
LMIN_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
CAP_SCALE = {"tt": 1.0, "ss": 0.9, "ff": 1.1}


@dataclass(frozen=True)
class Stage:
    c_pump: float
    r_ssl: float
    r_fsl: float
    r_out: float
    drop: float
    ripple: float
    p_bottom: float


def unit_cap(w_um, l_um, process="tt"):
    area = w_um * l_um * MIM_AREA_F_PER_UM2
    perimeter = 2 * (w_um + l_um) * MIM_PERIMETER_F_PER_UM
    return CAP_SCALE[process] * (area + perimeter)


def ron(model, w_um, l_um, process):
    return RON_UM[model][process] * (l_um / LMIN_UM[model]) / w_um


def stage(sizing, process="ss", iload=200e-6, fclk=20e6, vdd=3.3, cout=50e-12):
    cell = sizing["cells"]["doubler_stage"]
    devices = cell["devices"]
    unit = sizing["unit_cap"]
    c_pump = cell["banks"]["cp1"]["units"] * unit_cap(unit["w_um"], unit["l_um"], process)

    def r(name, model):
        return ron(model, devices[name]["w_um"], devices[name]["l_um"], process)

    r_ssl = 1.0 / (2 * fclk * c_pump)
    r_driver = 0.5 * (r("mn_d1b", "sg13_hv_nmos") + r("mp_d1b", "sg13_hv_pmos"))
    r_fsl = r("mn_a", "sg13_hv_nmos") + r("mp_a", "sg13_hv_pmos") + r_driver
    r_out = math.hypot(r_ssl, r_fsl)
    p_bottom = 2 * BOTTOM_PLATE_RATIO * c_pump * vdd**2 * fclk
    return Stage(c_pump, r_ssl, r_fsl, r_out, iload * r_out, iload / (2 * fclk * cout), p_bottom)
