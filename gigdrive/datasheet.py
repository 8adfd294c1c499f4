import argparse
import csv
import json
import math
import os
import re
import shutil
import string
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from gigdrive import files
from gigdrive.files import FileError, shown

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "driver.toml"
RUN = ROOT / "build" / "signoff" / "driver"
REPORT = RUN / "report.json"
VALUES = RUN / "spec" / "values.csv"

COLUMNS = ("row", "where", "value", "unit", "netlist")
HEADING = "## Rows"
GENERATOR = "python -m gigdrive.datasheet"
TYPICAL = "tt"
SPEC_KEYS = {"name", "figure", "min", "max", "unit", "about", "cell", "stretch", "at", "corners", "reason", "samples", "statistic", "out_of_reach"}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SAMPLE = re.compile(r"(\S+) sample (\d+)")
MEASURED = re.compile(r"(?P<worst>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^()]*)\) at (?P<place>.+?); (?P<count>\d+) values? from \S+ to \S+(?:, \d+ outside)?")
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<word>met|missed|not measured): (?P<text>.+)")
CORNERS_RUN = re.compile(r"(?P<names>.+?)(?: and (?P<more>\d+) more)?")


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
    reason: str = ""
    runs: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    sampled: dict = field(default_factory=dict)
    line: int = 0
    word: str = ""
    pending: str = ""
    worst: float | None = None
    place: str = ""
    count: int = 0


@dataclass
class Configuration:
    path: Path
    name: str
    corners: list
    rows: dict


def text_of(path, what):
    try:
        return files.read_text(path, what, shown)
    except FileError as error:
        raise DatasheetError(str(error)) from None


def read_configs(path):
    try:
        return files.read_configs([path], ROOT, shown)
    except FileError as error:
        raise DatasheetError(str(error)) from None


def configuration_name(path, data):
    name = data.get("name", Path(path).stem)
    variables = data.get("vars", {})
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"{shown(path)}: name is {name!r}, not a word")
    if not isinstance(variables, dict):
        raise DatasheetError(f"{shown(path)}: vars is {variables!r}, not a table")
    try:
        return string.Template(name).substitute(variables)
    except (KeyError, ValueError):
        raise DatasheetError(f"{shown(path)}: name {name!r} uses a variable that [vars] does not give") from None


def read_corners(tables, config):
    corners = []
    for path, data in tables:
        entries = data.get("corner", [])
        if not isinstance(entries, list):
            raise DatasheetError(f"{shown(path)}: corner is {entries!r}, not a list of [[corner]] entries")
        for position, entry in enumerate(entries, start=1):
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not name:
                raise DatasheetError(f"{shown(path)}: corner entry {position} has no name")
            if name in corners:
                raise DatasheetError(f"{shown(path)}: corner {name} is defined again")
            corners.append(name)
    if not corners:
        raise DatasheetError(f"{shown(config)}: no [[corner]] entries in it or its includes")
    return corners


def limit(path, name, entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{shown(path)}: spec {name}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}: spec {name}: {key} is {value!r}, not a finite number")
    return float(value)


def read_row(path, position, entry, corners):
    name = entry.get("name") if isinstance(entry, dict) else None
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"{shown(path)}: spec entry {position} has no name")
    unknown = sorted(set(entry) - SPEC_KEYS)
    if unknown:
        raise DatasheetError(f"{shown(path)}: spec {name}: {unknown[0]!r} is no key of a [[spec]] row")
    for key, why in (("statistic", "which needs every sample to hold"), ("at", "which has a column for each corner only")):
        if key in entry:
            raise DatasheetError(f"{shown(path)}: spec {name}: {key} is not laid out by the datasheet, {why}")

    row = Row(name, path, min=limit(path, name, entry, "min"), max=limit(path, name, entry, "max"))
    if row.min is None and row.max is None:
        raise DatasheetError(f"{shown(path)}: spec {name} has neither min nor max")
    for key, kind in (("about", str), ("unit", str), ("stretch", bool), ("samples", int), ("corners", list), ("reason", str)):
        if key in entry:
            if not isinstance(entry[key], kind) or (kind is int and isinstance(entry[key], bool)):
                raise DatasheetError(f"{shown(path)}: spec {name}: {key} is {entry[key]!r}, not a {kind.__name__}")
            setattr(row, key, entry[key])
    if row.samples < 0:
        raise DatasheetError(f"{shown(path)}: spec {name}: samples is {row.samples}")
    for corner in row.corners or []:
        if corner not in corners:
            raise DatasheetError(f"{shown(path)}: spec {name}: corners names {corner!r}, which no [[corner]] entry defines")

    # mismatch samples run at the typical corner unless the row names its corners
    if row.samples:
        row.runs = row.corners or [TYPICAL]
        if TYPICAL not in corners and not row.corners:
            raise DatasheetError(f"{shown(path)}: spec {name} has samples but no corners, and no [[corner]] entry is named {TYPICAL}")
    else:
        row.runs = row.corners or list(corners)
    return row


def read_configuration(config):
    tables = read_configs(config)
    corners = read_corners(tables, config)
    rows = {}
    for path, data in tables:
        entries = data.get("spec", [])
        if not isinstance(entries, list):
            raise DatasheetError(f"{shown(path)}: spec is {entries!r}, not a list of [[spec]] rows")
        for position, entry in enumerate(entries, start=1):
            row = read_row(path, position, entry, corners)
            if row.name in rows:
                raise DatasheetError(f"{shown(path)}: spec {row.name} is defined again, first in {shown(rows[row.name].source)}")
            rows[row.name] = row
    if not rows:
        raise DatasheetError(f"{shown(config)}: no [[spec]] rows in it or its includes")
    return Configuration(Path(config), configuration_name(config, tables[-1][1]), corners, rows)


def limit_text(row):
    parts = []
    if row.min is not None:
        parts.append(f"at least {row.min:g}")
    if row.max is not None:
        parts.append(f"at most {row.max:g}")
    return ", ".join(parts)


def settle(report, where, row, figures, text, passed):
    figure = figures.get(f"spec.{row.name}")
    measured = MEASURED.fullmatch(text)

    # a failed item whose text gives no worst figure is a row that did not run
    if not measured:
        if passed:
            raise DatasheetError(f"{shown(report)}: {where}: text {text!r} gives no worst figure and place")
        if figure is not None:
            raise DatasheetError(f"{shown(report)}: figures: spec.{row.name} is {figure!r}, but {where} has the row not measured")
        row.word = "not measured"
        return

    if measured["limit"] != limit_text(row):
        raise DatasheetError(f"{shown(report)}: {where}: judged {measured['limit']!r}, where {shown(row.source)} gives {limit_text(row)!r}")
    if (measured["unit"] or "") != row.unit:
        raise DatasheetError(f"{shown(report)}: {where}: in {measured['unit'] or ''!r}, where {shown(row.source)} gives {row.unit!r}")
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise DatasheetError(f"{shown(report)}: figures: spec.{row.name} is {figure!r}, not the finite worst figure of a measured row")
    row.word = "met" if passed else "missed"
    row.worst = float(figure)
    row.place = measured["place"]
    row.count = int(measured["count"])


def check_corners_item(report, entry, configuration):
    where = "checks.spec item corners"
    if not isinstance(entry.get("text"), str):
        raise DatasheetError(f"{shown(report)}: {where}: no text")
    listed = CORNERS_RUN.fullmatch(entry["text"])
    names = listed["names"].split(", ") if listed else []
    count = len(names) + int(listed["more"] or 0) if listed else 0
    strange = [name for name in names if name not in configuration.corners]
    if strange or len(set(names)) != len(names) or count != len(configuration.corners):
        raise DatasheetError(
            f"{shown(report)}: {where}: {entry['text']!r} is not the {len(configuration.corners)} corners of {shown(configuration.path)}"
        )


def read_items(report, items, figures, configuration):
    rows = configuration.rows
    seen = set()
    for position, entry in enumerate(items):
        where = f"checks.spec.items[{position}]"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise DatasheetError(f"{shown(report)}: {where}: no name")
        name = entry["name"]
        if name == "corners":
            check_corners_item(report, entry, configuration)
            seen.add(name)
            continue

        where = f"checks.spec item {name}"
        if name not in rows:
            raise DatasheetError(f"{shown(report)}: {where}: no such row in {shown(configuration.path)} or its includes")
        row = rows[name]
        if row.stretch:
            raise DatasheetError(f"{shown(report)}: {where}: a binding item, but {shown(row.source)} makes it a stretch row")
        if name in seen:
            raise DatasheetError(f"{shown(report)}: {where}: a second item")
        seen.add(name)
        status, text, pending = entry.get("status"), entry.get("text"), entry.get("pending", "")
        if status not in ("pass", "fail", "error"):
            raise DatasheetError(f"{shown(report)}: {where}: status is {status!r}, not 'pass', 'fail' or 'error'")
        if not isinstance(text, str):
            raise DatasheetError(f"{shown(report)}: {where}: text is {text!r}, not words")
        if not isinstance(pending, str):
            raise DatasheetError(f"{shown(report)}: {where}: pending is {pending!r}, not a reason")

        # signoff gives a row whose run failed at some corner no worst figure
        if status == "error":
            if f"spec.{name}" in figures:
                raise DatasheetError(f"{shown(report)}: figures: spec.{name} is {figures[f'spec.{name}']!r}, but {where} has a run that gave no value")
            row.word = "error, a run gave no value"
            row.pending = pending
            continue
        settle(report, where, row, figures, text, status == "pass")
        row.pending = pending

    if "corners" not in seen:
        raise DatasheetError(f"{shown(report)}: checks.spec.items: no item named corners")


def read_notes(report, notes, figures, configuration):
    rows = configuration.rows
    if not isinstance(notes, list):
        raise DatasheetError(f"{shown(report)}: checks.spec.notes is {notes!r}, not a list")
    for position, note in enumerate(notes):
        where = f"checks.spec.notes[{position}]"
        if not isinstance(note, str):
            raise DatasheetError(f"{shown(report)}: {where}: {note!r} is not words")

        # Notes about a configured row must take a known form; any other note
        # says nothing of a row and is left out.
        stretch = STRETCH_NOTE.fullmatch(note)
        head, colon, rest = note.partition(": ")
        if stretch:
            row = rows.get(stretch["name"])
            if row is None or not row.stretch:
                raise DatasheetError(f"{shown(report)}: {where}: {stretch['name']} is no stretch row of {shown(configuration.path)}")
            if row.word:
                raise DatasheetError(f"{shown(report)}: {where}: a second note on stretch row {row.name}")
            if stretch["word"] == "not measured":
                settle(report, where, row, figures, "", False)
            else:
                settle(report, where, row, figures, stretch["text"], stretch["word"] == "met")
                if not row.place:
                    raise DatasheetError(f"{shown(report)}: {where}: {stretch['word']}, but no worst figure and place")
        elif note.startswith("stretch row "):
            raise DatasheetError(f"{shown(report)}: {where}: {note!r} is a stretch note of no known form")
        elif colon and head in rows and not (rows[head].reason and rest == rows[head].reason):
            raise DatasheetError(f"{shown(report)}: {where}: {note!r} is a note on row {head} of no known form")


def read_report(path, configuration):
    text = text_of(path, "the report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}:{error.lineno}: not JSON, {error.msg}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{shown(path)}: not a JSON object")

    if report.get("name") != configuration.name:
        raise DatasheetError(f"{shown(path)}: name is {report.get('name')!r}, but {shown(configuration.path)} is {configuration.name!r}")
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict):
        raise DatasheetError(f"{shown(path)}: checks.spec is missing, as after a run that left the spec check out")
    if not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{shown(path)}: checks.spec.items is missing")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{shown(path)}: figures is missing")

    read_items(path, spec["items"], figures, configuration)
    read_notes(path, spec.get("notes", []), figures, configuration)
    for row in configuration.rows.values():
        if not row.word:
            kind = "note on stretch row" if row.stretch else "item for row"
            raise DatasheetError(f"{shown(path)}: checks.spec: no {kind} {row.name}")


def read_values(path, configuration):
    rows = configuration.rows
    text = text_of(path, "the values")
    if not text.strip():
        raise DatasheetError(f"{shown(path)}: empty, without even the header line")

    reader = csv.DictReader(text.splitlines(keepends=True))
    header = reader.fieldnames or []
    for column in COLUMNS:
        if column not in header:
            raise DatasheetError(f"{shown(path)}:1: no {column} column")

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
            corner, key = sample.group(1), int(sample.group(2))
            if not 1 <= key <= row.samples:
                raise DatasheetError(f"{shown(path)}:{line}: {name} has {where}, past the {row.samples} samples of {shown(row.source)}")
            figures = row.sampled.setdefault(corner, {}) if corner in row.runs else None
        else:
            if sample:
                raise DatasheetError(f"{shown(path)}:{line}: {name} has no samples in {shown(row.source)}, but {where!r} is one")
            corner = key = where
            figures = row.figures if corner in row.runs else None
        if corner not in configuration.corners:
            raise DatasheetError(f"{shown(path)}:{line}: {name} has a value at {corner}, which no [[corner]] entry of {shown(configuration.path)} defines")
        if figures is None:
            raise DatasheetError(f"{shown(path)}:{line}: {name} has a value at {corner}, where {shown(row.source)} does not run it")
        if key in figures:
            raise DatasheetError(f"{shown(path)}:{line}: a second value of {name} at {where}")
        figures[key] = float(value)
        row.line = row.line or line

        netlist = record["netlist"].strip()
        if netlist and netlist not in netlists:
            netlists.append(netlist)
    return netlists


def values_of(row):
    return list(row.figures.values()) + [value for figures in row.sampled.values() for value in figures.values()]


def value_at(row, place):
    sample = SAMPLE.fullmatch(place)
    if row.samples and sample:
        return row.sampled.get(sample.group(1), {}).get(int(sample.group(2)))
    return row.figures.get(place)


def check_values(values, report, configuration):
    for row in configuration.rows.values():
        if not row.place:
            if row.line:
                raise DatasheetError(f"{shown(values)}:{row.line}: {row.name} has values, but {shown(report)} has it not measured")
            continue
        if not row.line:
            raise DatasheetError(f"{shown(values)}: no row {row.name}, which {shown(report)} has measured")

        if row.samples:
            for corner in row.runs:
                figures = row.sampled.get(corner, {})
                missing = [index for index in range(1, row.samples + 1) if index not in figures]
                if missing:
                    raise DatasheetError(
                        f"{shown(values)}: {row.name} lacks {corner} sample {missing[0]} of the {row.samples} that {shown(row.source)} asks for"
                    )
        else:
            missing = [corner for corner in row.runs if corner not in row.figures]
            if missing:
                raise DatasheetError(f"{shown(values)}: {row.name} has no value at {', '.join(missing)}")

        # values.csv and report.json must come from the same run
        count = len(values_of(row))
        if count != row.count:
            raise DatasheetError(f"{shown(values)}: {row.name} has {count} values, where {shown(report)} counts {row.count}")
        value = value_at(row, row.place)
        if value is None or not math.isclose(value, row.worst, rel_tol=1e-9):
            raise DatasheetError(f"{shown(values)}: {row.name} at {row.place} is {value}, where {shown(report)} gives the worst figure {row.worst!r}")


def figure(value):
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.3e}"
    return f"{value:#.4g}".rstrip(".")


def spread(figures):
    values = list(figures.values())
    return f"least {figure(min(values))}, greatest {figure(max(values))}, {len(values)} samples"


def figure_cells(row, corners):
    if row.samples:
        return [spread(row.sampled[corner]) if corner in row.sampled else "" for corner in corners]
    return [figure(row.figures[corner]) if corner in row.figures else "" for corner in corners]


def status(row):
    text = f"{row.word} (stretch)" if row.stretch else row.word
    if row.pending:
        text += f", pending: {row.pending}"
    return text


def escaped(text):
    return text.replace("|", "\\|")


def table(configuration):
    headings = ["Row", "About", "Limit", *configuration.corners, "Worst", "Where", "Unit", "Status"]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for row in configuration.rows.values():
        worst = "" if row.worst is None else figure(row.worst)
        cells = [row.name, escaped(row.about), limit_text(row), *figure_cells(row, configuration.corners), worst, row.place, row.unit, escaped(status(row))]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sentence(run, netlists):
    text = f"The table below was generated by `{GENERATOR}` from signoff's report.json and values.csv"
    if run:
        text += f", written by {run.strip().rstrip('.')}"
    if netlists:
        plural = "netlists" if len(netlists) > 1 else "netlist"
        text += f", on the {' and '.join(netlists)} {plural}"
    return text + "."


def replace_section(path, block, heading=HEADING):
    lines = text_of(path, "the document").splitlines(keepends=True)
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
        with os.fdopen(handle, "w", encoding="utf-8") as file:
            file.write(text)
        shutil.copymode(path, temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def datasheet(values, config, report, run=None):
    configuration = read_configuration(config)
    read_report(report, configuration)
    netlists = read_values(values, configuration)
    check_values(values, report, configuration)
    return sentence(run, netlists) + "\n\n" + table(configuration)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--report", type=Path, default=REPORT, help="report.json left by signoff run, whose spec check gives each status")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv left by the same run, which gives the corner columns")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of that run, with its includes")
    parser.add_argument("--document", type=Path, help="replace the text under its Rows heading in place of printing")
    parser.add_argument("--run", help="the run that wrote report.json and values.csv, such as the commit and the command")
    parser.add_argument("--heading", default=HEADING, help=f"the heading whose section is replaced (default {HEADING!r})")
    arguments = parser.parse_args(argv)

    try:
        if arguments.document and not arguments.run:
            raise DatasheetError("--document needs --run to name the run in the document")
        block = datasheet(arguments.values, arguments.config, arguments.report, arguments.run)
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
