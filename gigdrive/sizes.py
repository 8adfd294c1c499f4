import json
import math
import os
import re
import tomllib
from functools import cache
from pathlib import Path

from gigdrive import files
from gigdrive.files import FileError

SIZES_FILE = Path(__file__).resolve().parent.parent / "design" / "driver.toml"

BIPOLAR = {"instances": int, "nx": int}
PLATE = {"w": float, "l": float}
PLATE_ARRAY = {"instances": int, "w": float, "l": float}
SEGMENTED = {"segments": int, "w": float, "l": float}
GATE = {"w": float, "l": float, "ng": int}
STACK = {"devices": int, "w": float, "l": float}

# each device's fields and the kit's PCell that draws it
FIELDS = {
    "q1": (BIPOLAR, "npn13G2"),
    "r_series": (PLATE, "rppd"),
    "c_in": (PLATE, "cmim"),
    "r_input_shunt": (PLATE, "rppd"),
    "r_feedback": (PLATE, "rppd"),
    "c_feedback": (PLATE_ARRAY, "cmim"),
    "r_ballast": (PLATE, "rppd"),
    "q_ref": (BIPOLAR, "npn13G2"),
    "r_ref_base": (PLATE, "rppd"),
    "c_ref": (PLATE, "cmim"),
    "q_diode": (BIPOLAR, "npn13G2"),
    "q_ptat": (BIPOLAR, "npn13G2"),
    "r_ptat": (SEGMENTED, "rsil"),
    "m_source": (GATE, "pmos"),
    "m_diode": (GATE, "pmos"),
    "m_mirror": (GATE, "pmos"),
    "m_sense_source": (GATE, "pmos"),
    "m_sense_diode": (GATE, "nmos"),
    "m_sense": (GATE, "nmos"),
    "m_pullup": (GATE, "pmos"),
    "m_clear": (GATE, "nmos"),
    "m_start": (GATE, "nmos"),
    "m_reference_off": (GATE, "pmos"),
    "m_vbe_off": (GATE, "nmos"),
    "m_input_p": (GATE, "pmos"),
    "m_input_stack": (STACK, "nmos"),
    "m_enable_p": (GATE, "pmos"),
    "m_enable_n": (GATE, "nmos"),
    "m_inverter_p": (GATE, "pmos"),
    "m_inverter_n": (GATE, "nmos"),
    "m_base_off": (GATE, "nmos"),
}

# The kit's PCells draw a size outside their ranges, or clamp it with no more
# than a printed line, so the ranges are read from the technology file of the
# kit's PCell library, where they are SI strings such as rppd_minL "0.50u".
KIT_RULES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class SizesError(Exception):
    pass


def load(path=SIZES_FILE, kit=None):
    path = Path(path)
    try:
        text = files.read_text(path, "the sizes file")
    except FileError as error:
        raise SizesError(str(error)) from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not TOML ({error})") from None
    return check(table, path, kit_ranges(kit_file() if kit is None else Path(kit)))


def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizesError("PDK_ROOT is not set, so the kit's PCell ranges cannot be read")
    return Path(root) / KIT_RULES


@cache
def kit_parameters(path):
    try:
        table = json.loads(files.read_text(path, "the kit's technology file"))["techParams"]
    except FileError as error:
        raise SizesError(str(error)) from None
    except (ValueError, KeyError, TypeError) as error:
        raise SizesError(f"{path}: cannot read the kit's technology file ({error})") from None
    if not isinstance(table, dict):
        raise SizesError(f"{path}: techParams is not a table")
    return table


@cache
def kit_ranges(path):
    table = kit_parameters(path)

    def number(key):
        match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)([fpnumk]?)", str(table.get(key)))
        if not match:
            raise SizesError(f"{path}: {key} is {table.get(key)!r}, not a number the sizes can be checked against")
        return float(f"{float(match[1]) * SCALE[match[2]]:.12g}")

    def lengths(low, high):
        return (float(f"{number(low) * 1e6:.12g}"), float(f"{number(high) * 1e6:.12g}"))

    ranges = {
        "npn13G2": {"nx": (number("npn13G2_minNX"), number("npn13G2_maxNX"))},
        "rppd": {"w": lengths("rppd_minW", "rppd_maxW"), "l": lengths("rppd_minL", "rppd_maxL")},
        "rsil": {"w": lengths("rsil_minW", "rsil_maxW"), "l": lengths("rsil_minL", "rsil_maxL")},
        "cmim": {"w": lengths("cmim_minLW", "cmim_maxLW"), "l": lengths("cmim_minLW", "cmim_maxLW")},
    }
    # the kit's MOS widths are taken per finger, w over ng, as its PCells draw them
    for pcell in ("nmos", "pmos"):
        ranges[pcell] = {"w": lengths(f"{pcell}_minW", f"{pcell}_maxW"), "l": lengths(f"{pcell}_minL", f"{pcell}_maxL"),
                         "ng": (1, number(f"{pcell}_maxNG"))}

    # the kit's MIM capacitance per area and per edge, its width bias and cmim_maxC
    mim = (number("cmim_caspec"), number("cmim_cpspec"), number("cmim_lwd"), number("cmim_maxC"))
    return ranges, mim


def check(table, path, ranges):
    sizes = {}
    for device, (fields, pcell) in FIELDS.items():
        entry = table.get(device)
        if not isinstance(entry, dict):
            raise SizesError(f"{path}: [{device}] is missing")
        sizes[device] = {}
        for field, kind in fields.items():
            sizes[device][field] = value(entry, device, field, kind, path)
        extra = sorted(set(entry) - set(fields))
        if extra:
            raise SizesError(f"{path}: [{device}] {extra[0]} is not a sizes field")
        within(sizes[device], device, pcell, ranges, path)
    extra = sorted(set(table) - set(FIELDS))
    if extra:
        raise SizesError(f"{path}: [{extra[0]}] is not a device of the driver")
    return sizes


def within(size, device, pcell, ranges, path):
    limits, (area, edge, bias, greatest) = ranges
    for field, (low, high) in limits[pcell].items():
        if field not in size:
            continue
        number = size[field]
        shown = f"{number:g},"
        if field == "w" and size.get("ng", 1) > 1:
            number = size["w"] / size["ng"]
            shown = f"{size['w']:g} in {size['ng']} fingers, {number:g} each,"
        if number < low * (1 - 1e-9):
            raise SizesError(f"{path}: [{device}] {field} is {shown} below {low:g}, the kit's least for {pcell}")
        if number > high * (1 + 1e-9):
            raise SizesError(f"{path}: [{device}] {field} is {shown} above {high:g}, the kit's greatest for {pcell}")
    if pcell == "cmim":
        # as the kit's PCell computes it
        w, l = size["w"] * 1e-6 + bias, size["l"] * 1e-6 + bias
        capacitance = w * l * area + 2 * (w + l) * edge
        if capacitance > greatest * (1 + 1e-9):
            raise SizesError(f"{path}: [{device}] w {size['w']:g} and l {size['l']:g} make {capacitance * 1e12:.3f} pF, "
                             f"above {greatest * 1e12:g} pF, the kit's greatest for {pcell}")


def value(entry, device, field, kind, path):
    if field not in entry:
        raise SizesError(f"{path}: [{device}] {field} is missing")
    number = entry[field]
    if kind is int:
        if isinstance(number, bool) or not isinstance(number, int) or number < 1:
            raise SizesError(f"{path}: [{device}] {field} must be a whole number of at least 1, not {number!r}")
        return number
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
        raise SizesError(f"{path}: [{device}] {field} must be a positive length in um, not {number!r}")
    return float(number)
