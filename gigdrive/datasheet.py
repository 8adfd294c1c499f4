import argparse
import csv
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "driver.toml"
VALUES = ROOT / "build" / "signoff" / "driver" / "spec" / "values.csv"

COLUMNS = ("row", "where", "value", "unit", "netlist")
HEADING = "## Rows"
GENERATOR = "python -m gigdrive.datasheet"

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SAMPLE = re.compile(r"(\S+) sample (\d+)")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    source: Path
    about: str = ""
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    corners: list | None = None
    figures: dict = field(default_factory=dict)
    sampled: dict = field(default_factory=dict)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_configs(path):
    tables = []
    seen = set()

    def read(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except OSError as error:
            raise DatasheetError(f"cannot read {shown(path)}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None

        # included rows come first, as in signoff's own table
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(ROOT / name)
        tables.append((path, data))

    # includes are taken from the project root, as signoff takes them
    read(path)
    return tables


def limit(path, name, entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{shown(path)}: spec {name}: {key} is {value!r}, not a number")
    return float(value)


def read_rows(config):
    rows = {}
    for path, data in read_configs(config):
        for position, entry in enumerate(data.get("spec", []), start=1):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise DatasheetError(f"{shown(path)}: spec entry {position} has no name")
            if name in rows:
                raise DatasheetError(f"{shown(path)}: spec {name} is defined again, first in {shown(rows[name].source)}")
            if "statistic" in entry:
                raise DatasheetError(f"{shown(path)}: spec {name}: statistic is not judged by the datasheet, which needs every sample to hold")
            row = Row(name, path, min=limit(path, name, entry, "min"), max=limit(path, name, entry, "max"))
            if row.min is None and row.max is None:
                raise DatasheetError(f"{shown(path)}: spec {name} has neither min nor max")
            for key, kind in (("about", str), ("unit", str), ("stretch", bool), ("samples", int), ("corners", list)):
                if key in entry:
                    if not isinstance(entry[key], kind) or (kind is int and isinstance(entry[key], bool)):
                        raise DatasheetError(f"{shown(path)}: spec {name}: {key} is {entry[key]!r}, not a {kind.__name__}")
                    setattr(row, key, entry[key])
            if row.samples < 0:
                raise DatasheetError(f"{shown(path)}: spec {name}: samples is {row.samples}")
            rows[name] = row
    if not rows:
        raise DatasheetError(f"{shown(config)}: no [[spec]] rows in it or its includes")
    return rows


def read_values(path, rows):
    try:
        with open(path, newline="") as file:
            text = file.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {shown(path)}: {error.strerror}") from None

    reader = csv.DictReader(text.splitlines(keepends=True))
    header = reader.fieldnames or []
    for column in COLUMNS:
        if column not in header:
            raise DatasheetError(f"{shown(path)}:1: no {column} column")

    corners = []
    netlists = []
    for record in reader:
        line = reader.line_num
        if None in record or any(record[column] is None for column in COLUMNS):
            raise DatasheetError(f"{shown(path)}:{line}: {len(header)} columns in the header, not in this line")
        name, where, value, unit = (record[column].strip() for column in COLUMNS[:4])

        if name not in rows:
            raise DatasheetError(f"{shown(path)}:{line}: row {name!r} is defined by no configuration")
        row = rows[name]
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise DatasheetError(f"{shown(path)}:{line}: value of {name} at {where} reads {value!r}, not a finite number")
        if unit != row.unit:
            raise DatasheetError(f"{shown(path)}:{line}: {name} is in {unit!r} where {shown(row.source)} gives {row.unit!r}")

        # mismatch samples
        sample = SAMPLE.fullmatch(where)
        if row.samples:
            if not sample:
                raise DatasheetError(f"{shown(path)}:{line}: {name} is a mismatch row, but {where!r} names no sample")
            figures = row.sampled.setdefault(sample.group(1), {})
            key = int(sample.group(2))
        else:
            if sample:
                raise DatasheetError(f"{shown(path)}:{line}: {name} has no samples in {shown(row.source)}, but {where!r} is one")
            if where not in corners:
                corners.append(where)
            figures = row.figures
            key = where
        if key in figures:
            raise DatasheetError(f"{shown(path)}:{line}: a second value of {name} at {where}")
        figures[key] = float(value)

        netlist = record["netlist"].strip()
        if netlist and netlist not in netlists:
            netlists.append(netlist)
    return corners, netlists


def check_complete(path, rows, corners):
    for row in rows.values():
        if row.stretch:
            continue
        if row.figures:
            wanted = [corner for corner in corners if row.corners is None or corner in row.corners]
            missing = [corner for corner in wanted if corner not in row.figures]
            if missing:
                raise DatasheetError(f"{shown(path)}: {row.name} has no value at {', '.join(missing)}")
        for corner, figures in row.sampled.items():
            missing = [index for index in range(1, row.samples + 1) if index not in figures]
            if missing:
                raise DatasheetError(f"{shown(path)}: {row.name} lacks {corner} sample {missing[0]} of the {row.samples} that {shown(row.source)} asks for")


def holds(row, value):
    if row.min is not None and value < row.min:
        return False
    if row.max is not None and value > row.max:
        return False
    # Signoff fails a figure that meets a lone positive max only by being
    # negative, such as a current of the wrong sign, so the datasheet does too.
    if row.min is None and row.max > 0 and -value > row.max:
        return False
    return True


def values_of(row):
    return list(row.figures.values()) + [value for figures in row.sampled.values() for value in figures.values()]


def complete(row, corners):
    if row.samples:
        return all(len(figures) >= row.samples for figures in row.sampled.values())
    return all(corner in row.figures for corner in corners if row.corners is None or corner in row.corners)


def status(row, corners):
    values = values_of(row)
    if not values or not complete(row, corners):
        word = "not measured"
    elif all(holds(row, value) for value in values):
        word = "met"
    else:
        word = "missed"
    return f"{word} (stretch)" if row.stretch else word


def figure(value):
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.3e}"
    return f"{value:#.4g}".rstrip(".")


def limit_text(row):
    parts = []
    if row.min is not None:
        parts.append(f"at least {row.min:g}")
    if row.max is not None:
        parts.append(f"at most {row.max:g}")
    return ", ".join(parts)


def figure_cells(row, corners, width):
    values = values_of(row)
    if not values:
        return [""] * width
    if not row.samples:
        return [figure(row.figures[corner]) if corner in row.figures else "not measured" for corner in corners]

    # Least, greatest and count take the first three figure columns, and
    # with fewer columns the rest share the last one.
    pieces = [f"least {figure(min(values))}", f"greatest {figure(max(values))}", f"{len(values)} samples"]
    if width >= len(pieces):
        return pieces + [""] * (width - len(pieces))
    return pieces[: width - 1] + [", ".join(pieces[width - 1 :])]


def escaped(text):
    return text.replace("|", "\\|")


def table(rows, corners):
    headings = corners or ["Figure"]
    lines = [
        "| " + " | ".join(["Row", "About", "Limit", *headings, "Unit", "Status"]) + " |",
        "|" + "---|" * (len(headings) + 5),
    ]
    for row in rows.values():
        cells = [row.name, escaped(row.about), limit_text(row), *figure_cells(row, corners, len(headings)), row.unit, status(row, corners)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sentence(run, netlists):
    text = f"The table below was generated by `{GENERATOR}` from signoff's values.csv"
    if run:
        text += f", written by {run.strip().rstrip('.')}"
    if netlists:
        plural = "netlists" if len(netlists) > 1 else "netlist"
        text += f", on the {' and '.join(netlists)} {plural}"
    return text + "."


def replace_section(path, block, heading=HEADING):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {shown(path)}: {error.strerror}") from None
    lines = text.splitlines(keepends=True)
    headings = [index for index, line in enumerate(lines) if line.rstrip() == heading]
    if not headings:
        raise DatasheetError(f"{shown(path)}: no line {heading!r}")
    if len(headings) > 1:
        raise DatasheetError(f"{shown(path)}:{headings[1] + 1}: a second {heading!r} heading")
    start = headings[0] + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")), len(lines))
    section = ["\n", block + "\n"] + (["\n"] if end < len(lines) else [])
    return "".join(lines[:start] + section + lines[end:])


def write_atomically(path, text):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as file:
            file.write(text)
        shutil.copymode(path, temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def datasheet(values, config, run=None):
    rows = read_rows(config)
    corners, netlists = read_values(values, rows)
    check_complete(values, rows, corners)
    return sentence(run, netlists) + "\n\n" + table(rows, corners)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv left by signoff run or signoff sim")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration defining the rows, with its includes")
    parser.add_argument("--document", type=Path, help="replace the text under its Rows heading in place of printing")
    parser.add_argument("--run", help="the run that wrote values.csv, such as the commit and the command")
    parser.add_argument("--heading", default=HEADING, help=f"the heading whose section is replaced (default {HEADING!r})")
    arguments = parser.parse_args(argv)

    try:
        if arguments.document and not arguments.run:
            raise DatasheetError("--document needs --run to name the run in the document")
        block = datasheet(arguments.values, arguments.config, arguments.run)
        if arguments.document:
            text = replace_section(arguments.document, block, arguments.heading)
            write_atomically(arguments.document, text)
        else:
            print(block)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"datasheet: cannot write {shown(error.filename or arguments.document)}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
