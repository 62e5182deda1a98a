"""Picture of a drawn cell from its GDS, with the kit's KLayout layer colours"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (gds, layers):
        if not path.is_file():
            print(f"{path} does not exist", file=sys.stderr)
            return 1

    # load the layout and the kit's layer properties, and show every level of the hierarchy
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the picture's aspect ratio that of the cell
    box = view.active_cellview().cell.dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 0, 0, db.DBox(), True)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB, {box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
