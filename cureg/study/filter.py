import os
import sys
from functools import partial
from pathlib import Path

from . import figure

BLOCKED_MAX_PCT = 10  # a 0.9 t-delta pulse may move the strobe by this much of VDD
PASSED_MIN_PCT = 90   # a 1.2 t-delta pulse must move it by at least this much
WIDTHS = {"short": 0.9, "long": 1.2}  # pulse widths in t-delta
SENSES = ["high", "low"]
WIDTH_TOLERANCE = 0.01  # applied width against the intended one
REST_PCT = 10  # rest level of the strobe against its rail, in percent of VDD

PULSES = [(sense, length) for sense in SENSES for length in WIDTHS]
FIGURES = ["vdd_v", "tdelta_rise_ps", "tdelta_fall_ps"] + [
    f"{sense}_{length}_{part}" for sense, length in PULSES
    for part in ("ps", "rest_v", "max_v", "min_v", "end_v")]


class FilterError(ValueError):
    pass


checked = partial(figure.finite, error=FilterError)
positive = partial(figure.positive, error=FilterError)
lesser = partial(figure.lesser_edge, error=FilterError)  # t-delta in ps, the lesser edge
excursion = partial(figure.excursion, error=FilterError)  # from rest, in percent of VDD


def blocked_pct(moves):
    """Greatest excursion over the short pulses of both senses."""
    return max(checked(f"{sense} short excursion", moves[sense, "short"]) for sense in SENSES)


def passed_pct(moves):
    """Least excursion over the long pulses of both senses."""
    return min(checked(f"{sense} long excursion", moves[sense, "long"]) for sense in SENSES)


def blocks(pct):
    return checked("blocked excursion", pct) <= BLOCKED_MAX_PCT


def passes(pct):
    return checked("passed excursion", pct) >= PASSED_MIN_PCT


def read_log(text, where="ngspice output"):
    """The bench's figures, each finite, with the widths and rest levels that the bench meant."""
    figures = figure.parsed(text, FIGURES, where, FilterError)
    vdd = positive("VDD", figures["vdd_v"])
    tdelta = lesser(figures["tdelta_rise_ps"], figures["tdelta_fall_ps"])

    # applied widths
    # A deck whose alterparam did not take would pulse with its default t-delta.
    for sense, length in PULSES:
        width = figures[f"{sense}_{length}_ps"]
        meant = WIDTHS[length] * tdelta
        if abs(width - meant) > WIDTH_TOLERANCE * meant:
            raise FilterError(f"{where}: the {sense} {length} pulse is {width:.1f} ps wide, "
                              f"not {meant:.1f} ps")

    # rest levels
    # The strobe rests low while LOAD idles low (high pulses) and high while LOAD is held high.
    # A strobe that is not back at rest by the end of its slot had a window too short to judge.
    for sense, length in PULSES:
        rail = 0.0 if sense == "high" else vdd
        for part, when in (("rest", "before"), ("end", "at the end of")):
            level = figures[f"{sense}_{length}_{part}_v"]
            if abs(level - rail) > REST_PCT / 100 * vdd:
                raise FilterError(f"{where}: the strobe is at {level:.3f} V {when} the {sense} "
                                  f"{length} pulse, not at {rail:g} V")
    return figures


def excursions(figures):
    return {(sense, length): excursion(figures[f"{sense}_{length}_rest_v"],
                                       figures[f"{sense}_{length}_max_v"],
                                       figures[f"{sense}_{length}_min_v"], figures["vdd_v"])
            for sense, length in PULSES}


def report(figures):
    moves = excursions(figures)
    blocked, passed = blocked_pct(moves), passed_pct(moves)
    lines = [f"t-delta {lesser(figures['tdelta_rise_ps'], figures['tdelta_fall_ps']):.1f} ps, "
             f"rising edge {figures['tdelta_rise_ps']:.1f} ps, "
             f"falling edge {figures['tdelta_fall_ps']:.1f} ps"]
    for sense, length in PULSES:
        lines.append(f"{sense} pulse of {WIDTHS[length]:g} t-delta "
                     f"({figures[f'{sense}_{length}_ps']:.1f} ps) moves the strobe by "
                     f"{moves[sense, length]:.1f} % of VDD")
    lines.append(f"{WIDTHS['short']:g} t-delta pulses are "
                 f"{'blocked' if blocks(blocked) else 'not blocked'}, at most {blocked:.1f} % "
                 f"against a limit of {BLOCKED_MAX_PCT:g} %")
    lines.append(f"{WIDTHS['long']:g} t-delta pulses "
                 f"{'pass' if passes(passed) else 'do not pass'}, at least {passed:.1f} % "
                 f"against a limit of {PASSED_MIN_PCT:g} %")
    return lines


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FilterError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise FilterError(f"{log}: missing")
        figures = read_log(log.read_text(errors="replace"), str(log))
        moves = excursions(figures)
        tdelta = lesser(figures["tdelta_rise_ps"], figures["tdelta_fall_ps"])
        blocked, passed = blocked_pct(moves), passed_pct(moves)
        lines = report(figures)
    except (FilterError, OSError) as error:
        print(f"filter: {error}", file=sys.stderr)
        return 1

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"tdelta_ps = {tdelta:.4f}")
    print(f"blocked_pct = {blocked:.4f}")
    print(f"passed_pct = {passed:.4f}")
    for line in lines:
        print(f"* {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
