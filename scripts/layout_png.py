import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH, HEIGHT = 1200, 500
GAP_UM = 40.0


def side_by_side(paths):
    """One layout holding the top cell of each GDS, left to right on a common bottom line."""
    layout = db.Layout()
    top = layout.create_cell("layout_png")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        layout.dbu = part.dbu
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(round(GAP_UM / layout.dbu))
    return layout


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py PNG GDS [GDS ...]")
    png = Path(sys.argv[1])
    paths = [Path(name) for name in sys.argv[2:]]
    for path in paths:
        if not path.is_file():
            sys.exit(f"layout_png: {path} is missing; run make gds first")

    view = lay.LayoutView()
    view.show_layout(side_by_side(paths), True)
    view.max_hier()

    # kit colours where the kit is installed, klayout's own otherwise
    try:
        view.load_layer_props(str(PROPS))
        view.add_missing_layers()
    except RuntimeError as error:
        print(f"layout_png: default colours, {error}", file=sys.stderr)

    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
