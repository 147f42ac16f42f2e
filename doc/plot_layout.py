"""Writes doc/CELL.png for each drawn block from the GDS that `signoff extract` leaves in build/extracted.

    $PYTHON_EXE doc/plot_layout.py errtank_core errtank_var errtank_bank   (needs the klayout module)
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    for cell in sys.argv[1:]:
        gds = ROOT / "build" / "extracted" / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds}: missing, run signoff extract first")
        view = lay.LayoutView()
        view.load_layout(str(gds))
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(ROOT / "doc" / f"{cell}.png"), 640, 640)


if __name__ == "__main__":
    main()
