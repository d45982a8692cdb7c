import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ubdiff import cli, spec
from ubdiff.sim import cellbench, dualrail, ngspice

DUAL_RAIL_BENCHES = ["spike", "mismatch", "vmin", "symmetry"]


def test_dual_rail_benches_cover_the_library():
    config = tomllib.loads((cli.ROOT / "signoff" / "ubdiff.toml").read_text())
    library = [name for name in config["library"]["cells"]
               if spec.load(cli.ROOT / "cells" / f"{name}.yaml").template == "lvdcsl"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert library
    for name in DUAL_RAIL_BENCHES:
        assert sorted(benches[name]["cell"]) == sorted(library), name


# mismatch search, worst cases first

BOUND = 3.0
BISECTION = math.exp(math.log(dualrail.MISMATCH_TOP) / 2 ** dualrail.MISMATCH_STEPS)
SLOW_LAST = {(0, 0): 300e-12, (0, 1): 310e-12, (1, 0): 305e-12, (1, 1): 340e-12}


def xor2():
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    return dualrail.target(cell, cellbench.logic_ports(cell))


def ratio_of(case):
    loads = dict(case.loads)
    return max(loads.values()) / min(loads.values()), loads["Y"] > loads["Y_N"]


def fake_search(monkeypatch, delays, failing, garble=None, drop=False):
    """The XOR2's mismatch search with made-up outcomes; returns the runs as (ratio, bits, heavy on Y).

    Every case is correct up to BOUND, and the cases in failing, (bits, heavy on Y), are wrong above it.
    """
    ran = []
    monkeypatch.setattr(ngspice, "workers", lambda: 2)
    monkeypatch.setattr(dualrail, "run", lambda target, case, *rest: case)

    def run_all(batch):
        ran.extend((ratio_of(case)[0], case.bits, ratio_of(case)[1]) for case in batch)
        return batch[:-1] if drop else batch

    def judge(target, case, table, vdd):
        ratio, heavy_true = ratio_of(case)
        wrong = ["Y_N does not fall"] if ratio > BOUND and (case.bits, heavy_true) in failing else []
        delay = math.nan if case.bits == garble else delays[case.bits] * ratio
        return dualrail.Outcome(case, not wrong, wrong, high_min=0.7, delay=delay)

    monkeypatch.setattr(ngspice, "run_all", run_all)
    monkeypatch.setattr(dualrail, "judge", judge)
    context = SimpleNamespace(folder=cli.ROOT / "build" / "unused", header="", netlist="cells.spice",
                              corner=ngspice.TYPICAL)
    return context, ran


def steps(ran):
    found = {}
    for ratio, bits, heavy_true in ran:
        found.setdefault(ratio, []).append((bits, heavy_true))
    return found


@pytest.mark.parametrize("slowest", [(1, 1), (0, 0)])
def test_mismatch_runs_the_slowest_vector_first(monkeypatch, slowest):
    delays = {**SLOW_LAST, slowest: 400e-12}
    context, ran = fake_search(monkeypatch, delays, {(slowest, False)})
    limit, lines = cellbench.ratio_limit(context, xor2())
    assert limit == pytest.approx(dualrail.search_ratio(lambda ratio: ratio <= BOUND))
    assert BOUND / BISECTION < limit <= BOUND

    for ratio, cases in steps(ran).items():
        if ratio > 1:
            assert sorted(cases[:2]) == [(slowest, False), (slowest, True)]
        if ratio > BOUND:
            assert len(cases) == 2
        else:
            assert len(cases) == (4 if ratio == 1 else 8)


def test_a_failing_ratio_stops_and_says_so(monkeypatch):
    # the worst case, 1:r of A=1 B=1, is the last of the natural order
    context, ran = fake_search(monkeypatch, SLOW_LAST, {((1, 1), False)})
    limit, lines = cellbench.ratio_limit(context, xor2())
    assert ran[4:6] == [(10.0, (1, 1), True), (10.0, (1, 1), False)]
    assert "  10.0000: 1 wrong: ubdiff_xor2_1 A=1 B=1 at 1:10: Y_N does not fall (stopped after 2 of 8 runs)" in lines

    reported = [line for line in lines if line.startswith(f"  {limit:.4f}: ")]
    assert reported == [f"  {limit:.4f}: correct"]
    assert [len(cases) for ratio, cases in steps(ran).items() if ratio == pytest.approx(limit)] == [8]
    assert lines[0] == f"ubdiff_xor2_1: every vector correct up to {limit:.2f}:1 in both orders, " \
                       f"8 ratios and {len(ran)} runs"


@pytest.mark.parametrize("reverse", [False, True])
def test_hardness_takes_the_delay_then_the_high_rail(reverse):
    target = xor2()
    measured = {(0, 0): (300e-12, 0.6), (0, 1): (320e-12, 0.8), (1, 0): (320e-12, 0.75), (1, 1): (310e-12, 0.55)}
    outcomes = [dualrail.Outcome(dualrail.Case(bits, (), "1:1"), delay=delay, high_min=level)
                for bits, (delay, level) in measured.items()]
    keys = cellbench.hardness(target, outcomes[::-1] if reverse else outcomes)
    assert sorted(keys, key=keys.get) == [(1, 0), (0, 1), (1, 1), (0, 0)]


def test_hardness_needs_every_vector():
    outcomes = [dualrail.Outcome(dualrail.Case(bits, (), "1:1"), delay=300e-12, high_min=0.7)
                for bits in [(0, 0), (0, 1), (1, 1)]]
    with pytest.raises(cellbench.BenchError, match="1 vectors without a run at equal loads, first A=1 B=0"):
        cellbench.hardness(xor2(), outcomes)


@pytest.mark.parametrize("garble, drop, message", [
    ((0, 1), False, "A=0 B=1 at 1:1: no delay or high rail"),
    (None, True, "3 results for a batch of 4 runs"),
])
def test_a_garbled_or_missing_outcome_fails(monkeypatch, garble, drop, message):
    context, _ = fake_search(monkeypatch, SLOW_LAST, {((1, 1), False)}, garble, drop)
    with pytest.raises(cellbench.BenchError, match=message):
        cellbench.ratio_limit(context, xor2())


def test_a_short_step_without_a_wrong_case_fails(monkeypatch):
    monkeypatch.setattr(cellbench, "simulate", lambda context, target, cases, tag, order=None:
                        [dualrail.Outcome(case, delay=300e-12, high_min=0.7) for case in cases[1:]])
    with pytest.raises(cellbench.BenchError, match="at 1.0000: 3 outcomes for 4 cases"):
        cellbench.ratio_limit(None, xor2())


# make bench rows

def test_bench_environ_gives_the_corner_back(tmp_path, monkeypatch, pdk_root):
    from ubdiff import bench, cli

    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell in ("first", "second"):
        (extracted / f"{cell}.spice").write_text(f".subckt {cell} A\n.ends\n")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    environ = bench.bench_environ(ngspice.SLOW, ["first", "second"], tmp_path / "bench")
    assert ngspice.corner_from_env(environ) == ngspice.SLOW
    assert Path(environ["SIGNOFF_NETLIST"]).read_text().count(".subckt") == 2
    assert "mos_ss" in Path(environ["SIGNOFF_HEADER"]).read_text()


@pytest.mark.parametrize("status, code", [(None, 0), (0, 0), (1, 1)])
def test_timed_counts_processes(status, code):
    from ubdiff import bench

    def work():
        ngspice.started["count"] += 3
        print("figure = 1")
        return status

    processes, seconds, returned = bench.timed(work)
    assert processes == 3 and seconds >= 0 and returned == code
