import re
import shutil

import pytest

from ubdiff import cli, spec
from ubdiff.templates import static as static_template
from ubdiff.sim import ngspice, phase, schematic
from ubdiff.sim.cellbench import BenchError
from ubdiff.sim.measure import MeasureError

NS = 1e-9
PS = 1e-12
VDD = 1.0
RAMP = 0.1          # ns, 0 to 100 % on the synthetic clocks

# ramp starts in ns after the CK rise: CLK_N falls, CLK rises, CLK falls, CLK_N rises
GOOD = (0.1, 0.8, 2.55, 2.8)
# at 0.1 VDD, 0.8 + 0.01 - (0.1 + 0.09) and 2.8 + 0.01 - (2.55 + 0.09); at 0.5 VDD, 0.85 - 0.15 and 0.85 / 5
GOOD_GAP_EVAL = 620.0
GOOD_GAP_PRECHARGE = 170.0
GOOD_WINDOW = 700.0
GOOD_FRAC = 0.17


# synthetic generator

def ramp(start, before, after, length=RAMP):
    return [(start, before), (start + length, after)]


def level_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def generator(cycles, vdd=VDD):
    """Waveform table with one cycle, or None for no evaluation, for each CK period of the bench.

    A cycle with None in place of a time leaves that clock's pulse out.
    """
    ck, clk, clk_n = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, vdd)]
    for index, cycle in enumerate(cycles):
        rise = phase.FIRST_RISE + index * phase.PERIOD
        ck += ramp(rise - phase.EDGE / 2, 0.0, vdd, phase.EDGE)
        ck += ramp(rise + phase.PERIOD / 2 - phase.EDGE / 2, vdd, 0.0, phase.EDGE)
        if cycle is None:
            continue
        clk_n_fall, clk_rise, clk_fall, clk_n_rise = cycle
        if clk_n_fall is not None:
            clk_n += ramp(rise + clk_n_fall, vdd, 0.0) + ramp(rise + clk_n_rise, 0.0, vdd)
        if clk_rise is not None:
            clk += ramp(rise + clk_rise, 0.0, vdd) + ramp(rise + clk_fall, vdd, 0.0)
    stop = phase.FIRST_RISE + len(cycles) * phase.PERIOD
    times = sorted({when for points in (ck, clk, clk_n) for when, _ in points} | {0.0, stop})
    return {"time": [when * NS for when in times],
            "v(CK)": [level_at(ck, when) for when in times],
            "v(CLK)": [level_at(clk, when) for when in times],
            "v(CLK_N)": [level_at(clk_n, when) for when in times]}


def cycles(special=None, last=False):
    """The bench's schedule with GOOD in every evaluating period and special in the first or last of them."""
    found = [GOOD if evaluate else None for evaluate in phase.EVALUATES]
    if special is not None:
        found[len(found) - 1 if last else phase.EVALUATES.index(True)] = special
    return found


def worst(table, name):
    return phase.worst([("only", phase.figures(table, VDD))], name)[0]


# figures

def test_good_generator():
    found = phase.figures(generator(cycles()), VDD)
    assert len(found.gap_eval) == len(found.gap_precharge) == len(found.delays) == sum(phase.EVALUATES)
    assert worst(generator(cycles()), "gap_eval_ps") == pytest.approx(GOOD_GAP_EVAL, abs=0.1)
    assert worst(generator(cycles()), "gap_precharge_ps") == pytest.approx(GOOD_GAP_PRECHARGE, abs=0.1)
    assert worst(generator(cycles()), "window_ps") == pytest.approx(GOOD_WINDOW, abs=0.1)
    assert worst(generator(cycles()), "clk_delay_frac") == pytest.approx(GOOD_FRAC, abs=0.1 * PS / (5 * NS))


def test_swapped_outputs_give_a_late_clk():
    table = generator(cycles())
    table["v(CLK)"], table["v(CLK_N)"] = table["v(CLK_N)"], table["v(CLK)"]
    frac = worst(table, "clk_delay_frac")
    assert frac > 0.25
    assert frac == pytest.approx((2.8 + 0.05) / 5)


def test_overlap_gives_negative_gaps():
    # CLK passes 0.1 VDD at 0.26 ns with CLK_N still high until 0.3 ns; CLK_N passes it at 0.39 ns
    assert worst(generator(cycles((0.3, 0.25, 2.55, 2.8))), "gap_eval_ps") == pytest.approx(-130.0, abs=0.1)
    assert worst(generator(cycles((0.1, 0.8, 2.6, 2.55))), "gap_precharge_ps") == pytest.approx(-130.0, abs=0.1)


WORSE = [
    ("gap_eval_ps", (0.1, 0.5, 2.55, 2.8), 320.0),
    ("gap_precharge_ps", (0.1, 0.8, 2.55, 2.7), 70.0),
    ("window_ps", (0.1, 0.5, 2.55, 2.8), 400.0),
    ("clk_delay_frac", (0.1, 1.2, 2.55, 2.8), 0.25),
]


@pytest.mark.parametrize("last", [False, True])
@pytest.mark.parametrize("name, special, expected", WORSE)
def test_worst_cycle_in_both_orders(name, special, expected, last):
    assert worst(generator(cycles(special, last)), name) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name, special, expected", WORSE)
def test_worst_load_in_both_orders(name, special, expected):
    good = phase.figures(generator(cycles()), VDD)
    worse = phase.figures(generator(cycles(special)), VDD)
    assert phase.worst([("stated", worse), ("light", good)], name)[:2] == (pytest.approx(expected, abs=1e-4), "stated")
    assert phase.worst([("stated", good), ("light", worse)], name)[:2] == (pytest.approx(expected, abs=1e-4), "light")


# missing edges and pulses

def test_clk_never_rising_after_an_evaluating_edge():
    table = generator(cycles((0.1, None, None, 2.8), last=True))
    with pytest.raises(MeasureError, match="CLK never rises after CK rise 7"):
        phase.clock_delays(table["time"], table["v(CK)"], table["v(CLK)"], VDD, phase.EVALUATES)
    with pytest.raises(MeasureError, match="CK phase 7"):
        phase.figures(table, VDD)


def test_clk_n_never_falling():
    table = generator(cycles((None, 0.8, 2.55, None), last=True))
    with pytest.raises(MeasureError, match="CLK_N never falls after"):
        phase.separations(table["time"], table["v(CLK)"], table["v(CLK_N)"], 0.1 * VDD, ("CLK", "CLK_N"))
    with pytest.raises(MeasureError, match="CK phase 7"):
        phase.figures(table, VDD)


def test_missing_and_extra_pulses_name_the_phase():
    missing = cycles()
    missing[3] = None
    with pytest.raises(MeasureError, match="CK phase 3 .* 0 times where an evaluation"):
        phase.figures(generator(missing), VDD)
    extra = cycles()
    extra[1] = GOOD
    with pytest.raises(MeasureError, match="CK phase 1 .* 1 times where no evaluation"):
        phase.figures(generator(extra), VDD)


def test_ck_rises_against_the_schedule():
    with pytest.raises(MeasureError, match="7 CK rises where the schedule has 8"):
        phase.figures(generator(cycles()[:-1]), VDD)


# runts

TRIANGLE_TIME = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]


@pytest.mark.parametrize("peak, runt", [(0.899, True), (0.901, False)])
def test_rising_runt(peak, runt):
    values = [0.0, 0.0, peak, 0.0, 0.0]
    if runt:
        with pytest.raises(MeasureError, match=r"CLK: runt at 1\.1\d* ns, rises .* from 0\.899 VDD"):
            phase.check_swing(TRIANGLE_TIME, values, VDD, "CLK")
    else:
        phase.check_swing(TRIANGLE_TIME, values, VDD, "CLK")


@pytest.mark.parametrize("dip, runt", [(0.101, True), (0.099, False)])
def test_falling_runt(dip, runt):
    values = [VDD, VDD, dip, VDD, VDD]
    if runt:
        with pytest.raises(MeasureError, match=r"CLK_N: runt at 1\.1\d* ns, falls .* from 0\.101 VDD"):
            phase.check_swing(TRIANGLE_TIME, values, VDD, "CLK_N")
    else:
        phase.check_swing(TRIANGLE_TIME, values, VDD, "CLK_N")


def test_runt_in_a_full_run():
    table = generator(cycles())
    start, stop = phase.ck_rises()[3] * NS, phase.ck_rises()[4] * NS
    table["v(CLK)"] = [value * 0.899 if start <= when < stop else value
                       for when, value in zip(table["time"], table["v(CLK)"])]
    with pytest.raises(MeasureError, match=r"CLK: runt at 16\.8"):
        phase.figures(table, VDD)


def test_clock_between_levels_at_either_end():
    with pytest.raises(MeasureError, match="starts at 0.500 VDD"):
        phase.check_swing(TRIANGLE_TIME, [0.5, 1.0, 1.0, 1.0, 1.0], VDD, "CLK")
    with pytest.raises(MeasureError, match="ends at 0.500 VDD"):
        phase.check_swing(TRIANGLE_TIME, [0.0, 0.0, 0.0, 0.0, 0.5], VDD, "CLK")


# Liberty pins

def test_clock_pins_of_the_case(cases):
    pins = phase.clock_pins(cases / "phase_xor2.lib")
    assert pins["CLK"] == pytest.approx(4.7e-15)
    assert pins["CLK_N"] == pytest.approx(3.8e-15)


def test_stated_load_from_the_committed_library():
    pins = phase.clock_pins()
    stated = phase.LOADS[0]
    assert 100e-15 < stated.clk(pins) < 140e-15
    assert 120e-15 < stated.clk_n(pins) < 160e-15


@pytest.mark.parametrize("old, new, message", [
    ("pin (CLK_N) {\n      direction : input;\n      capacitance : 0.0038;\n    }\n", "", "0 groups pin"),
    ("capacitance : 0.0047;", "capacitance : 0.00 47;", "not a number"),
    ("capacitance : 0.0047;", "capacitance : -0.0047;", "not positive"),
    ("capacitance : 0.0047;", "", "0 capacitance lines"),
    ("(1, pf)", "(1, ff)", "capacitive_load_unit"),
    ("cell (ubdiff_xor2_1)", "cell (ubdiff_xor3_1)", "0 groups cell"),
])
def test_bad_clock_pins(spec_variant, old, new, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        phase.clock_pins(spec_variant("phase_xor2.lib", old, new))


def test_missing_library(tmp_path):
    with pytest.raises(BenchError, match="phase_none.lib"):
        phase.clock_pins(tmp_path / "phase_none.lib")


# deck and schedule

def test_schedule_follows_pre_at_each_ck_rise():
    # PRE takes effect while CK is low, so a period evaluates exactly when PRE is low at its CK rise
    for rise, evaluate in zip(phase.ck_rises(), phase.EVALUATES):
        high = 1
        for edge in sorted(phase.PRE_EDGES, key=lambda edge: edge.time()):
            if edge.time() < rise:
                high = edge.level
        assert evaluate == (not high), f"CK rise at {rise:g} ns"


def test_deck(tmp_path):
    text = phase.deck("* corner\n.temp 25\n", tmp_path / "netlist.spice", 1.2, 120e-15, 139e-15, "stated")
    lines = text.splitlines()
    assert lines[0] == "* ubdiff phase bench ubdiff_phase_1 stated"
    assert f".include {(tmp_path / 'netlist.spice').resolve()}" in lines
    assert "xdut CK PRE CLK CLK_N VDD VSS ubdiff_phase_1" in lines
    assert "cload_clk CLK 0 1.2e-13" in lines
    assert not any(" m=" in line for line in lines)


# main

def test_main_without_signoff_variables(capsys):
    assert phase.main({}) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("phase: ")


def test_main_with_a_missing_netlist(tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n")
    environ = {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    assert phase.main(environ) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "none.spice" in err


# ngspice

# Our gap and window from the sampled data against ngspice's own TRIG/TARG measurements in
# the same run: the first CLK rise at 0.1 VDD and the second at 0.5 VDD, at typ and the stated load.
def test_bench_deck_against_ngspice_measurements(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the phase cross-check cannot run without it")
    # the schematic stands in for the extracted cell, because pytest runs before make lib
    netlist = tmp_path / "ubdiff_phase_1.spice"
    netlist.write_text(schematic.subckt(static_template.circuit(spec.load(cli.ROOT / "cells" / "ubdiff_phase_1.yaml"))))

    corner = ngspice.TYPICAL
    pins = phase.clock_pins()
    stated = phase.LOADS[0]
    deck = phase.deck(ngspice.header(corner), netlist, corner.vdd, stated.clk(pins), stated.clk_n(pins), "stated")
    low, half = 0.1 * corner.vdd, 0.5 * corner.vdd
    measures = [f"meas tran gap trig v(CLK_N) val={low:g} fall=1 targ v(CLK) val={low:g} rise=1",
                f"meas tran window trig v(CLK_N) val={half:g} fall=2 targ v(CLK) val={half:g} rise=2",
                "print gap window"]
    deck, count = re.subn(r"^(wrdata .*)$", lambda match: "\n".join(measures + [match.group(1)]), deck,
                          flags=re.MULTILINE)
    assert count == 1

    table = ngspice.Run(tmp_path / "run", deck, phase.COLUMNS).execute()
    found = phase.figures(table, corner.vdd)
    log = (tmp_path / "run" / "run.log").read_text()
    theirs = {}
    for name in ("gap", "window"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
        assert match, f"{name} missing:\n{log[-2000:]}"
        theirs[name] = float(match.group(1))

    assert found.gap_eval[0][1] == pytest.approx(theirs["gap"], abs=1 * PS)
    assert found.window[1][1] == pytest.approx(theirs["window"], abs=1 * PS)
    assert 50 * PS < theirs["gap"] < theirs["window"] < 1 * NS
