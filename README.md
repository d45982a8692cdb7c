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

## Getting started

The tool reads the kit's rules, layers and models from `$PDK_ROOT/ihp-sg13g2` and stops with "PDK_ROOT is not set" without it. On this machine the kit is under `/opt/pdk`:

```
export PDK_ROOT=/opt/pdk
```

Two commands cover the normal work:

```
make lib     # builds every cell's views from source and extracts them
make test    # pytest, then make lib, make block and signoff run
```

Both commands set up Python themselves. On a fresh clone they create a virtual environment in `build/venv` with `python3 -m venv` and install ubdiff there with its packages, and they install again whenever `pyproject.toml` is newer than the last install. `make venv` does only this step. An interpreter given as `make lib PYTHON=...` is used as it is, and no virtual environment is made for it.

`make lib` is the main job. It writes `build/views/` and `build/gds/`, then runs `signoff extract`, which writes `build/extracted/` and checks each layout against its committed CDL, and then characterises the drawn logic cells on those netlists (`make characterise`), which writes their Liberty and Verilog views into `build/views/` and runs every side state of the carry gate's arcs that `signoff` samples too thinly (`make sidestates`, see the characterisation document). The committed views in `views/` are never written by the build, so that `signoff`'s rebuilt check compares them with fresh ones. After a change that is meant to alter a view, `make views` copies the fresh CDL and LEF into `views/`, extracts, characterises and copies the fresh Liberty and Verilog into `views/` for the commit. `make block` places and routes the coverage block, which holds every row cell, with OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) on a platform that it writes from our views under `build/platform/ubdiff`, and copies the final database, GDS and a picture (`coverage.png`) to `build/block` (see the routed block document). `make test` prints the wall time of each step and fails when any step fails. `make bench` runs `ubdiff.bench`, which is not part of `make test`: the routing of every drawn cell, and then each cell's characterisation and each bench at both corners pinned to 2 cores, with its runs, runs a process and wall time. `make clean` removes `build/`, the virtual environment included. CI runs `.ci/run`, which checks the machine's tools, sets `PDK_ROOT` to `/opt/pdk` when it is unset, runs `make venv` and `make test`, and prints the time of each step and the open items.

On a 2-core machine `make lib` takes about 7 minutes from a fresh clone and the whole `.ci/run` about 42 minutes (a clean-clone CI run at commit f13d391 with `taskset -c 0,1` and an empty HOME, whose `lib` step took 391 s).

## Using the cells in a block

`make lib` writes an ORFS platform for our row cells under `build/platform/ubdiff`. It holds the merged cell LEF, the track, tap and power grid scripts and a `config.mk` that reads our Liberty, GDS and LEF from the ubdiff clone and the kit's technology LEF from `PDK_ROOT`. A block of your own uses it from its ORFS `config.mk`, with the clone's path in `UBDIFF_ROOT`:

```
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(UBDIFF_ROOT)/build/platform/ubdiff
export DESIGN_NAME = my_block
export SYNTH_NETLIST_FILES = my_block.v
export SDC_FILE = my_block.sdc
```

```
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/config.mk UBDIFF_ROOT=/path/to/ubdiff finish
```

`PLATFORM` names the kit so that the flow finds its GDS layer map, and `PLATFORM_DIR` points at our platform. The taps are placed in columns under the power straps and the rails are drawn by the platform's own scripts, so the block needs no tap or power settings. Every net on a `CLK`, `CLK_N` or BIAS pin must be dont-touch in the SDC (in the coverage block, `set_dont_touch [get_nets {CLK CLK_N BIAS}]`), because clock-tree synthesis would buffer `CLK` and not `CLK_N` and close the gap between the phases at the gates. `block/coverage` is a complete example and so far the only block routed on this platform. The routed block document explains the platform.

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
| `block/` | the ORFS inputs of the coverage block (`block/coverage`), generated by `ubdiff.block` |
| `signoff/` | `ubdiff.toml`, the locked `ubdiff.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` (our own inputs) and `faults/` (planted test bugs as patches); files taken from elsewhere will go in `fixtures/` |
| `doc/` | design documents, results and datasheets |
| `probes/` | probes that the design review cites, and the dense columns and the batch of decks kept as patches |
| `.ci/run` | the CI entry point |

GDS, extraction output, waveforms and routed results are built in `build/` and never committed.

## Status

These cells are drawn by the build and pass `signoff`'s DRC, LVS, extraction, LEF, originality and abutment checks: the tap and fill cells, `ubdiff_xor2_1`, `ubdiff_pg8_1`, `ubdiff_phase_1`, `ubdiff_inv_1` and `ubdiff_buf_1`. All of them but the tap and fill cells are characterised at both corners, and their Liberty and Verilog views pass the logic, liberty and arcs checks, except four arcs of the carry gate where `signoff`'s side-state search misses the slowest vector and our own check stands in. The coverage block, which holds every row cell in R0 and MX rows, is placed and routed in every CI run and passes the routed check. `ubdiff_and2_1` is described and has its CDL, but it is not drawn yet. The design documents in `doc/` give the figures, and `signoff/pending` lists every row, cell, bench, fault and study that is open, with its reason. CI prints that list at the end of every run.
