# Oscillator core layout plot
# Generates doc/vco_core_layout.png from build/layout/vco_core.gds (make layout-plot).

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_core_layout.png"
WIDTH_PX = 900

# drawn layers and their colours, lowest first
SHOWN = [
    ("Activ", 1, 0, 0x00c000), ("GatPoly", 5, 0, 0xd00000), ("Metal1", 8, 0, 0x3050ff),
    ("Metal2", 10, 0, 0xc0c000), ("Metal3", 30, 0, 0xb000b0), ("Metal4", 50, 0, 0x00b0b0),
    ("Metal5", 67, 0, 0x808080), ("MIM", 36, 0, 0xff8000), ("TopMetal1", 126, 0, 0xffd0a0),
    ("TopMetal2", 134, 0, 0xa0a0ff),
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout_plot: {GDS} is missing, run make layout first")
    print(f"layout_plot: reading {GDS}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour in SHOWN:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in (126, 134) else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0)
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, WIDTH_PX, height_px)
    print(f"layout_plot: wrote {PNG}, {WIDTH_PX} x {height_px} px, {os.path.getsize(PNG) // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
