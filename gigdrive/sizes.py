import math
import tomllib
from pathlib import Path

SIZES_FILE = Path(__file__).resolve().parent.parent / "design" / "driver.toml"

BIPOLAR = {"instances": int, "nx": int}
PLATE = {"w": float, "l": float}
PLATE_ARRAY = {"instances": int, "w": float, "l": float}
SEGMENTED = {"segments": int, "w": float, "l": float}
GATE = {"w": float, "l": float, "ng": int}
STACK = {"devices": int, "w": float, "l": float}

FIELDS = {
    "q1": BIPOLAR,
    "r_series": PLATE,
    "c_in": PLATE,
    "r_input_shunt": PLATE,
    "r_feedback": PLATE,
    "c_feedback": PLATE_ARRAY,
    "r_ballast": PLATE,
    "q_ref": BIPOLAR,
    "r_ref_base": PLATE,
    "c_ref": PLATE,
    "q_diode": BIPOLAR,
    "q_ptat": BIPOLAR,
    "r_ptat": SEGMENTED,
    "m_source": GATE,
    "m_diode": GATE,
    "m_mirror": GATE,
    "m_sense_source": GATE,
    "m_sense_diode": GATE,
    "m_sense": GATE,
    "m_pullup": GATE,
    "m_clear": GATE,
    "m_start": GATE,
    "m_reference_off": GATE,
    "m_vbe_off": GATE,
    "m_input_p": GATE,
    "m_input_stack": STACK,
    "m_enable_p": GATE,
    "m_enable_n": GATE,
    "m_inverter_p": GATE,
    "m_inverter_n": GATE,
    "m_base_off": GATE,
}

# the npn13G2 card allows Nx from 1 to 10
NX_LARGEST = 10


class SizesError(Exception):
    pass


def load(path=SIZES_FILE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not TOML ({error})") from None
    return check(table, path)


def check(table, path):
    sizes = {}
    for device, fields in FIELDS.items():
        entry = table.get(device)
        if not isinstance(entry, dict):
            raise SizesError(f"{path}: [{device}] is missing")
        sizes[device] = {}
        for field, kind in fields.items():
            sizes[device][field] = value(entry, device, field, kind, path)
        extra = sorted(set(entry) - set(fields))
        if extra:
            raise SizesError(f"{path}: [{device}] {extra[0]} is not a sizes field")
        if "nx" in fields and sizes[device]["nx"] > NX_LARGEST:
            raise SizesError(f"{path}: [{device}] nx is {sizes[device]['nx']}, above {NX_LARGEST}")
    extra = sorted(set(table) - set(FIELDS))
    if extra:
        raise SizesError(f"{path}: [{extra[0]}] is not a device of the driver")
    return sizes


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
