"""Run budgets and the ledger of runs and CPU time per cell and corner."""

from dataclasses import dataclass, field

# Runs per cell and corner
# A run is one ngspice analysis: one transient point of a table, or the one operating point
# that holds every input state. gd8_inv_1 takes 25 delay points, one capacitance run and
# one operating point; the row's physical cells take only the operating point.
RUN_BUDGET = {
    "gd8_inv_1": 28,
    "gd8_tap_1": 1,
    "gd8_fill_1": 1,
    "gd8_fill_2": 1,
}


class BudgetError(Exception):
    pass


def budget_for(cell):
    if cell not in RUN_BUDGET:
        raise BudgetError(f"{cell} has no run budget")
    return RUN_BUDGET[cell]


@dataclass
class Ledger:
    runs: dict = field(default_factory=dict)
    processes: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    def add(self, cell, corner, runs, seconds):
        key = (cell, corner)
        self.runs[key] = self.runs.get(key, 0) + runs
        self.processes[key] = self.processes.get(key, 0) + 1
        self.seconds[key] = self.seconds.get(key, 0.0) + seconds

    def check(self, budgets=None):
        budgets = RUN_BUDGET if budgets is None else budgets
        over = []
        for (cell, corner), runs in sorted(self.runs.items()):
            if cell not in budgets:
                raise BudgetError(f"{cell} has no run budget")
            if runs > budgets[cell]:
                over.append(f"{cell} at {corner}: {runs} runs, budget {budgets[cell]}")
        if over:
            raise BudgetError("past the run budget: " + "; ".join(over))

    def lines(self, budgets=None):
        budgets = RUN_BUDGET if budgets is None else budgets
        result = []
        for (cell, corner), runs in sorted(self.runs.items()):
            result.append(f"{cell} at {corner}: {runs} runs of {budgets.get(cell, '?')} in "
                          f"{self.processes[(cell, corner)]} processes, {self.seconds[(cell, corner)]:.1f} core-s")
        total_runs = sum(self.runs.values())
        total_seconds = sum(self.seconds.values())
        result.append(f"total: {total_runs} runs, {total_seconds:.1f} core-s")
        return result
