"""Draws gm_dac, gm_inputs, gm_switch and gm_sum into one GDS a block, then hurdlefree_gm from those GDS.

Usage: draw_core.py [FOLDER] [CELL ...]   (default build/gds, the four blocks and hurdlefree_gm)
"""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import draw_dac  # noqa: E402
import draw_inputs  # noqa: E402
import draw_sum  # noqa: E402
import draw_switch  # noqa: E402
import draw_top  # noqa: E402

BLOCKS = {
    "gm_dac": draw_dac.draw,
    "gm_inputs": draw_inputs.draw,
    "gm_switch": draw_switch.draw,
    "gm_sum": draw_sum.draw,
}
TOP = "hurdlefree_gm"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else HERE.parent / "build" / "gds"
    names = argv[2:] or [*BLOCKS, TOP]
    unknown = [name for name in names if name not in BLOCKS and name != TOP]
    if unknown:
        print(f"draw_core: no cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    cells = HERE.parent / "cells"
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        if name == TOP:
            # the blocks come from their own GDS, so each must be drawn first
            draw_top.draw(layout, cells / f"{TOP}.spice", folder)
        else:
            BLOCKS[name](layout, cells / f"{name}.spice")
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / f'{name}.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
