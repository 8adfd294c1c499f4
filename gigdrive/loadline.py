import cmath
import math
import numbers
from dataclasses import dataclass

from gigdrive import arguments


class LoadLineError(Exception):
    pass


@dataclass(frozen=True)
class Swing:
    volts: float
    bound: str


@dataclass(frozen=True)
class LoadLine:
    swing: float
    bound: str
    load: float
    current: float


@dataclass(frozen=True)
class Corner:
    peak: float
    amplitude: float
    limit: str
    board_power: float


def real(name, value):
    return arguments.real(name, value, LoadLineError)


def positive(name, value, unit=""):
    return arguments.positive(name, value, LoadLineError, unit)


def complex_number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise LoadLineError(f"{name} is {value!r}, not a number")
    value = complex(value)
    if not cmath.isfinite(value):
        raise LoadLineError(f"{name} is {value}, not a finite number")
    return value


def swing(vcc_min, vcc_max, knee, vce_max):
    vcc_min = positive("vcc_min", vcc_min, "V")
    vcc_max = positive("vcc_max", vcc_max, "V")
    knee = real("knee", knee)
    vce_max = positive("vce_max", vce_max, "V")
    if vcc_max < vcc_min:
        raise LoadLineError(f"vcc_max is {vcc_max:g} V, below vcc_min {vcc_min:g} V")
    if knee < 0:
        raise LoadLineError(f"knee is {knee:g} V, below zero")
    if knee >= vcc_min:
        raise LoadLineError(f"knee is {knee:g} V, not below vcc_min {vcc_min:g} V")
    if vcc_max >= vce_max:
        raise LoadLineError(f"vcc_max is {vcc_max:g} V, not below vce_max {vce_max:g} V")

    # The collector swings above VCC through the off-chip choke, so the
    # downward room is taken at the least supply and the upward at the greatest.
    downward = vcc_min - knee
    upward = vce_max - vcc_max
    if downward <= upward:
        return Swing(downward, "knee")
    return Swing(upward, "collector")


# Fundamentals of RF amplifier design, chapter 3
def optimum_load(swing, power):
    swing = positive("swing", swing, "V")
    power = positive("power", power, "W")
    return swing**2 / (2 * power)


def class_a_current(swing, load):
    swing = positive("swing", swing, "V")
    load = positive("load", load, "ohm")
    return swing / load


def load_line(vcc_min, vcc_max, knee, vce_max, power):
    usable = swing(vcc_min, vcc_max, knee, vce_max)
    load = optimum_load(usable.volts, power)
    return LoadLine(usable.volts, usable.bound, load, class_a_current(usable.volts, load))


def over_corners(corners, knee, vce_max, power_dbm):
    # supply range of the corners, power in dBm
    supplies = [corner.vdd for corner in corners]
    if not supplies:
        raise LoadLineError("corners is empty")
    power_dbm = real("power_dbm", power_dbm)
    return load_line(min(supplies), max(supplies), knee, vce_max, 10 ** (power_dbm / 10) * 1e-3)


def feedback_admittance(resistance, capacitance, frequency, gain):
    resistance = positive("resistance", resistance, "ohm")
    capacitance = positive("capacitance", capacitance, "F")
    frequency = positive("frequency", frequency, "Hz")
    gain = complex_number("gain", gain)
    if gain == 0:
        raise LoadLineError("gain is 0, so the base would carry no signal")

    # series branch seen from the collector
    branch = 1 / complex(resistance, -1 / (2 * math.pi * frequency * capacitance))

    # gain is collector over base voltage, negative for the common-emitter stage
    return branch * (1 - 1 / gain)


def board_admittance(load, feedback):
    load = positive("load", load, "ohm")
    feedback = complex_number("feedback", feedback)
    board = 1 / load - feedback
    if board.real <= 0:
        raise LoadLineError(
            f"feedback conductance is {feedback.real:g} S, not below 1/load {1 / load:g} S, "
            "so no passive board load gives the optimum load"
        )
    return board


def board_load(load, feedback):
    return 1 / board_admittance(load, feedback)


def board_share(load, feedback):
    return board_admittance(load, feedback).real * load


def corner(vcc, knee, current, load, share=1.0):
    vcc = positive("vcc", vcc, "V")
    knee = real("knee", knee)
    current = positive("current", current, "A")
    load = positive("load", load, "ohm")
    share = positive("share", share)
    if knee < 0:
        raise LoadLineError(f"knee is {knee:g} V, below zero")
    if knee >= vcc:
        raise LoadLineError(f"knee is {knee:g} V, not below vcc {vcc:g} V")
    if share > 1:
        raise LoadLineError(f"share is {share:g}, above 1")

    # current or knee limit
    driven = current * load
    room = vcc - knee
    if driven <= room:
        amplitude, limit = driven, "current"
    else:
        amplitude, limit = room, "knee"
    return Corner(vcc + amplitude, amplitude, limit, share * amplitude**2 / (2 * load))


def corner_peaks(corners, load, share=1.0):
    if not corners:
        raise LoadLineError("corners is empty")
    peaks = {}
    for name, values in corners.items():
        try:
            vcc, knee, current = values
        except (TypeError, ValueError):
            raise LoadLineError(f"corners[{name!r}] is {values!r}, not (vcc, knee, current)") from None
        try:
            peaks[name] = corner(vcc, knee, current, load, share)
        except LoadLineError as error:
            raise LoadLineError(f"corners[{name!r}]: {error}") from None
    return peaks


def highest_peak(peaks):
    if not peaks:
        raise LoadLineError("peaks is empty")
    name = max(peaks, key=lambda key: peaks[key].peak)
    return name, peaks[name]
