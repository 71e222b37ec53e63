"""t-delta of the delay element from the tdelta bench, judged against the specification."""

import os
import sys
from pathlib import Path

from .. import spice
from ..char.measure import TdeltaError, checked_delay, lesser
from ..rules import LIMITS, spec_bound

EDGES = ["tdelta_rise_ps", "tdelta_fall_ps"]
SPEC = "tdelta_min"


def imbalance(rise, fall):
    """Difference of the edges as a share of the lesser, in percent."""
    return 100 * abs(rise - fall) / lesser(rise, fall)


def read_log(text, where="ngspice output"):
    """Rising and falling delays in ps, from the bench's log."""
    try:
        found = spice.parse(text, EDGES, where)
    except spice.SpiceError as error:
        raise TdeltaError(str(error)) from None
    return (checked_delay("rise", found["tdelta_rise_ps"]),
            checked_delay("fall", found["tdelta_fall_ps"]))


def minimum(path=LIMITS):
    """The specification's least t-delta in ps."""
    return spec_bound(SPEC, "min", TdeltaError, path)


def meets(tdelta, least=None):
    least = minimum() if least is None else least
    return checked_delay("t-delta", tdelta) >= least


def report(rise, fall, least=None):
    least = minimum() if least is None else least
    tdelta = lesser(rise, fall)
    edge = "rising" if rise <= fall else "falling"
    verdict = "meets" if meets(tdelta, least) else "is below"
    return [f"rising edge {rise:.1f} ps, falling edge {fall:.1f} ps",
            f"t-delta {tdelta:.1f} ps, from the {edge} edge",
            f"edge imbalance {imbalance(rise, fall):.1f} % of the lesser edge",
            f"t-delta {verdict} the minimum of {least:g} ps"]


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise TdeltaError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise TdeltaError(f"{log}: missing")
        rise, fall = read_log(log.read_text(errors="replace"), str(log))
        tdelta = lesser(rise, fall)
        lines = report(rise, fall)
    except (TdeltaError, OSError) as error:
        print(f"tdelta: {error}", file=sys.stderr)
        return 1

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"tdelta_ps = {tdelta:.4f}")
    for line in lines:
        print(f"* {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
