PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ubdiff.toml

.PHONY: lib pytest signoff test clean

# Cells whose layout the build draws. ubdiff_xor2_1 joins once its routing
# completes; until then its layout items stay in signoff/pending.
LAYOUT_CELLS := ubdiff_tap_1 ubdiff_fill_1

lib:
	$(PYTHON) -m ubdiff.cli cdl --all
	$(PYTHON) -m ubdiff.cli build $(LAYOUT_CELLS)
	$(SIGNOFF) extract $(CONFIG) $(LAYOUT_CELLS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# A failed step still prints its time, and the later steps are not run.
test:
	@for step in pytest lib signoff; do \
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

clean:
	rm -rf build/
