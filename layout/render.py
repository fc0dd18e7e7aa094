# layout pictures

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# cell, picture and its height in pixels
PICTURES = {
    "booquad_gmcell": ("gmcell_layout.png", 1100),
    "booquad_gm2": ("gm2_layout.png", 900),
    "booquad_arrays": ("arrays_layout.png", 1000),
    "booquad_followers": ("followers_layout.png", 900),
    "booquad_tune_dac": ("tune_dac_layout.png", 800),
}

# layer, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 18), 0xe0d0a0, 5),
    ((64, 20), 0x90c090, 5),
    ((65, 20), 0x40a040, 0),
    ((65, 44), 0x307030, 0),
    ((66, 20), 0xd04040, 0),
    ((66, 13), 0xff9000, 0),
    ((67, 20), 0xa080d0, 9),
    ((68, 20), 0x4060ff, 10),
    ((69, 20), 0xc0c000, 11),
    ((89, 44), 0xe0a0a0, 5),
    ((70, 20), 0x00b0b0, 12),
    ((72, 20), 0x606060, 14),
    ((71, 20), 0xb000b0, 13),
]


def render(cell):
    name, height = PICTURES[cell]
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / name
    if not gds.exists():
        sys.exit(f"{gds} not found; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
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
    width = int(height * box.width() / box.height()) + 20
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB", flush=True)


def main(cells):
    unknown = [cell for cell in cells if cell not in PICTURES]
    if unknown or not cells:
        sys.exit(f"cells to render, from {', '.join(PICTURES)}; unknown: {', '.join(unknown)}")
    for cell in cells:
        render(cell)


if __name__ == "__main__":
    main(sys.argv[1:])
