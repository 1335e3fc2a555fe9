"""Hand models of the rectifier"""

import math
import numbers


class ModelError(ValueError):
    """An input outside the range where a hand model holds"""


def number(name, value, infinite=False):
    """A value as a float, refusing anything that is not a real number"""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return value


def positive(name, value, unit="", infinite=False):
    """A number above zero"""
    value = number(name, value, infinite)
    if value <= 0:
        raise ModelError(f"{name} = {value:g}{unit} must be positive")
    return value


def non_negative(name, value, unit=""):
    """A number of zero or more"""
    value = number(name, value)
    if value < 0:
        raise ModelError(f"{name} = {value:g}{unit} must not be negative")
    return value


def between(name, value, low, high):
    """A number from low to high, both ends included"""
    value = number(name, value)
    if not low <= value <= high:
        raise ModelError(f"{name} = {value:g} must lie from {low:g} to {high:g}")
    return value
