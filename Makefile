# ILLO: make main runs the main bench at tt; make test runs every test and the whole sign-off.

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/illo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= tone
JOBS ?= 4
CROSSINGS := sf fs ss ff slow_hot fast_hot_low slow_passives_low fast_passives_high fast_cold
CROSSING_BENCHES := lag trim fullscale dcgain ac

.PHONY: deps main test pytest signoff sim lag design plots layout crossings montecarlo

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy pytest

main: deps layout
	signoff sim $(CONFIG) tone --corner tt

# each stage prints its own time
test: deps
	@t=$$(date +%s); $(MAKE) --no-print-directory pytest || exit $$?; \
	echo "=== pytest took $$(( $$(date +%s) - t )) s"; \
	t=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "=== signoff took $$(( $$(date +%s) - t )) s"; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/; signoff exits 0 on PASS and OPEN, non-zero on FAIL and ERROR
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		signoff run $$config || status=$$?; \
	done; \
	echo "--- signoff/pending"; grep -vE '^\s*$$' signoff/pending || true; \
	exit $$status

sim: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lag: deps layout
	signoff sim $(CONFIG) lag --corner tt

design: deps
	$(PYTHON) -m illo.ladder

plots: layout
	$(PYTHON_EXE) doc/plot_layout.py

# outside CI: the shortest benches at the crossings, one log a corner in build/crossings/
crossings: deps
	@mkdir -p build/crossings; status=0; for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "=== $$bench at $$corner"; \
			signoff sim benches/schematic.toml $$bench --corner $$corner --samples 0 \
				>> build/crossings/$$corner.log 2>&1 || status=$$?; \
			grep -E "^$$bench $$corner:" build/crossings/$$corner.log | tail -n 1; \
		done; \
	done; exit $$status

# outside CI: offset and DC gain over 300 seeded samples at tt, on the schematic
montecarlo: deps
	@mkdir -p build/montecarlo
	signoff sim benches/schematic.toml dcgain --corner tt --samples 300 -j $(JOBS) 2>&1 | tee build/montecarlo/dcgain.log

# Magic exits 0 even when the script fails, so the GDS is removed first and checked after.
layout:
	mkdir -p build/layout
	rm -f build/layout/illo_int_c.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/illo_int_c.tcl \
		< /dev/null > build/layout.log 2>&1 || true
	@test -s build/layout/illo_int_c.gds || { tail -5 build/layout.log; echo "layout: no GDS written"; exit 1; }
