# lpf_core layout picture

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lpf_core.gds"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def caption():
    # name the run: the script's commit, and whether the tree differed from it
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "layout", "cells"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"lpf_core, build/gds/lpf_core.gds from layout/lpf_core.py at {commit or 'no commit'}{' with local changes' if dirty else ''}"


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "lpf_core_layout.png"
    text = caption()
    print(f"plotting {GDS.relative_to(ROOT)}: {text}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # caption below the drawing, on the kit's text layer
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    label = db.DText(text, db.DTrans(box.left, box.bottom - 12.0))
    label.size = 8.0
    top.shapes(layout.layer(63, 63)).insert(label)
    node = lay.LayerPropertiesNode()
    node.source = "63/63"
    node.frame_color = node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "1")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(db.DBox(box.left - 5, box.bottom - 20, box.right + 5, box.top + 5))
    view.save_image(str(out), 1400, 620)
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}", flush=True)


if __name__ == "__main__":
    main()
