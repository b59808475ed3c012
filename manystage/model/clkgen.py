# Hand count of the clkgen delay chain

from manystage import sizing, topology
from manystage.model import devices, hand

VDD = 3.3


def edge(cell, sized, chain, process, load=0.0):
    """Time for a stack of devices in saturation to move its output node by VDD / 2.

    The stack carries the saturation current of its weakest device over the number in series,
    taken from the device bench at |Vgs| = |Vds| = VDD.
    """
    output = cell.device(chain[0]).drain
    currents = []
    for name in chain:
        mos = cell.device(name)
        entry = sized["devices"][name]
        currents.append(devices.idsat(mos.model, entry["w_um"], entry["l_um"], process))
    current = min(currents) / len(chain)
    return (hand.node_caps(cell, sized, process)[output] + load) * VDD / 2 / current


def gap_13(sizing_data, process="tt", load=0.0):
    """From a fall of ph1 to the rise of ph3: x2b rises, x2 falls, ph3 rises through its two PMOS.

    load is the capacitance that ph3 drives outside the cell, in farad.
    """
    cell = topology.cell("clkgen")
    sized = sizing_data["cells"]["clkgen"]
    return (edge(cell, sized, ["mp_x2b_a"], process)
            + edge(cell, sized, ["mn_x2_a"], process)
            + edge(cell, sized, ["mp_ph3_a", "mp_ph3_b"], process, load=load))


def stage_input_load(sizing_data, phase, process="tt"):
    """Gate charge of the doubler_stage driver input on one phase."""
    stage = topology.cell("doubler_stage")
    sized = sizing_data["cells"]["doubler_stage"]["devices"]
    total = 0.0
    for mos in stage.devices:
        if mos.gate == f"ph{phase}":
            entry = sized[mos.name]
            total += devices.gate_cap(mos.model, entry["w_um"], entry["l_um"], process)
    return total


if __name__ == "__main__":
    data = sizing.load()
    for process in ("tt", "ss", "ff"):
        load = stage_input_load(data, 3, process)
        print(f"{process}: gap_13 {gap_13(data, process, load) * 1e9:.3f} ns, ph3 load {load * 1e15:.2f} fF")
