"""Generates doc/comparator.png, the drawn comparator as KLayout shows it, from build/comparator/comparator.gds (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build/comparator/comparator.gds"
PICTURE = ROOT / "doc/comparator.png"
SIZE_PX = 1000

# n-well, diffusion and taps, poly, local interconnect, met1 to met4, MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not LAYOUT.exists():
        sys.exit(f"plot_comparator: no {LAYOUT}; run make comparator first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), SIZE_PX, SIZE_PX)
    print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
