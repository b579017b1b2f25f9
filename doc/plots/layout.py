#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout.py: picture of the drawn core for the datasheet
# ---------------------------------------------------------------------------

# Writes doc/core_layout.png from build/layout/gibfold_core.gds (make layout).
# Run with a Python that has the klayout module ($PYTHON_EXE here).

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "layout" / "gibfold_core.gds"
LYP = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PNG = ROOT / "doc" / "core_layout.png"


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 960, 820)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
