import re
import tomllib
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]


class FileError(Exception):
    pass


def shown(path):
    # a path inside the project is shown from its root
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_kit_text(path, what):
    # The kit's model cards carry Latin-1 micro and degree signs in their
    # comments, so they are read as Latin-1, which any byte is.
    try:
        return Path(path).read_bytes().decode("latin-1")
    except OSError as error:
        raise FileError(f"{path}: cannot read {what} ({error.strerror})") from None


def subcircuit_text(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", text, re.S | re.M | re.I)
    return found.group(1) if found else None


def read_text(path, what="the file", shown=str):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise FileError(f"{shown(path)}: cannot read {what} ({error.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise FileError(f"{shown(path)}, line {line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None


def includes(path, data, shown=str):
    included = data.get("include", [])
    if isinstance(included, str):
        return [included]
    if not isinstance(included, list):
        raise FileError(f"{shown(path)}: include is {included!r}, not a path or a list of paths")
    for position, name in enumerate(included, start=1):
        if not isinstance(name, str):
            raise FileError(f"{shown(path)}: include entry {position} is {name!r}, not a path")
    return included


def read_configs(paths, root, shown=str):
    # Each signoff configuration comes after the files it includes, as in
    # signoff's own table, and includes are taken from the project root.
    tables = []
    seen = set()

    def read(path):
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            data = tomllib.loads(read_text(path, "the configuration", shown))
        except tomllib.TOMLDecodeError as error:
            raise FileError(f"{shown(path)}: {error}") from None
        for name in includes(path, data, shown):
            read(Path(root) / name)
        tables.append((path, data))

    for path in paths:
        read(Path(path))
    return tables
