# capacitor arrays layout picture

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "booquad_arrays.gds"
PNG = ROOT / "doc" / "arrays_layout.png"

# layer, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0x90c090, 5),
    ((65, 20), 0x40a040, 0),
    ((65, 44), 0x307030, 0),
    ((66, 20), 0xd04040, 0),
    ((66, 13), 0xff9000, 0),
    ((67, 20), 0xa080d0, 9),
    ((68, 20), 0x4060ff, 10),
    ((69, 20), 0xc0c000, 11),
    ((70, 20), 0x00b0b0, 12),
    ((89, 44), 0xe0a0a0, 5),
    ((71, 20), 0xb000b0, 13),
    ((72, 20), 0x606060, 14),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} not found; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 1000
    width = int(height * box.width() / box.height()) + 20
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), width, height)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB", flush=True)


if __name__ == "__main__":
    main()
