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
make test    # pytest, then make lib, make block and signoff run
```

Both commands set up Python themselves. On a fresh clone they create a virtual environment in `build/venv` with `python3 -m venv` and install ubdiff there with its packages, and they install again whenever `pyproject.toml` is newer than the last install. `make venv` does only this step. An interpreter given as `make lib PYTHON=...` is used as it is, and no virtual environment is made for it.

`make lib` is the main job. It writes `build/views/` and `build/gds/`, then runs `signoff extract`, which writes `build/extracted/` and checks each layout against its committed CDL, and then characterises the drawn logic cells on those netlists (`make characterise`), which writes their Liberty and Verilog views into `build/views/`. The committed views in `views/` are never written by the build, so that `signoff`'s rebuilt check compares them with fresh ones. After a change that is meant to alter a view, `make views` copies the fresh CDL and LEF into `views/`, extracts, characterises and copies the fresh Liberty and Verilog into `views/` for the commit. `make block` places and routes the coverage block, which holds every row cell, with OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) on a platform that it writes from our views under `build/platform/ubdiff`, and copies the final database, GDS and a picture (`coverage.png`) to `build/block` (see the routed block document). `make test` prints the wall time of each step and fails when any step fails. `make bench` runs `ubdiff.bench`, which is not part of `make test`. `make clean` removes `build/`, the virtual environment included. CI runs `.ci/run`, which checks the machine's tools, runs `make venv` and `make test` and prints the open items.

## Benches

The output-stage benches run in ngspice, one thread a run, from a pool that keeps the cores busy (`UBDIFF_JOBS` sets its size). `signoff run` calls `benches/spike.py`, `benches/mismatch.py` and `benches/vmin.py` on the extracted dual-rail cells at the typical and slow corners, and each prints its figure for the specification rows. `benches/phase.py` runs the phase generator at the clock load of the demonstrator's first level (see the phase generator document). `python -m ubdiff.sim.study` runs the sizing study on schematic netlists (`--grid` for a sweep, `--report` for the three benches, `--bias` and `--coupling` for the study's smaller runs). The LVDCSL document gives the stage, the chosen sizes, the testbench and the results.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2`, for rules, layers and device models |
| `signoff` | the sign-off command installed on the machine (see `signoff help`) |
| ngspice | characterisation and benches |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| KLayout | DRC, run by `signoff` |
| OpenROAD, OpenROAD-flow-scripts | place and route of the coverage block and the demonstrator |
| Python 3.11 | with PyYAML, OR-Tools and the `klayout` module, installed in `build/venv` |

OR-Tools serves both solvers, each a CP-SAT model on one thread with a fixed seed and a limit by count. Placement finds the least width. Routing first negotiates a complete routing and then selects, with an ILP, one of the trees that negotiation found for each net (see the layout document). Every package named for the project was available, so none has been replaced.

OR-Tools and KLayout are pinned to exact versions in `pyproject.toml`, because placement and routing change between solver releases. OR-Tools 9.10 and 9.15, for example, both place the XOR2 gate optimally at 25 columns, but not in the same places. `ubdiff build` and `ubdiff cdl` stop with an error when the installed versions differ from the pins, and every generated view names the versions in its first line:

```
* ubdiff_tap_1: generated by ubdiff (OR-Tools 9.15.6755, KLayout 0.30.12) from cells/ubdiff_tap_1.yaml, never from the layout
```

To move to another release, we change the pins in `pyproject.toml` and in `ubdiff/versions.py` together (a test compares the two), run `make venv` and rebuild the committed views.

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

The tap and fill cells and the first logic cell, `ubdiff_xor2_1` (25 sites), are drawn by the build and pass `signoff`'s DRC, LVS, extraction, LEF, originality and abutment checks. The XOR2 gate meets the spike depth and load mismatch rows at both corners, and its Liberty (typical and slow) and Verilog views, characterised from our own ngspice runs, pass `signoff`'s logic, liberty and arcs checks. Every build checks that the devices and wires of A and B, and of the header nodes, are exact mirror images, and the planted fault that moves a B-side device off its mirror position is caught by that check. The extracted capacitance of B is 4.4 % above that of A, over the 2 % row, because the nets around the two nodes are not mirrored (review finding A1), so that row stays pending. The phase generator `ubdiff_phase_1` (39 sites, 58 transistors on the static template) is drawn and signed off in the same checks, with a Liberty latch for its PRE retiming, and its testbench (`benches/phase.py`) meets both non-overlap rows and the polarity row at both corners. The planted fault that swaps its outputs is caught by the polarity row. The carry gate `ubdiff_pg8_1` (53 sites, placed as two slices) is drawn and passes the DRC, LVS, LEF, extraction, originality and abutment checks, and the planted fault that swaps P and G in its tree is caught by the function check. On its extracted netlist it is correct on all 81 vectors at tt, but at ss 11 vectors fail at equal loads, so the load mismatch and lowest supply rows are open for it, and it is not characterised yet. The inverter `ubdiff_inv_1` (7 sites) and the buffer `ubdiff_buf_1` (9 sites) are drawn, characterised and signed off on the static template; the place-and-route flow needs a buffer in the library. A coverage block with every row cell in R0 and MX rows is placed and routed by OpenROAD-flow-scripts in every CI run and passes `signoff`'s routed check (DRC and LVS of the block). `ubdiff_and2_1` is described and has its CDL, and the sizing study runs it on a schematic netlist, but it is not drawn yet. Every cell, bench, fault and study that is not built yet is listed in `signoff/pending`, and CI prints that list at the end of every run.
