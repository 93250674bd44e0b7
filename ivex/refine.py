from dataclasses import dataclass, field

from ivex import ecsm


@dataclass(frozen=True)
class Miss:
    """A probe over the threshold whose cell could not be split."""
    slew_ns: float
    load_pf: float
    edge: str  # the worse edge
    error_mv: float
    errors_mv: dict  # by edge
    axis: str  # the axis at fault
    reason: str


def worst_edge(errors):
    """(mV, edge, errors) of the larger error in {edge: mV}; a tie goes to the first edge given."""
    edge = max(errors, key=lambda name: errors[name])
    return errors[edge], edge, dict(errors)


@dataclass
class Refinement:
    """The grid of one port and the record of its probe rounds.

    Every round probes every cell of the current grid at its midpoint and quarter points. A cell whose
    worst probe misses is split on the axis whose own interpolation error, measured at the midpoints
    of the cell's sides, is larger. A split changes PCHIP's slopes in the neighbouring intervals too,
    and the next round judges those cells again on the new tables."""
    slews: list
    loads: list
    checks: list  # check points of the first grid; no grid value may come within CLEARANCE of one
    threshold: float = ecsm.PROBE_MV
    limit: int = ecsm.INDEX_LIMIT
    history: list = field(default_factory=list)
    misses: list = field(default_factory=list)  # the last round's probes over the threshold that stayed
    judged: dict = field(default_factory=dict)  # the last round's worst probe of each cell, by its midpoint

    def __post_init__(self):
        self.slews = sorted(self.slews)
        self.loads = sorted(self.loads)

    def cells(self):
        return ecsm.check_cells(len(self.slews), len(self.loads))

    def spots(self, a, b):
        return ecsm.probe_spots(self.slews, self.loads, a, b)

    def probes(self):
        return list(dict.fromkeys(spot for a, b in self.cells() for spot in self.spots(a, b)))

    def worst(self, errors, a, b):
        """(mV, edge, {edge: mV}, spot) of the cell's worst probe; errors maps a spot to (mV, edge, {edge: mV})."""
        spot = max(self.spots(a, b), key=lambda place: errors[place][0])
        return (*errors[spot], spot)

    def missed(self, errors):
        """Cells whose worst probe is over the threshold."""
        return [(a, b) for a, b in self.cells() if self.worst(errors, a, b)[0] > self.threshold]

    def sides(self, cells):
        spots = set()
        for a, b in cells:
            for pair in ecsm.side_spots(self.slews, self.loads, a, b).values():
                spots.update(pair)
        return sorted(spots)

    def grow(self, errors, side_errors):
        """Split the missed cells and record the round; True when an index grew."""
        cells = self.missed(errors)
        judged = {ecsm.probe_spot(self.slews, self.loads, a, b): self.worst(errors, a, b)[:3]
                  for a, b in self.cells()}
        count = len(self.cells())
        side_count = len(self.sides(cells))
        wanted = {}
        for a, b in cells:
            middle = ecsm.probe_spot(self.slews, self.loads, a, b)
            sides = ecsm.side_spots(self.slews, self.loads, a, b)
            own = {axis: max(side_errors[spot][0] for spot in spots) for axis, spots in sides.items()}
            axis = ecsm.fault_axis(own["slew"], own["load"])
            value = middle[0] if axis == "slew" else middle[1]
            error, edge, by_edge, spot = self.worst(errors, a, b)
            wanted.setdefault((axis, value), []).append(((error, edge, by_edge), spot))

        added = {"slew": [], "load": []}
        self.misses = []
        ranked = sorted(wanted.items(), key=lambda item: (-max(entry[0][0] for entry in item[1]), item[0]))
        for (axis, value), entries in ranked:
            index = self.slews if axis == "slew" else self.loads
            guarded = [point.slew_ns if axis == "slew" else point.load_pf for point in self.checks]
            near = [check for check in guarded if ecsm.too_close(check, [value])]
            reason = None
            if len(index) >= self.limit:
                reason = f"the {axis} index holds {len(index)} points, its limit"
            elif near:
                reason = f"the {axis} {value:g} lies within {ecsm.CLEARANCE:.0%} of a check point's {near[0]:g}"
            if reason:
                for (error, edge, by_edge), probe in entries:
                    self.misses.append(Miss(probe[0], probe[1], edge, round(error, 3),
                                            {name: round(mv, 3) for name, mv in by_edge.items()}, axis, reason))
                continue
            index.append(value)
            index.sort()
            added[axis].append(value)

        self.judged = judged
        self.history.append({
            "cells": count,
            "probes": len(errors),
            "misses": len(cells),
            "worst_mv": round(max(entry[0] for entry in errors.values()), 2),
            "side_points": side_count,
            "added_slews_ns": sorted(added["slew"]),
            "added_loads_pf": sorted(added["load"]),
            "blocked": len(self.misses),
        })
        return bool(added["slew"] or added["load"])

    def withheld(self, bound=ecsm.BOUND_MV):
        """Edges with a probe that stayed over the waveform bound; their ECSM groups are left out."""
        return sorted({edge for miss in self.misses for edge, error in miss.errors_mv.items() if error > bound})


class RefinementError(RuntimeError):
    pass


def run(states, grid, simulate, error_at):
    """Probe rounds over every port until no index grows.

    grid(round, {port: spots}) simulates the current grids with the round's probes and measures the
    grids, simulate(kind, {port: spots}) runs the transistor at each spot, and error_at(port, spot) gives (mV, edge, {edge: mV}) of the interpolated
    waveform against that run. The last round judges every cell of the final tables."""
    step = 0
    while True:
        step += 1
        spots = {port: state.probes() for port, state in states.items()}
        grid(step, spots)
        errors = {port: {spot: error_at(port, spot) for spot in spots[port]} for port in states}

        sides = {port: state.sides(state.missed(errors[port])) for port, state in states.items()}
        simulate(f"side{step}", sides)
        side_errors = {port: {spot: error_at(port, spot) for spot in sides[port]} for port in states}

        grown = [state.grow(errors[port], side_errors[port]) for port, state in states.items()]
        if not any(grown):
            for port, state in states.items():
                left = ecsm.unprobed_cells(state.slews, state.loads, errors[port], state.spots)
                if left:
                    a, b = left[0]
                    raise RefinementError(f"{port}: {len(left)} cells of the final grid were never probed, the "
                                          f"first at {state.slews[a]:g} to {state.slews[a + 1]:g} ns")
            return step

