"""Generates doc/array.png, the drawn array as KLayout shows it, from build/array/cdac.gds (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build/array/cdac.gds"
PICTURE = ROOT / "doc/array.png"
SIZE_PX = 1000

# met1 shield, met2 tracks, met3 plates and trunks, MIM, met4 top plates
SHOWN = {(68, 20), (69, 20), (70, 20), (89, 44), (71, 20), (68, 44), (69, 44)}


def main():
    if not LAYOUT.exists():
        sys.exit(f"plot_array: no {LAYOUT}; run make array first")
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
