import math

import numpy as np
import pytest

from ivex import ecsm, kit, liberty, refine

TT_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]  # the kit's tt delay-table index
MV_PER_PS = 31.0  # output speed at port 2, 0.5 fF, tt


def finding35(slew, load):
    """t = sqrt(80^2 + (450 s)^2) ps, the same for every load, as two fractions in ns."""
    time = math.sqrt(80.0 ** 2 + (450.0 * slew) ** 2) * 1e-3
    return np.array([time, time + 1.0])


class Synthetic:
    """Drives refine.run on a known waveform, with every 'simulation' an exact evaluation."""

    def __init__(self, truth, slews, loads, checks=(), threshold=ecsm.PROBE_MV, limit=ecsm.INDEX_LIMIT):
        self.truth = truth
        self.state = refine.Refinement(list(slews), list(loads), list(checks), threshold, limit)
        self.rounds = []  # per round: {spot: mV} of every probe
        self.cells = []  # per round: {(low slew, high slew, low load, high load): worst probe mV}
        self.sides = []
        self.table = None
        grow = self.state.grow

        def recorded_grow(errors, side_errors):
            state = self.state
            self.cells.append({(state.slews[a], state.slews[a + 1], state.loads[b], state.loads[b + 1]):
                               state.worst(errors, a, b)[0] for a, b in state.cells()})
            return grow(errors, side_errors)

        self.state.grow = recorded_grow

    def grid(self, step, places=None):
        self.table = np.array([[self.truth(s, l) for l in self.state.loads] for s in self.state.slews])
        self.rounds.append({})

    def simulate(self, kind, places):
        if kind.startswith("side"):
            self.sides.append(list(places["p"]))

    def error_at(self, port, spot):
        # as the sweep does, a crossing interpolation is an unbounded miss
        try:
            model = ecsm.interpolate(self.state.slews, self.state.loads, self.table, *spot)
            error = float(np.max(np.abs(self.truth(*spot) - model))) * 1e3 * MV_PER_PS
        except ecsm.NotIncreasing:
            error = math.inf
        if spot in self.probes():
            self.rounds[-1][spot] = error
        return refine.worst_edge({"rise": error})

    def probes(self):
        return set(self.state.probes())

    def run(self):
        return refine.run({"p": self.state}, self.grid, self.simulate, self.error_at)


# CHECK POINTS AND COVERAGE

def test_every_cell_of_the_first_grid_holds_one_check_point():
    loads = [0.0005, 0.0013, 0.0035, 0.0092, 0.024, 0.064, 0.17]
    points = ecsm.check_points(TT_SLEWS, loads)
    assert len(points) == 36
    assert sorted((point.slew_interval, point.load_interval) for point in points) == \
        [(a, b) for a in range(6) for b in range(6)]
    assert ecsm.coverage_faults(points, TT_SLEWS, loads) == []


def test_a_cell_without_a_check_point_is_refused():
    loads = [0.0005, 0.0013, 0.0035, 0.0092, 0.024, 0.064, 0.17]
    points = [point for point in ecsm.check_points(TT_SLEWS, loads) if (point.slew_interval, point.load_interval)
              != (2, 4)]
    assert ecsm.coverage_faults(points, TT_SLEWS, loads) == [
        "the cell 0.0531329 to 0.122474 ns, 0.024 to 0.064 pF holds 0 check points, not one"]


def test_a_cell_with_two_check_points_is_refused():
    points = ecsm.check_points([0.1, 0.8, 6.4], [0.01, 0.08, 0.64])
    points.append(ecsm.CheckPoint(0.3, 0.03, 0, 0))
    assert ecsm.coverage_faults(points, [0.1, 0.8, 6.4], [0.01, 0.08, 0.64]) == [
        "the cell 0.1 to 0.8 ns, 0.01 to 0.08 pF holds 2 check points, not one"]


def test_a_check_point_outside_the_first_grid_is_refused():
    points = ecsm.check_points([0.1, 0.8, 6.4], [0.01, 0.08, 0.64])
    points[0] = ecsm.CheckPoint(7.0, 0.02, 0, 0)
    faults = ecsm.coverage_faults(points, [0.1, 0.8, 6.4], [0.01, 0.08, 0.64])
    assert faults[0] == "check point at 7 ns, 0.02 pF lies outside the first grid"
    assert "holds 0 check points" in faults[1]


# PROBES AND SIDES

def test_probe_and_side_spots_of_a_cell():
    slews, loads = [0.1, 0.4, 1.6], [0.01, 0.04, 0.16]
    assert ecsm.probe_spot(slews, loads, 1, 0) == (0.8, 0.02)
    assert ecsm.side_spots(slews, loads, 1, 0) == {"slew": [(0.8, 0.01), (0.8, 0.04)],
                                                   "load": [(0.4, 0.02), (1.6, 0.02)]}


def test_unprobed_cells():
    slews, loads = [0.1, 0.4, 1.6], [0.01, 0.04, 0.16]
    every = [ecsm.probe_spot(slews, loads, a, b) for a in range(2) for b in range(2)]
    assert ecsm.unprobed_cells(slews, loads, every) == []
    assert ecsm.unprobed_cells(slews, loads, every[:2] + every[3:]) == [(1, 0)]


@pytest.mark.parametrize("slew, load, axis", [(3.0, 2.0, "slew"), (2.0, 3.0, "load"), (2.0, 2.0, "load")])
def test_fault_axis_picks_the_larger_error(slew, load, axis):
    assert ecsm.fault_axis(slew, load) == axis


@pytest.mark.parametrize("errors, edge", [({"rise": 5.0, "fall": 7.0}, "fall"), ({"rise": 7.0, "fall": 5.0}, "rise")])
def test_worst_edge_in_both_orders(errors, edge):
    assert refine.worst_edge(errors)[:2] == (7.0, edge)


# REFINEMENT

def test_a_load_gap_gains_only_load_points():
    # Linear in log slew, so PCHIP is exact along slew. Linear in load, so log-load interpolation
    # is off by most where the load interval is widest (the gap from 4 to 32 fF).
    loads = [0.0005, 0.001, 0.002, 0.004, 0.032, 0.064]
    slews = [0.01, 0.03, 0.09, 0.27]

    def truth(slew, load):
        time = 0.05 + 0.01 * math.log(slew) + 0.0005 * math.log(slew) ** 2 + 0.5 * load
        return np.array([time, time + 1.0])

    synthetic = Synthetic(truth, slews, loads)
    synthetic.run()
    state = synthetic.state
    assert max(error for error, _, _ in _side_errors(synthetic, "slew")) > 0.0
    assert state.slews == slews
    assert len(state.loads) > len(loads)
    assert all(0.004 < load < 0.032 for load in state.loads if load not in loads)
    assert state.misses == []
    assert state.history[0]["misses"] == 3  # the gap, at each of the three slew intervals
    assert state.history[0]["added_slews_ns"] == []
    assert state.history[0]["added_loads_pf"] == [0.0113137]


def _side_errors(synthetic, axis):
    slews, loads = synthetic.state.slews, synthetic.state.loads
    synthetic.grid(0)
    return [synthetic.error_at("p", spot) for a, b in synthetic.state.cells()
            for spot in ecsm.side_spots(slews, loads, a, b)[axis]]


def test_a_split_reprobes_the_cell_next_to_it():
    # finding 35: splitting 0.122 to 0.282 ns moves the PCHIP slope at 0.282 ns, so the untouched cell
    # 0.282 to 0.651 ns, 19.8 mV at its midpoint before, is 67.5 mV (2.18 ps) after
    loads = [0.001, 0.002]
    neighbour = ecsm.probe_spot(TT_SLEWS, loads, 4, 0)
    table = np.array([[finding35(s, l) for l in loads] for s in TT_SLEWS])
    before = ecsm.interpolate(TT_SLEWS, loads, table, *neighbour)[0]
    split = sorted(TT_SLEWS + [0.185946])
    after = ecsm.interpolate(split, loads, np.array([[finding35(s, l) for l in loads] for s in split]), *neighbour)[0]
    truth = finding35(*neighbour)[0]
    assert abs(truth - before) * 1e3 == pytest.approx(0.638, abs=0.001)
    assert abs(truth - after) * 1e3 == pytest.approx(2.177, abs=0.001)

    # The whole loop at the bound: the cell 0.651 to 0.988 ns passes in the second round and
    # fails in the third, after the next interval was split at 1.21736 ns, though its own
    # boundaries never moved.
    synthetic = Synthetic(finding35, TT_SLEWS, loads)
    synthetic.run()
    cell = (0.650743, 0.987985, 0.001, 0.002)
    assert cell not in synthetic.cells[0]
    assert synthetic.cells[1][cell] == pytest.approx(9.6, abs=0.05)
    assert synthetic.state.history[1]["added_slews_ns"] == [0.0806684, 1.21736]
    assert synthetic.cells[2][cell] == pytest.approx(31.2, abs=0.05)
    assert 0.801826 in synthetic.state.history[2]["added_slews_ns"]
    assert synthetic.state.misses == []


def test_every_round_judges_every_cell_of_its_grid():
    synthetic = Synthetic(finding35, TT_SLEWS, [0.001, 0.002])
    rounds = synthetic.run()
    assert rounds == len(synthetic.rounds) > 2
    last = synthetic.rounds[-1]
    state = synthetic.state
    assert set(last) == synthetic.probes()
    assert len(last) == 5 * len(state.cells())
    assert max(last.values()) <= ecsm.BOUND_MV
    assert ecsm.unprobed_cells(state.slews, state.loads, last, state.spots) == []
    assert ecsm.unprobed_cells(state.slews, state.loads, list(last)[1:], state.spots) != []


def test_a_miss_at_a_full_axis_is_listed():
    slews = [0.01 * 1.5 ** k for k in range(ecsm.INDEX_LIMIT - 1)] + [10.0]  # a last interval 3.4 times wide
    loads = [0.001, 0.002]
    synthetic = Synthetic(finding35, slews, loads)
    synthetic.run()
    state = synthetic.state
    assert len(state.slews) == ecsm.INDEX_LIMIT
    assert len(state.history) == 1
    assert {(miss.axis, miss.reason) for miss in state.misses} == {
        ("slew", "the slew index holds 15 points, its limit")}
    last = [miss for miss in state.misses if slews[13] < miss.slew_ns < slews[14]]
    assert len(last) == 1 and last[0].edge == "rise" and last[0].error_mv > ecsm.BOUND_MV
    assert state.withheld() == ["rise"]


def test_a_miss_next_to_a_check_point_is_listed():
    loads = [0.001, 0.002]
    slews = [0.650743, 1.5]
    spot = ecsm.probe_spot(slews, loads, 0, 0)
    check = ecsm.CheckPoint(spot[0] * 1.005, 0.0013, 0, 0)
    synthetic = Synthetic(finding35, slews, loads, checks=[check])
    synthetic.run()
    assert synthetic.state.slews == slews
    assert [miss.reason for miss in synthetic.state.misses] == [
        f"the slew {spot[0]:g} lies within 1% of a check point's {check.slew_ns:g}"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_miss_takes_the_last_place(order):
    # two slew cells miss, one place is left: the worse one is split, the other is listed
    slews = [0.01 * 1.5 ** k for k in range(ecsm.INDEX_LIMIT - 3)] + [4.0, 12.0][::order]
    slews = sorted(slews)
    loads = [0.001, 0.002]
    synthetic = Synthetic(finding35, slews, loads, limit=len(slews) + 1)
    synthetic.run()
    history = synthetic.state.history
    first = synthetic.cells[0]
    low, high = len(slews) - 3, len(slews) - 2
    worst_low = first[(slews[low], slews[low + 1], 0.001, 0.002)]
    worst_high = first[(slews[high], slews[high + 1], 0.001, 0.002)]
    assert worst_high > worst_low > ecsm.BOUND_MV
    assert history[0]["added_slews_ns"] == [ecsm.probe_spot(slews, loads, high, 0)[0]]
    assert any(slews[low] < miss.slew_ns < slews[low + 1] for miss in synthetic.state.misses)


def test_probe_threshold_just_past_the_bound():
    slews, loads = [0.282311, 0.650743], [0.001, 0.002]
    spot = ecsm.probe_spot(slews, loads, 0, 0)
    table = np.array([[finding35(s, l) for l in loads] for s in slews])
    error = abs(finding35(*spot)[0] - ecsm.interpolate(slews, loads, table, *spot)[0]) * 1e6 * MV_PER_PS / 1e3
    below = Synthetic(finding35, slews, loads, threshold=error * 1.001)
    below.run()
    assert below.state.slews == slews and len(below.state.history) == 1
    above = Synthetic(finding35, slews, loads, threshold=error * 0.999)
    above.run()
    assert spot[0] in above.state.history[0]["added_slews_ns"]


# THE SWEEP RECORD

def _record(slews, loads, probes):
    return {"ports": {"out0": {"slews_ns": slews, "loads_pf": loads, "withheld_edges": [], "unresolved": [],
                               "probes": [[s, l, 1.0, "rise"] for s, l in probes]}}}


def test_a_record_with_one_unprobed_cell_is_refused():
    slews, loads = [0.1, 0.4, 1.6], [0.01, 0.04, 0.16]
    every = [ecsm.probe_spot(slews, loads, a, b) for a in range(2) for b in range(2)]
    liberty.check_probes(_record(slews, loads, every), "sweep.json")
    with pytest.raises(liberty.LibertyError, match="out0 has 1 cells that no probe judged, the first 0.4 to 1.6 ns "
                                                   "by 0.01 to 0.04 pF"):
        liberty.check_probes(_record(slews, loads, every[:2] + every[3:]), "sweep.json")


def test_a_record_without_probes_is_refused():
    record = _record([0.1, 0.4], [0.01, 0.04], [])
    del record["ports"]["out0"]["probes"]
    with pytest.raises(liberty.LibertyError, match="out0 records no probes"):
        liberty.check_probes(record, "sweep.json")


def test_kit_tt_slews_are_the_ones_above():
    assert list(kit.read_kit_liberty("tt").slew_index) == TT_SLEWS


# CROSSING WAVEFORMS

def test_interpolated_fractions_can_cross_where_the_grid_is_ordered():
    # two fractions in order at every slew of the grid, found by a seeded search; PCHIP runs each on
    # its own slopes, so between 0.04 and 0.08 ns the second comes before the first
    slews, loads = [0.01, 0.02, 0.04, 0.08], [0.001, 0.002]
    first, second = [0.244, 0.294, 0.42, 0.962], [0.387, 0.58, 0.439, 0.991]
    times = np.array([[[f, g]] * 2 for f, g in zip(first, second)])
    with pytest.raises(ecsm.NotIncreasing, match="not increasing in time at point 2"):
        ecsm.interpolate(slews, loads, times, 0.0536, 0.0015)

    table = {slew: np.array([f, g]) for slew, f, g in zip(slews, first, second)}

    def truth(slew, load):
        return table[slew] if slew in table else np.array([0.5, 0.7])

    synthetic = Synthetic(truth, slews, loads)
    cell = ecsm.check_cells(4, 2)[2]
    spots = ecsm.probe_spots(slews, loads, *cell)
    synthetic.grid(1)
    errors = {spot: synthetic.error_at("p", spot) for spot in synthetic.state.probes()}
    assert any(errors[spot][0] == math.inf for spot in spots)
    assert cell in synthetic.state.missed(errors)


# PROBE THRESHOLD

def test_probe_threshold_leaves_room_for_a_check_point_at_one_third():
    # end-slope error shape x (1 - x)^2: peak 4/27 at one third, 9/64 at the quarter point
    assert ecsm.PROBE_MV == pytest.approx(ecsm.BOUND_MV * (9 / 64) / (4 / 27), rel=1e-12)
    assert 18.98 < ecsm.PROBE_MV < 18.99
    assert refine.Refinement([0.1, 0.2], [0.01, 0.02], []).threshold == ecsm.PROBE_MV
