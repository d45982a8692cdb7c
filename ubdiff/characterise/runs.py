"""Decks of one characterisation run: piecewise-linear drivers, equal loads on every output."""

from dataclasses import dataclass, field
from pathlib import Path

from ..sim import ngspice

# slews are 20-80 % times of a straight ramp
SLEW_SHARE = 0.6
MAX_STEP_NS = 0.2


@dataclass(frozen=True)
class Edge:
    time: float      # ns, where the ramp crosses VDD/2
    port: str
    level: int       # 0 or 1 after the edge
    slew: float      # ns, 20-80 %


@dataclass
class Stimulus:
    initial: dict                       # port -> 0 or 1 at time 0
    edges: list = field(default_factory=list)
    stop: float = 0.0                   # ns

    def ramp(self, edge):
        return edge.slew / SLEW_SHARE

    def pwl(self, port, vdd):
        level = self.initial[port]
        points = [(0.0, level * vdd)]
        last = 0.0
        for edge in sorted((edge for edge in self.edges if edge.port == port), key=lambda edge: edge.time):
            start = edge.time - self.ramp(edge) / 2
            if edge.level == level:
                raise ValueError(f"{port} is already {level} at {edge.time:g} ns")
            if start < last:
                what = "starts before 0 ns" if last == 0.0 else "overlaps the one before"
                raise ValueError(f"{port}: edge at {edge.time:g} ns {what}")
            points += [(start, level * vdd), (start + self.ramp(edge), edge.level * vdd)]
            level, last = edge.level, start + self.ramp(edge)
        return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


@dataclass(frozen=True)
class Setup:
    cell: str
    ports: tuple         # subcircuit order
    driven: tuple        # ports with a driver
    outputs: tuple
    netlist: Path
    header: str
    vdd: float
    bias: float          # None for a cell without BIAS


def columns(setup):
    voltages = [f"v({port})" for port in setup.driven + setup.outputs]
    currents = [f"i(v{port.lower()})" for port in setup.driven]
    supplies = ["i(vvdd)", "i(vvss)"] + (["i(vbias)"] if setup.bias is not None else [])
    return voltages + currents + supplies


def deck(setup, stimulus, loads, label):
    """loads: farad on each output port."""
    lines = [f"* ubdiff characterisation {setup.cell} {label}",
             setup.header.rstrip(),
             f".include {setup.netlist}",
             # floating nodes (A, B and the open tree) move by sub-fC charges, so the charge and
             # truncation tolerances are far tighter than ngspice's defaults, as in signoff's own runs
             ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
             f"vvdd VDD 0 {setup.vdd:g}",
             "vvss VSS 0 0"]
    if setup.bias is not None:
        lines.append(f"vbias BIAS 0 {setup.bias:g}")
    lines += [f"v{port.lower()} {port} 0 {stimulus.pwl(port, setup.vdd)}" for port in setup.driven]
    lines.append(f"xdut {' '.join(setup.ports)} {setup.cell}")
    lines += [f"cload_{port.lower()} {port} 0 {loads[port]:g}" for port in setup.outputs]
    lines += [f".tran 1p {stimulus.stop:g}n 0 {MAX_STEP_NS:g}n", *ngspice.control(columns(setup))]
    return "\n".join(lines) + "\n"


def run(setup, stimulus, loads, folder, label=""):
    return ngspice.Run(Path(folder), deck(setup, stimulus, loads, label), columns(setup))
