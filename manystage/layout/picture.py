# Layout picture

from pathlib import Path

import klayout.lay as lay

from manystage.files import replacing
from manystage.layout import layers

# layer: (fill colour, frame colour, dither pattern), drawn bottom up
STYLE = {
    layers.NWELL: (0x3ba3ff, 0x3ba3ff, 9),
    layers.NBULAY: (0x8cc6ff, 0x8cc6ff, 13),
    layers.ACTIV: (0x00c000, 0x00a000, 5),
    layers.PSD: (0xffb000, 0xffb000, 13),
    layers.GATPOLY: (0xff0000, 0xd00000, 1),
    layers.CONT: (0x202020, 0x202020, 0),
    layers.METAL1: (0x4040ff, 0x2020c0, 2),
    layers.METAL2: (0x909090, 0x606060, 3),
    layers.METAL3: (0xff40ff, 0xc000c0, 4),
    layers.METAL4: (0x00e0e0, 0x00a0a0, 6),
    layers.METAL5: (0xffff00, 0xc0c000, 7),
    layers.MIM: (0xa05000, 0xa05000, 8),
    layers.TOPMETAL1: (0xff8080, 0xd06060, 10),
}


def write_png(gds, cell_name, path, width=1600, height=1600):
    """Render the layout to a PNG, through a temporary name."""
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.active_cellview().cell_name = cell_name
    view.max_hier()
    view.clear_layers()
    for (number, datatype), (fill, frame, dither) in STYLE.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    with replacing(path, ".png") as temporary:
        view.save_image(temporary, width, height)
    return Path(path)
