#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def plot(gds, png, layers, size):
    if not os.path.isfile(gds):
        raise FileNotFoundError(gds)
    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if layers:
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, size, size)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/frontend.gds")
    parser.add_argument("--png", default="doc/plots/frontend_layout.png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    # The kit's layer colours, where the kit is installed
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    plot(args.gds, args.png, layers if os.path.isfile(layers) else None, args.size)
    print(f"wrote {args.png} from {args.gds}")


if __name__ == "__main__":
    sys.exit(main())
