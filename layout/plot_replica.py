# ============================================================================
# plot_replica.py : pictures of the bitcell, replica column and se_driver
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers shown, the implants and cuts below them are left out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (67, 5), (68, 5), (69, 5)}


def picture(gds, png, width, window=None):
    """window is (x0, y0, x1, y1) in um, the whole cell when None."""
    view = lay.LayoutView()
    view.load_layout(str(gds), str(PROPERTIES), True)
    view.max_hier()
    for node in view.each_layer():
        info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    view.zoom_fit()
    box = view.box() if window is None else db.DBox(*window)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    source = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout")
    target = ROOT / "doc/plots"
    picture(source / "bitcell.gds", target / "layout_bitcell.png", 500)
    # the lower end of the column: precharge, RWLC and RWL loads and the four discharging cells
    picture(source / "replica_column.gds", target / "layout_replica_column.png", 260, (-0.3, -9.2, 5.3, 24.0))
    picture(source / "se_driver.gds", target / "layout_se_driver.png", 700)
