"""Draws doc/plots/cml_div2_layout.png from the built divider GDS."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "cml_div2.gds"
PNG = ROOT / "doc" / "plots" / "cml_div2_layout.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown and their colours: diffusion, poly, resistor poly, li, metal1 to metal4
COLOURS = {(65, 20): 0x3cb043, (66, 20): 0xd02020, (66, 13): 0xd02020, (67, 20): 0x9a6fd0,
           (68, 20): 0x2060e0, (69, 20): 0xe08a00, (70, 20): 0x00a0a0, (71, 20): 0x806000}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")

    # load the layout with the kit's colours
    print(f"reading {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # show the listed layers in their colours, half filled
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info is not None else None
        node.visible = key in COLOURS
        if node.visible:
            node.fill_color = COLOURS[key]
            node.frame_color = COLOURS[key]
            node.dither_pattern = 5
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # write a small PNG
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), 700, 900, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
