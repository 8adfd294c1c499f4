import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gigdrive import linearity
from gigdrive import stability
from gigdrive.stability import rollett
from gigdrive.stability import mu as edwards_sinsky

BAND_LOW_HZ = 0.1e9
BAND_HIGH_HZ = 10e9
POINTS_PER_DECADE = 20

# ngspice writes eight significant digits with numdgt=7, so a band edge may
# be missed by this relative amount and a step may exceed 1/20 decade by
# STEP_TOLERANCE decades through rounding alone.
EDGE_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-6

SPARAM_FILE = "sparam.dat"
SPARAM_VECTORS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    def __init__(self, message, point=None):
        super().__init__(message)
        self.point = point


def column_name(header, column):
    if column >= len(header):
        return f"column {column + 1}"
    label = header[column]
    if column + 1 < len(header) and header[column + 1] == label:
        label += " real"
    elif column > 0 and header[column - 1] == label:
        label += " imaginary"
    return f"column {column + 1} ({label})"


def decoded(path, number, raw, header=None):
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        byte = f"byte 0x{raw[error.start]:02x}"
        if header is None:
            raise MeasureError(f"{path}:{number}: {byte} in the header is not UTF-8") from None
        column = sum(1 for field in re.finditer(rb"\S+", raw) if field.start() <= error.start) - 1
        raise MeasureError(f"{path}:{number}: {byte} in {column_name(header, column)} is not UTF-8") from None


def read_wrdata(path, names):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [(number, raw) for number, raw in enumerate(data.splitlines(), start=1) if raw.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header_line, raw = lines[0]
    header = decoded(path, header_line, raw).split()
    if not header or header[0] != "frequency":
        first = repr(header[0]) if header else "blank"
        raise MeasureError(
            f"{path}:{header_line}: first column is {first}, not frequency (set wr_vecnames and wr_singlescale)"
        )
    first_column = {}
    for name in names:
        where = [index for index, label in enumerate(header) if label == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path}:{header_line}: no real and imaginary column pair for {name}")
        first_column[name] = where[0]

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.empty((len(rows), len(header)))
    for row, (number, raw) in enumerate(rows):
        fields = decoded(path, number, raw, header).split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header names {len(header)}")
        for column, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: {column_name(header, column)} reads {field!r}, not a number")
            value = float(field)
            if not math.isfinite(value):
                raise MeasureError(
                    f"{path}:{number}: {column_name(header, column)} reads {field!r}, out of floating-point range"
                )
            table[row, column] = value

    frequency = table[:, 0]
    vectors = {name: table[:, column] + 1j * table[:, column + 1] for name, column in first_column.items()}
    return frequency, vectors, np.array([number for number, _ in rows])


def check_sweep(frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise MeasureError(f"sweep has {frequency.size} point(s)")
    if frequency[0] <= 0:
        raise MeasureError(f"sweep starts at {frequency[0]:g} Hz, not a positive frequency", point=0)
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"frequency {frequency[index] / 1e9:.9g} GHz does not rise above the {frequency[index - 1] / 1e9:.9g} GHz "
            "before it",
            point=index,
        )

    # band edges
    if frequency[0] > low * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"sweep starts at {frequency[0] / 1e9:.9g} GHz, above {low / 1e9:g} GHz", point=0)
    if frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"sweep ends at {frequency[-1] / 1e9:.9g} GHz, below {high / 1e9:g} GHz", point=frequency.size - 1
        )

    # Every step that reaches into the band, one across an edge included, is
    # held to the density rule, because the figures are taken at the grid
    # points inside the band and never interpolated to an edge.
    decades = np.diff(np.log10(frequency))
    inside = (frequency[1:] > low) & (frequency[:-1] < high)
    coarsest = int(np.argmax(np.where(inside, decades, -np.inf)))
    if decades[coarsest] > 1 / POINTS_PER_DECADE + STEP_TOLERANCE:
        raise MeasureError(
            f"step from {frequency[coarsest] / 1e9:.9g} GHz to {frequency[coarsest + 1] / 1e9:.9g} GHz "
            f"is {1 / decades[coarsest]:.4g} points a decade, fewer than {POINTS_PER_DECADE}",
            point=coarsest + 1,
        )


def in_band(frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency = np.asarray(frequency)
    return (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))


def stability_figures(frequency, s11, s12, s21, s22):
    s = {"s_1_1": s11, "s_1_2": s12, "s_2_1": s21, "s_2_2": s22}
    with np.errstate(over="ignore"):
        transfer = np.abs(s12 * s21)
    if np.any(transfer == 0):
        index = int(np.argmax(transfer == 0))
        zero = " and ".join(name for name in ("s_1_2", "s_2_1") if s[name][index] == 0) or "|S12 S21|"
        raise MeasureError(f"{zero} is zero at {frequency[index] / 1e9:.9g} GHz, K is undefined", point=index)

    # A point whose K, mu or |D| is not finite fails, because a magnitude
    # above about 1e154 overflows when squared and leaves K as nan, from
    # which no least value can be taken.
    with np.errstate(over="ignore", invalid="ignore"):
        k, delta = rollett(s11, s12, s21, s22)
        mu = edwards_sinsky(s11, s12, s21, s22)
    finite = np.isfinite(k) & np.isfinite(mu) & np.isfinite(delta)
    if not np.all(finite):
        index = int(np.argmin(finite))
        largest = max(s, key=lambda name: abs(s[name][index]))
        raise MeasureError(
            f"{largest} of magnitude {abs(s[largest][index]):.3g} at {frequency[index] / 1e9:.9g} GHz "
            "is too large for K and mu",
            point=index,
        )

    # the picks themselves are the stability module's
    figures = stability.sweep(frequency, s11, s12, s21, s22)
    return {name: figures[name] for name in ("k_min", "f_k_min", "mu_min", "f_mu_min", "delta_max")}


def located(path, error, lines):
    if error.point is None:
        return MeasureError(f"{path}: {error}")
    return MeasureError(f"{path}:{lines[error.point]}: {error}")


def sparam_figures(path, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency, s, lines = read_wrdata(path, SPARAM_VECTORS)
    try:
        check_sweep(frequency, low, high)
    except MeasureError as error:
        raise located(path, error, lines) from None

    band = np.flatnonzero(in_band(frequency, low, high))
    if band.size == 0:
        raise MeasureError(f"{path}: no point of the sweep lies from {low / 1e9:g} GHz to {high / 1e9:g} GHz")
    try:
        return stability_figures(frequency[band], *(s[name][band] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    except MeasureError as error:
        raise located(path, error, lines[band]) from None


def sparam_path(name):
    return run_path(name, SPARAM_FILE)


def run_path(name, default):
    folder = os.environ.get("SIGNOFF_DIR")
    if name is None:
        if not folder:
            raise MeasureError(f"no file named and SIGNOFF_DIR is not set to find {default}")
        return Path(folder) / default
    # The post script starts in the project root, so a relative name is
    # taken from the run folder whenever SIGNOFF_DIR is set.
    return Path(folder or ".") / name


def sparam(name, band):
    figures = sparam_figures(sparam_path(name), *(band or (BAND_LOW_HZ, BAND_HIGH_HZ)))

    # Mu is printed only where a band is given, so the in-band benches,
    # which give none, print the three figures that they always have.
    if band is None:
        figures = {key: figures[key] for key in ("k_min", "f_k_min", "delta_max")}
    print("\n".join(f"{key} = {value!r}" for key, value in figures.items()))


class Parser(argparse.ArgumentParser):
    # A post script's stderr lands in the sign-off's run.log, so a usage
    # error is given in one line like every other failure.
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def duration(text):
    if not NUMBER.fullmatch(text) or not 0 < float(text) < 1e-3:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in seconds below 1 ms")
    return float(text)


def whole(text):
    if not re.fullmatch(r"[1-9]\d{0,5}", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of periods")
    return int(text)


def linearity_run(name, settle, periods):
    path = run_path(name, linearity.DATA_FILE)
    result = linearity.analysed(path, settle, periods, linearity.feed_resistance(os.environ))
    print("\n".join(f"{key} = {value!r}" for key, value in linearity.figures(result).items()))


def band_edge(text):
    if not NUMBER.fullmatch(text) or not 0 < float(text) < math.inf:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive frequency in Hz")
    return float(text)


def main(argv=None):
    parser = Parser(prog="python -m gigdrive.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser(
        "sparam", help=f"least K and mu and greatest |D| from ngspice wrdata (default $SIGNOFF_DIR/{SPARAM_FILE})"
    )
    command.add_argument("file", nargs="?")
    command.add_argument(
        "--band",
        nargs=2,
        type=band_edge,
        metavar=("LOW", "HIGH"),
        help=f"band edges in Hz, adding mu to the figures (default {BAND_LOW_HZ:g} {BAND_HIGH_HZ:g}, without mu)",
    )
    command = commands.add_parser(
        "linearity", help="compression, AM-PM and two-tone intercepts from the linearity bench's wrdata"
    )
    command.add_argument("file", nargs="?")
    command.add_argument("--settle", type=duration, required=True, help="settling of each step in seconds")
    command.add_argument("--periods", type=whole, required=True, help="carrier periods in each single-tone window")
    arguments = parser.parse_args(argv)
    if arguments.command == "sparam" and arguments.band and arguments.band[0] >= arguments.band[1]:
        low, high = arguments.band
        command.error(f"argument --band: low edge {low:g} Hz is not below high edge {high:g} Hz")

    try:
        if arguments.command == "sparam":
            sparam(arguments.file, arguments.band)
        else:
            linearity_run(arguments.file, arguments.settle, arguments.periods)
    except (MeasureError, linearity.LinearityError) as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
