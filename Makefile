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
RUN ?= build/signoff/illo
MONTECARLO ?= build/signoff/schematic.sim.dcgain/spec/dcgain
# the model's predicted offset sigma, drawn over the Monte Carlo histogram
OFFSET_SIGMA_NA ?= $(shell sed -n 's/^offset_sigma_na = //p' $(RUN)/spec/model/tt/command.log 2>/dev/null)
OFFSET_SIGMA_SOURCE ?= model bench at tt of the same run

.PHONY: deps main test pytest signoff sim lag design plots datasheet layout crossings montecarlo montecarlo-cold model-temperatures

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

# Outside CI: the datasheet's runs at -j 3 or less, then its plots and main table from them and from RUN,
# a whole run of $(CONFIG). Each plot names the commit of the tree that ran, read from git where the run
# folder lies, so give RUN_COMMIT or MONTECARLO_COMMIT when that tree has moved on since.
RUN_COMMIT ?= $(shell git -C $(RUN) rev-parse --short HEAD 2>/dev/null)
MONTECARLO_COMMIT ?= $(shell git -C $(MONTECARLO) rev-parse --short HEAD 2>/dev/null)
HEAD_COMMIT = $(shell git rev-parse --short HEAD)
CONFIG_NAME := $(basename $(notdir $(CONFIG)))
DATASHEET_CORNERS := tt,slow_cold,fast_hot

datasheet: deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	test -f $(RUN)/spec/values.csv -a -n "$(RUN_COMMIT)"
	test -d $(MONTECARLO) -a -n "$(MONTECARLO_COMMIT)" -a -n "$(OFFSET_SIGMA_NA)"
	signoff sim benches/schematic.toml trim --corner $(DATASHEET_CORNERS) --samples 0 -j 3
	signoff sim $(CONFIG) amplitude --corner $(DATASHEET_CORNERS) -j 3
	signoff sim $(CONFIG) lagsweep --corner tt
	$(PYTHON) doc/plots/response.py doc/response.png \
		--run benches/schematic.toml build/signoff/schematic.sim.trim/spec/trim $(HEAD_COMMIT) \
		--run $(CONFIG) $(RUN)/spec/trim $(RUN_COMMIT)
	$(PYTHON) doc/plots/trimlaw.py doc/trim_law.png --run $(CONFIG) $(RUN)/spec/trimrange $(RUN_COMMIT)
	$(PYTHON) doc/plots/amplitude.py doc/amplitude.png \
		--run $(CONFIG) build/signoff/$(CONFIG_NAME).sim.amplitude/spec/amplitude $(HEAD_COMMIT)
	$(PYTHON) doc/plots/offset.py doc/offset.png --run benches/schematic.toml $(MONTECARLO) $(MONTECARLO_COMMIT) \
		--sigma $(OFFSET_SIGMA_NA) --source "$(OFFSET_SIGMA_SOURCE)"
	$(PYTHON) doc/plots/lagsweep.py doc/excess_phase.png \
		--run $(CONFIG) build/signoff/$(CONFIG_NAME).sim.lagsweep/spec/lagsweep $(HEAD_COMMIT)
	$(PYTHON) doc/plots/table.py $(RUN) $(RUN_COMMIT) --config $(CONFIG) > build/main_table.rst
	mv build/main_table.rst doc/main_table.rst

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
# outside CI: the model bench at each corner and at -20, 27 and 85 C, trim at 27 C in every run
model-temperatures: deps layout
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --at temp=-20,27,85 -j $(JOBS)

montecarlo: deps
	@mkdir -p build/montecarlo
	signoff sim benches/schematic.toml dcgain --corner tt --samples 300 -j $(JOBS) 2>&1 | tee build/montecarlo/dcgain.log

# outside CI: the same 300 samples at tt, 1.62 V and -20 C, where the PTAT tails are lowest
montecarlo-cold: deps
	@mkdir -p build/montecarlo
	@status=0; signoff sim benches/schematic.toml dcgain --corner tt --samples 300 --at vdd=1.62 --at temp=-20 \
		-j $(JOBS) --out build/signoff/schematic.montecarlo_cold > build/montecarlo/dcgain_cold.log 2>&1 || status=$$?; \
	grep -E '^row (dc_gain_mismatch|offset)|^dcgain' build/montecarlo/dcgain_cold.log; exit $$status

# Magic exits 0 even when the script fails, so the GDS is removed first and checked after.
layout:
	mkdir -p build/layout
	rm -f build/layout/illo_int_c.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/illo_int_c.tcl \
		< /dev/null > build/layout.log 2>&1 || true
	@test -s build/layout/illo_int_c.gds || { tail -5 build/layout.log; echo "layout: no GDS written"; exit 1; }
