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


def render(layout_path, picture, shown, target):
    """Saves a picture of the layout with only the shown (layer, datatype) pairs visible."""
    if not layout_path.exists():
        sys.exit(f"{Path(sys.argv[0]).stem}: no {layout_path}; run make {target} first")
    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), SIZE_PX, SIZE_PX)
    print(f"wrote {picture.relative_to(ROOT)}")


def main():
    render(LAYOUT, PICTURE, SHOWN, "array")

if __name__ == "__main__":
    main()
