import json

from ubdiff.characterise import cell as characterisation, runs
from ubdiff.sim import dualrail, measure, ngspice, schematic, study

NS = 1e-9
CLK_SLEW = DATA_SLEW = 0.02
A_FALLS_Y_N_FALLS = (0, 1)


def xor2_setup(tmp_path):
    cell, circuit = study.load_cell("ubdiff_xor2_1")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.subckt(circuit))
    target = dualrail.target(cell, circuit.ports)
    corner = ngspice.TYPICAL
    setup = runs.Setup(cell.name, tuple(circuit.ports), tuple(characterisation.rails(target) + ["CLK", "CLK_N"]),
                       ("Y", "Y_N"), netlist.resolve(), ngspice.header(corner), corner.vdd,
                       characterisation.BIAS[corner.name])
    return target, setup


def ramp(level_before, level_after, middle, slew, vdd):
    """A PWL source text with one edge whose 50 % point is at middle (ns)."""
    half = slew / 0.6 / 2
    return (f"pwl(0 {level_before * vdd:g} {middle - half:g}n {level_before * vdd:g} "
            f"{middle + half:g}n {level_after * vdd:g})")


def plain_deck(setup, setup_time):
    """The same evaluation spelled out without the stimulus code, A falling setup_time before CLK, at a four times finer step."""
    vdd = setup.vdd
    lines = ["* xor2 setup cross-check", setup.header.rstrip(), f".include {setup.netlist}",
             ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vbias BIAS 0 {setup.bias:g}",
             f"va A 0 {ramp(1, 0, characterisation.CLK_RISE - setup_time, DATA_SLEW, vdd)}",
             f"va_n A_N 0 {vdd:g}", f"vb B 0 {vdd:g}",
             f"vb_n B_N 0 {ramp(1, 0, characterisation.INPUT_FALL, DATA_SLEW, vdd)}",
             f"vclk CLK 0 {ramp(0, 1, characterisation.CLK_RISE, CLK_SLEW, vdd)}",
             f"vclk_n CLK_N 0 {ramp(1, 0, characterisation.CLK_N_FALL, characterisation.DEFAULT_SLEW, vdd)}",
             f"xdut {' '.join(setup.ports)} {setup.cell}",
             f"cload_y Y 0 {characterisation.DEFAULT_LOAD * 1e-12:g}",
             f"cload_y_n Y_N 0 {characterisation.DEFAULT_LOAD * 1e-12:g}",
             f".tran 1p {characterisation.INPUT_RETURN:g}n 0 {runs.MAX_STEP_NS / 4:g}n",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata data.txt v(CLK) v(Y) v(Y_N)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plain_delay(setup, folder, setup_time):
    table = ngspice.Run(folder, plain_deck(setup, setup_time), ["v(CLK)", "v(Y)", "v(Y_N)"]).execute()
    time, half = table["time"], setup.vdd / 2
    clk = measure.crossing(time, table["v(CLK)"], half, "rise", (characterisation.CLK_RISE - 1) * NS)
    fall = measure.crossing(time, table["v(Y_N)"], half, "fall", (characterisation.CLK_RISE - 1) * NS)
    staying = measure.minimum(time, table["v(Y)"], characterisation.CLK_RISE * NS,
                              (characterisation.INPUT_RETURN - 0.1) * NS)
    return (fall - clk) / NS if fall is not None else None, staying / setup.vdd


# The setup of A's falling edge found by the bisection, against a deck spelled out here at a
# four times finer step: 20 ps earlier the output must be in time, 30 ps later it must be
# pushed out by more than the bound or evaluate the wrong way.
def test_setup_of_a_against_a_second_simulation(tmp_path, pdk_root):
    target, setup = xor2_setup(tmp_path)
    runner = characterisation.Runner(target, setup, tmp_path / "runs")
    key = (A_FALLS_Y_N_FALLS, CLK_SLEW, DATA_SLEW)
    reference = characterisation.references(runner, [key])[key]
    search = characterisation.constraint_search(runner, "A", "setup", A_FALLS_Y_N_FALLS, CLK_SLEW, DATA_SLEW,
                                                reference)
    found = characterisation.bisect_all(runner, [search])[search.key]
    bound = characterisation.PUSH_OUT * reference["Y_N"]

    early, early_high = plain_delay(setup, tmp_path / "early", found + 0.02)
    late, late_high = plain_delay(setup, tmp_path / "late", found - 0.03)
    assert early is not None and early <= bound and early_high > 0.5
    assert late is None or late > bound or late_high <= 0.5


# The screened constraint method against the full search over every vector, whose result on the same
# schematic XOR2 at tt is kept in tests/cases with its generator. Both must give every setup and hold
# within 5 % or 2 ps, the bound that signoff holds a Liberty table to.
def test_screened_constraints_against_the_full_search(tmp_path, pdk_root, cases):
    from ubdiff import spec
    from ubdiff.characterise import __main__ as characterise

    full = json.loads((cases / "xor2_full_search_typ.json").read_text())["constraints"]
    target, setup = xor2_setup(tmp_path)
    runner = characterisation.Runner(target, setup, tmp_path / "runs")
    description = spec.load(characterise.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    screened = characterisation.constraints(runner, characterise.candidates(description, target))

    expected = {(entry["pin"], entry["kind"]): entry for entry in full}
    assert len(screened) == len(expected) == 8
    for entry in screened:
        reference = expected[(entry["pin"], entry["kind"])]
        for row, reference_row in zip(entry["values_ns"], reference["values_ns"]):
            for value, wanted in zip(row, reference_row):
                assert abs(value - wanted) <= max(0.002, 0.05 * abs(wanted)), (entry["pin"], entry["kind"])
    assert runner.count < json.loads((cases / "xor2_full_search_typ.json").read_text())["runs"] / 2
