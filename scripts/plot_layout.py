# ---------------------------------------------------------------------------
# plot_layout.py    picture of a layout from its GDS
# ---------------------------------------------------------------------------
# Generates doc/plots/rx_strobe_layout.png from build/layout/rx_strobe.gds,
# and doc/plots/logic_layout.png from the routed logic.
# Run with $PYTHON_EXE, which has the klayout module.

import argparse
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Metal5 straps and marker layers are left out, so the rows stay readable
HIDDEN = {(67, 0), (129, 0), (32, 0), (40, 0), (51, 0), (63, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/rx_strobe.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/rx_strobe_layout.png")
    parser.add_argument("--width", type=int, default=1800)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"{args.gds} is missing: run make layout first")

    view = pya.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype == 25:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    height = max(200, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
