from ortools.sat.python import cp_model

SEED = 1
# Deterministic time units (CP-SAT's work count), not seconds.
PLACE_DETERMINISTIC_LIMIT = 60.0
ROUTE_DETERMINISTIC_LIMIT = 60.0


# every solve of this process: (cell, stage, status, deterministic time, limit)
RECORDS = []


class SolveError(Exception):
    def __init__(self, message, status=None):
        super().__init__(message)
        self.status = status


def solve(model, cell, stage, deterministic_limit, linearization=1):
    """One worker, a fixed seed and a limit by deterministic time, so the
    same model gives the same answer on any machine; only OPTIMAL is a
    result."""
    solver = cp_model.CpSolver()
    p = solver.parameters
    p.num_workers = 1
    p.random_seed = SEED
    p.max_deterministic_time = float(deterministic_limit)
    p.log_search_progress = False
    # level 2 puts the flow constraints' linear relaxation to work (the router's bound)
    p.linearization_level = linearization
    status = solver.Solve(model)
    name = solver.StatusName(status)
    RECORDS.append((cell, stage, name, solver.deterministic_time, float(deterministic_limit)))
    if status != cp_model.OPTIMAL:
        raise SolveError(f"{cell}: {stage}: solver status {name} "
                         f"(deterministic limit {deterministic_limit}); only OPTIMAL is a result", name)
    return solver


def log_text():
    return "".join(f"{cell}\t{stage}\t{status}\t{time:.3f}\t{limit:.1f}\n"
                   for cell, stage, status, time, limit in RECORDS)
