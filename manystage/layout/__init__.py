# Layout generators

from pathlib import Path

import klayout.db as db

from manystage import kit, topology
from manystage.errors import InputError
from manystage.files import replacing
from manystage.layout import doubler, kit_cells, picture, row, spdt

GENERATORS = {"doubler_stage": doubler.generate, "spdt": spdt.generate}
GENERATORS.update({name: row.generate for name in (*topology.LOGIC, "clkgen", "select")})


def draw_cell(cell_name, sizing):
    """The layout and top cell of one cell, in memory; a sizing it cannot draw raises InputError."""
    if cell_name not in GENERATORS:
        raise InputError(f"no layout generator for cell {cell_name} (known: {', '.join(sorted(GENERATORS))})")
    if cell_name not in sizing.get("cells", {}):
        raise InputError(f"the sizing holds no cell {cell_name}")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    return layout, GENERATORS[cell_name](layout, kit_cells.Kit(layout), sizing, cell_name)


def build(cell_name, sizing, out_dir="build/gds"):
    """Draw a cell from the sizing; write its GDS and a PNG picture. Returns the GDS path."""
    layout, top = draw_cell(cell_name, sizing)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    gds = write_gds(layout, top, out / f"{cell_name}.gds")
    picture.write_png(gds, cell_name, out / f"{cell_name}.png")
    return gds


def write_gds(layout, top, path):
    """Write the top cell and all below it, with no time stamps, through a temporary name."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.gds2_libname = top.name
    options.select_cell(top.cell_index())
    with replacing(path, ".gds") as temporary:
        layout.write(temporary, options)
    return Path(path)
