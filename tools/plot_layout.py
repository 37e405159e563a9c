import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn block from build/gds")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args(argv)

    for block in arguments.blocks:
        gds = ROOT / "build" / "gds" / f"{block}.gds"
        if not gds.is_file():
            print(f"missing {gds}: run make gds first", file=sys.stderr)
            return 1

        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(LAYER_PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
        height = max(120, round(arguments.width * box.height() / box.width()))
        out = ROOT / "doc" / f"layout_{block}.png"
        view.save_image(str(out), arguments.width, height)
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
