"""Checks on the figures that a study reads or works out."""

import math
import numbers

from .. import spice
from .tdelta import TdeltaError, lesser


def finite(name, value, error):
    """The value as a float, or error(message) where it is missing, no number or not finite."""
    if value is None:
        raise error(f"no {name}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise error(f"{name} {value} is not finite")
    return float(value)


def parsed(text, names, where, error):
    """The figures that a log prints as 'name = number', each one finite."""
    try:
        found = spice.parse(text, names, where)
    except spice.SpiceError as problem:
        raise error(str(problem)) from None
    return {name: finite(name, found[name], error) for name in names}


def positive(name, value, error):
    value = finite(name, value, error)
    if value <= 0:
        raise error(f"{name} {value} is not positive")
    return value


def excursion(rest, highest, lowest, vdd, error):
    """Greatest distance of a node from its rest level, in percent of VDD."""
    rest, highest, lowest = (finite(name, value, error) for name, value in
                             (("rest level", rest), ("highest level", highest),
                              ("lowest level", lowest)))
    vdd = positive("VDD", vdd, error)
    if highest < lowest:
        raise error(f"highest level {highest} V is below the lowest, {lowest} V")
    return 100 * max(highest - rest, rest - lowest) / vdd


def lesser_edge(rise, fall, error):
    """t-delta in ps, the lesser of the two edges, with the study's own error."""
    try:
        return lesser(rise, fall)
    except TdeltaError as problem:
        raise error(str(problem)) from None
