# Layout pictures

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def caption(cell):
    # name the run: the script's commit, and whether the tree differed from it
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "layout", "cells"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{cell}, build/gds/{cell}.gds from layout/{cell}.py at {commit or 'no commit'}{' with local changes' if dirty else ''}"


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "lpf_core"
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / f"{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds.relative_to(ROOT)} is missing; run make layout first")
    text = caption(cell)
    print(f"plotting {gds.relative_to(ROOT)}: {text}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # caption below the drawing, on the kit's text layer
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    # Scale the caption to the cell, so that it spans at most the cell's width
    box = top.dbbox()
    size = min(8.0, box.width() / (0.9 * len(text)))
    label = db.DText(text, db.DTrans(box.left, box.bottom - 1.5 * size))
    label.size = size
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
    margin = box.width() / 80
    frame = db.DBox(box.left - margin, box.bottom - 2.5 * size, box.right + margin, box.top + margin)
    view.zoom_box(frame)
    width = 1400 if box.width() > 200 else 900
    view.save_image(str(out), width, round(width * frame.height() / frame.width()))
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}", flush=True)


if __name__ == "__main__":
    main()
