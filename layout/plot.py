# lpf_core layout picture

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lpf_core.gds"
LAYERS = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "lpf_core_layout.png"
    print(f"plotting {GDS.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(out), 1400, 600)
    print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    main()
