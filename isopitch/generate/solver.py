from ortools.sat.python import cp_model


class SolveError(Exception):
    """The solver ran out of its limit, so nothing can be said of this width."""


class Tally:
    """Solves and conflicts spent, by the step that asked."""

    def __init__(self):
        self.solves = {}
        self.conflicts = {}

    def add(self, step, conflicts):
        self.solves[step] = self.solves.get(step, 0) + 1
        self.conflicts[step] = self.conflicts.get(step, 0) + conflicts


def decide(model, conflicts, seed, what, tally=None, step=None, fixed_search=False):
    """Solver holding a solution, None when the model is INFEASIBLE, SolveError otherwise."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = conflicts
    if fixed_search:
        # presolve would settle easy choices its own way, before the stated order is followed
        solver.parameters.search_branching = cp_model.FIXED_SEARCH
        solver.parameters.cp_model_presolve = False
    status = solver.Solve(model)
    if tally is not None:
        tally.add(step or what, solver.NumConflicts())
    if status == cp_model.INFEASIBLE:
        return None
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise SolveError(f"{what} {solver.StatusName(status)}")
    return solver


def set_bound(model, var, value):
    """Fix a bound variable to `value` between solves of the same model."""
    domain = model.Proto().variables[var.Index()].domain
    domain[0] = value
    domain[1] = value


def negate(literal):
    return 1 - literal if isinstance(literal, int) else literal.Not()


def and_of(model, literals):
    literals = [l for l in literals if not (isinstance(l, int) and l == 1)]
    if any(isinstance(l, int) for l in literals):
        return 0
    if len(literals) == 1:
        return literals[0]
    if not literals:
        return 1
    var = model.NewBoolVar("")
    for literal in literals:
        model.AddImplication(var, literal)
    model.AddBoolOr([literal.Not() for literal in literals] + [var])
    return var


def or_of(model, literals):
    if any(isinstance(l, int) and l == 1 for l in literals):
        return 1
    literals = [l for l in literals if not isinstance(l, int)]
    if not literals:
        return 0
    if len(literals) == 1:
        return literals[0]
    var = model.NewBoolVar("")
    for literal in literals:
        model.AddImplication(literal, var)
    model.AddBoolOr([var.Not()] + literals)
    return var
