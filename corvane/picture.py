"""Layout pictures for the documents."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (189, 4)}
OUTLINED = {(14, 0), (31, 0), (189, 4)}
HOLLOW = 1


def render(gds, png, layer_file, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_file))

    # show the drawn layers only, so pin and text purposes do not hide the wiring
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN or key == (8, 25)

        # draw implant and well as outlines, so the devices under them stay readable
        if key in OUTLINED:
            props.dither_pattern = HOLLOW
            props.width = 2
        view.set_layer_properties(layer, props)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a cell GDS to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    layer_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layer_file.is_file() or not Path(args.gds).is_file():
        sys.exit(f"picture: missing {layer_file if not layer_file.is_file() else args.gds}")
    render(args.gds, args.png, layer_file)


if __name__ == "__main__":
    main()
