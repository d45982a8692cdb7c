"""Routing of a cell on a grid of Metal1 and Metal2 points: negotiation, then a selection ILP on CP-SAT."""

import time

from . import negotiate, select
from .grid import BIAS_ROW, PIN_ROWS, TRACK, Candidate, Grid, Region, Routed, RoutingError, element_ends, pin_run
from .negotiate import ROUNDS
from .select import CONFLICT_LIMIT

__all__ = ["BIAS_ROW", "CONFLICT_LIMIT", "PIN_ROWS", "ROUNDS", "TRACK", "Candidate", "Grid", "Problem", "Region", "Routed",
           "RoutingError", "element_ends", "negotiate", "pin_run", "select"]


class Problem(Grid):
    """The routing of one cell: the grid, its negotiation and the selection of one candidate a net."""

    def negotiate(self, rounds=ROUNDS):
        return negotiate.negotiate(self, rounds)

    def select(self, candidates, hint, limit=CONFLICT_LIMIT):
        return select.select(self, candidates, hint, limit)

    def check_connected(self, routed):
        select.check_connected(self, routed)

    def cost(self, candidate):
        return select.cost(self, candidate)

    def solve(self, limit=CONFLICT_LIMIT, rounds=ROUNDS):
        start = time.perf_counter()
        candidates, hint, used = self.negotiate(rounds)
        chosen, stats = self.select(candidates, hint, limit)
        stats.update(rounds=used, candidates=sum(len(items) for items in candidates.values()),
                     seconds=time.perf_counter() - start)
        routed = Routed({net: sorted(chosen[net].elements) for net in self.nets},
                        {net: chosen[net].pin for net in self.nets if chosen[net].pin is not None},
                        stats["status"], stats)
        self.check_connected(routed)
        return routed
