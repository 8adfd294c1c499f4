import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gigdrive import files
from gigdrive.files import FileError, shown

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION_FILE = ROOT / "design" / "specification.toml"
KIT = "ihp-sg13g2"
HBT_CARD = Path("libs.tech") / "ngspice" / "models" / "sg13g2_hbt_mod.lib"

FIELDS = {
    "kit": str,
    "sizes": str,
    "configurations": list,
    "carrier.frequency_ghz": float,
    "carrier.impedance_ohm": float,
    "load_line.knee_v": float,
    "board.choke_nh": float,
    "board.block_pf": float,
    "board.return_max_nh": float,
    "board.match_corner": str,
    "board.collector_ohm": float,
    "current_budget.ceiling_ma": float,
    "current_budget.spread": float,
    "current_budget.driven_rise": float,
    "current_budget.bias_ma": float,
    "current_budget.lift_mv": float,
    "current_budget.hot_corner": str,
}
OPTIONAL = {"board.collector_ohm"}


class SpecificationError(Exception):
    pass


@dataclass(frozen=True)
class Specification:
    path: Path
    kit_root: Path
    sizes: Path
    configurations: tuple
    frequency: float
    impedance: float
    knee: float
    choke: float
    block: float
    return_max: float
    match_corner: str
    collector: float | None
    ceiling: float
    spread: float
    driven_rise: float
    bias_current: float
    lift: float
    hot_corner: str
    vce_max: float
    output_power_dbm: float
    gain_db: float

    @property
    def board(self):
        return {"choke": self.choke, "block": self.block, "return_max": self.return_max}


def field(table, name, path):
    value = table
    for part in name.split("."):
        if not isinstance(value, dict) or part not in value:
            if name in OPTIONAL:
                return None
            raise SpecificationError(f"{shown(path)}: {name}: missing")
        value = value[part]
    kind = FIELDS[name]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpecificationError(f"{shown(path)}: {name}: {value!r} is not a positive number")
        return float(value)
    if not isinstance(value, kind):
        raise SpecificationError(f"{shown(path)}: {name}: {value!r} is not a {kind.__name__}")
    return value


def unknown_keys(table, path, prefix=""):
    for key, value in table.items():
        name = prefix + key
        if isinstance(value, dict):
            unknown_keys(value, path, name + ".")
        elif name not in FIELDS:
            raise SpecificationError(f"{shown(path)}: {name}: not a field of the specification")


def kit_root(kit, path):
    if kit != KIT:
        raise SpecificationError(f"{shown(path)}: kit: {kit!r} is not a kit this tool models (only {KIT})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpecificationError(f"{shown(path)}: kit: PDK_ROOT is not set, so {kit} cannot be found")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise SpecificationError(f"{shown(path)}: kit: no {kit} under PDK_ROOT ({pdk_root})")
    return root


def vce_max(root):
    # the card's own limit, from the npn13G2 subcircuit
    card = root / HBT_CARD
    try:
        text = files.read_kit_text(card, "the npn13G2 model card")
    except FileError as error:
        raise SpecificationError(str(error)) from None
    subcircuit = files.subcircuit_text(text, "npn13G2")
    found = subcircuit and re.search(r"\bvce_max\s*=\s*([0-9.eE+-]+)", subcircuit)
    if not found:
        raise SpecificationError(f"{card}: npn13G2: no vce_max")
    return float(found.group(1))


def row_limit(tables, name, bound, path):
    for source, data in tables:
        for row in data.get("spec", []):
            if isinstance(row, dict) and row.get("name") == name:
                value = row.get(bound)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise SpecificationError(f"{shown(source)}: spec {name}: {bound} is {value!r}, not a number")
                return float(value)
    raise SpecificationError(f"{shown(path)}: configurations: no row {name} with a {bound}")


def load(path=SPECIFICATION_FILE):
    path = Path(path)
    try:
        table = tomllib.loads(files.read_text(path, "the specification", shown))
    except FileError as error:
        raise SpecificationError(str(error)) from None
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{shown(path)}: not TOML ({error})") from None
    unknown_keys(table, path)
    values = {name: field(table, name, path) for name in FIELDS}
    root = kit_root(values["kit"], path)

    # the rows come from the sign-off files
    configurations = values["configurations"]
    if not configurations or not all(isinstance(name, str) for name in configurations):
        raise SpecificationError(f"{shown(path)}: configurations: {configurations!r} is not a list of paths")
    try:
        tables = files.read_configs([ROOT / name for name in configurations], ROOT, shown)
    except FileError as error:
        raise SpecificationError(str(error)) from None
    sizes = ROOT / values["sizes"]
    if not sizes.is_file():
        raise SpecificationError(f"{shown(path)}: sizes: no file {values['sizes']}")

    return Specification(
        path=path,
        kit_root=root,
        sizes=sizes,
        configurations=tuple(ROOT / name for name in configurations),
        frequency=values["carrier.frequency_ghz"] * 1e9,
        impedance=values["carrier.impedance_ohm"],
        knee=values["load_line.knee_v"],
        choke=values["board.choke_nh"] * 1e-9,
        block=values["board.block_pf"] * 1e-12,
        return_max=values["board.return_max_nh"] * 1e-9,
        match_corner=values["board.match_corner"],
        collector=values["board.collector_ohm"],
        ceiling=values["current_budget.ceiling_ma"] * 1e-3,
        spread=values["current_budget.spread"],
        driven_rise=values["current_budget.driven_rise"],
        bias_current=values["current_budget.bias_ma"] * 1e-3,
        lift=values["current_budget.lift_mv"] * 1e-3,
        hot_corner=values["current_budget.hot_corner"],
        vce_max=vce_max(root),
        output_power_dbm=row_limit(tables, "op1db", "min", path),
        gain_db=row_limit(tables, "gain", "min", path),
    )
