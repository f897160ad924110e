PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/mamut_edge.toml
BENCHES := pulse pattern sleep filter pm_powerup pm_timing width

.PHONY: all tables typical check test clean crossings layout

all: typical

tables: build/tables/done

build/tables/done: sizing/tables.py measure/raw.py measure/figures.py signoff/mamut_edge.limits.toml
	$(PYTHON) sizing/tables.py --out build/tables
	touch $@

benches/pattern_data.inc: benches/pattern_source.py measure/bench.py
	$(PYTHON) -m benches.pattern_source > $@

layout: build/extracted/core_merged.spice

build/gds/core.gds: layout/core.py
	mkdir -p build/gds
	$(PYTHON) layout/core.py $@

# Magic writes a device a finger; the merged netlist simulates like the schematic's nf devices
build/extracted/core_merged.spice: build/gds/core.gds layout/merge.py spice/core.sp spice/switches.sp spice/combiner.sp spice/driver.sp
	$(SIGNOFF) extract signoff/core.toml core --to build/extracted
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

doc/core_layout.png: build/gds/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

typical: tables layout benches/pattern_data.inc
	mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(MAIN) $$bench --corner tt > build/typical/$$bench.txt 2>&1 \
	    || echo "$$bench: signoff sim reported a missed row or an error, shown below"; \
	  cat build/typical/$$bench.txt; \
	done

CROSSING_CORNERS := ff_low_hot sf fs ss_cap_low ff_cap_high
CROSSING_BENCHES := pulse sleep filter

# outside CI: one bench a worker, since signoff sim empties its bench's run folder
crossings: layout
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner > build/crossings/$$bench-$$corner.txt 2>&1; \
	    done ) & \
	done; wait
	$(PYTHON) crossings/table.py build/crossings doc/crossings.md

check: test tables layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
