# ubdiff

ubdiff is a cell kit for dual-rail clocked logic on IHP SG13G2, together with the Python tool that generates it. The cells use the low-voltage differential current switch logic (LVDCSL) output stage, re-sized for `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V. They are meant for the carry or compare path of a static block that is too slow, and they draw only leakage when the clock is parked.

Each cell is described by one YAML file in `cells/`. It gives the evaluation NMOS tree as a dual-rail boolean function, the device sizes and the template. From that file the tool writes every view of the cell:

| View | Written from |
|---|---|
| CDL netlist | the function and the template, never the layout |
| layout | klayout.db, with CP-SAT placement and an ILP router |
| LEF | the drawn layout |
| Verilog | a behavioural model with a `specify` block, delays taken from Liberty |
| Liberty | ubdiff's own ngspice runs on the extracted netlist, with setup arcs against `CLK` |
| datasheet | one page per cell |

## Getting started

Two commands cover the normal work:

```
make lib     # builds every cell's views from source and extracts them
make test    # pytest, then make lib, then signoff run
```

`make lib` is the main job. It writes `views/` and `build/gds/`, then runs `signoff extract`, which writes `build/extracted/`. `make test` prints the wall time of each step and fails when any step fails. `make clean` removes `build/`. CI runs `.ci/run`, which sets up a virtual environment in `build/venv`, runs `make test` and prints the open items.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2`, for rules, layers and device models |
| `signoff` | the sign-off command installed on the machine (see `signoff help`) |
| ngspice | characterisation and benches |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| KLayout | DRC, run by `signoff` |
| OpenROAD | place and route of the demonstrator block |
| Python 3.11 | with PyYAML, OR-Tools and the `klayout` module |

OR-Tools serves both solvers. Placement is a CP-SAT model. The intra-cell routing ILP is solved with SCIP, which comes with the OR-Tools wheel, because CP-SAT on one thread found no first solution for it (see the layout document). Every package named for the project was available, so none has been replaced.

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Template

Every cell is built on one template, so cells abut in rows and BIAS joins by abutment.

| Item | Value |
|---|---|
| Site | `ubdiff_site`, 0.48 um x 7.56 um |
| VSS | Metal1 rails on both outer edges |
| VDD | Metal1 rail in the middle of the cell (y = 3.78 um) |
| BIAS | Metal3 at y = 2.10 um (track 5 of the 0.42 um Metal3 grid), across every dual-rail cell |
| Pins | vertical Metal2 tracks at x = 0.24 + 0.48 k um |

In a flipped row BIAS lands at y = 5.46 um, which is the same track for every cell of that row.

## Repository

| Path | Contents |
|---|---|
| `ubdiff/` | the tool |
| `cells/` | one YAML description per cell |
| `views/` | committed CDL, LEF, Liberty and Verilog, all generated |
| `benches/` | the specification benches |
| `block/` | the demonstrator block (`cla8`) and its static comparison |
| `signoff/` | `ubdiff.toml`, the locked `ubdiff.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` (our own inputs), `fixtures/` (files from elsewhere) and `faults/` (planted test bugs as patches) |
| `doc/` | design documents, results and datasheets |
| `.ci/run` | the CI entry point |

GDS, extraction output, waveforms and routed results are built in `build/` and never committed.

## Status

The tap and fill cells are drawn and pass `signoff`'s DRC, LVS, LEF and abutment checks. The first logic cell, `ubdiff_xor2_1`, is placed, but its routing does not complete yet, so `make lib` builds only its CDL. Every cell, bench, fault and study that is not built yet is listed in `signoff/pending`, and CI prints that list at the end of every run.
