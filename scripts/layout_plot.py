#!/usr/bin/env python3
"""Draw doc/core_layout.png from the built layouts of the drawn core; run with $PYTHON_EXE."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["khasm_ota", "khasm_pass", "khasm_rarray", "khasm_range"]
GAP = 10.0


def main():
    layers = Path(os.environ["KIT"]) / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    core = db.Layout()
    top = core.create_cell("khasm_core")
    x = 0.0
    for name in CELLS:
        gds = ROOT / "build" / "layout" / name / f"{name}.gds"
        if not gds.is_file():
            print(f"layout_plot: no layout at {gds}; run make layout", file=sys.stderr)
            return 1
        core.read(str(gds))
        cell = core.cell(name)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    with tempfile.TemporaryDirectory() as folder:
        merged = Path(folder) / "khasm_core.gds"
        core.write(str(merged))
        view = lay.LayoutView()
        view.load_layout(str(merged), True)
        view.load_layer_props(str(layers))
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.zoom_fit()
        view.save_image(str(ROOT / "doc" / "core_layout.png"), 1400, 420)
    return 0


if __name__ == "__main__":
    sys.exit(main())
