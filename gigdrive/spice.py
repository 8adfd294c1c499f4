import re
from dataclasses import dataclass, field

from gigdrive import files
from gigdrive.files import FileError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass
class Card:
    line: int
    words: list


@dataclass
class Instance:
    name: str
    nets: tuple
    model: str
    params: tuple
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    line: int
    instances: list = field(default_factory=list)
    others: list = field(default_factory=list)


@dataclass
class Netlist:
    subcircuits: dict
    top: list


def read_text(path):
    try:
        return files.read_text(path, "the netlist")
    except FileError as error:
        raise SpiceError(str(error)) from None


def place(source, line):
    return f"{source}, line {line}" if source else f"line {line}"


def cards(text, source=None):
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SpiceError(f"{place(source, number)}: continuation with nothing to continue")
            found[-1].words.extend(line[1:].split())
        else:
            found.append(Card(number, line.split()))
    return found


def instance(card, source=None):
    split = next((index for index, word in enumerate(card.words) if "=" in word), len(card.words))
    words, params = card.words[1:split], card.words[split:]
    if len(words) < 2 or any("=" not in word or word.startswith("=") for word in params):
        raise SpiceError(f"{place(source, card.line)}: {card.words[0]} is not an instance with nets, a model and then parameters")
    pairs = tuple(tuple(word.split("=", 1)) for word in params)
    return Instance(card.words[0], tuple(words[:-1]), words[-1], pairs, card.line)


def netlist(text, source=None):
    subcircuits = {}
    top = []
    current = None
    for card in cards(text, source):
        keyword = card.words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"{place(source, card.line)}: .subckt inside {current.name}, opened on line {current.line}")
            if len(card.words) < 2 or card.words[1].lower() in subcircuits:
                raise SpiceError(f"{place(source, card.line)}: .subckt without a new name")
            ports = tuple(word for word in card.words[2:] if "=" not in word and word.lower() != "params:")
            current = Subcircuit(card.words[1], ports, card.line)
        elif keyword == ".ends":
            if current is None or (len(card.words) > 1 and card.words[1].lower() != current.name.lower()):
                raise SpiceError(f"{place(source, card.line)}: .ends does not close an open .subckt")
            subcircuits[current.name.lower()] = current
            current = None
        elif current is None:
            top.append(card)
        elif keyword.startswith("x"):
            current.instances.append(instance(card, source))
        else:
            current.others.append(card)
    if current is not None:
        raise SpiceError(f"{place(source, current.line)}: .subckt {current.name} is never closed")
    return Netlist(subcircuits, top)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise SpiceError(f"{text!r} is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(f"{float(match.group(1)) * scale:.12g}")
