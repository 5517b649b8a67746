"""Picture of the routed logic from the GDS of a flow/run.tcl work folder."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("results", "asap7", "pll_ctrl", "base", "6_final.gds")

# routing layers of the asap7 GDS, lowest first, with their vias, and the cell boundary last
LAYERS = [
    ("M1", "19/0", 0x9e9e9e),
    ("M2", "20/0", 0x1f77b4),
    ("V2", "25/0", 0x0b3c5d),
    ("M3", "30/0", 0x2ca02c),
    ("V3", "35/0", 0x145214),
    ("M4", "40/0", 0xff7f0e),
    ("M5", "50/0", 0xd62728),
    ("M6", "60/0", 0x9467bd),
    ("M7", "70/0", 0xbcbd22),
    ("boundary", "235/0", 0x000000),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="work folder of flow/run.tcl")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    args = parser.parse_args(argv)

    gds = Path(args.work) / GDS
    if not gds.is_file():
        print(f"plot_layout: missing {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, source, color in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@1"
        node.fill_color = color
        node.frame_color = color
        # the boundary is drawn as an outline only, and the metals half-filled
        node.dither_pattern = 1 if name == "boundary" else 2
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)

    if not Path(args.png).is_file() or Path(args.png).stat().st_size == 0:
        print(f"plot_layout: no picture written to {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
