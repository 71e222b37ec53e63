"""Exhaustive search of a small model, kept apart from both solvers so that tests can hold their
optimum to it. Every assignment of the decision variables is either visited or cut off because
bounds on the domains prove it infeasible or no better than the best found so far."""

from .model import NotOptimal, Solution


class _Infeasible(Exception):
    pass


class _Compiled:
    """Constraints as index tuples, with the constraints that each variable appears in."""

    def __init__(self, model, linears):
        self.clauses = [tuple((x.var.index, 1 if x.positive else 0) for x in c.lits)
                        for c in model.clauses]
        self.linears = []
        for c in linears:
            terms = tuple((v.index, k) for v, k in c.expr.terms.items())
            enforce = tuple((x.var.index, 1 if x.positive else 0) for x in c.enforce)
            parts = [(terms, c.expr.const)]
            if c.equal:
                parts.append((tuple((i, -k) for i, k in terms), -c.expr.const))
            self.linears.append((enforce, parts))
        self.watch = [[] for _ in model.vars]
        for n, clause in enumerate(self.clauses):
            for i, _ in clause:
                self.watch[i].append(("c", n))
        for n, (enforce, parts) in enumerate(self.linears):
            for i in {i for i, _ in enforce} | {i for i, _ in parts[0][0]}:
                self.watch[i].append(("l", n))

    def propagate(self, lo, hi, changed=None):
        queue = list(range(len(self.clauses))), list(range(len(self.linears)))
        pending_c, pending_l = set(queue[0]), set(queue[1])
        if changed is not None:
            pending_c, pending_l = set(), set()
            for i in changed:
                for kind, n in self.watch[i]:
                    (pending_c if kind == "c" else pending_l).add(n)
        while pending_c or pending_l:
            touched = []
            for n in list(pending_c):
                pending_c.discard(n)
                touched += self._clause(self.clauses[n], lo, hi)
            for n in list(pending_l):
                pending_l.discard(n)
                touched += self._linear(self.linears[n], lo, hi)
            for i in touched:
                for kind, n in self.watch[i]:
                    (pending_c if kind == "c" else pending_l).add(n)

    @staticmethod
    def _clause(clause, lo, hi):
        open_lit = None
        count = 0
        for i, want in clause:
            if lo[i] == hi[i]:
                if lo[i] == want:
                    return []
            else:
                open_lit = (i, want)
                count += 1
                if count > 1:
                    return []
        if count == 0:
            raise _Infeasible
        i, want = open_lit
        lo[i] = hi[i] = want
        return [i]

    @staticmethod
    def _linear(constraint, lo, hi):
        enforce, parts = constraint
        undecided = None
        for i, want in enforce:
            if lo[i] == hi[i]:
                if lo[i] != want:
                    return []
            elif undecided is None:
                undecided = (i, want)
            else:
                return []
        if undecided is not None:
            for terms, const in parts:
                most = const + sum(k * (hi[i] if k > 0 else lo[i]) for i, k in terms)
                if most < 0:
                    i, want = undecided
                    lo[i] = hi[i] = 1 - want
                    return [i]
            return []
        touched = []
        for terms, const in parts:
            most = const + sum(k * (hi[i] if k > 0 else lo[i]) for i, k in terms)
            if most < 0:
                raise _Infeasible
            for i, k in terms:
                rest = most - (k * hi[i] if k > 0 else k * lo[i])
                if k > 0:
                    bound = -(rest // k)
                    if bound > lo[i]:
                        lo[i] = bound
                        touched.append(i)
                else:
                    bound = rest // (-k)
                    if bound < hi[i]:
                        hi[i] = bound
                        touched.append(i)
                if lo[i] > hi[i]:
                    raise _Infeasible
            if touched:
                # bounds moved, so recompute the largest value for the next part
                continue
        return touched


def search(model, limit):
    """Least lexicographic objective over the whole model; limit counts search nodes.

    One objective at a time: find any assignment that holds, then demand a strictly better value
    and search again until none exists, then fix that value and go on to the next objective.
    Each search is complete, so the last value found is the optimum."""
    import copy

    from .model import Expr, Linear

    work = copy.copy(model)
    order = [v.index for v in model.branching]
    chosen = set(model.branching)
    order += [v.index for v in model.vars if v not in chosen]
    nodes = [0]
    compiled = None

    def first(lo, hi, changed=None):
        nodes[0] += 1
        if nodes[0] > limit:
            raise NotOptimal(f"exhaustive search of {model.name} passed {limit} nodes")
        try:
            compiled.propagate(lo, hi, changed)
        except _Infeasible:
            return None
        free = next((i for i in order if lo[i] != hi[i]), None)
        if free is None:
            values = list(lo)
            return values if work.holds(values) else None
        if hi[free] - lo[free] < 8:
            choices = [(v, v) for v in range(lo[free], hi[free] + 1)]
        else:
            middle = (lo[free] + hi[free]) // 2
            choices = [(lo[free], middle), (middle + 1, hi[free])]
        for a, b in choices:
            sub_lo, sub_hi = list(lo), list(hi)
            sub_lo[free], sub_hi[free] = a, b
            found = first(sub_lo, sub_hi, [free])
            if found is not None:
                return found
        return None

    start = ([v.lo for v in model.vars], [v.hi for v in model.vars])
    best = None
    fixed = []
    for name, expr in model.objectives:
        better = []
        while True:
            work.linears = list(model.linears) + fixed + better
            compiled = _Compiled(work, work.linears)
            found = first(list(start[0]), list(start[1]))
            if found is None:
                break
            best = found
            better = [Linear(Expr.of(expr.value(found) - 1) - expr, False, (), f"better {name}")]
        if best is None:
            raise NotOptimal(f"exhaustive search found no layout of {model.name}")
        fixed.append(Linear(expr - expr.value(best), True, (), f"fixed {name}"))
    return Solution("exhaustive", best, model.objective_values(best), {"nodes": nodes[0]})
