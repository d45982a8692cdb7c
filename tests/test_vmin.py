import math
import shutil

import pytest

from ubdiff import cli, spec
from ubdiff.sim import cellbench, dualrail, ngspice, vmin


# current threshold

def exponential(top=0.8, step=1e-3):
    # 1 nA at 0 V, a decade per 80 mV
    vgs = [index * step for index in range(round(top / step) + 1)]
    return vgs, [1e-9 * 10 ** (value / 0.08) for value in vgs]


def test_threshold_of_exponential_curve():
    vgs, current = exponential()
    expected = 0.08 * math.log10(1e-6 / 1e-9)
    assert vmin.current_threshold(vgs, current, 1e-6) == pytest.approx(expected, abs=0.5e-3)


def test_threshold_of_linear_curve_is_exact():
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    current = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    assert vmin.current_threshold(vgs, current, 2.5e-6) == pytest.approx(0.25)


def test_target_above_largest_current():
    vgs, current = exponential()
    with pytest.raises(ValueError, match="never reaches"):
        vmin.current_threshold(vgs, current, current[-1] * 1.001)


def test_target_just_below_largest_current():
    vgs, current = exponential()
    found = vmin.current_threshold(vgs, current, current[-1] * 0.999)
    assert vgs[-2] < found < vgs[-1]


def test_curve_already_above_target():
    vgs, current = exponential()
    with pytest.raises(ValueError, match="already"):
        vmin.current_threshold(vgs, current, current[0] / 2)


def test_curve_that_falls_back_below_target():
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    current = [0.0, 2e-6, 0.5e-6, 3e-6, 4e-6]
    with pytest.raises(ValueError, match="falls below"):
        vmin.current_threshold(vgs, current, 1e-6)


def test_flat_step_near_target():
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    current = [0.0, 0.8e-6, 0.8e-6, 3e-6, 4e-6]
    with pytest.raises(ValueError, match="does not rise"):
        vmin.current_threshold(vgs, current, 1e-6)


def test_wiggle_far_below_target_is_accepted():
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    current = [2e-12, 1e-12, 0.2e-6, 2e-6, 4e-6]
    assert vmin.current_threshold(vgs, current, 1e-6) == pytest.approx(0.2 + 0.1 * 0.8 / 1.8)


def test_garbled_curves():
    with pytest.raises(ValueError, match="against"):
        vmin.current_threshold([0.0, 0.1, 0.2], [0.0, 1e-6], 0.5e-6)
    with pytest.raises(ValueError, match="two points"):
        vmin.current_threshold([0.0], [0.0], 0.5e-6)
    with pytest.raises(ValueError, match="does not increase"):
        vmin.current_threshold([0.0, 0.2, 0.1], [0.0, 1e-6, 2e-6], 0.5e-6)


# supply search

class Counted:
    def __init__(self, bound):
        self.bound = bound
        self.calls = []

    def __call__(self, vdd):
        self.calls.append(vdd)
        return vdd >= self.bound


@pytest.mark.parametrize("bound", [0.3001, 0.4567, 0.75, 1.0799])
def test_lowest_supply_brackets_the_bound(bound):
    low, high, steps = 0.3, 1.08, 8
    predicate = Counted(bound)
    supply = vmin.lowest_supply(predicate, low, high, steps)
    assert bound <= supply.vdd <= bound + (high - low) / 2 ** steps
    assert supply.failing < bound
    assert not supply.floor
    assert len(predicate.calls) == steps + 2
    assert supply.tried[:2] == [(high, True), (low, False)]


def test_lowest_supply_fails_at_corner_supply():
    with pytest.raises(cellbench.BenchError, match="own supply"):
        vmin.lowest_supply(lambda vdd: vdd >= 1.5, 0.3, 1.2, 8)


def test_lowest_supply_works_at_floor():
    predicate = Counted(0.1)
    supply = vmin.lowest_supply(predicate, 0.3, 1.2, 8)
    assert supply.vdd == 0.3
    assert supply.floor
    assert len(predicate.calls) == 2


def test_search_steps_reach_five_millivolts():
    for high in (1.08, 1.2):
        steps = vmin.search_steps(0.3, high)
        assert (high - 0.3) / 2 ** steps <= 0.005 < (high - 0.3) / 2 ** (steps - 1)


# thresholds of the kit

OP_DECK = """* ubdiff threshold cross-check
{header}
vgs g 0 {vgs}
vds d 0 0.05
xdut d g 0 0 sg13_lv_nmos w=1u l=0.13u
.dc vds 0.05 0.06 0.01
.control
set wr_singlescale
set wr_vecnames
run
let id = abs(i(vds))
wrdata data.txt id
.endc
.end
"""


def test_kit_thresholds(pdk_root, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the threshold test cannot run without it")
    header = ngspice.header(ngspice.TYPICAL)
    found = {kind: vmin.threshold(header, tmp_path / kind, kind) for kind in "np"}
    for kind, value in found.items():
        assert 0.2 < value < 0.6, f"{kind}: {value:.4f} V"

    # the sweep's first point is the operating point at VDS 50 mV, and read_data wants two points
    deck = OP_DECK.format(header=header.rstrip(), vgs=f"{found['n']:.6f}")
    table = ngspice.Run(tmp_path / "op", deck, ["id"]).execute()
    assert table["time"][0] == pytest.approx(0.05)
    assert table["id"][0] == pytest.approx(vmin.TARGET, rel=0.05)


@pytest.mark.parametrize("count, tail", [(3, ""), (4, "; and 1 more")])
def test_wrong_text_shows_three_vectors(count, tail):
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    target = dualrail.target(cell, cellbench.logic_ports(cell))
    outcomes = [(target, dualrail.Outcome(dualrail.Case((index % 2, index // 2 % 2), (), "1:1"), correct=False,
                                          wrong=["Y does not fall"])) for index in range(count)]
    text = vmin.wrong_text(vmin.Evaluation(0.9, outcomes))
    assert text.count("Y does not fall") == 3
    assert text.endswith("Y does not fall" + tail)


# early stop of an evaluation

def fake_evaluation(monkeypatch, wrong_bits, workers=2):
    """evaluate() over the XOR2's four vectors with runs that need no ngspice; returns the run order."""
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    target = dualrail.target(cell, cellbench.logic_ports(cell))
    ran = []
    monkeypatch.setattr(ngspice, "workers", lambda: workers)
    monkeypatch.setattr(dualrail, "run", lambda target, case, *rest: case)
    monkeypatch.setattr(ngspice, "run_all", lambda batch: ran.extend(case.bits for case in batch) or batch)
    monkeypatch.setattr(dualrail, "judge", lambda target, case, table, vdd:
                        dualrail.Outcome(case, correct=case.bits not in wrong_bits))

    class Context:
        netlist = "cells.spice"
        folder = cli.ROOT / "build" / "unused"
        header = ""
    return target, Context(), ran


@pytest.mark.parametrize("hardest", [(0, 0), (1, 1)])
def test_evaluation_runs_the_hardest_first_and_stops(monkeypatch, hardest):
    target, context, ran = fake_evaluation(monkeypatch, {(1, 0)})
    order = {(0, 0): 3, (0, 1): 2, (1, 0): 1, (1, 1): 0} if hardest == (1, 1) else \
        {(0, 0): 0, (0, 1): 2, (1, 0): 1, (1, 1): 3}
    found = vmin.evaluate(context, [target], 1.0, "probe", lambda cell, bits: order[bits])
    assert ran[0] == hardest
    # the wrong vector is in the first batch of two, so the second batch never runs
    assert len(ran) == 2 and found.stopped
    assert [outcome.case.bits for _, outcome in found.wrong] == [(1, 0)]


def test_evaluation_without_a_wrong_vector_runs_them_all(monkeypatch):
    target, context, ran = fake_evaluation(monkeypatch, set())
    found = vmin.evaluate(context, [target], 1.0, "probe", lambda cell, bits: 0)
    assert len(ran) == 4 and not found.stopped and not found.wrong


def test_evaluation_without_an_order_runs_past_a_wrong_vector(monkeypatch):
    target, context, ran = fake_evaluation(monkeypatch, {(0, 0)})
    found = vmin.evaluate(context, [target], 1.0, "probe")
    assert len(ran) == 4 and not found.stopped and len(found.wrong) == 1


def test_a_wrong_vector_in_the_last_batch_is_found(monkeypatch):
    target, context, ran = fake_evaluation(monkeypatch, {(1, 1)}, workers=1)
    found = vmin.evaluate(context, [target], 1.0, "probe", lambda cell, bits: bits)
    assert ran == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert found.wrong and not found.stopped


# figure

@pytest.mark.parametrize("thresholds", [{"n": 0.30, "p": 0.40}, {"n": 0.40, "p": 0.30}])
def test_ratio_is_over_the_larger_threshold(thresholds):
    assert vmin.supply_ratio(0.96, thresholds) == pytest.approx(1.2)


def test_ratio_without_thresholds_fails():
    with pytest.raises(ValueError):
        vmin.supply_ratio(0.96, {})
