# driverail_core layout plot

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# drawn layers shown, bottom to top
SHOWN = ["64/20", "65/20", "65/44", "66/20", "125/44", "67/20", "68/20", "69/20", "70/20"]
UPPER = ["71/20", "72/20"]


def main():
    parser = argparse.ArgumentParser(description="Plot the drawn core to a PNG.")
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/gds/driverail_core.gds"))
    parser.add_argument("out", type=Path, nargs="?", default=Path("doc/driverail_core_layout.png"))
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--upper", action="store_true", help="show met4 and met5 too")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # hide everything but the drawn layers
    shown = SHOWN + UPPER if args.upper else SHOWN
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(str(args.out), args.width, height)
    print(f"wrote {args.out}: {args.width} x {height} px, {args.out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
