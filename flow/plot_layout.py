#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py         PNG of the routed logic block
# ---------------------------------------------------------------------------
# usage: $PYTHON_EXE flow/plot_layout.py GDS LYP PNG

import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 900

# Metal colours, solid fill
COLOURS = {
    "M1": 0xb0b0b0,
    "M2": 0x4a7fd4,
    "M3": 0xd45a5a,
    "M4": 0x4caf50,
    "M5": 0xe0a030,
    "M6": 0x9c5ac8,
    "M7": 0x30b0b0,
    "M8": 0x606060,
    "M9": 0x303030,
}


def main(argv):
    if len(argv) != 4:
        print("usage: plot_layout.py GDS LYP PNG", file=sys.stderr)
        return 2
    gds, lyp, png = argv[1:]
    for path in (gds, lyp):
        if not Path(path).is_file():
            print(f"plot_layout.py: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # Metal drawing layers only, named like "19 / 0 M1 drawing" in the lyp
    for layer in view.each_layer():
        words = layer.name.split()
        metal = len(words) == 5 and words[3] in COLOURS and words[4] == "drawing"
        layer.visible = metal
        if metal:
            layer.fill_color = COLOURS[words[3]]
            layer.frame_color = COLOURS[words[3]]
            layer.dither_pattern = 0

    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}, {WIDTH} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
