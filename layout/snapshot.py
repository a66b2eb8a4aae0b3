#!/usr/bin/env python3
"""Layout snapshots for the documentation"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1000


def snapshot(cell):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"snapshot: {gds} is missing; run make layout first")
    if not LAYERS.exists():
        sys.exit(f"snapshot: the kit's layer properties {LAYERS} are missing")

    # Load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's shape that of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    out = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(out), WIDTH, height)
    print(f"snapshot: wrote {out.relative_to(ROOT)}, {WIDTH} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")


def main():
    for cell in sys.argv[1:] or ["faite_pair", "faite_translinear", "faite_ring"]:
        snapshot(cell)


if __name__ == "__main__":
    main()
