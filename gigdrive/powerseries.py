import math
from dataclasses import dataclass

import numpy as np

from gigdrive import arguments

# amplitude ratio of 1 dB of compression
ONE_DB = 10**-0.05


class PowerSeriesError(Exception):
    pass


@dataclass(frozen=True)
class Intercepts:
    input_p1db_dbm: float
    op1db_dbm: float
    iip3_dbm: float
    oip3_dbm: float


@dataclass(frozen=True)
class Fit:
    a1: float
    a3: float
    points: int
    worst_residual_db: float
    intercepts: Intercepts

    @property
    def op1db_dbm(self):
        return self.intercepts.op1db_dbm

    @property
    def oip3_dbm(self):
        return self.intercepts.oip3_dbm


def real(name, value):
    return arguments.real(name, value, PowerSeriesError)


def positive(name, value):
    return arguments.positive(name, value, PowerSeriesError)


def coefficients(a1, a3):
    a1 = positive("a1", a1)
    a3 = real("a3", a3)
    if a3 >= 0:
        raise PowerSeriesError(f"a3 is {a3:g}, not negative, so the series does not compress")
    return a1, a3


def fundamental(a1, a3, amplitude):
    return (a1 + 0.75 * a3 * amplitude**2) * amplitude


# Fundamentals of RF amplifier design, chapter 4, equation 26
def intercept_ratio():
    return 1 / (1 - ONE_DB)


def input_ratio_db():
    return 10 * math.log10(intercept_ratio())


def output_ratio_db():
    return input_ratio_db() - 20 * math.log10(ONE_DB)


def compression_amplitude(a1, a3):
    a1, a3 = coefficients(a1, a3)
    return math.sqrt(4 / 3 * (1 - ONE_DB) * a1 / abs(a3))


def intercept_amplitude(a1, a3):
    a1, a3 = coefficients(a1, a3)
    return math.sqrt(4 / 3 * a1 / abs(a3))


def dbm(amplitude, impedance):
    return 10 * math.log10(amplitude**2 / (2 * impedance) / 1e-3)


def amplitude(power_dbm, impedance):
    return math.sqrt(2 * impedance * 1e-3 * 10 ** (power_dbm / 10))


def intercepts(a1, a3, impedance):
    impedance = positive("impedance", impedance)
    compressed = compression_amplitude(a1, a3)
    intercept = intercept_amplitude(a1, a3)
    return Intercepts(
        input_p1db_dbm=dbm(compressed, impedance),
        op1db_dbm=dbm(fundamental(a1, a3, compressed), impedance),
        iip3_dbm=dbm(intercept, impedance),
        oip3_dbm=dbm(a1 * intercept, impedance),
    )


def curve(name, values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise PowerSeriesError(f"{name} is {values!r}, not a list of numbers")
    return [real(f"{name}[{index}]", value) for index, value in enumerate(values)]


def fit_compression(input_dbm, output_dbm=None, gain_db=None, impedance=50.0, drop=1.5, least_compression=0.2):
    impedance = positive("impedance", impedance)
    drop = positive("drop", drop)
    least_compression = positive("least_compression", least_compression)
    if least_compression >= drop:
        raise PowerSeriesError(f"least_compression is {least_compression:g} dB, not below drop {drop:g} dB")
    if (output_dbm is None) == (gain_db is None):
        raise PowerSeriesError("give either output_dbm or gain_db, not both or neither")

    # points in rising input power
    inputs = curve("input_dbm", input_dbm)
    if output_dbm is not None:
        outputs = curve("output_dbm", output_dbm)
        other = "output_dbm"
    else:
        outputs = [power + gain for power, gain in zip(inputs, curve("gain_db", gain_db))]
        other = "gain_db"
    if len(outputs) != len(inputs):
        raise PowerSeriesError(f"{other} has {len(outputs)} points, input_dbm has {len(inputs)}")
    if len(inputs) < 3:
        raise PowerSeriesError(f"input_dbm has {len(inputs)} points, at least 3 are needed")
    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    inputs = [inputs[index] for index in order]
    outputs = [outputs[index] for index in order]
    for low, high in zip(inputs, inputs[1:]):
        if high <= low:
            raise PowerSeriesError(f"input_dbm holds {low:g} dBm twice, so the input power does not rise")

    # points up to the first gain drop past the limit
    gains = [output - power for power, output in zip(inputs, outputs)]
    small_signal = gains[0]
    count = 0
    while count < len(gains) and gains[count] >= small_signal - drop:
        count += 1
    if count < 3:
        raise PowerSeriesError(
            f"input_dbm: {count} points lie within {drop:g} dB of the small-signal gain, at least 3 are needed"
        )
    inputs, outputs = inputs[:count], outputs[:count]
    for index in range(1, count):
        if outputs[index] <= outputs[index - 1]:
            raise PowerSeriesError(
                f"{other}: output power does not rise from {outputs[index - 1]:g} dBm to {outputs[index]:g} dBm "
                f"between {inputs[index - 1]:g} dBm and {inputs[index]:g} dBm input"
            )

    # Each residual is divided by the input amplitude, so every point counts by
    # its relative error as a dB reading has, and the top point cannot set a1.
    x = np.array([amplitude(power, impedance) for power in inputs])
    y = np.array([amplitude(power, impedance) for power in outputs])
    scale = x[-1] ** 2
    design = np.column_stack([np.ones(count), 0.75 * x**2 / scale])
    (a1, a3), *_ = np.linalg.lstsq(design, y / x, rcond=None)
    a1, a3 = float(a1), float(a3 / scale)
    if a3 >= 0:
        raise PowerSeriesError(f"{other}: the gain expands over the fitted points (a3 = {a3:g}), it does not compress")
    compression = small_signal - min(gains[:count])
    if compression < least_compression:
        raise PowerSeriesError(
            f"{other}: the fitted points compress by only {compression:.3g} dB, "
            f"below the {least_compression:g} dB needed to fit a3"
        )

    # worst miss of the cubic
    model = fundamental(a1, a3, x)
    if np.any(model <= 0):
        raise PowerSeriesError(f"{other}: the fitted cubic turns over inside the fitted points")
    worst = float(np.max(np.abs(20 * np.log10(model / y))))
    return Fit(a1, a3, count, worst, intercepts(a1, a3, impedance))
