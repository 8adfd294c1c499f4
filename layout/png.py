import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "driver.gds"
PNG = ROOT / "doc" / "driver.png"

# the view shows the layers that carry the floorplan, in plain colours, which also keeps the file small
SHOWN = [
    ("NWell", "31/0", 0xd0e8ff, 0),
    ("Activ", "1/0", 0x40a040, 0),
    ("GatPoly", "5/0", 0xd02020, 0),
    ("PolyRes", "128/0", 0x8000a0, 0),
    ("Metal1", "8/0", 0x2060d0, 5),
    ("Metal2", "10/0", 0xc08000, 5),
    ("Metal3", "30/0", 0x008080, 5),
    ("Metal5", "67/0", 0x808080, 5),
    ("MIM", "36/0", 0x804000, 5),
    ("TopMetal1", "126/0", 0xa04080, 5),
]

# optional overrides from the command line: klayout -zz -r layout/png.py -rd gds=... -rd png=...
gds = Path(globals().get("gds", GDS))
png = Path(globals().get("png", PNG))
pixels = int(globals().get("pixels", 1000))

if not gds.is_file():
    print(f"{gds}: no layout; run layout/driver.py first", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(str(gds), True)
view.clear_layers()
for name, source, colour, pattern in SHOWN:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
height = max(1, round(pixels * box.height() / box.width()))
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png), pixels, height, 1, 1, 0, box, False)
print(f"{png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}: {pixels} x {height} px, {png.stat().st_size // 1024} kB")
