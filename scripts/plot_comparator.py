"""Generates doc/comparator.png, the drawn comparator as KLayout shows it, from build/comparator/comparator.gds (run with $PYTHON_EXE)."""

from plot_array import ROOT, render

LAYOUT = ROOT / "build/comparator/comparator.gds"
PICTURE = ROOT / "doc/comparator.png"

# n-well, diffusion and taps, poly, local interconnect, met1 to met4, MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


if __name__ == "__main__":
    render(LAYOUT, PICTURE, SHOWN, "comparator")
