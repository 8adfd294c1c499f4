import re
import sys
from pathlib import Path
from xml.etree import ElementTree

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "driver.gds"
PNG = ROOT / "doc" / "driver.png"

# the view shows the layers that carry the floorplan, in plain colours, which also keeps the file small
SHOWN = [
    ("NWell", 0xd0e8ff, 0),
    ("Activ", 0x40a040, 0),
    ("GatPoly", 0xd02020, 0),
    ("PolyRes", 0x8000a0, 0),
    ("Metal1", 0x2060d0, 5),
    ("Metal2", 0xc08000, 5),
    ("Metal3", 0x008080, 5),
    ("Metal5", 0x808080, 5),
    ("MIM", 0x804000, 5),
    ("TopMetal1", 0xa04080, 5),
]

# optional overrides from the command line: klayout -zz -r layout/png.py -rd gds=... -rd png=...
gds = Path(globals().get("gds", GDS))
png = Path(globals().get("png", PNG))
pixels = int(globals().get("pixels", 1000))

if not gds.is_file():
    print(f"{gds}: no layout; run layout/driver.py first", file=sys.stderr)
    sys.exit(1)

# layer numbers as the kit's layer properties give them
if not pya.Technology.has_technology("sg13g2"):
    print("KLayout has no sg13g2 technology, so KLAYOUT_PATH does not name the kit's klayout folder", file=sys.stderr)
    sys.exit(1)
properties = Path(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
try:
    sources = {node.findtext("name"): node.findtext("source") for node in ElementTree.parse(properties).getroot().iter("properties")}
except (OSError, ElementTree.ParseError) as error:
    print(f"{properties}: cannot read the kit's layer properties ({error})", file=sys.stderr)
    sys.exit(1)
for name, _, _ in SHOWN:
    if not re.fullmatch(r"\d+/\d+", sources.get(f"{name}.drawing") or ""):
        print(f"{properties}: no layer {name}.drawing", file=sys.stderr)
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(str(gds), True)
view.clear_layers()
for name, colour, pattern in SHOWN:
    node = pya.LayerPropertiesNode()
    node.name = name
    node.source = sources[f"{name}.drawing"]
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
