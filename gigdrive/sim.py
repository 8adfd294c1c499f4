import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gigdrive import files
from gigdrive.files import FileError

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CONFIGS = (ROOT / "signoff" / "driver.limits.toml", ROOT / "signoff" / "driver_crossings.toml")
BENCHES = ROOT / "signoff" / "driver.toml"
NETLIST = ROOT / "cells" / "driver.spice"
SEED = 1
WORKERS_MAX = 8

DECK = "run.sp"
LOG = "run.log"
POST_LOG = "post.log"
CELLS = "cells.spice"
SPICEINIT = ".spiceinit"
FIGURES = "figures.csv"
FIGURE_COLUMNS = ("bench", "corner", "figure", "value")
GENERATOR = "gigdrive.sim"

# kit libraries in the order of the run header, each with the corner field that picks its section
LIBRARIES = (
    ("cornerMOSlv.lib", "mos", "process"),
    ("cornerMOShv.lib", "mos", "process"),
    ("cornerRES.lib", "res", "res"),
    ("cornerCAP.lib", "cap", "cap"),
    ("cornerHBT.lib", "hbt", "hbt"),
    ("cornerDIO.lib", "dio", "diode"),
)
BONDPAD = "sg13g2_bondpad.lib"

# cornerDIO has tt, ss and ff only, so the skewed MOS corners sf and fs take
# the typical diodes, as the run headers of signoff do
DIODE = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}

# sections that are not corners but statistical variants of one
VARIANTS = ("_mismatch", "_stat")

CORNER_TEXT = ("name", "process", "hbt", "res", "cap")
CORNER_NUMBERS = ("vdd", "temp")
CORNER_DEFAULTS = {"hbt": "typ", "res": "typ", "cap": "typ"}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NAME = re.compile(r"[A-Za-z_]\w*")
FIGURE_LINE = re.compile(r"\s*([^\s=]+)\s*=(.*)")

# a .meas result carries the place it was taken after its value
MEASURE_TAIL = re.compile(r"(\s+(at|from|to|targ|trig)=\s*\S+)*\s*")
ERROR_LINE = re.compile(r"^[ \t]*error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*", re.IGNORECASE | re.MULTILINE)


class SimError(Exception):
    pass


class RunError(SimError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float
    source: Path = field(default=None, compare=False)

    @property
    def diode(self):
        return DIODE.get(self.process, self.process)


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str
    sections: dict

    @property
    def models(self):
        return self.root / self.name / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.root / self.name / "libs.tech" / "ngspice" / SPICEINIT


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: tuple = ()


def kit(root=None, name=KIT):
    if name != KIT:
        raise SimError(f"kit {name}: gigdrive.sim runs {KIT} only")
    if root is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SimError(f"PDK_ROOT is not set, so the {KIT} corner libraries cannot be found")
    found = Kit(Path(root), name, {})
    if not found.models.is_dir():
        raise SimError(f"PDK_ROOT {root} holds no {name} ({found.models} is not a folder)")

    for library, _, _ in LIBRARIES:
        path = found.models / library
        try:
            text = files.read_text(path, "the corner library")
        except FileError as error:
            raise SimError(str(error)) from None
        found.sections[library] = {match.lower() for match in re.findall(r"^\s*\.lib\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    for path in (found.models / BONDPAD, found.spiceinit):
        if not path.is_file():
            raise SimError(f"{path}: the kit file is missing")
    return found


def where(corner):
    return f"{corner.source}: corner {corner.name}" if corner.source else f"corner {corner.name}"


def libraries(corner, kit):
    chosen = []
    for library, prefix, name in LIBRARIES:
        value = getattr(corner, name)
        section = f"{prefix}_{value}".lower()
        if section.endswith(VARIANTS) or section not in kit.sections[library]:
            shown = f"process = {corner.process!r}" if name == "diode" else f"{name} = {value!r}"
            raise SimError(f"{where(corner)}, {shown}: {library} has no section {section}")
        chosen.append((kit.models / library, section))
    return chosen


def number_text(value):
    return f"{value:.12g}"


def header(corner, kit, seed=SEED):
    lines = [f"* {corner.name}: MOS {corner.process}, HBT {corner.hbt}, RES {corner.res}, CAP {corner.cap}, {number_text(corner.vdd)} V, {number_text(corner.temp)} C"]
    lines += [f".lib {path} {section}" for path, section in libraries(corner, kit)]
    lines += [
        f".include {kit.models / BONDPAD}",
        f".option seed={seed}",
        f".temp {number_text(corner.temp)}",
        f".param vdd={number_text(corner.vdd)}",
    ]
    return "\n".join(lines) + "\n"


def corner_entry(entry, path, position, kit):
    if not isinstance(entry, dict):
        raise SimError(f"{path}: corner entry {position} is not a table")
    name = entry.get("name", f"entry {position}")
    if not isinstance(name, str):
        raise SimError(f"{path}: corner entry {position}, name = {name!r} is not text")
    for key in entry:
        if key not in CORNER_TEXT + CORNER_NUMBERS:
            raise SimError(f"{path}: corner {name}, field {key} is not one that gigdrive.sim reads")

    values = {}
    for key in CORNER_TEXT + CORNER_NUMBERS:
        if key not in entry and key not in CORNER_DEFAULTS:
            raise SimError(f"{path}: corner {name} has no {key}")
        value = entry.get(key, CORNER_DEFAULTS.get(key))
        if key in CORNER_NUMBERS:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SimError(f"{path}: corner {name}, {key} = {value!r} is not a number")
            value = float(value)
        elif not isinstance(value, str) or not value:
            raise SimError(f"{path}: corner {name}, {key} = {value!r} is not a name")
        values[key] = value
    corner = Corner(**values, source=path)
    libraries(corner, kit)
    return corner


def read_corners(paths, kit):
    try:
        tables = files.read_configs(paths, ROOT)
    except FileError as error:
        raise SimError(str(error)) from None

    corners = {}
    for path, data in tables:
        named = data.get("kit", kit.name)
        if named != kit.name:
            raise SimError(f"{path}: kit = {named!r}, but the corners are run on {kit.name}")
        entries = data.get("corner", [])
        if not isinstance(entries, list):
            raise SimError(f"{path}: corner is not a list of tables")
        for position, entry in enumerate(entries, start=1):
            corner = corner_entry(entry, path, position, kit)
            known = corners.setdefault(corner.name, corner)
            if known != corner:
                raise SimError(f"{path}: corner {corner.name} differs from the one of {known.source}")
    return corners


def read_benches(path):
    try:
        tables = files.read_configs([path], ROOT)
    except FileError as error:
        raise SimError(str(error)) from None

    benches = {}
    for source, data in tables:
        entries = data.get("bench", [])
        if not isinstance(entries, list):
            raise SimError(f"{source}: bench is not a list of tables")
        for position, entry in enumerate(entries, start=1):
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise SimError(f"{source}: bench entry {position} has no name")
            name = entry["name"]
            deck = entry.get("deck")
            post = entry.get("post", "")
            if deck is None:
                benches[name] = None
                continue
            if not isinstance(deck, str) or not isinstance(post, str):
                raise SimError(f"{source}: bench {name}, deck and post are not text")
            try:
                argv = tuple(shlex.split(post))
            except ValueError as error:
                raise SimError(f"{source}: bench {name}, post: {error}") from None
            benches[name] = Bench(name, ROOT / deck, argv)
    return benches


def chosen(table, names, what, source):
    for position, name in enumerate(names):
        if name not in table:
            raise SimError(f"{source}: no {what} {name}")
        if name in names[:position]:
            raise SimError(f"{what} {name} is named twice")
    return [table[name] for name in names]


def parameters(pairs):
    lines = []
    for pair in pairs:
        name, equals, value = pair.partition("=")
        if not equals or not NAME.fullmatch(name) or not value or any(space.isspace() for space in value):
            raise SimError(f"--param {pair!r} is not NAME=VALUE")
        lines.append(f".param {name}={value}")
    return lines


def read(path, what):
    try:
        return files.read_text(path, what)
    except FileError as error:
        raise SimError(str(error)) from None


def deck(bench_text, header_text, parameter_lines, source):
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip():
        raise SimError(f"{source}: the first line is not a title")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()

    # the caller's parameters come last, because a later .param overrides an
    # earlier one in ngspice and the board file sets its own defaults
    marker = f"* generated by {GENERATOR} from {source}"
    return "\n".join([lines[0], marker, header_text.rstrip("\n"), f".include {CELLS}", *body, *parameter_lines, ".end", ""])


def figures(text, log):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, rest = match.groups()
        value = rest.split(None, 1)
        if not value or not NUMBER.fullmatch(value[0]) or not MEASURE_TAIL.fullmatch(rest.strip()[len(value[0]):]):
            raise RunError(f"{log}: figure line {line.strip()!r} does not read as a number")
        if name in found:
            raise RunError(f"{log}: figure {name} is printed twice")
        found[name] = float(value[0])
    return found


def environment(kit):
    return dict(os.environ, PDK_ROOT=str(kit.root), PDK=kit.name, OMP_NUM_THREADS="1")


def run_folder(folder):
    folder = Path(folder).resolve()
    if folder == ROOT or folder in ROOT.parents or (folder / ".git").exists():
        raise SimError(f"{folder}: the project root cannot be a run folder")
    return folder


def empty(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def execute(argv, cwd, env, log, what):
    try:
        result = subprocess.run(argv, cwd=cwd, env=env, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise RunError(f"{log}: cannot start {argv[0]} ({error.strerror})") from None
    log.write_text(result.stdout + result.stderr)
    error = ERROR_LINE.search(result.stdout + result.stderr)
    if result.returncode != 0:
        last = [line.strip() for line in result.stderr.splitlines() if line.strip()]
        reported = f", after {error.group().strip()!r}" if error else f", after {last[-1]!r}" if last else ""
        raise RunError(f"{log}: {what} exited with status {result.returncode}{reported}")
    if error:
        raise RunError(f"{log}: {what} reports {error.group().strip()!r}")
    return result.stdout


@dataclass
class Run:
    bench: Bench
    corner: Corner
    folder: Path
    text: str
    netlist: Path
    init: str


def prepare(bench, corner, folder, kit, netlist=NETLIST, params=(), seed=SEED):
    # every input is read before anything is written
    text = deck(read(bench.deck, "the bench"), header(corner, kit, seed), parameters(params), bench.deck)
    read(netlist, "the netlist")
    init = read(kit.spiceinit, "the kit's .spiceinit")
    return Run(bench, corner, run_folder(folder), text, Path(netlist), init)


def launch(run, kit):
    # run folder
    folder = empty(run.folder)
    (folder / DECK).write_text(run.text)
    shutil.copyfile(run.netlist, folder / CELLS)
    (folder / SPICEINIT).write_text(run.init.rstrip("\n") + "\n\n* one thread per run\nset num_threads=1\n")

    # deck
    log = folder / LOG
    found = figures(execute(["ngspice", "-b", DECK], folder, environment(kit), log, "ngspice"), log)

    if run.bench.post:
        # gigdrive.measure finds its run folder in SIGNOFF_DIR when no file is named
        argv = [word.replace("{folder}", str(folder)) for word in run.bench.post]
        log = folder / POST_LOG
        post = figures(execute(argv, ROOT, dict(environment(kit), SIGNOFF_DIR=str(folder)), log, "the post command"), log)
        for name in post:
            if name in found:
                raise RunError(f"{log}: figure {name} is printed by the deck too")
        found.update(post)

    if not found:
        raise RunError(f"{log}: no figure is printed")
    return found


def run(bench, corner, folder, kit, netlist=NETLIST, params=(), seed=SEED):
    return launch(prepare(bench, corner, folder, kit, netlist, params, seed), kit)


def workers_default():
    return min(os.cpu_count() or 1, WORKERS_MAX)


def sweep(benches, corners, out, kit, netlist=NETLIST, params=(), seed=SEED, workers=None):
    workers = workers_default() if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SimError(f"workers = {workers!r} is not a positive count")
    out = Path(out)
    if not benches or not corners:
        raise SimError("a sweep needs a bench and a corner")

    # two runs in one folder would overwrite each other
    pairs = [(bench.name, corner.name) for bench in benches for corner in corners]
    for position, pair in enumerate(pairs):
        if pair in pairs[:position]:
            raise SimError(f"bench {pair[0]} at corner {pair[1]} is asked for twice")
    runs = [prepare(bench, corner, out / bench.name / corner.name, kit, netlist, params, seed) for bench in benches for corner in corners]

    table = out / FIGURES
    if table.exists():
        table.unlink()

    def attempt(run):
        try:
            return launch(run, kit), None
        except RunError as error:
            return None, f"{run.bench.name} at {run.corner.name}: {error}"
        except OSError as error:
            return None, f"{run.bench.name} at {run.corner.name}: cannot write in {run.folder} ({error.strerror})"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(attempt, runs))

    failures = [failure for _, failure in results if failure]
    if failures:
        others = len(failures) - 1
        more = f" ({others} other run{'s' if others > 1 else ''} failed too)" if others else ""
        raise RunError(f"{failures[0]}{more}; {table} is not written")

    rows = [(run.bench.name, run.corner.name, name, value) for run, (found, _) in zip(runs, results) for name, value in found.items()]
    partial = table.with_suffix(".csv.partial")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURE_COLUMNS)
        writer.writerows((bench, corner, name, repr(value)) for bench, corner, name, value in rows)
    partial.replace(table)
    return rows


def printed(rows):
    heads = [column.capitalize() for column in FIGURE_COLUMNS]
    cells = [heads] + [[bench, corner, name, f"{value:.7g}"] for bench, corner, name, value in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(heads))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"sim: {message}\n")


def count(text):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive count")
    return int(text)


def seed_value(text):
    if not re.fullmatch(r"\d+", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a seed, a whole number")
    return int(text)


def main(argv=None):
    parser = Parser(prog="python -m gigdrive.sim")
    parser.add_argument("--bench", action="append", required=True, metavar="NAME", help="bench of the bench table, once for each")
    parser.add_argument("--corners", metavar="NAME,NAME", help="corners to run (default: every corner of the configurations)")
    parser.add_argument("--out", type=Path, required=True, help="folder that takes BENCH/CORNER run folders and figures.csv")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="cell netlist (default: the schematic cells/driver.spice)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="extra .param line, once for each")
    parser.add_argument("--config", type=Path, action="append", help="signoff configuration whose [[corner]] tables are read")
    parser.add_argument("--benches", type=Path, default=BENCHES, help="signoff configuration whose [[bench]] tables are read")
    parser.add_argument("--workers", type=count, help=f"runs at once (default: the cores, at most {WORKERS_MAX})")
    parser.add_argument("--seed", type=seed_value, default=SEED, help=f"ngspice seed (default {SEED})")
    parser.add_argument("--kit", default=KIT, help=f"kit under PDK_ROOT (default {KIT})")
    arguments = parser.parse_args(argv)

    try:
        found = kit(name=arguments.kit)
        configs = arguments.config or CONFIGS
        corners = read_corners(configs, found)
        if arguments.corners is not None:
            names = [name.strip() for name in arguments.corners.split(",")]
            corners = chosen(corners, names, "corner", ", ".join(map(str, configs)))
        else:
            corners = list(corners.values())
        benches = chosen(read_benches(arguments.benches), arguments.bench, "bench", arguments.benches)
        for name, bench in zip(arguments.bench, benches):
            if bench is None:
                raise SimError(f"{arguments.benches}: bench {name} has no deck, and gigdrive.sim runs decks only")
        parameters(arguments.param)
    except SimError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 2

    try:
        rows = sweep(benches, corners, arguments.out, found, arguments.netlist, arguments.param, arguments.seed, arguments.workers)
    except RunError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    except SimError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 2
    print(printed(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
