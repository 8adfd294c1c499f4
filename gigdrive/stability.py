import math
import re

import numpy as np

from gigdrive.files import FileError, read_text

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
REFERENCE_OHMS = 50.0

# frequency, then S11, S21, S12 and S22 as pairs, on one line
TWO_PORT_FIELDS = 9


class StabilityError(Exception):
    pass


def determinant(s11, s12, s21, s22):
    return s11 * s22 - s12 * s21


# Fundamentals of RF amplifier design, chapter 1, equations 6 and 7
def rollett(s11, s12, s21, s22):
    delta = determinant(s11, s12, s21, s22)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


# Edwards-Sinsky mu, load side
def mu(s11, s12, s21, s22):
    delta = determinant(s11, s12, s21, s22)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_source(s11, s12, s21, s22):
    delta = determinant(s11, s12, s21, s22)
    return (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + np.abs(s12 * s21))


def b1(s11, s12, s21, s22):
    return 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(determinant(s11, s12, s21, s22)) ** 2


def b2(s11, s12, s21, s22):
    return 1 - np.abs(s11) ** 2 + np.abs(s22) ** 2 - np.abs(determinant(s11, s12, s21, s22)) ** 2


def point_name(index, frequency):
    if frequency is None:
        return f"point {index + 1}"
    return f"{np.ravel(frequency)[index] / 1e9:.9g} GHz"


def first(condition):
    condition = np.ravel(condition)
    return int(np.argmax(condition)) if condition.any() else None


# Fundamentals of RF amplifier design, chapter 1, equations 10 to 13
def circle(reflection, other, delta, transfer, side, frequency):
    denominator = np.abs(delta) ** 2 - np.abs(reflection) ** 2
    flat = first(denominator == 0)
    if flat is not None:
        raise StabilityError(
            f"|D| equals |{side}| at {point_name(flat, frequency)}, so the {side} stability boundary is a line"
        )
    return (other * np.conj(delta) - np.conj(reflection)) / denominator, np.abs(transfer / denominator)


def load_circle(s11, s12, s21, s22, frequency=None):
    return circle(s22, s11, determinant(s11, s12, s21, s22), s12 * s21, "S22", frequency)


def source_circle(s11, s12, s21, s22, frequency=None):
    return circle(s11, s22, determinant(s11, s12, s21, s22), s12 * s21, "S11", frequency)


def maximum_stable_gain(s11, s12, s21, s22, frequency=None):
    zero = first(np.abs(s12) == 0)
    if zero is not None:
        raise StabilityError(f"S12 is zero at {point_name(zero, frequency)}, the maximum stable gain is unbounded")
    return np.abs(s21) / np.abs(s12)


def maximum_available_gain(s11, s12, s21, s22, frequency=None):
    zero = first(np.abs(s12 * s21) == 0)
    if zero is not None:
        raise StabilityError(f"S12 S21 is zero at {point_name(zero, frequency)}, K is undefined")
    k, _ = rollett(s11, s12, s21, s22)
    below = first(~(k >= 1))
    if below is not None:
        raise StabilityError(
            f"K is {np.ravel(k)[below]:.6g} at {point_name(below, frequency)}, below 1, "
            "where only the maximum stable gain is defined"
        )

    # Equation 8 of Fundamentals of RF amplifier design, chapter 1, is taken
    # where B1 is below zero and equation 9 elsewhere. Equation 8 is printed
    # without the magnitude bars of equation 9, and both are power gains, so
    # both are taken in magnitude.
    root = np.sqrt(k**2 - 1)
    return maximum_stable_gain(s11, s12, s21, s22, frequency) * np.where(
        b1(s11, s12, s21, s22) < 0, k + root, k - root
    )


def least_k(frequency, k):
    index = int(np.argmin(k))
    return float(k[index]), float(frequency[index])


def least_mu(frequency, mu):
    index = int(np.argmin(mu))
    return float(mu[index]), float(frequency[index])


def greatest_delta(frequency, delta):
    index = int(np.argmax(delta))
    return float(delta[index]), float(frequency[index])


def sweep(frequency, s11, s12, s21, s22):
    frequency = np.ravel(frequency)
    s = [np.ravel(value) for value in (s11, s12, s21, s22)]
    if frequency.size == 0 or any(value.size != frequency.size for value in s):
        sizes = ", ".join(str(value.size) for value in [frequency, *s])
        raise StabilityError(f"sweep has {sizes} points of frequency, S11, S12, S21 and S22, not one equal count")

    zero = first(np.abs(s[1] * s[2]) == 0)
    if zero is not None:
        raise StabilityError(f"S12 S21 is zero at {point_name(zero, frequency)}, K is undefined")
    with np.errstate(over="ignore", invalid="ignore"):
        k, delta = rollett(*s)
        load_mu = mu(*s)
    finite = np.isfinite(k) & np.isfinite(load_mu) & np.isfinite(delta)
    if not finite.all():
        raise StabilityError(f"K, mu or |D| is not finite at {point_name(first(~finite), frequency)}")

    k_min, f_k_min = least_k(frequency, k)
    mu_min, f_mu_min = least_mu(frequency, load_mu)
    delta_max, f_delta_max = greatest_delta(frequency, delta)
    return {
        "k_min": k_min,
        "f_k_min": f_k_min / 1e9,
        "mu_min": mu_min,
        "f_mu_min": f_mu_min / 1e9,
        "delta_max": delta_max,
        "f_delta_max": f_delta_max / 1e9,
    }


def option_line(path, number, fields):
    scale, form = 1e9, "ma"
    words = iter(field.lower() for field in fields)
    for word in words:
        if word in FREQUENCY_UNITS:
            scale = FREQUENCY_UNITS[word]
        elif word in FORMATS:
            form = word
        elif word in ("y", "z", "h", "g"):
            raise StabilityError(f"{path}:{number}: option line gives {word.upper()} parameters, only S is read")
        elif word == "r":
            value = next(words, "")
            if not NUMBER.fullmatch(value):
                raise StabilityError(f"{path}:{number}: reference resistance reads {value!r}, not a number")
            if float(value) != REFERENCE_OHMS:
                raise StabilityError(
                    f"{path}:{number}: reference resistance is {value} ohm, only {REFERENCE_OHMS:g} ohm is read"
                )
        elif word != "s":
            raise StabilityError(f"{path}:{number}: option line reads {word!r}, not a unit, parameter or format")
    return scale, form


def pair(form, first_value, second_value):
    if form == "ri":
        return complex(first_value, second_value)
    magnitude = first_value if form == "ma" else 10 ** (first_value / 20)
    return magnitude * complex(math.cos(math.radians(second_value)), math.sin(math.radians(second_value)))


def read_touchstone(path):
    try:
        text = read_text(path, "the Touchstone file")
    except FileError as error:
        raise StabilityError(str(error)) from None

    options = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue

        # option line
        if line.startswith("#"):
            if options is not None:
                raise StabilityError(f"{path}:{number}: a second option line")
            if rows:
                raise StabilityError(f"{path}:{number}: option line after the first data row")
            options = option_line(path, number, line[1:].split())
            continue
        if line.startswith("["):
            raise StabilityError(f"{path}:{number}: keyword {line.split()[0]} of Touchstone 2 is not read")
        if options is None:
            raise StabilityError(f"{path}:{number}: data row before the option line")

        # data row
        fields = line.split()
        if len(fields) != TWO_PORT_FIELDS:
            raise StabilityError(
                f"{path}:{number}: {len(fields)} values where a two-port row has {TWO_PORT_FIELDS}"
            )
        values = []
        for column, field in enumerate(fields, start=1):
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise StabilityError(f"{path}:{number}: value {column} reads {field!r}, not a finite number")
            values.append(float(field))
        frequency = values[0] * options[0]
        if frequency <= 0:
            raise StabilityError(f"{path}:{number}: frequency {frequency:g} Hz is not positive")
        if rows and frequency <= rows[-1][0]:
            raise StabilityError(
                f"{path}:{number}: frequency {frequency / 1e9:.9g} GHz does not rise above the "
                f"{rows[-1][0] / 1e9:.9g} GHz before it"
            )
        s11, s21, s12, s22 = (pair(options[1], *values[index : index + 2]) for index in (1, 3, 5, 7))
        rows.append((frequency, s11, s12, s21, s22))

    if not rows:
        raise StabilityError(f"{path}: no data rows")
    frequency, s11, s12, s21, s22 = (np.array(column) for column in zip(*rows))
    return frequency, s11, s12, s21, s22
