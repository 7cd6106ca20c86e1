#!/usr/bin/env python3
"""Render a drawn cell's GDS as a PNG with the kit's layer colours (run under $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# drawing layers that show the floorplan; fill, implants and markers would hide it
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
    (31, 0), (33, 0), (36, 0), (28, 0),
    (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=ROOT / "build/gds/tia.gds")
    parser.add_argument("--cell", default="tia")
    parser.add_argument("--out", default=ROOT / "doc/img/tia_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"no layout at {gds}: run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(TECH / "sg13g2.lyp"))

    layout = view.cellview(0).layout()
    top = layout.cell(args.cell)
    if top is None:
        print(f"{gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    # the kit's properties list every layer; keep the drawing layers that the cell uses
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in used and key in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.03, box.height() * 0.03))
    height = int(args.width * box.height() / box.width())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, max(height, 200))
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
