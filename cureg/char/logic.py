"""Liberty boolean expressions and the arcs they imply."""

import itertools
import re
from dataclasses import dataclass


class LogicError(Exception):
    pass


def evaluate(expression, state):
    """Value of a Liberty expression (! & | ^, parentheses) for a dict of pin values."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S", expression)
    python = []
    for token in tokens:
        if token == "!":
            python.append(" not ")
        elif token == "&":
            python.append(" and ")
        elif token == "|":
            python.append(" or ")
        elif token == "^":
            python.append(" != ")
        elif token in "()":
            python.append(token)
        elif token in state:
            python.append(f"bool({int(state[token])})")
        else:
            raise LogicError(f"'{token}' in '{expression}' is no pin")
    try:
        return bool(eval("".join(python), {"__builtins__": {"bool": bool}}))
    except SyntaxError:
        raise LogicError(f"can't read '{expression}'") from None


def output(cell, state):
    """1, 0, or None while the output floats."""
    if cell.get("three_state") and evaluate(cell["three_state"], state):
        return None
    return int(evaluate(cell["function"], state))


@dataclass
class Arc:
    related: str
    edge: str             # input edge, "rise" or "fall"
    side: dict            # the other inputs
    before: object        # output before the edge, None while floating
    after: object
    kind: str             # combinational, three_state_enable or three_state_disable

    @property
    def output_edge(self):
        if self.after is None:
            return "rise" if self.before == 0 else "fall"    # 0 to Z is cell_rise, 1 to Z cell_fall
        start = self.before if self.before is not None else 1 - self.after
        end = self.after if self.after is not None else start
        return "rise" if end > start else "fall"

    def start(self):
        return {**self.side, self.related: 0 if self.edge == "rise" else 1}

    def end(self):
        return {**self.side, self.related: 1 if self.edge == "rise" else 0}


def arcs(cell):
    inputs = cell["inputs"]
    found = []
    for related in inputs:
        others = [p for p in inputs if p != related]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            for edge, (v0, v1) in (("rise", (0, 1)), ("fall", (1, 0))):
                before = output(cell, {**side, related: v0})
                after = output(cell, {**side, related: v1})
                if before == after:
                    continue
                if before is None:
                    kind = "three_state_enable"
                elif after is None:
                    kind = "three_state_disable"
                else:
                    kind = "combinational"
                found.append(Arc(related, edge, side, before, after, kind))
    return found


def driven_state(cell, value, near):
    """The input state nearest to 'near' that drives the output to value."""
    inputs = cell["inputs"]
    best = None
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        if output(cell, state) != value:
            continue
        distance = sum(state[p] != near[p] for p in inputs)
        if best is None or distance < best[0]:
            best = (distance, state)
    if best is None:
        raise LogicError(f"{cell['name']}: no input state drives the output to {value}")
    return best[1]


def sense(cell_arcs):
    """timing_sense of one related pin's arcs of one kind. For three-state arcs it is the sense
    of the enable (or disable), as a kit's enable pin has it, not that of the data."""
    if cell_arcs and cell_arcs[0].kind != "combinational":
        senses = {a.edge == "rise" for a in cell_arcs}
    else:
        senses = {(a.edge == "rise") == (a.output_edge == "rise") for a in cell_arcs}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"
