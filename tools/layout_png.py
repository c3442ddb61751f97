"""Draw a GDS layout to a small PNG in the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Marker, implant and text layers hide the drawing at this scale
HIDDEN = {"ThickGateOx", "pSD", "nSD", "Substrate", "TEXT", "EXTBlock"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk_root, LAYER_PROPERTIES)
    if not os.path.exists(lyp):
        sys.exit(f"layout_png: no layer properties at {lyp}")

    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # Hide the layers without shapes and the marker layers
    layout = view.cellview(0).layout()
    used = {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes()
            if not layout.top_cell().bbox_per_layer(index).empty()}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        base = props.name.split(".")[0] if props.name else ""
        source = (props.source_layer, props.source_datatype)
        props.visible = source in used and base not in HIDDEN
        node.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box.enlarged(1, 1), False)
    print(f"layout_png: wrote {args.png} ({args.width} x {height}, {os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
