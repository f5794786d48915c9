# -----------------------------------------------------------------------------
# picture.py  PNG of a GDS drawn with KLayout
# -----------------------------------------------------------------------------
# Runs under $PYTHON_EXE, whose interpreter has the klayout module.
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

# layers drawn, in sky130 GDS numbers; implants and markers would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (75, 20), (89, 44)}


def draw(gds: Path, png: Path, width_px: int, lyp: Path | None) -> None:
    import klayout.db as db
    import klayout.lay as lay

    if not gds.is_file():
        raise SystemExit(f"picture: {gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if lyp is not None and lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()

    # hide all but the drawn layers
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(it, props)
        it.next()

    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"picture: {gds} holds no geometry")
    height_px = max(1, round(width_px * box.height() / box.width()))
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top))
    view.save_image(str(png), width_px, height_px)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1400)
    default_lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    parser.add_argument("--lyp", type=Path, default=default_lyp)
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.width, args.lyp)
    print(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
