# ==============================================================================
# render.py                     PNG of a built layout for the docs
# ==============================================================================
# klayout -zz -rd gds=build/layout/dac_switch.gds -rd png=doc/dac_switch_layout.png
#         -r layout/render.py
# The PNGs in doc/ are made by this script and committed with it.

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1200


def render(gds, png):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    cell = view.cellview(index).layout().top_cell()
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


render(gds, png)  # noqa: F821 (set by klayout -rd)
