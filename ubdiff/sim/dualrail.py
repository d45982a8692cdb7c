"""Transient bench of a dual-rail cell: one legal vector at one pair of output loads per run."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import logic
from . import measure
from .ngspice import Run, control

NS = 1e-9
FF = 1e-15

# one evaluation cycle, in ns
EDGE = 0.03
CLK_N_FALL = 0.3
INPUT_FALL = 0.4
CLK_RISE = 0.6
INPUT_RETURN = 1.3
SAMPLE = 1.75
HELD_FROM = 1.5
CLK_FALL = 1.8
CLK_N_RISE = 1.85
STOP = 2.4
MAX_STEP = 5e-12

# the lightest load of the characterisation tables
LIGHTEST = 1 * FF
HEAVIEST = 15 * FF          # the largest load of the Liberty tables
SPIKE_RATIOS = (1, 2, 3, 5)
MISMATCH_TOP = 10.0
MISMATCH_STEPS = 6

# levels, as a share of VDD
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9
SPIKE_BOUND = 0.5


@dataclass(frozen=True)
class Bias:
    """BIAS from a diode-connected PMOS into a reference resistor or current, or a fixed voltage."""
    resistor: float = None
    current: float = None
    voltage: float = None
    diode_width: float = 1.0

    def __post_init__(self):
        given = [value for value in (self.resistor, self.current, self.voltage) if value is not None]
        if len(given) != 1:
            raise ValueError("a bias is a resistor, a current or a voltage, exactly one")

    def lines(self):
        if self.voltage is not None:
            return [f"vbias BIAS 0 {self.voltage:g}"]
        # the fixture has its own supply so that the cell's supply current leaves it out
        diode = ["vvdd_bias VDD_BIAS 0 {vdd}",
                 f"xbias BIAS BIAS VDD_BIAS VDD_BIAS sg13_lv_pmos w={self.diode_width:g}u l=0.13u"]
        if self.current is not None:
            return [f"ibias BIAS 0 {self.current:g}"] + diode
        return [f"rbias BIAS 0 {self.resistor:g}"] + diode

    def text(self):
        if self.voltage is not None:
            return f"BIAS {self.voltage:g} V"
        if self.current is not None:
            return f"{self.current * 1e6:g} uA into a {self.diode_width:g} um diode"
        return f"{self.resistor / 1e3:g} kohm under a {self.diode_width:g} um diode"


# The benches take BIAS from this fixture until the bias cell exists. 1.2 kohm under a 1 um
# diode sets BIAS to 0.105 V (87 uA) at ss and 0.164 V (136 uA) at tt.
BENCH_BIAS = Bias(resistor=1.2e3)


@dataclass
class Target:
    cell: str
    ports: list
    inputs: list
    functions: dict          # output -> function expression
    legal: str = ""

    @property
    def outputs(self):
        return list(self.functions)


def target(spec, ports):
    return Target(spec.name, list(ports), list(spec.inputs),
                  {stage.output: logic.as_expr(stage.function) for stage in spec.stages}, spec.legal)


def vectors(target):
    legal = logic.as_expr(target.legal) if target.legal else None
    result = []
    for bits in itertools.product([0, 1], repeat=len(target.inputs)):
        values = logic.rail_values(target.inputs, bits)
        if legal is None or logic.evaluate(legal, values):
            result.append(bits)
    return result


def clock_order(target):
    """Vectors for signoff's logic check, one evaluation a legal vector in the phase generator's order.

    Each evaluation starts from precharge with every rail high, lowers CLK_N, lowers the false rails,
    raises CLK, returns the rails high and ends with CLK and then CLK_N as before. The two steps in
    which CLK falls and the outputs precharge again are not judged.
    """
    names = [rail for name in target.inputs for rail in (name, f"{name}_N")]
    high = " ".join(f"{rail}=1" for rail in names)
    steps = []
    for bits in vectors(target):
        values = logic.rail_values(target.inputs, bits)
        falling = " ".join(f"{rail}={int(values[rail])}" for rail in names)
        steps += [f"? CLK=0 CLK_N=1 {high}", "CLK_N=0", falling, "CLK=1", high, "? CLK=0", "CLK_N=1"]
    return steps


def expected(target, bits):
    values = logic.rail_values(target.inputs, bits)
    return {output: logic.evaluate(expr, values) for output, expr in target.functions.items()}


def loads(target, ratio, heavy_true):
    """Load of each output rail: the lightest on one rail of each pair, ratio times it on the other."""
    result = {}
    for output in target.outputs:
        heavy, light = (output, f"{output}_N") if heavy_true else (f"{output}_N", output)
        result[heavy] = LIGHTEST * ratio
        result[light] = LIGHTEST
    return result


def ratio_label(ratio, heavy_true):
    return f"{ratio:g}:1" if heavy_true else f"1:{ratio:g}"


@dataclass(frozen=True)
class Case:
    bits: tuple
    loads: tuple             # (rail, farad) pairs
    label: str = ""


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def falling(start):
    return pwl([(0, "{vdd}"), (start, "{vdd}"), (start + EDGE, 0)])


def with_vdd(header, vdd):
    """The corner header with its supply replaced, for supply sweeps."""
    lines = [line for line in header.splitlines() if not line.lower().replace(" ", "").startswith(".paramvdd=")]
    return "\n".join(lines + [f".param vdd={vdd:g}"]) + "\n"


def deck(target, case, bias, header, netlist, vdd=None):
    if vdd is not None:
        header = with_vdd(header, vdd)
    lines = [f"* ubdiff dual-rail bench {target.cell} {logic.vector_text(target.inputs, case.bits)} {case.label}",
             header.rstrip(),
             f".include {netlist}",
             "vvdd VDD 0 {vdd}",
             "vvss VSS 0 0"]
    lines += bias.lines()
    lines.append("vclk CLK 0 " + pwl([(0, 0), (CLK_RISE, 0), (CLK_RISE + EDGE, "{vdd}"),
                                      (CLK_FALL, "{vdd}"), (CLK_FALL + EDGE, 0)]))
    lines.append("vclk_n CLK_N 0 " + pwl([(0, "{vdd}"), (CLK_N_FALL, "{vdd}"), (CLK_N_FALL + EDGE, 0),
                                          (CLK_N_RISE, 0), (CLK_N_RISE + EDGE, "{vdd}")]))

    # the rail that carries a false value falls before CLK rises and returns in the stable state
    for name, bit in zip(target.inputs, case.bits):
        low, high = (name, f"{name}_N") if bit == 0 else (f"{name}_N", name)
        lines.append(f"v{low} {low} 0 " + pwl([(0, "{vdd}"), (INPUT_FALL, "{vdd}"), (INPUT_FALL + EDGE, 0),
                                               (INPUT_RETURN, 0), (INPUT_RETURN + EDGE, "{vdd}")]))
        lines.append(f"v{high} {high} 0 {{vdd}}")

    lines.append(f"xdut {' '.join(target.ports)} {target.cell}")
    for rail, value in case.loads:
        lines.append(f"cload_{rail} {rail} 0 {value:g}")
    lines += [f".tran 1p {STOP:g}n 0 {MAX_STEP:g}", *control(columns(target))]
    return "\n".join(lines) + "\n"


def columns(target):
    rails = [f"v({output})" for output in target.outputs] + [f"v({output}_N)" for output in target.outputs]
    return rails + ["v(CLK)", "i(vvss)", "i(vvdd)"]


def run(target, case, bias, header, netlist, folder, vdd=None):
    return Run(Path(folder), deck(target, case, bias, header, netlist, vdd), columns(target))


@dataclass
class Outcome:
    case: Case
    correct: bool = True
    wrong: list = field(default_factory=list)
    high_min: float = math.inf       # lowest level of a rail that stays high, over VDD
    delay: float = 0.0               # CLK to the slowest falling rail, s
    crowbar: float = 0.0             # charge into VSS from CLK falling to the end, C
    held: float = 0.0                # mean supply current in the stable state, A


def judge(target, case, table, vdd):
    """Checks one run: each pair takes its function, the high rail stays above VDD/2, both precharge again."""
    time = table["time"]
    outcome = Outcome(case)
    clk = measure.crossing(time, table["v(CLK)"], vdd / 2, "rise")
    if clk is None:
        raise measure.MeasureError(f"{target.cell}: CLK never rises in the run")
    start, sample, stop = CLK_RISE * NS, SAMPLE * NS, STOP * NS

    for output, value in expected(target, case.bits).items():
        high, low = (output, f"{output}_N") if value else (f"{output}_N", output)
        high_wave, low_wave = table[f"v({high})"], table[f"v({low})"]
        level = measure.minimum(time, high_wave, start, sample) / vdd
        outcome.high_min = min(outcome.high_min, level)
        fall = measure.crossing(time, low_wave, vdd / 2, "fall", start)
        if measure.value_at(time, low_wave, sample) > LOW_LEVEL * vdd or fall is None:
            outcome.wrong.append(f"{low} does not fall")
        else:
            outcome.delay = max(outcome.delay, fall - clk)
        if level < SPIKE_BOUND:
            outcome.wrong.append(f"{high} dips to {level:.2f} VDD")
        elif measure.value_at(time, high_wave, sample) < HIGH_LEVEL * vdd:
            outcome.wrong.append(f"{high} is not restored above {HIGH_LEVEL:g} VDD")
        for rail in (high, low):
            if measure.value_at(time, table[f"v({rail})"], stop) < HIGH_LEVEL * vdd:
                outcome.wrong.append(f"{rail} is not precharged")

    outcome.correct = not outcome.wrong
    outcome.crowbar = measure.integral(time, table["i(vvss)"], CLK_FALL * NS, stop)

    # the supply source's current is negative while it delivers
    settled, span = HELD_FROM * NS, (SAMPLE - HELD_FROM) * NS
    outcome.held = -measure.integral(time, table["i(vvdd)"], settled, sample) / span
    return outcome


def worst_spike(outcomes):
    """The outcome with the lowest high rail; the first of equal ones."""
    if not outcomes:
        raise ValueError("no outcomes to pick from")
    return min(outcomes, key=lambda outcome: outcome.high_min)


def search_ratio(correct_at, top=MISMATCH_TOP, steps=MISMATCH_STEPS):
    """Largest load ratio up to top at which correct_at holds, by bisection on its logarithm.

    Returns 0 when the cell already fails at equal loads. The search trusts that a cell
    which works at one ratio works at every smaller one.
    """
    if not correct_at(1.0):
        return 0.0
    if correct_at(top):
        return top
    low, high = 0.0, math.log(top)
    for _ in range(steps):
        middle = (low + high) / 2
        if correct_at(math.exp(middle)):
            low = middle
        else:
            high = middle
    return math.exp(low)
