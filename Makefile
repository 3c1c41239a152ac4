# ILLO: make main runs the main bench at tt; make test runs every test and the whole sign-off.

PYTHON ?= python3
CONFIG := signoff/illo.toml
CORNER ?= tt
BENCH ?= tone

.PHONY: deps main test pytest signoff sim lag design plots layout

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy pytest

main: deps
	signoff sim $(CONFIG) tone --corner tt

# each stage prints its own time
test: deps
	@t=$$(date +%s); $(MAKE) --no-print-directory pytest || exit $$?; \
	echo "=== pytest took $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "=== signoff took $$(( $$(date +%s) - t )) s"; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on PASS and OPEN, non-zero on FAIL and ERROR
signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "--- signoff/pending"; grep -vE '^\s*$$' signoff/pending || true; \
	exit $$status

sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lag: deps
	signoff sim $(CONFIG) lag --corner tt

design: deps
	$(PYTHON) -m illo.ladder

plots: deps
	$(PYTHON) doc/plots.py


# Magic exits 0 even when the script fails, so the GDS is removed first and checked after.
layout:
	mkdir -p build/layout
	rm -f build/layout/illo_int_c.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/illo_int_c.tcl \
		< /dev/null > build/layout.log 2>&1 || true
	@test -s build/layout/illo_int_c.gds || { tail -5 build/layout.log; echo "layout: no GDS written"; exit 1; }
