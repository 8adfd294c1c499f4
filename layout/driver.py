import contextlib
import io
import math
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gigdrive.sizes import SIZES_FILE, SizesError, kit_parameters, load  # noqa: E402

# klayout -rd sizes=FILE -rd gds=FILE names other files, as the tests do
SIZES = Path(globals().get("sizes", SIZES_FILE))
GDS = Path(globals().get("gds", ROOT / "build" / "gds" / "driver.gds"))

# Q1's base bar and emitter fingers beside the layout, read by gigdrive.wires
WIRES = GDS.with_name(f"{GDS.stem}_wires.toml")

LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
          "Via4", "Metal5", "TopVia1", "TopMetal1", "NWell"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# rule names of each cut in the kit's technology file: size, space, the wide
# space with the row count past which it applies, and the enclosures by the
# layers on either side, of which the larger is kept on every side
CUT_RULES = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr", ("Cnt_c", "Cnt_d", "M1_c1")),
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr", ("V1_c1", "Mn_c1")),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c1", "Mn_c1")),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c1", "Mn_c1")),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c1", "Mn_c1")),
    "TopVia1": ("TV1_a", "TV1_b", None, None, ("TV1_c", "TV1_d")),
}

GRID = 0.005
RING = 3.0
TRACK = 0.5
TRACK_PITCH = 1.0
STUB = 0.3
FEED_GAP = 7.0
BASE_BAR = 1.2
EMITTER_FINGER = 1.6


def snap(value):
    return round(value / GRID) * GRID


class Cut:
    def __init__(self, rules, name):
        size, space, wide_space, wide_count, enclosures = CUT_RULES[name]
        self.size = rules.value(size)
        self.space = rules.value(space)
        self.wide_space = rules.value(wide_space) if wide_space else self.space
        self.wide_count = rules.value(wide_count) if wide_count else math.inf
        self.enclosure = max(rules.value(key) for key in enclosures)


class Rules:
    def __init__(self, path):
        self.path = path
        try:
            self.values = kit_parameters(path)
        except SizesError as error:
            raise LayoutError(str(error)) from None

    def value(self, key):
        number = self.values.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)):
            raise LayoutError(f"{self.path}: no rule value {key}")
        return number


class Kit:
    # layer numbers from the kit's layer properties, rule values from the
    # technology file that its PCells read
    def __init__(self):
        if not pya.Technology.has_technology("sg13g2"):
            raise LayoutError("KLayout has no sg13g2 technology, so KLAYOUT_PATH does not name the kit's klayout folder")
        properties = Path(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
        try:
            nodes = ElementTree.parse(properties).getroot().iter("properties")
        except (OSError, ElementTree.ParseError) as error:
            raise LayoutError(f"{properties}: cannot read the kit's layer properties ({error})") from None
        self.layers = {}
        for node in nodes:
            source = re.fullmatch(r"(\d+)/(\d+)", node.findtext("source") or "")
            if node.findtext("name") and source:
                self.layers[node.findtext("name")] = (int(source[1]), int(source[2]))
        for name in LAYERS:
            for purpose in ("drawing", "pin", "text") if name in METALS else ("drawing",):
                if f"{name}.{purpose}" not in self.layers:
                    raise LayoutError(f"{properties}: no layer {name}.{purpose}")

        try:
            import sg13g2_pycell_lib
        except ImportError as error:
            raise LayoutError(f"the kit's PCell library does not import ({error})") from None
        rules = Rules(Path(sg13g2_pycell_lib.__file__).parent / "sg13g2_tech.json")
        self.cuts = {name: Cut(rules, name) for name in CUT_RULES}


# The MOS rows are drawn from these tables and not from the netlist, so that
# LVS compares the layout with the netlist writer's output as two separate
# descriptions of one circuit. nMOS are (name, gate, drain, source) with the
# body on VSS, pMOS (name, gate, drain) with source and body on VCC. A sizes
# entry with a device count is drawn as a stack of that many abutting devices.
NMOS_ROW = [
    ("m_sense_diode", "SENSE", "SENSE", "VSS"),
    ("m_sense", "SENSE", "START", "VSS"),
    ("m_clear", "ENB", "START", "VSS"),
    ("m_start", "START", "PG", "VSS"),
    ("m_vbe_off", "ENB", "VBE", "VSS"),
    ("m_base_off", "ENB", "BASE", "VSS"),
    ("m_input_stack", "EN", "EN_INPUT", "VSS"),
    ("m_enable_n", "EN_INPUT", "ENI", "VSS"),
    ("m_inverter_n", "ENI", "ENB", "VSS"),
]
PMOS_ROW = [
    ("m_source", "PG", "VBE"),
    ("m_diode", "PG", "PG"),
    ("m_mirror", "PG", "REF"),
    ("m_sense_source", "PG", "SENSE"),
    ("m_pullup", "ENB", "START"),
    ("m_reference_off", "ENI", "PG"),
    ("m_input_p", "EN", "EN_INPUT"),
    ("m_enable_p", "EN_INPUT", "ENI"),
    ("m_inverter_p", "ENI", "ENB"),
]


class LayoutError(Exception):
    pass


def device_sizes(sizes):
    # a stack entry sizes its devices name_1 to name_N, one finger each
    expanded = {}
    for name, size in sizes.items():
        if "devices" in size:
            for index in range(1, size["devices"] + 1):
                expanded[f"{name}_{index}"] = {"w": size["w"], "l": size["l"], "ng": 1}
        else:
            expanded[name] = size
    return expanded


def transistors(sizes):
    # nMOS groups as (names from the bottom up, gate, top drain, bottom source)
    groups = []
    for name, gate, drain, source in NMOS_ROW:
        if source in ("VCC", "BASE"):
            raise LayoutError(f"{name} has source {source}, which the nMOS row has no route for")
        if gate in ("VCC", "VSS", "BASE") or drain == "VCC":
            raise LayoutError(f"{name} has gate {gate} and drain {drain}, which the bias cell has no route for")
        if "devices" in sizes[name]:
            names = [f"{name}_{index}" for index in range(sizes[name]["devices"], 0, -1)]
        elif sizes[name]["ng"] != 1:
            raise LayoutError(f"{SIZES}: [{name}] ng is {sizes[name]['ng']}, and the nMOS row draws one finger")
        else:
            names = [name]
        groups.append((names, gate, drain, source))
    for name, gate, drain in PMOS_ROW:
        if gate in ("VCC", "VSS", "BASE") or drain in ("VCC", "BASE"):
            raise LayoutError(f"{name} has gate {gate} and drain {drain}, which the bias cell has no route for")
    return groups, list(PMOS_ROW)


class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("driver")
        self.stubs = []

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*self.kit.layers[f"{name}.{purpose}"])

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.layer(name, purpose)).insert(box)
        return box

    def cuts(self, name, x1, y1, x2, y2):
        # cuts within the box, at least one, the wide space once both counts pass the kit's row count
        cut = self.kit.cuts[name]
        x1, y1 = math.ceil(x1 / GRID - 1e-6) * GRID, math.ceil(y1 / GRID - 1e-6) * GRID
        x2, y2 = math.floor(x2 / GRID + 1e-6) * GRID, math.floor(y2 / GRID + 1e-6) * GRID
        counts = [max(1, int((high - low + cut.space + 1e-6) // (cut.size + cut.space))) for low, high in ((x1, x2), (y1, y2))]
        space = cut.wide_space if min(counts) > cut.wide_count else cut.space
        counts = [max(1, int((high - low + space + 1e-6) // (cut.size + space))) for low, high in ((x1, x2), (y1, y2))]
        starts = []
        for (low, high), count in zip(((x1, x2), (y1, y2)), counts):
            spare = high - low - count * cut.size - (count - 1) * space
            starts.append(low + math.floor(spare / 2 / GRID + 1e-6) * GRID)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = starts[0] + i * (cut.size + space)
                y = starts[1] + j * (cut.size + space)
                self.box(name, x, y, x + cut.size, y + cut.size)
        return counts[0] * counts[1]

    def array(self, name, x1, y1, x2, y2):
        # cuts filling a metal box, the kit's enclosure in from its snapped edges
        inset = self.kit.cuts[name].enclosure
        return self.cuts(name, snap(min(x1, x2)) + inset, snap(min(y1, y2)) + inset,
                         snap(max(x1, x2)) - inset, snap(max(y1, y2)) - inset)

    def cut(self, name, x, y):
        half = self.kit.cuts[name].size / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def via(self, lower, x1, y1, x2, y2):
        # one cut layer between lower and the metal above, metals drawn on both sides
        index = METALS.index(lower)
        self.box(lower, x1, y1, x2, y2)
        self.box(METALS[index + 1], x1, y1, x2, y2)
        self.array(CUTS[index], x1, y1, x2, y2)

    def stack(self, lower, upper, x1, y1, x2, y2):
        for index in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[index], x1, y1, x2, y2)

    def tap(self, pcell, x1, y1, x2, y2):
        # the kit's tie strip under a Metal1 box of the same size
        self.place(pcell, {"w": um(x2 - x1), "l": um(y2 - y1)}, x1, y1)
        self.box("Metal1", x1, y1, x2, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2, "pin")
        text = pya.DText(net, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        self.top.shapes(self.layer(metal, "text")).insert(text)

    def variant(self, pcell, params, device):
        # A kit PCell given a parameter out of its range prints a line and draws
        # its own limit instead, and one that fails prints its traceback and
        # draws nothing. KLayout goes on in both cases, so anything a PCell
        # prints stops the layout.
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"{device}: SG13_dev has no PCell {pcell}")
        lines = [re.sub(r"\x1b\[[0-9;]*m", "", line).strip("\a \t") for line in printed.getvalue().splitlines()]
        lines = [line for line in lines if line]
        if lines or cell.is_empty():
            raise LayoutError(pcell_error(device, pcell, params, lines))
        return cell

    def place(self, pcell, params, x, y, rotation=0, device=None):
        device = device or f"{pcell} at x {x:g} y {y:g}"
        cell = self.variant(pcell, params, device)
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    def stub(self, net, x, y_from, y_to):
        # Metal3 riser from a Metal2 pad at y_from to a Metal2 track at y_to
        half = STUB / 2
        self.box("Metal3", x - half, min(y_from, y_to) - 0.2, x + half, max(y_from, y_to) + 0.2)
        for y in (y_from, y_to):
            self.via("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.stubs.append((net, x, min(y_from, y_to) - 0.2, max(y_from, y_to) + 0.2))

    def check_stubs(self):
        for i, (net, x, low, high) in enumerate(self.stubs):
            for other, x2, low2, high2 in self.stubs[i + 1:]:
                if net != other and abs(x - x2) < STUB + 0.5 and low < high2 + 0.3 and low2 < high + 0.3:
                    raise LayoutError(f"risers of {net} and {other} collide at x {x:.2f} and {x2:.2f}")


class Device:
    def __init__(self, drawing, cell, trans):
        self.drawing = drawing
        self.cell = cell
        self.trans = trans

    def boxes(self, name):
        layout = self.drawing.layout
        region = pya.Region(self.cell.begin_shapes_rec(self.drawing.layer(name)))
        region.merge()
        found = [polygon.bbox().to_dtype(layout.dbu).transformed(self.trans) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)


# the kit's words for a parameter that its PCell draws at a limit instead
PCELL_FIELDS = {"Width": "w", "Length": "l", "poly space": "ps", "Minimum one finger": "ng"}


def pcell_error(device, pcell, params, lines):
    given = " ".join(f"{key}={value}" for key, value in params.items())
    if not lines:
        return f"{device}: the kit's {pcell} PCell draws nothing for {given}"
    for words, field in PCELL_FIELDS.items():
        if lines[0].startswith(words):
            return f"{device} {field} is {params.get(field)}, and the kit's {pcell} PCell answers '{lines[0]}'"
    # a traceback ends with the exception
    return f"{device}: the kit's {pcell} PCell fails for {given} with '{lines[-1]}'"


def um(value):
    return f"{value:g}u"


def mos_params(size):
    return {"w": um(size["w"]), "l": um(size["l"]), "ng": size["ng"]}


def mos(drawing, kind, sizes, name, x, y):
    return drawing.place(kind, mos_params(sizes[name]), x, y, device=f"[{name}]")


def npn_terminals(device):
    strips = sorted(device.boxes("Metal1"), key=lambda box: box.center().y)
    emitter = device.boxes("Metal2")[0]
    return strips[0], emitter, strips[-1]


def resistor(drawing, kind, sizes, name, x, y, rotation=0):
    size = sizes[name]
    return drawing.place(kind, {"w": um(size["w"]), "l": um(size["l"])}, x, y, rotation, f"[{name}]")


def cmim(drawing, sizes, name, x, y):
    size = sizes[name]
    return drawing.place("cmim", {"w": um(size["w"]), "l": um(size["l"])}, x, y, device=f"[{name}]")


def channel(tracks, bottom):
    return {net: bottom + index * TRACK_PITCH + TRACK / 2 for index, net in enumerate(tracks)}


def row(drawing, sizes, name, x, y, count=None):
    devices = []
    for _ in range(sizes[name]["instances"] if count is None else count):
        device = drawing.place("npn13G2", {"Nx": sizes[name]["nx"]}, x, y, device=f"[{name}]")
        devices.append(device)
        x += device.bbox().width() + 1.0
    return devices


def emitter_fingers(devices):
    # one narrow finger for each 7.5 um of emitter, centred on its share
    fingers = []
    for device in devices:
        _, emitter, _ = npn_terminals(device)
        left = emitter.left
        while left < emitter.right - 0.5:
            right = min(left + 7.5, emitter.right)
            if emitter.right - right < 2.0:
                right = emitter.right
            centre = (left + right) / 2
            half = min(EMITTER_FINGER, right - left) / 2
            fingers.append((centre - half, centre + half, emitter.top))
            left = right + 0.6
    return fingers


def draw(kit, sizes, nmos_groups, pmos_rows):
    drawing = Drawing(kit)
    c_in, c_fb, c_ref = sizes["c_in"], sizes["c_feedback"], sizes["c_ref"]

    # floorplan
    gap = 6.0
    column = max(c_in["w"], c_ref["w"])
    x_left = RING + 3.0
    x_gap = x_left + column + gap / 2
    x_fb = x_left + column + gap
    y_caps = 40.0
    y_q = 20.0
    strap_top = 8.0

    # input, feedback and reference capacitors
    cap_in = cmim(drawing, sizes, "c_in", x_left, y_caps)
    caps_fb = []
    for index in range(c_fb["instances"]):
        caps_fb.append(cmim(drawing, sizes, "c_feedback", x_fb, y_caps + index * (c_fb["l"] + gap)))
    cap_ref = cmim(drawing, sizes, "c_ref", x_left, y_caps + c_in["l"] + gap)
    plate_in = cap_in.boxes("Metal5")[0]
    plates_fb = [cap.boxes("Metal5")[0] for cap in caps_fb]
    tops_fb = [cap.boxes("TopMetal1")[0] for cap in caps_fb]
    plate_fb = plates_fb[0] + plates_fb[-1]

    # feedback capacitors stacked, bottom plates joined at the left and top plates at the right
    for lower, upper in zip(plates_fb, plates_fb[1:]):
        drawing.box("Metal5", lower.left, lower.top - 1.0, lower.left + 10.0, upper.bottom + 1.0)
    for lower, upper in zip(tops_fb, tops_fb[1:]):
        drawing.box("TopMetal1", lower.right - 10.0, lower.top - 1.0, lower.right, upper.bottom + 1.0)
    plate_ref = cap_ref.boxes("Metal5")[0]

    # bottom plates of c_in and c_feedback joined as BASE
    bridge_top = y_caps + min(c_in["l"], c_fb["l"]) - 5.0
    drawing.box("Metal5", plate_in.right - 1.0, y_caps + 5.0, plate_fb.left + 1.0, bridge_top)

    # reference transistors beside Q1, all in one row and one orientation
    q_ref = row(drawing, sizes, "q_ref", x_fb, y_q)
    margin = x_fb - q_ref[0].bbox().left

    # Q1 in two halves with the base feed in the gap between them
    count = sizes["q1"]["instances"]
    if count < 2:
        raise LayoutError(f"Q1 has {count} instance, and the base feed needs one on each side of it")
    left = row(drawing, sizes, "q1", q_ref[-1].bbox().right + 1.3 + margin, y_q, (count + 1) // 2)
    gap_left = left[-1].bbox().right
    gap_right = gap_left + max(FEED_GAP, sizes["r_series"]["w"] + 3.0)
    right = row(drawing, sizes, "q1", gap_right + margin, y_q, count // 2)
    q1 = left + right

    # emitters to the VSS strap on narrow Metal2 and Metal3 fingers, which keep
    # their overlap with the base bar small
    for device in q1 + q_ref:
        _, emitter, _ = npn_terminals(device)
        drawing.box("Metal1", emitter.left, emitter.bottom, emitter.right, emitter.top)
    fingers = []
    for device in q1 + q_ref:
        # lengths from the top of the VSS strap, where Metal2 and Metal3 leave it
        _, emitter, _ = npn_terminals(device)
        drawn = []
        for finger_left, finger_right, top in emitter_fingers([device]):
            drawing.box("Metal2", finger_left, strap_top - 1.0, finger_right, top)
            drawing.box("Metal3", finger_left, strap_top - 1.0, finger_right, y_q + 0.55)
            vias = drawing.array("Via2", finger_left, strap_top - 1.0, finger_right, y_q + 0.55)
            drawn.append({"width_um": finger_right - finger_left, "metal2_um": top - strap_top + 1.0,
                          "metal3_um": y_q + 0.55 - strap_top + 1.0,
                          "emitter_um": emitter.center().y - strap_top + 1.0, "via2": vias})
        fingers.append(drawn)

    # Q1 collectors up to the RFOUT bar
    via1 = kit.cuts["Via1"]
    for device in q1:
        _, _, collector = npn_terminals(device)
        y = collector.center().y
        drawing.cuts("Via1", collector.left + via1.enclosure, y - via1.size / 2, collector.right - via1.enclosure, y + via1.size / 2)
    first_collector = npn_terminals(q1[0])[2]
    rfout_low = first_collector.center().y - 0.1
    rfout_top = y_q + 7.0

    # Q1 bases on one Metal1 bar just under the base strips, fed in the gap.
    # Straps down to a bus under the emitter fingers cost more base-emitter
    # capacitance than the bar's resistance costs gain.
    bar_high = npn_terminals(q1[0])[0].top
    bar_low = bar_high - BASE_BAR
    bar = drawing.box("Metal1", npn_terminals(q1[0])[0].left, bar_low, npn_terminals(q1[-1])[0].right, bar_high)

    # base resistor in the gap, QB at the top on the bar and BASE at the bottom
    # on a stack up to Metal5 that fills the gap
    r_series = resistor(drawing, "rppd", sizes, "r_series", (gap_left + gap_right) / 2 - sizes["r_series"]["w"] / 2,
                        bar_low - 0.53)
    series_base, series_bar = sorted(r_series.boxes("Metal1"), key=lambda box: box.bottom)
    feed_x1 = npn_terminals(left[-1])[1].right + 0.9
    feed_x2 = npn_terminals(right[0])[1].left - 0.9
    feed_low = strap_top + 1.0
    drawing.box("Metal1", feed_x1, feed_low, feed_x2, series_base.top)
    drawing.stack("Metal1", "Metal5", feed_x1, feed_low, feed_x2, series_base.bottom - 0.3)

    # feedback resistor right of the gap, on the RFOUT bar
    r_fb = resistor(drawing, "rppd", sizes, "r_feedback", gap_right + 5.0, rfout_top + 1.0)
    rfb_low, rfb_high = sorted(r_fb.boxes("Metal1"), key=lambda box: box.bottom)
    fb_x1, fb_x2 = rfb_high.left - 1.0, rfb_high.right + 1.0
    fb_y1, fb_y2 = rfb_high.bottom, rfb_high.top + 3.0

    width = max(plate_fb.right + 2.4, q1[-1].bbox().right + 3.0, rfb_low.right + 4.0) + RING
    drawing.box("Metal2", first_collector.left, rfout_low, width, rfout_top)
    drawing.box("Metal3", first_collector.left, rfout_low + 0.16, width, rfout_top)
    drawing.array("Via2", first_collector.left, y_q + 1.55, width - 0.45, rfout_top)
    drawing.pin("Metal3", "RFOUT", width - 2.0, rfout_low + 0.16, width, rfout_top)

    # BASE up on Metal5 over the bar and the RFOUT bar, then left under c_feedback
    # to its bottom plate, wide because every ohm ahead of r_series costs gain
    run_low, run_high = rfout_top + 1.0, plate_fb.bottom + 1.0
    drawing.box("Metal5", feed_x1, feed_low, feed_x2, run_high)
    drawing.box("Metal5", plate_fb.right - 30.0, run_low, feed_x2, run_high)

    # feedback resistor: RFOUT below, FB stack up to the top plate of c_feedback
    drawing.box("Metal1", rfb_low.left, rfout_top - 2.5, rfb_low.right, rfb_low.top)
    drawing.via("Metal1", rfb_low.left, rfout_top - 2.5, rfb_low.right, rfout_top - 0.5)
    drawing.stack("Metal1", "TopMetal1", fb_x1, fb_y1, fb_x2, fb_y2)
    top_fb = tops_fb[0]
    drawing.box("TopMetal1", top_fb.right - 4.0, fb_y1, fb_x2, max(fb_y2, top_fb.bottom + 4.0))

    # BASE stack under c_in for the ballast resistor
    base_x1, base_x2 = x_fb - 14.95, x_fb - 8.65
    base_y1, base_y2 = 9.5, 15.8
    drawing.box("Metal1", base_x1, base_y1, base_x2, base_y2)
    drawing.stack("Metal1", "Metal5", base_x1, base_y1, base_x2 - 0.6, base_y2 - 0.3)
    drawing.box("Metal5", base_x1, base_y1, base_x2 - 0.6, plate_in.bottom + 1.0)

    # ballast resistor from the BASE stack up to REF
    r_ballast = resistor(drawing, "rppd", sizes, "r_ballast", base_x1 + 2.0, 16.0)
    _, ballast_ref = sorted(r_ballast.boxes("Metal1"), key=lambda box: box.bottom)
    ref_high = 27.6
    drawing.box("Metal1", ballast_ref.left, ballast_ref.bottom, ballast_ref.right, ref_high)

    # reference base resistor, QREF joins the bases of the reference transistors
    r_ref_base = resistor(drawing, "rppd", sizes, "r_ref_base", x_fb - 6.0, 18.5)
    qref_pad, ref_pad = sorted(r_ref_base.boxes("Metal1"), key=lambda box: box.bottom)
    ref_terminals = [npn_terminals(device) for device in q_ref]
    first_base, last_base = ref_terminals[0][0], ref_terminals[-1][0]
    drawing.box("Metal1", qref_pad.left, qref_pad.bottom, first_base.left + 0.2, qref_pad.top)
    drawing.box("Metal1", first_base.left - 0.3, qref_pad.bottom, first_base.left + 0.2, first_base.top)
    drawing.box("Metal1", first_base.left, first_base.bottom, last_base.right, first_base.top)

    # REF line joins the ballast, r_ref_base and the reference collectors
    ref_low = ref_pad.bottom
    last_collector = ref_terminals[-1][2]
    drawing.box("Metal1", ballast_ref.left, ref_low, last_collector.center().x + 0.3, ref_high)
    for _, _, collector in ref_terminals:
        x = collector.center().x
        drawing.box("Metal1", x - 0.3, collector.bottom, x + 0.3, ref_high)

    # REF riser in the gap between the capacitor columns, tapped to the top plate of c_ref
    riser_x = x_gap
    drawing.stack("Metal1", "Metal3", riser_x - 0.8, ref_low, riser_x + 0.8, ref_high)
    ref_plate = cap_ref.boxes("TopMetal1")[0]
    tap_y = ref_plate.center().y
    drawing.stack("Metal3", "TopMetal1", riser_x - 1.2, tap_y - 1.2, riser_x + 1.2, tap_y + 1.2)
    drawing.box("TopMetal1", ref_plate.right - 4.0, tap_y - 3.0, riser_x + 1.2, tap_y + 3.0)

    # RFIN on the top plate of c_in
    in_plate = cap_in.boxes("TopMetal1")[0]
    in_y = in_plate.center().y
    drawing.box("TopMetal1", 0.0, in_y - 6.0, in_plate.left + 4.0, in_y + 6.0)
    drawing.pin("TopMetal1", "RFIN", 0.0, in_y - 6.0, 2.0, in_y + 6.0)

    # input shunt between the VSS ring and c_in, its RFIN end on a stack right under the pin
    shunt_x = RING + 1.0
    shunt_top = in_y + 2.5
    r_shunt = resistor(drawing, "rppd", sizes, "r_input_shunt", shunt_x, shunt_top - sizes["r_input_shunt"]["l"])
    shunt_vss, shunt_rfin = sorted(r_shunt.boxes("Metal1"), key=lambda box: box.bottom)
    drawing.stack("Metal1", "TopMetal1", shunt_x - 0.4, shunt_rfin.bottom, shunt_x + 0.9, shunt_rfin.bottom + 1.3)
    drawing.box("Metal1", RING - 0.5, shunt_vss.bottom, shunt_vss.right, shunt_vss.top)

    # bottom plate of c_ref to the VSS ring
    drawing.stack("Metal1", "Metal5", 0.5, plate_ref.bottom + 5.0, plate_ref.left + 1.0, plate_ref.top - 5.0)

    # bias cell over c_ref, the linearizer's room over c_feedback at the right
    linearizer = pya.DBox(width - RING - 63.0, plate_fb.top + 3.4, width - RING - 3.0, plate_fb.top + 63.4)
    bx = RING + 1.5
    by = max(plate_ref.top, plate_fb.top) + 2.4
    bias = draw_bias(drawing, sizes, nmos_groups, pmos_rows, bx, by, (riser_x, ref_low), plate_fb)
    if bias["right"] > linearizer.left - 2.0:
        raise LayoutError(f"the bias cell reaches x {bias['right']:.1f}, into the linearizer's room")
    height = max(bias["top"] + 2.0, linearizer.top + 2.0) + RING

    # VSS strap and the substrate ring
    drawing.box("Metal1", 0.0, 0.0, width, strap_top)
    drawing.stack("Metal1", "Metal3", 0.0, 0.0, width, strap_top - 1.0)
    drawing.tap("ptap1", 1.0, 3.5, width - 1.0, 4.5)
    drawing.pin("Metal2", "VSS", 0.0, 0.0, width, 3.0)
    for x1, y1, x2, y2 in ((0, 0, RING, height), (width - RING, 0, width, height), (0, height - RING, width, height)):
        drawing.box("Metal1", x1, y1, x2, y2)
    drawing.tap("ptap1", 1.0, 4.5, 2.0, height - 1.0)
    drawing.tap("ptap1", width - 2.0, 4.5, width - 1.0, height - 1.0)
    drawing.tap("ptap1", 2.0, height - 2.0, width - 2.0, height - 1.0)

    # VCC and EN leave the bias cell at the left and top edges
    drawing.box("Metal2", 0.0, bias["vcc"][0], bx + 2.0, bias["vcc"][1])
    drawing.pin("Metal2", "VCC", 0.0, bias["vcc"][0], 2.0, bias["vcc"][1])
    en_x, en_y = bias["en"]
    drawing.box("Metal3", en_x - 0.4, en_y, en_x + 0.4, height)
    drawing.pin("Metal3", "EN", en_x - 0.4, height - 2.0, en_x + 0.4, height)

    drawing.check_stubs()

    # LVS merges Q1's parallel instances and binds no name to a drawn device,
    # so the netlist writer's xq1_1 onwards are taken in drawing order, left half then right
    wires = {
        "base_bar": {"left_um": bar.left, "right_um": bar.right, "width_um": bar.height(),
                     "feed_um": series_bar.center().x},
        "q1": [{"instance": f"xq1_{index + 1}", "tap_um": npn_terminals(device)[0].center().x, "finger": fingers[index]}
               for index, device in enumerate(q1)],
    }
    return drawing, linearizer, wires


def draw_bias(drawing, sizes, nmos_groups, pmos_rows, bx, by, riser, plate_fb):
    riser_x, riser_low = riser
    # REF lowest for its riser from below, EN highest for the pin riser above
    nets = ["REF", "VBE", "PG"]
    ends = [(gate, drain, source) for _, gate, drain, source in nmos_groups]
    ends += [(gate, drain) for _, gate, drain in pmos_rows]
    for names in ends:
        nets += [net for net in names if net not in nets + ["EN", "BASE", "VSS", "VCC"]]
    tracks = channel(nets + ["EN"], by + 19.5)
    vss_high = by + 1.5
    ya = max(tracks.values()) + 2.75

    # diode transistors in the lower row, PTAT transistors above them
    diodes = row(drawing, sizes, "q_diode", bx + 4.5, by + 5.6)
    ptats = row(drawing, sizes, "q_ptat", bx + 4.5, by + 14.1)
    diode_ends = [npn_terminals(device) for device in diodes]
    ptat_ends = [npn_terminals(device) for device in ptats]

    # VBE: diode bases and collectors and the PTAT bases, joined on the left
    loop = diode_ends[0][0].left - 0.8
    drawing.box("Metal1", loop, diode_ends[0][0].bottom, diode_ends[-1][0].right, diode_ends[0][0].top)
    drawing.box("Metal1", loop, diode_ends[0][2].bottom, diode_ends[-1][2].right, diode_ends[0][2].top)
    drawing.box("Metal1", loop, ptat_ends[0][0].bottom, ptat_ends[-1][0].right, ptat_ends[0][0].top)
    drawing.box("Metal1", loop, diode_ends[0][0].bottom, loop + 0.4, ptat_ends[0][0].top)
    between = (diodes[0].bbox().top + ptats[0].bbox().bottom) / 2
    drawing.via("Metal1", loop - 0.05, between - 0.25, loop + 0.45, between + 0.25)
    drawing.stub("VBE", loop + 0.2, between, tracks["VBE"])
    for _, emitter, _ in diode_ends:
        drawing.box("Metal2", emitter.left, by + 0.2, emitter.right, emitter.top)

    # PTAT collectors to PG, emitters joined as EMB
    first_collector = ptat_ends[0][2]
    drawing.box("Metal1", first_collector.left, first_collector.bottom, ptat_ends[-1][2].right, first_collector.top)
    pg_x = first_collector.left + 2.0
    pad_y = ptats[0].bbox().top + 0.6
    drawing.box("Metal1", pg_x - 0.25, first_collector.bottom, pg_x + 0.25, pad_y + 0.25)
    drawing.via("Metal1", pg_x - 0.25, pad_y - 0.25, pg_x + 0.25, pad_y + 0.25)
    drawing.stub("PG", pg_x, pad_y, tracks["PG"])
    first_emitter = ptat_ends[0][1]
    drawing.box("Metal2", first_emitter.left, first_emitter.bottom, ptat_ends[-1][1].right, first_emitter.top)

    # r_ptat segments in series beside the diodes, EMB at the top one and VSS at the bottom one
    r_ptat = sizes["r_ptat"]
    seg_right = diodes[-1].bbox().right + 1.2 + r_ptat["l"] + 0.53
    segments = []
    for index in range(r_ptat["segments"]):
        y = by + 2.3 + (r_ptat["segments"] - 1 - index) * 1.6
        segment = resistor(drawing, "rsil", sizes, "r_ptat", seg_right, y, 90)
        segments.append(sorted(segment.boxes("Metal1"), key=lambda box: box.left))
    for index in range(len(segments) - 1):
        side = 1 if index % 2 == 0 else 0
        upper, lower = segments[index][side], segments[index + 1][side]
        drawing.box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
    emb = segments[0][0]
    drawing.box("Metal2", emb.left, emb.bottom, emb.right, first_emitter.top)
    drawing.via("Metal1", emb.left, emb.bottom, emb.right, emb.top)
    # the free end of the last segment is the side its upper jumper left open
    last = segments[-1][len(segments) % 2]
    drawing.box("Metal1", last.left, by, last.right, last.top)

    # nMOS row right of the REF riser and of the PTAT row
    yn = by + 4.0
    x = max(riser_x + 4.0, ptats[-1].bbox().right + 3.0)
    nmos_right = x
    # a drain on BASE goes last, where its Metal5 drop to c_feedback crosses no riser
    for names, gate, drain, source in sorted(nmos_groups, key=lambda group: group[2] == "BASE"):
        if source != "VSS":
            x += 1.0
        # a stack abuts, each device's source on the drain of the one below
        devices = []
        for name in names:
            device = mos(drawing, "nmos", sizes, name, x, yn)
            strips = device.boxes("Metal1")
            x += strips[-1].left - strips[0].left
            devices.append(device)
        # the strips between two gates are lengthened downwards to the Metal1 area of M1.d
        for device in devices[1:]:
            inner = device.boxes("Metal1")[0]
            drawing.box("Metal1", inner.left, inner.top - 0.6, inner.right, inner.top)
        source_strip = devices[0].boxes("Metal1")[0]
        drain_strip = devices[-1].boxes("Metal1")[-1]
        polys = [device.boxes("GatPoly")[0] for device in devices]
        poly = polys[0]
        active = devices[0].boxes("Activ")[0] + devices[-1].boxes("Activ")[0]
        drain_y = active.bottom - 1.0
        if source == "VSS":
            drawing.box("Metal1", source_strip.left, by, source_strip.right, source_strip.top)
        else:
            # a source off the rail goes down, then left of the gate riser, to its track
            source_x = active.left - 2.0
            drawing.box("Metal1", source_strip.left, drain_y - 0.13, source_strip.right, source_strip.top)
            drawing.box("Metal1", source_x - 0.25, drain_y - 0.25, source_strip.right, drain_y + 0.25)
            drawing.via("Metal1", source_x - 0.25, drain_y - 0.25, source_x + 0.25, drain_y + 0.25)
            drawing.stub(source, source_x, drain_y, tracks[source])
        # gate contact above the channel, then left, the gates of a stack on one poly bar
        gate_y = active.top + 0.48
        gate_x = poly.center().x
        for finger in polys:
            drawing.box("GatPoly", finger.left, finger.top - 0.1, finger.right, gate_y + 0.18)
        drawing.box("GatPoly", gate_x - 0.18, gate_y - 0.18, polys[-1].center().x + 0.18, gate_y + 0.18)
        drawing.cut("Cont", gate_x, gate_y)
        gate_pad_x = active.left - 1.0
        drawing.box("Metal1", gate_pad_x - 0.25, gate_y - 0.13, gate_x + 0.13, gate_y + 0.13)
        drawing.via("Metal1", gate_pad_x - 0.25, gate_y - 0.25, gate_pad_x + 0.25, gate_y + 0.25)
        drawing.stub(gate, gate_pad_x, gate_y, tracks[gate])
        # drain down, then right
        drain_x = active.right + 1.0
        drawing.box("Metal1", drain_strip.left, drain_y - 0.13, drain_strip.right, drain_strip.top)
        drawing.box("Metal1", drain_strip.left, drain_y - 0.25, drain_x + 0.25, drain_y + 0.25)
        if drain == "BASE":
            # this drain reaches the bottom plate of c_feedback on Metal5
            drawing.stack("Metal1", "Metal5", drain_x - 0.5, drain_y - 0.75, drain_x + 1.0, drain_y + 0.25)
            drawing.box("Metal5", drain_x - 0.5, plate_fb.top - 1.0, drain_x + 1.0, drain_y + 0.25)
        else:
            drawing.via("Metal1", drain_x - 0.25, drain_y - 0.25, drain_x + 0.25, drain_y + 0.25)
            drawing.stub(drain, drain_x, drain_y, tracks[drain])
        nmos_right = max(nmos_right, drain_x + 1.0)
        x = drain_x + 3.0

    # pMOS row: the common-gate group on PG, then the EN pair and the pull-up
    # devices that share a gate sit together on one gate bar
    order = list(dict.fromkeys(gate for _, gate, _ in pmos_rows))
    pmos_rows = sorted(pmos_rows, key=lambda entry: order.index(entry[1]))
    finger_high = max(sizes[name]["w"] / sizes[name]["ng"] for name, _, _ in pmos_rows)
    vcc_low = ya + finger_high + 0.8
    x = bx + 1.5
    gates = {}
    # a riser from the pMOS row down to its track only meets the nMOS risers that climb as high
    def busy(spot, net, spacing):
        low = tracks[net] - 0.2
        return abs(spot - riser_x) < spacing or any(
            other != net and abs(spot - place) < spacing and low < high + 0.3 for other, place, _, high in drawing.stubs)

    pmos_left = x
    for name, gate, drain in pmos_rows:
        # the REF riser climbs between two devices, never through one
        span = drawing.variant("pmos", mos_params(sizes[name]), f"[{name}]").dbbox().width() + 2.5
        if x < riser_x + 2.0 and x + span > riser_x - 2.0:
            x = riser_x + 2.0
        device = mos(drawing, "pmos", sizes, name, x, ya)
        strips = device.boxes("Metal1")
        active = device.boxes("Activ")[0]
        # gate fingers down to the gate bar below the channel
        for poly in device.boxes("GatPoly"):
            drawing.box("GatPoly", poly.left, ya - 0.78, poly.right, poly.bottom + 0.1)
            gates.setdefault(gate, []).append(poly)
        # sources up to the VCC bus, drains on a Metal2 bar
        drains = []
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                drawing.box("Metal1", strip.left, strip.top - 0.1, strip.right, vcc_low + 0.2)
            else:
                drains.append(strip)
        mid = ya + min(active.height() / 2, 1.0)
        for strip in drains:
            centre = strip.center().x
            drawing.box("Metal1", centre - 0.13, mid - 0.2, centre + 0.13, mid + 0.2)
            drawing.cut("Via1", centre, mid)
        left = drains[0].center().x - 0.15
        spot = drains[-1].center().x + 0.65
        while busy(spot, drain, 1.2):
            spot += 0.5
        drawing.box("Metal2", left, mid - 0.2, spot + 0.2, mid + 0.2)
        drawing.stub(drain, spot, mid, tracks[drain])
        x = max(active.right + 2.0, spot + 1.2)
    pmos_right = x

    # gate bars and their Metal1 buses, each to its track
    spans = {gate: (min(poly.left for poly in polys) - 0.2, max(poly.right for poly in polys) + 0.2)
             for gate, polys in gates.items()}
    for gate, polys in gates.items():
        left, right = spans[gate]
        drawing.box("GatPoly", left, ya - 0.78, right, ya - 0.40)
        for poly in polys:
            drawing.cut("Cont", poly.center().x, ya - 0.59)
        others = [span for other, span in spans.items() if other != gate]
        spot = riser_spot(left, right, lambda spot: not busy(spot, gate, 0.9), others)
        if spot is None:
            raise LayoutError(f"no room for the {gate} riser on its gate bus")
        spans[gate] = (min(left, spot - 0.25), max(right, spot + 0.25))
        drawing.box("Metal1", spans[gate][0], ya - 0.72, spans[gate][1], ya - 0.46)
        drawing.box("Metal1", spot - 0.25, ya - 1.6, spot + 0.25, ya - 0.46)
        drawing.via("Metal1", spot - 0.25, ya - 1.6, spot + 0.25, ya - 1.1)
        drawing.stub(gate, spot, ya - 1.35, tracks[gate])

    # n-well with its VCC tie strip
    vcc_high = vcc_low + 3.0
    drawing.box("NWell", pmos_left - 1.0, ya - 0.5, pmos_right, vcc_high + 0.4)
    drawing.box("Metal1", pmos_left - 0.5, vcc_low, pmos_right - 0.5, vcc_high)
    drawing.tap("ntap1", pmos_left, vcc_low + 0.4, pmos_right - 1.0, vcc_high - 0.4)
    drawing.stack("Metal1", "Metal2", bx, vcc_low, pmos_right - 0.5, vcc_high)

    # VSS bus of the bias cell, tied to the left ring
    right = max(nmos_right, segments[0][1].right) + 1.0
    drawing.box("Metal1", 0.0, by, right, vss_high)
    drawing.box("Metal2", 0.0, by, right, vss_high)
    drawing.array("Via1", 0.0, by, right, vss_high)
    drawing.tap("ptap1", RING + 0.5, by + 0.35, right - 0.5, by + 1.15)

    # EN climbs from its track to the top edge right of both rows
    en_x = max(nmos_right, pmos_right) + 1.0
    drawing.stub("EN", en_x, tracks["EN"], tracks["EN"])
    drawing.stubs.append(("EN", en_x, tracks["EN"], 1e6))

    # REF riser from the REF line to its track
    drawing.box("Metal3", riser_x - 0.8, riser_low, riser_x + 0.8, tracks["REF"] + 0.2)
    drawing.via("Metal2", riser_x - 0.25, tracks["REF"] - 0.25, riser_x + 0.25, tracks["REF"] + 0.25)
    drawing.stubs.append(("REF", riser_x, riser_low, tracks["REF"] + 0.2))

    # tracks
    for net, y in tracks.items():
        xs = [stub[1] for stub in drawing.stubs if stub[0] == net]
        if xs:
            drawing.box("Metal2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    return {"top": vcc_high + 0.4, "right": en_x + 0.4, "vcc": (vcc_low, vcc_high), "en": (en_x, tracks["EN"])}


def riser_spot(left, right, free, others):
    # on the gate bus first, then past either end of it for a bar too short to hold the riser
    steps = int((right - left - 0.6) / 0.25 + 1e-6) + 1 if right - left > 0.6 - 1e-6 else 0
    inside = [left + 0.3 + 0.25 * step for step in range(steps)]
    beyond = [right - 0.3 + 0.25 * step for step in range(1, 8)] + [left + 0.3 - 0.25 * step for step in range(1, 8)]
    for spot in inside + beyond:
        if free(spot) and all(spot + 0.55 <= low or spot - 0.55 >= high for low, high in others):
            return spot
    return None


def wires_text(wires):
    number = lambda value: f"{value:.4f}".rstrip("0").rstrip(".") if isinstance(value, float) else str(value)
    shown = lambda path: path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)
    lines = [f"# generated by layout/driver.py with {shown(GDS)} from {shown(SIZES)}, not to be edited by hand",
             "# x from the layout's origin, finger lengths and the emitter's centre from the top of the VSS strap, in um",
             "", "[base_bar]"]
    lines += [f"{key} = {number(value)}" for key, value in wires["base_bar"].items()]
    for instance in wires["q1"]:
        lines += ["", "[[q1]]", f'instance = "{instance["instance"]}"', f"tap_um = {number(instance['tap_um'])}"]
        for finger in instance["finger"]:
            lines += ["", "[[q1.finger]]"] + [f"{key} = {number(value)}" for key, value in finger.items()]
    return "\n".join(lines) + "\n"


def stop(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def main():
    try:
        sizes = load(SIZES)
        nmos_groups, pmos_rows = transistors(sizes)
        kit = Kit()
    except (SizesError, LayoutError) as error:
        stop(error)

    # a floorplan that does not close, or a PCell that refuses a size, follows from the sizes
    try:
        drawing, linearizer, wires = draw(kit, device_sizes(sizes), nmos_groups, pmos_rows)
    except LayoutError as error:
        stop(f"{SIZES}: {error}")

    # no time stamps, so that a rebuild of the same sizes gives the same file,
    # and the whole file or none under its name
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    partial = GDS.with_name(f".{GDS.name}.partial")
    wires_partial = WIRES.with_name(f".{WIRES.name}.partial")
    try:
        GDS.parent.mkdir(parents=True, exist_ok=True)
        drawing.layout.write(str(partial), options)
        wires_partial.write_text(wires_text(wires))
        partial.replace(GDS)
        wires_partial.replace(WIRES)
    except (OSError, RuntimeError) as error:
        for path in (partial, wires_partial):
            with contextlib.suppress(OSError):
                path.unlink()
        stop(f"{GDS}: cannot write the layout ({error.strerror if isinstance(error, OSError) else error})")
    box = drawing.top.dbbox()
    print(f"{GDS}: driver {box.width():.1f} x {box.height():.1f} um, "
          f"linearizer room {linearizer.width():.0f} x {linearizer.height():.0f} um at ({linearizer.left:.1f}, {linearizer.bottom:.1f})")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        # a fault of the script itself is one line too
        stop(f"{Path(__file__).name}: {type(error).__name__}: {error}")
