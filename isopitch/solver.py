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


def decide(model, conflicts, seed, what, tally=None, step=None):
    """Solver holding a solution, None when the model is INFEASIBLE, SolveError otherwise."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = conflicts
    status = solver.Solve(model)
    if tally is not None:
        tally.add(step or what, solver.NumConflicts())
    if status == cp_model.INFEASIBLE:
        return None
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise SolveError(f"{what} {solver.StatusName(status)}")
    return solver
