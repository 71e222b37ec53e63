"""Solver-neutral integer model: bounded integers, linear constraints with enforcement literals,
clauses, and a lexicographic objective. The z3 and OR-Tools backends and the exhaustive search
all read this one structure."""

from dataclasses import dataclass, field


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Var:
    index: int
    name: str
    lo: int
    hi: int

    @property
    def is_bool(self):
        return self.lo == 0 and self.hi == 1

    def __invert__(self):
        return Lit(self, False)

    def __add__(self, other):
        return Expr.of(self) + other

    __radd__ = __add__

    def __sub__(self, other):
        return Expr.of(self) - other

    def __rsub__(self, other):
        return Expr.of(other) - self

    def __mul__(self, k):
        return Expr.of(self) * k

    __rmul__ = __mul__

    def __neg__(self):
        return Expr.of(self) * -1


@dataclass(frozen=True)
class Lit:
    var: Var
    positive: bool = True

    def __invert__(self):
        return Lit(self.var, not self.positive)


def lit(x):
    if isinstance(x, Lit):
        return x
    if isinstance(x, Var) and x.is_bool:
        return Lit(x, True)
    raise ModelError(f"not a literal: {x!r}")


@dataclass
class Expr:
    terms: dict = field(default_factory=dict)   # Var -> coefficient
    const: int = 0

    @staticmethod
    def of(x):
        if isinstance(x, Expr):
            return Expr(dict(x.terms), x.const)
        if isinstance(x, Var):
            return Expr({x: 1}, 0)
        if isinstance(x, int):
            return Expr({}, x)
        raise ModelError(f"not an expression: {x!r}")

    def __add__(self, other):
        other = Expr.of(other)
        terms = dict(self.terms)
        for var, coef in other.terms.items():
            terms[var] = terms.get(var, 0) + coef
        return Expr({v: c for v, c in terms.items() if c}, self.const + other.const)

    __radd__ = __add__

    def __sub__(self, other):
        return self + Expr.of(other) * -1

    def __rsub__(self, other):
        return Expr.of(other) - self

    def __mul__(self, k):
        if not isinstance(k, int):
            raise ModelError("expressions scale by integers only")
        return Expr({v: c * k for v, c in self.terms.items() if c * k}, self.const * k)

    __rmul__ = __mul__

    def __neg__(self):
        return self * -1

    def value(self, assignment):
        return self.const + sum(c * assignment[v.index] for v, c in self.terms.items())


@dataclass
class Linear:
    expr: Expr          # expr >= 0, or expr == 0 when equal is set
    equal: bool
    enforce: tuple      # Lits, all true to enforce
    tag: str


@dataclass
class Clause:
    lits: tuple
    tag: str


class Model:
    def __init__(self, name):
        self.name = name
        self.vars = []
        self.linears = []
        self.clauses = []
        self.objectives = []     # (name, Expr), most significant first
        self.branching = []      # decision variables, in the order a search should fix them
        self.notes = {}

    def int_var(self, name, lo, hi):
        if lo > hi:
            raise ModelError(f"{name}: empty range {lo}..{hi}")
        var = Var(len(self.vars), name, int(lo), int(hi))
        self.vars.append(var)
        return var

    def bool_var(self, name):
        return self.int_var(name, 0, 1)

    def _linear(self, expr, equal, enforce, tag):
        expr = Expr.of(expr)
        enforce = tuple(lit(x) for x in enforce)
        self.linears.append(Linear(expr, equal, enforce, tag))

    def ge(self, left, right, enforce=(), tag=""):
        self._linear(Expr.of(left) - right, False, enforce, tag)

    def le(self, left, right, enforce=(), tag=""):
        self._linear(Expr.of(right) - left, False, enforce, tag)

    def eq(self, left, right, enforce=(), tag=""):
        self._linear(Expr.of(left) - right, True, enforce, tag)

    def clause(self, lits, tag=""):
        self.clauses.append(Clause(tuple(lit(x) for x in lits), tag))

    def implies(self, a, b, tag=""):
        self.clause([~lit(a), lit(b)], tag)

    def iff_and(self, out, inputs, tag=""):
        """out <=> AND(inputs)"""
        inputs = [lit(x) for x in inputs]
        for x in inputs:
            self.clause([~lit(out), x], tag)
        self.clause([lit(out)] + [~x for x in inputs], tag)

    def iff_ge(self, out, expr, tag=""):
        """out <=> expr >= 0"""
        self.ge(expr, 0, [lit(out)], tag)
        self.le(expr, -1, [~lit(out)], tag)

    def iff_eq(self, out, expr, name):
        """out <=> expr == 0, through two reified inequalities"""
        above = self.bool_var(f"{name}.ge")
        below = self.bool_var(f"{name}.le")
        self.iff_ge(above, expr, name)
        self.iff_ge(below, -Expr.of(expr), name)
        self.iff_and(out, [above, below], name)

    def minimum(self, out, options, name):
        """out = least expr over the options whose literal holds; options are (Lit or None, expr).
        At least one option must hold, which the caller guarantees or states as a clause."""
        return self._extreme(out, options, name, least=True)

    def maximum(self, out, options, name):
        return self._extreme(out, options, name, least=False)

    def _extreme(self, out, options, name, least):
        picks = []
        for k, (cond, expr) in enumerate(options):
            enforce = () if cond is None else (lit(cond),)
            if least:
                self.le(out, expr, enforce, name)
            else:
                self.ge(out, expr, enforce, name)
            pick = self.bool_var(f"{name}.pick{k}")
            if cond is not None:
                self.implies(pick, cond, name)
            self.eq(out, expr, [pick], name)
            picks.append(pick)
        self.clause(picks, name)
        return picks

    def minimize(self, name, expr):
        self.objectives.append((name, Expr.of(expr)))

    # EVALUATION

    def lit_value(self, x, assignment):
        value = assignment[x.var.index]
        return value == 1 if x.positive else value == 0

    def holds(self, assignment):
        for c in self.clauses:
            if not any(self.lit_value(x, assignment) for x in c.lits):
                return False
        for c in self.linears:
            if all(self.lit_value(x, assignment) for x in c.enforce):
                v = c.expr.value(assignment)
                if (c.equal and v != 0) or (not c.equal and v < 0):
                    return False
        return True

    def objective_values(self, assignment):
        return tuple(e.value(assignment) for _, e in self.objectives)


@dataclass
class Solution:
    backend: str
    values: list
    objective: tuple
    work: dict           # backend's own counts: rlimit or conflicts spent, per level

    def __getitem__(self, var):
        return self.values[var.index]


class NotOptimal(Exception):
    """A solver stopped short of a proven optimum."""
