"""Rule tables of the kit, the slice template and the hardening pairs."""

import math
import numbers
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cureg.limits.toml"


class RuleError(Exception):
    pass


def read_toml(path, error, missing):
    """A TOML file, or error(message) naming the path: missing when there is no file."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def spec_rows(error, path=None):
    """The [[spec]] rows of the locked limits file, or error(message) naming the file."""
    path = path or LIMITS
    rows = read_toml(path, error, "missing limits file").get("spec", [])
    if not isinstance(rows, list):
        raise error(f"{path}: spec is not a list of [[spec]] rows")
    return rows


def spec_bound(name, key, error, path=None):
    """The min or max of the one [[spec]] row of that name, a finite number."""
    path = path or LIMITS
    rows = [row for row in spec_rows(error, path) if row.get("name") == name]
    if len(rows) != 1:
        raise error(f"{path}: {len(rows)} spec rows named {name}, not one")
    value = rows[0].get(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise error(f"{path}: {key} of {name} is {value!r}, not a finite number")
    return float(value)


def _load(name):
    return read_toml(ROOT / "rules" / name, RuleError, "missing rule table")


class Rules:
    def __init__(self, kit=None):
        self.kit_table = _load("sg13g2.toml")
        self.slice = _load("slice.toml")
        self.kit = kit or self.kit_table["kit"]
        if self.kit != self.kit_table["kit"]:
            raise RuleError(f"kit '{self.kit}' has no rule table; rules/sg13g2.toml is for "
                            f"'{self.kit_table['kit']}'")
        self.grid = self.kit_table["grid"]
        self.layers = {k: tuple(v) for k, v in self.kit_table["layers"].items()}
        self.devices = dict(self.kit_table["devices"])

    def kit_root(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set")
        path = Path(root) / self.kit
        if not path.is_dir():
            raise RuleError(f"kit '{self.kit}' is not under PDK_ROOT ({root})")
        return path

    def rule(self, name):
        try:
            return self.kit_table["rule"][name]["value"]
        except KeyError:
            raise RuleError(f"rule {name} is not in rules/sg13g2.toml") from None

    def units(self, um):
        """um to grid steps; the value must lie on the grid."""
        steps = round(um / self.grid)
        if abs(steps * self.grid - um) > 1e-9:
            raise RuleError(f"{um} um is off the {self.grid} um grid")
        return steps

    def r(self, name):
        return self.units(self.rule(name))

    def s(self, *keys):
        value = self.slice
        for key in keys:
            value = value[key]
        return value

    def su(self, *keys):
        return self.units(self.s(*keys))


def hardening():
    return _load("hardening.toml")
