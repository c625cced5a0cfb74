import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

RUN = Path("results") / "sky130hd" / "rioma_ctrl" / "base"

# Routing layers only, by GDS layer and datatype, so that the cells' own shapes do not bury the wiring
SHOWN = {"67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "235/4"}


def plot(gds, png, size):
    if not gds.is_file():
        raise FileNotFoundError(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
    if layers.is_file():
        view.load_layer_props(str(layers))
    shown = 0
    for layer in view.each_layer():
        visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
        layer.visible = visible
        shown += visible
    if shown == 0:
        raise ValueError(f"{gds} shows none of the routing layers")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, size)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="the flow's work folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=800)
    arguments = parser.parse_args()
    gds = arguments.work / RUN / "6_final.gds"
    plot(gds, arguments.png, arguments.size)
    print(f"wrote {arguments.png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
