import math
import threading
from pathlib import Path

import pytest

from ubdiff import logic, spec
from ubdiff.sim import cellbench, dualrail, measure, ngspice
from ubdiff.sim.dualrail import NS, STOP
from ubdiff.sim.measure import MeasureError
from ubdiff.sim.ngspice import SimError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
VDD = 1.2

CORNER_ENV = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
              "SIGNOFF_TEMP": "125", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs"}


def cell_target(name):
    cell = spec.load(CELLS / f"{name}.yaml")
    return dualrail.target(cell, cellbench.logic_ports(cell))


# measure

RAMP_TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.0, 1.0, 1.0, 1.0]
PULSE_TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
PULSE = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]


def test_crossing_inside_and_outside_swing():
    assert measure.crossing(RAMP_TIME, RAMP, 0.999, "rise") == pytest.approx(1.999)
    assert measure.crossing(RAMP_TIME, RAMP, 1.001, "rise") is None
    assert measure.crossing(RAMP_TIME, RAMP, 0.001, "rise") == pytest.approx(1.001)
    assert measure.crossing(RAMP_TIME, RAMP, -0.001, "rise") is None


def test_crossing_picks_edge():
    assert measure.crossing(PULSE_TIME, PULSE, 0.25, "rise") == pytest.approx(1.25)
    assert measure.crossing(PULSE_TIME, PULSE, 0.25, "fall") == pytest.approx(3.75)
    assert measure.crossing(RAMP_TIME, RAMP, 0.5, "fall") is None
    with pytest.raises(MeasureError, match="edge"):
        measure.crossing(PULSE_TIME, PULSE, 0.5, "up")


def test_crossing_after_start():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0]
    assert measure.crossing(time, values, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing(time, values, 0.5, "rise", start=1.5) == pytest.approx(3.5)
    assert measure.crossing(time, values, 0.5, "rise", start=1.5, stop=3.2) is None


def test_value_at():
    time = [0.0, 2.0, 4.0]
    values = [1.0, 0.0, 3.0]
    assert measure.value_at(time, values, 0.5) == pytest.approx(0.75)
    assert measure.value_at(time, values, 3.5) == pytest.approx(2.25)
    assert measure.value_at(time, values, 2.0) == 0.0
    assert measure.value_at(time, values, 4.0) == 3.0
    for when in (-0.001, 4.001):
        with pytest.raises(MeasureError, match="outside the run"):
            measure.value_at(time, values, when)


def test_extremes_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 4.0, 0.0, 2.0]
    # the window edges cut the peak at 1 and the trough at 2
    assert measure.maximum(time, values, 1.25, 1.75) == pytest.approx(3.0)
    assert measure.minimum(time, values, 1.25, 1.75) == pytest.approx(1.0)
    assert measure.minimum(time, values, 0.5, 1.5) == pytest.approx(2.0)
    assert measure.maximum(time, values, 2.25, 2.75) == pytest.approx(1.5)


def test_extremes_in_both_orders():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    deep_first = [1.0, 0.2, 1.0, 0.4, 1.0]
    deep_last = [1.0, 0.4, 1.0, 0.2, 1.0]
    assert measure.minimum(time, deep_first, 0.0, 4.0) == pytest.approx(0.2)
    assert measure.minimum(time, deep_last, 0.0, 4.0) == pytest.approx(0.2)
    high_first = [0.0, 0.8, 0.0, 0.6, 0.0]
    high_last = [0.0, 0.6, 0.0, 0.8, 0.0]
    assert measure.maximum(time, high_first, 0.0, 4.0) == pytest.approx(0.8)
    assert measure.maximum(time, high_last, 0.0, 4.0) == pytest.approx(0.8)


@pytest.mark.parametrize("function", [measure.minimum, measure.maximum, measure.integral])
def test_bad_windows(function):
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    with pytest.raises(MeasureError, match="empty window"):
        function(time, values, 1.0, 1.0)
    with pytest.raises(MeasureError, match="empty window"):
        function(time, values, 1.5, 0.5)
    with pytest.raises(MeasureError, match="outside the run"):
        function(time, values, 0.5, 2.5)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [1.0]),
    ([], []),
])
def test_bad_waveforms(time, values):
    with pytest.raises(MeasureError):
        measure.value_at(time, values, 0.0)
    with pytest.raises(MeasureError):
        measure.minimum(time, values, 0.0, 0.5)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.integral(time, values, 0.0, 0.5)


def test_integral():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.integral(time, [2.0] * 4, 0.0, 3.0) == pytest.approx(6.0)
    assert measure.integral(time, [2.0] * 4, 0.5, 1.25) == pytest.approx(1.5)

    triangle = [0.0, 2.0, 0.0, 0.0]
    assert measure.integral(time, triangle, 0.0, 3.0) == pytest.approx(2.0)
    assert measure.integral(time, triangle, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.integral(time, triangle, 0.5, 1.5) == pytest.approx(1.5)


# ngspice data and runs

def write_data(path, text):
    path.write_text(text)
    return path


GOOD_DATA = """ time v(y) i(vvss)
 0.000000e+00 1.200000e+00 0.000000e+00
 1.000000e-12 1.150000e+00 -2.500000e-06
 2.000000e-12 6.000000e-01 -1.000000e-05
"""


def test_read_data(tmp_path):
    table = ngspice.read_data(write_data(tmp_path / "data.txt", GOOD_DATA), ["v(Y)", "i(vvss)"])
    assert list(table) == ["time", "v(Y)", "i(vvss)"]
    assert table["time"] == [0.0, 1e-12, 2e-12]
    assert table["v(Y)"] == [1.2, 1.15, 0.6]
    assert table["i(vvss)"] == [0.0, -2.5e-6, -1e-5]


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("time v(y)\n0 1.2\n1e-12 1.1\n", "header has 2 columns"),
    ("time v(y) i(vvss) v(clk)\n0 1.2 0 0\n1e-12 1.1 0 0\n", "header has 4 columns"),
    (GOOD_DATA + "3e-12 0.5\n", ":5: 2 fields"),
    (GOOD_DATA.replace("6.000000e-01", "6.0e-01q"), ":4: not a number"),
    (GOOD_DATA.replace("2.000000e-12", "1.000000e-12"), "time does not increase"),
    (GOOD_DATA.replace("2.000000e-12", "5.000000e-13"), "time does not increase"),
    ("time v(y) i(vvss)\n0 1.2 0\n", "fewer than two"),
])
def test_read_data_garbled(tmp_path, text, message):
    path = write_data(tmp_path / "data.txt", text)
    with pytest.raises(SimError, match=message):
        ngspice.read_data(path, ["v(Y)", "i(vvss)"])


@pytest.mark.parametrize("old", ["1.000000e-12", "1.150000e+00"])
def test_read_data_nan(tmp_path, old):
    path = write_data(tmp_path / "data.txt", GOOD_DATA.replace(old, "nan"))
    with pytest.raises(SimError):
        ngspice.read_data(path, ["v(Y)", "i(vvss)"])


def test_read_data_missing_file(tmp_path):
    with pytest.raises(SimError, match="no simulation data"):
        ngspice.read_data(tmp_path / "data.txt", ["v(Y)"])


def test_corner_from_env():
    corner = ngspice.corner_from_env(CORNER_ENV)
    assert corner == ngspice.SLOW
    typical = {key: value for key, value in CORNER_ENV.items() if key not in ("SIGNOFF_RES", "SIGNOFF_CAP")}
    assert ngspice.corner_from_env(typical).res == "typ"


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_VDD", None, "SIGNOFF_VDD is not set"),
    ("SIGNOFF_CORNER", None, "SIGNOFF_CORNER is not set"),
    ("SIGNOFF_VDD", "1.08V", "unreadable"),
    ("SIGNOFF_TEMP", "", "unreadable"),
])
def test_corner_from_env_errors(key, value, message):
    environ = dict(CORNER_ENV)
    if value is None:
        del environ[key]
    else:
        environ[key] = value
    with pytest.raises(SimError, match=message):
        ngspice.corner_from_env(environ)


class FakeRun:
    def __init__(self, result, wait=None, done=None, error=None):
        self.result = result
        self.wait = wait
        self.done = done
        self.error = error
        self.executed = False

    def execute(self):
        if self.wait is not None:
            self.wait.wait(2)
        self.executed = True
        if self.done is not None:
            self.done.set()
        if self.error:
            raise SimError(self.error)
        return self.result


def test_run_all_keeps_order():
    # the first run waits for the second, so they finish out of order
    second_done = threading.Event()
    runs = [FakeRun("first", wait=second_done), FakeRun("second", done=second_done), FakeRun("third")]
    assert ngspice.run_all(runs, jobs=2) == ["first", "second", "third"]


def test_run_all_failures():
    runs = [FakeRun("a"), FakeRun(None, error="broken deck"), FakeRun("c"), FakeRun(None, error="no data")]
    with pytest.raises(SimError, match="2 of 4 runs failed; first: broken deck"):
        ngspice.run_all(runs, jobs=2)
    assert all(run.executed for run in runs)


# dual-rail vectors, loads and decks

def test_vectors():
    xor2 = cell_target("ubdiff_xor2_1")
    assert dualrail.vectors(xor2) == [(0, 0), (0, 1), (1, 0), (1, 1)]

    carry = cell_target("ubdiff_pg8_1")
    vectors = dualrail.vectors(carry)
    assert len(vectors) == 81
    for bits in vectors:
        generate, propagate = bits[4:], bits[:4]
        assert not any(p and g for p, g in zip(propagate, generate))


def test_expected():
    xor2 = cell_target("ubdiff_xor2_1")
    assert [dualrail.expected(xor2, bits)["Y"] for bits in dualrail.vectors(xor2)] == [False, True, True, False]
    and2 = cell_target("ubdiff_and2_1")
    assert dualrail.expected(and2, (1, 1)) == {"Y": True}
    assert dualrail.expected(and2, (1, 0)) == {"Y": False}


def test_loads():
    carry = cell_target("ubdiff_pg8_1")
    light = dualrail.LIGHTEST
    assert dualrail.loads(carry, 3, True) == {"GG": 3 * light, "GG_N": light, "PP": 3 * light, "PP_N": light}
    assert dualrail.loads(carry, 3, False) == {"GG": light, "GG_N": 3 * light, "PP": light, "PP_N": 3 * light}
    assert dualrail.ratio_label(2.5, True) == "2.5:1"
    assert dualrail.ratio_label(2.5, False) == "1:2.5"


def vdd_lines(text):
    return [line for line in text.splitlines() if line.lower().replace(" ", "").startswith(".paramvdd=")]


@pytest.mark.parametrize("line", [".param vdd=1.2", ".param vdd = 1.2", ".PARAM VDD=1.2", "  .param  vdd =1.2"])
def test_with_vdd(line):
    header = f"* slow\n.lib models.lib mos_ss\n{line}\n.temp 125\n"
    text = dualrail.with_vdd(header, 1.08)
    assert vdd_lines(text) == [".param vdd=1.08"]
    assert ".lib models.lib mos_ss" in text and ".temp 125" in text


def test_with_vdd_keeps_similar_names():
    text = dualrail.with_vdd(".param vddx=3\n.param vdd=1.2\n", 1.5)
    assert text.splitlines() == [".param vddx=3", ".param vdd=1.5"]


def xor2_deck(bits, vdd=None):
    target = cell_target("ubdiff_xor2_1")
    case = dualrail.Case(bits, tuple(sorted(dualrail.loads(target, 2, True).items())), "2:1")
    return dualrail.deck(target, case, dualrail.BENCH_BIAS, "* typ\n.param vdd=1.2\n", "/tmp/cells.spice", vdd)


def test_deck():
    lines = xor2_deck((1, 0)).splitlines()
    assert lines[0].startswith("* ubdiff dual-rail bench ubdiff_xor2_1 A=1 B=0 2:1")
    assert "xdut A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS ubdiff_xor2_1" in lines
    assert ".include /tmp/cells.spice" in lines
    assert "wrdata data.txt v(Y) v(Y_N) v(CLK) i(vvss) i(vvdd)" in lines
    assert "cload_Y Y 0 2e-15" in lines and "cload_Y_N Y_N 0 1e-15" in lines
    assert lines[-1] == ".end"

    # A=1 lets A_N fall, B=0 lets B fall
    falling = [line.split()[0] for line in lines if line.startswith("v") and "pwl(" in line]
    assert sorted(falling) == ["vA_N", "vB", "vclk", "vclk_n"]
    assert "vA A 0 {vdd}" in lines and "vB_N B_N 0 {vdd}" in lines
    assert "vA_N A_N 0 pwl(0n {vdd} 0.4n {vdd} 0.43n 0 1.3n 0 1.33n {vdd})" in lines


def test_deck_supply_override():
    text = xor2_deck((0, 0), vdd=1.08)
    assert vdd_lines(text) == [".param vdd=1.08"]
    assert vdd_lines(xor2_deck((0, 0))) == [".param vdd=1.2"]


def test_columns():
    assert dualrail.columns(cell_target("ubdiff_pg8_1")) == ["v(GG)", "v(PP)", "v(GG_N)", "v(PP_N)",
                                                             "v(CLK)", "i(vvss)", "i(vvdd)"]


# judging a run

STEP = 0.005     # ns
COUNT = round(STOP / STEP)

CLK_WAVE = [(0, 0), (0.6, 0), (0.63, 1), (1.8, 1), (1.83, 0), (STOP, 0)]
HIGH_WAVE = [(0, 1), (STOP, 1)]
LOW_WAVE = [(0, 1), (0.65, 1), (0.75, 0), (1.85, 0), (2.0, 1), (STOP, 1)]


def dip(level):
    return [(0, 1), (0.65, 1), (0.7, level), (0.8, 1), (STOP, 1)]


def sampled(points, time_ns):
    """Piecewise-linear wave in VDD units, sampled in volts."""
    values = []
    for when in time_ns:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= when <= t1:
                values.append(VDD * (v0 + (v1 - v0) * (when - t0) / (t1 - t0)))
                break
    return values


def table(rails, current=1e-6, supply=-2e-6):
    # times go through text, as ngspice writes them
    time_ns = [round(index * STEP, 4) for index in range(COUNT + 1)]
    result = {"time": [float(f"{when:.4f}e-9") for when in time_ns]}
    for name, points in rails.items():
        result[name] = sampled(points, time_ns)
    result["v(CLK)"] = sampled(CLK_WAVE, time_ns)
    result["i(vvss)"] = [current] * len(time_ns)
    result["i(vvdd)"] = [supply] * len(time_ns)
    return result


def test_judge_held_current():
    target = cell_target("ubdiff_xor2_1")
    case = dualrail.Case((0, 0), (), "1:1")
    outcome = dualrail.judge(target, case, table({"v(Y)": LOW_WAVE, "v(Y_N)": HIGH_WAVE}, supply=-3e-6), VDD)
    assert outcome.held == pytest.approx(3e-6)


def judge_xor2(bits, true_rail, false_rail):
    target = cell_target("ubdiff_xor2_1")
    case = dualrail.Case(bits, (), "1:1")
    return dualrail.judge(target, case, table({"v(Y)": true_rail, "v(Y_N)": false_rail}), VDD)


def test_judge_clean():
    outcome = judge_xor2((1, 0), HIGH_WAVE, LOW_WAVE)
    assert outcome.correct and outcome.wrong == []
    assert outcome.delay == pytest.approx((0.7 - 0.615) * NS)
    assert outcome.high_min == pytest.approx(1.0)
    assert outcome.crowbar == pytest.approx(1e-6 * 0.6 * NS)

    outcome = judge_xor2((1, 1), LOW_WAVE, dip(0.8))
    assert outcome.correct
    assert outcome.high_min == pytest.approx(0.8)


@pytest.mark.parametrize("level, correct", [(0.51, True), (0.49, False)])
def test_judge_spike_bound(level, correct):
    outcome = judge_xor2((0, 1), dip(level), LOW_WAVE)
    assert outcome.correct is correct
    assert outcome.high_min == pytest.approx(level)
    if not correct:
        assert outcome.wrong == ["Y dips to 0.49 VDD"]


@pytest.mark.parametrize("floor, correct", [(0.09, True), (0.11, False)])
def test_judge_low_level(floor, correct):
    false_rail = [(0, 1), (0.65, 1), (0.75, floor), (1.85, floor), (2.0, 1), (STOP, 1)]
    outcome = judge_xor2((0, 1), HIGH_WAVE, false_rail)
    assert outcome.correct is correct
    if not correct:
        assert outcome.wrong == ["Y_N does not fall"]


def test_judge_never_falls():
    outcome = judge_xor2((0, 1), HIGH_WAVE, HIGH_WAVE)
    assert outcome.wrong == ["Y_N does not fall"]
    assert outcome.delay == 0.0


@pytest.mark.parametrize("level, correct", [(0.91, True), (0.89, False)])
def test_judge_restore(level, correct):
    sag = [(0, 1), (0.65, 1), (0.8, level), (STOP, level)]
    outcome = judge_xor2((1, 0), sag, LOW_WAVE)
    assert outcome.correct is correct
    if not correct:
        assert outcome.wrong == ["Y is not restored above 0.9 VDD", "Y is not precharged"]


@pytest.mark.parametrize("level, correct", [(0.91, True), (0.89, False)])
def test_judge_precharge(level, correct):
    late = [(0, 1), (0.65, 1), (0.75, 0), (1.85, 0), (STOP, level)]
    outcome = judge_xor2((1, 0), HIGH_WAVE, late)
    assert outcome.correct is correct
    if not correct:
        assert outcome.wrong == ["Y_N is not precharged"]


def test_judge_without_clock():
    target = cell_target("ubdiff_xor2_1")
    data = table({"v(Y)": HIGH_WAVE, "v(Y_N)": LOW_WAVE})
    data["v(CLK)"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError, match="CLK never rises"):
        dualrail.judge(target, dualrail.Case((1, 0), ()), data, VDD)


def test_judge_missing_column():
    # a table from read_data always holds every column, so judge does not check and a KeyError escapes
    target = cell_target("ubdiff_xor2_1")
    data = table({"v(Y)": HIGH_WAVE})
    with pytest.raises(KeyError, match="Y_N"):
        dualrail.judge(target, dualrail.Case((1, 0), ()), data, VDD)


PAIR = dualrail.Target("pair", [], ["A", "B"], {"Y": logic.parse("A & B"), "Z": logic.parse("A | B")})


def test_judge_worst_over_outputs():
    late = [(0, 1), (0.65, 1), (0.85, 0), (1.85, 0), (2.0, 1), (STOP, 1)]
    for first, second in ((dip(0.7), dip(0.6)), (dip(0.6), dip(0.7))):
        for first_low, second_low in ((LOW_WAVE, late), (late, LOW_WAVE)):
            data = table({"v(Y)": first, "v(Z)": second, "v(Y_N)": first_low, "v(Z_N)": second_low})
            outcome = dualrail.judge(PAIR, dualrail.Case((1, 1), ()), data, VDD)
            assert outcome.correct
            assert outcome.high_min == pytest.approx(0.6)
            assert outcome.delay == pytest.approx((0.75 - 0.615) * NS)


def test_worst_spike():
    deep = dualrail.Outcome(dualrail.Case((0, 1), ()), high_min=0.55)
    shallow = dualrail.Outcome(dualrail.Case((1, 0), ()), high_min=0.7)
    assert dualrail.worst_spike([deep, shallow]) is deep
    assert dualrail.worst_spike([shallow, deep]) is deep
    twin = dualrail.Outcome(dualrail.Case((1, 1), ()), high_min=0.55)
    assert dualrail.worst_spike([deep, twin]) is deep
    with pytest.raises(ValueError):
        dualrail.worst_spike([])


# ratio search

BISECTION = math.exp(math.log(10) / 2 ** 6)


@pytest.mark.parametrize("bound", [1.0, 1.01, 2.5, 5.0, 9.9])
def test_search_ratio(bound):
    calls = []

    def correct_at(ratio):
        calls.append(ratio)
        return ratio <= bound

    found = dualrail.search_ratio(correct_at)
    assert found <= bound
    assert found > bound / BISECTION
    assert len(calls) == 2 + dualrail.MISMATCH_STEPS


def test_search_ratio_ends():
    calls = []
    assert dualrail.search_ratio(lambda ratio: calls.append(ratio) or True) == 10.0
    assert calls == [1.0, 10.0]

    calls.clear()
    assert dualrail.search_ratio(lambda ratio: calls.append(ratio) or ratio < 1) == 0.0
    assert calls == [1.0]


# bias

@pytest.mark.parametrize("values", [{}, {"resistor": 7.5e3, "current": 40e-6},
                                    {"current": 40e-6, "voltage": 0.3}, {"resistor": 1e3, "voltage": 0.3}])
def test_bias_needs_one_source(values):
    with pytest.raises(ValueError):
        dualrail.Bias(**values)


def test_bias_lines():
    supply = "vvdd_bias VDD_BIAS 0 {vdd}"
    diode = "xbias BIAS BIAS VDD_BIAS VDD_BIAS sg13_lv_pmos w={}u l=0.13u"
    assert dualrail.Bias(voltage=0.3).lines() == ["vbias BIAS 0 0.3"]
    assert dualrail.Bias(current=40e-6).lines() == ["ibias BIAS 0 4e-05", supply, diode.format(1)]
    assert dualrail.Bias(resistor=7.5e3, diode_width=2).lines() == ["rbias BIAS 0 7500", supply, diode.format(2)]
    assert dualrail.Bias(resistor=1.2e3).text() == "1.2 kohm under a 1 um diode"


# cell benches

XOR2_PORTS = "A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS"

NETLIST = f"""* extracted
.subckt ubdiff_tap_1 VDD VSS
.ends
.SUBCKT ubdiff_xor2_1 {XOR2_PORTS.replace(" BIAS ", chr(10) + "+ BIAS ")} w=1
M0 Y Y_N VDD VDD sg13_lv_pmos
.ends
"""


def write_netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_subckts():
    assert cellbench.subckts(NETLIST) == [("ubdiff_tap_1", ["VDD", "VSS"]),
                                          ("ubdiff_xor2_1", XOR2_PORTS.split())]
    assert cellbench.subckts("* .subckt skipped A B\n") == []


def test_logic_ports():
    assert cellbench.logic_ports(spec.load(CELLS / "ubdiff_xor2_1.yaml")) == XOR2_PORTS.split()


def test_dual_rail_targets(tmp_path):
    targets = cellbench.dual_rail_targets(write_netlist(tmp_path))
    assert [target.cell for target in targets] == ["ubdiff_xor2_1"]
    assert targets[0].ports == XOR2_PORTS.split()
    assert targets[0].inputs == ["A", "B"]


def test_dual_rail_targets_keep_netlist_order(tmp_path):
    order = "VDD VSS A B A_N B_N CLK CLK_N BIAS Y Y_N"
    netlist = write_netlist(tmp_path, f".subckt ubdiff_xor2_1 {order}\n.ends\n")
    assert cellbench.dual_rail_targets(netlist)[0].ports == order.split()


def test_dual_rail_targets_missing_port(tmp_path):
    netlist = write_netlist(tmp_path, NETLIST.replace("+ BIAS", "+"))
    with pytest.raises(cellbench.BenchError, match="ubdiff_xor2_1: netlist ports"):
        cellbench.dual_rail_targets(netlist)


def test_dual_rail_targets_none(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt ubdiff_tap_1 VDD VSS\n.ends\n.subckt other A B\n.ends\n")
    with pytest.raises(cellbench.BenchError, match="no dual-rail cell"):
        cellbench.dual_rail_targets(netlist)


def bench_env(tmp_path, netlist=NETLIST):
    header = tmp_path / "header.sp"
    header.write_text("* slow\n.param vdd=1.08\n")
    (tmp_path / "runs").mkdir()
    return {**CORNER_ENV, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(write_netlist(tmp_path, netlist)),
            "SIGNOFF_DIR": str(tmp_path / "runs")}


def test_context(tmp_path):
    where = cellbench.context(bench_env(tmp_path))
    assert where.corner == ngspice.SLOW
    assert where.header == "* slow\n.param vdd=1.08\n"
    assert where.folder == tmp_path / "runs"


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_HEADER", None, "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_DIR", "", "SIGNOFF_DIR is not set"),
    ("SIGNOFF_HEADER", "absent.sp", "absent.sp not found"),
    ("SIGNOFF_NETLIST", "absent.spice", "absent.spice not found"),
])
def test_context_errors(tmp_path, key, value, message):
    environ = bench_env(tmp_path)
    if value is None:
        del environ[key]
    else:
        environ[key] = value and str(tmp_path / value)
    with pytest.raises(cellbench.BenchError, match=message):
        cellbench.context(environ)


def test_main_without_signoff(capsys):
    assert cellbench.main("spike", {"SIGNOFF_CORNER": "typ"}) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("spike: SIGNOFF_PROCESS is not set")


def test_main_without_dual_rail_cell(tmp_path, capsys):
    environ = bench_env(tmp_path, ".subckt ubdiff_tap_1 VDD VSS\n.ends\n")
    assert cellbench.main("mismatch", environ) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "no dual-rail cell" in err


# bench figures over several cells, with the simulator replaced

def fake_simulate(high_mins, bounds):
    def simulate(context, target, cases, tag, bias=None, vdd=None, order=None):
        outcomes = []
        for case in cases:
            ratio = max(value for _, value in case.loads) / min(value for _, value in case.loads)
            outcomes.append(dualrail.Outcome(case, correct=ratio <= bounds[target.cell],
                                             high_min=high_mins[target.cell], delay=300e-12))
        return outcomes
    return simulate


TWO_CELLS = ["ubdiff_xor2_1", "ubdiff_and2_1"]


def test_spike_cases_hold_the_heaviest_load():
    target = cell_target("ubdiff_xor2_1")
    cases = cellbench.load_cases(target, dualrail.SPIKE_RATIOS) + cellbench.heavy_cases(target)
    assert len(cases) == 4 * (1 + 2 * 3 + 1)
    heavy = [case for case in cases if case.label == "1:1 at 15 fF"]
    assert len(heavy) == 4
    assert all(value == dualrail.HEAVIEST for case in heavy for _, value in case.loads)
    assert {rail for rail, _ in heavy[0].loads} == {"Y", "Y_N"}


@pytest.mark.parametrize("order", [TWO_CELLS, TWO_CELLS[::-1]])
def test_spike_picks_lowest_cell(monkeypatch, order):
    monkeypatch.setattr(cellbench, "simulate", fake_simulate({"ubdiff_xor2_1": 0.62, "ubdiff_and2_1": 0.58},
                                                             {"ubdiff_xor2_1": 10, "ubdiff_and2_1": 10}))
    value, lines, more = cellbench.spike(None, [cell_target(name) for name in order])
    assert value == pytest.approx(0.58)
    assert len([line for line in lines if "lowest high rail" in line]) == 2
    assert more == {"wrong_cases": 0}


@pytest.mark.parametrize("order", [TWO_CELLS, TWO_CELLS[::-1]])
def test_mismatch_picks_least_cell(monkeypatch, order):
    monkeypatch.setattr(cellbench, "simulate", fake_simulate({"ubdiff_xor2_1": 0.8, "ubdiff_and2_1": 0.8},
                                                             {"ubdiff_xor2_1": 7.0, "ubdiff_and2_1": 4.0}))
    value, lines, _ = cellbench.mismatch(None, [cell_target(name) for name in order])
    assert 4.0 / BISECTION < value <= 4.0


def test_main_prints_one_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cellbench, "simulate", fake_simulate({"ubdiff_xor2_1": 0.6}, {"ubdiff_xor2_1": 3.0}))
    assert cellbench.main("spike", bench_env(tmp_path)) == 0
    out, err = capsys.readouterr()
    # ratios 5:1 and 1:5 of each of the XOR2's four vectors are past the fake's bound of 3
    assert out == "high_min_frac = 0.6000\nwrong_cases = 8\n"

    # the report names vectors with '=', which must stay out of stdout
    report = (tmp_path / "runs" / "report.txt").read_text()
    assert "A=0 B=0" in report and "wrong: ubdiff_xor2_1" in report


# packaging
