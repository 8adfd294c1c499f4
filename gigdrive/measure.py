import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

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
    pass


def read_wrdata(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header = lines[0][1]
    if header[0] != "frequency":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not frequency (set wr_vecnames and wr_singlescale)")
    first_column = {}
    for name in names:
        where = [index for index, label in enumerate(header) if label == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path}: no real and imaginary column pair for {name}")
        first_column[name] = where[0]

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header names {len(header)}")
        for column, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: {header[column]} reads {field!r}, not a finite number")
            table[row, column] = float(field)
    if not np.all(np.isfinite(table)):
        row = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise MeasureError(f"{path}:{rows[row][0]}: number out of floating-point range")

    frequency = table[:, 0]
    vectors = {name: table[:, column] + 1j * table[:, column + 1] for name, column in first_column.items()}
    return frequency, vectors


def check_sweep(frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2:
        raise MeasureError(f"sweep has {frequency.size} point(s)")
    if frequency[0] <= 0:
        raise MeasureError(f"sweep starts at {frequency[0]:g} Hz, not a positive frequency")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"frequency does not increase at point {index + 1} ({frequency[index] / 1e9:.9g} GHz)")

    # band edges
    if frequency[0] > low * (1 + EDGE_TOLERANCE):
        raise MeasureError(f"sweep starts at {frequency[0] / 1e9:.9g} GHz, above {low / 1e9:g} GHz")
    if frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"sweep ends at {frequency[-1] / 1e9:.9g} GHz, below {high / 1e9:g} GHz")

    # density of every step that reaches into the band
    decades = np.diff(np.log10(frequency))
    inside = (frequency[1:] > low) & (frequency[:-1] < high)
    coarsest = int(np.argmax(np.where(inside, decades, -np.inf)))
    if decades[coarsest] > 1 / POINTS_PER_DECADE + STEP_TOLERANCE:
        raise MeasureError(
            f"step from {frequency[coarsest] / 1e9:.9g} GHz to {frequency[coarsest + 1] / 1e9:.9g} GHz "
            f"is {1 / decades[coarsest]:.4g} points a decade, fewer than {POINTS_PER_DECADE}"
        )


def in_band(frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency = np.asarray(frequency)
    return (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))


def rollett(s11, s12, s21, s22):
    determinant = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(determinant) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(determinant)


def edwards_sinsky(s11, s12, s21, s22):
    determinant = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - determinant * np.conj(s11)) + np.abs(s12 * s21))


def least_k(frequency, k):
    index = int(np.argmin(k))
    return float(k[index]), float(frequency[index])


def least_mu(frequency, mu):
    index = int(np.argmin(mu))
    return float(mu[index]), float(frequency[index])


def greatest_delta(delta):
    return float(np.max(delta))


def stability_figures(frequency, s11, s12, s21, s22):
    transfer = np.abs(s12 * s21)
    if np.any(transfer == 0):
        where = frequency[int(np.argmax(transfer == 0))]
        raise MeasureError(f"|S12 S21| is zero at {where / 1e9:.9g} GHz, K is undefined")
    k, delta = rollett(s11, s12, s21, s22)
    k_min, f_k_min = least_k(frequency, k)
    mu_min, f_mu_min = least_mu(frequency, edwards_sinsky(s11, s12, s21, s22))

    return {
        "k_min": k_min,
        "f_k_min": f_k_min / 1e9,
        "mu_min": mu_min,
        "f_mu_min": f_mu_min / 1e9,
        "delta_max": greatest_delta(delta),
    }


def sparam_figures(path, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency, s = read_wrdata(path, SPARAM_VECTORS)
    try:
        check_sweep(frequency, low, high)
        band = in_band(frequency, low, high)
        if not np.any(band):
            raise MeasureError(f"no point of the sweep lies from {low / 1e9:g} GHz to {high / 1e9:g} GHz")
        return stability_figures(frequency[band], *(s[name][band] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def sparam_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if name is None:
        if not folder:
            raise MeasureError(f"no file named and SIGNOFF_DIR is not set to find {SPARAM_FILE}")
        return Path(folder) / SPARAM_FILE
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
    arguments = parser.parse_args(argv)
    if arguments.command == "sparam" and arguments.band and arguments.band[0] >= arguments.band[1]:
        low, high = arguments.band
        command.error(f"argument --band: low edge {low:g} Hz is not below high edge {high:g} Hz")

    try:
        if arguments.command == "sparam":
            sparam(arguments.file, arguments.band)
    except MeasureError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
