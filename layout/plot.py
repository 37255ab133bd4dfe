#!/usr/bin/env python3
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}     # device texts and thermal markers


def plot(name, width=1200):
    gds = ROOT / "build" / "layout" / f"{name}.gds"
    if not gds.exists():
        raise SystemExit(f"plot: {gds.relative_to(ROOT)} is not built (make layout)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(width * (box.height() + 2) / (box.width() + 2))
    path = ROOT / "doc" / f"{name}_layout.png"
    view.save_image(str(path), width, height)
    print(f"plot: {path.relative_to(ROOT)}  {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["sb_bridge"]:
        plot(name)
