"""Write a PNG of a GDS cell with the PDK's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)

    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not pathlib.Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}")
    if not layers.is_file():
        raise SystemExit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
