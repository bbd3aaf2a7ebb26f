"""PNG pictures of the drawn blocks for the datasheet.

Usage: snapshot.py GDS_FOLDER PNG_FOLDER [BLOCK ...]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

BLOCKS = ("gm_dac", "gm_inputs", "gm_switch", "gm_sum", "hurdlefree_gm")
WIDTH = 480
TOP_WIDTH = 800
# metals above metal 1 hide the devices, so only the front end and the first two metals are shown
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (125, 44)}
# the whole cell's own straps and supply bands are on metal 4
TOP_SHOWN = SHOWN | {(71, 20)}


def picture(gds, png, shown=SHOWN):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in shown
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = TOP_WIDTH if shown is TOP_SHOWN else WIDTH
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    target.mkdir(parents=True, exist_ok=True)
    for name in argv[3:] or BLOCKS:
        gds = source / f"{name}.gds"
        if not gds.exists():
            print(f"snapshot: {gds} not found", file=sys.stderr)
            return 1
        picture(gds, target / f"{name}.png", TOP_SHOWN if name == "hurdlefree_gm" else SHOWN)
        print(f"wrote {target / f'{name}.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
