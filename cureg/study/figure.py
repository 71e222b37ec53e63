"""Checks on the figures that a study reads or works out."""

import math
import numbers
import os
import resource
from pathlib import Path

import numpy as np

from .. import spice
from ..char import measure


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
        return measure.lesser(rise, fall)
    except measure.TdeltaError as problem:
        raise error(str(problem)) from None


# COMMAND BENCHES

def bench_setting(options, error):
    """Corner, work folder and model header of a command bench, from its options or else from
    signoff's environment."""
    corner = options.corner or os.environ.get("SIGNOFF_CORNER")
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not corner:
        raise error("no corner: give --corner or set SIGNOFF_CORNER")
    if corner not in spice.CORNERS:
        raise error(f"unknown corner {corner}; the corners are {', '.join(spice.CORNERS)}")
    if not folder:
        raise error("no work folder: give --folder or set SIGNOFF_DIR")
    if options.workers < 1:
        raise error(f"--workers {options.workers} is not a count of workers")
    # The header from signoff carries the corner's models, temperature and supplies.
    given = os.environ.get("SIGNOFF_HEADER")
    header = f".include {Path(given).resolve()}" if given else spice.header(corner)
    return corner, folder, header


def core_seconds():
    """Processor time of this process and the ngspice runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_waves(path, columns, error):
    """A wrdata file's columns by key, with time, every value finite and time rising."""
    try:
        waves = measure.read(path, list(columns.values()))
    except measure.MeasureError as problem:
        raise error(str(problem)) from None
    waves = {key: waves[column] for key, column in columns.items()} | {"time": waves["time"]}
    if not np.all(np.isfinite(np.concatenate(list(waves.values())))):
        raise error(f"{path}: a value that is not finite")
    if np.any(np.diff(waves["time"]) <= 0):
        raise error(f"{path}: time does not rise from sample to sample")
    return waves

