import math
import numbers


def real(name, value, error):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{name} is {value}, not a finite number")
    return value


def positive(name, value, error, unit=""):
    value = real(name, value, error)
    if value <= 0:
        raise error(f"{name} is {value:g}{' ' + unit if unit else ''}, not positive")
    return value
