"""Generates doc/lna_core_layout.png from build/gds/lna_core.gds.

Run with a Python that has klayout ($PYTHON_EXE): python layout/plot_core.py [GDS] [PNG]
"""

import sys
from pathlib import Path

import klayout.lay as lay

# drawn layers shown, bottom to top: (layer, datatype, colour, dither pattern)
SHOWN = [
    (64, 20, 0xb0b0ff, 5), (65, 20, 0x00c000, 0), (65, 44, 0x80ff80, 0), (66, 20, 0xd00000, 0),
    (86, 20, 0xffa000, 5), (67, 20, 0xc080ff, 5), (68, 20, 0x0060ff, 5), (69, 20, 0xff40ff, 5),
    (70, 20, 0x00d0d0, 5), (89, 44, 0xa06000, 9), (71, 20, 0xffd000, 9), (72, 20, 0x808080, 9),
]


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png")
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.clear_layers()
    for layer, datatype, colour, pattern in SHOWN:
        shown = lay.LayerPropertiesNode()
        shown.source = f"{layer}/{datatype}@1"
        shown.fill_color = shown.frame_color = colour
        shown.dither_pattern = pattern
        view.insert_layer(view.end_layers(), shown)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 900, 900)


if __name__ == "__main__":
    main()
