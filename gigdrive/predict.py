import ast
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gigdrive import files
from gigdrive.files import FileError

KIT = "ihp-sg13g2"
MODELS = Path(KIT) / "libs.tech" / "ngspice" / "models"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
Z0 = 50.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?![\w.])")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}]+)")
FUNCTIONS = {"exp": math.exp, "log": math.log, "ln": math.log, "sqrt": math.sqrt, "abs": abs}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
COMPARISONS = {ast.Gt: lambda a, b: a > b, ast.Lt: lambda a, b: a < b, ast.GtE: lambda a, b: a >= b,
               ast.LtE: lambda a, b: a <= b, ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b}

# VBIC parameters of the npn13G2 card that the hand model reads
VBIC = ("tnom", "is", "nf", "tnf", "ea", "xis", "ibei", "nei", "xii", "eaie", "iben", "nen", "xin", "eane",
        "ikf", "vef", "ver", "re", "xre", "rbx", "rbi", "xrb", "rcx", "rci", "xrc", "rs", "xrs", "tf",
        "cje", "pe", "me", "aje", "wbe", "cbeo", "cjc", "pc", "mc", "ajc", "eaic", "cjep", "cbco",
        "cjcp", "ps", "ms", "ajs", "eais", "fc", "rth")
SMOOTHING = ("aje", "ajc", "ajs")
POSITIVE = ("is", "nf", "nei", "nen", "re", "rbx", "rbi", "rcx", "rci", "rs", "pe", "pc", "ps")

# r3_cmc parameters read from the resistor cards; the others stay at the model's defaults
R3_NEEDED = ("rsh", "xw", "rc", "tc1", "tc2", "tc1rc", "ca", "cp")
R3_DEFAULTS = {"tnom": 27.0, "xl": 0.0, "tc2rc": 0.0}
R3_UNMODELLED = ("nwxw", "wexw", "fdxwinf", "xlw", "rcw", "tc1w", "tc1l", "tc1wl", "tc2w", "tc2l", "tc2wl")


class PredictError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    iq1: float
    iref: float
    iptat: float
    icc: float


@dataclass(frozen=True)
class Point:
    ic: float
    ib: float
    vbei: float
    vbe: float
    vce: float
    temperature: float
    qb: float
    gm: float
    gpi: float
    parameters: dict


@dataclass(frozen=True)
class Line:
    number: int
    text: str
    parts: tuple


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def ptat_current(vt, nf, ratio, resistance):
    return nf * vt * math.log(ratio) / resistance


def transconductance(ic, nf, vt, ikf=0.0, qb=None, slope=0.0):
    # qb = q1 + Ic/IKF follows from VBIC's qb = (q1 + sqrt(q1^2 + 4 q2)) / 2, and
    # slope is dq1/dVbei, the reverse Early term of the base-emitter depletion charge
    knee = ic / ikf if ikf > 0 else 0.0
    qb = 1.0 + knee if qb is None else qb
    return ic * (qb / (nf * vt) - slope) / (qb + knee)


def depletion(voltage, potential, grading, fc):
    # normalized charge and capacitance of VBIC's junction with AJ <= 0, the
    # SPICE form that goes linear past fc times the built-in potential
    edge = fc * potential
    if voltage <= edge:
        charge = potential * (1 - (1 - voltage / potential) ** (1 - grading)) / (1 - grading)
        return charge, (1 - voltage / potential) ** -grading
    above = voltage - edge
    factor = (1 - fc) ** (-1 - grading)
    charge = potential * (1 - factor * (1 - fc) ** 2) / (1 - grading)
    charge += above * (1 - fc + 0.5 * grading * above / potential) * factor
    return charge, (1 - fc + grading * above / potential) * factor


def built_in(potential, energy, t_nominal, t_device):
    # VBIC's mapping of a junction potential to the device temperature
    vt = thermal_voltage(t_device)
    ratio = (t_device + KELVIN) / (t_nominal + KELVIN)
    intrinsic = 2 * (vt / ratio) * math.log(math.exp(0.5 * potential * ratio / vt) - math.exp(-0.5 * potential * ratio / vt))
    mapped = intrinsic * ratio - 3 * vt * math.log(ratio) - energy * (ratio - 1)
    return mapped + 2 * vt * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-mapped / vt))))


# expressions

def evaluate(text, scope, where):
    source = text.strip().strip("'").strip().lower()
    if source.startswith("{") and source.endswith("}"):
        source = source[1:-1]
    source = NUMBER.sub(lambda match: repr(float(match[1]) * SCALE.get(match[2] or "", 1.0)), source)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise PredictError(f"{where} reads {text.strip()!r}, not an expression") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise PredictError(f"{where} uses {node.id}, which is not defined there")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARISONS:
            return float(COMPARISONS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and len(node.args) == 1 and not node.keywords):
            return FUNCTIONS[node.func.id](value(node.args[0]))
        raise PredictError(f"{where} reads {text.strip()!r}, which holds more than numbers, names and arithmetic")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError, ValueError):
        raise PredictError(f"{where} reads {text.strip()!r}, which has no finite value") from None
    if isinstance(result, complex) or not math.isfinite(result):
        raise PredictError(f"{where} reads {text.strip()!r}, which has no finite value")
    return result


def assignments(line, skip=0):
    # name, expression and file line of each assignment after the card's first skip words
    found = []
    last = len(line.parts) - 1
    opened = False
    for index, (number, text) in enumerate(line.parts):
        if index == 0 and skip:
            words = text.split(None, skip)
            text = words[skip] if len(words) > skip else ""
            opened = text.startswith("(")
            text = text[1:] if opened else text
        if index == last and opened and text.endswith(")"):
            text = text[:-1]
        found.extend((match[1].lower(), match[2], number) for match in ASSIGNMENT.finditer(text))
    return found


def define(scope, pairs, path, overrides=None):
    for name, text, number in pairs:
        if overrides and name in overrides:
            scope[name] = overrides[name]
        else:
            scope[name] = evaluate(text, scope, f"{path}, line {number}: parameter {name}")


# kit files

def kit_lines(path):
    try:
        text = files.read_kit_text(path, "the kit's model file")
    except FileError as error:
        raise PredictError(str(error)) from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PredictError(f"{path}, line {number}: continuation with nothing to continue")
            joined = lines[-1]
            lines[-1] = Line(joined.number, f"{joined.text} {stripped[1:]}", joined.parts + ((number, stripped[1:]),))
        else:
            lines.append(Line(number, stripped, ((number, stripped),)))
    return lines


def section(path, name, field, value):
    inside = None
    for line in kit_lines(path):
        words = line.text.lower().split()
        if words[0] == ".lib" and len(words) == 2 and words[1] == name:
            inside = []
        elif words[0] == ".endl" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(line)
    raise PredictError(f"{path}: no section {name} for the corner's {field} {value!r}")


def corner_scope(path, name, field, value):
    # the corner's .param values and the model file its section includes
    scope = {}
    included = None
    for line in section(path, name, field, value):
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".param":
            define(scope, assignments(line, 1), path)
        elif keyword == ".include" and len(words) == 2:
            included = path.parent / words[1].strip("'\"")
    if included is None:
        raise PredictError(f"{path}: section {name} includes no model file")
    return scope, included


def subcircuit(path, name):
    inside = None
    for line in kit_lines(path):
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = []
        elif keyword == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(line)
    raise PredictError(f"{path}: no subcircuit {name}")


def model_line(lines, path, name):
    for line in lines:
        words = line.text.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == name.lower():
            return assignments(line, 3)
    raise PredictError(f"{path}: no .model {name}")


def element_line(lines, path, name, owner):
    for line in lines:
        if line.text.split()[0].lower() == name.lower():
            return assignments(line)
    raise PredictError(f"{path}: subcircuit {owner} has no element {name}")


def evaluated(pairs, scope, path, owner, names=None):
    given = {name: (text, number) for name, text, number in pairs}
    if names is not None:
        needed(given, names, path, owner)
    return {name: evaluate(text, scope, f"{path}, line {number}: parameter {name} of {owner}")
            for name, (text, number) in given.items() if names is None or name in names}


def model_name(lines, path, letter, owner):
    # the model of the subcircuit's first element of that letter, its last word before the parameters
    for line in lines:
        words = line.text.split()
        if words[0].lower().startswith(letter):
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split > 2:
                return words[split - 1]
    raise PredictError(f"{path}: subcircuit {owner} has no {letter.upper()} element with a model")


def parameters_line(lines):
    for line in lines:
        if line.text.split()[0].lower() == ".param":
            yield assignments(line, 1)


def needed(table, names, path, owner):
    for name in names:
        if name not in table:
            raise PredictError(f"{path}: {owner} has no parameter {name}")


# corners and sizes

def checked_corner(corner):
    if not isinstance(corner, Mapping):
        raise PredictError(f"corner: {corner!r} is not a table with name, process, hbt, res, cap, vdd and temp")
    name = corner.get("name")
    if not isinstance(name, str) or not name:
        raise PredictError(f"corner: name is {name!r}, not a corner name")
    checked = {"name": name}
    process = corner.get("process")
    if process not in PROCESSES:
        raise PredictError(f"corner {name}: process is {process!r}, not one of {', '.join(PROCESSES)}")
    checked["process"] = process

    # signoff runs a corner that names no HBT, RES or CAP case at typ
    for field in ("hbt", "res", "cap"):
        value = corner.get(field, "typ")
        if not isinstance(value, str) or not re.fullmatch(r"[a-z0-9_]+", value):
            raise PredictError(f"corner {name}: {field} is {value!r}, not a case name such as typ, bcs or wcs")
        checked[field] = value
    for field, low, unit in (("vdd", 0.0, "a supply in volts"), ("temp", -KELVIN, "a temperature in degrees C")):
        value = corner.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
            raise PredictError(f"corner {name}: {field} is {value!r}, not {unit}")
        checked[field] = float(value)
    return checked


def size(sizes, device, field):
    try:
        value = sizes[device][field]
    except (KeyError, TypeError):
        raise PredictError(f"sizes: [{device}] {field} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PredictError(f"sizes: [{device}] {field} is {value!r}, not a positive number")
    return value


def models_folder(kit_root):
    root = Path(kit_root)
    if not (root / KIT).is_dir():
        raise PredictError(f"{root}: kit root holds no {KIT}")
    return root / MODELS


# devices

class Kit:
    def __init__(self, kit_root, corner):
        self.corner = checked_corner(corner)
        folder = models_folder(kit_root)
        self.hbt = Transistors(folder / "cornerHBT.lib", self.corner)
        self.resistors = Resistors(folder / "cornerRES.lib", self.corner)
        self.capacitors = Capacitors(folder / "cornerCAP.lib", self.corner)


class Transistors:
    def __init__(self, path, corner):
        name = f"hbt_{corner['hbt']}"
        self.corner_values, self.path = corner_scope(path, name, "hbt", corner["hbt"])
        self.ambient = corner["temp"]
        self.lines = subcircuit(self.path, "npn13G2")
        self.cards = {}

    def card(self, nx):
        if nx not in self.cards:
            self.cards[nx] = Card(self, nx)
        return self.cards[nx]


class Card:
    def __init__(self, transistors, nx):
        path = transistors.path
        scope = dict(transistors.corner_values, temper=transistors.ambient)
        for pairs in parameters_line(transistors.lines):
            define(scope, pairs, path, overrides={"nx": float(nx)})
        model = model_line(transistors.lines, path, model_name(transistors.lines, path, "q", "npn13G2"))
        table = evaluated(model, scope, path, "the npn13G2 card")
        needed(table, VBIC, path, "the npn13G2 card")
        for name in SMOOTHING:
            if table[name] > 0:
                raise PredictError(f"{path}: the npn13G2 card's {name} is {table[name]:g}; only the linear form past fc "
                                   "(aj at most 0) is modelled")
        for name in POSITIVE:
            if table[name] <= 0:
                raise PredictError(f"{path}: the npn13G2 card's {name} is {table[name]:g}, not positive")
        if table.get("nkf", 0.5) != 0.5:
            raise PredictError(f"{path}: the npn13G2 card's nkf is {table['nkf']:g}; only 0.5 is modelled")

        # the subcircuit's substrate network below the transistor's substrate node
        for element, field in (("rsub", "r"), ("csub", "c")):
            found = evaluated(element_line(transistors.lines, path, element, "npn13G2"), scope, path, f"element {element}", (field,))
            table[element] = found[field]
        self.nominal = table
        self.mapped = {}

    def at(self, celsius):
        key = round(celsius, 12)
        if key not in self.mapped:
            self.mapped[key] = self.map(celsius)
        return self.mapped[key]

    def map(self, celsius):
        # VBIC's temperature mapping, as ngspice applies it to the card
        p = dict(self.nominal)
        nominal = p["tnom"]
        vt = thermal_voltage(celsius)
        ratio = (celsius + KELVIN) / (nominal + KELVIN)

        def saturation(current, exponent, energy, emission):
            return current * (ratio ** exponent * math.exp(-energy * (1 - ratio) / vt)) ** (1 / emission)

        p["is"] = saturation(p["is"], p["xis"], p["ea"], self.nominal["nf"])
        p["ibei"] = saturation(p["ibei"], p["xii"], p["eaie"], p["nei"])
        p["iben"] = saturation(p["iben"], p["xin"], p["eane"], p["nen"])
        p["nf"] = p["nf"] * (1 + (celsius - nominal) * p["tnf"])
        p["re"] *= ratio ** p["xre"]
        p["rbx"] *= ratio ** p["xrb"]
        p["rbi"] *= ratio ** p["xrb"]
        p["rcx"] *= ratio ** p["xrc"]
        p["rci"] *= ratio ** p["xrc"]
        p["rs"] *= ratio ** p["xrs"]
        for potential, energy, capacitances, grading in (("pe", "eaie", ("cje",), "me"),
                                                         ("pc", "eaic", ("cjc", "cjep"), "mc"),
                                                         ("ps", "eais", ("cjcp",), "ms")):
            hot = built_in(p[potential], p[energy], nominal, celsius)
            for capacitance in capacitances:
                p[capacitance] *= (p[potential] / hot) ** p[grading]
            p[potential] = hot
        return p


class Resistors:
    def __init__(self, path, corner):
        name = f"res_{corner['res']}"
        self.corner_values, self.path = corner_scope(path, name, "res", corner["res"])
        self.ambient = corner["temp"]
        self.subcircuits = {}

    def lines(self, kind):
        if kind not in self.subcircuits:
            self.subcircuits[kind] = subcircuit(self.path, kind)
        return self.subcircuits[kind]

    def value(self, kind, width_um, length_um):
        return self.element(kind, width_um, length_um)[0]

    def element(self, kind, width_um, length_um):
        # resistance and the fixed capacitance to the body at each end
        path = self.path
        lines = self.lines(kind)
        scope = dict(self.corner_values)
        for pairs in parameters_line(lines):
            define(scope, pairs, path, overrides={"w": width_um * 1e-6, "l": length_um * 1e-6})
        model = model_name(lines, path, "n", kind)
        instance = next(line for line in lines if line.text.split()[0].lower().startswith("n"))
        geometry = evaluated(assignments(instance), scope, path, f"the {kind} instance", ("l", "w", "a1", "a2", "p1", "p2"))
        table = evaluated(model_line(lines, path, model), scope, path, f"the {model} card")
        needed(table, R3_NEEDED, path, f"the {model} card")
        for name in R3_UNMODELLED:
            if table.get(name, 0.0) != 0.0:
                raise PredictError(f"{path}: the {model} card's {name} is {table[name]:g}, which is not modelled")
        p = dict(R3_DEFAULTS, **table)

        # body on the effective width, one contact resistance at each end
        width = geometry["w"] * 1e6 + p["xw"]
        length = geometry["l"] * 1e6 + p["xl"]
        if width <= 0 or length <= 0:
            raise PredictError(f"{path}: {kind} has an effective width of {width:g} um and length of {length:g} um")
        rise = self.ambient - p["tnom"]
        body = p["rsh"] * length / width * (1 + rise * (p["tc1"] + rise * p["tc2"]))
        contacts = 2 * p["rc"] * (1 + rise * (p["tc1rc"] + rise * p["tc2rc"]))
        ends = tuple(p["ca"] * geometry[f"a{end}"] * 1e12 + p["cp"] * geometry[f"p{end}"] * 1e6 for end in (1, 2))
        return body + contacts, ends


class Capacitors:
    def __init__(self, path, corner):
        name = f"cap_{corner['cap']}"
        self.corner_values, self.path = corner_scope(path, name, "cap", corner["cap"])
        self.ambient = corner["temp"]
        self.lines = subcircuit(self.path, "cap_cmim")
        model = model_line(kit_lines(self.path), self.path, "cmim_core")
        self.model = evaluated(model, self.corner_values, self.path, "the cmim_core card", ("cj", "cjsw", "tc1", "tc2", "tnom"))

    def element(self, width_um, length_um):
        # series resistance and capacitance of one cap_cmim
        path = self.path
        scope = dict(self.corner_values)
        for pairs in parameters_line(self.lines):
            define(scope, pairs, path, overrides={"w": width_um * 1e-6, "l": length_um * 1e-6})
        resistance = evaluated(element_line(self.lines, path, "r1", "cap_cmim"), scope, path, "element r1", ("r",))["r"]
        plate = evaluated(element_line(self.lines, path, "c1", "cap_cmim"), scope, path, "element c1", ("w", "l"))
        width, length = plate["w"], plate["l"]
        p = self.model
        rise = self.ambient - p["tnom"]
        capacitance = p["cj"] * width * length + 2 * p["cjsw"] * (width + length)
        return resistance, capacitance * (1 + rise * (p["tc1"] + rise * p["tc2"]))

    def value(self, width_um, length_um):
        return self.element(width_um, length_um)[1]


# operating points

def operating(card, ic, vce, ambient, heating=True):
    temperature = ambient
    for _ in range(100):
        p = card.at(temperature)
        vt = thermal_voltage(temperature)
        knee = ic / p["ikf"] if p["ikf"] > 0 else 0.0
        vbei = p["nf"] * vt * math.log(ic / p["is"] + 1)
        for _ in range(100):
            q1, slope = early(p, vbei, vbei - vce)
            qb = q1 + knee
            following = p["nf"] * vt * math.log(ic * qb / p["is"] + 1)
            if abs(following - vbei) < 1e-13:
                break
            vbei = following
        ideal = p["ibei"] * math.exp(vbei / (p["nei"] * vt))
        leaky = p["iben"] * math.exp(vbei / (p["nen"] * vt))
        ib = ideal + leaky - p["ibei"] - p["iben"]
        vbe = vbei + (ic + ib) * p["re"] + ib * (p["rbx"] + p["rbi"] / qb)
        if not heating:
            break
        hotter = ambient + p["rth"] * (ic * vce + ib * vbe)
        if abs(hotter - temperature) < 1e-9:
            break
        temperature = hotter
    gm = transconductance(ic, p["nf"], vt, p["ikf"], qb, slope)
    gpi = ideal / (p["nei"] * vt) + leaky / (p["nen"] * vt)
    return Point(ic, ib, vbei, vbe, vce, temperature, qb, gm, gpi, p)


def early(p, vbei, vbci):
    # VBIC's q1 from the normalized depletion charges, and its slope in Vbei
    emitter, emitter_slope = depletion(vbei, p["pe"], p["me"], p["fc"])
    collector, _ = depletion(vbci, p["pc"], p["mc"], p["fc"])
    reverse = 1 / p["ver"] if p["ver"] > 0 else 0.0
    forward = 1 / p["vef"] if p["vef"] > 0 else 0.0
    return 1 + emitter * reverse + collector * forward, emitter_slope * reverse


def solve(residual, low, high, what):
    # residual rises with the current, which is bracketed on a log scale
    if not residual(low) < 0 < residual(high):
        raise PredictError(f"{what}: no operating point between {low:g} A and {high:g} A")
    while high / low > 1 + 1e-12:
        middle = math.sqrt(low * high)
        if residual(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def mirror_ratio(sizes, device, reference):
    return (size(sizes, device, "w") / size(sizes, device, "l")) / (size(sizes, reference, "w") / size(sizes, reference, "l"))


@dataclass(frozen=True)
class OperatingPoint:
    bias: Bias
    q1: Point
    q_ref: Point
    vref: float


def solve_bias(sizes, kit):
    corner = kit.corner
    ambient, vdd = corner["temp"], corner["vdd"]

    # delta-Vbe reference
    diodes, diode_nx = size(sizes, "q_diode", "instances"), size(sizes, "q_diode", "nx")
    ptats, ptat_nx = size(sizes, "q_ptat", "instances"), size(sizes, "q_ptat", "nx")
    r_ptat = size(sizes, "r_ptat", "segments") * kit.resistors.value("rsil", size(sizes, "r_ptat", "w"), size(sizes, "r_ptat", "l"))
    diode_card, ptat_card = kit.hbt.card(diode_nx), kit.hbt.card(ptat_nx)
    source_ratio = mirror_ratio(sizes, "m_source", "m_diode")

    def reference(iptat):
        # q_ptat's collector is taken one diode drop below VCC, m_diode's
        # source-gate voltage being set to q_diode's Vbe; it reaches the result
        # only through VEF. The pair's own heating is below 0.02 K here, so
        # q_ptat stays at ambient and only the diode is heated.
        vbe, diode_ib, ptat_ib = 0.8, 0.0, 0.0
        for _ in range(100):
            emitter = (iptat + ptats * ptat_ib) * r_ptat
            ptat = operating(ptat_card, iptat / ptats, vdd - vbe - emitter, ambient, heating=False)
            diode_current = source_ratio * iptat - ptats * ptat.ib - diodes * diode_ib
            if diode_current <= 0:
                raise PredictError(f"corner {corner['name']}: the reference's base currents exceed its source current")
            diode = operating(diode_card, diode_current / diodes, vbe, ambient)
            settled = abs(diode.vbe - vbe) < 1e-13 and abs(diode.ib - diode_ib) <= 1e-12 * diode.ib
            vbe, diode_ib, ptat_ib = diode.vbe, diode.ib, ptat.ib
            if settled:
                break
        return diode.vbe - ptat.vbe - (iptat + ptats * ptat.ib) * r_ptat

    # bracketed a decade either side of the first-order current
    ratio = source_ratio * ptats * ptat_nx / (diodes * diode_nx)
    if ratio <= 1:
        raise PredictError(f"sizes: [q_ptat] and [q_diode] with [m_source] give a current density ratio of {ratio:g}, "
                           "which leaves no delta-Vbe")
    first = ptat_current(thermal_voltage(ambient), diode_card.at(ambient)["nf"], ratio, r_ptat)
    iptat = solve(lambda current: -reference(current), first / 10, first * 10, f"corner {corner['name']}: delta-Vbe reference")
    iref = mirror_ratio(sizes, "m_mirror", "m_diode") * iptat

    # Q1 and q_ref as a mirror through r_ballast and r_series
    q1_count, q1_card = size(sizes, "q1", "instances"), kit.hbt.card(size(sizes, "q1", "nx"))
    ref_count, ref_card = size(sizes, "q_ref", "instances"), kit.hbt.card(size(sizes, "q_ref", "nx"))
    feed = sum(kit.resistors.value("rppd", size(sizes, name, "w"), size(sizes, name, "l")) for name in ("r_ballast", "r_series"))
    r_ref_base = kit.resistors.value("rppd", size(sizes, "r_ref_base", "w"), size(sizes, "r_ref_base", "l"))

    def reference_transistor(vref):
        def residual(current):
            point = operating(ref_card, current, vref, ambient)
            return point.vbe + ref_count * point.ib * r_ref_base - vref
        current = solve(residual, 1e-12, 1e-2, f"corner {corner['name']}: q_ref")
        return operating(ref_card, current, vref, ambient)

    def stage(current):
        q1 = operating(q1_card, current, vdd, ambient)
        vref = q1.vbe + q1_count * q1.ib * feed
        q_ref = reference_transistor(vref)
        return q1, q_ref, vref

    def balance(current):
        q1, q_ref, _ = stage(current)
        return ref_count * (q_ref.ic + q_ref.ib) + q1_count * q1.ib - iref

    current = solve(balance, 1e-9, 1e-2, f"corner {corner['name']}: Q1 and q_ref mirror")
    q1, q_ref, vref = stage(current)
    iq1 = q1_count * q1.ic

    # supply: Q1, the mirror's output, the reference's two branches and the sense branch
    branches = 1 + source_ratio + mirror_ratio(sizes, "m_sense_source", "m_diode")
    icc = iq1 + iref + branches * iptat
    return OperatingPoint(Bias(iq1, iref, iptat, icc), q1, q_ref, vref)


def bias(sizes, corner, kit_root):
    return solve_bias(sizes, Kit(kit_root, corner)).bias


# small signal

class Network:
    def __init__(self, frequency, ports):
        self.omega = 2 * np.pi * frequency
        self.nodes = {name: index for index, name in enumerate(ports)}
        self.ports = len(ports)
        self.stamps = []

    def index(self, node):
        if node is None:
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def admittance(self, first, second, value):
        value = np.broadcast_to(np.asarray(value, dtype=complex), self.omega.shape)
        a, b = self.index(first), self.index(second)
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                self.stamps.append((row, column, sign * value))

    def transconductance(self, source, sink, positive, negative, value):
        # value times V(positive) - V(negative) flows from source through the element to sink
        for row, sign_row in ((self.index(source), 1), (self.index(sink), -1)):
            for column, sign_column in ((self.index(positive), 1), (self.index(negative), -1)):
                if row is not None and column is not None:
                    self.stamps.append((row, column, sign_row * sign_column * np.broadcast_to(value, self.omega.shape)))

    def capacitance(self, first, second, value):
        self.admittance(first, second, 1j * self.omega * value)

    def two_port(self):
        size = len(self.nodes)
        matrix = np.zeros((self.omega.size, size, size), dtype=complex)
        for row, column, value in self.stamps:
            matrix[:, row, column] += value
        kept, internal = slice(0, self.ports), slice(self.ports, size)
        if size == self.ports:
            return matrix
        inner = np.linalg.solve(matrix[:, internal, internal], matrix[:, internal, kept])
        return matrix[:, kept, kept] - matrix[:, kept, internal] @ inner


def s_from_y(y, z0=Z0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def add_transistor(network, name, collector, base, emitter, point, count):
    p = point.parameters
    bx, bi, ei, cx, ci = (f"{name}.{node}" for node in ("bx", "bi", "ei", "cx", "ci"))
    jw = 1j * network.omega
    vbci = point.vbei - point.vce
    _, emitter_depletion = depletion(point.vbei, p["pe"], p["me"], p["fc"])
    _, collector_depletion = depletion(vbci, p["pc"], p["mc"], p["fc"])
    _, substrate_depletion = depletion(-point.vce, p["ps"], p["ms"], p["fc"])

    # access resistances, rbi lowered by qb as in VBIC
    network.admittance(base, bx, count / p["rbx"])
    network.admittance(bx, bi, count * point.qb / p["rbi"])
    network.admittance(emitter, ei, count / p["re"])
    network.admittance(collector, cx, count / p["rcx"])
    network.admittance(cx, ci, count / p["rci"])

    # base-emitter: diffusion, depletion split by wbe, overlap
    cje = p["cje"] * emitter_depletion
    network.admittance(bi, ei, count * (point.gpi + jw * (p["tf"] * point.gm + p["wbe"] * cje)))
    network.capacitance(bx, ei, count * (1 - p["wbe"]) * cje)
    network.capacitance(base, emitter, count * p["cbeo"])
    network.transconductance(ci, ei, bi, ei, count * point.gm)

    # base-collector: intrinsic, extrinsic (cjep, at Vbci too) and overlap
    network.capacitance(bi, ci, count * p["cjc"] * collector_depletion)
    network.capacitance(bx, cx, count * p["cjep"] * collector_depletion)
    network.capacitance(base, collector, count * p["cbco"])

    # collector-substrate junction, then rs and the subcircuit's rsub with csub to VSS
    junction = 1 / (jw * p["cjcp"] * substrate_depletion) if p["cjcp"] > 0 else np.inf
    bulk = 1 / (1 / p["rsub"] + jw * p["csub"])
    network.admittance(cx, None, count / (junction + p["rs"] + bulk))


def add_resistor(network, kit, sizes, device, kind, first, second):
    resistance, ends = kit.resistors.element(kind, size(sizes, device, "w"), size(sizes, device, "l"))
    network.admittance(first, second, 1 / resistance)
    network.capacitance(first, None, ends[0])
    network.capacitance(second, None, ends[1])


def add_capacitor(network, kit, sizes, device, plus, minus):
    resistance, capacitance = kit.capacitors.element(size(sizes, device, "w"), size(sizes, device, "l"))
    count = sizes[device].get("instances", 1)
    network.admittance(plus, minus, count / (resistance + 1 / (1j * network.omega * capacitance)))


def chip_network(sizes, kit, point, frequency):
    network = Network(frequency, ("RFIN", "RFOUT"))

    # input and feedback
    add_resistor(network, kit, sizes, "r_input_shunt", "rppd", "RFIN", None)
    add_capacitor(network, kit, sizes, "c_in", "RFIN", "BASE")
    add_resistor(network, kit, sizes, "r_series", "rppd", "BASE", "QB")
    add_resistor(network, kit, sizes, "r_feedback", "rppd", "RFOUT", "FB")
    add_capacitor(network, kit, sizes, "c_feedback", "FB", "BASE")

    # Q1
    add_transistor(network, "q1", "RFOUT", "QB", None, point.q1, size(sizes, "q1", "instances"))

    # The mirror's output at REF is taken as an ideal current source, so the
    # bias network is q_ref, its base resistor, c_ref and the ballast.
    add_resistor(network, kit, sizes, "r_ballast", "rppd", "REF", "BASE")
    add_resistor(network, kit, sizes, "r_ref_base", "rppd", "REF", "QREF")
    add_capacitor(network, kit, sizes, "c_ref", "REF", None)
    add_transistor(network, "q_ref", "REF", "QREF", None, point.q_ref, size(sizes, "q_ref", "instances"))
    return network


def frequencies(frequency_hz):
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
    except (TypeError, ValueError):
        raise PredictError(f"frequency_hz: {frequency_hz!r} is not an array of frequencies in Hz") from None
    if frequency.ndim != 1 or frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise PredictError("frequency_hz: not a one-dimensional array of positive, finite frequencies in Hz")
    return frequency


def chip_s(sizes, corner, kit_root, frequency_hz):
    frequency = frequencies(frequency_hz)
    kit = Kit(kit_root, corner)
    point = solve_bias(sizes, kit)
    return s_from_y(chip_network(sizes, kit, point, frequency).two_port())
