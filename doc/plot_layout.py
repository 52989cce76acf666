import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
TOP = "amplifier"
SIZE = 1200  # pixels along the longer side

# DRAWN LAYERS
# Implants, hvi and the boundary cover whole devices and hide what lies under them.
SHOWN = {
    (64, 20),  # nwell
    (64, 18),  # dnwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (86, 20),  # rpm
    (79, 20),  # urpm
    (66, 44),  # licon1
    (67, 20),  # li1
    (67, 44),  # mcon
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
    (70, 44),  # via3
    (71, 20),  # met4
    (89, 44),  # capm
}


def main():
    parser = argparse.ArgumentParser(description="Draw the amplifier layout as a PNG.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/amplifier.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/amplifier_layout.png")
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"Error: no GDS at {args.gds}")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lyp = pdk / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        sys.exit(f"Error: no layer properties at {lyp}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()

    # top cell
    if layout.has_cell(TOP):
        cell = layout.cell(TOP)
    elif len(layout.top_cells()) == 1:
        cell = layout.top_cell()
        print(f"No cell {TOP} in {args.gds}, drawing {cell.name}", file=sys.stderr)
    else:
        sys.exit(f"Error: no cell {TOP} in {args.gds}")
    view.cellview(index).cell = cell

    # layers
    view.load_layer_props(str(lyp))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        layers.next()

    # image
    view.max_hier()
    extent = cell.dbbox()
    box = extent.enlarged(0.02 * max(extent.width(), extent.height()))
    scale = SIZE / max(box.width(), box.height())
    width, height = (max(1, round(side * scale)) for side in (box.width(), box.height()))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), width, height, 0, 2, 0, box, False)
    size = f"{extent.width():.1f} x {extent.height():.1f} um"
    print(f"{args.out}: {cell.name}, {size}, {width} x {height} px")


if __name__ == "__main__":
    main()
