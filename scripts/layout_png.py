import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH, HEIGHT = 1400, 700


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "insband_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "img" / "layout.png"
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} is missing; run make gds first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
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
