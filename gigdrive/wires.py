import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gigdrive import files, measure, spice
from gigdrive.files import FileError, shown
from gigdrive.measure import MeasureError
from gigdrive.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
GEOMETRY = ROOT / "build" / "gds" / "driver_wires.toml"
SCHEMATIC = ROOT / "cells" / "driver.spice"
OUTPUT = ROOT / "build" / "cells" / "driver_wires.spice"
LAYOUT_SOURCES = (ROOT / "design" / "driver.toml", ROOT / "layout" / "driver.py")
CELLS = ROOT / "cells"
BENCH = ROOT / "benches" / "sparam_return.sp"
KIT = "ihp-sg13g2"
SHEETS = Path(KIT) / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
GENERATOR = "gigdrive.wires"

CELL = "driver"
DUT = "xdut"
Q1 = re.compile(r"xq1_\d+", re.IGNORECASE)
HBT_DEVICE = "qnpn13g2"
BAR_METAL = "Metal1"
FINGER_METALS = ("Metal2", "Metal3")
FINGER_VIA = "Via2"

# The finger is cut into sections no longer than this for its ladder of
# Metal2, Metal3 and Via2; the error is far below the sheet values' digits.
STEP_UM = 0.05

BAR_FIELDS = ("left_um", "right_um", "width_um", "feed_um")
INSTANCE_FIELDS = ("instance", "tap_um", "finger")
FINGER_FIELDS = ("width_um", "metal2_um", "metal3_um", "emitter_um", "via2")

NETLISTS = ("schematic", "wires")
RECORD = "wires.json"
RUN_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WiresError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    width: float
    metal2: float
    metal3: float
    emitter: float
    vias: int


@dataclass
class Instance:
    name: str
    tap: float
    fingers: list


@dataclass
class Geometry:
    left: float
    right: float
    width: float
    feed: float
    instances: list


@dataclass
class Sheets:
    path: Path
    bar: float
    metal2: float
    metal3: float
    via: float


@dataclass
class Resistor:
    name: str
    ends: tuple
    ohms: float


class Fields:
    # each refusal names the file and the field
    def __init__(self, path):
        self.path = path

    def refuse(self, field, words):
        raise WiresError(f"{shown(self.path)}: {field} {words}")

    def table(self, table, field, keys):
        name = lambda key: f"{field}.{key}" if field else key
        if not isinstance(table, dict):
            self.refuse(field, "is not a table")
        for key in table:
            if key not in keys:
                self.refuse(name(key), "is not a field of the wire geometry")
        for key in keys:
            if key not in table:
                self.refuse(name(key), "is missing")
        return table

    def tables(self, value, field):
        if not isinstance(value, list) or not value or not all(isinstance(item, dict) for item in value):
            self.refuse(field, "is not a list of tables")
        return value

    def number(self, value, field):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.refuse(field, f"= {json.dumps(value)} is not a finite number")
        return float(value)

    def length(self, value, field, positive=False):
        number = self.number(value, field)
        if number < 0 or (positive and number == 0):
            self.refuse(field, f"= {value} is {'negative' if number < 0 else 'zero'}")
        return number

    def count(self, value, field):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.refuse(field, f"= {json.dumps(value)} is not a count")
        return value


def read_geometry(path=GEOMETRY):
    path = Path(path)
    try:
        text = files.read_text(path, "the wire geometry", shown)
    except FileError as error:
        raise WiresError(str(error)) from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WiresError(f"{shown(path)}: not TOML ({error})") from None
    fields = Fields(path)
    fields.table(table, "", ("base_bar", "q1"))

    # bar
    bar = fields.table(table["base_bar"], "base_bar", BAR_FIELDS)
    left = fields.number(bar["left_um"], "base_bar.left_um")
    right = fields.number(bar["right_um"], "base_bar.right_um")
    width = fields.length(bar["width_um"], "base_bar.width_um", positive=True)
    feed = fields.number(bar["feed_um"], "base_bar.feed_um")
    if right <= left:
        fields.refuse("base_bar.right_um", f"= {right:g} does not lie right of left_um = {left:g}")
    if not left <= feed <= right:
        fields.refuse("base_bar.feed_um", f"= {feed:g} lies off the bar")

    # instances and their fingers
    instances = []
    for index, entry in enumerate(fields.tables(table["q1"], "q1")):
        field = f"q1[{index}]"
        fields.table(entry, field, INSTANCE_FIELDS)
        name = entry["instance"]
        if not isinstance(name, str) or not Q1.fullmatch(name):
            fields.refuse(f"{field}.instance", f"= {json.dumps(name)} is not a Q1 instance name")
        if any(instance.name.lower() == name.lower() for instance in instances):
            fields.refuse(f"{field}.instance", f"= {json.dumps(name)} is given twice")
        tap = fields.number(entry["tap_um"], f"{field}.tap_um")
        if not left <= tap <= right:
            fields.refuse(f"{field}.tap_um", f"= {tap:g} lies off the bar")
        fingers = []
        for number, finger in enumerate(fields.tables(entry["finger"], f"{field}.finger")):
            where = f"{field}.finger[{number}]"
            fields.table(finger, where, FINGER_FIELDS)
            drawn = Finger(
                fields.length(finger["width_um"], f"{where}.width_um", positive=True),
                fields.length(finger["metal2_um"], f"{where}.metal2_um"),
                fields.length(finger["metal3_um"], f"{where}.metal3_um"),
                fields.length(finger["emitter_um"], f"{where}.emitter_um", positive=True),
                fields.count(finger["via2"], f"{where}.via2"),
            )
            if drawn.emitter > drawn.metal2:
                fields.refuse(f"{where}.emitter_um", f"= {drawn.emitter:g} lies beyond the Metal2 finger's {drawn.metal2:g}")
            fingers.append(drawn)
        instances.append(Instance(name, tap, fingers))
    return Geometry(left, right, width, feed, instances)


def sheets_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiresError(f"PDK_ROOT is not set, so the kit's sheet resistances ({SHEETS}) cannot be read")
    return Path(root) / SHEETS


def read_sheets(path=None):
    path = Path(path) if path else sheets_file()
    try:
        text = files.read_kit_text(path, "the kit's sheet resistances")
    except FileError as error:
        raise WiresError(str(error)) from None

    # CONDUCTOR and VIA entries, each with its fields in braces
    entries = {}
    for name, body in re.findall(r"^\s*(?:CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", text, re.MULTILINE):
        entries[name] = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))

    def value(name, key):
        if key not in entries.get(name, {}):
            raise WiresError(f"{path}: no {key} for {name}")
        text = entries[name][key]
        if not NUMBER.fullmatch(text) or not 0 < float(text) < math.inf:
            raise WiresError(f"{path}: {key} of {name} reads {text!r}, not a positive number")
        return float(text)

    metal2, metal3 = (value(metal, "RPSQ") for metal in FINGER_METALS)
    return Sheets(path, value(BAR_METAL, "RPSQ"), metal2, metal3, value(FINGER_VIA, "RPV"))


def bar_resistors(geometry, sheets, feed_node):
    # neighbouring taps on each side of the feed, then the feed to the nearest tap on each side
    ohms_per_um = sheets.bar / geometry.width
    taps = sorted((instance.tap, number) for number, instance in enumerate(geometry.instances, start=1))
    left = [tap for tap in taps if tap[0] < geometry.feed]
    right = [tap for tap in taps if tap[0] >= geometry.feed]
    resistors = []
    for side in (left, right):
        for (x1, first), (x2, second) in zip(side, side[1:]):
            resistors.append(Resistor(f"r_bar_{first}_{second}", (f"BAR_{first}", f"BAR_{second}"), ohms_per_um * (x2 - x1)))
    for x, number in ([left[-1]] if left else []) + ([right[0]] if right else []):
        resistors.append(Resistor(f"r_feed_{number}", (feed_node, f"BAR_{number}"), ohms_per_um * abs(x - geometry.feed)))
    for resistor in resistors:
        if resistor.ohms == 0:
            raise WiresError(f"{' and '.join(resistor.ends)} sit at one x on the base bar, which leaves no bar between them")
    return resistors


def finger_resistance(finger, sheets):
    # Metal2 and Metal3 from the strap, where both are at VSS, to their ends,
    # Via2 spread evenly where the two overlap, and the emitter's current
    # into Metal2 at the emitter's centre
    metal2 = sheets.metal2 / finger.width
    metal3 = sheets.metal3 / finger.width
    shared = min(finger.metal2, finger.metal3)
    if finger.vias == 0 or shared == 0:
        return metal2 * finger.emitter
    via_per_um = finger.vias / sheets.via / shared

    marks = sorted({0.0, finger.emitter, finger.metal2, finger.metal3})
    points = [0.0]
    for low, high in zip(marks, marks[1:]):
        steps = max(1, math.ceil((high - low) / STEP_UM))
        points += [low + (high - low) * step / steps for step in range(1, steps)] + [high]

    # the strap's points are ground, None
    nodes, size = {}, 0
    for rail, end in (("metal2", finger.metal2), ("metal3", finger.metal3)):
        nodes[rail, 0] = None
        for index in range(1, len(points)):
            if points[index] <= end:
                nodes[rail, index] = size
                size += 1
    matrix = np.zeros((size, size))

    def conductance(first, second, siemens):
        first, second = nodes[first], nodes[second]
        for node in (first, second):
            if node is not None:
                matrix[node, node] += siemens
        if first is not None and second is not None:
            matrix[first, second] -= siemens
            matrix[second, first] -= siemens

    for index in range(1, len(points)):
        step = points[index] - points[index - 1]
        for rail, per_um in (("metal2", metal2), ("metal3", metal3)):
            if (rail, index) in nodes:
                conductance((rail, index - 1), (rail, index), 1 / (per_um * step))
        if points[index] <= shared:
            # half of each section's vias at either end
            for end in (index - 1, index):
                conductance(("metal2", end), ("metal3", end), via_per_um * step / 2)

    emitter = nodes["metal2", points.index(finger.emitter)]
    current = np.zeros(size)
    current[emitter] = 1.0
    return float(np.linalg.solve(matrix, current)[emitter])


def parallel(values):
    return 1 / sum(1 / value for value in values)


def ohms_text(value):
    return f"{value:.6g}"


def ladder(netlist_text, source, geometry, sheets, geometry_path=GEOMETRY):
    try:
        read = spice.netlist(netlist_text, shown(source))
    except SpiceError as error:
        raise WiresError(str(error)) from None
    cell = read.subcircuits.get(CELL)
    if cell is None:
        raise WiresError(f"{shown(source)}: no subcircuit {CELL}")
    found = {instance.name.lower(): instance for instance in cell.instances if Q1.fullmatch(instance.name)}
    drawn = {instance.name.lower() for instance in geometry.instances}
    if set(found) != drawn:
        missing = sorted(drawn - set(found)) or sorted(set(found) - drawn)
        where = shown(source) if drawn - set(found) else shown(geometry_path)
        raise WiresError(
            f"{where} has no Q1 instance {missing[0]}; the ladder needs the schematic's instance names"
            " (signoff sim --schematic) and a layout of the same Q1"
        )
    if any(len(instance.nets) != 4 for instance in found.values()):
        raise WiresError(f"{shown(source)}: a Q1 instance has not the four nets of an npn13G2")
    feeds = {instance.nets[1] for instance in found.values()}
    returns = {instance.nets[2] for instance in found.values()}
    if len(feeds) != 1 or len(returns) != 1:
        raise WiresError(f"{shown(source)}: Q1's instances do not share one base net and one emitter net")
    feed, ground = feeds.pop(), returns.pop()

    # Q1's cards, bar and finger resistors in their place
    number = len(geometry.instances)
    bar_nodes = [f"BAR_{index + 1}" for index in range(number)]
    emitter_nodes = [f"EMITTER_{index + 1}" for index in range(number)]
    block = [f"* Q1 on its base bar and emitter fingers, ideal resistors in ohm, written by {GENERATOR}"]
    fingers = []
    for instance, bar, emitter in zip(geometry.instances, bar_nodes, emitter_nodes):
        card = found[instance.name.lower()]
        collector, _, _, *rest = card.nets
        params = " ".join(f"{key}={value}" for key, value in card.params)
        block.append(" ".join([card.name, collector, bar, emitter, *rest, card.model, params]).rstrip())
    for index, (instance, emitter) in enumerate(zip(geometry.instances, emitter_nodes)):
        for count, finger in enumerate(instance.fingers):
            ohms = finger_resistance(finger, sheets)
            fingers.append(Resistor(f"r_finger_{index + 1}_{count + 1}", (emitter, ground), ohms))
    bars = bar_resistors(geometry, sheets, feed)
    block += [f"{resistor.name} {' '.join(resistor.ends)} {ohms_text(resistor.ohms)}" for resistor in bars + fingers]

    lines = netlist_text.splitlines()
    dropped = set()
    for card in found.values():
        line = card.line - 1
        dropped.add(line)
        while line + 1 < len(lines) and lines[line + 1].lstrip().startswith("+"):
            line += 1
            dropped.add(line)
        if line + 1 < len(lines) and not lines[line + 1].strip():
            dropped.add(line + 1)
    first = min(card.line for card in found.values()) - 1
    kept = []
    for index, line in enumerate(lines):
        if index == first:
            kept += block + [""]
        if index not in dropped:
            kept.append(line)
    header = (
        f"* generated by {GENERATOR} from {shown(source)}, {shown(geometry_path)} and {sheets.path},"
        " a bench view that is never a signed-off cell"
    )
    text = "\n".join([header, *kept]) + "\n"

    # everything but Q1 must read back as the netlist writer left it
    others = lambda subcircuit: [
        (card.name, card.nets, card.model, card.params) for card in subcircuit.instances if card.name.lower() not in found
    ]
    try:
        rewritten = spice.netlist(text).subcircuits[CELL]
    except (SpiceError, KeyError):
        rewritten = None
    if (
        rewritten is None
        or others(rewritten) != others(cell)
        or len(rewritten.instances) != len(cell.instances)
        or len(rewritten.others) != len(cell.others) + len(bars) + len(fingers)
    ):
        raise WiresError(f"{shown(source)}: the cards of Q1 could not be taken apart from the rest of {CELL}")
    return text, bars, fingers


def summary(bars, fingers):
    # greatest bar resistance from the feed to a tap, along the ladder
    feed_node = next(resistor.ends[0] for resistor in bars if resistor.name.startswith("r_feed_"))
    reach = {feed_node: 0.0}
    pending = list(bars)
    while pending:
        resistor = next((item for item in pending if item.ends[0] in reach or item.ends[1] in reach), None)
        if resistor is None:
            break
        pending.remove(resistor)
        near, far = resistor.ends if resistor.ends[0] in reach else resistor.ends[::-1]
        reach[far] = reach[near] + resistor.ohms
    taps = [value for node, value in reach.items() if node != feed_node]
    per_instance = {}
    for resistor in fingers:
        per_instance.setdefault(resistor.ends[0], []).append(resistor.ohms)
    return {
        "bar_segment_greatest_ohm": max(resistor.ohms for resistor in bars),
        "bar_to_tap_least_ohm": min(taps),
        "bar_to_tap_greatest_ohm": max(taps),
        "finger_greatest_ohm": max(resistor.ohms for resistor in fingers),
        "emitter_greatest_ohm": max(parallel(values) for values in per_instance.values()),
    }


def write(path, text):
    path = Path(path)
    if path.resolve().is_relative_to(CELLS.resolve()):
        raise WiresError(f"{shown(path)}: the ladder is a bench view, written under build and never into cells")
    partial = path.with_name(f".{path.name}.partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise WiresError(f"{shown(path)}: cannot write the ladder netlist ({error.strerror})") from None


def build(schematic, geometry_path, sheets_path=None):
    # every input is read before anything is written
    geometry = read_geometry(geometry_path)
    sheets = read_sheets(sheets_path)
    try:
        text = spice.read_text(schematic)
    except SpiceError as error:
        raise WiresError(str(error)) from None
    return ladder(text, schematic, geometry, sheets, geometry_path), geometry


def figure_lines(values):
    return "\n".join(f"{name} = {value:.6g}" for name, value in values.items())


def netlist_command(arguments):
    (text, bars, fingers), _ = build(arguments.schematic, arguments.geometry, arguments.sheets)
    write(arguments.output, text)
    print(figure_lines(summary(bars, fingers)))


def bench_deck(title, header, netlist, instances):
    # the bench's own deck with the block's netlist, and Q1's currents printed after its op
    try:
        text = files.read_text(BENCH, "the bench", shown)
    except FileError as error:
        raise WiresError(str(error)) from None
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    operating = [index for index, line in enumerate(lines) if line.strip().lower() == "op" and control and index > control[0]]
    if not operating:
        raise WiresError(f"{shown(BENCH)}: no op line in its .control block, after which Q1's currents are printed")
    probes = [f"print {probe(name)}" for name in instances]
    lines[operating[0] + 1:operating[0] + 1] = probes
    lines[control[0] + 1:control[0] + 1] = ["set num_threads=1"]
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def probe(instance):
    return f"@q.{DUT}.{instance}.{HBT_DEVICE}[ic]".lower()


def simulate(folder, deck, instances, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=dict(environment, OMP_NUM_THREADS="1"),
            capture_output=True, text=True, errors="replace",
        )
    except OSError as error:
        raise WiresError(f"cannot start ngspice: {error.strerror}") from None
    log = folder / "run.log"
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise WiresError(f"ngspice failed on {folder / 'run.sp'}; see {log}")

    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name.strip().lower()] = value.strip()
    values = {}
    for name in ["gain_db", *(probe(instance) for instance in instances)]:
        if not NUMBER.fullmatch(printed.get(name, "")):
            raise WiresError(f"{log}: ngspice printed no number for {name}")
        values[name] = float(printed[name])
    try:
        k_min = measure.sparam_figures(folder / measure.SPARAM_FILE)["k_min"]
    except MeasureError as error:
        raise WiresError(str(error)) from None
    currents = {instance: values[probe(instance)] for instance in instances}
    return {"gain_db": values["gain_db"], "k_min": k_min, "currents": currents}


def spread(currents):
    least = min(currents, key=currents.get)
    greatest = max(currents, key=currents.get)
    mean = sum(currents.values()) / len(currents)
    return least, greatest, (currents[greatest] - currents[least]) / mean


def figures(runs, resistances):
    values = {}
    for name in NETLISTS:
        run = runs[name]
        least, greatest, relative = spread(run["currents"])
        values[f"{name}_gain_db"] = run["gain_db"]
        values[f"{name}_k_min"] = run["k_min"]
        values[f"{name}_q1_least_ma"] = run["currents"][least] * 1e3
        values[f"{name}_q1_greatest_ma"] = run["currents"][greatest] * 1e3
        values[f"{name}_q1_spread_percent"] = relative * 100
    for figure in ("gain_db", "k_min", "q1_least_ma", "q1_greatest_ma", "q1_spread_percent"):
        values[f"{figure}_difference"] = values[f"wires_{figure}"] - values[f"schematic_{figure}"]
    return values | resistances


def bench(environment):
    for name in RUN_VARIABLES:
        if not environment.get(name):
            raise WiresError(f"{name} is not set; the command runs as the wires bench of signoff")
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    if not folder.is_dir():
        raise WiresError(f"SIGNOFF_DIR {folder} is not a folder")
    for source in LAYOUT_SOURCES:
        if GEOMETRY.is_file() and GEOMETRY.stat().st_mtime < source.stat().st_mtime:
            raise WiresError(f"{shown(GEOMETRY)} is older than {shown(source)}; make layout writes it again")

    # every input is read before anything is written
    (text, bars, fingers), geometry = build(netlist, GEOMETRY)
    instances = [instance.name.lower() for instance in geometry.instances]
    corner = environment["SIGNOFF_CORNER"]
    ladder_path = folder / "wires" / "driver_wires.spice"
    decks = {
        name: bench_deck(f"driver S-parameters at {corner} on the board with l_return_max, {name} netlist", header, path, instances)
        for name, path in (("schematic", netlist), ("wires", ladder_path))
    }

    write(ladder_path, text)
    runs = {name: simulate(folder / name, deck, instances, environment) for name, deck in decks.items()}
    values = figures(runs, summary(bars, fingers))
    record = {
        "generated_by": GENERATOR,
        "corner": corner,
        "figures": values,
        "least": {name: spread(runs[name]["currents"])[0] for name in NETLISTS},
        "greatest": {name: spread(runs[name]["currents"])[1] for name in NETLISTS},
        "currents": {name: runs[name]["currents"] for name in NETLISTS},
        "resistors": {resistor.name: resistor.ohms for resistor in bars + fingers},
    }
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return values


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"wires: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None, environment=None):
    parser = Parser(prog="python -m gigdrive.wires")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("netlist", help="write the driver with Q1's base bar and emitter fingers as resistors")
    writing.add_argument("--schematic", type=Path, default=SCHEMATIC, help="netlist writer's output (default cells/driver.spice)")
    writing.add_argument("--geometry", type=Path, default=GEOMETRY, help="wire geometry written by layout/driver.py (default build/gds/driver_wires.toml)")
    writing.add_argument("--sheets", type=Path, help=f"the kit's sheet resistances (default $PDK_ROOT/{SHEETS})")
    writing.add_argument("--output", type=Path, default=OUTPUT, help="ladder netlist to write (default build/cells/driver_wires.spice)")
    commands.add_parser("run", help="the command of the wires bench, run by signoff in each corner's folder")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            netlist_command(arguments)
        else:
            print(figure_lines(bench(os.environ if environment is None else environment)))
    except WiresError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"wires: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
