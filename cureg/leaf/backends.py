"""z3 and OR-Tools CP-SAT backends for the solver-neutral model.

Both run one thread with a fixed seed and stop on a count, never on a clock: z3 on its resource
limit (rlimit), CP-SAT on its number of conflicts. Anything short of a proven optimum raises
NotOptimal and nothing is drawn."""

from .model import NotOptimal, Solution

SEED = 1


# Z3

def solve_z3(model, limit):
    import z3

    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)
    opt = z3.Optimize()
    opt.set("rlimit", int(limit))
    opt.set("priority", "lex")

    xs = [z3.Int(v.name) for v in model.vars]
    for v, x in zip(model.vars, xs):
        opt.add(x >= v.lo, x <= v.hi)

    def lit(x):
        return xs[x.var.index] == (1 if x.positive else 0)

    def expr(e):
        return z3.Sum([c * xs[v.index] for v, c in e.terms.items()] + [z3.IntVal(e.const)])

    for c in model.clauses:
        opt.add(z3.Or([lit(x) for x in c.lits]))
    for c in model.linears:
        body = expr(c.expr) == 0 if c.equal else expr(c.expr) >= 0
        opt.add(z3.Implies(z3.And([lit(x) for x in c.enforce]), body) if c.enforce else body)
    for _, e in model.objectives:
        opt.minimize(expr(e))

    result = opt.check()
    spent = _z3_rlimit(opt)
    if result != z3.sat:
        raise NotOptimal(f"z3 gave '{result}' on {model.name} after rlimit {spent} of {limit} "
                         f"({opt.reason_unknown() if result == z3.unknown else 'no layout exists'})")
    m = opt.model()
    values = [m.eval(x, model_completion=True).as_long() for x in xs]
    objective = model.objective_values(values)
    return Solution("z3", values, objective, {"rlimit": spent})


def _z3_rlimit(opt):
    stats = opt.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return int(stats.get_key_value(key))
    return 0


# OR-TOOLS CP-SAT

def solve_ortools(model, limit):
    from ortools.sat.python import cp_model

    cp = cp_model.CpModel()
    xs = [cp.NewBoolVar(v.name) if v.is_bool else cp.NewIntVar(v.lo, v.hi, v.name)
          for v in model.vars]

    def lit(x):
        var = xs[x.var.index]
        return var if x.positive else var.Not()

    def expr(e):
        return sum(c * xs[v.index] for v, c in e.terms.items()) + e.const

    for c in model.clauses:
        cp.AddBoolOr([lit(x) for x in c.lits])
    for c in model.linears:
        body = cp.Add(expr(c.expr) == 0) if c.equal else cp.Add(expr(c.expr) >= 0)
        if c.enforce:
            body.OnlyEnforceIf([lit(x) for x in c.enforce])

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    remaining = int(limit)
    spent = []
    values = None
    for name, e in model.objectives:
        cp.Minimize(expr(e))
        if values is not None:
            cp.ClearHints()
            for x, v in zip(xs, values):
                cp.AddHint(x, v)
        solver.parameters.max_number_of_conflicts = max(remaining, 0)
        status = solver.Solve(cp)
        used = int(solver.NumConflicts())
        spent.append(used)
        remaining -= used
        if status != cp_model.OPTIMAL:
            raise NotOptimal(f"CP-SAT gave '{solver.StatusName(status)}' on {model.name} at objective "
                             f"'{name}' after {sum(spent)} of {limit} conflicts")
        best = int(round(solver.ObjectiveValue()))
        values = [int(solver.Value(x)) for x in xs]
        cp.Add(expr(e) == best)
    objective = model.objective_values(values)
    return Solution("ortools", values, objective, {"conflicts": sum(spent)})


BACKENDS = {"z3": solve_z3, "ortools": solve_ortools}


def solve(model, backend, limit):
    try:
        run = BACKENDS[backend]
    except KeyError:
        raise NotOptimal(f"unknown solver '{backend}', use one of {', '.join(BACKENDS)}") from None
    solution = run(model, limit)
    if not model.holds(solution.values):
        raise NotOptimal(f"{backend} returned an assignment that breaks the model of {model.name}")
    return solution
