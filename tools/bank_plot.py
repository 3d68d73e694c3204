#!/usr/bin/env python3
"""Picture of the drawn bank from its GDS, with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYERS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "bank.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bank_layout.png"))
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.exists():
        raise SystemExit(f"{gds}: missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
