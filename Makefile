PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ubdiff.toml

.PHONY: lib pytest signoff test clean

# The layout writer is not in yet: the library is built as CDL only.
lib:
	$(PYTHON) -m ubdiff.cli cdl --all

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
