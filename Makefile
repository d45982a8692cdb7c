VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/ubdiff.toml

.PHONY: venv cells lib characterise sidestates views coverage block pytest signoff test bench clean

# The virtual environment is made and filled only for the default PYTHON.
# Another interpreter given on the command line is used as it is.
ifeq ($(PYTHON),$(VENV)/bin/python)
SETUP := $(VENV)/.installed
endif

# A failed venv leaves a python without pip behind (Debian without
# python3-venv), so it is removed for the next run to try again.
$(VENV)/bin/python:
	python3 -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

$(VENV)/.installed: pyproject.toml | $(VENV)/bin/python
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

venv: $(VENV)/.installed

# cells whose layout the build draws
LAYOUT_CELLS := ubdiff_tap_1 ubdiff_fill_1 ubdiff_xor2_1 ubdiff_pg8_1 ubdiff_phase_1 ubdiff_inv_1 ubdiff_buf_1

cells: $(SETUP)
	$(PYTHON) -m ubdiff.cli cdl --all
	$(PYTHON) -m ubdiff.cli build $(LAYOUT_CELLS)

# cells that are drawn and characterised
CHAR_CELLS := ubdiff_xor2_1 ubdiff_pg8_1 ubdiff_phase_1 ubdiff_inv_1 ubdiff_buf_1

# extraction checks the layout against the committed schematic
lib: cells
	$(SIGNOFF) extract $(CONFIG) $(LAYOUT_CELLS)
	$(MAKE) --no-print-directory characterise
	$(PYTHON) -m ubdiff.block platform build/platform/ubdiff --cells $(LAYOUT_CELLS)

# Liberty and Verilog come from ngspice runs on the extracted netlists
characterise: $(SETUP)
	$(PYTHON) -m ubdiff.characterise $(CHAR_CELLS) --corner typ
	$(PYTHON) -m ubdiff.characterise $(CHAR_CELLS) --corner slow
	$(PYTHON) -m ubdiff.characterise $(CHAR_CELLS) --views build/views
	$(MAKE) --no-print-directory sidestates

# signoff's side-state search misses the carry gate's slowest vector on these arcs, so every vector
# is run at the table points that it checks
sidestates: $(SETUP)
	$(PYTHON) -m ubdiff.characterise.sidestates ubdiff_pg8_1 --corner typ --arc GG_N/fall/2/3 --arc PP/fall/1/2
	$(PYTHON) -m ubdiff.characterise.sidestates ubdiff_pg8_1 --corner slow --arc GG_N/fall/1/0 --arc PP/fall/0/2

# The build writes build/views only, so that signoff can compare the committed
# views with fresh ones. This copies fresh views over the committed ones.
views: cells
	cp build/views/cdl/*.cdl views/cdl/
	cp build/views/lef/*.lef views/lef/
	$(SIGNOFF) extract $(CONFIG) $(LAYOUT_CELLS)
	$(MAKE) --no-print-directory characterise
	mkdir -p views/lib views/verilog
	cp build/views/lib/*.lib views/lib/
	cp build/views/verilog/*.v views/verilog/

# The coverage block: every row cell placed and routed by ORFS on a platform written from our views.
# ORFS runs in build/block/work; the final database, GDS and a picture are copied to build/block.
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/work/results/ihp-sg13g2/coverage/base

coverage: $(SETUP)
	$(PYTHON) -m ubdiff.block coverage block/coverage --cells $(LAYOUT_CELLS)

block: $(SETUP)
	$(PYTHON) -m ubdiff.block platform build/platform/ubdiff --cells $(LAYOUT_CELLS)
	rm -rf $(BLOCK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/coverage/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK)/work UBDIFF_ROOT=$(CURDIR) FLOW_HOME=$(FLOW_HOME) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/
	$(PYTHON) -m ubdiff.block check $(BLOCK)/6_final.odb --gds $(BLOCK)/6_final.gds --picture $(BLOCK)/coverage.png

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# A failed step still prints its time, and the later steps are not run.
test: $(SETUP)
	@for step in pytest lib block signoff; do \
		start=$$(date +%s); \
		status=0; \
		$(MAKE) --no-print-directory $$step || status=$$?; \
		elapsed=$$(( $$(date +%s) - start )); \
		if [ $$status -ne 0 ]; then \
			echo "step $$step: $$elapsed s (failed)"; \
			exit $$status; \
		fi; \
		echo "step $$step: $$elapsed s"; \
	done

bench: $(SETUP)
	$(PYTHON) -m ubdiff.bench
	$(PYTHON) -m ubdiff.bench --sim

clean:
	rm -rf build/
